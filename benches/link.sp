* link: dentx_tx at code 8 sends PRBS7 at 800 Mb/s to dentx_rx over 2 pF a side
.include ../cells/dentx_tx.spice
.include ../cells/dentx_rx.spice
.include prbs_lanes.inc
* KLU gave the same figures as the default solver at tt in 23% less CPU time.
.option klu

Xtx CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF INP INN VDD VSS dentx_tx
Xrx INP INN VREF EN RXOUT VDDRX VSS dentx_rx
Vdd VDD 0 {vdd}
Vddrx VDDRX 0 {vdd}
Vss VSS 0 0
Ren VDD EN 1k

* one reference for both pads, the board, and the RXOUT load
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Cboardp INP 0 2p
Cboardn INN 0 2p
Cout RXOUT 0 20f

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
save v(inp) v(inn) v(rxout) i(vddrx)
* The 127 bits are read from 20 ns on; the transmitter's settling after that is part of the link.
* A 40 ps step cap moved the shortest pulse by 0.9 ps and the received eye by 0.1 mV against 20 ps.
tran 5p 185n 15n 40p
meas tran idd_rx avg i(vddrx) from=20n to=178.75n
let idd_rx_ma = -idd_rx * 1e3
echo "idd_rx_ma = $&idd_rx_ma"
wrdata link.txt v(inp) v(inn) v(rxout)
.endc
.end
