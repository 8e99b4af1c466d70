* IDDQ: driver disabled, clock stopped, pads open
.include ../cells/dentx_tx.spice
.include static_one.nodeset
.include disabled.inc

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k

.control
set num_threads=1
save i(vdd) v(padp) v(padn)
tran 1n 200n
meas tran idd avg i(vdd) from=150n to=200n
let iddq_ua = -idd * 1e6
echo "iddq_ua = $&iddq_ua"
.endc
.end
