* on-chip termination, two matched halves with the centre tap to VSS through a MIM capacitor
.subckt term INP INN VSS

* P HALF
* Six 5.73 um segments in parallel make 54.8 ohm with the body, not the head, setting most of it,
* and spread a 3.5 mA loop current to about 0.1 mA per um of width.
XRP1 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52    $ 329 ohm each at tt, six in parallel make the half
XRP2 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52    $ length centres the poly's corner spread on the 90 to 132 ohm window
XRP3 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRP4 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRP5 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRP6 INP centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52

* N HALF
XRN1 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52    $ mirror of the P half
XRN2 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRN3 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRN4 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRN5 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52
XRN6 INN centre VSS sky130_fd_pr__res_high_po w=5.73 l=4.52

* CENTRE TAP FILTER
XCTAP1 centre VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2    $ 1 pF each, 2 pF in all
XCTAP2 centre VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends term
