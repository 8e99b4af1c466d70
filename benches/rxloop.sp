* receiver reference loop gain, broken between the bias OTA output and the reference PMOS gate
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT LOOPA LOOPB VDD VSS dentx_rx_open
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k

* 0.9 V common mode, 400 mV differential
Vinp INPSRC 0 1.1
Vinn INNSRC 0 0.7
Rinp INPSRC INP 50
Rinn INNSRC INN 50

* Tian's probe
Vprobe LOOPB LOOPA dc 0 ac 1
Iprobe 0 LOOPB dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @r.xdut.xbias.xrref4.rbody[i]
op
let op_iref_ua = @r.xdut.xbias.xrref4.rbody[i] * 1e6
echo "op_iref_ua = $&op_iref_ua"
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
.end
