.subckt rxamp INP INN FS EN BGATE BN RXOUT VDD VSS

* NMOS INPUT PAIR
XMNINP fold_m INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9   $ 24 um2 for offset, wide for weak inversion, which steadies the hysteresis
XMNINN fold_p INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9   $ matches XMNINP
XMNTAIL tail_n BN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   $ 8 reference units

* REPLICA OF THE NMOS PAIR
* The fold sources copy this quarter-size pair, so they carry what the NMOS pair can at any common mode.
XMREPP replica INP tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ a quarter of XMNINP
XMREPN replica INN tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ a quarter of XMNINN
XMREPTAIL tail_r BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ a quarter of XMNTAIL
XMREPD replica replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13.2 l=1 ad=3.828 as=3.828 pd=26.98 ps=26.98   $ low density for a small drop across the fold sources

* FOLD
XMFOLDP fold_p replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=58.8 l=1 nf=4 ad=8.526 as=12.79 pd=59.96 ps=89.94   $ 4.45 times the replica, 11 % above the NMOS tail
XMFOLDM fold_m replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=58.8 l=1 nf=4 ad=8.526 as=12.79 pd=59.96 ps=89.94   $ matches XMFOLDP
XMCASP decide_p cascode fold_p fold_p sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ same density as XMCASD
XMCASM decide_m cascode fold_m fold_m sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ matches XMCASP

* CASCODE BIAS
* One unit through the resistor holds the fold nodes about 0.3 V below VDD at balance, at any corner.
XRCAS VDD cascode_top VSS sky130_fd_pr__res_high_po w=1.41 l=60   $ 14.4 kohm, half the reference resistor
XMCASD cascode cascode cascode_top cascode_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one unit at about the density of XMCASP
XMCASSINK cascode BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one reference unit

* PMOS INPUT PAIR
* The pair's well is on VDD: body effect raises its VSG at a low common mode, which keeps it saturated into the decision diodes.
XMPINP decide_m INP tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   $ 40 um2 for offset, wide for weak inversion, which steadies the hysteresis
XMPINN decide_p INN tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   $ matches XMPINP
XMPTAIL tail_p BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ 8 reference units

* DECISION STAGE
* The cross-coupled pair is below the diodes, so it adds gain without latching. Both are lvt at low
* density, so the nodes stay low enough for the PMOS pair at 0.3 V of common mode at ff_hot.
* The decision devices are long because their offset, referred through a first-stage gain near one,
* sets most of the threshold spread. Longer devices slow the cold corners at a 1.5 V common mode.
XMDIODEP decide_p decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.45 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ 4.3 um2 for offset, low density for a low VGS
XMCROSSP decide_p decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.68 l=0.45 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52   $ 0.80 of the diode, for gain that settles within a half period
XMDIODEM decide_m decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.45 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ matches XMDIODEP
XMCROSSM decide_m decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.68 l=0.45 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52   $ matches XMCROSSP

* HYSTERESIS
* dout switches a part of a diode onto the losing node. The hysteresis is then a ratio of currents at
* equal node voltages, in which the mismatch of the diodes and the cross-coupled pair cancels. The drop
* across each long switch grows with current and heat, which keeps the hysteresis steady over the corners.
XMHYSM decide_m decide_m hys_m VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.45 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ 0.25 of the diode, which sets the hysteresis
XMHYSWM hys_m dout VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long and narrow, see above
XMHYSP decide_p decide_p hys_p VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.45 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ matches XMHYSM
XMHYSWP hys_p dout_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matches XMHYSWM

* DISABLE
* With EN low the decision nodes are pulled to VSS, so the conversion copies cannot draw on their mirror.
XMENBP en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENBN en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFFP decide_p en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, for little load
XMOFFM decide_m en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ matches XMOFFP

* SINGLE-ENDED CONVERSION
* conv_b is low when INP is above INN.
XMCONVNM conv_mirror decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.3 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ long for a small drain-voltage error
XMCONVNP conv_b decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.3 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ matches XMCONVNM
XMCONVPD conv_mirror conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ lvt for a quick mirror at 1.7 V
XMCONVPC conv_b conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ 0.75 of the diode, which cancels the copies' unequal drain voltages at the trip
XMCONVEN conv_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds conv_b high while disabled

* COMPARATOR OUTPUT
XMINVP dout conv_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ light load on conv_b, 0.18 um to leak little while disabled
XMINVN dout conv_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
