* eye bench: PRBS7 at 800 Mb/s, code 8
.include ../cells/dentx_tx.spice
.include load.inc
.include prbs_lanes.inc
.include static_one.nodeset
* KLU gave the same figures as the default solver at tt.
.option klu

* The run starts from the static-one operating point, so the bias and both loops are settled
* when the pattern begins at 7.7 ns, and the eye is read from 15 ns on. Against a read from
* 50 ns (run K) it gave the same height and width at tt and sf_cold, and the supply current
* within 0.01%.
Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ren VDD EN 1k

* clock, first rising edge at 1.25 ns
Vclk CLKSRC 0 PULSE(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
Rclk CLKSRC CLK 50

* code 8
Vtrim TRIMSRC 0 0
Rtrim0 TRIMSRC TRIM0 1k
Rtrim1 TRIMSRC TRIM1 1k
Rtrim2 TRIMSRC TRIM2 1k
Vtrim3 TRIM3SRC 0 {vdd}
Rtrim3 TRIM3SRC TRIM3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(padp) v(padn) i(vdd)
* A 20 ps cap in place of the 5 ps that the print step alone imposes leaves the edges to
* the truncation-error control and moves no crossing by more than one phase of the fold.
* Keep it at 20 ps, because a 50 ps cap reads the sf_cold eye 0.012 UI narrow.
tran 5p 177n 10n 20p
meas tran idd avg i(vdd) from=15n to=173.75n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
wrdata eye.txt v(padp) v(padn)
.endc
.end
