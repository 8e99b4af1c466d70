* current-mode H-bridge with its top current source
.subckt hbridge PADP PADN TOP TAIL PGATE GPP GPN GNP GNN VDD VSS

* top source
* lvt, L = 0.5 um: 4.5 mA at 0.5 V of headroom with PGATE near 0.8 V at ss_cold; 40 fingers of 20 um
XMT TOP PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=0.5 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2

* pmos switches
* 480 um drops under 0.1 V at 4.5 mA with 0.3 V of overdrive at ss_cold; wells on VDD, so a pad driven to VDD forward-biases no junction
XMPP PADP GPP TOP VDD sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5
XMPN PADN GPN TOP VDD sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5

* nmos switches
* 120 um drops under 0.1 V at 5.6 mA at ff_hot with the source at 0.52 V
XMNP PADP GNP TAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMNN PADN GNN TAIL VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
.ends hbridge
