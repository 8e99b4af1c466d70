* receiver startup: VDD ramps from 0 in 100 ns with a steady low input
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 PWL(0 0 100n {vdd})
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k

* 0.9 V common mode, -400 mV differential
Vinp INPSRC 0 0.7
Vinn INNSRC 0 1.1
Rinp INPSRC INP 50
Rinn INNSRC INN 50

.control
set num_threads=1
save v(xdut.xcore.xbias.top) v(rxout) v(vdd)
tran 0.1n 3000n 0 1n

* last samples outside each settled state
* Taken from the samples rather than by .meas, so an output that never rises leaves no undefined measure.
let top = v(xdut.xcore.xbias.top)
meas tran top_final avg top from=2900n to=3000n
let top_out = abs(top / top_final - 1) gt 0.02
let top_last = vecmax(time * top_out)
let rxout_high = v(rxout) gt v(vdd) / 2
let rxout_last = vecmax(time * rxout_high)

let settle_ns = (top_last - 100n) * 1e9
if rxout_last gt top_last
  let settle_ns = (rxout_last - 100n) * 1e9
end
if settle_ns lt 0
  let settle_ns = 0
end

* An output that ends high never settled.
meas tran rxout_final avg v(rxout) from=2900n to=3000n
if rxout_final gt vecmax(v(vdd)) / 2
  let settle_ns = 1e6
end
echo "settle_ns = $&settle_ns"
echo "rxout_final_v = $&rxout_final"
.endc
.end
