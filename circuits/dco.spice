* NORSHA DCO: 4-stage pseudo-differential ring, binary band caps, thermometer fine caps

* one ring stage: two inverters and a cross-coupled latch
.subckt dco_stage inp inn outp outn vr vss
xmpp outp inp vr vr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ min length: at 0.3 um the pfet is 2.3x weaker and the top band is lost
xmpn outp inp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x min length for flicker; width sets the ps per fF of the fine unit
xmnp outn inn vr vr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmpp
xmnn outn inn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xmpn
xmlpp outp outn vr vr sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ latch 0.3 of the main inverter
xmlpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ latch 0.3 of the main inverter
xmlnp outn outp vr vr sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xmlpp
xmlnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xmlpn
cw_p outp vss 4f  $ estimate: stage output wire
cw_n outn vss 4f  $ estimate: stage output wire
.ends dco_stage

* first ring stage: as dco_stage, gated by en; disabled it rests at outp high, outn low,
* a differential state, so the ring restarts in its differential mode
.subckt dco_stage_en inp inn outp outn en enb vr vss
xmpp outp inp vr vr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as dco_stage
xmpn outp inp xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as dco_stage
xmpg xp en vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ series enable, 3x wide to keep the pull-down
xmph outp en vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds outp high when disabled
xmnp outn inn xn vr sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as dco_stage
xmng xn enb vr vr sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ series enable, 3x wide to keep the pull-up
xmnn outn inn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as dco_stage
xmnh outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds outn low when disabled
xmlpp outp outn vr vr sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as dco_stage
xmlpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as dco_stage
xmlnp outn outp vr vr sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as dco_stage
xmlnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as dco_stage
cw_p outp vss 4f  $ estimate: stage output wire
cw_n outn vss 4f  $ estimate: stage output wire
.ends dco_stage_en

* four unit band caps; every band bit is built of this one unit, so that the MIM edge spread of
* the cap corners scales all bits alike and keeps them binary
.subckt dco_cap4 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit, 6.0 fF: sets the band step, 1/3.2 of the fine range at tt
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
.ends dco_cap4

* band cap on one ring node: a unit MIM to a switch that grounds it while its line is high
* (the line is the inverted band bit, so a one removes the cap and the ring speeds up); while
* the switch is off, a keeper ties the plate to its ring node, so the plate has a DC path and the
* cap is shorted instead of floating
.subckt dco_band_1 node line keep vss
xc node x sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xs x line vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.16 as=0.16 pd=1.66 ps=1.66  $ smallest switch, 10 ps with its unit, least off-state residue
xk x keep node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.0609 pd=0 ps=0.42  $ unit keeper: its plate side is the switch's drain, drawn as one strip; node side shared with a neighbour
.ends dco_band_1

* band bits 7..3 on one ring node; a bit's switches and keepers are its units' devices side by
* side, the plates' diffusions apart, so that its off-state residue scales with the units too
.subckt dco_band_node node line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss
xc7a node x7 dco_cap4
xc7b node x7 dco_cap4
xc7c node x7 dco_cap4
xc7d node x7 dco_cap4
xs7 x7 line7 vss vss sky130_fd_pr__nfet_01v8 w=8.56 l=0.15 ad=2.56 as=2.56 pd=26.56 ps=26.56  $ 16 unit switches, drawn apart
xk7 x7 keep7 node vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=0 as=0.974 pd=0 ps=6.72  $ 16 unit keepers: plate sides are the switches' drains, node sides shared in pairs
xc6a node x6 dco_cap4
xc6b node x6 dco_cap4
xs6 x6 line6 vss vss sky130_fd_pr__nfet_01v8 w=4.28 l=0.15 ad=1.28 as=1.28 pd=13.28 ps=13.28  $ 8 unit switches, drawn apart
xk6 x6 keep6 node vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0 as=0.487 pd=0 ps=3.36  $ 8 unit keepers, as xk7
xc5a node x5 dco_cap4
xs5 x5 line5 vss vss sky130_fd_pr__nfet_01v8 w=2.14 l=0.15 ad=0.64 as=0.64 pd=6.64 ps=6.64  $ 4 unit switches, drawn apart
xk5 x5 keep5 node vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0 as=0.244 pd=0 ps=1.68  $ 4 unit keepers, as xk7
xc4a node x4 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xc4b node x4 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xs4 x4 line4 vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=0.15 ad=0.32 as=0.32 pd=3.32 ps=3.32  $ 2 unit switches, drawn apart
xk4 x4 keep4 node vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.122 pd=0 ps=0.84  $ 2 unit keepers, as xk7
xc3 node x3 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58  $ unit
xs3 x3 line3 vss vss sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.16 as=0.16 pd=1.66 ps=1.66  $ 1 unit switch
xk3 x3 keep3 node vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.0609 pd=0 ps=0.42  $ 1 unit keeper, as xk7
.ends dco_band_node

* eight fine units, one on each ring node, p and n sides alternating: nfet gate caps with
* the channel on the code pin (a one keeps the channel off and speeds the ring up)
.subckt dco_fine_row f7 f6 f5 f4 f3 f2 f1 f0 p1 n1 p2 n2 p3 n3 p4 n4 vss
xf0 f0 p1 f0 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ near the smallest device: about 240 kHz at 800 MHz at tt, a little under the 250 kHz budget
xf1 f1 n1 f1 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf2 f2 p2 f2 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf3 f3 n2 f3 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf4 f4 p3 f4 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf5 f5 n3 f5 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf6 f6 p4 f6 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
xf7 f7 n4 f7 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.175 ad=0.126 as=0.126 pd=1.45 ps=1.45  $ one fine LSB
.ends dco_fine_row

* band line driver: inverts the band bit onto the switch gates; the keeper gates get vbk while
* the bit is high
.subckt dco_band_drv in line keep vbk vdd vss
xmp line in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to 70 fF of switch gates within 0.2 ns
xmn line in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ up to 70 fF of switch gates within 0.2 ns
xka keep in vbk vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ passes vbk to up to 70 fF of keeper gates
xkb keep line vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ keepers off while the switch is on
.ends dco_band_drv

* output buffer: small sense inverter, then a driver
.subckt dco_outbuf in out vdd vss
xm1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78  $ threshold near the middle of the ring swing, for CKOUT duty
xm1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ light load on the ring node
xm2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives about 40 fF with sharp edges
xm2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78  $ drives about 40 fF with sharp edges
cw_mid mid vss 1f  $ estimate: local wire
.ends dco_outbuf

.subckt dco en band7 band6 band5 band4 band3 band2 band1 band0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vbp vbn outp outn vdd vss

* enable
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ drives the stage-1 enable gates
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ drives the stage-1 enable gates

* ring supply: a plain header and a lighter one starved from the bias, whose gate is filtered
* so that ring ripple coupled through its gate-drain cap doesn't move the shared bias line
xrf vbp vg vss sky130_fd_pr__res_high_po w=0.69 l=60  $ about 28 kohm
xcf vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.5 pF: 14 ns with xrf, settles well within a band search step
xmhd vr vss vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ carries most of the ring current, about 0.1 V drop
xmhs vr vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ bias share about 1/8, so a bias wobble moves the ring little
xcvr vss vr vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 0.85 pF decoupling of the ring supply
cw_vr vr vss 20f  $ estimate: ring supply rail

* ring, twisted at the last stage
xs1 n4 p4 p1 n1 en enb vr vss dco_stage_en
xs2 p1 n1 p2 n2 vr vss dco_stage
xs3 p2 n2 p3 n3 vr vss dco_stage
xs4 p3 n3 p4 n4 vr vss dco_stage

* keeper gate level: vbk sits a little over one keeper threshold above ground, from a
* diode-connected copy of the keeper fed from the bias, so a keeper turns on only near the bottom
* of the ring swing in every corner; its channel then adds little load to the node
xmkp vbk vg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ mirrors the bias core, about 20 uA
xmkn vbk vbk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78  $ keeper device, 5 units wide: a little over threshold at 20 uA, 0.76 V at tt
xck vdd vbk vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 1 pF: keeper gates switched at a band change move vbk little, back within a few ns

* band lines
xd7 band7 line7 keep7 vbk vdd vss dco_band_drv
xd6 band6 line6 keep6 vbk vdd vss dco_band_drv
xd5 band5 line5 keep5 vbk vdd vss dco_band_drv
xd4 band4 line4 keep4 vbk vdd vss dco_band_drv
xd3 band3 line3 keep3 vbk vdd vss dco_band_drv
xd2 band2 line2 keep2 vbk vdd vss dco_band_drv
xd1 band1 line1 keep1 vbk vdd vss dco_band_drv
xd0 band0 line0 keep0 vbk vdd vss dco_band_drv

* band bits 7..3 on every node, bit 2 on four nodes, bit 1 on two, bit 0 on one. p1 and n1 come
* from the enabled first stage, whose series devices make a femtofarad there count more, so
* bit 2 has both of them and bit 1 one: the carries into bits 1 and 2 then come out equal
xb2a p1 line2 keep2 vss dco_band_1
xb2b n1 line2 keep2 vss dco_band_1
xb2c p3 line2 keep2 vss dco_band_1
xb2d n3 line2 keep2 vss dco_band_1
xb1a p2 line1 keep1 vss dco_band_1
xb1b n1 line1 keep1 vss dco_band_1
xb0a p4 line0 keep0 vss dco_band_1
xbn1 p1 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn2 n1 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn3 p2 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn4 n2 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn5 p3 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn6 n3 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn7 p4 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node
xbn8 n4 line7 line6 line5 line4 line3 keep7 keep6 keep5 keep4 keep3 vss dco_band_node

* fine bank, eight units a row
xfr0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr1 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr2 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr3 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr4 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr5 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr6 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row
xfr7 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 p1 n1 p2 n2 p3 n3 p4 n4 vss dco_fine_row

* outputs from stage 2, the same load on both sides
xop p2 outp vdd vss dco_outbuf
xon n2 outn vdd vss dco_outbuf
cw_outp outp vss 10f  $ estimate: output wire to the pin
cw_outn outn vss 10f  $ estimate: output wire to the pin
.ends dco
