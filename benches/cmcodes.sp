* common-mode loop gain at each of the 16 trim codes, broken between the cmfb output and PGATE as in cmloop
.include ../cells/dentx_tx.spice
.include loop_frame.inc
.include static_one.nodeset

* KLU and a start straight from gmin stepping gave the same figures as the default solver and the
* plain Newton start in 45% less CPU time (tt, schematic).
.option klu noopiter

Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE LOOPA LOOPB VBN VBN VDD VDD VSS dentx_tx_open

* Each code gets its own operating point (static one) and both injections; dentx.loop --codes 16
* reads loop_op_K, loop_v_K and loop_i_K for K = 0 to 15.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let vod_mv = (v(padp) - v(padn)) * 1e3
  let vos_v = (v(padp) + v(padn)) / 2
  wrdata loop_op_{$code}.txt vod_mv vos_v
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 1k 10g
  let va = v(loopa)
  let vb = v(loopb)
  let ip = i(vprobe)
  wrdata loop_v_{$code}.txt va vb ip
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 1k 10g
  let va = v(loopa)
  let vb = v(loopb)
  let ip = i(vprobe)
  wrdata loop_i_{$code}.txt va vb ip
  destroy all
end
.endc
.end
