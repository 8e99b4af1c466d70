rc low-pass for the wrdata examples
v1 in 0 dc 0 ac 1 pulse(0 1 1n 0.1n 0.1n 4n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 0.5n 3n
wrdata wrdata_tran.txt v(in) v(out)

ac dec 1 1meg 1g
let ip = i(v1)
wrdata wrdata_ac.txt v(out) ip
.endc
.end
