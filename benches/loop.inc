* loop-gain run at code 8: the operating point, then Tian's voltage and current injections
.include loop_frame.inc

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
