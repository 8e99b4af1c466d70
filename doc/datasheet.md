# dentx transmitter pad

dentx is a current-mode differential transmitter pad for SKY130 that sends 800 Mb/s NRZ with a 400 mV swing (VOD) into a 100 ohm termination, from one 1.7 to 1.9 V supply between -40 and 125 C. It serves a chip-to-chip serial link, and it is built to be trimmed and checked quickly on a production tester.

What sets it apart from the usual open SerDes pad:

- The swing is trimmable. A 4-bit binary tail trim in 3% steps (-24% to +21%) lets the tester bring VOD within 5% of 400 mV at every corner by a binary search of four pins.
- It comes with its own test-mode sequencer, a small synthesised block that the tester drives with two mode pins. It gives a static one, a static zero and a PRBS7 pattern, so VOD, VOS and the eye can be measured without the chip's data path.
- The ESD clamp is a cell of its own (a ringed grounded-gate NMOS), so it can be characterised alone and reused by the receiver pad.
- Every analog block is hand-written SPICE on the kit's devices, and the H-bridge, the tail with its trim array and both clamps are drawn and resimulated extracted.

## Block diagram

```
                                                     VDD
                                                      |
  VREF -> [bias+ptat] -VCMREF-> [cmfb] -PGATE-> +------------+
               |                  ^              |  hbridge   |---+--- PADP --[clamp]-- VSS
               | VBN, VBC         |  sense       |  top source|   |
               v                  +--------------|  4 switches|---+--- PADN --[clamp]-- VSS
  TRIM[3:0] -> [tail] ----------- TAIL --------> +------------+
                                                       ^ four gate drives
  CLK ---------+--------------> [ser2] ---> [predrv] ---+
               |                  ^ LANE_A, LANE_B
               v                  |
  RST_N, MODE[1:0] -> [dentx_seq] +
  DATA_A, DATA_B ---> (mission lanes)
```

A 1.2 V reference across an on-chip poly resistor sets a reference current (34.1 uA at tt), and a PTAT current from a pnp core beside the bias (6.9 uA at tt) is added to it, so that their sum, the unit current, is flat over temperature to first order. The tail copies the unit current 76 to 121 times according to the trim code (100 times at code 8). The H-bridge steers the tail current through the receiver's termination in one direction or the other. A common-mode loop senses the pad midpoint and moves the top current source until the output common mode (VOS) equals 0.9 V, tapped from the same reference string. The serialiser takes two half-rate lanes at 400 MHz and the predriver splits the serial bit into four gate drives, so that one PMOS and one NMOS switch conduct through every transition.

## Pins

### dentx_tx (analog pad)

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for every block |
| VREF | input | 1.2 V, high impedance | reference from the tester or the chip's bandgap |
| CLK | input | CMOS, 400 MHz | serialiser clock, both edges used |
| LANE_A, LANE_B | input | CMOS, 400 Mb/s each | half-rate lanes, captured on the rising CLK edge; LANE_A is sent while CLK is low, LANE_B while it is high |
| TRIM3 to TRIM0 | input | CMOS, static | tail trim, binary, code 8 nominal |
| EN | input | CMOS, static | high to drive; low turns off the bias, the top source, the tail and all four switches, so both pads float |
| PADP, PADN | output | 0.9 V common mode | differential pair into 100 ohm at the receiver |

### dentx_seq (test-mode sequencer, synthesised)

| Pin | Direction | Function |
|---|---|---|
| clk | input | the same 400 MHz clock as CLK |
| rst_n | input | active-low reset from the tester, asynchronous; hold it for at least one clock cycle with the clock running |
| mode[1:0] | input | test mode from the tester, synchronised inside (table below) |
| data_a, data_b | input | the chip's mission lanes, from rising-edge flip-flops of clk |
| lane_a, lane_b | output | to LANE_A and LANE_B, launched on the falling clk edge |

| mode | Name | Lanes |
|---|---|---|
| 00 | mission | data_a and data_b pass through |
| 01 | static one | both lanes high, so PADP is above PADN |
| 10 | static zero | both lanes low (also the state after reset) |
| 11 | PRBS7 | x^7 + x^6 + 1 from the all-ones seed, two bits a clock, lane_a carrying the earlier bit; the pattern restarts from the seed whenever the mode is entered |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| Junction temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| CLK frequency | | 400 | | MHz |
| Load | | 100 ohm across the pads, 2 pF from each pad to VSS | | |

## Electrical characteristics

Every figure comes from one `signoff run signoff/dentx.toml`, part of the CI run of 2026-12-24 on a clean clone of commit a8c1e55 (run L), unless the Source column says otherwise. Min and max are taken over the five corners of the table below, and typ is the tt corner. "Extracted" means the drawn H-bridge, tail and clamps from their layout (devices, junctions and wiring capacitance) with ser2, predrv, bias, ptat, cmfb and ilimit from their SPICE netlists. Rows with mismatch ran 8 fixed-seed samples at each corner. Rows whose Source names run U come from the CI run of 2026-12-25 on a clean clone of commit d767eca, with bias and ptat drawn and extracted as well, after the correction's start-up was changed to sense the core's current. Rows whose Source names run W come from the CI run of 2026-12-25 on a clean clone of commit 43be180, after the common-mode loop's Miller capacitor was returned to TAIL; the row over the 16 trim codes comes from signoff/dentx_cmcodes.toml in that run, with every block from its SPICE netlist, and takes its min and max over that configuration's eight corners (the five below, ss and sf at 1.9 V and -40 C, and fs at 1.7 V and -40 C, all with high resistors and capacitors).

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ss_hot | ss | 1.7 V | 125 C | high |
| ff_hot | ff | 1.9 V | 125 C | low |
| sf_cold | sf | 1.7 V | -40 C | high |

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| \|VOD\| after trim | static one and zero, code from the search at the corner, 8 samples | 393.9 | 395.2 to 403.6 | 405.1 | mV | extracted |
| VOD error before trim | static one at code 8 against 400 mV, 8 samples | -12.1 | +0.9 to +8.4 | +23.0 | % | extracted |
| \|VOD\| from -40 to 125 C | code found at 27 C and 1.8 V, static one and zero at 1.7 and 1.9 V, four processes, 8 samples | 392.4 | 394.2 to 409.1 | 409.1 | mV | extracted |
| VOS after trim | static one and zero, 8 samples | 0.8842 | 0.8876 to 0.9047 | 0.9051 | V | extracted |
| VOS at code 8 | static one and zero | 0.8984 | 0.8994 to 0.8995 | 0.8996 | V | core, bias and ptat extracted, run W |
| Rise time, 20 to 80% | differential, code 8 | 181.6 | 191.4 | 207.5 | ps | core, bias and ptat extracted, run W |
| Fall time, 80 to 20% | differential, code 8 | 179.5 | 190.0 | 207.0 | ps | core, bias and ptat extracted, run W |
| Common-mode excursion | at a transition, code 8 | 12.5 | 19.1 | 26.1 | mV | core, bias and ptat extracted, run W |
| Eye height | PRBS7 at 800 Mb/s, code 8 | 717.2 | 812.6 | 928.2 | mV | core, bias and ptat extracted, run W |
| Eye width | PRBS7 at 800 Mb/s, code 8 | 0.942 | 0.976 | 0.986 | UI | core, bias and ptat extracted, run W |
| Bit errors | 127 bits of PRBS7, bench lanes and under the sequencer | | 0 | 0 | | extracted |
| Random jitter, estimate | static one, output noise 480 kHz to 4 GHz over the slower edge's slope at the crossing | 0.152 | 0.152 | 0.173 | ps rms | core, bias and ptat extracted, run W, from .noise |
| Output noise | same band | 439 | 509 | 534 | uV rms | core, bias and ptat extracted, run W, .noise |
| Supply current | 800 Mb/s PRBS7, code 8 | | 5.41 | | mA | extracted, tt only |
| Common-mode loop phase margin | Tian's method, static one, code 8 | 87.3 | 89.7 | 93.2 | deg | core, bias and ptat extracted, run W |
| Common-mode loop phase margin, all codes | the same, smallest of the 16 codes at each corner (code 0 at every corner) | 86.3 | 89.8 | 94.0 | deg | schematic, run W, eight corners |
| Reference loop phase margin | Tian's method, static one | 69.0 | 82.4 | 99.4 | deg | core, bias and ptat extracted, run W |
| Temperature correction loop phase margin | Tian's method | 79.5 | 82.0 | 83.7 | deg | tail, bias and ptat extracted, run U |
| Start-up | VDD ramp of 100 ns, to VOD within 5% and VOS within 60 mV | 29.3 | 94.9 | 115.9 | ns | core, bias and ptat extracted, run W |
| Reference current | VREF over the string | 28.5 | 34.1 | 37.4 | uA | schematic |
| Temperature correction current | into the unit diode | 4.91 | 6.94 | 9.90 | uA | bias and ptat extracted, run U |
| Correction current, 125 C over 27 C | | | 1.227 | | | bias and ptat extracted, run U, tt |
| Tail current | code 8, TAIL at 0.6 V | 3.64 | 4.15 | 4.76 | mA | extracted |
| Clamp leakage | pad at 1.9 V | | | 0.0055 | uA | extracted, ff_hot |
| Switch off leakage | pad at 1.9 V, TOP at 1.15 V and TAIL at 0.65 V, bridge alone with its switches off | | | 6.54 | uA | extracted, ff_hot |
| IDDQ | EN low, clock stopped, pads open, code 8 | 0.00033 | 0.0054 | 4.35 | uA | core, bias and ptat extracted, run U |
| Pad current, disabled | EN low, both pads at 0 V | 0.00011 | 0.0038 | 7.14 | uA | core, bias and ptat extracted, run U |
| Pad current, disabled | EN low, both pads at VDD | 0.00010 | 0.00013 | 0.0087 | uA | core, bias and ptat extracted, run U |
| Enable time | EN rising to VOD within 5% and VOS within 60 mV, static one | 154.7 | 255.9 | 489.1 | ns | core, bias and ptat extracted, run W |
| Disable time | EN falling to \|VOD\| under 50 mV | 0.94 | 1.06 | 1.31 | ns | core, bias and ptat extracted, run W |
| Swing after a restart | static one at the trimmed code, 2 us after EN returns from 0.4 us low (also with the correction's pnp emitter held at 0.7 V) or the supply from 1 us at 0.6 V | 393.7 | 402.5 | 402.5 | mV | core, bias and ptat extracted, run U, also at tt and ff at -40 C |
| Correction current after a restart | same | 4.91 | 6.94 | 9.90 | uA | core, bias and ptat extracted, run U, also at tt and ff at -40 C |
| Short-circuit current, pad to VSS | code 15, static one and zero, either pad | 10.2 | 12.6 to 14.7 | 19.3 | mA | extracted |
| Short-circuit current, pads together | code 15, static one and zero | 4.39 | 5.00 | 5.74 | mA | extracted |

The short-circuit rows hold the TIA/EIA-644-A driver limits, at most 24 mA with a pad shorted to VSS and 12 mA with the pads shorted together. The larger pad current flows when the shorted pad is the one driven high. The disabled pad current at 0 V is the off PMOS switch with the whole supply across it, because the lvt top source holds TOP near VDD.

The specification holds the clamp leakage at ff_hot, where it is 0.0055 uA against 2 uA. At the other corners it is lower (7.6e-05 uA at ss_cold). The switch off leakage is reported beside it. At the 1.7 V corners the leak bench holds the pad above the supply, so the PMOS drain junctions conduct and the switch leakage reaches 11.5 uA at ss_hot.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the bench runs .noise at the static-one operating point and divides the integrated differential noise by the edge slope that a short transient in the same run gives. The noise comes mostly from the reference loop (its OTA input pair and the reference PMOS) and from the unit diode, which the tail mirrors a hundredfold, and the poly resistors contribute 108 to 143 uV of it (run W). The estimate covers random noise only, not duty-cycle distortion, intersymbol interference or supply noise.

## Swing against trim code

The Python model (dentx/model.py) takes VOD at each code as the reference current times the units that the code turns on, each at its segment's gain at the operating TAIL voltage, less the loss under the shared cascode, into the termination, the cmfb sense pair and the bridge's output conductance in parallel. Its parameters come from block simulations of the bias with the tail and of the H-bridge that the model bench runs at the same corner, on the same extracted netlists. The reference current in the model is the string's, and the units' gain over it takes in the temperature correction, which the tail bench runs with it. In run L, as in run J, it agrees with the whole transmitter's static one at all 16 codes within 0.158 mV at every corner (limit 10 mV), and both give the same trim code.

![VOD against trim code](vod_code.png)

| Corner | Code 0 | Code 8 | Code 15 | Step | Code for 400 mV | Model error |
|---|---|---|---|---|---|---|
| tt | 317.7 | 414.4 | 497.5 | 12.0 | 7 | 0.013 |
| ss_cold | 278.8 | 364.6 | 438.9 | 10.7 | 11 | 0.063 |
| ss_hot | 280.6 | 365.0 | 436.9 | 10.4 | 11 | 0.131 |
| ff_hot | 367.0 | 475.1 | 565.6 | 13.2 | 2 | 0.158 |
| sf_cold | 278.1 | 363.7 | 437.8 | 10.6 | 11 | 0.068 |

VOD is in mV, static one on the transistors without mismatch, and the step is the mean over the 15 codes. Code 8 sits 3.6% above 400 mV at tt and 27 C, so that the fast corner with low resistors and the slow ones with high resistors are about equally far from the ends of the range. With mismatch the model's record of 1,000 draws at every corner (doc/model_mismatch.md, `make model-mismatch`) finds codes 1 to 15 and holds every draw within 2.3% of 400 mV after trim.

## Swing over temperature

A part is trimmed once, at 27 C and 1.8 V (Tester procedure), and then runs from -40 to 125 C on 1.7 to 1.9 V. The bias adds a PTAT current, VT ln 8 over a res_high_po from eight pnp_05v5 against one, to the current that sets the tail, so the reference resistor's drift (about +514 ppm/K) is cancelled to first order. At a fixed code the static-one swing on nominal transistors then falls by about 0.8% at both -40 and 125 C at every process, and the search aims at 403 mV to centre that curvature.

The one-code bench (benches/onecode.py) runs the search at 27 C and 1.8 V on each of 8 fixed-seed mismatch samples at each process, then reads the static one and zero at 1.7 and 1.9 V at -40 and at 125 C with the code found.

| Process (corner) | Codes found at 27 C | \|VOD\| at 27 C, 1.8 V | \|VOD\| at -40 and 125 C, 1.7 and 1.9 V | Largest change from 27 C |
|---|---|---|---|---|
| tt | 6 to 8 | 399.0 to 408.8 | 394.2 to 409.1 | -1.62% |
| ss (ss_cold) | 10 to 12 | 398.6 to 408.1 | 393.2 to 407.9 | -1.84% |
| ff (ff_hot) | 1 to 3 | 397.7 to 407.3 | 393.9 to 406.7 | -1.58% |
| sf (sf_cold) | 10 to 13 | 398.1 to 407.5 | 392.4 to 407.2 | -1.80% |

VOD is in mV, from run L (the same as in run J). The spread at 27 C is the search's quantisation of about 3% a code. Every sample falls a little at both ends: on nominal transistors the curvature gives about -0.8% and the supply about 0.3% more from 1.7 to 1.9 V, and the rest is each sample's mirror mismatch, whose effect changes with temperature.

![Swing over temperature at the code found at 27 C](one_code.png)

## Sequencer timing

The sequencer is synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh, 50 cells on a 45 by 45 um die). A mode change reaches the lanes after four rising clock edges, and PRBS7 starts from its seed when the mode is entered. The lanes settle 0.955 ns after the falling clk edge at ss_100C_1v60 with the 5% derate, against a budget of 1.0 ns that leaves 0.2 ns for the wire to the serialiser, which accepts lanes up to 1.2 ns late (ser2 bench, every corner). In run L, as in run J, the worst slack was 0.045 ns at the slow Liberty corner and 0.268 ns at the fast one, with no routing violation. The clock tree is skipped, so clk drives the block's flip-flops from its port, and the chip must place the block near the pad to keep the skew between clk and CLK small. The whole transmitter runs under the sequencer in ngspice (Icarus in d_cosim, lanes 1.0 ns after the falling edge) through reset, static one, static zero and PRBS7 with no bit error at every corner.

## Tester procedure

The load board terminates PADP and PADN in 100 ohm across them, as the receiver does, and reads each pad with a high-impedance voltmeter. VOD is V(PADP) - V(PADN) and VOS is their mean. Every wait below is 2 us, the start-up limit of the pad. Start-up itself settles within 300 ns at the slowest corner (startup bench), and a mode change reaches the lanes after four clock cycles (10 ns). The settling after a single trim change was not simulated on its own, so the 2 us wait also covers it.

1. Hold the part at 27 C (wafer test) and apply VDD = 1.8 V, VREF = 1.2 V and the 400 MHz clock to CLK and clk, and set EN high. Set TRIM3 to TRIM0 to 1000 (code 8), hold rst_n low for at least one clock cycle, and set mode to 01 (static one).
2. Release rst_n and wait. Read VOD and VOS in the static one. VOD at code 8 is the untrimmed swing, and its error from 400 mV is logged.
3. Search the trim code from the top bit down. For each of TRIM3, TRIM2, TRIM1 and TRIM0, set the bit, wait, read VOD and keep the bit if VOD is at most 403 mV. Then read the code one above the result and keep whichever of the two is nearer to 403 mV. The search takes at most five reads, the first of which is the code 8 read of step 2 (benches/onecode.py runs the same search on the transistors at 27 C and 1.8 V). The target sits 3 mV above 400 mV because the swing at a fixed code falls by about 0.8% at both ends of the temperature range (section Swing over temperature), so a part trimmed at 27 C stays centred from -40 to 125 C.
4. Hold the code found. Read VOD and VOS again in the static one, then set mode to 10 (static zero), wait, and read both in the static zero. The part passes if |VOD| is 380 to 420 mV and VOS 0.84 to 0.96 V in both states.
5. Set mode to 11 (PRBS7) and measure the eye at 800 Mb/s with the tester's sampler or an oscilloscope: at least 600 mV of differential height and 0.7 UI of width, and no bit error against x^7 + x^6 + 1. The pattern starts from the all-ones seed each time the mode is entered.
6. Store the code in the chip (fuses or a register outside this block), and set mode to 00 (mission) for the chip's own data.

7. Set EN low, stop the clock and leave the pads open (termination disconnected). Wait and read the supply current (IDDQ): at most 1 uA at typical and 10 uA at 125 C on the fast corner.
8. With EN still low, force both pads together to 0 V and then to VDD, and read each pad's current: at most 10 uA a pad. This reads the clamps and the off switches through the pins. Set EN high again and wait before any further test; within that wait the swing and the temperature correction are back at every corner, from -40 C too (restart bench).

With EN high, one switch on each pad always conducts, so a forced pad passes the whole tail current and no leakage can be read. The driver-disable mode exists for steps 7 and 8. With EN low and a pad at 0 V, the lvt top source is not fully off and holds TOP near VDD, so the whole supply stands across the off PMOS switch. That is the largest pad current of the mode.

## Layout

The core is drawn by layout/core.py and passes signoff's DRC (the kit's KLayout deck as signoff runs it and Magic's full rules) and LVS (signoff/hbridge.toml, tail.toml and clamp.toml). The kit's KLayout deck with its front-end rules enabled, run outside CI, finds no licon.15 and still reports some licon.7, licon.12, li.5, m3.3ab and m4.5ab items that have not been analysed (README, Drawn core).

| Block | Matching | Area |
|---|---|---|
| hbridge | PMOS and NMOS switch pairs each interdigitated ABBA, top source between the PMOS switches and VDD | 3624 um2 |
| tail | 121 units in three rows, each trim segment point-symmetric about the centre, a dummy unit at both ends of every row | 2215 um2 |
| clamp | 40 fingers of 5 um at L = 0.5 um, p+ ring to VSS inside an n-well ring to VDD | 509 um2 |

![H-bridge](layout_hbridge.png)

![Tail and trim array](layout_tail.png)

![Clamp](layout_clamp.png)

## Eye diagrams

![Eye at tt](eye_tt.png)

![Eye at sf_cold, the lowest eye](eye_sf_cold.png)

The plots are drawn by doc/plots.py (`make datasheet-plots`): the two eyes from the eye runs of run W, the VOD against code and the swing over temperature from the model and one-code runs of run J (whose model and one-code figures run L repeated), and the layout pictures by layout/png.py (`make plots`).

# dentx_rx receiver pad

dentx_rx receives the transmitter's 800 Mb/s link. It terminates the pair on chip in 109.5 ohm with an AC-grounded centre tap, protects each input with the transmitter's grounded-gate NMOS clamp and a gate-to-VDD PMOS clamp, and turns the differential input into a CMOS bit stream on RXOUT. A preamplifier with complementary lvt input pairs lets it receive any common mode from 0.3 to 1.5 V with a gain of at least 4 ahead of the decision stage, and an idle detector holds RXOUT high while the input carries no data.

## Block diagram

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

The bias is a copy of the transmitter's: VREF across a res_high_po sets a reference current of about 40 uA, which every current source of the comparator and the idle detector copies. In the preamplifier, the NMOS pair works above a common mode of about 0.85 V and the PMOS pair below it: a current switch hands the PMOS pair's tail of ten reference currents to the NMOS pair, so the two resistor loads carry about the same current at every common mode. Bleeds take a fixed part of that current out of each load, which holds the outputs near 0.35 V for the decision stage's PMOS pair while the loads keep their full resistance for the signal. The hysteresis is a share of the tail current that the comparator's output steers onto the winning load, so its input-referred size is that share over the conducting pair's gm/ID, whatever the gain. The decision stage, diode-loaded with a weak cross-coupled pair, is mirrored to CMOS. RXOUT is EN and (comparator or FS).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | the transmitter's supply |
| INP, INN | input | common mode 0.3 to 1.5 V, 100 to 600 mV differential | the link, terminated on chip |
| VREF | input | 1.2 V, high impedance | the transmitter's reference |
| EN | input | CMOS, static | high to receive; low cuts the bias and holds RXOUT low |
| RXOUT | output | CMOS, 20 fF | received bit stream, high when INP is above INN |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| Junction temperature | -40 | 27 | 125 | C |
| VREF | | 1.2 | | V |
| Input common mode | 0.3 | 0.9 | 1.5 | V |
| Input differential (VID) | 100 | 400 | 600 | mV |
| Data rate | | 800 | | Mb/s |
| RXOUT load | | 20 | | fF |

## Electrical characteristics

Every figure comes from the `signoff run signoff/dentx_rx.toml` of CI run O (2026-12-24, commit e7f95e4), at the transmitter's five corners, with the drawn clamps extracted and the other receiver blocks from their SPICE netlists; the termination at the low-resistor cold point comes from signoff/dentx_rx_term.toml in the same run. Rows whose Source names run W, which run the whole transmitter, come from the same configuration in the CI run of 2026-12-25 on commit 43be180, with the transmitter's drawn blocks extracted and its common-mode Miller capacitor on TAIL. Min and max are taken over the five corners, and typ is the tt corner. The threshold and 8-sample distortion rows ran 8 fixed-seed mismatch samples at each corner. Each input is driven through 50 ohm with RC-shaped edges of 170 ps (20 to 80%), and VID is the value across the nominal 109.5 ohm termination.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Termination | INP to INN, common mode 0.3, 0.9 and 1.5 V | 98.7 | 109.5 | 130.5 | ohm | clamps extracted |
| Termination, low-resistor cold point | ss, 1.7 V, -40 C, low resistors, common mode 0.3, 0.9 and 1.5 V | 91.4 | | 91.4 | ohm | clamps extracted |
| Preamplifier gain | pads to the decision stage, common mode 0.3 V | 4.84 | 6.08 | 7.39 | | clamps extracted |
| Preamplifier gain | common mode 0.9 V | 7.67 | 9.50 | 9.50 | | clamps extracted |
| Preamplifier gain | common mode 1.5 V | 7.63 | 10.00 | 10.00 | | clamps extracted |
| Rising threshold | common mode 0.3, 0.9 and 1.5 V, 8 samples | 4.58 | 4.67 to 10.5 | 13.4 | mV | clamps extracted |
| Falling threshold | same | -15.5 | -12.7 to -5.07 | -5.07 | mV | clamps extracted |
| Hysteresis | same | 13.4 | 13.4 to 17.8 | 20.8 | mV | clamps extracted |
| Propagation delay | 400 MHz square, VID 100 and 400 mV, common mode 0.3, 0.9 and 1.5 V, longest | 913.9 | 941.8 | 1185.2 | ps | clamps extracted |
| Duty-cycle distortion | VID 400 mV, same common modes | 2.21 | 13.1 to 19.3 | 28.2 | ps | clamps extracted |
| Duty-cycle distortion | VID 100 mV, same common modes | 1.55 | 8.80 to 11.0 | 12.4 | ps | clamps extracted |
| Duty-cycle distortion | VID 100 mV, common mode 0.3 and 1.5 V, 8 samples | 0.32 | 0.32 to 36.4 | 54.9 | ps | clamps extracted |
| RXOUT rise time, 20 to 80% | 20 fF | 46.3 | 48.2 | 61.0 | ps | clamps extracted |
| RXOUT fall time, 80 to 20% | 20 fF | 33.2 | 33.5 | 43.0 | ps | clamps extracted |
| Bit errors | 127 bits of PRBS7, VID 100 mV, common mode 0.3 and 1.5 V | 0 | 0 | 0 |  | clamps extracted |
| Link bit errors | dentx_tx at code 8 to dentx_rx, 2 pF a side, 127 bits of PRBS7 | 0 | 0 | 0 |  | transmitter core and clamps extracted |
| Shortest RXOUT pulse | same link | 1140.2 | 1177.2 | 1211.6 | ps | transmitter core, bias, ptat and clamps extracted, run W |
| Received eye height | VID at the receiver's pins, same link | 836.9 | 864.6 | 901.4 | mV | transmitter core, bias, ptat and clamps extracted, run W |
| Supply current | receiver alone, 800 Mb/s, same link | 1.70 | 2.08 | 2.42 | mA | clamps extracted, run W |
| Failsafe, RXOUT crossings | inputs undriven, or shorted and undriven, over 1 us | 0 | 0 | 0 |  | clamps extracted |
| Failsafe time | transmitter's EN falling at a static zero to RXOUT held high | 5.13 | 46.2 | 57.1 | ns | transmitter core, bias, ptat and clamps extracted, run W |
| Enable time | EN rising to RXOUT following a 400 MHz square of 400 mV | 135.9 | 183.5 | 257.3 | ns | clamps extracted |
| IDDQ | EN low, inputs at 0.9 V | 0.00016 | 0.0040 | 4.94 | uA | clamps extracted |
| Protection leakage | clamp and gdpmos, one pad at 0 V | 4.2e-06 | 7.5e-06 | 0.00014 | uA | clamp extracted |
| Protection leakage | one pad at 1.9 V | 7.6e-05 | 9.4e-05 | 0.013 | uA | clamp extracted |
| Reference loop phase margin | Tian's method | 66.6 | 72.9 | 81.1 | deg | clamps extracted |
| Reference current | at the loop bench's operating point | 34.9 | 41.7 | 45.8 | uA | clamps extracted |
| Start-up | VDD ramp of 100 ns to the reference settled and RXOUT low | 97.5 | 141.5 | 208.2 | ns | clamps extracted |

The duty-cycle distortion is the falling less the rising propagation delay. With 8 mismatch samples at 100 mV it stays within 54.9 ps, against 150 ps. What is left comes from the offsets of every stage, which move both thresholds, and from the slow 100 mV edge at the pads, which crosses a threshold at about 0.2 mV a picosecond. The preamplifier's gain is the slope of its differential output between VID of +2 and -2 mV at the pads.

## Failsafe

The idle detector compares the input with a window of about 50 mV at the pads (38 to 53 mV over the corners without mismatch), made by a current of VREF/72 in a res_high_po divider leg, so it is a resistor ratio times VREF. When |VID| has stayed inside the window for about 15 to 30 ns, FS goes high and RXOUT reads high; the first larger input releases it within about 1.2 to 1.7 ns. Data keeps |VID| at 100 mV or more and crosses the window only during its edges, so FS stays low on data. RXOUT therefore reads high with the inputs undriven, shorted together, or driven by a disabled transmitter.

The dividers load each pad with about 43 kohm to VSS (about 35 uA at a 1.5 V common mode). An undriven input settles a few tens of millivolts above VSS through them, where the window comparators still work.

## Power-off

With VDD at 0 V the drain diodes of the gdpmos clamps conduct from the pads into the supply, so a driven link feeds an unpowered receiver's VDD. The receiver is not power-off tolerant, and the board must not drive its inputs while its supply is off.

## Tester procedure

1. Apply VDD and VREF = 1.2 V, set EN high and wait 2 us.
2. Drive INP and INN from the tester with PRBS7 at 800 Mb/s and VID = 100 mV, at common modes of 0.3 and 1.5 V, and compare RXOUT with the pattern. The thresholds themselves are not read through the pins: a slow ramp inside the idle window trips the idle detector, which holds RXOUT high, so the threshold bench reads them on the comparator's inner output instead.
3. Send PRBS7 from a dentx_tx in its PRBS7 mode over the link and compare RXOUT with the pattern.
4. Leave the inputs undriven and check that RXOUT reads high.
5. Set EN low and read the supply current (IDDQ, at most 1 uA at typical) and RXOUT, which must read low.

![Link at the corner with the shortest RXOUT pulse](rx_link.png)

The plot is drawn by doc/plots.py (`make datasheet-plots`, or `python3 doc/plots.py --receiver` for this one alone) from the link bench of run W.
