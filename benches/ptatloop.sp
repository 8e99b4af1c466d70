* temperature correction loop gain, broken between the OTA output and the PMOS gates of its core
.include ../cells/bias.spice
.include ../cells/ptat.spice
.include ../cells/tail.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 1k
Ren vdd en 1k
Venb en_b_core 0 0

* The bias cell supplies VBT and the tail at code 8 loads it; its own correction runs closed.
Xbias vref vbn vbc vcmref vbt bgate bgate en en_b vdd vss vss bias
Xptatbias vbn vbt en en_b ptatloop ptatloop vdd vss ptat
Xtail tail vbn vbc vss vss vss vdd vdd vss tail
Vtail tail 0 0.6

* core under test, its output into a unit diode through Vout
Xptat iout vbt en en_b_core loopa loopb vdd vss ptat
Vout iout diode 0
XMUNIT diode diode vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Tian's probe
Vprobe loopb loopa dc 0 ac 1
Iprobe 0 loopb dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let op_ptat_ua = 1e6*i(vout)
echo "op_ptat_ua = $&op_ptat_ua"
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
