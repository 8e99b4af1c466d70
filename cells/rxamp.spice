.subckt rxamp INP INN FS EN BGATE BN RXOUT VDD VSS

* NMOS INPUT PAIR
XMNINP fold_m INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.38   $ wide for near weak inversion at 200 uA, for the gain at 125 C
XMNINN fold_p INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.38   $ matches XMNINP
XMNTAIL tail_n switched VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38   $ copies the switched current one to one

* REPLICA OF THE NMOS PAIR
* The fold sources copy this quarter-size pair, so they carry what the NMOS pair can at any common mode.
XMREPP replica INP tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=35 l=0.35 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74   $ a quarter of XMNINP
XMREPN replica INN tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=35 l=0.35 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74   $ a quarter of XMNINN
XMREPTAIL tail_r switched VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ a quarter of XMNTAIL
XMREPD replica replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=33.2 l=1 nf=4 ad=4.814 as=7.221 pd=34.36 ps=51.54   $ low density for a small drop across the fold sources

* FOLD
XMFOLDP fold_p replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=147.6 l=1 nf=12 ad=21.402 as=24.969 pd=151.08 ps=176.26   $ 4.45 times the replica, 11 % above the NMOS tail
XMFOLDM fold_m replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=147.6 l=1 nf=12 ad=21.402 as=24.969 pd=151.08 ps=176.26   $ matches XMFOLDP
XMCASP pre_p cascode fold_p fold_p sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ same density as XMCASD
XMCASM pre_m cascode fold_m fold_m sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ matches XMCASP

* CASCODE BIAS
* One unit through the resistor holds the fold nodes about 0.4 V below VDD at balance, at any corner.
XRCAS VDD cascode_top VSS sky130_fd_pr__res_high_po w=1.41 l=90   $ about 21 kohm, 0.72 of the reference resistor
XMCASD cascode cascode cascode_top cascode_top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ one unit at about the density of XMCASP
XMCASSINK cascode BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one reference unit

* PMOS INPUT PAIR
* The pair's well is on VDD: body effect raises its VSG at a low common mode, which keeps it saturated into the loads.
XMPINP pre_m INP tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54   $ wide for near weak inversion at 200 uA; L = 0.5 um for its output resistance, which loads the gain
XMPINN pre_p INN tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54   $ matches XMPINP
XMPTAIL tail_p BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.38   $ 10 reference currents (417 uA at tt), for a gain of 4 at 125 C with loads near 3.5 kohm

* CURRENT SWITCH
* Above about 0.85 V of common mode the switch takes the PMOS tail's current and hands it to the NMOS
* pair, so one tail current serves the whole range and the loads carry about the same current at any
* common mode.
XMSW switched vsw tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54   $ as wide as one input device
XMSWD switched switched VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38   $ diode of XMNTAIL and XMREPTAIL
XMVSW vsw BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16   $ one reference current
XRVSW vsw VSS VSS sky130_fd_pr__res_high_po w=1.41 l=84   $ 0.7 of the reference resistor, so the switch point is 0.7 of VREF

* PREAMPLIFIER LOADS
* Every pair current is VREF over a res_high_po, so the drop across these follows VREF alone. The
* bleeds take a fixed part of that current out of each load, which holds the outputs near 0.35 V while
* the loads keep the full resistance for the signal.
XRLOADP pre_p VSS VSS sky130_fd_pr__res_high_po w=2.85 l=29   $ about 3.5 kohm, the pole near 470 MHz at ss_hot
XRLOADM pre_m VSS VSS sky130_fd_pr__res_high_po w=2.85 l=29   $ matches XRLOADP
XMBLEEDP pre_p BN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ six reference units; short, as a wide long device sits in triode at 0.35 V and its 140 fF slowed the load
XMBLEEDM pre_m BN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ matches XMBLEEDP
XMBLEEDNP pre_p switched VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ 0.11 of the switched current, the fold sources' excess
XMBLEEDNM pre_m switched VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58   $ matches XMBLEEDNP

* HYSTERESIS
* A share of the tail current is steered onto the winning load by the output, so the input-referred
* hysteresis is that share over the pair's gm/ID, whichever pair conducts.
XMHYS hys BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ half a reference current, 0.05 of the tail
XMHYSSP pre_p dout hys VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ steers the share while dout is high
XMHYSSM pre_m dout_b hys VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches XMHYSSP

* DECISION STAGE
* The cross-coupled pair is below the diodes, so it adds gain without latching.
XMDINP decide_m pre_p tail_d VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   $ near weak inversion: twice the gm of an 8 um pair at ss_hot, which halves the decision diodes' and copies' offsets at the input; 60 ps slower
XMDINN decide_p pre_m tail_d VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   $ matches XMDINP
XMDTAIL tail_d BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.38   $ 10 reference currents, to slew the decision nodes within a quarter of the bit
XMDIODEP decide_p decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.3 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54   $ low density for a low VGS
XMCROSSP decide_p decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.76 l=0.3 nf=2 ad=0.8352 as=1.6704 pd=6.34 ps=12.68   $ 0.3 of the diode; at 0.6 the decision nodes swung wider and the stage was 170 ps slower
XMDIODEM decide_m decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.3 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54   $ matches XMDIODEP
XMCROSSM decide_m decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.76 l=0.3 nf=2 ad=0.8352 as=1.6704 pd=6.34 ps=12.68   $ matches XMCROSSP

* DISABLE
* With EN low the decision nodes are pulled to VSS, so the conversion copies cannot draw on their mirror.
XMENBP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENBN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFP decide_p en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, for little load
XMOFFM decide_m en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches XMOFFP

* SINGLE-ENDED CONVERSION
* conv_b is low when INP is above INN.
XMCONVNM conv_mirror decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.3 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54   $ long for a small drain-voltage error
XMCONVNP conv_b decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.3 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54   $ matches XMCONVNM
XMCONVPD conv_mirror conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ lvt for a quick mirror at 1.7 V
XMCONVPC conv_b conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 nf=4 ad=1.8125 as=2.7188 pd=13.66 ps=20.49   $ 0.78 of the diode: the ratio centres the rising and falling delays, 5 ps of distortion a 1% step
XMCONVEN conv_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds conv_b high while disabled

* COMPARATOR OUTPUT
XMINVP dout conv_b VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ light load on conv_b, 0.18 um to leak little while disabled
XMINVN dout conv_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVBP dout_b dout VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINVBN dout_b dout VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FS AND EN GATE
* gate_b = not ((dout or FS) and EN)
XMGPEN gate_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGPD gate_s dout VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ series pair, twice the width
XMGPFS gate_b FS gate_s VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMGND gate_b dout gate_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ in series with XMGNEN
XMGNFS gate_b FS gate_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGNEN gate_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT BUFFER
XMOUTP RXOUT gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.18 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16   $ 30 fF in well under 150 ps, 0.18 um to leak little while disabled
XMOUTN RXOUT gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rxamp
