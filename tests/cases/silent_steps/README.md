Inputs of tests/test_silent_steps.py: small copies of what the tools write (a log's closing lines, a few
waveform samples, an LVS log's verdict), each intact. The tests damage their own copies (cut, garbled,
emptied) and check that the step fails and says what it did not see.

drc_passed.log       the closing lines of the kit DRC's log on a clean batch (build/drc_batch/drc/drc.log)
drc_violations.log   the same for a run with one violation (the kit's run_drc.py messages)
lvs_match.log        the closing lines of the kit LVS's log on uxel_cmlbuf_1 (build/uxel_cmlbuf_1/lvs/)
tran_ok.cir          a small ngspice transient (RC on a pulse) that runs to its end; the tests edit copies of
                     it into one whose transient aborts and one whose `let` fails (ngspice exits 0 after both)
wave_ok.txt          what tran_ok.cir writes (wrdata, wr_singlescale, wr_vecnames): 135 samples to 8 ns
bias_replica_dc_tt.log  ngspice's log of uxel_bias_replica's DC run over temperature at tt (one ROW line per
                        temperature, -40..125 C)
bias_startup_tt.txt     uxel_bias_replica's start-up wave at tt (time, v(vbn); every 40th sample of the run's
                        startup.txt, and its last), to 400 ns
c2cml_en.pex.spice   an enable converter's devices, one a role, written as Magic writes uxel_c2cml_en_2
kit_small.lib        two cells in the kit Liberty's form: sg13g2_buf_1 with its delay tables, sg13g2_fill_1
