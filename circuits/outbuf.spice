* NORSHA output buffer: CKOUT into 250 fF

.subckt outbuf in out vdd vss
xm1p a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ small input load on the DCO buffer
xm1n a in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ small input load on the DCO buffer
xm2p b a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ taper about 3
xm2n b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper about 3
xm3p out b vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ about 100 ps edges into 250 fF
xm3n out b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 100 ps edges into 250 fF
cw_a a vss 1f  $ estimate: local wire
cw_b b vss 2f  $ estimate: local wire
.ends outbuf
