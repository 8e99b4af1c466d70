* gate-to-VDD PMOS clamp, the companion of the grounded-gate NMOS clamp
* VSS is the p+ ring around the n-well; no device connects to it.
.subckt gdpmos PAD VDD VSS
* 40 fingers of 5 um match the NMOS clamp's 200 um; L = 0.5 um keeps the off leakage low at 125 C
XM1 PAD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=36 as=37.8 pd=214.4 ps=225.12
.ends gdpmos
