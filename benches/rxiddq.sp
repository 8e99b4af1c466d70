* receiver IDDQ: disabled, inputs held at 0.9 V
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VSS EN 1k

* inputs at the common mode
Vin INSRC 0 0.9
Rinp INSRC INP 50
Rinn INSRC INN 50

.control
set num_threads=1
save i(vdd)
tran 0.1n 100n 0 1n
meas tran idd avg i(vdd) from=80n to=100n
let iddq_ua = -idd * 1e6
echo "iddq_ua = $&iddq_ua"
.endc
.end
