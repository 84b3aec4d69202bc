Inputs of tests/test_silent_steps.py: small copies of what the tools write (a log's closing lines, a few
waveform samples, an LVS log's verdict), each intact. The tests damage their own copies (cut, garbled,
emptied) and check that the step fails and says what it did not see.

drc_passed.log       the closing lines of the kit DRC's log on a clean batch (build/drc_batch/drc/drc.log)
drc_violations.log   the same for a run with one violation (the kit's run_drc.py messages)
lvs_match.log        the closing lines of the kit LVS's log on uxel_cmlbuf_1 (build/uxel_cmlbuf_1/lvs/)
