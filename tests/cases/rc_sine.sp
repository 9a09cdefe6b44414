* rc_sine: 1 kohm and 1 nF driven by a 1 MHz sine
vin in 0 dc 0 sin(0 1 1meg)
r1 in out 1k
c1 out 0 1n
.end
