.subckt rxamp INP INN FS EN BGATE BN RXOUT VDD VSS

* NMOS INPUT PAIR
XMNINP fold_m INP tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ 12 um2 for offset, wide for a low VGS
XMNINN fold_p INN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ matches XMNINP
XMNTAIL tail_n BN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ 6 reference units

* REPLICA OF THE NMOS PAIR
* The fold sources copy this quarter-size pair, so they carry what the NMOS pair can at any common mode.
XMREPP replica INP tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ a quarter of XMNINP
XMREPN replica INN tail_r VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ a quarter of XMNINN
XMREPTAIL tail_r BN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ a quarter of XMNTAIL
XMREPD replica replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ low density for a small drop across the fold sources

* FOLD
XMFOLDP fold_p replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74   $ 4.4 times the replica, 10 % above the NMOS tail
XMFOLDM fold_m replica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74   $ matches XMFOLDP
XMCASP decide_p cascode fold_p fold_p sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ same density as XMCASD
XMCASM decide_m cascode fold_m fold_m sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ matches XMCASP

* CASCODE BIAS
* One unit through the resistor holds the fold nodes about 0.3 V below VDD at balance, at any corner.
XRCAS VDD cascode_top VSS sky130_fd_pr__res_high_po w=1.41 l=60   $ 14.4 kohm, half the reference resistor
XMCASD cascode cascode cascode_top cascode_top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one unit at about the density of XMCASP
XMCASSINK cascode BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one reference unit

* PMOS INPUT PAIR
* The pair's well is on VDD: body effect raises its VSG at a low common mode, which keeps it saturated into the decision diodes.
XMPINP decide_m INP tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 10 um2 for offset, wide for a low VSG
XMPINN decide_p INN tail_p VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ matches XMPINP
XMPTAIL tail_p BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32   $ 6 reference units

* DECISION STAGE
* The cross-coupled pair is wider than the diodes by the ratio that sets the hysteresis. Both are lvt
* at low density, so the nodes stay low enough for the PMOS pair at 0.3 V of common mode at ff_hot.
XMDIODEP decide_p decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ low density for a low VGS
XMCROSSP decide_p decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.2 l=0.15 nf=2 ad=1.769 as=3.538 pd=12.78 ps=25.56   $ 1.27 times the diode, which sets the hysteresis
XMDIODEM decide_m decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ matches XMDIODEP
XMCROSSM decide_m decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.2 l=0.15 nf=2 ad=1.769 as=3.538 pd=12.78 ps=25.56   $ matches XMCROSSP

* SINGLE-ENDED CONVERSION
* conv_b is low when INP is above INN.
XMCONVNM conv_mirror decide_m VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ copy of the decision diode
XMCONVNP conv_b decide_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36   $ matches XMCONVNM
XMCONVPD conv_mirror conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ lvt for a quick mirror at 1.7 V
XMCONVPC conv_b conv_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ 0.75 of the diode, so XMCONVNP wins while this copy turns off
XMCONVEN conv_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds conv_b high while disabled

* COMPARATOR OUTPUT
XMINVP dout conv_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ light load on conv_b
XMINVN dout conv_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FS AND EN GATE
* gate_b = not ((dout or FS) and EN)
XMGPEN gate_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGPD gate_s dout VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ series pair, twice the width
XMGPFS gate_b FS gate_s VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMGND gate_b dout gate_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ in series with XMGNEN
XMGNFS gate_b FS gate_n VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGNEN gate_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT BUFFER
XMOUTP RXOUT gate_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 30 fF in well under 150 ps
XMOUTN RXOUT gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rxamp
