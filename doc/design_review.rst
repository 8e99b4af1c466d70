Design review of the transmitter plan
=====================================

The plan was reviewed against the specification by reading and hand calculation
before any circuit was drawn. Finding 7 was confirmed with a one-device DC check
of the kit's PMOS models. A second reading of the plan added cases R1 to R3.
Each row gives the failing case, its severity, the fix now in the design and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bare voltage injection at PGATE sees the OTA output (about 250 kohm)
       driving the top-source gate and the Miller capacitor, so the loop gain
       reads tens of dB high at the true crossover and the phase margin means
       nothing.
     - blocks both loop-margin rows
     - Tian's method: a voltage and a current injection at the same break, in
       two AC runs, for both loops.
     - cmloop and biasloop benches; tests/test_loop.py runs a two-pole network
       with a known margin through the same code
   * - 2
     - .ac and .noise start from an operating point in which the serialiser
       latches can rest mid-rail, so every switch is off and the loop has
       almost no gain.
     - blocks the loop rows and the jitter estimate
     - .nodeset on the serialiser storage nodes to a static one; each loop
       bench prints the operating point's VOD.
     - rows cmloop_op_vod and biasloop_op_vod (at least 300 mV at every corner)
   * - 3
     - Lanes launched on the rising CLK edge reach the serialiser flip-flops
       inside their setup and hold window, so PRBS7 turns into another pattern.
     - blocks eye and function
     - Lanes change on the falling CLK edge; benches launch them 0.2 ns after it.
     - eye bench (bit_errors at every corner); ser2 bench with the lane edge
       moved 0.5 ns either way (row ser2_errors)
   * - 4
     - One D and DB pair on both switches of a side leaves all four switches
       off for about 60 ps at a mid-rail crossing, a common-mode glitch of
       about 110 mV at every transition.
     - costs edge and eye margin
     - Four gate drives: the PMOS pair crosses low and the NMOS pair crosses
       high, so one switch of each kind conducts through every transition.
     - edge bench prints glitch_mv; predrv bench prints the crossing levels
   * - 5
     - Code 15 at ff_hot puts 5.6 mA in the tail; the cascode leaves
       saturation and a model built from segment currents misses it.
     - blocks the model row
     - Tail and cascode sized for 0.2 V of overdrive at 5.6 mA and 125 C; the
       model will read segment currents at the operating tail voltage.
     - tail bench (current against code at 0.6 V and 0.5 V, compression_pct)
   * - 6
     - In the bias loop a bare Miller capacitor puts a right-half-plane zero
       next to the crossover and leaves about 43 degrees at ss_cold.
     - fails bias_loop_pm
     - A res_high_po nulling resistor in series with the Miller capacitor.
     - biasloop bench at every corner
   * - 7
     - A standard PMOS at L = 0.5 um needs 1.11 V of gate drive at ss_cold,
       beyond the bias OTA's reach, so the reference collapses.
     - blocks vod_trim and vos rows at ss_cold
     - Every PMOS that carries an analog current is pfet_01v8_lvt; both OTA
       output ranges are budgeted.
     - bias bench prints iref_ua and ota_margin_v at every corner
   * - 8
     - With the bridge running, a pad forced to 1.9 V passes the whole tail,
       so switch leakage cannot be read through the pads.
     - minor, but the tester procedure would be wrong
     - switch_ua is read on the H-bridge alone with its switches off and its
       top and tail nodes held at their operating voltages.
     - leak bench
   * - R1
     - The routed sequencer's negative-edge flip-flops, clock tree and output
       buffers at ss_100C_1v60 can bring the lanes 1.2 to 1.5 ns after the
       falling CLK edge, at or after the capturing edge, while every bench
       launches them at 0.2 ns. Static one and zero still work, PRBS7 does not.
     - blocks function with the real sequencer
     - The ser2 bench measures the latest lane delay that still gives no error
       (1.2 ns at every corner). The sequencer settles its lanes within 1.0 ns
       of the falling edge, which its flow constrains at both lane outputs
       with clock latency counted (0.955 ns at ss_100C_1v60 with the 5%
       derate), and the whole-circuit bench under the sequencer launches the
       lanes 1.0 ns after the falling edge.
     - rows ser2_lane_delay, flow_slack_slow and sequencer_function
   * - R2
     - Rows that the specification holds on extracted transistors (VOD, VOS,
       edges, clamp leakage) are judged only on the schematic, so routing
       capacitance of the wide switches and clamps (about 50 ps of edge) is
       never seen, and DRC and LVS of the core gate nothing.
     - hides layout effects
     - hbridge, tail and both clamps are drawn; signoff/dentx.toml gives each
       its layout with capacitance extraction, so trim, edge, eye, startup,
       leak and both loop benches simulate them extracted inside dentx_tx.
       At sf_cold the extracted core moved the edges from 160.7 to 174.2 ps;
       over the five corners they read 169.5 to 182.7 ps.
     - every row of signoff/dentx.toml on the extracted core at five corners;
       DRC, LVS and the block rows in signoff/hbridge.toml, signoff/tail.toml
       and signoff/clamp.toml
   * - R3
     - The VOS rows run once a corner at code 8 without mismatch, although
       most of the VOS budget is random offset, and VOS is never read at the
       trimmed code.
     - could ship parts outside the VOS window
     - The trim bench reports VOS in both states at the found code for each
       mismatch sample.
     - rows vos_trim_one and vos_trim_zero (8 samples at every corner)
   * - 9
     - At sf_cold (slow NMOS, fast PMOS, 1.7 V, -40 C, high resistors) the
       common-mode loop read 50.4 degrees at 30 MHz on the schematic. The
       Miller capacitor returns to TOP while the loop senses the pads, and the
       PMOS switch between them, with its gate at VSS, is a common-gate stage
       of gain 1 + gm/gds. At 1.7 V and -40 C the switch sits at the edge of
       saturation (VDS 0.17 V against a VDSAT of 0.18 V at sf_cold), so the
       gain from TOP to the pads is 3.9 at sf_cold against 2.9 at ss_cold, and
       the loop crossover rises with it.
     - fails cm_loop_pm at a corner the specification allows
     - The Miller capacitor grows from 2.1 to 3.1 pF (39 by 39 um), sized for
       the largest switch gain. On the schematic the margin went from 50.4 to
       64.8 degrees at sf_cold and rose at every other corner (tt 81.2 to
       84.2, ss_cold 68.2 to 75.9, ss_hot 84.7 to 86.4, ff_hot 82.2 to 84.9).
       Returning the capacitor to the pads instead was tried and dropped (see
       the design failures). With the core drawn and extracted the margin was
       64.1 degrees at sf_cold.
     - cm_loop_pm at sf_cold, now a locked corner, and at every other corner;
       cmloop at the crossings and with 8 mismatch samples at tt and ss_cold
       (doc/crossings.md)

Review of the sequencer
-----------------------

The first sequencer (RTL, self-checking bench, reset test and flow) was read by
a reviewer with no part in it, who worked from the specification, the plan and
the files, timed the routed design in OpenSTA at six Liberty corners and ran
Icarus on copies with faults planted. S1 to S3 were found on the first RTL,
whose lanes came from asynchronous-reset flip-flops fed from rising-edge
registers through the mode multiplexer. The fixes below are in the RTL now.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The PRBS state and the synchronised mode reached the negative-edge lane
       flip-flops through the multiplexer in half a cycle: -0.896 ns of slack
       at ss_100C_1v60. At ss_n40C_1v76, inside the supply and temperature
       range, the lane inputs moved 0.99 to 1.48 ns after the rising edge,
       across the lane flip-flops' capture window (1.006 to 1.439 ns), so the
       capture could move by a clock between parts. Zero-delay simulation
       cannot show it.
     - blocks flow_slack_slow, PRBS7 bit errors on silicon
     - The selected pair is registered on the rising edge, and the lane
       flip-flops copy that register with no logic in the half cycle.
     - rows flow_slack_slow and flow_slack_fast
   * - S2
     - Mission data from the chip's rising-edge flip-flops (1.0 ns input delay)
       was caught on the falling edge through two gates: -0.63 ns at the slow
       corner and +0.011 ns at the fast one.
     - blocks flow_slack_slow and the mission link
     - The same pair register gives mission data a whole cycle.
     - rows flow_slack_slow and flow_slack_fast
   * - S3
     - Lanes from asynchronous-reset flip-flops reached the ports 1.082 ns
       after the falling edge at ss_100C_1v60 with the derate. No
       asynchronous-reset flip-flop of the library gets under 1.0 ns there.
     - blocks flow_slack_slow as constrained
     - The lane flip-flops have no reset (0.955 ns now), and the stock clock
       tree is skipped for the block's few clock pins. Reset reaches the lanes
       at the first falling edge after it is asserted, so a tester holds reset
       for at least one clock cycle with the clock running. The reviewer's
       alternative of a 1.1 ns budget was not taken, so that the lanes keep
       0.2 ns for the wire against the serialiser's 1.2 ns.
     - rows flow_slack_slow and logic_reset (reset test counts unknown lanes
       from the first falling edge under reset)
   * - S4
     - A change of both mode bits from the tester (static one 01 to static
       zero 10, a step of the tester procedure), with one bit 20 ps before a
       rising edge and the other 20 ps after it, left mission (00) in the
       synchroniser for one cycle, and the lanes carried the chip's data for a
       clock.
     - minor
     - A new mode takes effect only when two successive synchroniser samples
       agree, at one more clock of latency.
     - sequencer bench, skewed mode change in both directions (a copy without
       the agreement check fails it)

Review of the modes and the receiver
------------------------------------

The plan's driver-disable mode, short-circuit limit, receiver and CI budget were
read by one reviewer by reading and hand calculation. Findings 10 and 14 fall on
the transmitter and its CI. Findings 11 to 13 concern the receiver and are
covered by the receiver's benches in signoff/dentx_rx.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With EN low and a pad forced to 0 V, PGATE at VDD does not turn the lvt
       top source fully off. It holds TOP near VDD, so the whole supply stands
       across the off PMOS switch, whose leakage grows with its drain voltage.
       A bench that forces TOP would hide it.
     - IOZ margin at ff_hot about 30%
     - The ioz bench leaves TOP and TAIL free and forces both pads to 0 V and
       to VDD. It reads 7.14 uA a pad at ff_hot with TOP at 1.76 V (signoff sim
       of the ioz bench, 2026-12-23), within 10 uA, so the series standard-Vt
       PMOS was not added.
     - rows ioz_padp_low, ioz_padn_low, ioz_padp_high and ioz_padn_high at
       every corner
   * - 14
     - 30 minutes of wall time on 8 cores can be 240 minutes of CPU time, which
       takes at least 120 minutes on a 2-core machine, where CI stops.
     - no landing could pass on a smaller machine
     - The budget is CPU time: at most 180 minutes in all and no signoff item
       over 40 minutes, besides 30 minutes of wall time on 8 cores. .ci/run
       prints both, and the README records them with the run.
     - the CI run's recorded wall and CPU time: 17 min 34 s and 102.3 CPU
       minutes in run E (clean clone, empty HOME, 8 cores), longest signoff
       item 648 s; with the receiver and the one-code bench, 22 min 25 s and
       159.7 CPU minutes for `make test` in run L, longest signoff item 839 s
   * - 11
     - Two 50 ohm halves at plus and minus 15% give 85 ohm at low resistors,
       and the poly's spread over corners and crossings (0.82 to 1.21) is wider
       than the 90 to 132 ohm window allows.
     - the termination row fails
     - Two halves of six res_high_po segments each. At 5.73 by 4.28 um
       (105 ohm nominal) the rxterm bench read 94.6 ohm at ff_hot and
       125.0 ohm at ss_hot in run L, and 87.7 ohm at the low-resistor cold
       crossing, the miss the review expected. Segments of 5.73 by 4.52 um
       centre the window (109.5 ohm nominal): 98.7 ohm at ff_hot, 130.5 ohm
       at ss_hot and 91.4 ohm at the low-resistor cold point in run O, the
       same at 0.3, 0.9 and 1.5 V, so no trim bit is needed (1.6% and 1.1%
       to spare).
     - rows rx_term_0p3, rx_term_0p9 and rx_term_1p5 at every corner;
       rows rx_term_lowr_0p3, rx_term_lowr_0p9 and rx_term_lowr_1p5 in
       signoff/dentx_rx_term.toml (finding 23)
   * - 12
     - A built-in failsafe offset and the hysteresis both sit behind the
       summing stage, whose gain halves between 0.9 V and the common-mode
       ends, so an idle input at 1.5 V reads low or a 100 mV input never
       reads low.
     - failsafe and 100 mV reception fail at the common-mode ends
     - No built-in offset. An idle detector with a window of VREF/72 times a
       resistor ratio (about 50 mV at the pads) forces RXOUT high. The
       comparator's hysteresis is a ratio of currents, so its input-referred
       size follows I/gm and not the decision devices' matching. Made by an
       extra decision diode switched by the output, it read 15.1 to 22.5 mV
       over the five corners, the three common modes and 8 mismatch samples
       in run L. Since the preamplifier (finding 19) it is a share of the
       tail current switched onto the winning load and reads 13.4 to
       20.8 mV in run O.
     - rows rx_rise, rx_fall and rx_hyst at 0.3, 0.9 and 1.5 V with 8
       samples; rows failsafe_open, failsafe_short and failsafe_tx_disabled;
       rx_prbs_0p3 and rx_prbs_1p5 (PRBS7 at 100 mV, no bit error)
   * - 13
     - The duty-cycle budget at 100 mV left out the random offset and the
       RC shape of the link's edges.
     - the 100 mV distortion row fails on mismatch samples
     - No built-in offset, so the offset left is random. Its own bench, rxdcd
       (400 MHz squares of 100 mV at 0.3 and 1.5 V, 8 samples at every
       corner), showed the review's case still open: the decision devices'
       threshold mismatch reaches the pads almost one to one, and the
       thresholds' sigma was 6 to 8 mV against 2 to 3 mV from the input
       pairs alone. Three recorded attempts (the design failures) brought the
       worst sample from 634.8 to 221.4 ps; in run G 9 of 80 samples exceed
       150 ps (worst 198.3 ps at 0.3 V, sf_cold, and 221.4 ps at 1.5 V,
       ss_cold). Without mismatch the row holds at every corner (38.8 ps at
       most). The two mismatch rows stood in signoff/pending until the
       preamplifier (findings 19 and 20) met them: 54.9 ps at most in
       run O, with signoff/pending holding no receiver row.
     - rows rx_dcd_100_0p3_mismatch and rx_dcd_100_1p5_mismatch (rxdcd
       bench, 8 samples at every corner); rows rx_dcd_100_* without mismatch

Waveforms read at the smallest margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver's waveforms were plotted from the run folders of a
`signoff run signoff/dentx_rx.toml` and a copy of the rxth deck that also
writes the inner nodes. They show the comparator before the preamplifier, whose
decision stage took the pads' signal directly; the run that made them was not
recorded, and the readings of the present circuit are in the next section.

- rxth at a 1.5 V common mode and ss_cold (1.7 V): the PMOS pair's tail sits
  at VDD, so that pair is off and the NMOS pair alone drives the decision
  stage, with its tail at 0.77 to 0.80 V. The decision nodes cross smoothly over
  about 40 ns of the 1 mV/ns ramp, with no latching step, and dout switches
  at +10.0 mV and -14.4 mV. The idle detector raises FS at -28.8 mV, about
  20 ns after the ramp entered the window, and releases it at +46.8 mV, so
  RXOUT rises at -28.9 mV and falls at -47.4 mV, when the idle detector lets
  go on the way down. RXOUT is high through the whole window, as intended.
- The link's RXOUT at ss_hot: VID at the receiver's pins swings about plus
  and minus 440 mV (the termination is 125 ohm there), with common-mode steps
  of up to 60 mV at the transitions. RXOUT swings rail to rail with clean
  edges and a short overshoot of about 80 mV above VDD on rising edges, from
  the output stage's gate-drain coupling. Its shortest pulse was 1203 ps.


Review of the one-code trim
---------------------------

The plan for one trim code over temperature was read by one reviewer by
reading and hand calculation against the kit's resistor and pnp models, and
the drift it starts from was measured by a review run of the trim bench at six
temperature corners. The design took another correction than the plan's
sketch in one respect: its core is an OTA loop rather than a self-biased pair,
because the self-biased pair had no headroom at 1.7 V and -40 C (design
failures).

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A correction core that never starts lowers the code-8 swing by its
       share, which the per-corner search hides at tt but which needs more
       than code 15 at ss and sf. Every static bench starts from an operating
       point, so an edge-triggered start-up never acts, and a pnp ratio
       written with the kit's mult parameter scales only the mismatch.
     - trim rows at ss and sf fail; the one-code rows fail
     - The ratio is eight separate pnp_05v5 instances against one. The
       start-up acts in DC: a weak pull-up holds its node high until a copy of
       the core's current sinks more than it, and a device on that node pulls
       the core's PMOS gates down while it is high. The bias bench prints the
       correction current and its ratio from 27 to 125 C, and the start-up,
       enable and loop benches print it at their end. The planted fault (the
       pnp ratio reversed) leaves the OTA no balance point and reads outside
       the current window at four of the five corners (run U).
     - rows ptat_current at every corner, ptat_ratio at tt, ptat_startup,
       ptat_enable and ptatloop_op at every corner; the specification's trim
       rows at every corner; fault ptat_pnp_ratio_reversed
   * - 16
     - Code 8 centred on 400 mV at tt moves the high-resistor worst sample to
       code 14 with half a step left, because the 76 to 121 unit range is
       centred near 96 units.
     - trim rows at sf_cold and ss_hot can run out of code
     - The string that sets the reference current grew from 28.8 to 35.2
       kohm, so with the correction code 8 gives 414 mV at tt and 27 C
       (3.6% high). The codes that CI finds are written in rows.
     - rows trim_code_range (every corner, 8 samples) and onecode_code
       (four processes, 8 samples), both 1 to 14; the codes table in the
       README
   * - 17
     - A one-code bench written as four temperature and supply points, each
       repeating the 27 C search, costs 75 to 93 CPU minutes.
     - the CPU budget fails
     - One command bench a sample: one search at 27 C and 1.8 V, then one
       transient at -40 C and one at 125 C, each reading the static one and
       zero at 1.7 V, ramping the supply and reading both at 1.9 V. All its
       decks start from the static-one operating point. The trim, model,
       edge, eye and sequencer benches were also made to start from the
       operating point instead of a 300 ns start-up, to give back CPU time.
     - the CI run's recorded wall and CPU time (README)
   * - 18
     - Mismatch is a threshold shift, so a sample's current error scales with
       gm/ID and changes with temperature; the 27 C trim removes only the
       27 C part.
     - the one-code window closes only on the CI samples
     - The correction's own OTA pair and mirror are 32 um2 devices. The
       search at 27 C aims at 403 mV, because at a fixed code the swing falls
       by about 0.8% at both ends of the range at every process (nominal
       transistors). The larger reference diode of the plan's remedy was not
       needed for the rows; the drift row reports what is left.
     - rows onecode_vod (8 samples at tt, ss_cold, ff_hot and sf_cold) and
       the stretch row onecode_drift

In run J (the CI run on a clean clone of 318a93e, 2026-12-24) every one of
these rows was met. The correction current read 4.91 to 9.89 uA over the five
corners at the bias, start-up and enable benches, its ratio from 27 to 125 C
1.227 at tt, and its loop 78.7 to 83.6 degrees with no compensation capacitor.
The trim codes were 1 to 13 at the corners and 1 to 13 at 27 C on the four
processes. Read at -40 and 125 C, 1.7 and 1.9 V, the 32 samples kept 392.4 to
409.1 mV at the code found at 27 C, and the largest change from the 27 C
value was -1.84% (ss, sample 2). Before the start-up was strengthened (design
failures), one ss sample failed the one-code bench's settling check at 125 C,
because its start-up had not let go at 1.9 V.

Finding 17 was not closed in run J: the one-code bench took 33 CPU minutes,
about twice the plan's 15, and the whole of `make test` took 43 min 19 s of
wall time and 269.5 CPU minutes against 30 minutes and 180 CPU minutes. In
run L (clean clone of a8c1e55, 2026-12-24) the trim, one-code and model
benches keep one ngspice session a search, so the kit's models are read once a
sample, the transmitter's decks use the KLU solver, and several benches run
shorter or with wider step caps (the CI time note, run L). The one-code bench took about
17.5 CPU minutes by its run folders' file times, and `make test` 22 min 25 s
and 159.7 CPU minutes, inside the budget, with every one-code, trim and model
figure as in run J.


Review of the receiver's preamplifier and the rest of the transmitter drawn
---------------------------------------------------------------------------

These are the plan review's findings on the receiver's preamplifier, its
centred termination and the drawing of the rest of the transmitter. Findings
19, 20 and 23 fall on the receiver's sign-off and are covered below by run O (the CI run on a clean clone of e7f95e4, README,
Use). Findings 21 and 22 fall on the drawing of bias, ptat, cmfb and
ilimit. Their part for bias and ptat is covered below by run R (the CI run on
a clean clone of 5294dd2, README, Use); cmfb's fault moves into the drawing
script when cmfb is drawn. The last row answers why the loop margins fell when
the temperature correction came in.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 26 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A resistor-loaded preamplifier's gain is gm/ID times the drop, so it
       falls 1.33 times from 27 to 125 C and doubles at 0.9 V where both
       pairs conduct. A hysteresis made in a separate decision stage and
       sized where the gain is lowest then reads 5.7 to 9.4 mV at tt and
       0.9 V.
     - rx_hyst_nominal and rx_hyst_0p9 fail at tt and ff_hot
     - The hysteresis is a share of the tail current (half a reference
       current, 0.05 of the tail) that the output steers onto the winning
       load, so its input-referred size is that share over the conducting
       pair's gm/ID at every common mode. A current switch hands the PMOS
       tail's current to the NMOS pair above 0.7 of VREF, so the loads carry
       about the same current at 0.3, 0.9 and 1.5 V. In run O the gain's
       highest over lowest is 1.09 to 1.64 over the corners, and the
       hysteresis 13.4 to 20.8 mV over the corners, common modes and
       samples (14.2 to 17.1 mV without mismatch at 0.9 V).
     - rows rx_hyst_0p3, rx_hyst_0p9 and rx_hyst_1p5 (8 samples at every
       corner), rx_hyst_nominal; the stretch row rx_preamp_gain_spread
   * - 20
     - The plan's 2 kohm and 160 mV drop need gm/ID of 25 /V, the
       weak-inversion ceiling at 27 C; at 125 C the pairs give a gain of
       about 3, and the decision stage's offset divided by 3 is over its
       budget.
     - the gain gate and the 100 mV distortion rows fail at ss_hot and
       ff_hot
     - Ten reference currents in the preamplifier's tail (417 uA at tt),
       pairs of 240/0.5 um (PMOS) and 140/0.35 um (NMOS) near weak
       inversion, loads of about 3.5 kohm with bleeds that take a fixed part
       of the current out of each, so the outputs sit near 0.35 V while the
       loads keep their full resistance. A decision pair of 40/0.35 um near
       weak inversion divides the later stages' offsets. In run O the gain
       is 4.84 at 0.3 V and ff_hot, the lowest of every corner and common
       mode, and the worst 100 mV distortion with mismatch 54.9 ps (0.3 V,
       ss_hot) and 51.4 ps (1.5 V, ff_hot); the delay is 1185.2 ps at most
       (ss_hot), under 1500 ps.
     - rows rx_preamp_gain_0p3, rx_preamp_gain_0p9 and rx_preamp_gain_1p5
       (rxgain bench, every corner); rx_dcd_100_0p3_mismatch and
       rx_dcd_100_1p5_mismatch; rx_delay
   * - 21
     - Three planted faults patch the SPICE of cells that the drawing step
       gives layout keys (cmfb inputs swapped, the bias OTA's tail switch on
       EN, the pnp ratio reversed). Once drawn, every bench simulates the
       unpatched extraction, so the named rows pass.
     - the faults check of signoff/dentx.toml fails
     - The tail switch and the pnp ratio are planted again as slips in
       layout/core.py with build = "make layout": XMTCUT's gate drawn on the
       EN track, and the array's eight outer emitters joined to e_one with the
       centre unit alone under XRPTAT. Each also fails its block's LVS. In
       run R the first reads 43.2 uA of IDDQ at tt against 1 uA, the second a
       correction current of 0.0000 to 3.49 uA against 4 to 12 uA at every
       corner. cmfb is still simulated from SPICE, so its patch is caught as
       before.
     - the faults check of signoff/dentx.toml, 5 of 5 caught in run R
   * - 22
     - Benches read currents inside bias, ptat and ilimit by hierarchical
       device names, which an extraction renumbers; moving ptat out of bias
       also takes its 17% from every deck that instantiates bias alone.
     - model_vod, the bias and correction rows, start-up, enable and every
       short row fail at every corner
     - ptat is a leaf beside bias in dentx_tx_open and in the bias, tail,
       model and ptatloop benches, with its loop pins on the cell. The
       reference current is read where the string returns (its own pin
       VSSREF), the correction current and the limit's follower current
       through the port pairs PTATOUT and VBN, LIMITVDD and VDD of
       dentx_tx_open, each with a 0 V source, and the bias OTA's output
       margins on two sense copies whose terminals follow the OTA's nodes.
       Before the layout keys every figure agreed within 0.1% with a run of
       the same instance order except the idle follower current at 125 C
       (0.42% at ff_hot), where the drain terminal adds the junction's 47 pA
       (commit fc49bcf). With bias and ptat extracted in run R the
       correction current reads 4.91 to 9.90 uA, the model meets the
       transistors within 0.159 mV, start-up and enable take at most 293.4
       and 541.0 ns, and a pad shorted to VSS draws at most 19.19 mA.
     - rows model_vod, bias_vcmref, bias_iref, bias_ota_margin,
       ptat_current, ptat_startup, ptat_enable, startup, enable_time and the
       short rows, with bias and ptat extracted (run R)
   * - 23
     - A sixth corner in signoff/dentx_rx.toml for the termination's
       low-resistor cold point runs every row without a corner list there
       too, about 6 CPU minutes more, with CI near its CPU budget.
     - the CPU budget fails
     - signoff/dentx_rx_term.toml runs the rxterm bench alone at
       ss_cold_lowr (ss, 1.7 V, -40 C, low resistors and capacitors).
     - rows rx_term_lowr_0p3, rx_term_lowr_0p9 and rx_term_lowr_1p5; the
       CI run's recorded time: 12 min 13 s and 82.2 CPU minutes in run O,
       about 168 CPU minutes scaled to run L's machine, and 2.9 CPU seconds
       for the small configuration
   * - \-
     - The reference loop's worst margin fell from 77.2 degrees (run E) to
       71.0 (run N, ff_hot) and the common-mode loop's at sf_cold from 64.2
       to 59.3 when the temperature correction came in.
     - margins still above 55 degrees, cause not analysed
     - Loop benches on the schematic of run N (`signoff sim`, one corner each)
       with the correction and the longer string (28.8 to 35.2 kohm) taken one
       at a time. Both together read 71.0 and 59.3 degrees, and with neither
       the benches give back run E's 77.2 and 64.2. The reference loop's drop
       is the longer string's alone (70.8 degrees without the correction, 77.3
       with the correction and the short string). Its unity-gain frequency
       (16.3 MHz) and DC gain (47.9 dB) hold and its gain margin falls 0.8 dB,
       because the reference PMOS carries 18% less current (37.4 against 45.8
       uA at ff_hot) with 11% less gm. Its 1/gm (5.45 kohm) nears the nominal
       7.6 kohm of the nulling resistor, so the left-half-plane zero moves up,
       and the second pole at top, gm over top's capacitance, moves down. The
       common-mode loop's margin follows the tail current at sf_cold: 49.0
       degrees with the longer string alone (code 8 VOD 315 mV, crossover 25.4
       MHz) and 71.8 with the correction alone (433 mV, 16.7 MHz). Together
       they leave the tail current at -40 C 5.4% below run E's (364 against
       385 mV), since the correction current falls from 6.9 uA at tt to 4.9 uA
       at -40 C, and the crossover rises from 20.4 to 22.1 MHz. Drawn, in run
       R, the reference loop reads 68.3 degrees at ff_hot (2.7 less): 1.6
       degrees come from the devices as drawn (four 6 um fingers and the drawn
       junction areas, on the schematic) and 1.1 from the wiring. Added by
       hand to the schematic one at a time, 25 fF on top and 30 fF on BGATE
       cost 1.0 and 0.6 degrees, and the 62.5 fF that the extraction puts
       across the Miller capacitor gives 1.2 back. The common-mode loop reads
       59.4 degrees at sf_cold (0.2 more): the drawn bias moves the tail
       current by under 0.1%.
     - rows bias_loop_pm and cm_loop_pm with bias and ptat extracted (run R)
   * - \-
     - After a short disable at -40 C, e_one stays charged, so the start-up
       sensing it never acted.
     - swing 13% low until power cycles
     - The start-up senses a copy of the core current.
     - restart rows, seven corners
   * - \-
     - Miller capacitor on TOP put the PMOS switch's gain in the loop gain:
       34.3 degrees at sf, 1.9 V, -40 C, code 0.
     - fails cm_loop_pm at low codes
     - Returned to TAIL through 1.2 kohm.
     - cmcodes rows, 16 codes, eight corners

Layout pictures of bias and ptat
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

doc/layout_bias.png (`make plots` on 5294dd2) and doc/layout_ptat.png (redrawn
with the start-up's current copy) were read for the matching that the plan
asks of each block. At 800 pixels the
finger order of a row cannot be read from the picture itself, so it was read
from the drawing script's tables and checked against the drain columns that
the picture shows.

- bias: the 27 by 27 um Miller capacitor is at the left with XRNULL standing
  beside it, its top plate stacked to XRNULL's upper head and its bottom plate
  taken to BGATE. The reference PMOS and its two copies are one diffusion of
  fourteen fingers at the top of the n-well, a dummy at each end and the
  drain columns in the order VBN, top, VBC, VBC, top, VBN, so the three
  centroids meet at the row's centre. The OTA pair is one diffusion with the
  order XMINFB, XMINREF, XMINREF, XMINFB, with the mirror in the n-well just
  above it. The seven resistors at the right edge stand at one pitch with the
  same heads: a dummy, XRCAS, the four string quarters and a dummy, both
  dummies shorted to VSS, and XRTAIL's two halves to their left.
- ptat: XRPTAT runs the full height of the left edge. The nine pnp units form
  a 3 by 3 array in the lower left, the centre unit's emitter stacked to met3
  and the eight outer emitters joined by a met2 ring that goes to XRPTAT's
  lower head. The core PMOS are two rows of eight 2 um fingers above the
  array, dummies at both ends, in the orders out, eight, one (lower) and one,
  eight, out (upper), with one LOOPB bar between the rows. The OTA pair is the
  top row in the order XMINEIGHT, XMINONE, XMINONE, XMINEIGHT, its mirror in
  the n-well below it. The start-up's copy of the core current, two 1 um
  fingers, is at the left end of the n-well's upper row, and the rest of the
  start-up and the switches sit right of the array.

Waveforms read at the smallest margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The waveforms were read from the rxdcd run folders of a
`signoff run signoff/dentx_rx.toml` on the cells of run O before its commit,
whose 625 figures run O repeated exactly, and the preamplifier's outputs from a
copy of the same deck without mismatch at ss_hot that also writes pre_p, pre_m
and the later stages' nodes.

- The rxdcd worst sample (ss_hot, sample 6, 0.3 V): VID at the pads swings
  plus and minus 108 mV (the termination is 130.5 ohm at ss_hot) with the
  shaped 170 ps edges. RXOUT swings from -0.02 to 1.79 V with clean edges and
  answers a rising VID 1021 ps after its zero crossing and a falling VID
  1072 ps after, so its high pulses are 1301 ps and its low pulses 1199 ps
  against 1250 ps. The same sample's thresholds at 0.3 V are +4.9 and
  -15.5 mV (rxth), centred 5.3 mV below zero where sample 1's centre is
  1.0 mV below: the falling edge must travel further past zero before it
  trips, and at the pads' slope of about 0.2 mV a picosecond that is the
  distortion.
- The preamplifier's outputs at ss_hot without mismatch: at 0.3 V pre_p and
  pre_m each swing from 0.13 to 0.60 V, -0.47 to +0.44 V differential around
  a common mode of 0.35 to 0.38 V, with 20 to 80% edges of about 620 ps; they
  cross 400 ps after the pads' VID. At 1.5 V, where the NMOS pair alone
  conducts through the fold, they swing from 0.09 to 0.58 V (-0.50 to
  +0.45 V differential) with edges of about 580 ps and cross 540 ps after
  the pads. Each half period of the square is one bit, and the outputs
  still reach about four times the pads' swing before the next edge at both
  common modes, so the decision stage is never left near its threshold; the
  slow edges are what turn an offset into distortion.
