* receiver bias: VREF across a res_high_po through an lvt PMOS, copied to the comparator and the idle detector
.subckt rxbias VREF BOUT BGATE BN EN VDD VSS

* OTA TAIL BIAS
* A plain resistor sets the OTA tails, so the reference loop has no zero-current state.
XMTCUT tail_supply EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ wide, so its drop is a small share of the 38 kohm's
XRTAIL tail_supply VBT VSS sky130_fd_pr__res_high_po w=0.69 l=80                                  $ 38 kohm, about 27 uA at tt
XMTDIODE VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long L for a stable copy into the OTA tail

* REFERENCE OTA
XMTAIL ota_tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 1:1 copy of the VBT diode
XMINFB ota_mirror top ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ long L for offset, 1.2 V input
XMINREF BOUT VREF ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16      $ matches XMINFB
XMLOADD ota_mirror ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the output range high
XMLOADO BOUT ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matches XMLOADD

* COMPENSATION
* The Miller network sits on the gate side, so a break between BOUT and BGATE opens every loop through the OTA.
XRNULL top comp VSS sky130_fd_pr__res_high_po w=1.41 l=64                                          $ 15.2 kohm: the comparator's and idle detector's tails put about 2 pF on BGATE, which the zero must clear
XCMILLER comp BGATE sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                            $ about 1.5 pF

* REFERENCE
* 28.8 kohm gives 41.7 uA at tt; every copy follows VREF over this resistor.
XMREF top BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ long L so the copies match despite their other drains
XRREF1 top ref2 VSS sky130_fd_pr__res_high_po w=1.41 l=30                                           $ 7.2 kohm, one quarter
XRREF2 ref2 ref3 VSS sky130_fd_pr__res_high_po w=1.41 l=30
XRREF3 ref3 ref4 VSS sky130_fd_pr__res_high_po w=1.41 l=30
XRREF4 ref4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=30

* NMOS DIODE FOR BN
XMCOPYN BN BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ copy of XMREF, one reference current
XMDIODEN BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16          $ NMOS sources copy it at 4 um per 20 uA

* DISABLE
* With EN low the tail resistor is cut and every bias node is pulled to its off rail.
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static inverter, minimum
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFG BGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ reference and every PMOS copy off
XMOFFT VBT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ OTA tail off
XMOFFN BN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ every NMOS copy off

.ends rxbias
