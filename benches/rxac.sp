* receiver timing: 400 MHz squares of 400 and 100 mV at three common modes, then PRBS7 at 100 mV
.include ../cells/dentx_rx.spice
.include rx_prbs.inc

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k
Cout RXOUT 0 20f

* bit source: the 400 MHz square when square = 1, PRBS7 otherwise
.param square = 1
.param cm = 0.9
.param vid = 0.4
Vsquare SQUAREBITS 0 PULSE(0 1 1n 20p 20p 1.23n 2.5n)
Bbits BITS 0 V = {square}*v(SQUAREBITS) + (1 - {square})*v(PRBSBITS)
.include rxdrive.inc

.control
* A 20 ps step cap moved the delays and the duty-cycle distortion by at most 1 ps against 10 ps.
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(rxout)

* SQUARES
alterparam cm = 0.3
alterparam vid = 0.4
reset
tran 5p 22n 0 20p
wrdata sq_400_0p3.txt v(inp) v(inn) v(rxout)

alterparam cm = 0.3
alterparam vid = 0.1
reset
tran 5p 22n 0 20p
wrdata sq_100_0p3.txt v(inp) v(inn) v(rxout)

alterparam cm = 0.9
alterparam vid = 0.4
reset
tran 5p 22n 0 20p
wrdata sq_400_0p9.txt v(inp) v(inn) v(rxout)

alterparam cm = 0.9
alterparam vid = 0.1
reset
tran 5p 22n 0 20p
wrdata sq_100_0p9.txt v(inp) v(inn) v(rxout)

alterparam cm = 1.5
alterparam vid = 0.4
reset
tran 5p 22n 0 20p
wrdata sq_400_1p5.txt v(inp) v(inn) v(rxout)

alterparam cm = 1.5
alterparam vid = 0.1
reset
tran 5p 22n 0 20p
wrdata sq_100_1p5.txt v(inp) v(inn) v(rxout)

* PRBS7 AT 100 MV
alterparam square = 0
alterparam vid = 0.1
alterparam cm = 0.3
reset
tran 5p 170n 0 20p
wrdata prbs_0p3.txt v(rxout)

alterparam cm = 1.5
reset
tran 5p 170n 0 20p
wrdata prbs_1p5.txt v(rxout)
.endc
.end
