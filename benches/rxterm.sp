* differential input resistance of the receiver at three common modes
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k

* pads forced 50 mV either side of the common mode
Vinp INP 0 0.35
Vinn INN 0 0.25

.control
set num_threads=1

op
let r_0p3_ohm = 0.1 / ((i(vinn) - i(vinp)) / 2)
echo "r_0p3_ohm = $&r_0p3_ohm"

alter vinp dc = 0.95
alter vinn dc = 0.85
op
let r_0p9_ohm = 0.1 / ((i(vinn) - i(vinp)) / 2)
echo "r_0p9_ohm = $&r_0p9_ohm"

alter vinp dc = 1.55
alter vinn dc = 1.45
op
let r_1p5_ohm = 0.1 / ((i(vinn) - i(vinp)) / 2)
echo "r_1p5_ohm = $&r_1p5_ohm"
.endc
.end
