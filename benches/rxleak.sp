* receiver pad leakage: the clamp and the gate-to-VDD PMOS on one pad, no termination
Vdd VDD 0 {vdd}
Vss VSS 0 0

Xclamp PAD VDD VSS clamp
Xgd PAD VDD VSS gdpmos
Vpad PAD 0 0

.control
set num_threads=1

op
let leak_low_ua = abs(i(vpad)) * 1e6
echo "leak_low_ua = $&leak_low_ua"

* At 1.7 V the drain of the PMOS clamp is 0.2 V forward of its n-well here.
alter vpad dc = 1.9
op
let leak_high_ua = abs(i(vpad)) * 1e6
echo "leak_high_ua = $&leak_high_ua"
.endc
.end
