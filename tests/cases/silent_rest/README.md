Inputs of tests/test_silent_rest.py, each intact. The tests damage copies of them, or of what ngspice writes
from them, and check that the step fails and says what it did not see.

follower.spice   a stand-in for a CML-to-CMOS converter (.subckt uxel_x AP AN VBN VDD VSS Z): Z follows AP - AN
                 rail to rail through 500 ohm, 100 uA from VDD. It passes the 45-corner bench's criterion, so the
                 family runs (uxel.cml2c.run_copies) and the benches that share them (bench/pvt45_cml2c.py,
                 bench/cml2c_study.py) run on it in a second; the tests add two diodes of n = 0.01 to a copy,
                 and that copy's transient aborts at 1 ns (ngspice exits 0 and writes the wave to there)
char_deck.cir    a small deck in the characterisation's form (uxel/templates/arc.cir.j2: op, write op.raw, tran,
                 write arc.raw): an RC low pass on a pulse, to 8 ns; the tests edit a copy into one whose
                 transient aborts, and damage the raw files a run of it writes
