.subckt ptat IOUT VBT EN EN_B LOOPA LOOPB VDD VSS
* LOOPA (the OTA output) and LOOPB (the core's PMOS gates) are separate pins, so the loop bench
* can break the loop there; every other instance joins them.

* CORE
* The OTA holds the emitter of XQONE and the top of XRPTAT at one voltage, so dVBE = VT ln 8 sits across XRPTAT.
XQONE VSS VSS e_one sky130_fd_pr__pnp_05v5_W3p40L3p40                                     $ one unit
XQEIGHT1 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40                                $ eight separate units, since mult only scales mismatch
XQEIGHT2 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT3 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT4 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT5 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT6 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT7 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XQEIGHT8 VSS VSS e_eight sky130_fd_pr__pnp_05v5_W3p40L3p40
XRPTAT r_top e_eight VSS sky130_fd_pr__res_high_po w=1.41 l=34                            $ 8.2 kohm, so about 6.9 uA at 27 C, 17% of the unit current
XMPONE e_one LOOPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.44 as=1.44 pd=9.44 ps=9.44    $ only a PMOS above the emitter, so 0.8 V is left at 1.7 V and -40 C
XMPEIGHT r_top LOOPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.44 as=1.44 pd=9.44 ps=9.44   $ matches XMPONE; both drains sit at the emitter voltage; the three core PMOS are four fingers each, interdigitated

* OTA
XMTAIL ota_tail VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.36 as=0.36 pd=2.72 ps=2.72                $ a quarter of the VBT diode, about 7 uA
XMINEIGHT ota_mirror r_top ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=2.88 as=1.44 pd=17.44 ps=8.72   $ 32 um2 for about 1 mV of offset against 54 mV; lvt for the 0.56 V input at 125 C
XMINONE LOOPA e_one ota_tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.44 as=1.44 pd=8.72 ps=8.72     $ matches XMINEIGHT
XMLOADD ota_mirror ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.36 as=0.18 pd=2.72 ps=1.36       $ long and narrow, so its VSG nears the core PMOS and the output drains match; the diode is on the side of XRPTAT, so a high r_top raises LOOPA
XMLOADO LOOPA ota_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.36 as=0.18 pd=2.72 ps=1.36          $ matches XMLOADD

* OUTPUT
XMPOUT IOUT LOOPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=4 ad=1.44 as=1.44 pd=9.44 ps=9.44     $ 1:1 copy into the unit diode

* START-UP
* It acts in DC on the core's current, not on a VBE, which at -40 C hardly tells a core at tens of
* nanoamperes from a running one: a weak pull-up holds su high until four times a quarter copy of
* the core current sinks more than it, and XMSTART pulls the PMOS gates down while su is high.
XMSUCOPY su_sense LOOPB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2 ad=0.36 as=0.72 pd=2.72 ps=5.44   $ a quarter of XMPONE, in two fingers of 1 um
XMSUDIODE su_sense su_sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72  $ a quarter of XMSUSENSE, so the sense sinks the whole core current
XMSUPULL su EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1512 as=0.1512 pd=1.56 ps=1.56  $ 0.8 to 1.6 uA at -40 C, so the start-up lets go once the core carries 0.3 to 1.1 uA, a seventh of its running current or less; longer L leaves the model's bins at ss
XMSUSENSE su su_sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.44 as=1.44 pd=8.72 ps=8.72     $ four times the diode
XMSTART LOOPB su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56    $ standard Vt and weak, so a few tens of mV on su draw nothing from the gates

* DRIVER DISABLE
* With EN low the PMOS gates go to VDD; VBT is already held at VSS by the bias cell, which stops the OTA.
XMOFFPG LOOPB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72          $ core and copy off
XMOFFSU su EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.18 as=0.18 pd=1.72 ps=1.72      $ start-up off; its pull-up is cut too

.ends ptat
