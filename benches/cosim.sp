* whole transmitter under the test-mode sequencer: reset, static one, static zero, PRBS7
.include ../cells/dentx_tx.spice
.include load.inc
* KLU gave the same figures as the default solver at tt in 16% less CPU time.
.option klu

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN VDD VSS dentx_tx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ren VDD EN 1k

* clock, first rising edge at 1.25 ns, falling edges at multiples of 2.5 ns
Vclk CLKSRC 0 PULSE(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
Rclk CLKSRC CLK 50

* tester pins, changed 0.6 ns after a falling edge
* reset until 10.6 ns, static one, static zero from 60.6 ns, PRBS7 from 110.6 ns
* The bias starts settled from the operating point. In run K a mode reached the pads 15 ns after
* its pin changed, and each flip then stayed within 0.4 mV of its final VOD from 18 ns on at every
* corner, so each static state lasts 50 ns and is read over its last 20 ns (15 to 35 ns after its flip).
Vrst RST_N 0 PWL(0 0 10.6n 0 10.65n {vdd})
Vmode1 MODE1 0 PWL(0 0 60.6n 0 60.65n {vdd})
Vmode0 MODE0 0 PWL(0 {vdd} 60.6n {vdd} 60.65n 0 110.6n 0 110.65n {vdd})
Vdata DATA 0 0

* SEQUENCER
* The lanes leave the sequencer 1.0 ns after the falling clock edge, the latest
* that its flow allows, and reach the serialiser with 50 ps edges through 50 ohm.
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_cosim.vvp"]
.model launch d_buffer rise_delay=1n fall_delay=1n
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Apins [CLK RST_N MODE1 MODE0 DATA DATA] [dclk drst dmode1 dmode0 ddata_a ddata_b] tologic
Aseq [dclk drst dmode1 dmode0 ddata_a ddata_b] [dlane_a dlane_b] sequencer
Alaunch_a dlane_a dlane_a_late launch
Alaunch_b dlane_b dlane_b_late launch
Alanes [dlane_a_late dlane_b_late] [LANEASRC LANEBSRC] toanalog
Rlanea LANEASRC LANE_A 50
Rlaneb LANEBSRC LANE_B 50

* code 8
Vtrim TRIMSRC 0 0
Rtrim0 TRIMSRC TRIM0 1k
Rtrim1 TRIMSRC TRIM1 1k
Rtrim2 TRIMSRC TRIM2 1k
Vtrim3 TRIM3SRC 0 {vdd}
Rtrim3 TRIM3SRC TRIM3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(padp) v(padn)
* A 100 ps cap in place of the 5 ps that the print step alone imposes leaves the edges to
* the truncation-error control. The static levels are averages, and the eye height at tt
* moved by 0.01 mV from a 50 ps cap.
tran 5p 292n 0 100p
let vdiff = v(padp) - v(padn)
let vcm = (v(padp) + v(padn)) / 2
meas tran vdiff_one avg vdiff from=40n to=60n
meas tran vos_one avg vcm from=40n to=60n
meas tran vdiff_zero avg vdiff from=90n to=110n
meas tran vos_zero avg vcm from=90n to=110n
let vod_one_mv = vdiff_one * 1e3
let vod_zero_mv = -vdiff_zero * 1e3
echo "vod_one_mv = $&vod_one_mv"
echo "vos_one_v = $&vos_one"
echo "vod_zero_mv = $&vod_zero_mv"
echo "vos_zero_v = $&vos_zero"
wrdata cosim.txt v(padp) v(padn)
.endc
.end
