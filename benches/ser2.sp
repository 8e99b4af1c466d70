* serialiser at 400 MHz with PRBS7 lanes, lane edge moved against the falling clock edge

.param lanedly=0.2n

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtop top 0 {vref}
Vpdrain pdrain 0 {vref-0.2}
Vtail tail 0 {vref/2}
Vndrain ndrain 0 {vref/2+0.2}

* CLOCK
* Rising edges are centred at 1.25 ns + k 2.5 ns and falling edges at 2.5 ns + k 2.5 ns.
Vclk clksrc 0 pulse(0 {vdd} 1.225n 50p 50p 1.2n 2.5n)
Rclk clksrc clk 50

* LANES
* The first 64 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), even bits on A and odd bits on B.
* Each lane bit is launched at a falling edge and delayed by lanedly through td.
Vla lasrc 0 pwl(
+ 0 {vdd} 11.475n {vdd} 11.525n {0} 26.475n {0} 26.525n {vdd} 28.975n {vdd} 29.025n {0}
+ 41.475n {0} 41.525n {vdd} 46.475n {vdd} 46.525n {0} 56.475n {0} 56.525n {vdd}
+ 58.975n {vdd} 59.025n {0} 61.475n {0} 61.525n {vdd} 63.975n {vdd} 64.025n {0}
+ 71.475n {0} 71.525n {vdd}
+ ) td={lanedly+1n}
Rla lasrc la 50
Vlb lbsrc 0 pwl(
+ 0 {vdd} 8.975n {vdd} 9.025n {0} 16.475n {0} 16.525n {vdd} 18.975n {vdd} 19.025n {0}
+ 23.975n {0} 24.025n {vdd} 26.475n {vdd} 26.525n {0} 31.475n {0} 31.525n {vdd}
+ 36.475n {vdd} 36.525n {0} 38.975n {0} 39.025n {vdd} 43.975n {vdd} 44.025n {0}
+ 46.475n {0} 46.525n {vdd} 48.975n {vdd} 49.025n {0} 51.475n {0} 51.525n {vdd}
+ 56.475n {vdd} 56.525n {0} 58.975n {0} 59.025n {vdd} 68.975n {vdd} 69.025n {0}
+ 71.475n {0} 71.525n {vdd} 76.475n {vdd} 76.525n {0}
+ ) td={lanedly+1n}
Rlb lbsrc lb 50

* DEVICE UNDER TEST AND ITS LOAD
Xdut clk la lb din vdd vss ser2
Xpre din gpp gpn gnp gnn vdd vdd vss predrv
XMswpp pdrain gpp top vdd sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
XMswpn pdrain gpn top vdd sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4
XMswnp ndrain gnp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XMswnn ndrain gnn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5

.control
set num_threads=1
save din vdd

compose expected values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
let nbits = length(expected)

* Serial bit i is centred at 5.625 ns + i 1.25 ns and sampled 0.25 ns later to allow for the
* output delay. Between two equal bits the output must stay on its side of VDD/2.
let total = 0
let glitches = 0
let lanedly_max = -1
let runs = 0
foreach delay -0.3n 0.2n 0.7n 0.8n 0.9n 1.0n 1.1n 1.2n 1.3n 1.4n 1.5n
  alterparam lanedly = $delay
  reset
  * A 30 ps cap in place of the 10 ps that the print step imposes halves the CPU time; the output
  * is still read on a 10 ps grid, and errors, glitches and the latest lane delay at tt, ss_cold
  * and ff_hot were those of the 10 ps steps (run K).
  tran 10p 86n 0 30p
  linearize v(din) v(vdd)
  let half = 0.5*mean(v(vdd))
  let errors_run = 0
  let glitches_run = 0
  let i = 0
  while i lt nbits
    let index = floor((5.875e-9 + i*1.25e-9)/10e-12 + 0.5)
    let bit = v(din)[index] gt half
    if bit ne expected[i]
      let errors_run = errors_run + 1
    end
    if i gt 0
      if expected[i] eq expected[i-1]
        let held = v(din)[index-125,index]
        if (expected[i] eq 1) and (vecmin(held) lt half)
          let glitches_run = glitches_run + 1
        end
        if (expected[i] eq 0) and (vecmax(held) gt half)
          let glitches_run = glitches_run + 1
        end
      end
    end
    let i = i + 1
  end
  set run_errors = "$&errors_run"
  set run_glitches = "$&glitches_run"
  destroy all
  echo "lane delay $delay: $run_errors errors, $run_glitches glitches"
  let runs = runs + 1
  if runs le 3
    let total = total + $run_errors
    let glitches = glitches + $run_glitches
  else
    if $run_errors gt 0
      break
    end
    let lanedly_max = $delay
  end
end

echo "errors = $&total"
echo "glitches = $&glitches"
if lanedly_max gt 0
  let lanedly_max_ns = lanedly_max*1e9
  echo "lane_delay_max_ns = $&lanedly_max_ns"
else
  echo "ser2: no lane delay from 0.8 ns passed"
end
.endc
.end
