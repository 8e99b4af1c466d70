# dentx transmitter pad

dentx is a current-mode differential transmitter pad for SKY130 that sends 800 Mb/s NRZ with a 400 mV swing (VOD) into a 100 ohm termination, from one 1.7 to 1.9 V supply between -40 and 125 C. It serves a chip-to-chip serial link, and it is built to be trimmed and checked quickly on a production tester.

What sets it apart from the usual open SerDes pad:

- The swing is trimmable. A 4-bit binary tail trim in 3% steps (-24% to +21%) lets the tester bring VOD within 5% of 400 mV at every corner by a binary search of four pins.
- It comes with its own test-mode sequencer, a small synthesised block that the tester drives with two mode pins. It gives a static one, a static zero and a PRBS7 pattern, so VOD, VOS and the eye can be measured without the chip's data path.
- The ESD clamp is a cell of its own (a ringed grounded-gate NMOS), so it can be characterised alone and reused by the receiver pad.
- Every analog block is hand-written SPICE on the kit's devices, and the H-bridge, the tail with its trim array and both clamps are drawn and resimulated extracted.

## Block diagram

```
                                                     VDD
                                                      |
  VREF ---> [bias] --VCMREF--> [cmfb] --PGATE--> +------------+
               |                  ^              |  hbridge   |---+--- PADP --[clamp]-- VSS
               | VBN, VBC         |  sense       |  top source|   |
               v                  +--------------|  4 switches|---+--- PADN --[clamp]-- VSS
  TRIM[3:0] -> [tail] ----------- TAIL --------> +------------+
                                                       ^ four gate drives
  CLK ---------+--------------> [ser2] ---> [predrv] ---+
               |                  ^ LANE_A, LANE_B
               v                  |
  RST_N, MODE[1:0] -> [dentx_seq] +
  DATA_A, DATA_B ---> (mission lanes)
```

A 1.2 V reference across an on-chip poly resistor sets a 40 uA reference current, which the tail copies 76 to 121 times according to the trim code (100 times at code 8). The H-bridge steers the tail current through the receiver's termination in one direction or the other. A common-mode loop senses the pad midpoint and moves the top current source until the output common mode (VOS) equals 0.9 V, tapped from the same reference string. The serialiser takes two half-rate lanes at 400 MHz and the predriver splits the serial bit into four gate drives, so that one PMOS and one NMOS switch conduct through every transition.

## Pins

### dentx_tx (analog pad)

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for every block |
| VREF | input | 1.2 V, high impedance | reference from the tester or the chip's bandgap |
| CLK | input | CMOS, 400 MHz | serialiser clock, both edges used |
| LANE_A, LANE_B | input | CMOS, 400 Mb/s each | half-rate lanes, captured on the rising CLK edge; LANE_A is sent while CLK is low, LANE_B while it is high |
| TRIM3 to TRIM0 | input | CMOS, static | tail trim, binary, code 8 nominal |
| PADP, PADN | output | 0.9 V common mode | differential pair into 100 ohm at the receiver |

### dentx_seq (test-mode sequencer, synthesised)

| Pin | Direction | Function |
|---|---|---|
| clk | input | the same 400 MHz clock as CLK |
| rst_n | input | active-low reset from the tester, asynchronous; hold it for at least one clock cycle with the clock running |
| mode[1:0] | input | test mode from the tester, synchronised inside (table below) |
| data_a, data_b | input | the chip's mission lanes, from rising-edge flip-flops of clk |
| lane_a, lane_b | output | to LANE_A and LANE_B, launched on the falling clk edge |

| mode | Name | Lanes |
|---|---|---|
| 00 | mission | data_a and data_b pass through |
| 01 | static one | both lanes high, so PADP is above PADN |
| 10 | static zero | both lanes low (also the state after reset) |
| 11 | PRBS7 | x^7 + x^6 + 1 from the all-ones seed, two bits a clock, lane_a carrying the earlier bit; the pattern restarts from the seed whenever the mode is entered |

## Tester procedure

The load board terminates PADP and PADN in 100 ohm across them, as the receiver does, and reads each pad with a high-impedance voltmeter. VOD is V(PADP) - V(PADN) and VOS is their mean. Every wait below is 2 us, the start-up limit of the pad. Start-up itself settles within 300 ns at the slowest corner (startup bench), and a mode change reaches the lanes after four clock cycles (10 ns). The settling after a single trim change was not simulated on its own, so the 2 us wait also covers it.

1. Apply VDD, VREF = 1.2 V and the 400 MHz clock to CLK and clk. Set TRIM3 to TRIM0 to 1000 (code 8), hold rst_n low for at least one clock cycle, and set mode to 01 (static one).
2. Release rst_n and wait. Read VOD and VOS in the static one. VOD at code 8 is the untrimmed swing, and its error from 400 mV is logged.
3. Search the trim code from the top bit down. For each of TRIM3, TRIM2, TRIM1 and TRIM0, set the bit, wait, read VOD and keep the bit if VOD is at most 400 mV. Then read the code one above the result and keep whichever of the two is nearer to 400 mV. The search takes five reads (benches/trim.py runs the same search on the transistors).
4. Hold the code found. Read VOD and VOS again in the static one, then set mode to 10 (static zero), wait, and read both in the static zero. The part passes if |VOD| is 380 to 420 mV and VOS 0.84 to 0.96 V in both states.
5. Set mode to 11 (PRBS7) and measure the eye at 800 Mb/s with the tester's sampler or an oscilloscope: at least 600 mV of differential height and 0.7 UI of width, and no bit error against x^7 + x^6 + 1. The pattern starts from the all-ones seed each time the mode is entered.
6. Store the code in the chip (fuses or a register outside this block), and set mode to 00 (mission) for the chip's own data.

The clamp and switch leakage cannot be read through the pads while the bridge runs, because one switch on each pad always conducts, so a forced pad passes the whole tail current. Both are therefore characterised by simulation only (leak bench, clamp alone and bridge alone with its switches off) and are not a production test. A pad leakage or IDDQ test would need a driver-disable mode, which this design does not have.
