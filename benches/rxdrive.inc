* receiver input drive: the bit source BITS (0 to 1) is shaped by an RC of 123 ps, which gives
* 170 ps from 20 to 80%, and drives each pad through 50 ohm. The emf is 209.5/109.5 of VID, so the
* pads see VID across the nominal 109.5 ohm termination; it was 205/105 before the termination was
* centred on its window, and the pads' VID is the stimulus that stays.
.param rx_gain = {209.5/109.5}
Rshape BITS SHAPED 1k
Cshape SHAPED 0 123f
Bdrivep PSRC 0 V = {cm} + {rx_gain}*{vid}*(v(SHAPED) - 0.5)
Bdriven NSRC 0 V = {cm} - {rx_gain}*{vid}*(v(SHAPED) - 0.5)
Rsourcep PSRC INP 50
Rsourcen NSRC INN 50
