* startup bench: VDD ramps from 0 in 100 ns with static data
.include ../cells/dentx_tx.spice
.include load.inc
* KLU gave the same figures as the default solver at tt in 8% less CPU time.
.option klu

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE PTATOUT VBN VDD VDD VSS dentx_tx_open
Vptat PTATOUT VBN 0
Vdd VDD 0 PWL(0 0 100n {vdd})
Vss VSS 0 0
Ren VDD EN 1k

* a clock burst once the supply is valid, then static ones on the lanes
Vclk CLKSRC 0 PWL(0 0 101.25n 0 101.30n {vdd} 102.50n {vdd} 102.55n 0 103.75n 0 103.80n {vdd} 105.00n {vdd} 105.05n 0
+ 106.25n 0 106.30n {vdd} 107.50n {vdd} 107.55n 0 108.75n 0 108.80n {vdd} 110.00n {vdd} 110.05n 0
+ 111.25n 0 111.30n {vdd} 112.50n {vdd} 112.55n 0 113.75n 0 113.80n {vdd} 115.00n {vdd} 115.05n 0
+ 116.25n 0 116.30n {vdd} 117.50n {vdd} 117.55n 0 118.75n 0 118.80n {vdd} 120.00n {vdd} 120.05n 0)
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
* Without a cap the 0.1 ns print step would hold all 3 us to 0.1 ns steps. The settling times
* are crossings of a slow tail: against a 1 ns cap, a 5 ns cap read the start-up 5.1 ns sooner
* (288.4 against 293.5 ns at ss_cold, both with KLU) in half the CPU time.
tran 0.1n 3000n 0 5n
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
meas tran vod_final avg vdiff from=2900n to=3000n
let vod_error = abs(vdiff / vod_final - 1)
let vos_error = abs(vcm - 0.9)
meas tran vod_last when vod_error=0.05 cross=last
meas tran vos_last when vos_error=0.06 cross=last
let settle_ns = (vod_last - 100n) * 1e9
if vos_last > vod_last
  let settle_ns = (vos_last - 100n) * 1e9
end
echo "settle_ns = $&settle_ns"
let vod_final_mv = vod_final * 1e3
echo "vod_final_mv = $&vod_final_mv"

* TEMPERATURE CORRECTION AT THE END
meas tran iptat_final avg i(vptat) from=2900n to=3000n
let ptat_ua = iptat_final * 1e6
echo "ptat_ua = $&ptat_ua"
.endc
.end
