# CI time

The CI budget is 30 minutes of wall time on 8 cores and 180 minutes of CPU time (user and system) on the machine that runs it, so that a 2-core machine still finishes inside its 120 minutes. .ci/run prints both for `make test` and for each configuration. The README gives the last run's times; this note keeps how they came down and what each later change added.

## Run L

In run L (`.ci/run` under `time` on a clean clone of a8c1e55 with an empty HOME and the locked limits beside it, 8 cores, no other load, 2026-12-24) every configuration ended in SIGNOFF PASS except signoff/dentx_rx.toml, which ended in SIGNOFF OPEN on its two rows in signoff/pending and nothing else. `make test` took 22 min 25 s of wall time and 159.7 minutes of CPU time (user 156.7, system 3.0), and the whole of .ci/run 22 min 27 s and 159.8 CPU minutes: inside the CI budget of 30 minutes of wall time on 8 cores and 180 CPU minutes, with about 11% of the CPU budget to spare. Its times for each configuration:

| Configuration | Wall | CPU (user and system) |
|---|---|---|
| pytest | 21 s | |
| signoff/clamp.toml | 7.7 s | 11.6 s |
| signoff/dentx.toml | 15 min 35 s | 114.5 min |
| signoff/dentx_rx.toml | 5 min 43 s | 42.9 min |
| signoff/hbridge.toml | 7.7 s | 19.0 s |
| signoff/tail.toml | 28.1 s | 1.6 min |

In dentx the spec check took 839 s and its five planted faults 95 s of wall time, so no signoff item comes near 40 minutes. The time of its benches, read from the run folders' file times (one ngspice a run, so about its CPU time), was 25.4 min for the sequencer co-simulation, 17.5 for the one-code bench, 15.3 for eye, 9.7 for trim and under 8 for each of the rest; in dentx_rx 14.5 for the link, 8.1 for rxth and under 7 for each of the rest.

Run K (the same on 3dd384d, before this change) had taken 43 min 9 s and 269.6 CPU minutes. What brought it down, each checked against run K's figures at one or more corners before the CI run:

- The transmitter's decks run ngspice's KLU solver (5 to 23% less CPU time, the same figures at tt); the receiver's own benches, smaller, ran slower with it and keep the default.
- The trim, one-code and model benches keep one ngspice in pipe mode for each search (benches/trim.py, Session), so the kit's models are read once a sample instead of once a code, and the one-code bench runs both end temperatures in one more session; they start the operating point straight with gmin stepping (noopiter; in run K the plain Newton start had failed in each of their 472 decks before gmin stepping found the point), and load a static state with two clock cycles instead of four. Codes and figures were those of run K in every sample.
- The sequencer co-simulation holds each static state 50 ns instead of 80, the eye bench reads its 128 bits from 15 ns instead of 50, and the jitter bench's transient is 35 ns instead of 70.
- Wider step caps where the figures held: edge 50 ps (rise and fall moved by up to 2.1 ps, at ff_hot), start-up and enable 5 ns (start-up 5.1 ns and enable 2.2 ns sooner at ss_cold), ser2 30 ps and tail 100 ns (no change). The rxth sweep crosses the 50 mV beyond plus and minus 100 mV in 5 ns (thresholds moved by up to 0.27 mV).
- The cmfb fault is aimed at the reference loop bench's operating point instead of the edge bench (README, Results, planted faults).

Run M, the same on c171f1e after these records were written (comments and records only since a8c1e55), gave every figure of run L and the same verdicts, and took 23 min 42 s and 166.5 CPU minutes (make test 23 min 40 s and 166.5): the same work costs a few percent more or less from run to run, so the margin is 7 to 11% of the CPU budget.

Run L changed no verdict. Against run K the largest changes were the edge, start-up and enable times above, the common-mode excursion at a transition (0.8 mV, edge bench), the sequencer's VOS (1.3 mV lower, read 30 ns earlier after each flip), the receiver's thresholds (0.27 mV) and the failsafe time with the transmitter disabled (0.8 ns, from KLU); every trim, one-code, model, eye height and width, loop, short, IDDQ and pad-current figure was unchanged, and the rest moved by under 0.03%.

## Run O

Run O (clean clone of e7f95e4, the receiver's preamplifier) took 12 min 13 s and 82.2 CPU minutes for the whole of .ci/run, on a machine about twice as fast as run L's: signoff/dentx.toml, unchanged since run L, took 55.9 CPU minutes against 114.5. Scaled by that ratio the whole run would take about 168 CPU minutes on run L's machine, as the plan's review estimated (165 to 168). signoff/dentx_rx.toml took 24.4 CPU minutes, about 50 on run L's machine against 42.9, with the rxgain bench and the second planted fault added. The termination's low-resistor cold point runs in signoff/dentx_rx_term.toml, one bench at one corner in 2.9 CPU seconds, instead of a sixth corner in signoff/dentx_rx.toml, which would have run every row without a corner list there too (about 6 CPU minutes by the review's estimate).

## Run R

Run R (clean clone of 5294dd2, bias and ptat drawn and extracted in every whole-circuit bench, two small block configurations added) took 12 min 20 s and 82.5 CPU minutes for the whole of .ci/run. signoff/dentx.toml took 52.8 CPU minutes (55.3 in run Q on the same machine), signoff/dentx_rx.toml 26.8 (25.9), and signoff/bias.toml and signoff/ptat.toml 20 CPU seconds each. Scaled by run O's ratio to run L's machine (55.9 against 114.5 CPU minutes for the same work) the run would take about 169 CPU minutes there.

The extracted blocks make a whole-transmitter deck about 12% slower, which the spread of about 10% from run to run hides in run R. An edge deck at tt, run by hand side by side with the schematic of bias and ptat (34.7 s of analysis) and with their extraction (39.0 s), took the same 5,004 time points and 18,148 transient iterations; the extracted blocks add 144 circuit equations to 3,475, mostly from the core PMOS drawn as four fingers each, their dummies and XRTAIL's two halves. A working-tree run of signoff/dentx.toml made while other simulations shared the machine took 64.4 CPU minutes, so CPU time measured under load is no guide. cmfb and ilimit, drawn next, will add their own extractions; the scaled margin of about 6% is what is left for them.

## Run U

Run U (clean clone of d767eca, ptat's start-up sensing the core's current and the restart bench in its own configuration) took 13 min 9 s and 86.8 CPU minutes for the whole of .ci/run. signoff/dentx.toml took 57.4 CPU minutes (52.8 in run R), signoff/dentx_rx.toml 24.3 (26.8), and the new signoff/dentx_restart.toml 2.6, one trim search and one 8.1 us transient at each of its seven corners. Scaled by run O's ratio to run L's machine the run would take about 178 CPU minutes there, inside the 180 by about 1%. The start-up adds two devices and one net to the roughly 3,500 circuit equations of a whole-transmitter deck, so most of the 4.6 CPU minutes that signoff/dentx.toml gained over run R is likely the spread from run to run on this host, which this run did not measure apart.

Run V (clean clone of 7b87a7b, the restart bench's helper rewritten with the same deck text, and documents) gave every figure of run U in every configuration and took 12 min 28 s and 82.0 CPU minutes for the whole of .ci/run (signoff/dentx.toml 50.9 CPU minutes, signoff/dentx_restart.toml 2.7), about 168 scaled to run L's machine.

## Run W

Run W (clean clone of 43be180, the common-mode loop's Miller capacitor on TAIL and signoff/dentx_cmcodes.toml added) took 13 min 10 s and 87.2 CPU minutes for the whole of .ci/run. signoff/dentx.toml took 54.7 CPU minutes (57.4 in run U, 50.9 in run V), signoff/dentx_rx.toml 26.0 (24.3 in run U), and signoff/dentx_cmcodes.toml 1.7, the common-mode loop at the 16 codes in one ngspice at each of its eight corners. Scaled by run O's ratio to run L's machine the run would take about 179 CPU minutes there, inside the 180 by under 1%. The new configuration adds about 3.5 scaled minutes; runs U and V, the same work, scaled to 178 and 168, so this host's spread from run to run is larger than the addition. Before the configuration went in, its deck was changed to KLU with the operating point started straight from gmin stepping, which at tt gave the same figures in 9.4 s of CPU time instead of 17.2.

Run X (clean clone of f073f08, records and plots only since 43be180) gave every figure of run W and took 13 min 55 s and 92.2 CPU minutes (signoff/dentx.toml 59.4), about 189 scaled to run L's machine. On the machine that ran it the run is inside the budget of 180 CPU minutes by about half; scaled, runs U to X span 168 to 189 for nearly the same work, so the scaled margin that run R left is gone.

Run Y (clean clone of 50df62d, npc extended over the poly contacts, which leaves every extracted netlist as it was) gave run W's figures where compared (edges, eye, start-up, enable, both loops, the 16 codes, excursion) and took 11 min 22 s and 74.1 CPU minutes for the whole of .ci/run (signoff/dentx.toml 47.9, signoff/dentx_rx.toml 20.6), about 152 scaled to run L's machine. Runs W, X and Y did nearly the same work in 87.2, 92.2 and 74.1 CPU minutes, so one run on this host does not tell the margin to within about a quarter. Run Z (clean clone of 8a89894, a constant named in the drawing script with the same shapes drawn) wrote the same values as run Y in signoff/dentx.toml, dentx_rx.toml, dentx_cmcodes.toml and dentx_restart.toml and took 12 min 35 s and 82.6 CPU minutes (signoff/dentx.toml 51.4), about 169 scaled.
