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
* The string returns through Vstring and the correction reaches VBN through Vptat, so both
* currents are read as branch currents.
Xbias vref vbn vbc vcmref vbt bgate bgate vdd en_b vdd vss vssref bias
Xptat ptatout vbt vdd en_b ptatloop ptatloop vdd vss ptat
Vstring vssref vss 0
Vptat ptatout vbn 0

* LOADS
* The tail runs at code 15 with TAIL held at its operating voltage.
Xtail tail vbn vbc vdd vdd vdd vdd vdd vss tail
Vtail tail 0 0.6
XMCMIN cmfb_tail vcmref cmfb_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCMTAIL cmfb_tail vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA SENSE COPIES
* A drawn bias has its devices renumbered, so the output margins are read on copies of XMINREF
* and XMLOADO whose four terminals follow the OTA's own nodes through unit buffers.
Esense_out sense_out 0 bgate 0 1
Esense_ref sense_ref 0 vref 0 1
Esense_tail sense_tail 0 xbias.ota_tail 0 1
Esense_mirror sense_mirror 0 xbias.ota_mirror 0 1
XMSENSEIN sense_out sense_ref sense_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.44 as=1.44 pd=8.72 ps=8.72
XMSENSELOAD sense_out sense_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.44 as=0.72 pd=8.72 ps=4.36

.control
set num_threads=1
save v(vref) v(vcmref) v(vbn) v(vbc) v(vbt) v(bgate) i(vstring) i(vptat)
+ @m.xmsensein.msky130_fd_pr__nfet_01v8[vds] @m.xmsensein.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xmsenseload.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmsenseload.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 3u
let last = length(time) - 1
let iref_ua = 1e6*i(vstring)[last]
let vcmref_v = v(vcmref)[last]
let vcmref_ratio = vcmref_v / v(vref)[last]
let vbn_v = v(vbn)[last]
let vbc_v = v(vbc)[last]
let vbt_v = v(vbt)[last]
let bout_v = v(bgate)[last]
let low_margin = @m.xmsensein.msky130_fd_pr__nfet_01v8[vds][last] - @m.xmsensein.msky130_fd_pr__nfet_01v8[vdsat][last]
let high_margin = abs(@m.xmsenseload.msky130_fd_pr__pfet_01v8_lvt[vds][last]) - abs(@m.xmsenseload.msky130_fd_pr__pfet_01v8_lvt[vdsat][last])
let ota_margin_v = min(low_margin, high_margin)
echo "iref_ua = $&iref_ua"
echo "vcmref_v = $&vcmref_v"
echo "vcmref_ratio = $&vcmref_ratio"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vbt_v = $&vbt_v"
echo "bout_v = $&bout_v"
echo "ota_margin_v = $&ota_margin_v"

* TEMPERATURE CORRECTION
* The ratio comes from two more runs at 27 and 125 C, whatever the corner's own temperature.
let ptat_ua = 1e6*i(vptat)[last]
echo "ptat_ua = $&ptat_ua"
option temp=27
tran 2n 3u
let last = length(time) - 1
let ptat_27 = i(vptat)[last]
* A vector lives in its own plot, so the 27 C value crosses to the next run as a variable.
set ptat_27 = "$&ptat_27"
option temp=125
tran 2n 3u
let last = length(time) - 1
let ptat_125 = i(vptat)[last]
let ptat_ratio = ptat_125 / $ptat_27
echo "ptat_ratio = $&ptat_ratio"
.endc
.end
