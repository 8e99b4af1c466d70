* loop-gain frame: static one at code 8, Tian's probe from LOOPA (driving side) to LOOPB (driven side)
.include load.inc

Vdd VDD 0 {vdd}
Vss VSS 0 0

* static one, clock held low
Rclk VSS CLK 50
Rlanea VDD LANE_A 50
Rlaneb VDD LANE_B 50
Ren VDD EN 1k
Rtrim0 VSS TRIM0 1k
Rtrim1 VSS TRIM1 1k
Rtrim2 VSS TRIM2 1k
Rtrim3 VDD TRIM3 1k

* Tian's probe
Vprobe LOOPB LOOPA dc 0 ac 1
Iprobe 0 LOOPB dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_vod_mv = (v(padp) - v(padn)) * 1e3
echo "op_vod_mv = $&op_vod_mv"
let op_vos_v = (v(padp) + v(padn)) / 2
echo "op_vos_v = $&op_vos_v"
ac dec 40 1k 10g
let va = v(loopa)
let vb = v(loopb)
let ip = i(vprobe)
wrdata loop_v.txt va vb ip
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 10g
let va = v(loopa)
let vb = v(loopb)
let ip = i(vprobe)
wrdata loop_i.txt va vb ip
.endc
