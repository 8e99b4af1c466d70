* predriver gate drives into the bridge switches

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtop top 0 {vref}
Vpdrain pdrain 0 {vref-0.2}
Vtail tail 0 {vref/2}
Vndrain ndrain 0 {vref/2+0.2}

* CLOCK AND LANES
* Static lanes A = 1 and B = 0 make the serialiser send 1010 at 800 Mb/s.
Vclk clksrc 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
Rclk clksrc clk 50
Rla vdd la 50
Rlb vss lb 50
Xser clk la lb din vdd vss ser2

* DEVICE UNDER TEST
Xdut din gpp gpn gnp gnn vdd vdd vss predrv

* SWITCH LOADS
XMswpp pdrain gpp top vdd sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
XMswpn pdrain gpn top vdd sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
XMswnp ndrain gnp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XMswnn ndrain gnn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

.control
set num_threads=1
save vdd din gpp gpn gnp gnn
tran 2p 16n

let supply = mean(v(vdd))
let half = 0.5*supply
let low20 = 0.2*supply
let high80 = 0.8*supply
let pdiff = v(gpp)-v(gpn)
let ndiff = v(gnp)-v(gnn)

* WORST OVER EIGHT DATA EDGES
let skew = 0
let pcross = 0
let ncross = supply
let edge = 0
let failed = 0
let start = 5n
repeat 8
  let tdin = -1
  meas tran tdin when v(din)=$&half cross=1 from=$&start
  if tdin lt 0
    let failed = failed + 1
    break
  end
  let tp = -1
  let tn = -1
  meas tran tp when pdiff=0 cross=1 from=$&tdin
  meas tran tn when ndiff=0 cross=1 from=$&tdin
  if (tp lt 0) or (tn lt 0)
    let failed = failed + 1
    break
  end
  let vp = -1
  let vn = -1
  meas tran vp find v(gpp) at=$&tp
  meas tran vn find v(gnp) at=$&tn
  if (vp lt 0) or (vn lt 0)
    let failed = failed + 1
    break
  end
  let skew = max(skew, abs(tp-tn))
  let pcross = max(pcross, vp)
  let ncross = min(ncross, vn)
  foreach gate gpp gpn gnp gnn
    let t20 = -1
    let t80 = -1
    meas tran t20 when v($gate)=$&low20 cross=1 from=$&tdin
    meas tran t80 when v($gate)=$&high80 cross=1 from=$&tdin
    if (t20 lt 0) or (t80 lt 0)
      let failed = failed + 1
      break
    end
    let edge = max(edge, abs(t80-t20))
  end
  let start = tdin + 0.3n
end

if failed gt 0
  echo "predrv: $&failed measures failed, no figures"
else
  let skew_ps = skew*1e12
  let edge_ps = edge*1e12
  echo "skew_ps = $&skew_ps"
  echo "pcross_v = $&pcross"
  echo "ncross_v = $&ncross"
  echo "edge_ps = $&edge_ps"
end
.endc
.end
