Inputs of tests/test_silent_steps.py written by hand (each intact). What a tool would write is not kept here:
the test module builds it at test time, holding only what the reader reads. The kit DRC and LVS logs'
closing lines come from their verdict sentences (uxel.drc.PASSED/FAILED, uxel.lvs.MATCH), ngspice's DC log
over temperature from a table of ROW values, uxel_bias_replica's start-up wave from a settling curve computed
in Python, and the transient wave from one ngspice run of tran_ok.cir per module. The tests damage their
copies (cut, garbled, emptied) and check that the step fails and says what it did not see.

tran_ok.cir          a small ngspice transient (RC on a pulse) that runs to its end; the tests run it (its
                     wrdata wave, 135 samples to 8 ns, is the intact wave) and edit copies of it into one whose
                     transient aborts and one whose `let` fails (ngspice exits 0 after both)
c2cml_en.spice       an enable converter's devices, one a role, written by hand in the form Magic writes
                     uxel_c2cml_en_2's extraction
kit_small.lib        two cells written by hand in the kit Liberty's form: sg13g2_buf_1 with its delay tables,
                     sg13g2_fill_1
