* dentx transmitter top level

* open top level
* The two loop breaks are port pairs here: BOUT and BGATE (reference loop), CMOUT and PGATE
* (common-mode loop). dentx_tx joins each pair, and the loop benches put Tian's probe between them.
* Two more pairs let a bench read a current through a 0 V source: PTATOUT and VBN (the correction
* current into the unit diode), LIMITVDD and VDD (the current limit's follower).
.subckt dentx_tx_open CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BOUT BGATE CMOUT PGATE PTATOUT VBN LIMITVDD VDD VSS

* data path
Xser CLK LANE_A LANE_B DIN VDD VSS ser2
Xpre DIN GPP GPN GNP GNN EN VDD VSS predrv

* bridge and tail
Xbridge PADP PADN TOP TAIL PGATE GPP GPN GNP GNN VDD VSS hbridge
Xtail TAIL VBN VBC TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS tail

* biasing
Xbias VREF VBN VBC VCMREF VBT BOUT BGATE EN EN_B VDD VSS VSS bias

* temperature correction
* A PTAT current summed into the unit diode cancels the reference resistor's drift to first order;
* the string that makes VCMREF never sees it.
Xptat PTATOUT VBT EN EN_B PTATLOOP PTATLOOP VDD VSS ptat

* common-mode loop
Xcmfb PADP PADN TAIL CMOUT PGATE VCMREF VBT EN VDD VSS cmfb

* short-circuit limit
Xlimit PGATE BGATE VBN VDD VSS LIMITVDD ilimit

* pad clamps
Xclampp PADP VDD VSS clamp
Xclampn PADN VDD VSS clamp

* estimated wire loads between blocks
* Each of these nets joins two or more blocks, so plain capacitors stand for the routing
* between them. Wiring inside the drawn hbridge, tail and clamp comes from their extraction.
Cw_din DIN VSS 10f
Cw_gpp GPP VSS 60f
Cw_gpn GPN VSS 60f
Cw_gnp GNP VSS 40f
Cw_gnn GNN VSS 40f
Cw_tail TAIL VSS 160f
Cw_pgate PGATE VSS 20f
Cw_vbn VBN VSS 40f
Cw_vbc VBC VSS 20f
Cw_vcmref VCMREF VSS 20f
Cw_vbt VBT VSS 20f
Cw_bgate BGATE VSS 20f
Cw_padp PADP VSS 150f
Cw_padn PADN VSS 150f
Cw_en EN VSS 30f
Cw_pgate_limit PGATE VSS 10f
Cw_bgate_limit BGATE VSS 10f
Cw_vbn_limit VBN VSS 10f
.ends dentx_tx_open

* closed top level
.subckt dentx_tx CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN VDD VSS
Xcore CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
.ends dentx_tx
