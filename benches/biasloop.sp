* reference loop gain, broken between the bias OTA output and the reference PMOS gate
.include ../cells/dentx_tx.spice
.include loop.inc
.include static_one.nodeset

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN LOOPA LOOPB PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
.end
