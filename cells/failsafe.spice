* receiver idle detector: a window comparator on the pads, a timer and a Schmitt trigger to FS
.subckt failsafe INP INN EN BGATE BN FS VDD VSS

* ENABLE
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ static inverter, minimum
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* INPUT DIVIDERS
* Each pad has one halving leg per comparator, 86 kohm to VSS in all, so 17 uA at 1.5 V.
* The capacitor across each upper half over-compensates the leg: edges reach the tap at about 0.75 of VID
* against 0.5 at DC, which doubles the comparators' overdrive on 100 mV data and relaxes in about 16 ns.
XRPHU INP high_p VSS sky130_fd_pr__res_high_po w=1.41 l=380        $ 86 kohm, same width as the reference resistor
XRPHL high_p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=380        $ equal halves, taps at 0.15 to 0.75 V
XCPH INP high_p sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5            $ about 280 fF, near three times the tap's own
XRNHU INN high_n VSS sky130_fd_pr__res_high_po w=1.41 l=380
XRNHL high_n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=380
XCNH INN high_n sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XRPLU INP low_p VSS sky130_fd_pr__res_high_po w=1.41 l=380
XRPLL low_p VSS VSS sky130_fd_pr__res_high_po w=1.41 l=380
XCPL INP low_p sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XRNLU INN low_n VSS sky130_fd_pr__res_high_po w=1.41 l=380
XRNLL low_n VSS VSS sky130_fd_pr__res_high_po w=1.41 l=380
XCNL INN low_n sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* WINDOW CURRENTS
* Each stack carries 1/72 of the reference into one tap, so the window at the pads is VREF / 72 x 86k / 28.8k, about 50 mV.
XMWH1 window_h1 BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ three in series give 1/72 of the reference's W/L
XMWH2 window_h2 BGATE window_h1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWH3 high_n BGATE window_h2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWL1 window_l1 BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWL2 window_l2 BGATE window_l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWL3 low_p BGATE window_l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIGH COMPARATOR
* A resistor-loaded pair with a gain of about 2 drives a five-transistor stage; compare_h rises when VID is above the window.
* The loads are the reference's resistor kind, so the pair's drains sit at about 0.25 V at every corner.
XMTAILH tail_h BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74        $ two reference currents, for gm
XMINHP left_h high_p tail_h VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ 20 um2 for offset, wide for gm
XMINHN right_h high_n tail_h VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9     $ matches XMINHP
XRLDHL left_h VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25                                                     $ 6 kohm, short for a fast first stage
XRLDHR right_h VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25
XMT2H tail2_h BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16         $ one reference current, slews compare_h
XMI2HR mirror_h right_h tail2_h VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ small, its offset is divided by the first gain
XMI2HL compare_h left_h tail2_h VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ matches XMI2HR
XMLDHD mirror_h mirror_h VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                 $ long L for a matched mirror
XMLDHO compare_h mirror_h VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFFH compare_h EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58             $ disabled: no fill

* LOW COMPARATOR
* compare_l rises when VID is below the window.
XMTAILL tail_l BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74        $ two reference currents, for gm
XMINLN left_l low_n tail_l VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9       $ 20 um2 for offset, wide for gm
XMINLP right_l low_p tail_l VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9      $ matches XMINLN
XRLDLL left_l VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25
XRLDLR right_l VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25
XMT2L tail2_l BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMI2LR mirror_l right_l tail2_l VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2LL compare_l left_l tail2_l VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDLD mirror_l mirror_l VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDLO compare_l mirror_l VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFFL compare_l EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FILL SWITCHES
* Either compare node, once past about 0.4 V, fills the timer through a current-loaded inverter and a PMOS switch.
* A current source rather than a PMOS gate loads each inverter, so the compare nodes see one small gate each.
XMSKHP fill_h_b BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ 2.6 uA, sets the low threshold
XMSKHN fill_h_b compare_h VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ lvt for the low threshold
XMSKHE fill_h_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42          $ disabled: switch off
XMFILLH timer fill_h_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ far stronger than the drain current
XMSKLP fill_l_b BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSKLN fill_l_b compare_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKLE fill_l_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFILLL timer fill_l_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IDLE TIMER
* One eighth of the reference drains the timer to the Schmitt threshold in about 15 to 30 ns of idle.
XMDRAIN timer BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ 5.2 uA
XCTIMER timer VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                           $ about 55 fF, plus the switches' drains
XMOFFT timer EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58              $ disabled: FS held high

* SCHMITT TRIGGER AND OUTPUT
XMSP1 schmitt_p timer VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP2 idle timer schmitt_p VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 idle timer schmitt_n VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSN1 schmitt_n timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSPF schmitt_p idle VSS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ hysteresis feedback
XMSNF schmitt_n idle VDD VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBFP idle_b idle VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBFN idle_b idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFSP FS idle_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ drives the comparator's gate and the wire
XMFSN FS idle_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends failsafe
