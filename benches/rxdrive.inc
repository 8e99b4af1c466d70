* receiver input drive: the bit source BITS (0 to 1) is shaped by an RC of 123 ps, which gives
* 170 ps from 20 to 80%, and drives each pad through 50 ohm. The emf is 205/105 of VID, so the
* pads see VID across the nominal 105 ohm termination.
.param rx_gain = {205/105}
Rshape BITS SHAPED 1k
Cshape SHAPED 0 123f
Bdrivep PSRC 0 V = {cm} + {rx_gain}*{vid}*(v(SHAPED) - 0.5)
Bdriven NSRC 0 V = {cm} - {rx_gain}*{vid}*(v(SHAPED) - 0.5)
Rsourcep PSRC INP 50
Rsourcen NSRC INN 50
