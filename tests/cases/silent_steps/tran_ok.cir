* a small transient that runs to its end: an RC low pass on a pulse
V1 a 0 PULSE(0 1 1n 10p 10p 2n 4n)
R1 a z 1k
C1 z 0 0.1p
.tran 10p 8n 0 100p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata wave.txt v(z) i(V1)
quit
.endc
.end
