.subckt predrv DIN GPP GPN GNP GNN EN VDD VSS

* PHASE SPLITTER
* The one-stage inverted path is made slow enough to match the two-stage true path.
XMs1p dinb DIN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/1 um, about 4 fF on the serialiser
XMs1n dinb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2p dt dinb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two NOR inputs
XMs2n dt dinb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3p dc DIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so one stage matches two
XMs3n dc DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OVERLAP GENERATOR
* Cross-coupled NORs: each output rises only after the other has fallen, so the two
* phases are both low for one NOR delay at every transition.
* With EN low both NORs are held high, the one state they never reach in use, which
* leaves GPP and GPN high and GNP and GNN low, so all four switches are off.
XMovppa ovp_m dt VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series PMOS 4x the NMOS for equal edges
XMovppb ovp ovn ovp_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMovpna ovp dt ovp_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMovpnb ovp ovn ovp_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMovpen ovp_s EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x the pull-down it feeds, so the NOR hardly slows
XMovpoff ovp EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only holds the node
XMovnpa ovn_m dc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the other phase
XMovnpb ovn ovp ovn_m VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMovnna ovn dc ovn_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMovnnb ovn ovp ovn_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMovnen ovn_s EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the other phase
XMovnoff ovn EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the other phase

* PMOS PAIR
* An even chain keeps the overlap low, so both PMOS switches conduct through a transition.
* The PMOS that are off with EN low (odd stages of both pairs) have L = 0.18 and 1.25 times
* the width. At L = 0.15 they leak about 150 nA per um at ff_hot and at 0.18 about 1 nA, and
* the extra width keeps the drive, so the crossing levels hold.
XMgpp1p gpp1 ovp VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ light load on the NOR, 1.25x for the longer L
XMgpp1n gpp1 ovp VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMgpp2p gpp2 gpp1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 4x the stage before
XMgpp2n gpp2 gpp1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgpp3p gpp3 gpp2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 4x the stage before, 1.25x for the longer L
XMgpp3n gpp3 gpp2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMgpp4p GPP gpp3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 0.85 pF switch gate, fanout 5
XMgpp4n GPP gpp3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XMgpn1p gpn1 ovn VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.18 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ light load on the NOR, 1.25x for the longer L
XMgpn1n gpn1 ovn VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMgpn2p gpn2 gpn1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 4x the stage before
XMgpn2n gpn2 gpn1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgpn3p gpn3 gpn2 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.18 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 4x the stage before, 1.25x for the longer L
XMgpn3n gpn3 gpn2 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMgpn4p GPN gpn3 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 0.85 pF switch gate, fanout 5
XMgpn4n GPN gpn3 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* NMOS PAIR
* An odd chain turns the overlap high. Five lighter stages match the delay of the PMOS side.
XMgnn1p gnn1 ovp VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ light load on the NOR, 1.25x for the longer L
XMgnn1n gnn1 ovp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgnn2p gnn2 gnn1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 2.5x the stage before
XMgnn2n gnn2 gnn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMgnn3p gnn3 gnn2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 2.5x the stage before, 1.25x for the longer L
XMgnn3n gnn3 gnn2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgnn4p gnn4 gnn3 VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ about 2.5x the stage before
XMgnn4n gnn4 gnn3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMgnn5p GNN gnn4 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ 0.2 pF switch gate, fanout 3, 1.25x for the longer L
XMgnn5n GNN gnn4 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMgnp1p gnp1 ovn VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ light load on the NOR, 1.25x for the longer L
XMgnp1n gnp1 ovn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgnp2p gnp2 gnp1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ about 2.5x the stage before
XMgnp2n gnp2 gnp1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMgnp3p gnp3 gnp2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.18 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ about 2.5x the stage before, 1.25x for the longer L
XMgnp3n gnp3 gnp2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgnp4p gnp4 gnp3 VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ about 2.5x the stage before
XMgnp4n gnp4 gnp3 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMgnp5p GNP gnp4 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74 $ 0.2 pF switch gate, fanout 3, 1.25x for the longer L
XMgnp5n GNP gnp4 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

.ends predrv
