* short-circuit limit that holds PGATE above the replica's gate voltage
.subckt ilimit PGATE BGATE VBN VDD VSS VDDFOLLOW
* The follower's drain has its own pin VDDFOLLOW, so a bench reads the follower current there.

* REPLICA OF THE TOP SOURCE
* In a pad short the top source's drain sits far below the replica's, so it carries about 1.4 times
* the 240 units that the replica mirrors (14.6 mA at tt).
XMREP VREP VREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 1/200 of XMT at its L, so VREP tracks PGATE
XMSINK VREP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=14.98 ps=14.98       $ 1.2 tail units, so VREP is PGATE at 240 units, twice code 15

* FOLLOWER CLAMP
XMCBIAS VCLAMP BGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 1/16 of XMREF, about 2.6 uA, so the idle follower current stays under 0.25 uA
XMCDIODE VCLAMP VCLAMP VREP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps VCLAMP below XMCBIAS's drain limit at 1.7 V
XMCFOLLOW VDDFOLLOW VCLAMP PGATE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twin of XMCDIODE, conducts only once PGATE nears VREP
.ends ilimit
