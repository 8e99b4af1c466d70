* receiver preamplifier gain from the pads at common modes of 0.3, 0.9 and 1.5 V
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k
Cout RXOUT 0 20f

* PADS
* Driven directly, so VID is the pads' own. A 60 mV step sets the comparator high, then VID rests
* at +2 and -2 mV, inside the hysteresis, so the hysteresis current stays on one side through both
* reads and the slope is the preamplifier's at its balance.
.param cm = 0.9
Vvid VIDSRC 0 PWL(0 0 10n 0.06 60n 0.06 80n 0.002 150n 0.002 170n -0.002 240n -0.002)
Bdrivep INP 0 V = {cm} + v(VIDSRC)/2
Bdriven INN 0 V = {cm} - v(VIDSRC)/2

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(xdut.xcore.xamp.pre_p) v(xdut.xcore.xamp.pre_m) v(xdut.xcore.xamp.dout)

set gains_read = ( )
set held = ( )
foreach cm 0.3 0.9 1.5
  alterparam cm = $cm
  reset
  tran 1n 240n 0 1n
  let vid = v(inp) - v(inn)
  let vpre = v(xdut.xcore.xamp.pre_p) - v(xdut.xcore.xamp.pre_m)
  meas tran supply avg v(vdd) from=0 to=10n
  meas tran vid_high avg vid from=120n to=150n
  meas tran vid_low avg vid from=210n to=240n
  meas tran pre_high avg vpre from=120n to=150n
  meas tran pre_low avg vpre from=210n to=240n
  meas tran dout_min min v(xdut.xcore.xamp.dout) from=120n to=240n
  let gain = (pre_high - pre_low) / (vid_high - vid_low)
  let high_held = dout_min gt 0.9 * supply
  set gains_read = ( $gains_read "$&gain" )
  set held = ( $held "$&high_held" )
end

* Each transient opens a new plot, so the gains cross as lists. A gain read while the comparator
* had left its high state is not printed, and its row fails.
if $held[1] = 1
  echo "gain_0p3 = $gains_read[1]"
else
  echo "rxgain: the comparator left its high state during the reads at 0.3 V, no gain"
end
if $held[2] = 1
  echo "gain_0p9 = $gains_read[2]"
else
  echo "rxgain: the comparator left its high state during the reads at 0.9 V, no gain"
end
if $held[3] = 1
  echo "gain_1p5 = $gains_read[3]"
else
  echo "rxgain: the comparator left its high state during the reads at 1.5 V, no gain"
end
if $held[1] + $held[2] + $held[3] = 3
  let gains = vector(3)
  let gains[0] = $gains_read[1]
  let gains[1] = $gains_read[2]
  let gains[2] = $gains_read[3]
  let gain_spread = vecmax(gains) / vecmin(gains)
  echo "gain_spread = $&gain_spread"
end
.endc
.end
