rc step probe for the wrdata reader

* 1 kohm and 1 pF, so tau = 1 ns and the output passes 50% at 1 ns + tau ln 2
vin in 0 pulse(0 1.8 1n 1p 1p 20n 40n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 8n 0 10p
wrdata wrdata_probe.txt v(in) v(out) i(vin)
quit 0
.endc

.end
