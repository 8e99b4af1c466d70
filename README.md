# dentx

dentx is a trimmable low-voltage differential transmitter pad for SKY130. A current-mode H-bridge steers a nominal 4 mA tail through the receiver's 100 ohm termination, which gives a 400 mV differential swing (VOD) at 800 Mb/s NRZ from a 1.7 to 1.9 V supply between -40 and 125 C. A 4-bit binary tail trim in 3% steps lets a production tester hold the swing within 5% at every corner, a common-mode loop holds the output at 0.9 V, and a grounded-gate NMOS clamp sits on each pad.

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
| bias | OTA forcing VREF across a 28.8 kohm res_high_po string through an lvt PMOS (41.7 uA at tt), copies into the unit diode (VBN) and the cascode replica (VBC), VCMREF at three quarters of the string, resistor-biased OTA tails |
| cmfb | 25 kohm res_high_po midpoint sense, lvt five-transistor OTA and a 3.1 pF Miller capacitor from the top node to PGATE |
| clamp | grounded-gate nfet_01v8, 200 um in 40 fingers of 5 um, L = 0.5 um, in a p+ ring to VSS and an n-well ring to VDD |
| ilimit | short-circuit limit: an lvt NMOS follower holds PGATE above the gate voltage of a 1/200 replica of the top source carrying 240 tail units, so a pad shorted to VSS draws at most 18.6 mA (ff_hot) |

cells/dentx_tx.spice connects the blocks, with estimated wire loads on the nets between them. It also holds dentx_tx_open, in which the two loop joints (BOUT to BGATE and CMOUT to PGATE) are ports, so the loop benches can put Tian's probe between them.

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VREF | input | 1.2 V reference, high impedance |
| CLK | input | 400 MHz serialiser clock |
| LANE_A, LANE_B | input | half-rate lanes, changing after the falling CLK edge and captured on the rising one; they must settle within 1.2 ns of the falling edge (ser2 bench) |
| TRIM0 to TRIM3 | input | static tail trim, binary, code 8 nominal |
| PADP, PADN | output | differential pair, 0.9 V common mode |

## Results

Every figure below comes from the `signoff run signoff/dentx.toml` of one CI run (`.ci/run` on a clean clone of commit f11850c with an empty HOME, 2026-12-23, run C), with the drawn hbridge, tail and both clamps extracted (device sizes and junction areas from the layout, capacitance of their wiring; no wire resistance) and ser2, predrv, bias and cmfb simulated from their SPICE netlists, joined by the estimated wire loads between blocks. signoff labels such a mixed run "on the schematic"; the Netlist column says which blocks each row simulates drawn. Mismatch rows ran 8 fixed-seed samples at each corner. The worst column is taken over tt, ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C), ff_hot (1.9 V, 125 C) and sf_cold (sf, 1.7 V, -40 C, high resistors and capacitors).

| Row | Limit | tt | Worst (corner) | Netlist |
|---|---|---|---|---|
| \|VOD\| after trim, static one | 380 to 420 mV | 393.9 to 404.4 mV | 393.9 mV (tt) | core extracted |
| \|VOD\| after trim, static zero | 380 to 420 mV | 393.9 to 404.4 mV | 393.9 mV (tt) | core extracted |
| VOS after trim, static one and zero | 0.84 to 0.96 V | 0.891 to 0.907 V | 0.8895 V (ss_hot) | core extracted |
| VOS at code 8, static one | 0.84 to 0.96 V | 0.898 V | 0.897 V (ss_hot) | core extracted |
| VOS at code 8, static zero | 0.84 to 0.96 V | 0.897 V | 0.896 V (ss_hot) | core extracted |
| differential rise time, 20 to 80% | at most 300 ps | 169.5 ps | 181.1 ps (ss_hot) | core extracted |
| differential fall time, 80 to 20% | at most 300 ps | 170.5 ps | 182.7 ps (ss_hot) | core extracted |
| PRBS7 eye height at 800 Mb/s | at least 600 mV | 822.0 mV | 693.8 mV (ss_hot) | core extracted |
| PRBS7 eye width at 800 Mb/s | at least 0.7 UI | 0.976 UI | 0.942 UI (sf_cold) | core extracted |
| bit errors over 127 bits of PRBS7 | 0 | 0 | 0 | core extracted |
| supply current at 800 Mb/s | at most 12 mA | 5.40 mA | tt only | core extracted |
| common-mode loop phase margin | at least 55 deg | 84.0 deg | 64.1 deg (sf_cold) | core extracted |
| reference loop phase margin | at least 55 deg | 90.8 deg | 77.7 deg (ff_hot) | core extracted |
| start-up, VDD valid to settled | at most 2000 ns | 82.4 ns | 299.6 ns (ss_cold) | core extracted |
| clamp leakage at 1.9 V | at most 2 uA | ff_hot only | 0.0055 uA (ff_hot) | clamp extracted |
| switch off leakage at 1.9 V | reported | ff_hot only | 6.54 uA (ff_hot) | hbridge extracted |
| model VOD against transistors, largest over the 16 codes | within 10 mV | 0.007 mV | 0.143 mV (ff_hot) | core extracted |
| trim code for 400 mV, model against transistors | equal | 6 and 6 | equal at every corner | core extracted |
| whole circuit under the sequencer, PRBS7 bit errors | 0 | 0 | 0 | core extracted |
| VOS at code 8 under the sequencer, static one and zero | 0.84 to 0.96 V | 0.8987 V | 0.8980 V (ss_hot) | core extracted |
| random jitter estimate from .noise | reported | 0.126 ps rms | 0.152 ps rms (sf_cold) | core extracted |
| sequencer bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | no corner (Icarus) | RTL |
| sequencer flow, worst slack with 5% derate | at least 0 ns | | 0.045 ns (ss_100C_1v60), 0.268 ns (ff_n40C_1v95) | routed |
| sequencer flow, routing violations | 0 | | 0 | routed |

"Core extracted" means hbridge, tail and both clamps from their layout and the other blocks from their SPICE netlists. With every block on its SPICE netlist, the sf_cold rows were run one bench at a time (`signoff sim ... --schematic`): trim, both loops and start-up on 2026-12-22 before drawing (trimmed VOD 394.7 to 405.3 mV, common-mode loop 64.8 degrees, reference loop 105.1 degrees, start-up 256.6 ns), edge and eye on 2026-12-23 with the netlists as drawn (rise and fall 160.7 ps, eye 739.1 mV and 0.94 UI), all met. At that corner the edges read 174.2 ps in runs A and C, 13.5 ps slower than on the netlists, and the eye height 756.7 mV against 739.1 mV.

The trim search (tester's procedure in benches/trim.py) found these codes in run C (the same as in run A of 2026-12-22, before the sequencer and model were added), 8 fixed-seed mismatch samples at each corner. The untrimmed error is the static-one swing at code 8 against 400 mV.

| Corner | Codes found | Untrimmed error at code 8 | \|VOD\| after trim |
|---|---|---|---|
| tt | 5 to 8 | +0.7 to +8.9% | 393.9 to 404.4 mV |
| ss_cold | 8 to 11 | -9.0 to +0.2% | 394.9 to 403.3 mV |
| ss_hot | 11 to 14 | -14.8 to -8.5% | 397.5 to 403.1 mV |
| ff_hot | 3 to 5 | +11.2 to +18.4% | 396.1 to 406.0 mV |
| sf_cold | 8 to 12 | -9.5 to -0.1% | 397.2 to 405.1 mV |

The codes span 3 to 14 of 0 to 15, so one code of range is left at ss_hot and three at ff_hot. The typical corner sits about 5% above 400 mV at code 8, so the range is not centred; the trim still holds every sample within 1.6% of 400 mV.

The common-mode excursion at a transition (edge bench) is 33.5 mV at tt and at most 46.4 mV (ff_hot). Block rows of the project's own (serialiser lane timing, predriver skew and crossing levels, bias OTA margin, tail steps and compression) are in signoff/dentx.toml and all met in run C.

Four faults are planted, each a patch in tests/faults/ that signoff applies to a copy of the project:

| Fault | Kind | Row it must fail | Result |
|---|---|---|---|
| cmfb OTA inputs swapped | circuit | vos_one | not caught in run C, caught since (below) |
| TRIM1 and TRIM2 swapped where the top level meets the tail | circuit, moves the model's figure | model_vod | caught: 20.9 to 26.8 mV against 10 mV at every corner |
| PRBS7 taps slipped to x^7 + x^5 + 1 | logic | logic_bench | caught: 424 failed checks |
| two trim segments' gate buses swapped in the drawing script | layout | tail LVS | caught (signoff/tail.toml) |

The cmfb fault moves the static-one VOS out of its limits at every corner: 1.020 V at tt and 1.434 V at sf_cold (run C), where the loop still swings, and -0.0001 V (ss_cold), 0.00001 V (ss_hot) and 0.0036 V (ff_hot), where both pads latch at VSS. The last three come from the same traces read by the new measurement, in a `signoff run signoff/dentx.toml --only faults` started on 2026-12-23 in the working tree after run C and stopped before its verdict. In run C itself the fault was not caught: the edge measurement then refused a dead output altogether, so those three corners gave no VOS, and signoff counts a run without a figure as no catch. The edge measurement now prints a dead output's VOS (its mean common mode, the same in both states) without edge times, so the edge rows still fail unmeasured.

## Drawn core

layout/core.py draws the three blocks; `make plots` renders them to doc/layout_hbridge.png, doc/layout_tail.png and doc/layout_clamp.png. In run B (`signoff run` on signoff/hbridge.toml, signoff/tail.toml and signoff/clamp.toml, 2026-12-23) each has no DRC error under the kit's KLayout deck and Magic's full rules, matches its schematic in LVS, and meets its block row extracted at tt, ss_cold, ss_hot and ff_hot:

| Block | Matching | Area | Block rows, extracted |
|---|---|---|---|
| hbridge | PMOS pair and NMOS pair each interdigitated ABBA on one diffusion, top source's fingers between the PMOS switches and VDD | 3624 um2 | pad capacitance at most 419.1 fF (PADP) and 415.1 fF (PADN), at ss_hot (limit 500 fF), at most 1.04% apart (limit 3%); switch leakage 6.54 uA (ff_hot, reported) |
| tail | 121 units in three rows, each trim segment point-symmetric about the array's centre, a dummy unit at both ends of every row, shared cascode in two rows beside the array | 2215 um2 | trim step error at most 0.064% (limit 0.5%), compression at most 0.58% (limit 1%), code 8 current 3.57 to 4.63 mA |
| clamp | 40 fingers of 5 um at L = 0.5 um in a p+ ring to VSS inside an n-well ring to VDD | 509 um2 | leakage 0.0055 uA at ff_hot (limit 2 uA) |

The metal from the pads through the switches to the tail and from the tail to VSS is sized for 5.6 mA, the largest trimmed tail current (code 15 at ff_hot, extracted tail bench), at half the current-density limits of the kit's standard-cell technology file. The path from VDD through the top source and the PMOS switches to the pads carries a pad shorted to VSS, which the limit holds under 18.6 mA, and is checked at the 24 mA row limit against the full limits of that file (2.8 mA/um on met1 and met2, 6.8 mA/um on met3, 0.29 mA per via1 and 0.48 mA per via2), so the top source's columns are 0.5 um of met1. The planted layout fault (two trim segments' gate buses swapped in the drawing script) fails the tail's LVS.

Each block's shortest bench was also run at eight crossings outside the locked corners, and cmloop, biasloop and tail with 8 mismatch samples at tt and ss_cold (`make crossings`, 2026-12-23). doc/crossings.md holds the results: no row and no mismatch sample missed. The H-bridge switch leakage, a reported row, reaches 127 uA at ff_hot_lowv, where the leak bench holds the pad at 1.9 V above a 1.7 V supply and the PMOS drain junctions conduct.

## Use

signoff is the sign-off tool this project needs (`signoff help`), with ngspice (with XSPICE and its Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD-flow-scripts, Magic, Netgen and KLayout, and Python 3 with numpy, pytest and the klayout module (matplotlib only for the datasheet plots). Only a SIGNOFF PASS verdict is signed off. While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN.

Run the whole transmitter at typical, sending PRBS7 at 800 Mb/s and printing the eye figures:

    make eye

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

In run C this took 49 minutes on 8 cores, over the 30 minutes that CI aims at. The whole transmitter under the sequencer (about 20 minutes a corner, run side by side) and the planted faults (20 minutes, most of it the cmfb fault's edge runs) take most of it.

Since then the transient benches cap their time step instead of stepping at the print step, and the trim search reads the static one alone until the code is found. `signoff run signoff/dentx.toml --only spec -j 3` then took 24 minutes and about 74 CPU minutes (user and system), against 215 CPU minutes before, with every figure within its resolution of the earlier run.

One bench at one corner while designing: `make bench BENCH=edge CORNER=ss_hot`. The sequencer's bench and reset test alone: `sh benches/seqbench.sh`; its flow alone: `sh flow/run.sh` (about a minute, in build/flow/).

Draw the core (hbridge, tail, clamp) into build/gds/, which every signoff run needs: `make layout`. Compile the sequencer for the whole-circuit bench (build/cosim/): `make cosim`. Both are part of `make test`.

Outside CI:
- `make crossings` runs each block's shortest bench at the eight crossings outside the locked corners and writes doc/crossings.md (about an hour).
- `make model-mismatch` runs the model bench at every corner with 50 mismatch samples of the bias and tail and 1,000 model draws, and writes doc/model_mismatch.md (about ten minutes).
- `make datasheet-plots` draws doc/eye_*.png and doc/vod_code.png from the last `signoff run signoff/dentx.toml`, and `make plots` the layout pictures.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level dentx_tx.spice |
| rtl/ | the test-mode sequencer in SystemVerilog (dentx_seq.sv, prbs7.sv) |
| benches/ | ngspice decks of the benches; trim.py is the tester's trim search and model.py the model against the transistors, both command benches; seq_tb.sv and seq_reset_tb.sv with seqbench.sh are the sequencer's bench and reset test, and cosim.sp with seq_cosim.sv runs the transmitter under the sequencer |
| flow/ | the sequencer through the stock OpenROAD flow (run.sh, config.mk, constraint.sdc, cts.tcl, report.tcl) |
| dentx/ | measurement code of the benches (eye, edges, Tian's loop gain, trim search, jitter estimate) and the swing model (model.py) |
| tests/ | pytest tests of the measurement code and the model, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| layout/ | core.py, the KLayout script that draws hbridge, tail and clamp into build/gds/ (`make layout`); png.py, which renders them to doc/layout_*.png (`make plots`) |
| signoff/ | the configurations (dentx for the whole transmitter; hbridge, tail and clamp for each drawn block alone), the locked limits and the pending list |
| doc/ | the datasheet, design review, design failures, the crossings and mismatch reports (generated by `make crossings` and `make model-mismatch`), and the plots (generated by `make plots` and `make datasheet-plots`, doc/plots.py) |
