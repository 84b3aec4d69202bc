VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN uxel_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 120480 113400 ) ;
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 9600 11340 ) ( 110880 11340 ) ;
END SPECIALNETS
NETS 3 ;
    - bias_tail_IREF ( PIN bias_tail_IREF ) ( u_bias_tail IREF ) + USE SIGNAL
      + ROUTED Metal2 ( 35520 420 0 ) ( * 7560 )
      NEW Metal2 ( 35520 7560 ) ( 36960 * )
      NEW Metal1 ( 36960 32340 ) Via1_XY ;
    - cml0_p ( u_c2cml_1 ZP ) ( u_cmlbuf_1 AP ) + USE SIGNAL
      + ROUTED Metal2 ( 50400 50820 0 ) ( 50880 * )
      NEW Metal3 ( 50880 50820 ) ( 58560 * ) ;
    - vbn_bias_tail ( u_cmlbuf_1 VBN ) ( u_c2cml_1 VBN ) ( u_cml2c_1 VBN )
      ( u_bias_tail VBN ) + USE SIGNAL
      + ROUTED Metal3 ( 45120 69300 ) ( 50400 * )
      NEW Metal2 ( 58560 69300 ) ( * 80640 0 )
      NEW Metal3 ( 50400 69300 ) ( 58560 * )
      NEW Metal4 ( 91680 24780 ) ( * 35700 ) ;
END NETS
END DESIGN
