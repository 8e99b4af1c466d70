# dentx

dentx is a trimmable low-voltage differential transmitter pad for SKY130. A current-mode H-bridge steers a nominal 4 mA tail through the receiver's 100 ohm termination, which gives a 400 mV differential swing (VOD) at 800 Mb/s NRZ from a 1.7 to 1.9 V supply between -40 and 125 C. A 4-bit binary tail trim in 3% steps lets a production tester hold the swing within 5% at every corner, a common-mode loop holds the output at 0.9 V, and a grounded-gate NMOS clamp sits on each pad.

Every block is hand-written SPICE on the kit's devices, one subcircuit a file in cells/.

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
| cmfb | 25 kohm res_high_po midpoint sense, lvt five-transistor OTA and a 2 pF Miller capacitor from the top node to PGATE |
| clamp | grounded-gate nfet_01v8, 200 um in 40 fingers, L = 0.5 um |

cells/dentx_tx.spice connects the blocks with estimated wire loads. It also holds dentx_tx_open, in which the two loop joints (BOUT to BGATE and CMOUT to PGATE) are ports, so the loop benches can put Tian's probe between them.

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

Every figure below comes from one run of `signoff run signoff/dentx.toml` on 2026-12-22, on the schematic (SPICE netlists with junction areas and estimated wire loads; no layout is drawn or extracted yet). Mismatch rows ran 8 fixed-seed samples at each corner. The worst column is taken over tt, ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 125 C) and ff_hot (1.9 V, 125 C).

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| \|VOD\| after trim, static one | 380 to 420 mV | 394.3 to 405.6 mV | 394.3 mV (tt) |
| \|VOD\| after trim, static zero | 380 to 420 mV | 394.3 to 405.6 mV | 394.3 mV (tt) |
| swing error at code 8 before trim | reported | +1.3 to +8.3% | -13.3 to +16.9% over all corners |
| VOS after trim, static one and zero | 0.84 to 0.96 V | 0.888 to 0.909 V | 0.886 V (ss_hot) |
| VOS at code 8, static one | 0.84 to 0.96 V | 0.898 V | 0.897 V (ss_hot) |
| VOS at code 8, static zero | 0.84 to 0.96 V | 0.898 V | 0.897 V (ss_hot) |
| differential rise time, 20 to 80% | at most 300 ps | 157.4 ps | 169.0 ps (ss_hot) |
| differential fall time, 80 to 20% | at most 300 ps | 157.4 ps | 168.9 ps (ss_hot) |
| PRBS7 eye height at 800 Mb/s | at least 600 mV | 825.5 mV | 703.8 mV (ss_hot) |
| PRBS7 eye width at 800 Mb/s | at least 0.7 UI | 0.976 UI | 0.954 UI (ss_cold) |
| bit errors over 127 bits of PRBS7 | 0 | 0 | 0 |
| supply current at 800 Mb/s | at most 12 mA | 5.30 mA | tt only |
| common-mode loop phase margin | at least 55 deg | 81.2 deg | 68.2 deg (ss_cold) |
| reference loop phase margin | at least 55 deg | 91.0 deg | 77.8 deg (ff_hot) |
| start-up, VDD valid to settled | at most 2000 ns | 71.0 ns | 250.3 ns (ss_cold) |
| clamp leakage at 1.9 V | at most 2 uA | ff_hot only | 0.0052 uA (ff_hot) |
| switch off leakage at 1.9 V | reported | ff_hot only | 6.48 uA (ff_hot) |
| model VOD against transistors | within 10 mV | not built yet | |
| sequencer bench, reset test, flow | 0 failures, no negative slack | not built yet | |

The common-mode excursion at a transition (edge bench) is 28.7 mV at tt and at most 40.9 mV. Block rows of the project's own (serialiser lane timing, predriver skew and crossing levels, bias OTA margin, tail steps and compression) are in signoff/dentx.toml and all met in the same run.

## Use

signoff is the sign-off tool this project needs (`signoff help`), with ngspice and Python 3 with numpy and pytest. Only a SIGNOFF PASS verdict is signed off. While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN.

Run the whole transmitter at typical, sending PRBS7 at 800 Mb/s and printing the eye figures:

    make eye

Run the tests (pytest, then `signoff run` on each configuration in signoff/):

    make test

One bench at one corner while designing: `make bench BENCH=edge CORNER=ss_hot`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level dentx_tx.spice |
| benches/ | ngspice decks of the benches; trim.py is the tester's trim search as a command bench |
| dentx/ | measurement code of the benches (eye, edges, Tian's loop gain, trim search) |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
