* dentx receiver top level

* open top level
* BOUT and BGATE, the reference loop's joint, are ports here, so the loop bench can put Tian's probe between them.
.subckt dentx_rx_open INP INN VREF EN RXOUT BOUT BGATE VDD VSS

* pad protection and termination
Xclampp INP VDD VSS clamp
Xclampn INN VDD VSS clamp
Xgdp INP VDD VSS gdpmos
Xgdn INN VDD VSS gdpmos
Xterm INP INN VSS term

* bias, comparator and idle detector
Xbias VREF BOUT BGATE BN EN VDD VSS rxbias
Xamp INP INN FS EN BGATE BN RXOUT VDD VSS rxamp
Xfail INP INN EN BGATE BN FS VDD VSS failsafe

* estimated wire loads between blocks
* Each of these nets joins two or more blocks; wiring inside the drawn clamp comes from its extraction.
Cw_inp INP VSS 150f
Cw_inn INN VSS 150f
Cw_bgate BGATE VSS 30f
Cw_bn BN VSS 30f
Cw_fs FS VSS 10f
Cw_en EN VSS 20f
Cw_rxout RXOUT VSS 10f
.ends dentx_rx_open

* closed top level
.subckt dentx_rx INP INN VREF EN RXOUT VDD VSS
Xcore INP INN VREF EN RXOUT BIASGATE BIASGATE VDD VSS dentx_rx_open
.ends dentx_rx
