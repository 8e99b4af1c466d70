* common-mode loop: resistive midpoint sense and five-transistor OTA on the top source
.subckt cmfb PADP PADN TAIL CMOUT PGATE VCMREF VBT EN VDD VSS

* midpoint sense
* 0.69 um wide, 52 um long: 25 kohm each, so the pair loads the 100 ohm termination by 0.2%
XRP PADP VMID VSS sky130_fd_pr__res_high_po w=0.69 l=52
XRN PADN VMID VSS sky130_fd_pr__res_high_po w=0.69 l=52

* ota
* the midpoint drives the diode side, so the output rises with the common mode and the top source backs off
* lvt pair, W L = 10 um2 for a small offset, and a tail above 0.2 V at ss_cold
XM1 NDIODE VMID NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 CMOUT VCMREF NTAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* lvt loads, L = 1 um for gain and matching
XM3 NDIODE NDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 CMOUT NDIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, half the resistor-biased diode in bias: 10 to 15 uA, whose gm over the Miller capacitor sets the crossover
XM5 NTAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* Miller capacitor from PGATE back to TAIL, on the gate side of the CMOUT to PGATE joint, so a break
* there leaves the Miller loop closed. TAIL sits below the low pad's NMOS switch, which runs in triode,
* and follows the pads' common mode (0.4 of it at 1.7 V and -40 C on slow NMOS, 0.85 at 1.9 V), so the
* PMOS switch's common-gate gain, which grows at the low codes and the high supply, stays inside the
* Miller loop and out of the loop gain.
XC1 PGATE CZ sky130_fd_pr__cap_mim_m3_1 w=28 l=28                                   $ about 1.6 pF: crossover 7 to 27 MHz over the codes and corners
* The series resistor puts a zero near 80 MHz, above every crossover, and keeps the capacitor from
* loading TAIL during a transition.
XRZ TAIL CZ VSS sky130_fd_pr__res_high_po w=1.41 l=4.2                                $ about 1.2 kohm; at 2.2 kohm |T| stays near 1 from 40 to 70 MHz

* driver disable
* The OTA tail is off through VBT, so this minimum PMOS alone holds the top source off.
XMOFF PGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
