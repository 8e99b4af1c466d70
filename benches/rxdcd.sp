* receiver duty-cycle distortion at 100 mV under mismatch: 400 MHz squares at common modes of 0.3 and 1.5 V
.include ../cells/dentx_rx.spice

Xdut INP INN VREF EN RXOUT VDD VSS dentx_rx
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref VREFSRC 0 {vref}
Rref VREFSRC VREF 1k
Ren VDD EN 1k
Cout RXOUT 0 20f

.param cm = 0.3
.param vid = 0.1
Vsquare BITS 0 PULSE(0 1 1n 20p 20p 1.23n 2.5n)
.include rxdrive.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(rxout)
tran 5p 22n 0 20p
wrdata sq_100_0p3.txt v(inp) v(inn) v(rxout)

alterparam cm = 1.5
reset
tran 5p 22n 0 20p
wrdata sq_100_1p5.txt v(inp) v(inn) v(rxout)
.endc
.end
