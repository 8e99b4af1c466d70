* tail current against trim code at two tail voltages
.include ../cells/bias.spice
.include ../cells/ptat.spice
.include ../cells/tail.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 vtail=0.6

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* BIAS AND TAIL
Xbias vref vbn vbc vcmref vbt bgate bgate vdd en_b vdd vss vss bias
Xptat vbn vbt vdd en_b ptatloop ptatloop vdd vss ptat
Xtail tail vbn vbc trim0 trim1 trim2 trim3 vdd vss tail
Vtail tail 0 {vtail}

* TRIM CODE
Vtrim0 trim0 0 {bit0*vdd}
Vtrim1 trim1 0 {bit1*vdd}
Vtrim2 trim2 0 {bit2*vdd}
Vtrim3 trim3 0 {bit3*vdd}

.control
set num_threads=1
save i(vtail)
let current = vector(16)
let current_low = vector(16)

foreach voltage 0.6 0.5
  alterparam vtail = $voltage
  let code = 0
  while code < 16
    let b0 = code % 2
    let b1 = floor(code / 2) % 2
    let b2 = floor(code / 4) % 2
    let b3 = floor(code / 8) % 2
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam bit3 = $&b3
    reset
    * Each run reads only its last point, so the steps may grow to 100 ns once the state has
    * settled; against 2 ns steps the currents at tt were the same to six digits in a third of the time.
    tran 2n 1u 0 100n
    let last = length(time) - 1
    if $voltage = 0.6
      let current[code] = -i(vtail)[last]
    else
      let current_low[code] = -i(vtail)[last]
    end
    let code = code + 1
  end
end

* SUMMARY
* step_err_pct is the largest difference between one code step and the mean step
* (code 15 minus code 0, over 15), in percent of the code 8 current, at TAIL = 0.6 V.
let i_code0_ma = 1e3*current[0]
let i_code8_ma = 1e3*current[8]
let i_code15_ma = 1e3*current[15]
let mean_step = (current[15] - current[0])/15
let steps = current[1,15] - current[0,14]
let step_err_pct = 100*vecmax(abs(steps - mean_step))/current[8]
let compression_pct = 100*(current[15] - current_low[15])/current[15]
echo "i_code0_ma = $&i_code0_ma"
echo "i_code8_ma = $&i_code8_ma"
echo "i_code15_ma = $&i_code15_ma"
echo "step_err_pct = $&step_err_pct"
echo "compression_pct = $&compression_pct"
print current current_low
.endc
.end
