RC low-pass step and sweep for the raw-file reader tests
vin in 0 pwl(0 0 1u 0 1.001u 1) ac 1
r1 in out 1k
c1 out 0 1n
.control
tran 10n 10u
write @DIR@/rc_step.raw v(out)
set filetype=ascii
write @DIR@/rc_step_ascii.raw v(out)
set filetype=binary
ac dec 20 1k 10meg
write @DIR@/rc_ac.raw v(out)
.endc
.end
