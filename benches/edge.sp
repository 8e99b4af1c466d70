* edge bench: long runs at code 8 for edges and common mode
.include ../cells/dentx_tx.spice
.include load.inc
.include static_one.nodeset
* KLU gave the same figures as the default solver at tt in 16% less CPU time.
.option klu

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VBN VBN VDD VDD VSS dentx_tx_open
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ren VDD EN 1k

* clock, first rising edge at 1.25 ns
Vclk CLKSRC 0 PULSE(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
Rclk CLKSRC CLK 50

* ones from the static-one operating point until 40 ns, then runs of 20 bits
* Both lanes carry the same value, changing 0.2 ns after a falling clock edge.
Vlane LANESRC 0 PWL(0 {vdd} 40.20n {vdd} 40.25n 0 65.20n 0 65.25n {vdd} 90.20n {vdd} 90.25n 0
+ 115.20n 0 115.25n {vdd} 140.20n {vdd} 140.25n 0)
Rlanea LANESRC LANE_A 50
Rlaneb LANESRC LANE_B 50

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
save v(padp) v(padn)
* Without the fourth argument ngspice holds every step to 5 ps, long flat runs included.
* A 50 ps cap leaves the edges to the truncation-error control; against a 20 ps cap it moved
* the 20 to 80% times that dentx.edge interpolates between the written points by 0.3 and
* 1.1 ps at tt (2.1 ps at most over the corners in CI run L) and VOS by under 0.01 mV. With
* KLU the bench took 77 CPU seconds at tt against 140 before.
tran 5p 165n 10n 50p
wrdata edge.txt v(padp) v(padn)
.endc
.end
