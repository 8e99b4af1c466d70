* short bench: pad shorts to VSS and between the pads at code 15, static one and zero
.include ../cells/dentx_tx.spice
.include load.inc
* KLU gave the same figures as the default solver at tt in 5% less CPU time.
.option klu

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN LIMITVDD VDD VSS dentx_tx_open
Vlimit VDD LIMITVDD 0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ren VDD EN 1k

* clock burst, then held low
* Four rising edges latch the static lanes; the clock then stops, so the transient has no edges after 10 ns.
Vclk CLKSRC 0 PWL(0 0 1.25n 0 1.30n {vdd} 2.50n {vdd} 2.55n 0 3.75n 0 3.80n {vdd} 5.00n {vdd} 5.05n 0
+ 6.25n 0 6.30n {vdd} 7.50n {vdd} 7.55n 0 8.75n 0 8.80n {vdd} 10.00n {vdd} 10.05n 0)
Rclk CLKSRC CLK 50

* static lanes, high for a one
Vlane LANESRC 0 {vdd}
Rlanea LANESRC LANE_A 50
Rlaneb LANESRC LANE_B 50

* code 15
Rtrim0 VDD TRIM0 1k
Rtrim1 VDD TRIM1 1k
Rtrim2 VDD TRIM2 1k
Rtrim3 VDD TRIM3 1k

* shorts
* Each is 0.1 ohm when closed and 1 Gohm when open; the control block closes one at a time.
Rshortp PADP VSS 1g
Rshortn PADN VSS 1g
Rshorts PADP PADN 1g

.control
set num_threads=1
save v(padp) v(padn) i(vlimit)

* Each run reads only its last point, so the steps may grow to 5 ns once the state has settled.

* NORMAL STATIC ONE
* The limit's follower current must stay a small fraction of the cmfb OTA's 10 to 15 uA tail.
tran 1n 300n 0 5n
let last = length(time) - 1
let limit_idle_ua = i(vlimit)[last] * 1e6
echo "limit_idle_ua = $&limit_idle_ua"

* STATIC ONE
alter rshortp = 0.1
tran 1n 300n 0 5n
let last = length(time) - 1
let padp_vss_one_ma = v(padp)[last] / 0.1 * 1e3
echo "padp_vss_one_ma = $&padp_vss_one_ma"
alter rshortp = 1g

alter rshortn = 0.1
tran 1n 300n 0 5n
let last = length(time) - 1
let padn_vss_one_ma = v(padn)[last] / 0.1 * 1e3
echo "padn_vss_one_ma = $&padn_vss_one_ma"
alter rshortn = 1g

alter rshorts = 0.1
tran 1n 300n 0 5n
let last = length(time) - 1
let pads_one_ma = abs(v(padp)[last] - v(padn)[last]) / 0.1 * 1e3
echo "pads_one_ma = $&pads_one_ma"
alter rshorts = 1g

* STATIC ZERO
* The operating point keeps the earlier static one, so each run starts with a change of state into the short.
* The runs last 1 us because the common-mode loop then settles slowly at ss_hot.
alter vlane dc = 0

alter rshortp = 0.1
tran 1n 1000n 0 5n
let last = length(time) - 1
let padp_vss_zero_ma = v(padp)[last] / 0.1 * 1e3
echo "padp_vss_zero_ma = $&padp_vss_zero_ma"
alter rshortp = 1g

alter rshortn = 0.1
tran 1n 1000n 0 5n
let last = length(time) - 1
let padn_vss_zero_ma = v(padn)[last] / 0.1 * 1e3
echo "padn_vss_zero_ma = $&padn_vss_zero_ma"
alter rshortn = 1g

alter rshorts = 0.1
tran 1n 1000n 0 5n
let last = length(time) - 1
let pads_zero_ma = abs(v(padp)[last] - v(padn)[last]) / 0.1 * 1e3
echo "pads_zero_ma = $&pads_zero_ma"
alter rshorts = 1g
.endc
.end
