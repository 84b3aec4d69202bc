* a small deck in the characterisation's form (uxel/templates/arc.cir.j2): an RC low pass on a pulse
V1 a 0 PULSE(0 1 1n 10p 10p 2n 4n)
R1 a z 1k
C1 z 0 0.1p
.control
op
write op.raw v(z)
tran 10p 8e-09
write arc.raw v(z) i(v1)
quit
.endc
.end
