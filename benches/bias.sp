* bias cell with the tail at code 15 as its load
.include ../cells/bias.spice
.include ../cells/ptat.spice
.include ../cells/tail.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* DEVICE UNDER TEST
Xbias vref vbn vbc vcmref vbt bgate bgate vdd vdd vss bias

* LOADS
* The tail runs at code 15 with TAIL held at its operating voltage.
Xtail tail vbn vbc vdd vdd vdd vdd vdd vss tail
Vtail tail 0 0.6
XMCMIN cmfb_tail vcmref cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCMTAIL cmfb_tail vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vcmref) v(vbn) v(vbc) v(vbt) v(bgate)
+ @m.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xptat.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xbias.xminref.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xminref.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmloado.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbias.xmloado.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 3u
let last = length(time) - 1
let iref_ua = 1e6*abs(@m.xbias.xmref.msky130_fd_pr__pfet_01v8_lvt[id][last])
let vcmref_v = v(vcmref)[last]
let vbn_v = v(vbn)[last]
let vbc_v = v(vbc)[last]
let vbt_v = v(vbt)[last]
let bout_v = v(bgate)[last]
let low_margin = @m.xbias.xminref.msky130_fd_pr__nfet_01v8[vds][last] - @m.xbias.xminref.msky130_fd_pr__nfet_01v8[vdsat][last]
let high_margin = abs(@m.xbias.xmloado.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xbias.xmloado.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let ota_margin_v = min(low_margin, high_margin)
echo "iref_ua = $&iref_ua"
echo "vcmref_v = $&vcmref_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vbt_v = $&vbt_v"
echo "bout_v = $&bout_v"
echo "ota_margin_v = $&ota_margin_v"

* TEMPERATURE CORRECTION
* The ratio comes from two more runs at 27 and 125 C, whatever the corner's own temperature.
let ptat_ua = 1e6*abs(@m.xbias.xptat.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id][last])
echo "ptat_ua = $&ptat_ua"
option temp=27
tran 2n 3u
let last = length(time) - 1
let ptat_27 = abs(@m.xbias.xptat.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id][last])
* A vector lives in its own plot, so the 27 C value crosses to the next run as a variable.
set ptat_27 = "$&ptat_27"
option temp=125
tran 2n 3u
let last = length(time) - 1
let ptat_125 = abs(@m.xbias.xptat.xcore.xmpout.msky130_fd_pr__pfet_01v8_lvt[id][last])
let ptat_ratio = ptat_125 / $ptat_27
echo "ptat_ratio = $&ptat_ratio"
.endc
.end
