# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

## Bias loop margin with the Miller network on the OTA side
- Seen: with the Miller capacitor and nulling resistor from the string top to the bias OTA output, the reference loop had 43.5 to 51.5 degrees of phase margin (Tian's method on the bias cell alone, all four corners).
- Cause: breaking the loop between BOUT and BGATE left a local positive loop through the OTA and the capacitor, so the broken loop had a right-half-plane pole.
- Fix: the network runs from the string top to BGATE, around the PMOS stage. The closed circuit is the same once BOUT and BGATE are joined, and the break is a single wire again.

## Nulling resistor below 1/gm of the reference PMOS
- Seen: 56.6 degrees at ff_hot with a 4 kohm nulling resistor.
- Cause: the reference PMOS carries only about 40 uA, so its gm is 0.18 to 0.27 mS and 1/gm is 3.7 to 5.5 kohm, above the planned 4 kohm. The zero stayed in the right half-plane at most corners.
- Fix: 7.6 kohm, which gives 78 to 106 degrees.

## Reference copies off by 3.8%
- Seen: code 8 carried 4.33 mA, 3.8% above 100 times the reference, with the reference PMOS and its copies at L = 1 um.
- Cause: the copies' drains sit near 0.8 V and the reference drain at 1.2 V, and the short PMOS has a low output resistance.
- Fix: L = 2 um (W = 24 um), which brings the error to about 1.5%.

## Uncascoded unit diode
- Seen: a plain diode for VBN would set the unit at 0.8 V of drain while the tail units run at about 0.27 V, a 9% error from drain-induced barrier lowering at L = 0.5 um.
- Fix: VBN comes from one unit under a one-finger replica of the tail cascode.

## PMOS switch drop above budget with wells on VDD
- Seen: the PMOS switch drops 0.155 V at ss_cold (3.6 mA), against 0.10 V in the headroom budget.
- Cause: the switch wells sit on VDD, so a pad forced to VDD (leak test, tester) forward-biases no drain junction. The well is then 0.5 V above the source and the body effect raises the threshold by about 0.1 V. A well on the top node would forward-bias the drains of a pad forced to 1.9 V.
- Fix: none needed so far. The top source still has 0.41 V at ss_cold and the largest trimmed swing, so the wells stay on VDD and the switch stays at 480 um (640 um gained only 20 mV).

## Predriver skew from two overlap generators
- Seen: 77 to 90 ps of skew between the two sides at tt.
- Cause: a NOR pair fed the PMOS side and a NAND pair the NMOS side, and the two structures differ in delay.
- Fix: all four drives come from one NOR pair, through an even chain for the PMOS gates and an odd chain for the NMOS gates.

## Predriver overlap too long
- Seen: both switches of a pair were on together for 250 ps at tt, a fifth of a bit, with the overlap feedback taken from the far switch gates (170 ps when taken from the second stage).
- Cause: the whole chain sat inside the overlap loop.
- Fix: the feedback comes from the NOR outputs themselves, which gives 54 to 93 ps of overlap with the crossings still at 0.26 V or below (PMOS pair) and 1.64 V or above (NMOS pair).

## Predriver skew across corners
- Seen: the five-stage NMOS chain against the four-stage PMOS chain spread the skew from -17 ps at ss_cold to +5 ps at ff_hot.
- Fix: wider first two stages in the NMOS chain, which recentred it to -3.5 to +9.5 ps.

## Simulator traps
- A PULSE source has no pulse count in ngspice 45 (its eighth parameter is a phase), so clock bursts are written as PWL.
- max() takes no vector in a control block; vecmax() does.
- In a control block, `>` and `<` in a let or if line are read as output and input redirection (a line comparing a vector with half wrote a file named half). The comparisons are written gt, lt, le, ne and eq.
- Two `signoff sim` runs of the same bench share one build folder, which each run empties first. Run one bench at a time.
- signoff takes a figure far below its limit as a lost unit prefix: a clamp at -40 C leaks about 7.6e-05 uA, and the crossings read the clamp row as not measured until the leak bench listed its figures in as_printed.

## Common-mode loop margin at ss_cold
- Seen: 49.7 degrees at 37 MHz at ss_cold, against 75 to 81 degrees at the other corners, with the cmfb OTA tail at a 1:1 copy of the resistor bias.
- Cause: the crossover moved up by a factor of two at ss_cold and met the poles of the sense node and the pads near 100 MHz.
- Fix: the OTA tail is half the bias diode (10 to 15 uA), which brings the crossover to 21 MHz at ss_cold and the margin to 68 degrees.

## Miller capacitor on the wrong side of the break
- Seen: the first common-mode loop bench read 118 degrees at 204 MHz.
- Cause: the Miller capacitor was on the OTA output, the driving side of the break, so the break also opened the Miller loop around the top source and the probe read a different loop.
- Fix: cmfb has separate CMOUT and PGATE ports with the capacitor on PGATE, as in the bias cell, and the top level joins them.

## Common-mode loop margin at sf_cold
- Seen: 50.4 degrees at 30 MHz at sf_cold on the schematic, against 68.2 degrees at 21 MHz at ss_cold. The OTA's gm (0.107 against 0.118 mS) and the top source's gm (31.8 mS) barely differ between the two corners.
- Cause: the Miller capacitor returns to TOP while the loop senses the pads. The PMOS switch between them has its gate at VSS, so it is a common-gate stage whose gain is 1 + gm/gds. At 1.7 V and -40 C it runs at the edge of saturation (VDS 0.17 V, VDSAT 0.18 V at sf_cold), which makes the pads move 3.9 times as much as TOP at sf_cold and 2.9 times at ss_cold. The loop gain at crossover scales with that ratio.
- Fix: the Miller capacitor is 3.1 pF (39 by 39 um) instead of 2.1 pF, sized for the largest switch gain. The margin is 64.8 degrees at sf_cold and rose at every other corner.

## Miller capacitor returned to the pads
- Seen: with the Miller capacitor split into two 0.4 pF halves from PGATE to PADP and PADN, the switch dropped out of the loop gain (71.3 to 79.5 degrees at all five corners), but the differential rise time at ss_hot grew from 169 to 217 ps on the schematic, because the halves load the pads.
- Cause: the halves form a floating capacitor between the pads for the differential signal, and their bottom plates add to each pad. Halves large enough to keep every corner's crossover at its old value would have been about 0.85 pF each.
- Fix: not taken. The capacitor stays on TOP and was enlarged instead (entry above).

## NMOS switch columns over the current-density rule
- Seen: the first drawing of the NMOS switches, 12 fingers of 10 um, gave each switch 6 drain columns, so a column on 0.26 um of met1 would carry about 0.93 mA of the largest tail current (5.6 mA) against 0.73 mA at the kit's 2.8 mA/um.
- Fix: 20 fingers of 6 um (10 drain columns a switch, 0.56 mA each) with the met1 over drains and sources widened to 0.42 and 0.30 um. The schematic's junction areas follow the new fingers.

## Poly contacts too near p+ diffusion
- Seen: Magic's full rules flagged the gate-bar contacts of the PMOS switches (licon.9 with psdm.5a) with the bar 0.12 um from the diffusion, as the drawing script placed it for every device.
- Cause: in Magic's rules a poly contact keeps 0.235 um from p+ diffusion.
- Fix: the PMOS switch bars start 0.16 um from the diffusion and the trim switch bars 0.2 um, with a narrow poly stub between.

## p+ diffusion far from an n-tap
- Seen: Magic's latch-up rule LU.3, which wants every p+ diffusion within 15 um of an n-tap, flagged the PMOS switches of the first H-bridge drawing.
- Fix: an n-tap strip to VDD runs between the PMOS switches and the top source.

## Via cuts rounded into each other
- Seen: via.2 spacing errors in the first H-bridge straps.
- Cause: the script snapped each cut to the 5 nm grid on its own, so two neighbours could round 5 nm closer than the rule.
- Fix: the first cut of a row is snapped and the rest follow at the exact pitch.

## Tail row ending without a dummy unit
- Seen: the middle row of the unit array (41 units, so it ends on a drain column) first ended in a bare poly line, not the dummy unit that the specification wants at both ends of every row.
- Fix: a dummy unit held off on VSS shares the row's last drain column, and the schematic carries it as XMDUM with the junction areas Magic extracts for it.

## Planted common-mode fault not caught on the extracted core
- Seen: with the cmfb inputs swapped (tests/faults), VOS left its limits at tt (1.02 V) and sf_cold (1.43 V), but at ss_cold and ss_hot both pads sat at VSS and the edge measurement stopped on runs too short to settle. At ff_hot the pads sat near 4 mV with 5 mV of swing, and the measurement still returned edge times and a VOS from that trace. signoff counts a run without a figure as giving no value, not as a catch. On the schematic the same fault had failed the row cleanly.
- Cause: the positive loop latches either way. With the extracted core it latches low at three corners, where no output is left to measure.
- First fix: the edge measurement called a settled swing under 100 mV no output swing, so the ff_hot trace was refused too. The fault was then listed in signoff/pending as a miss, because three corners gave no figure at all.
- Fix: a dead output still has an offset voltage. When |VOD| stays under 100 mV over the whole trace, the edge measurement prints its mean common mode as VOS for both states and no edge times, so the edge rows fail unmeasured and the VOS rows fail on their value (-0.0001 to 0.0036 V at the three latched corners). The fault is no longer listed as a miss.

## Sequencer lanes late at the slow corner
- Seen: the first sequencer, routed by the stock flow, missed the lane budget (lanes settled within 1.0 ns of the falling CLK edge) by 0.896 ns at ss_100C_1v60 with the 5% derate. The PRBS state flip-flop (clock to output 1.31 ns) fed the negative-edge lane flip-flops through the mode multiplexer in half a cycle, and the lane flip-flop alone (dfrtn_1) took 1.009 ns from clock to output. A rising-edge multiplexer register in front of lane flip-flops that kept their asynchronous reset still read -0.093 ns.
- Cause: every asynchronous-reset flip-flop of sky130_fd_sc_hd takes about 1.0 ns from clock to output at that corner, the whole budget, and the stock clock tree adds two buffers (about 0.5 ns) ahead of every register.
- Fix: the selected lane pair is registered on the rising edge (with reset), and the lanes are negative-edge flip-flops without reset that copy it, so the half cycle holds no logic. The lanes reach zero at the first falling edge after reset is asserted. The block has under twenty clock pins, so the flow skips the clock tree and the port drives them.

## Noise analysis aborted at the jitter bench
- Seen: `noise` stopped with "Too many iterations without convergence" although the `op` and `ac` before it converged.
- Cause: the input source of a noise analysis must have an AC value, and the supply had none. The convergence message hid the real one, which only showed when `noise` ran without an `op` before it.
- Fix: the supply source carries `ac 1`; only the output noise is used.

## IDDQ over its limit at ff_hot
- Seen: with EN low, the clock stopped and the pads open, the transmitter draws 0.021 uA at tt but 25.1 uA at ff_hot, against 10 uA. Splitting the supply by block in a copy of the iddq deck gave 21.7 uA in the predriver, 2.8 uA in the serialiser and under 1 uA in everything else.
- Cause: nearly all of it flows through the PMOS that are off with EN low, in the odd stages of both predriver chains (24 and 1.5 um on the PMOS pair, 36, 6 and 1 um on the NMOS pair, a side). At L = 0.15 the fast hot corner leaks about 150 nA per um through a PMOS, against 0.03 nA per um through an NMOS. The plan had budgeted 3 to 6 uA for the logic.
- Fix (attempt 2): those PMOS have L = 0.18, where they leak about 1 nA per um, and 1.25 times the width to keep their drive. IDDQ is 4.29 uA at ff_hot, most of it now in the serialiser. Lengthening them without widening moved the crossings at sf_cold (GPP and GPN at 0.52 V, GNP and GNN at 1.22 V), because only the edges that turn a switch on slowed.

## Static-one nodeset on the closed top level
- Seen: the first iddq deck instantiated dentx_tx, and ngspice stopped on a .nodeset syntax error.
- Cause: benches/static_one.nodeset names the serialiser nodes as xdut.xser.*, which exist only when the bench instantiates dentx_tx_open. Under dentx_tx they sit one level lower.
- Fix: the iddq, ioz and enable benches instantiate dentx_tx_open with its loop joints closed, as the jitter bench does. The short bench instantiates dentx_tx without the nodeset and latches the lanes with a clock burst instead.

## Short-circuit limit leaking into PGATE
- Seen: the first clamp bias of the limit (1/8 of the reference PMOS) let its follower put 0.45 uA into PGATE in a normal static one at ss_cold and code 15.
- Fix: the bias is 1/16 of the reference PMOS (about 2.6 uA). The follower then passes 0.135 uA at ss_cold and at most 0.215 uA at sf_cold, which moves VOS at code 15 by 1.3 mV. The short currents rose by about 10%.

## Slow static-zero short runs
- Seen: in the short bench the operating point keeps the static one, so each static-zero run starts with a change of state into the short, and the common-mode loop was still moving 4 mV per 100 ns at 400 ns (ss_hot).
- Fix: those runs last 1 us.

## Top-source metal columns under the limited short current
- Seen: the 0.26 um met1 source and drain columns of the top source carry 1.2 mA at the 24 mA limit (0.93 mA at the 18.6 mA measured at ff_hot) against 0.73 mA at the DC current-density rule of the standard-cell technology file (2.8 mA a micrometre on met1).
- Fix: the columns are 0.5 um wide in layout/core.py (1.4 mA). The hbridge passes DRC and LVS again, and its pad capacitance is unchanged.

## Parallel signoff sim runs of one bench
- Seen: two `signoff sim` runs of the same bench started side by side emptied each other's folder (build/signoff/dentx.sim.BENCH).
- Fix: each parallel run gets its own --out, or one run takes every corner with -j.

## Trim deck clock restarting at zero
- Seen: ngspice warned about non-increasing PWL time points in the trim bench's static-zero decks.
- Cause: the clock burst of the static zero began with its own (0, 0) point after the static one's burst.
- Fix: the second burst drops its leading point. The figures did not change.

## Rerunning a run folder's deck by hand
- Seen: a trim deck rerun outside signoff at ss_cold, sample 1, code 8 read 392.8 mV where signoff had read 376.6 mV.
- Cause: without signoff's .spiceinit (set ngbehavior=hsa) the kit's mismatch draws differ.
- Fix: set SPICE_USERINIT_DIR to build/signoff/dentx/spice when a deck is rerun by hand.

## Step cap too coarse for the eye
- Seen: with a 50 ps cap on the eye bench's transient step, the eye width fell by 0.012 UI at sf_cold and 0.006 UI at ss_cold against the 5 ps run.
- Fix: the eye bench keeps a 20 ps cap (at most 0.002 UI from the 5 ps run at every corner). The edge bench also keeps 20 ps, because 50 ps moved the ss_hot rise by 1.1 ps, and the jitter bench 10 ps, because 20 ps moved the estimate by 1.4%.

## Receiver: NMOS input pair into PMOS diode loads
- Seen: with the NMOS pair's drain currents mirrored by lvt PMOS diodes into the decision nodes, the hysteresis read 118 mV at a 1.5 V common mode at sf_cold.
- Cause: the lvt PMOS diode drops about 0.9 V at sf_cold, so the NMOS pair's drains sat at 0.79 V with its sources at 0.77 V, deep in triode.
- Fix: the NMOS pair folds into L = 1 um PMOS sources with PMOS cascodes held about 0.3 V below VDD. The fold sources copy a quarter-size replica of the NMOS pair, so the folded current vanishes with the pair and the hysteresis stays a fixed share of the current that flows.

## Receiver: standard-threshold decision diodes
- Seen: hysteresis of 2 to 3 mV at tt, ss_hot and ff_hot at a 0.3 V common mode, and a -20 mV offset at ff_hot.
- Cause: the 0.8 to 0.9 V across nfet_01v8 decision diodes left the PMOS input pair in triode at a low common mode.
- Fix: wide, low-density lvt decision devices, and the PMOS pair's well on VDD, whose body effect raises its threshold only at low common modes, where it helps.

## Receiver: decision stage too slow at 100 mV
- Seen: with L = 0.25 um decision devices and tails of four reference units, the comparator did not finish within a half period of the 400 MHz square at 100 mV.
- Fix: L = 0.15 um decision devices and tails of six units.

## Receiver: duty-cycle distortion from the conversion mirror
- Seen: 181 ps of duty-cycle distortion at 100 mV and ff_hot (limit 150 ps) when the single-ended conversion was taken from the other side of the mirror.
- Cause: the PMOS mirror turns off slowly, so one edge lagged.
- Fix: the mirror's copy is 0.75 of its diode and the output gate's series NMOS is stronger, which gave 113 ps.

## Receiver: hysteresis spread under mismatch
- Seen: the hysteresis of the cross-coupled decision stage has a sigma of 7 to 10 mV from the threshold mismatch between each decision diode and its cross-coupled partner. A cross ratio of 1.25 left one sample at 8.2 mV (ss_hot, 0.3 V), and 1.31 one at 70 mV (ff_hot, 0.3 V).
- First fix: a ratio of 1.27, at which every sample of the threshold bench lay within 10 to 60 mV (12.8 to 54.2 mV), with little margin at both ends.
- Fix: the hysteresis is a ratio of currents. The cross-coupled pair is below one (now 0.8 of the diode), so it adds gain without latching, and dout switches a small extra diode onto the losing decision node through a long, narrow NMOS. Both trips happen with the decision nodes at equal voltages, so the devices' mismatch moves both thresholds together and leaves the hysteresis with a sigma of about 1 mV.

## Receiver: reference loop margin with the comparator's and idle detector's tails
- Seen: the receiver's reference loop, a copy of the transmitter's, fell from 78.7 to 59.7 degrees at ff_hot once the comparator's and idle detector's current sources hung on BGATE (about 2 pF of gate, against the 0.3 pF first estimated).
- Cause: the loop's second pole is set by the capacitance on BGATE, and the 7.6 kohm nulling resistor left the zero too high for it.
- Fix: the nulling resistor is 15.2 kohm, which gives 80 to 93 degrees at the five corners. A second Miller capacitor gave 72 degrees at ff_hot but halved the crossover, and was not taken.

## Receiver: idle detector release
- Seen: a five-transistor comparator followed by a common-source stage took 3.3 ns to release FS, because its output slewed from the rail to the next stage's threshold at about 0.35 V/ns. A resistor between the mirror and the output sped the first stage but left the second with 40 mV of overdrive, still about 2 ns. Diode loads with a current-mirror output gave only a few microamperes of differential current at 25 mV on the tap, and the 400 MHz square set FS high at ss_cold.
- Fix: resistor-loaded input pairs with two reference currents in their tails, followed by a five-transistor second stage, release FS in 1.2 to 1.7 ns.

## Receiver: idle detector missing fast data
- Seen: with flat-compensated input dividers the comparator taps saw only 25 to 30 mV of overdrive on 100 mV data, so neither window comparator fired within one bit of the 400 MHz square. A skewed inverter with a long weak PMOS on the comparator outputs slowed them further, and the square set FS high at ss_hot and a 1.5 V common mode.
- Fix: the MIM capacitor across each upper divider half is about three times the tap capacitance, so a fast edge reaches the tap at about 0.75 of VID while the DC window stays at the resistor ratio, and the comparator outputs drive a current-loaded inverter with a BGATE current source as its pull-up.

## Receiver: window comparator loads
- Seen: lvt NMOS loads of 2 um2 gave a window sigma of 13 to 17 mV at the pads.
- Fix: res_high_po loads and standard NMOS mirror devices, 8 to 13 mV.

## Receiver: start-up bench on a measure that may find nothing
- Seen: the first start-up bench took RXOUT's last fall with a `meas ... fall=last`, and when RXOUT never rose above VDD/2 the measure found nothing and signoff voided the run.
- Fix: the last sample outside each settled state is read from vectors (vecmax of time times the condition), with no measure.

## Receiver: control-language file names
- Seen: `wrdata sq_400_$tag.txt` and `echo "rise_$tag_mv = ..."` failed, because ngspice reads `$tag.txt` and `$tag_mv` as the names of variables that do not exist.
- Fix: the receiver benches write each case out in full, with literal file and figure names.

## Receiver: duty-cycle distortion at 100 mV under mismatch (closed by the preamplifier)
- Seen: without mismatch the 100 mV duty-cycle distortion stays within 150 ps at every corner, but the rxdcd bench (400 MHz squares of 100 mV at common modes of 0.3 and 1.5 V, 8 fixed-seed samples at every corner) puts samples far above it. With an offset of o, one crossing of the RC-shaped 100 mV edge moves later and the other earlier, and a threshold near the top of the swing also leaves little overdrive, so the delay grows fast.
- Attempt 1, the first comparator (cross-coupled hysteresis, ratio 1.27): up to 634.8 ps (ss_hot, 0.3 V), 27 of 80 values over 150 ps.
- Attempt 2, hysteresis as a ratio of currents (a 0.6 diode switched onto the losing node, cross pair at 0.9): up to 317.3 ps (ff_hot, 0.3 V), 19 of 80 over. The hysteresis spread fell to about 1 mV, but the thresholds' sigma stayed near 7 mV.
- Cause: the decision devices at L = 0.15 um (about 4.6 mV sigma each) reach the pads almost one to one, because the input pairs' gm is close to the decision diodes'. The input pairs alone would give 2 to 3 mV. The decision nodes also settle slowly at cold corners and 1.5 V, which adds to the distortion where the offset is small.
- Attempt 3: decision devices at L = 0.45 um at the same width, cross pair at 0.8 of the diode and the hysteresis device at 0.25, with the hysteresis at 15 to 22 mV: up to 221 ps (ss_cold, 1.5 V), 9 of 80 over. Twice the width as well as the length (threshold sigma 4.4 mV) slowed the stage past a half period and reached 610 ps; L = 0.7 um helped at the hot corners but reached 268 ps at sf_cold and 1.5 V; L = 1 um took the PMOS pair out of saturation at ff_hot.
- Left open at the time, with the rows in signoff/pending. The preamplifier below closed them.

## Temperature correction: self-biased PTAT core
- Seen: the first core was a self-biased pair (NMOS pair on the two emitters, PMOS mirror above). At 1.7 V and -40 C the stack of VEB, VGS and VSG left the NMOS beside the resistor at 0.1 V of drain, and its current moved 7% between 1.7 and 1.9 V at 27 C (12% at -40 C), which is about 1% of the swing through a 16% share.
- Fix: an OTA holds the two emitter-side nodes equal, so only one PMOS stands above each emitter and both PMOS drains sit at the same voltage. The current moves 0.3% from 1.7 to 1.9 V at 27 C, and the loop meets 55 degrees with no compensation capacitor.

## Temperature correction: start-up pull-up outside the model's bins
- Seen: a pfet_01v8 of 0.42 by 20 um stopped the ss operating point with "Pclm is not positive" from the kit's model, and one of 0.42 by 4 um was strong enough at ss and 125 C that the sensing device (gate at 0.56 V) could not pull it down, so the start-up kept pulling the core's PMOS gates and the correction read 10.9 uA instead of 7.2 uA.
- Fix: 0.5 by 10 um, which the model accepts at every corner and which the sensing device overcomes at 125 C.

## Temperature correction: ratio row over two runs
- Seen: the bias bench's ratio of the correction current at 125 C to 27 C was written as a division of two vectors from two transients, and ngspice voided the run, because each transient opens a new plot and the first vector is not visible from the second.
- Fix: the 27 C value crosses to the second run as a control-language variable.

## Trim search decks from the operating point
- Seen: the first decks that started from the static-one operating point named the latches through dentx_tx (one level more than the nodeset file), so ngspice ignored the node set and stopped on its syntax.
- Fix: the trim, model and one-code decks instantiate dentx_tx_open with its loops closed, as the loop and enable benches do.

## Temperature correction: start-up not released at 125 C and 1.9 V
- Seen: in the first one-code run, ss_cold sample 3 failed its settling check at 125 C after the supply ramp. Its start-up node sat at 0.51 V at 1.9 V (0.08 V at 1.7 V), because at 125 C the sensing device sees only 0.56 V on e_one and its threshold had drawn high, so the start-up device kept pulling the core's PMOS gates. The correction current rose 11% from 1.7 to 1.9 V and settled slowly against the OTA.
- Fix: the sensing device four times wider, the pull-up narrower, and the start-up device of standard threshold and half the strength. The same sample then holds its start-up node at 8 to 13 mV, its correction current moves 0.45% from 1.7 to 1.9 V, and the zero after the ramp settles to 0.02 mV.

## Tail block configuration without the correction cell
- Seen: in the CI run on f58c8d0 (run I) signoff/tail.toml failed its spec check, because its tail bench includes the bias cell, which now instantiates ptat, and that configuration's library holds only the tail.
- Fix: the tail and bias benches include cells/ptat.spice beside cells/bias.spice; in signoff/dentx.toml, which supplies both cells, signoff drops the benches' own copies.

## Eye bench read 41 bit errors after its start moved
- Seen: while the CI time was cut, a `signoff sim` of the eye bench at tt read a height of -829 mV and 41 bit errors after the eye's start moved from 50 to 15 ns. The edit that changed "--start-ns 50" in signoff/dentx.toml also changed the "50" inside "--ui-ps 1250", so the post folded the trace at 1215 ps.
- Fix: the unit interval back to 1250 ps before the commit; the same run's trace then gave 805.406 mV, 0.976 UI and no error, as before. The bench at one corner caught it before CI.

## Receiver preamplifier: bleeds in triode
- Seen: the first preamplifier (lvt pairs of 240/0.5 and 140/0.35 um into 3.5 kohm res_high_po loads, bleeds of 48/2 um taking part of the pair current out of each load) read a gain of 3.2 to 3.6 at 0.9 and 1.5 V at ss_cold and sf_cold and 3.9 to 4.0 at 0.3 V at ss_hot and ff_hot, and its delay reached 1.59 ns at ss_hot, over 1.5 ns (rxgain and rxdcd, `signoff sim`, 3 corners with 8 samples). Its operating point put the loads' outputs near 0.25 V, where the long bleeds sat in triode: their 25 uS loaded the gain, and their 140 fF of drain and gate-drain capacitance was most of the output node's 300 fF, which held the preamplifier's bandwidth near 300 MHz.
- Attempt: the PMOS pair narrowed to 60 um for less drain capacitance. The gain at 0.3 V fell to 2.6 at ff_hot and the delay moved by only about 80 ps, because the bleeds, not the pair, loaded the node.
- Fix: bleeds of 16/0.5 um (six reference units) in saturation at the 0.35 V output level. The gain rose to 4.8 to 10.0 at every corner and common mode, and the preamplifier's pole to about 470 MHz at ss_hot.

## Receiver: duty-cycle distortion and delay after the preamplifier
- Seen: with the preamplifier working, the decision stage of the last comparator (cross pair at 0.6 of the diode, four reference currents) still gave up to 108 ps of distortion at 0.3 V and 1.42 ns of delay at ss_hot. Per-stage crossings read 350 ps from the preamplifier's output to the decision nodes and 230 to 370 ps from there to the conversion node.
- Attempt 1: cross pair at 0.3 of the diode. The decision nodes swing less and cross about 180 ps sooner; the worst sample fell to 102 ps and the delay to 1.27 ns at ss_hot.
- Attempt 2: a larger first inverter and gate stage after the conversion node (8/3 um and 6 um stacks). The heavier conversion node moved the worst sample to 185 ps; reverted.
- Attempt 3: the conversion copies and their mirror twice as wide. No gain (99 ps), since the decision nodes carry the extra load; reverted. Ten reference currents in the decision tail took the delay to 1.15 ns with about the same distortion (118 ps); they were kept.
- Cause of what is left: a sensitivity run at ss_hot (3 mV on one gate at a time, no mismatch) gave 29 ps of distortion from an input device, 21 ps from a decision diode, 17 ps from a bleed and 14 to 15 ps from each conversion copy. An offset anywhere moves both thresholds, and the 100 mV edge crosses them slowly at the pads, about 0.2 mV a picosecond. The conversion mirror's ratio also sets a systematic part, 40 ps for a step of 1 um in 12 um; at 0.75 the nominal distortion was 36 ps at ss_hot.
- Fix, in two steps. The mirror at 12.5/16 (0.78) centres the nominal distortion (19 ps at most over the corners), which left a worst sample of 98.2 ps at 0.3 V (ss_hot) in a `signoff run signoff/dentx_rx.toml` of the working tree. The sensitivity run showed the decision diodes' and copies' offsets reaching the input through the ratio of their gm to the decision pair's, and the 8/0.35 um decision pair sat in strong inversion (gm/ID about 2.6 /V at ss_hot). At 40/0.35 um it has twice the gm, and at the cost of about 60 ps of delay the worst sample fell to 54.9 ps at 0.3 V (ss_hot) and 51.4 ps at 1.5 V (ff_hot) in run O, within the aim of 75 ps. A 60 um pair gave 61 ps (ff_hot, 1.5 V) and was slower again.
- Tried and dropped: decision diodes, cross pair and conversion copies at 1.5 times the length and width, and longer bleeds, for less mismatch. It was not run with mismatch, because without it the delay rose by 170 ps and the nominal distortion spread from -21 to +50 ps over the corners.

## Receiver: mismatch runs outside signoff did not reproduce its samples
- Seen: a copy of a rxdcd sample's deck run by hand read 24 ps where signoff had read 102 ps, with the same seed.
- Cause: signoff runs ngspice with its own .spiceinit (ngbehavior=hsa among others), which changes how the kit's mismatch draws are made. Without it, the same seed draws another sample.
- Fix: runs by hand point SPICE_USERINIT_DIR at a copy of the .spiceinit that signoff writes beside its run folders.

## Receiver gain bench: a DC sweep through the hysteresis
- Seen: the first rxgain bench read the slope from a DC sweep of VID. Each point restarted the operating point with gmin stepping, and the comparator landed high, low or halfway from point to point, so the hysteresis current changed sides inside the read.
- Fix: a transient that sets the comparator high with a 60 mV step and reads the outputs at +2 and -2 mV, inside the hysteresis, with a check that dout stayed high. A bench that loses that state prints no gain, and the rows fail.

## Mismatch draws moved when ptat left bias
- Seen: with ptat taken out of bias and instantiated beside it, every mismatch sample of signoff/dentx.toml read another figure (155 of 653 figures moved by more than 0.1%), while the figures without mismatch held.
- Cause: ngspice draws the kit's mismatch parameters in the order in which it expands the instances. ptat's devices had come between the bias cell's unit diode and its cascode copy, and now come after the whole bias cell, so every later device got another draw.
- Fix: none needed in the circuit. The probe change was checked against a run of the previous circuit with only the XPTAT line moved to the end of bias, which has the new order; every receiver figure and all but two transmitter figures agreed within 0.1% (commit fc49bcf).

## Block configurations with a stray tail row
- Seen: the first signoff/bias.toml and signoff/ptat.toml carried the stretch row tail_code8, which signoff noted as not measured.
- Cause: their corners were copied from the tail's locked limits file, whose last section holds that row.
- Fix: the row removed from both before their first commit.

## Resistor marker longer than the drawn length
- Seen: the first drawn bias extracted its string quarters as l = 37.16 um.
- Cause: Magic takes a res_high_po's length from the resistor marker (66/13), which the first drawing made 0.16 um longer than the body.
- Fix: the marker is exactly the body, so the quarters extract at 37 um and XRTAIL's halves at 40 um.

## Reference and correction PMOS side by side
- Seen: the first drawings of bias and ptat placed each core PMOS's two fingers together around its drain column, in the orders copy, reference, copy (bias) and one, eight, out (ptat), with DRC and LVS clean. A gradient along the row moves each device's centroid apart from the others by one or two finger pairs.
- Fix: each device drawn as four fingers (6 um in bias, 2 um in ptat) in two drain columns: bias in one row N N R R C C C C R R N N, ptat in two mirrored rows, so the three centroids meet. The schematics follow with nf = 4 and the drawn junction areas.

## ptat gate line shorted to VSS after the row change
- Seen: the first extraction of the mirrored ptat rows reported LOOPB and VSS shorted.
- Cause: a loop in the drawing function reused the name of the cell's right edge, so the VSS met2 spine moved onto the new LOOPB joint.
- Fix: separate names; the extraction then matched.

## Planted cmfb fault inside the window at tt
- Seen: in run R, with bias and ptat extracted, the cmfb fault (OTA inputs swapped) read a VOS of 0.901 V at tt at the reference loop bench's operating point, inside 0.84 to 0.96 V; the other four corners read under 4 mV or 1.413 V, so the fault was still caught.
- Cause: with the inputs swapped the common-mode loop has positive feedback, and its balance point is an operating point too. With the extracted blocks the search landed there at tt; why at tt alone was not analysed.
- Fix: none in this change. The fault stays aimed at the same row and is planted again in the drawing script when cmfb is drawn.

## Correction core left off after a short disable at -40 C
- Seen: with EN low for 0.4 us from the running state and high again, the correction current stayed under 1 nA and the static one fell 13% (346.5 mV from 399.8 mV at tt, 1.7 V, -40 C, code 7; 340.3 to 346.5 mV at tt_cold, ss_cold, sf_cold and ff_cold in the restart bench, drawn blocks extracted). It stayed off until the next power cycle.
- Cause: the start-up sensed the single pnp's emitter e_one. With EN low nothing but the pnp discharges e_one, which at -40 C falls only from 0.84 to 0.71 V in 0.4 us. When EN returned, the sense held its node low and the start-up never acted; the core settled at tens of nanoamperes, which the sense still read as running, because at -40 C a VBE hardly tells tens of nanoamperes from microamperes. The enable and start-up benches start with e_one at 0 V, so neither met the case.
- Fix: the start-up senses the core's current instead of a VBE. A quarter copy of the core current feeds a diode, and the sense device, four times the diode, sinks the whole core current against the weak pull-up, so the start-up acts whenever the core carries less than 0.3 to 1.1 uA (su at 0.2 V in a DC sweep of ptat alone on its schematic, at the five corners and four more at the ends of the supply and temperature), a seventh of its running current or less. An NMOS pulling e_one to VSS while EN is low would mend the disable alone; it was not taken, because a supply dip leaves e_one charged too (0.59 to 0.83 V after 1 us at 0.6 V or less at -40 C). The restart bench reads the same swing and correction current 2 us after EN returns, after EN returns with e_one held at 0.7 V, and 2 us after a 1 us dip to 0.6 V, at the five corners and at tt and ff at -40 C.

## Common-mode loop margin at the low codes on slow transistors at -40 C
- Seen: on the schematic the common-mode loop read 38.1 degrees at ss, 1.9 V, -40 C at code 0 against 61.8 at code 8, 34.3 at sf, 1.9 V, -40 C and 44.5 at sf_cold, both at code 0 (cmcodes bench, all 16 codes). cmloop holds code 8, and the locked cold corners are at 1.7 V.
- Cause: the Miller capacitor returned to TOP while the loop senses the pads, so the PMOS switch's common-gate gain 1 + gm/gds sat in the loop gain, and the split-off pole fell as that gain rose. The switch goes deeper into saturation with less current and with a higher supply, whose body effect raises TOP: at ss, 1.9 V, -40 C it read gm/gds 4.9 at code 0 (VDS 0.179 V, VDSAT 0.163 V) against 3.0 at code 8, and the pads moved 6.2 and 4.2 times as much as TOP.
- Attempts, each swept by a scratch script (not kept) over tt, ss, sf, fs and ff at 1.7, 1.8 and 1.9 V, -40, 27 and 125 C, high and low resistors and capacitors, and codes 0, 4, 8, 12 and 15 (405 loops, schematic): (1) the 3.1 pF capacitor kept on TOP and the OTA tail halved, or the capacitor made 5.1 pF: worst 60.9 and 56.2 degrees, still falling at the low codes at 1.9 V, with the crossover down to 1.8 MHz at fs and 125 C; not taken. (2) The capacitor returned to TAIL alone, 1.6 pF: worst 70.8 degrees, but TAIL carried the capacitor through every transition and the extracted edges slowed by up to 36% (ff_hot rise 182.7 to 249.2 ps). (3) The same capacitor through 1.2 kohm to TAIL, taken.
- Fix: the Miller capacitor (1.6 pF, 28 by 28 um) returns to TAIL through a 1.2 kohm res_high_po. TAIL follows the pads' common mode through the low pad's NMOS switch in triode, so the PMOS switch's gain stays inside the Miller loop; the resistor puts a zero near 80 MHz and isolates TAIL during a transition. Worst over the same 405 loops 83.4 degrees (fs, 1.7 V, -40 C, low resistors, code 0), gain margin at least 12.1 dB. The slow NMOS switch at 1.7 V and -40 C, where TAIL follows the pads by 0.4, now sets the highest crossover, 27 MHz. At twice the resistor's length |T| stayed near 1 from 40 to 70 MHz (6.4 dB of gain margin). The edges are 2 to 14% slower than with the capacitor on TOP (ff_hot rise 182.7 to 207.5 ps) and the common-mode excursion at a transition about half (ff_hot 51.7 to 26.1 mV), from signoff sim of the edge bench with the core extracted.

## npc short of the poly contacts on the diffusion side
- Seen: the kit's KLayout deck with its front-end rules enabled found licon.15 (npc enclosure of a poly contact, 0.1 um) 228 times in hbridge, 166 in tail, 100 in clamp, 122 in bias and 325 in ptat. signoff's DRC did not report it.
- Cause: the drawing script started each npc box 0.01 um short of its poly bar on the side facing the diffusion, and the contacts sit 0.08 um inside the bar, which gave 0.09 um.
- Fix: that edge lies 0.02 um short of the bar, 0.10 to 0.18 um from the gate (npc.4 wants 0.09). The same deck then finds no licon.15 in any block; signoff's DRC, LVS and extraction pass, and the five extracted netlists are byte for byte as before.
