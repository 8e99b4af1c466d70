* random jitter estimate: differential output noise at a static one over the edge slope
.include ../cells/dentx_tx.spice
.include load.inc
.include static_one.nodeset

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
Vdd VDD 0 dc {vdd} ac 1
Vss VSS 0 0
Ren VDD EN 1k

* clock, first rising edge at 1.25 ns
Vclk CLKSRC 0 PULSE(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
Rclk CLKSRC CLK 50

* lanes: static one at the operating point, zero from 10.2 ns, one again from 25.2 ns
* The run starts settled, and against a zero from 20.2 ns and a one from 50.2 ns (run K) these
* times gave the same slopes to six digits at tt in half the transient.
Vlane LANESRC 0 PWL(0 {vdd} 10.2n {vdd} 10.25n 0 25.2n 0 25.25n {vdd})
Rlanea LANESRC LANE_A 50
Rlaneb LANESRC LANE_B 50

* code 8
Vtrim TRIMSRC 0 0
Rtrim0 TRIMSRC TRIM0 1k
Rtrim1 TRIMSRC TRIM1 1k
Rtrim2 TRIMSRC TRIM2 1k
Vtrim3 TRIM3SRC 0 {vdd}
Rtrim3 TRIM3SRC TRIM3 1k

.control
set num_threads=1
op
let op_vod_mv = (v(padp) - v(padn)) * 1e3
echo "op_vod_mv = $&op_vod_mv"

* NOISE OVER THE LINK'S BAND
* From the usual clock-recovery corner of an 800 Mb/s receiver (bit rate over 1667)
* to five times the bit rate, past the pad pole. The supply is the input source
* only because noise needs one with an AC value. One summary point keeps every
* device's integrated share in the noise2 plot.
noise v(padp, padn) Vdd dec 20 480k 4g 1
setplot noise2
print all > noise_totals.txt
setplot const

* EDGE SLOPE AT THE CROSSING
* The slope is taken over the middle 100 mV of each edge, where it is straight.
* A 10 ps cap keeps the slope within 0.3% of the 5 ps run at half the steps.
tran 5p 35n 0 10p
let vdiff = v(padp) - v(padn)
meas tran fall_top when vdiff=0.05 fall=1
meas tran fall_bottom when vdiff=-0.05 fall=1
meas tran rise_bottom when vdiff=-0.05 rise=1
meas tran rise_top when vdiff=0.05 rise=1
let slope_fall = -0.1 / (fall_bottom - fall_top)
let slope_rise = 0.1 / (rise_top - rise_bottom)
echo "slope_fall = $&slope_fall"
echo "slope_rise = $&slope_rise"
.endc
.end
