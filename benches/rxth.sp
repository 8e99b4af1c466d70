* receiver thresholds: slow triangular VID sweeps at common modes of 0.3, 0.9 and 1.5 V
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k
Cout RXOUT 0 20f

* VID from -150 to +150 mV and back, 50 ohm a side; the emf is 209.5/109.5 of VID, for the nominal
* 109.5 ohm termination (205/105 before it was centred), so the pads see VID. The sweep is slow,
* 1 mV/ns, across the whole window of plus and minus 100 mV where a threshold may pass, and takes
* 5 ns over the 50 mV beyond it at each end. Against a sweep at 1 mV/ns throughout (run K) it moved
* the thresholds of three samples (tt, ss_cold, ff_hot) by at most 0.18 mV, in 20 to 46% less time.
.param cm = 0.9
.param rx_gain = {209.5/109.5}
Vsweep SWEEP 0 PWL(0 -0.15 20n -0.15 25n -0.1 225n 0.1 230n 0.15 250n 0.15 255n 0.1 455n -0.1 460n -0.15)
Bdrivep PSRC 0 V = {cm} + {rx_gain}*v(SWEEP)/2
Bdriven NSRC 0 V = {cm} - {rx_gain}*v(SWEEP)/2
Rsourcep PSRC INP 50
Rsourcen NSRC INN 50

.control
set num_threads=1
save v(inp) v(inn) v(vdd) v(xdut.xcore.xamp.dout)

* The comparator's own output is read, ahead of the idle detector's override.
alterparam cm = 0.3
reset
tran 0.5n 460n 0 0.5n
meas tran supply avg v(vdd) from=0 to=10n
let half = supply / 2
let vid = v(inp) - v(inn)
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xdut.xcore.xamp.dout)=$&half rise=1 from=20n to=250n
meas tran t_fall when v(xdut.xcore.xamp.dout)=$&half fall=1 from=250n to=460n
if (t_rise gt 0) and (t_fall gt 0)
  meas tran vid_rise find vid at=$&t_rise
  meas tran vid_fall find vid at=$&t_fall
  let rise_mv = vid_rise * 1e3
  let fall_mv = vid_fall * 1e3
  let hyst_mv = rise_mv - fall_mv
  echo "rise_0p3_mv = $&rise_mv"
  echo "fall_0p3_mv = $&fall_mv"
  echo "hyst_0p3_mv = $&hyst_mv"
else
  echo "rxth: the comparator did not switch both ways at 0.3 V, no figures"
end

alterparam cm = 0.9
reset
tran 0.5n 460n 0 0.5n
meas tran supply avg v(vdd) from=0 to=10n
let half = supply / 2
let vid = v(inp) - v(inn)
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xdut.xcore.xamp.dout)=$&half rise=1 from=20n to=250n
meas tran t_fall when v(xdut.xcore.xamp.dout)=$&half fall=1 from=250n to=460n
if (t_rise gt 0) and (t_fall gt 0)
  meas tran vid_rise find vid at=$&t_rise
  meas tran vid_fall find vid at=$&t_fall
  let rise_mv = vid_rise * 1e3
  let fall_mv = vid_fall * 1e3
  let hyst_mv = rise_mv - fall_mv
  echo "rise_0p9_mv = $&rise_mv"
  echo "fall_0p9_mv = $&fall_mv"
  echo "hyst_0p9_mv = $&hyst_mv"
else
  echo "rxth: the comparator did not switch both ways at 0.9 V, no figures"
end

alterparam cm = 1.5
reset
tran 0.5n 460n 0 0.5n
meas tran supply avg v(vdd) from=0 to=10n
let half = supply / 2
let vid = v(inp) - v(inn)
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xdut.xcore.xamp.dout)=$&half rise=1 from=20n to=250n
meas tran t_fall when v(xdut.xcore.xamp.dout)=$&half fall=1 from=250n to=460n
if (t_rise gt 0) and (t_fall gt 0)
  meas tran vid_rise find vid at=$&t_rise
  meas tran vid_fall find vid at=$&t_fall
  let rise_mv = vid_rise * 1e3
  let fall_mv = vid_fall * 1e3
  let hyst_mv = rise_mv - fall_mv
  echo "rise_1p5_mv = $&rise_mv"
  echo "fall_1p5_mv = $&fall_mv"
  echo "hyst_1p5_mv = $&hyst_mv"
else
  echo "rxth: the comparator did not switch both ways at 1.5 V, no figures"
end
.endc
.end
