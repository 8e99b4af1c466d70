* common-mode loop: resistive midpoint sense and five-transistor OTA on the top source
.subckt cmfb PADP PADN TOP CMOUT PGATE VCMREF VBT EN VDD VSS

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
* tail, half the resistor-biased diode in bias: 10 to 15 uA, which keeps the loop crossover near 20 MHz at ss_cold
XM5 NTAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* Miller capacitor from the top node to the gate; bottom plate on the low-impedance top node
* It sits on the gate side of the CMOUT to PGATE joint, so a break there leaves the Miller loop closed.
* The pads move up to 3.9 times as much as TOP (the PMOS switch nears saturation at 1.7 V and -40 C),
* so the capacitor is sized for that gain.
XC1 PGATE TOP sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                   $ about 3.1 pF

* driver disable
* The OTA tail is off through VBT, so this minimum PMOS alone holds the top source off.
XMOFF PGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
