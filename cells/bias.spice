.subckt bias VREF VBN VBC VCMREF VBT BOUT BGATE EN EN_B VDD VSS VSSREF
* The string returns through its own pin VSSREF, so a bench reads the reference current there.

* OTA TAIL BIAS
* A plain resistor sets the OTA tails, so the reference loop has no zero-current state.
XMTCUT tail_supply EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ wide, so its drop is a small share of the 38 kohm's
XRTAIL tail_supply VBT VSS sky130_fd_pr__res_high_po w=0.69 l=80                                  $ 38 kohm, about 27 uA at tt
XMTDIODE VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ long L for a stable copy into both OTA tails

* REFERENCE OTA
XMTAIL ota_tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 1:1 copy of the VBT diode
XMINFB ota_mirror top ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ long L for offset, 1.2 V input
XMINREF BOUT VREF ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16      $ matches XMINFB
XMLOADD ota_mirror ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the output range high
XMLOADO BOUT ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ matches XMLOADD

* COMPENSATION
* The Miller network sits on the gate side, so a break between BOUT and BGATE opens every loop through the OTA.
XRNULL top comp VSS sky130_fd_pr__res_high_po w=1.41 l=32                                          $ 7.6 kohm, above 1/gm of XMREF at every corner, so the zero is in the left half-plane
XCMILLER comp BGATE sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                            $ about 1.5 pF

* REFERENCE AND STRING
XMREF top BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ long L so the copies match despite their lower drains
XRSTR1 top VCMREF VSS sky130_fd_pr__res_high_po w=1.41 l=37                                        $ 8.8 kohm, one quarter; the string carries 83% of the unit current at tt
XRSTR2 VCMREF string2 VSS sky130_fd_pr__res_high_po w=1.41 l=37                                    $ 8.8 kohm
XRSTR3 string2 string3 VSS sky130_fd_pr__res_high_po w=1.41 l=37                                   $ 8.8 kohm
XRSTR4 string3 VSSREF VSS sky130_fd_pr__res_high_po w=1.41 l=37                                    $ 8.8 kohm

* UNIT DIODE FOR VBN
XMCOPYN VBN BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ copy of XMREF
XMREPCAS VBN VBC unit_drain VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ one finger of the tail cascode
XMUNIT unit_drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ exactly one tail unit

* CASCODE BIAS
* The diode source sits one string quarter above VSS, so the tail units get about 0.3 V of drain at any corner.
XMCOPYC VBC BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ copy of XMREF
XMCASD VBC VBC cascode_source VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ one finger of the tail cascode
XRCAS cascode_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=37                                 $ same as a string quarter

* DRIVER DISABLE
* With EN low the resistor is cut and every bias node is pulled to its off rail, so no DC path is left.
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static inverter, minimum
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFFG BGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ holds the reference and its copies off; the OTA is off too
XMOFFT VBT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ both OTA tails off; the diode leaves VBT floating otherwise
XMOFFN VBN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ tail off
XMOFFC VBC EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ shared cascode off

.ends bias
