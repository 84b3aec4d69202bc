* a stand-in for a CML-to-CMOS converter: Z follows AP - AN rail to rail through 500 ohm; 100 uA from VDD
.subckt uxel_x AP AN VBN VDD VSS Z
B1 o VSS V = V(VDD, VSS) * (0.5 + 0.5 * tanh(20 * V(AP, AN)))
R1 o Z 500
R2 VDD VSS 12k
R3 VBN VSS 1meg
.ends
