* loop-gain frame: static one at the trim code of parameter code, Tian's probe from LOOPA (driving side)
* to LOOPB (driven side). code is 8 unless a deck alters it (alterparam code = N, then reset).
.include load.inc
.param code = 8

Vdd VDD 0 {vdd}
Vss VSS 0 0

* static one, clock held low
Rclk VSS CLK 50
Rlanea VDD LANE_A 50
Rlaneb VDD LANE_B 50
Ren VDD EN 1k

* trim pins through 1k from VDD (bit k of code set) or VSS
Vtrim0 TRIMSRC0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 TRIMSRC1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 TRIMSRC2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim3 TRIMSRC3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Rtrim0 TRIMSRC0 TRIM0 1k
Rtrim1 TRIMSRC1 TRIM1 1k
Rtrim2 TRIMSRC2 TRIM2 1k
Rtrim3 TRIMSRC3 TRIM3 1k

* Tian's probe
Vprobe LOOPB LOOPA dc 0 ac 1
Iprobe 0 LOOPB dc 0 ac 0
