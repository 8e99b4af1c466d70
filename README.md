# dentx

dentx is a trimmable low-voltage differential transmitter pad for SKY130. A current-mode H-bridge steers a nominal 4 mA tail through the receiver's 100 ohm termination, which gives a 400 mV differential swing (VOD) at 800 Mb/s NRZ from a 1.7 to 1.9 V supply between -40 and 125 C. A 4-bit binary tail trim in 3% steps lets a production tester hold the swing within 5% at every corner, and a PTAT current summed into the tail's reference cancels the reference resistor's drift, so one code trimmed at 27 C holds the swing from -40 to 125 C; a common-mode loop holds the output at 0.9 V, and a grounded-gate NMOS clamp sits on each pad. Its matching receiver pad, dentx_rx, terminates the link on chip and turns it into a CMOS bit stream; its own section is below.

Every block is hand-written SPICE on the kit's devices, one subcircuit a file in cells/. A test-mode sequencer in SystemVerilog (rtl/) feeds the serialiser's two lanes from a tester's mode pins (mission data, static one, static zero, PRBS7), and a Python model (dentx/model.py) gives the swing against trim code and mismatch from block simulations. doc/datasheet.md is the datasheet, with the tester procedure.

```
                                        VDD
                                         |
  VREF ---> [bias] --VCMREF--> [cmfb] --PGATE--> +------------+
               |                  ^              |  hbridge   |---+--- PADP --[clamp]-- VSS
               | VBN, VBC         |  sense       |  top source|   |
               v                  +--------------|  4 switches|---+--- PADN --[clamp]-- VSS
  TRIM[3:0] -> [tail] ----------- TAIL --------> +------------+
                                                       ^ four gate drives
  CLK, LANE_A, LANE_B ---> [ser2] ---> [predrv] -------+
```

| Cell | Function |
|---|---|
| ser2 | CMOS 2:1 serialiser: two rising-edge flip-flops, a negative-level latch on LANE_B and a transmission-gate mux; LANE_A goes out while CLK is low |
| predrv | four gate drives from one NOR overlap pair; the PMOS pair crosses low and the NMOS pair crosses high, so one switch of each kind conducts through every transition |
| hbridge | lvt top current source (800/0.5 um) on PGATE, 480 um PMOS and 120 um NMOS switches |
| tail | cascoded NMOS tail of 6/0.5 um units: 76 fixed, 3, 6, 12 and 24 switched at the gate by TRIM[0..3] |
| bias | OTA forcing VREF across a 35.2 kohm res_high_po string through an lvt PMOS (34.1 uA at tt), copies into the unit diode (VBN) and the cascode replica (VBC), VCMREF at three quarters of the string, resistor-biased OTA tails; the temperature correction (ptat) adds its current into the unit diode |
| ptat | temperature correction: an OTA holds the emitter of one pnp_05v5 and the top of an 8.2 kohm res_high_po above eight separate units at one voltage, so VT ln 8 stands across the resistor; a PMOS copy gives 6.9 uA at tt into VBN, a start-up that senses a copy of the core's current in DC, cut by EN |
| cmfb | 25 kohm res_high_po midpoint sense, lvt five-transistor OTA, and a 1.6 pF Miller capacitor from PGATE back to the tail node through 1.2 kohm, so the PMOS switch's common-gate gain stays out of the loop gain |
| clamp | grounded-gate nfet_01v8, 200 um in 40 fingers of 5 um, L = 0.5 um, in a p+ ring to VSS and an n-well ring to VDD |
| ilimit | short-circuit limit: an lvt NMOS follower holds PGATE above the gate voltage of a 1/200 replica of the top source carrying 240 tail units, so a pad shorted to VSS draws at most 19.2 mA (ff_hot, run R) |

cells/dentx_tx.spice connects the blocks, with estimated wire loads on the nets between them. bias and ptat are separate leaves side by side, with ptat's current joining the unit diode at VBN. dentx_tx also holds dentx_tx_open, in which the two loop joints (BOUT to BGATE and CMOUT to PGATE) are ports, so the loop benches can put Tian's probe between them, and two more joints (PTATOUT to VBN and LIMITVDD to VDD) are ports, so the start-up, enable and short benches read the correction current and the limit's follower current through 0 V sources. The bias and model benches read the reference current where the string returns (VSSREF), because a drawn block's devices are renumbered in its extraction and cannot be probed by name.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | 1.2 V reference, high impedance |
| CLK | input | 400 MHz serialiser clock |
| LANE_A, LANE_B | input | half-rate lanes, changing after the falling CLK edge and captured on the rising one; they must settle within 1.2 ns of the falling edge (ser2 bench) |
| TRIM0 to TRIM3 | input | static tail trim, binary, code 8 nominal |
| EN | input | static, high to drive; low turns off the bias, the top source, the tail and all four switches, so both pads float for IDDQ and pad-leakage tests |
| PADP, PADN | output | differential pair, 0.9 V common mode |

## Results

Every figure below comes from the `signoff run signoff/dentx.toml` of one CI run (`.ci/run` on a clean clone of commit 43be180 with an empty HOME, 2026-12-25, run W), except the restart rows, which come from signoff/dentx_restart.toml in the same run, and the common-mode loop's margin over the 16 codes, which comes from signoff/dentx_cmcodes.toml in the same run with every block from its SPICE netlist, at its eight corners. Every row but that one runs the drawn hbridge, tail, both clamps, bias and ptat extracted (device sizes and junction areas from the layout, capacitance of their wiring; no wire resistance) and ser2, predrv, cmfb and ilimit simulated from their SPICE netlists, joined by the estimated wire loads between blocks. signoff labels such a mixed run "on the schematic"; the Netlist column says which blocks each row simulates drawn. Mismatch rows ran 8 fixed-seed samples at each corner. The worst column is taken over tt, ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C), ff_hot (1.9 V, 125 C) and sf_cold (sf, 1.7 V, -40 C, high resistors and capacitors), for the restart rows also over tt_cold (tt, 1.7 V, -40 C) and ff_cold (ff, 1.9 V, -40 C, low resistors and capacitors), and for the row over the 16 codes also over ss_cold_1v9 and sf_cold_1v9 (ss and sf at 1.9 V and -40 C, high resistors and capacitors) and fs_cold (fs, 1.7 V, -40 C, high resistors and capacitors).

| Row | Limit | tt | Worst (corner) | Netlist |
|---|---|---|---|---|
| \|VOD\| after trim, static one | 380 to 420 mV | 394.1 to 404.9 mV | 406.4 mV (ff_hot) | core, bias and ptat extracted |
| \|VOD\| after trim, static zero | 380 to 420 mV | 394.1 to 404.9 mV | 406.4 mV (ff_hot) | core, bias and ptat extracted |
| VOS after trim, static one and zero | 0.84 to 0.96 V | 0.891 to 0.906 V | 0.888 V (sf_cold) | core, bias and ptat extracted |
| VOS at code 8, static one | 0.84 to 0.96 V | 0.899 V | 0.898 V (ss_hot) | core, bias and ptat extracted |
| VOS at code 8, static zero | 0.84 to 0.96 V | 0.899 V | 0.898 V (ss_hot) | core, bias and ptat extracted |
| differential rise time, 20 to 80% | at most 300 ps | 191.4 ps | 207.5 ps (ff_hot) | core, bias and ptat extracted |
| differential fall time, 80 to 20% | at most 300 ps | 190.0 ps | 207.0 ps (ff_hot) | core, bias and ptat extracted |
| PRBS7 eye height at 800 Mb/s | at least 600 mV | 812.6 mV | 717.2 mV (sf_cold) | core, bias and ptat extracted |
| PRBS7 eye width at 800 Mb/s | at least 0.7 UI | 0.976 UI | 0.942 UI (sf_cold) | core, bias and ptat extracted |
| bit errors over 127 bits of PRBS7 | 0 | 0 | 0 | core, bias and ptat extracted |
| supply current at 800 Mb/s | at most 12 mA | 5.41 mA | tt only | core, bias and ptat extracted |
| common-mode loop phase margin, code 8 | at least 55 deg | 89.7 deg | 87.3 deg (ff_hot) | core, bias and ptat extracted |
| common-mode loop phase margin, worst of the 16 codes (signoff/dentx_cmcodes.toml) | at least 55 deg | 89.8 deg (code 0) | 86.3 deg (fs_cold, code 0) | every block from its SPICE netlist |
| reference loop phase margin | at least 55 deg | 82.4 deg | 69.0 deg (ff_hot) | core, bias and ptat extracted |
| VOS at the operating point of both loop benches | 0.84 to 0.96 V | 0.899 V | 0.898 V (ss_hot) | core, bias and ptat extracted |
| start-up, VDD valid to settled | at most 2000 ns | 94.9 ns | 115.9 ns (ss_cold) | core, bias and ptat extracted |
| clamp leakage at 1.9 V | at most 2 uA | ff_hot only | 0.0055 uA (ff_hot) | clamp extracted |
| switch off leakage, pad at 1.9 V, TOP at 1.15 V and TAIL at 0.65 V | reported | ff_hot only | 6.54 uA (ff_hot) | hbridge extracted |
| model VOD against transistors, largest over the 16 codes | within 10 mV | 0.014 mV | 0.159 mV (ff_hot) | core, bias and ptat extracted |
| trim code for 400 mV, model against transistors | equal | equal | equal at every corner | core, bias and ptat extracted |
| whole circuit under the sequencer, PRBS7 bit errors | 0 | 0 | 0 | core, bias and ptat extracted |
| VOS at code 8 under the sequencer, static one and zero | 0.84 to 0.96 V | 0.8993 V | 0.8982 V (ss_hot) | core, bias and ptat extracted |
| random jitter estimate from .noise | reported | 0.152 ps rms | 0.173 ps rms (sf_cold) | core, bias and ptat extracted |
| sequencer bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | no corner (Icarus) | RTL |
| sequencer flow, worst slack with 5% derate | at least 0 ns | | 0.045 ns (ss_100C_1v60), 0.268 ns (ff_n40C_1v95) | routed |
| sequencer flow, routing violations | 0 | | 0 | routed |
| IDDQ, EN low, clock stopped, pads open | at most 1 uA at tt, 10 uA at ff_hot | 0.0054 uA | 4.35 uA (ff_hot) | core, bias and ptat extracted |
| pad current, EN low, both pads at 0 V | at most 10 uA a pad | 0.0038 uA | 7.14 uA (ff_hot) | core, bias and ptat extracted |
| pad current, EN low, both pads at VDD | at most 10 uA a pad | 0.00013 uA | 0.0087 uA (ff_hot) | core, bias and ptat extracted |
| enable time, EN rising to VOD within 5% and VOS within 60 mV | at most 2000 ns | 255.9 ns | 489.1 ns (ss_cold) | core, bias and ptat extracted |
| disable time, EN falling to \|VOD\| under 50 mV | at most 100 ns | 1.06 ns | 1.31 ns (ss_cold) | core, bias and ptat extracted |
| \|VOD\| at the trimmed code 2 us after EN returns from 0.4 us low, static one | 380 to 420 mV | 402.5 mV | 393.7 mV (ff_cold) | core, bias and ptat extracted |
| the same with e_one held at 0.7 V until EN returns | 380 to 420 mV | 402.5 mV | 393.7 mV (ff_cold) | core, bias and ptat extracted |
| the same 2 us after the supply returns from 1 us at 0.6 V | 380 to 420 mV | 402.5 mV | 393.7 mV (ff_cold) | core, bias and ptat extracted |
| correction current 2 us after each of those three | at least 3.4 uA | 6.94 uA | 4.91 uA (ss_cold) | core, bias and ptat extracted |
| a pad shorted to VSS, static one and zero, code 15 | at most 24 mA | 14.71 mA | 19.19 mA (ff_hot) | core, bias and ptat extracted |
| pads shorted together, static one and zero, code 15 | at most 12 mA | 5.00 mA | 5.74 mA (ff_hot) | core, bias and ptat extracted |
| short-circuit limit's current into PGATE, normal static one, code 15 | reported | 0.037 uA | 0.163 uA (sf_cold) | core, bias and ptat extracted |
| \|VOD\| at the code found at 27 C and 1.8 V, read at -40 and 125 C, 1.7 and 1.9 V, static one and zero | 380 to 420 mV | 390.8 to 407.1 mV | 389.8 mV (ss_cold), 409.2 mV (sf_cold) | core, bias and ptat extracted |
| largest change of that \|VOD\| from its 27 C value | reported | -0.94 to -1.76% | -1.98% (sf_cold) | core, bias and ptat extracted |
| code found at 27 C (one-code bench), and at each corner (trim bench) | 1 to 14 | 5 to 7, and 5 to 7 | 1 (ff_hot), 12 (sf_cold) | core, bias and ptat extracted |
| correction current | 4 to 12 uA | 6.94 uA | 4.91 uA (ss_cold), 9.90 uA (ff_hot) | bias and ptat extracted |
| correction current at 125 C over 27 C | 1.20 to 1.26 | 1.227 | tt only | bias and ptat extracted |
| correction current at the end of start-up and enable, and at the loop bench's operating point | at least 3.4 uA | 6.94 uA | 4.91 uA (ss_cold) | core, bias and ptat extracted |
| correction loop phase margin | at least 55 deg | 82.0 deg | 79.5 deg (sf_cold) | tail, bias and ptat extracted |

"Core, bias and ptat extracted" means hbridge, tail, both clamps, bias and ptat from their layout and ser2, predrv, cmfb and ilimit from their SPICE netlists. With every block on its SPICE netlist, the sf_cold rows were run one bench at a time (`signoff sim ... --schematic`): trim, both loops and start-up on 2026-12-22 before drawing (trimmed VOD 394.7 to 405.3 mV, common-mode loop 64.8 degrees, reference loop 105.1 degrees, start-up 256.6 ns), edge and eye on 2026-12-23 with the netlists as drawn (rise and fall 160.7 ps, eye 739.1 mV and 0.94 UI), all met. Those runs predate the driver-disable devices and the temperature correction and were not repeated.

The trim search (tester's procedure in benches/trim.py, at each corner's own temperature and supply, aiming at 400 mV) found these codes in run W, 8 fixed-seed mismatch samples at each corner. The untrimmed error is the static-one swing at code 8 against 400 mV.

| Corner | Codes found | Untrimmed error at code 8 | \|VOD\| after trim |
|---|---|---|---|
| tt | 5 to 7 | +3.3 to +8.8% | 394.1 to 404.9 mV |
| ss_cold | 9 to 11 | -9.2 to -3.2% | 394.6 to 404.8 mV |
| ss_hot | 10 to 11 | -9.0 to -4.9% | 394.7 to 403.3 mV |
| ff_hot | 1 to 3 | +18.4 to +23.2% | 394.1 to 406.4 mV |
| sf_cold | 9 to 12 | -9.4 to -3.4% | 395.8 to 405.6 mV |

Every figure of this table and the next is run U's. The mismatch draws differ from run R's, because ngspice draws them in the order of the devices, and the start-up's two devices added to ptat in run U come before every later device; the samples are other members of the same population. The codes span 1 to 12 of 0 to 15, inside the 1 to 14 that the codes row allows. With the temperature correction the hot and cold corners need about the same code, so the spread left is the process's: ff with low resistors sits at the bottom of the range and ss and sf with high resistors near the top. The model's 1,000 draws a corner (doc/model_mismatch.md) find codes 1 to 15 and hold every draw within 2.3% of 400 mV after trim.

The one-code bench found these codes at 27 C and 1.8 V (target 403 mV) and read the swing at that code from -40 to 125 C in run W:

| Process (corner) | Codes found at 27 C | \|VOD\| at 27 C, 1.8 V | \|VOD\| at -40 and 125 C, 1.7 and 1.9 V, one and zero | Largest change from 27 C |
|---|---|---|---|---|
| tt | 5 to 7 | 396.9 to 408.4 mV | 390.8 to 407.1 mV | -1.76% |
| ss (ss_cold) | 9 to 11 | 397.6 to 406.5 mV | 389.8 to 406.3 mV | -1.96% |
| ff (ff_hot) | 1 to 2 | 395.9 to 404.2 mV | 391.3 to 404.0 mV | -1.60% |
| sf (sf_cold) | 10 to 12 | 399.3 to 407.5 mV | 393.6 to 409.2 mV | -1.98% |

Every sample falls slightly at both ends: the curvature of the two currents gives about -0.8% on nominal transistors, the supply about 0.3% more between 1.7 and 1.9 V, and the rest is each sample's own mirror mismatch, whose share of the current changes with temperature (design review, finding 18). The larger reference diode that the plan named as a remedy was not needed.

The common-mode excursion at a transition (edge bench) is 19.1 mV at tt and at most 26.1 mV (ss_hot). Block rows of the project's own (serialiser lane timing, predriver skew and crossing levels, bias OTA margin, tail steps and compression) are in signoff/dentx.toml and all met in run W. The common-mode loop's Miller capacitor runs from PGATE through 1.2 kohm to TAIL, which follows the pads' common mode through the low pad's NMOS switch, so the PMOS switch's common-gate gain, which grows at the low codes and the high supply, stays out of the loop gain (doc/failures.md). Over the 16 codes the margin is lowest at code 0 at each of the eight corners of signoff/dentx_cmcodes.toml, and lowest of all at fs_cold, 86.3 degrees. The slow NMOS switch at 1.7 V and -40 C lets TAIL follow the pads least, so ss_cold at code 0 has the highest crossover, 24.3 MHz, and the smallest gain margin, 12.1 dB. With the capacitor on TOP the same bench read 34.3 degrees at sf_cold_1v9 and 38.1 at ss_cold_1v9, both at code 0 (commit 991d52f). Against run U, with the capacitor on TOP, the edges are up to 14% slower (182.7 ps at ff_hot then) and the excursion about half (51.7 mV). With the temperature correction and the longer string the reference loop's worst fell from 77.2 to 71.0 degrees (ff_hot): the longer string lowers the reference PMOS's current and gm, which moves the nulling zero and the second pole toward the crossover. Drawn, the bias costs the reference loop another 2.7 degrees (68.3 at ff_hot in run R, 69.0 in run W). The runs behind these figures are in the design review, last rows of its table on the rest of the transmitter drawn.

Eight faults are planted, each a patch in tests/faults/ that signoff applies to a copy of the project:

| Fault | Kind | Row it must fail | Result |
|---|---|---|---|
| cmfb OTA inputs swapped | circuit | biasloop_op_vos | caught: VOS 0.0000 to 1.413 V at the reference loop bench's operating point, outside 0.84 to 0.96 V at four corners (run W) |
| TRIM1 and TRIM2 swapped where the top level meets the tail | circuit, moves the model's figure | model_vod | caught: 21.3 to 27.3 mV against 10 mV at every corner (run W) |
| PRBS7 taps slipped to x^7 + x^5 + 1 | logic | logic_bench | caught: 424 failed checks (run W) |
| two trim segments' gate buses swapped in the drawing script | layout | tail LVS | caught (signoff/tail.toml) |
| bias OTA tail switch drawn on EN instead of its complement | layout slip in the drawing script, driver disable | iddq | caught: 43.2 uA against 1 uA at tt (run W) |
| pnp ratio of the temperature correction reversed in the drawn array | layout slip in the drawing script, one-code trim | ptat_current | caught: -0.080 to 4.72 uA against 4 to 12 uA, outside at four corners (run W); ss_cold reads 4.72 uA, inside, where run R, with the start-up that sensed e_one, read 0.0000 to 3.49 uA at every corner; the cause was not analysed |
| receiver preamplifier's hysteresis switches with their gates crossed | circuit, receiver (signoff/dentx_rx.toml) | rx_hyst_nominal | caught: hysteresis -7.63 to -4.85 mV against at least 10 mV at every corner (run O) |
| receiver fold's two cascode drains swapped | circuit, receiver (signoff/dentx_rx.toml) | rx_preamp_gain_0p9 | caught: no gain at every corner, because the comparator leaves its high state during the reads at 0.9 V (run O) |

How the cmfb fault came to be caught at the three corners where the pads latch at VSS is in doc/failures.md. Until run K it was aimed at the edge bench's vos_one, about 3 CPU minutes a corner; since run L it is aimed at the VOS of the reference loop bench's operating point, about 20 s a corner, which the same swap drove to 0.0000 V at four corners and 1.413 V at sf_cold in run L. In run R, with bias and ptat extracted, the operating point at tt settles at the swapped loop's balance point, 0.901 V, inside the window, while ff_hot, ss_cold and ss_hot read under 4 mV and sf_cold 1.413 V, so four corners catch it. The edge bench was not rerun under the fault after that change.

## Driver disable and short-circuit limit

EN low turns the transmitter off for IDDQ and pad-leakage tests. The bias cuts its OTA tail resistor and pulls BGATE to VDD and VBN, VBC and VBT to VSS, so the reference, its copies and the tail stop. cmfb pulls PGATE to VDD, which turns off the top source, and the predriver holds both NOR outputs of its overlap generator high, the one state they never reach in use, so GPP and GPN sit high and GNP and GNN low and all four switches are off. Every disable device sits in a schematic block, so the drawn core is unchanged by the mode. The predriver PMOS that are off in disable have L = 0.18 um, because at L = 0.15 um they leaked 21.7 uA at ff_hot.

ilimit keeps a short from drawing the common-mode loop's whole top-source range. A 1/200 replica of the top source carries 1.2 tail units from VBN, so its gate sits where PGATE would be at 240 units, twice the largest tail (code 15). An lvt NMOS follower, biased one gate-source drop above that voltage from BGATE, holds PGATE from falling much below it. In every normal state it passes under 0.25 uA into PGATE. In a short the top source's drain sits far below the replica's, so the limit reads about 1.4 times the 240 units. The metal check of that path is under Drawn core.

## One trim code over temperature

The reference current is VREF over a res_high_po string, whose body rises about 514 ppm/K, so at a fixed code the swing fell 5.4% from 27 to 125 C and rose 2.8% at -40 C, and a part trimmed once at wafer test left its window when hot. The bias now adds a PTAT current to the unit diode at VBN (cells/ptat.spice). An OTA holds the emitter of one pnp_05v5 and the top of an 8.2 kohm res_high_po above eight separate pnp_05v5 at one voltage, so VT ln 8 stands across the resistor, and a PMOS copy of the core's current goes into the unit diode. That current rises about 23% from 27 to 125 C and falls 20% at -40 C while VREF over the string falls 5.5% and rises 2.9%, so with the correction at 17% of the unit current at tt the sum is flat to first order. What is left is the curvature of the two terms, about -0.8% at both ends at every process on nominal transistors (static one at code 8). The string itself stays a res_high_po across VREF and still gives VCMREF at three quarters of VREF; it grew from 28.8 to 35.2 kohm, so code 8 sits 3.6% above 400 mV at tt and 27 C and the trim range stays centred over the processes.

The core has a zero-current state, so its start-up acts in DC. A weak pull-up holds a node high until a quarter copy of the core's current, mirrored up four times, sinks more than it, and a device on that node pulls the core's PMOS gates down while it is high. The start-up thus acts whenever the core carries less than 0.3 to 1.1 uA, a seventh of its running current or less, so a disable, a supply dip or a power-up that leaves the core at tens of nanoamperes still starts it; the earlier sense on the pnp's VBE could not tell that state from a running core at -40 C. Every bench that starts from an operating point therefore starts the core too. EN low pulls the PMOS gates to VDD and cuts the pull-up, and the OTA's tail comes from VBT, which the bias already holds at VSS, so IDDQ is unchanged. The loop needs no compensation capacitor.

The tester trims at 27 C and 1.8 V and aims the search at 403 mV (datasheet, Tester procedure). benches/onecode.py runs that search on the transistors, then one transient at -40 C and one at 125 C, each reading the static one and zero at 1.7 V, ramping the supply to 1.9 V and reading both again. The bench sets its own temperatures and supplies, so its corner gives only the process, the passives and the mismatch draw; it runs on tt, ss_cold, ff_hot and sf_cold, each standing for its process, with 8 samples.

## Drawn core

layout/core.py draws the three blocks of the core and, since run R, bias and ptat; `make plots` renders them to doc/layout_hbridge.png, doc/layout_tail.png, doc/layout_clamp.png, doc/layout_bias.png and doc/layout_ptat.png. In run Y (`signoff run` on signoff/hbridge.toml, signoff/tail.toml, signoff/clamp.toml, signoff/bias.toml and signoff/ptat.toml within the CI run) each has no DRC error under the kit's KLayout deck as signoff runs it and Magic's full rules, matches its schematic in LVS, and meets its block row extracted at tt, ss_cold, ss_hot and ff_hot. bias and ptat are leaves side by side, with the bias string on bias's right edge and XRPTAT on ptat's left edge, so the two resistors whose drifts set the correction's slope face each other. ptat's nine pnp units are instances of the kit's own pnp_05v5 cell, which Magic extracts and netgen matches as sky130_fd_pr__pnp_05v5_W3p40L3p40, so no item of the pnp is left open. Every estimated wire load in dentx_tx sits on a net between blocks (to the tail, cmfb and ilimit), so none lay inside bias or ptat and all of them stay:

| Block | Matching | Area | Block rows, extracted |
|---|---|---|---|
| hbridge | PMOS pair and NMOS pair each interdigitated ABBA on one diffusion, top source's fingers between the PMOS switches and VDD | 3624 um2 | pad capacitance at most 419.1 fF (PADP) and 415.1 fF (PADN), at ss_hot (limit 500 fF), at most 1.04% apart (limit 3%); switch leakage 6.54 uA (ff_hot, reported) |
| tail | 121 units in three rows, each trim segment point-symmetric about the array's centre, a dummy unit at both ends of every row, shared cascode in two rows beside the array | 2215 um2 | trim step error at most 0.085% (limit 0.5%), compression at most 0.71% (limit 1%), code 8 current 3.65 to 4.76 mA |
| bias | reference PMOS and both copies interdigitated in one row, four 6 um fingers each in the order N R C C R N by drain column, a dummy at each end; OTA pair ABBA with its mirror beside it; the four string quarters and XRCAS at one pitch with a dummy resistor at each end; Miller capacitor with XRNULL beside it on BGATE | 4837 um2 | VCMREF over VREF 0.74970 (ss_cold) to 0.74998 (ff_hot), limit 0.74625 to 0.75375; wiring 328.6 fF |
| ptat | the kit's pnp_05v5 cell in a 3 by 3 array with the single unit at the centre; the three core PMOS in two mirrored rows of four 2 um fingers each, a dummy at each end; OTA pair ABBA with its mirror beside it; XRPTAT on the edge that faces the bias string | 1510 um2 | correction current at 125 C over 27 C 1.216 (ff_hot) to 1.232 (ss_cold, ss_hot), limit 1.20 to 1.26; wiring 117.6 fF, 110.8 fF before the start-up's current copy |
| clamp | 40 fingers of 5 um at L = 0.5 um in a p+ ring to VSS inside an n-well ring to VDD | 509 um2 | leakage 0.0055 uA at ff_hot (limit 2 uA) |

The kit's KLayout deck was also run outside CI, with its front-end rules enabled (FEOL = true) and on one thread, on the five drawn blocks of the commit that extended npc over the poly contacts (2026-12-26). It finds no licon.15 (npc enclosure of a poly contact, 0.1 um) in any block. It still reports licon.7 (36 in bias, 4 in ptat), licon.12 (1 in bias, 3 in hbridge, 3 in tail), li.5 (36 in bias, 4 in ptat) and one each of m3.3ab and m4.5ab in bias, as it did before that change; these have not been analysed. CI does not run this deck with its front-end rules.

The metal from the pads through the switches to the tail and from the tail to VSS is sized for 5.6 mA, the largest trimmed tail current (code 15 at ff_hot, extracted tail bench), at half the current-density limits of the kit's standard-cell technology file. The path from VDD through the top source and the PMOS switches to the pads carries a pad shorted to VSS, which the limit holds under 19.2 mA (run R), and is checked at the 24 mA row limit against the full limits of that file (2.8 mA/um on met1 and met2, 6.8 mA/um on met3, 0.29 mA per via1 and 0.48 mA per via2), so the top source's columns are 0.5 um of met1. The planted layout fault (two trim segments' gate buses swapped in the drawing script) fails the tail's LVS. The two slips planted in the bias and ptat drawings fail those blocks' LVS too, and are aimed at the whole circuit's rows (Results, planted faults).

Each block's shortest bench was also run at eight crossings outside the locked corners, and cmloop, biasloop and tail with 8 mismatch samples at tt and ss_cold (`make crossings PART=transmitter`, 2026-12-25, on the cells of the commit that returned the common-mode loop's Miller capacitor to TAIL, before its commit). doc/crossings.md holds the results: no row and no mismatch sample missed. The common-mode loop kept 86.5 to 91.3 degrees at code 8 (89.5 to 92.0 with mismatch at tt and ss_cold), the correction's loop (ptatloop) 80.1 to 84.1 degrees, and the correction current stayed within 5.5 to 10.1 uA at the crossings; the slowest edge was 208.9 ps (fs_hot). The H-bridge switch leakage, a reported row, reaches 127 uA at ff_hot_lowv, where the leak bench holds the pad at 1.9 V above a 1.7 V supply and the PMOS drain junctions conduct.

## Receiver pad dentx_rx

dentx_rx is the link's matching receiver pad. Each input carries the transmitter's drawn clamp and a gate-to-VDD PMOS clamp (gdpmos), and an on-chip termination of two matched 54.75 ohm halves of res_high_po with the centre tap on a 2 pF MIM capacitor to VSS. A preamplifier with complementary input pairs receives a common mode from 0.3 to 1.5 V with a gain of at least 4 ahead of the comparator's decision stage, and an idle detector forces RXOUT high when the input carries no data. A copy of the transmitter's bias forces VREF across a res_high_po, so every current in the receiver follows the same reference.

```
              VDD            VDD
               |              |
            [gdpmos]       [gdpmos]
               |              |
  INP --------+--[term]--+--[term]--+-------- INN
               |          |          |
            [clamp]    [MIM]      [clamp]
               |          |          |
              VSS        VSS        VSS
  INP, INN --> [rxamp] -------+--> RXOUT
  INP, INN --> [failsafe] ----+    (forces RXOUT high while the input idles)
  VREF, EN --> [rxbias] --> bias of rxamp and failsafe
```

| Cell | Function |
|---|---|
| gdpmos | pfet_01v8, 200 um in 40 fingers of 5 um at L = 0.5 um, gate, source and body at VDD, drain on the pad |
| term | each half six res_high_po of 5.73 by 4.52 um in parallel (109.5 ohm nominal across the pads, centred on the 90 to 132 ohm window), the centre tap on two 1 pF MIM squares |
| rxbias | the transmitter's bias loop (OTA, 28.8 kohm res_high_po, lvt reference PMOS) with a 15.2 kohm nulling resistor for the receiver's load on BGATE; BGATE and an NMOS diode BN feed every current source; EN low cuts it |
| rxamp | preamplifier: lvt PMOS pair (240/0.5) and lvt NMOS pair (140/0.35, folded through PMOS sources set by a quarter-size replica) summed into two 3.5 kohm res_high_po loads with current bleeds; a current switch hands the PMOS tail's 10 reference currents to the NMOS pair above 0.7 of VREF; the hysteresis is half a reference current that dout steers onto the winning load. Decision stage: lvt PMOS pair (40/0.35) into L = 0.3 um lvt diodes with a 0.3 cross-coupled pair, a 0.78 mirror to CMOS, and RXOUT = EN and (dout or FS) |
| failsafe | two res_high_po dividers a pad halve the input, a current of VREF/72 into one tap of each pair of legs sets a window of about 50 mV at the pads as a resistor ratio times VREF, two lvt PMOS window comparators, a timer of about 20 ns and a Schmitt trigger to FS |

cells/dentx_rx.spice joins the blocks with estimated wire loads, and dentx_rx_open has the reference loop's joint (BOUT and BGATE) as ports for the loop bench.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, the transmitter's supply |
| INP, INN | input | the link, common mode 0.3 to 1.5 V, 100 to 600 mV differential, terminated on chip |
| VREF | input | 1.2 V, the transmitter's reference |
| EN | input | static, high to receive; low cuts the bias and holds RXOUT low |
| RXOUT | output | CMOS bit stream at 800 Mb/s, high when INP is above INN, and high while the input idles |

No built-in offset sets the failsafe (the design review rejected it), so an idle input is recognised by the window detector alone. Its window is a resistor ratio times VREF, and the hysteresis a share of the preamplifier's tail current, so neither scales with the preamplifier's gain. An undriven input floats to a few tens of millivolts through the dividers, where the window comparators still work.

### Results

Every figure below comes from the `signoff run signoff/dentx_rx.toml` of CI run O (2026-12-24, clean clone of commit e7f95e4, 8 cores, 3 min 23 s of wall time and 24.4 CPU minutes for this configuration), with the drawn clamps extracted and the other receiver blocks from their SPICE netlists. The link and failsafe benches run the whole transmitter as well, with its drawn blocks extracted. signoff labels such a mixed run "on the schematic". In run R (clean clone of 5294dd2), with the transmitter's bias and ptat drawn too, every receiver figure was run O's except those of the link and failsafe benches, which run the whole transmitter; the link and failsafe rows below are run R's, and the supply current, read in the link bench, moved by under 0.02%. In run U, with ptat's start-up sensing the core's current, every figure of the table below read as in run R except the failsafe time with the transmitter disabled at tt, 44.8 ns against 44.2 ns. In run W, with the transmitter's common-mode Miller capacitor on TAIL, the receiver's own rows read as in run U, and the link and failsafe rows, which run the whole transmitter, moved; the table gives those from run W. The corners are the transmitter's five, and the threshold and rxdcd rows ran 8 fixed-seed mismatch samples at each corner. Every row is met, and `signoff run` ends in SIGNOFF PASS.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| link, PRBS7 bit errors over 127 bits | 0 | 0 | 0 at every corner |
| link, shortest RXOUT pulse | at least 1000 ps | 1177.2 ps | 1140.2 ps (ss_hot) |
| link, received eye height at the pins | reported | 864.6 mV | 836.9 mV (sf_cold) |
| supply current at 800 Mb/s, receiver alone | at most 3 mA at tt | 2.08 mA | 2.42 mA (ff_hot) |
| preamplifier gain from the pads, common mode 0.3 V | at least 4 | 6.08 | 4.84 (ff_hot) |
| preamplifier gain, common mode 0.9 V | at least 4 | 9.50 | 7.67 (sf_cold) |
| preamplifier gain, common mode 1.5 V | at least 4 | 10.00 | 7.63 (ff_hot) |
| preamplifier gain, highest over lowest of the three | reported | 1.64 | 1.09 (sf_cold) to 1.64 (tt) |
| rising threshold, common modes 0.3, 0.9, 1.5 V, 8 samples | within +-100 mV | 4.67 to 10.5 mV | 13.4 mV (ff_hot) |
| falling threshold, same | within +-100 mV | -12.7 to -5.07 mV | -15.5 mV (ss_hot) |
| hysteresis, same, lowest | 10 to 60 mV | 13.4 to 17.8 mV | 13.4 mV (tt) |
| hysteresis, same, highest | 10 to 60 mV | 13.4 to 17.8 mV | 20.8 mV (ss_hot) |
| duty-cycle distortion, VID 400 mV, common modes 0.3, 0.9, 1.5 V | at most 60 ps | 13.1 to 19.3 ps | 28.2 ps (ss_hot) |
| duty-cycle distortion, VID 100 mV, same | at most 150 ps | 8.8 to 11.0 ps | 12.4 ps (ff_hot) |
| duty-cycle distortion, VID 100 mV, 0.3 and 1.5 V, 8 samples | at most 150 ps | 0.32 to 36.4 ps | 54.9 ps (ss_hot) |
| propagation delay, longest over the six squares | at most 1500 ps | 941.8 ps | 1185.2 ps (ss_hot) |
| PRBS7 bit errors at VID 100 mV, 0.3 and 1.5 V | 0 | 0 | 0 at every corner |
| RXOUT rise, 20 to 80%, into 20 fF | at most 150 ps | 48.2 ps | 61.0 ps (ss_hot) |
| RXOUT fall, 80 to 20%, into 20 fF | at most 150 ps | 33.5 ps | 43.0 ps (ss_hot) |
| failsafe, inputs undriven: RXOUT crossings over 1 us | 0 | 0 | 0 at every corner |
| failsafe, inputs shorted: RXOUT crossings over 1 us | 0 | 0 | 0 at every corner |
| failsafe, lowest RXOUT in both cases, share of VDD | at least 0.9 | 1.00 | 1.000 at every corner |
| failsafe, transmitter disabled: EN falling to RXOUT held high | at most 100 ns | 46.2 ns | 57.1 ns (ss_cold) |
| termination, common modes 0.3, 0.9, 1.5 V, lowest | 90 to 132 ohm | 109.5 ohm | 98.7 ohm (ff_hot) |
| termination, highest | 90 to 132 ohm | 109.5 ohm | 130.5 ohm (ss_hot) |
| termination at the low-resistor cold point, 0.3, 0.9, 1.5 V (signoff/dentx_rx_term.toml) | 90 to 132 ohm | | 91.4 ohm (ss_cold_lowr) |
| clamp and gdpmos leakage a pad, pad at 0 V | at most 2 uA at ff_hot | 7.5e-06 uA | 0.00014 uA (ff_hot) |
| clamp and gdpmos leakage a pad, pad at 1.9 V | at most 2 uA at ff_hot | 9.4e-05 uA | 0.013 uA (ss_hot) |
| IDDQ, EN low | at most 1 uA at tt | 0.0040 uA | 4.94 uA (ff_hot) |
| enable time, EN rising to RXOUT following | at most 2000 ns | 183.5 ns | 257.3 ns (ss_cold) |
| RXOUT with EN low, share of VDD | at most 0.1 | 4e-09 | 8.4e-07 (ff_hot) |
| reference loop phase margin (Tian's method) | at least 55 deg | 72.9 deg | 66.6 deg (ff_hot) |
| start-up from a VDD ramp | at most 2000 ns | 141.5 ns | 208.2 ns (ss_cold) |

The duty-cycle distortion is the difference between the falling and the rising propagation delay, which is how much a one-bit RXOUT pulse differs from its input's. Each input is driven through 50 ohm with an RC-shaped edge of 170 ps (20 to 80%), scaled so that the pads see the stated VID across the nominal 109.5 ohm. The preamplifier's gain is the slope of its differential output between VID of +2 and -2 mV at the pads, read with the comparator held high.

Against run L the preamplifier raised the supply current from 1.18 to 2.08 mA at tt (limit 3 mA), and its two tails of ten reference currents each load BGATE. Since then the reference loop's margin is lower (66.6 degrees at ff_hot, 78.5 in run L) and the enable and start-up times longer (257.3 and 208.2 ns at ss_cold), all within their limits; the larger gate load on BGATE is the likely cause, not isolated by a run of its own. IDDQ at ff_hot, a reported figure, rose from 2.64 to 4.94 uA; its cause was not analysed.

Findings of the review and what covers them:

- The termination (finding 11) is centred on its window: 98.7 ohm at ff_hot, 130.5 ohm at ss_hot, and 91.4 ohm at the low-resistor cold point, which has its own small configuration, signoff/dentx_rx_term.toml (finding 23). Both ends keep more than 1%, so there is no trim bit.
- There is no built-in offset (finding 12); failsafe comes from the idle detector, and the hysteresis is judged at 0.3, 0.9 and 1.5 V with mismatch.
- The hysteresis is made at the preamplifier's loads (finding 19), so its input-referred size is a current share over the conducting pair's gm/ID and does not follow the gain, which varies 1.6 times over the common modes at tt.
- The preamplifier (finding 20) has a gain of at least 4.84 at every corner and common mode, and the duty-cycle distortion at 100 mV with mismatch (finding 13) is at most 54.9 ps, within 150 ps by a factor of 2.7 (221.4 ps before the preamplifier). The offsets of the later stages and the slow RC-shaped 100 mV edge at the pads set what is left (doc/failures.md).

`make crossings PART=receiver` ran the receiver's shortest benches (rxth and rxdcd with 8 samples, rxgain, rxac, rxloop, rxterm, rxleak) at fs_cold, fs_hot and the low-resistor cold crossing on the cells of run O (2026-12-24, before its commit); every row was met, rxdcd's worst sample reading 72.8 ps (fs_hot, 1.5 V). doc/crossings.md holds the figures.

With VDD at 0 V the gdpmos drain diodes conduct from the pads into the supply, so the receiver is not power-off tolerant.

## Use

signoff is the sign-off tool this project needs (`signoff help`), with ngspice (with XSPICE and its Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts, Magic, Netgen and KLayout, and Python 3 with numpy, pytest and the klayout module (matplotlib only for the datasheet plots). Only a SIGNOFF PASS verdict is signed off. While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN.

Run the whole transmitter at typical, sending PRBS7 at 800 Mb/s and printing the eye figures:

    make eye

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

In run W (`.ci/run` under `time` on a clean clone of 43be180 with an empty HOME and a copy of the locked limits beside it, 8 cores, 2026-12-25) every configuration ended in SIGNOFF PASS, 249 tests passed and signoff/pending was empty. `make test` took 13 min 9 s of wall time and 87.2 minutes of CPU time (user 84.2, system 3.0), and the whole of .ci/run 13 min 10 s and 87.2 CPU minutes: inside the CI budget of 30 minutes of wall time on 8 cores and 180 CPU minutes. Run X, the same on f073f08 (records and plots only since 43be180), gave every figure of run W in every configuration and took 13 min 55 s and 92.2 CPU minutes, signoff/dentx.toml alone 59.4 of them against 54.7 for the same work in run W. Run Y, the same on 50df62d (npc extended over the poly contacts; the five extracted netlists are byte for byte those of run W's commit), ended in SIGNOFF PASS in every configuration with 249 tests passed and signoff/pending empty, gave the figures that this README gives from run W for the edges, eye, start-up, enable, both loops, the 16 codes and the excursion (the others were not compared), and took 11 min 22 s and 74.1 CPU minutes (signoff/dentx.toml 47.9). Run Z, the same on 8a89894 (one constant for the npc offset; the drawn shapes are the same), passed in the same way with values byte for byte those of run Y in the four whole-circuit configurations, in 12 min 35 s and 82.6 CPU minutes. .ci/run prints the time of the whole run and of each configuration (run W):

| Configuration | Wall | CPU (user and system) |
|---|---|---|
| pytest | 17.5 s | |
| signoff/bias.toml | 7.5 s | 16.3 s |
| signoff/clamp.toml | 3.8 s | 6.3 s |
| signoff/dentx.toml | 7 min 42 s | 54.7 min |
| signoff/dentx_cmcodes.toml | 17.4 s | 1.7 min |
| signoff/dentx_restart.toml | 32.0 s | 2.7 min |
| signoff/dentx_rx.toml | 3 min 36 s | 26.0 min |
| signoff/dentx_rx_term.toml | 2.1 s | 2.8 s |
| signoff/hbridge.toml | 6.4 s | 15.8 s |
| signoff/ptat.toml | 5.6 s | 17.9 s |
| signoff/tail.toml | 16.7 s | 1.0 min |

The machine of runs O to Y is about twice as fast as run L's: in run O the transmitter's configuration, unchanged since run L, took 55.9 CPU minutes against 114.5. Scaled by that ratio run W would take about 179 CPU minutes on run L's machine, inside the budget by under 1%, run X about 189, over it by 5%, and run Y about 152; run U scaled to about 178 and run V, with the same work as run U, to about 168. The same work thus varies by up to about 24% from run to run on this host (runs W, X and Y), more than what signoff/dentx_cmcodes.toml adds (1.7 CPU minutes, about 3.5 scaled), and on run L's machine the run would now sit at the budget's edge or over it. That bench runs KLU and starts its operating points straight from gmin stepping, which took 45% off its CPU time at tt with the same figures. The extracted bias and ptat make each whole-transmitter deck slower: one edge deck at tt, run side by side on this machine, took 39.0 s of analysis with them and 34.7 s with their schematics (12% more, with the same 5,004 time points), about as much as the same work varies from run to run here (signoff/dentx.toml took 52.8 CPU minutes in run R and 55.3 in run Q, the CI run that closed the receiver's sign-off).

How the time came down to fit the budget, run by run, is in doc/ci_time.md.

One bench at one corner while designing: `make bench BENCH=edge CORNER=ss_hot`, or for the receiver `make bench CONFIG=signoff/dentx_rx.toml BENCH=link CORNER=ss_hot`. The sequencer's bench and reset test alone: `sh benches/seqbench.sh`; its flow alone: `sh flow/run.sh` (about a minute, in build/flow/).

Draw the core (hbridge, tail, clamp), bias and ptat into build/gds/, which every signoff run needs: `make layout`. Compile the sequencer for the whole-circuit bench (build/cosim/): `make cosim`. Both are part of `make test`.

Outside CI:
- `make crossings` runs each block's shortest bench at the eight crossings outside the locked corners and writes doc/crossings.md (about an hour); `make crossings PART=receiver` runs only the receiver's benches at its three crossings (about five minutes) and keeps the transmitter's section of the report.
- `make model-mismatch` runs the model bench at every corner with 50 mismatch samples of the bias and tail and 1,000 model draws, and writes doc/model_mismatch.md (about ten minutes).
- `make datasheet-plots` draws doc/eye_*.png, doc/vod_code.png and doc/one_code.png from the last `signoff run signoff/dentx.toml`, doc/rx_link.png from the last `signoff run signoff/dentx_rx.toml`, and `make plots` the layout pictures.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top levels dentx_tx.spice and dentx_rx.spice |
| rtl/ | the test-mode sequencer in SystemVerilog (dentx_seq.sv, prbs7.sv) |
| benches/ | ngspice decks of the benches; cmloop.sp and biasloop.sp put Tian's probe in the frame of loop_frame.inc at code 8 (loop.inc), and cmcodes.sp runs the common-mode loop in the same frame at each of the 16 codes in one ngspice; trim.py is the tester's trim search at each corner, onecode.py the search at 27 C read at -40 and 125 C, restart.py the search followed by a disable, a disable with e_one held and a supply dip, and model.py the model against the transistors, all command benches that keep one ngspice session a search (trim.py's Session); seq_tb.sv and seq_reset_tb.sv with seqbench.sh are the sequencer's bench and reset test, and cosim.sp with seq_cosim.sv runs the transmitter under the sequencer; the rx*.sp, link.sp and failsafe.sp decks are the receiver's, with rx_prbs.inc generated by gen_rx_prbs.py |
| flow/ | the sequencer through the stock OpenROAD flow (run.sh, config.mk, constraint.sdc, cts.tcl, report.tcl) |
| dentx/ | measurement code of the benches (eye, edges, Tian's loop gain, trim search, jitter estimate, the receiver's delays, pulses and idle figures in rx.py) and the swing model (model.py) |
| tests/ | pytest tests of the measurement code and the model, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| layout/ | core.py, the KLayout script that draws hbridge, tail, clamp, bias and ptat into build/gds/ (`make layout`); png.py, which renders them to doc/layout_*.png (`make plots`) |
| signoff/ | the configurations (dentx for the whole transmitter; dentx_rx for the receiver and the link; dentx_rx_term for the termination at its low-resistor cold point; dentx_restart for the transmitter's restart after a disable or a supply dip; dentx_cmcodes for the common-mode loop's margin at each of the 16 trim codes; hbridge, tail, clamp, bias and ptat for each drawn block alone), the locked limits and the pending list |
| doc/ | the datasheet, design review, design failures, the CI time note, the crossings and mismatch reports (generated by `make crossings` and `make model-mismatch`), and the plots (generated by `make plots` and `make datasheet-plots`, doc/plots.py) |
