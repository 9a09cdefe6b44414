* rc_step: 1 kohm and 1 nF driven by a 1 V step
vin in 0 dc 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u 0 10n
write rc_step_binary.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
