.subckt bias VREF VBN VBC VCMREF VBT BOUT BGATE EN EN_B VDD VSS VSSREF
* The string returns through its own pin VSSREF, so a bench reads the reference current there.

* OTA TAIL BIAS
* A plain resistor sets the OTA tails, so the reference loop has no zero-current state.
XMTCUT tail_supply EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.44 as=1.44 pd=8.72 ps=8.72     $ wide, so its drop is a small share of the 38 kohm's
XRTAIL tail_supply VBT VSS sky130_fd_pr__res_high_po w=0.69 l=80                                  $ 38 kohm, about 27 uA at tt
XMTDIODE VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.44 as=0.72 pd=8.72 ps=4.36           $ long L for a stable copy into both OTA tails

* REFERENCE OTA
XMTAIL ota_tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.44 as=0.72 pd=8.72 ps=4.36         $ 1:1 copy of the VBT diode
XMINFB ota_mirror top ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.88 as=1.44 pd=17.44 ps=8.72   $ long L for offset, 1.2 V input
XMINREF BOUT VREF ota_tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.44 as=1.44 pd=8.72 ps=8.72      $ matches XMINFB
XMLOADD ota_mirror ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.44 as=0.72 pd=8.72 ps=4.36  $ lvt keeps the output range high
XMLOADO BOUT ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.44 as=0.72 pd=8.72 ps=4.36       $ matches XMLOADD

* COMPENSATION
* The Miller network sits on the gate side, so a break between BOUT and BGATE opens every loop through the OTA.
XRNULL top comp VSS sky130_fd_pr__res_high_po w=1.41 l=32                                          $ 7.6 kohm, above 1/gm of XMREF at every corner, so the zero is in the left half-plane
XCMILLER comp BGATE sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                            $ about 1.5 pF

* REFERENCE AND STRING
XMREF top BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44   $ long L so the copies match despite their lower drains; four fingers, interdigitated with both copies
XRSTR1 top VCMREF VSS sky130_fd_pr__res_high_po w=1.41 l=37                                        $ 8.8 kohm, one quarter; the string carries 83% of the unit current at tt
XRSTR2 VCMREF string2 VSS sky130_fd_pr__res_high_po w=1.41 l=37                                    $ 8.8 kohm
XRSTR3 string2 string3 VSS sky130_fd_pr__res_high_po w=1.41 l=37                                   $ 8.8 kohm
XRSTR4 string3 VSSREF VSS sky130_fd_pr__res_high_po w=1.41 l=37                                    $ 8.8 kohm

* UNIT DIODE FOR VBN
XMCOPYN VBN BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44   $ copy of XMREF
XMREPCAS VBN VBC unit_drain VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.864 as=0.864 pd=5.52 ps=5.52  $ one finger of the tail cascode
XMUNIT unit_drain VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=2.16 as=2.16 pd=12.72 ps=12.72       $ exactly one tail unit

* CASCODE BIAS
* The diode source sits one string quarter above VSS, so the tail units get about 0.3 V of drain at any corner.
XMCOPYC VBC BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4 ad=4.32 as=4.32 pd=25.44 ps=25.44   $ copy of XMREF
XMCASD VBC VBC cascode_source VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.864 as=0.864 pd=5.52 ps=5.52  $ one finger of the tail cascode
XRCAS cascode_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=37                                 $ same as a string quarter

* DRIVER DISABLE
* With EN low the resistor is cut and every bias node is pulled to its off rail, so no DC path is left.
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.36 as=0.18 pd=2.72 ps=1.36          $ static inverter, minimum
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72
XMOFFG BGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.36 as=0.18 pd=2.72 ps=1.36        $ holds the reference and its copies off; the OTA is off too
XMOFFT VBT EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.09 pd=1.72 ps=0.86    $ both OTA tails off; the diode leaves VBT floating otherwise
XMOFFN VBN EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.09 pd=1.72 ps=0.86    $ tail off
XMOFFC VBC EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72    $ shared cascode off

.ends bias
