* NORSHA reference buffer: REF_IN (50 ohm source, 0.4 ns edges, 2 pF at the pin) to REFCK

* four inverters tapering by about 2.5; the first is small since its input edge is slow
* (short-circuit current through it lasts the whole 0.4 ns edge)
.subckt refbuf in out vdd vss
xm1p a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ small: slow input edge, crowbar current
xm1n a in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ switching point near mid-supply with xm1p
xm2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58  $ taper about 2.5
xm2n b a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ taper about 2.5
xm3p c b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ taper about 2.5
xm3n c b vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58  $ taper about 2.5
xm4p out c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ edge under 80 ps into the START and REFCK loads
xm4n out c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ edge under 80 ps into the START and REFCK loads
* estimated wire loads inside the buffer
cw_a a vss 1f
cw_b b vss 2f
cw_c c vss 3f
.ends refbuf
