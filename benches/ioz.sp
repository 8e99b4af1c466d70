* pad leakage with the driver disabled: both pads forced to 0 V, then to VDD
.include ../cells/dentx_tx.spice
.include load.inc
.include static_one.nodeset
.include disabled.inc

.param high=0

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vpadp PADP 0 {high*vdd}
Vpadn PADN 0 {high*vdd}

* TOP and TAIL are left free, because a forced TOP would hide the off switch that
* holds the whole supply with a pad at 0 V. Each state starts from its own operating
* point, since these nodes settle through leakage alone.
.control
set num_threads=1
save i(vpadp) i(vpadn) v(xdut.top) v(xdut.tail)
tran 1n 100n
meas tran ip avg i(vpadp) from=50n to=100n
meas tran in avg i(vpadn) from=50n to=100n
meas tran top avg v(xdut.top) from=50n to=100n
let padp_low_ua = abs(ip) * 1e6
let padn_low_ua = abs(in) * 1e6
let top_low_v = top
echo "padp_low_ua = $&padp_low_ua"
echo "padn_low_ua = $&padn_low_ua"
echo "top_low_v = $&top_low_v"
alterparam high = 1
reset
tran 1n 100n
meas tran ip_high avg i(vpadp) from=50n to=100n
meas tran in_high avg i(vpadn) from=50n to=100n
let padp_high_ua = abs(ip_high) * 1e6
let padn_high_ua = abs(in_high) * 1e6
echo "padp_high_ua = $&padp_high_ua"
echo "padn_high_ua = $&padn_high_ua"
.endc
.end
