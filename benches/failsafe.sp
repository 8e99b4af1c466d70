* failsafe: an open receiver, a receiver with its inputs shorted, and a link whose transmitter is disabled
.include ../cells/dentx_tx.spice
.include ../cells/dentx_rx.spice
* KLU gave the same figures as the default solver at tt in 21% less CPU time.
.option klu

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k

* inputs undriven, with the receiver's own termination only
Xopen INP_OPEN INN_OPEN VREF EN RXOUT_OPEN VDD VSS dentx_rx
Cout_open RXOUT_OPEN 0 20f

* inputs shorted together and undriven
Xshort IN_SHORT IN_SHORT VREF EN RXOUT_SHORT VDD VSS dentx_rx
Cout_short RXOUT_SHORT 0 20f

* link at a static zero, code 8; the transmitter's EN falls at 200 ns
Xtx CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 ENTX VREF INP INN VDD VSS dentx_tx
Xlink INP INN VREF EN RXOUT_TXOFF VDD VSS dentx_rx
Cboardp INP 0 2p
Cboardn INN 0 2p
Cout_link RXOUT_TXOFF 0 20f
Ventx ENTXSRC 0 PWL(0 {vdd} 200n {vdd} 200.05n 0)
Rentx ENTXSRC ENTX 1k

* a clock burst latches the static zero, then the clock stops
Vclk CLKSRC 0 PWL(0 0 1.25n 0 1.30n {vdd} 2.50n {vdd} 2.55n 0 3.75n 0 3.80n {vdd} 5.00n {vdd} 5.05n 0
+ 6.25n 0 6.30n {vdd} 7.50n {vdd} 7.55n 0 8.75n 0 8.80n {vdd} 10.00n {vdd} 10.05n 0)
Rclk CLKSRC CLK 50
Rlanea VSS LANE_A 50
Rlaneb VSS LANE_B 50
Rtrim0 VSS TRIM0 1k
Rtrim1 VSS TRIM1 1k
Rtrim2 VSS TRIM2 1k
Rtrim3 VDD TRIM3 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rxout_open) v(rxout_short) v(rxout_txoff)
* Nothing moves in the quiet receivers, so a 2 ns cap leaves the steps to the idle detector's own edges.
tran 1n 1050n 0 2n
wrdata failsafe.txt v(rxout_open) v(rxout_short) v(rxout_txoff)
.endc
.end
