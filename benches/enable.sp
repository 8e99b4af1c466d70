* enable and disable: EN rises at 50 ns with static data, falls again at 2550 ns
.include ../cells/dentx_tx.spice
.include load.inc
.include static_one.nodeset
* KLU gave the same figures as the default solver at tt in 5% less CPU time.
.option klu

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE PTATOUT VBN VDD VDD VSS dentx_tx_open
Vptat PTATOUT VBN 0
Vdd VDD 0 {vdd}
Vss VSS 0 0

* EN from the tester through 1 kohm
Ven ENSRC 0 PWL(0 0 50n 0 50.05n {vdd} 2550n {vdd} 2550.05n 0)
Ren ENSRC EN 1k

* a clock burst latches the static one, then the clock stops
Vclk CLKSRC 0 PWL(0 0 1.25n 0 1.30n {vdd} 2.50n {vdd} 2.55n 0 3.75n 0 3.80n {vdd} 5.00n {vdd} 5.05n 0
+ 6.25n 0 6.30n {vdd} 7.50n {vdd} 7.55n 0 8.75n 0 8.80n {vdd} 10.00n {vdd} 10.05n 0)
Rclk CLKSRC CLK 50
Rlanea VDD LANE_A 50
Rlaneb VDD LANE_B 50

* code 8
Rtrim0 VSS TRIM0 1k
Rtrim1 VSS TRIM1 1k
Rtrim2 VSS TRIM2 1k
Rtrim3 VDD TRIM3 1k

.control
set num_threads=1
save v(padp) v(padn) i(vptat)
* A 5 ns cap in place of the 0.5 ns that the print step imposes; the EN edges are breakpoints,
* so the disable transition still takes short steps. Against a 1 ns cap it read the enable time
* 1.9 ns sooner (512.9 against 514.9 ns at ss_cold, both with KLU), the same disable time, in a
* third of the CPU time.
tran 0.5n 2700n 0 5n
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2

* ENABLE
* The settled swing is the last 100 ns before EN falls.
meas tran vod_final avg vdiff from=2450n to=2550n
let vod_error = abs(vdiff / vod_final - 1)
let vos_error = abs(vcm - 0.9)
meas tran vod_last when vod_error=0.05 cross=last from=50n to=2550n
meas tran vos_last when vos_error=0.06 cross=last from=50n to=2550n
let enable_ns = (vod_last - 50n) * 1e9
if vos_last > vod_last
  let enable_ns = (vos_last - 50n) * 1e9
end
let vod_final_mv = vod_final * 1e3

* TEMPERATURE CORRECTION BEFORE EN FALLS
meas tran iptat_final avg i(vptat) from=2450n to=2550n
let ptat_ua = iptat_final * 1e6

* DISABLE
meas tran off_at when vdiff=0.05 fall=last from=2550n
let disable_ns = (off_at - 2550n) * 1e9
meas tran vod_off avg vdiff from=2650n to=2700n
let vod_off_mv = vod_off * 1e3

echo "enable_ns = $&enable_ns"
echo "disable_ns = $&disable_ns"
echo "vod_final_mv = $&vod_final_mv"
echo "vod_off_mv = $&vod_off_mv"
echo "ptat_ua = $&ptat_ua"
.endc
.end
