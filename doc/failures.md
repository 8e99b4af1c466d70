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

## Simulator traps
- A PULSE source has no pulse count in ngspice 45 (its eighth parameter is a phase), so clock bursts are written as PWL.
- max() takes no vector in a control block; vecmax() does.
- Two `signoff sim` runs of the same bench share one build folder, which each run empties first. Run one bench at a time.
