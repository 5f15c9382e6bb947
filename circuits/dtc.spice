* NORSHA DTC: capacitor-loaded inverter chain, 10-bit binary switched MOS loads

* fixed inverter: input buffer and the isolating stage after each loaded node
.subckt dtc_fixed in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on the loaded node; restores its slow edge
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as xp, p/n 2
.ends dtc_fixed

* isolating stage after a loaded node: three inverters, so the next driver sees nearly the
* same edge whatever the load before it (behind a single inverter, two adjacent loaded nodes
* gave more delay together than apart)
.subckt dtc_isolate in out vdd vss
xa in mid1 vdd vss dtc_fixed
xb mid1 mid2 vdd vss dtc_fixed
xc mid2 out vdd vss dtc_fixed
cw_mid1 mid1 vss 1f
cw_mid2 mid2 vss 1f
.ends dtc_isolate

* driver of one loaded node; the measured edge rises here, so the pfet sets the step
.subckt dtc_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ with cap_128: about 2.9 ps a unit at tt
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ weak n side: slows the unmeasured edge, so less pulse shrink
.ends dtc_driver

* switched load: transmission gate to a plate with equal n and p gate caps, so both edges
* see the cap over the whole first half of their swing; local inverters keep the code pin
* to one small gate a cell and keep the switch gates stiff
.subckt dtc_cap128 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xsn node bitr plate vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ switch: n half the cap width keeps the plate lag small
xsp node bitb plate vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ switch: p twice n
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 128 units; inverted while the plate is high
xcp vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 128 units; inverted while the plate is low
.ends dtc_cap128

.subckt dtc_cap64 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xsn node bitr plate vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ as cap_128, scaled
xsp node bitb plate vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as cap_128, scaled
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 64 units, trimmed on its own node
xcp vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 64 units, trimmed on its own node
.ends dtc_cap64

.subckt dtc_cap32 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xsn node bitr plate vss sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.39 as=0.39 pd=3.26 ps=3.26  $ as cap_128, scaled
xsp node bitb plate vdd sky130_fd_pr__pfet_01v8 w=2.67 l=0.15 ad=0.77 as=0.77 pd=5.92 ps=5.92  $ as cap_128, scaled
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92  $ 32 units, trimmed on its own node
xcp vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92  $ 32 units, trimmed on its own node
.ends dtc_cap32

.subckt dtc_cap16 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xsn node bitr plate vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.21 as=0.21 pd=2.02 ps=2.02  $ as cap_128, scaled
xsp node bitb plate vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.42 as=0.42 pd=3.48 ps=3.48  $ as cap_128, scaled
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48  $ 16 units, trimmed
xcp vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48  $ 16 units, trimmed
.ends dtc_cap16

.subckt dtc_cap8 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xsn node bitr plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch from here down
xsp node bitb plate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum switch
xcn vss plate vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88  $ 8 units, trimmed
xcp vdd plate vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=1 ad=0.19 as=0.19 pd=1.88 ps=1.88  $ 8 units, trimmed
.ends dtc_cap8

* the three smallest loads: a minimum switch alone would weigh 2 to 3 units, so these are
* gate caps on the node with their channel tied to a code line (n channel at 0 and p channel
* at vdd when on; a line at the other rail keeps the channel off)
.subckt dtc_mos4 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xcn bitb node bitb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 4 units
xcp bitr node bitr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 4 units
.ends dtc_mos4

.subckt dtc_mos2 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xcn bitb node bitb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 2 units
xcp bitr node bitr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 2 units
.ends dtc_mos2

.subckt dtc_mos1 bit node vdd vss
xib bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xibn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xir bitr bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xirn bitr bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static: minimum
xcn bitb node bitb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.21 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1 unit
xcp bitr node bitr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.21 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1 unit
.ends dtc_mos1

* Loaded nodes a1..a10, each with one driver, its switched load and one or three inverters
* after it. Bits 9, 8, 7 are copies of cap_128 on a1..a7 (4, 2, 1), so their ratios are exact.
* A node's delay grows faster than its load (the plate follows a slow edge more closely),
* so loads on one node don't add: bits 6 and 5 have nodes of their own, trimmed to a half
* and a quarter of cap_128, and only bits 4..0 (31 units) share a10. Three inverters after
* each of a1..a7 keep adjacent nodes' delays apart; a8..a10, whose loads are small, keep one
* inverter, which saves delay at code 0. Every loaded node rises on the measured edge.
.subckt dtc in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out vdd vss
xin in n0 vdd vss dtc_fixed
xd1 n0 a1 vdd vss dtc_driver
xc1 code9 a1 vdd vss dtc_cap128
xf1 a1 b1 vdd vss dtc_isolate
xd2 b1 a2 vdd vss dtc_driver
xc2 code9 a2 vdd vss dtc_cap128
xf2 a2 b2 vdd vss dtc_isolate
xd3 b2 a3 vdd vss dtc_driver
xc3 code9 a3 vdd vss dtc_cap128
xf3 a3 b3 vdd vss dtc_isolate
xd4 b3 a4 vdd vss dtc_driver
xc4 code9 a4 vdd vss dtc_cap128
xf4 a4 b4 vdd vss dtc_isolate
xd5 b4 a5 vdd vss dtc_driver
xc5 code8 a5 vdd vss dtc_cap128
xf5 a5 b5 vdd vss dtc_isolate
xd6 b5 a6 vdd vss dtc_driver
xc6 code8 a6 vdd vss dtc_cap128
xf6 a6 b6 vdd vss dtc_isolate
xd7 b6 a7 vdd vss dtc_driver
xc7 code7 a7 vdd vss dtc_cap128
xf7 a7 b7 vdd vss dtc_isolate
xd8 b7 a8 vdd vss dtc_driver
xc8 code6 a8 vdd vss dtc_cap64
xf8 a8 b8 vdd vss dtc_fixed
xd9 b8 a9 vdd vss dtc_driver
xc9 code5 a9 vdd vss dtc_cap32
xf9 a9 b9 vdd vss dtc_fixed
xd10 b9 a10 vdd vss dtc_driver
xc104 code4 a10 vdd vss dtc_cap16
xc103 code3 a10 vdd vss dtc_cap8
xc102 code2 a10 vdd vss dtc_mos4
xc101 code1 a10 vdd vss dtc_mos2
xc100 code0 a10 vdd vss dtc_mos1
xf10 a10 b10 vdd vss dtc_fixed
xout b10 out vdd vss dtc_driver
* estimated wire loads: a loaded node runs along its switch row, a fixed node is short
cw_n0 n0 vss 1f
cw_a1 a1 vss 4f
cw_a2 a2 vss 4f
cw_a3 a3 vss 4f
cw_a4 a4 vss 4f
cw_a5 a5 vss 4f
cw_a6 a6 vss 4f
cw_a7 a7 vss 4f
cw_a8 a8 vss 4f
cw_a9 a9 vss 4f
cw_a10 a10 vss 4f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1f
cw_b3 b3 vss 1f
cw_b4 b4 vss 1f
cw_b5 b5 vss 1f
cw_b6 b6 vss 1f
cw_b7 b7 vss 1f
cw_b8 b8 vss 1f
cw_b9 b9 vss 1f
cw_b10 b10 vss 1f
.ends dtc
