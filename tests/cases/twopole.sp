two-pole loop broken between a high-impedance driver and a low-impedance load

* FIRST STAGE
g1 n1 0 b 0 1m          $ inverting, 1 mS
r1 n1 0 100k            $ dc gain 100
c1 n1 0 30p             $ dominant pole at 333 krad/s

* SECOND STAGE
g2 0 a n1 0 10m         $ non-inverting, 10 mS
r2 a 0 1meg             $ high output impedance of the driving side
c2 a 0 1p

* DRIVEN SIDE
rb b 0 1k               $ low input impedance, 1000 times below r2
cb b 0 1p               $ with c2, second pole at 500.5 Mrad/s

* TIAN PROBE
vprobe b a dc 0 ac 1
iprobe 0 b dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* VOLTAGE INJECTION
ac dec 100 1k 10g
let va = v(a)
let vb = v(b)
let ip = i(vprobe)
wrdata loop_v.txt va vb ip

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1k 10g
let va = v(a)
let vb = v(b)
let ip = i(vprobe)
wrdata loop_i.txt va vb ip
.endc
.end
