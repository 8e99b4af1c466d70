* ringed grounded-gate NMOS clamp
.subckt clamp PAD VSS
* 40 fingers of 5 um give the 200 um floor; L = 0.5 um keeps the 125 C leakage far below 2 uA
XM1 PAD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
.ends clamp
