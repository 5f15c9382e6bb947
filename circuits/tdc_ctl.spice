* NORSHA TDC control, kept schematic: START buffer, zero-mode selector, STOP delay and flop,
* early flop, clear pulse timer and the ripple period counters

* logic gates of the block
.subckt tdcc_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum, p/n 2
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends tdcc_inv

.subckt tdcc_inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 4 times minimum: buffered node, counter clock
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xp
.ends tdcc_inv4

* long inverter of the clear pulse timer
.subckt tdcc_invl a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ long: about 0.2 ns a stage
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, as xp
.ends tdcc_invl

.subckt tdcc_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two: twice minimum
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xna
.ends tdcc_nand2

.subckt tdcc_nor2 a b y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stack of two: twice minimum
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as xpa
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends tdcc_nor2

* static master-slave flip-flop, rising edge, asynchronous reset high (master and slave both
* cleared, so the output stays low when reset ends with the clock high)
.subckt tdcc_dffr d clk r q qb vdd vss
xc1 clk ckb vdd vss tdcc_inv
xc2 ckb cki vdd vss tdcc_inv
xt1n d ckb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master input gate, minimum
xt1p d cki a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xr1 r rb vdd vss tdcc_inv
xm1 a rb b vdd vss tdcc_nand2
xm2 b c vdd vss tdcc_inv
xt2n c cki a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master keeper gate, minimum
xt2p c ckb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xt3n b cki s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave input gate, minimum
xt3p b ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xs1 s r q vdd vss tdcc_nor2
xs2 q qb vdd vss tdcc_inv
xt4n qb ckb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave keeper gate, minimum
xt4p qb cki s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
cw_q q vss 1f  $ estimate: local wire
.ends tdcc_dffr

* true single-phase clocked flip-flop, rising edge: qb takes not d; reset pulls y low and qb
* high (q low). Fast enough for the 3.5 GHz rings: the arbiters and the counter bits
.subckt tdcc_tspc d clk r rb q qb vdd vss
xm1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ input stage, p side twice n
xm2 x clk a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xm1
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xm4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xm5 y x b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two: twice minimum
xm6 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xm5
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ output stage
xm8 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two: twice minimum
xm9 c y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xm8
xry y r vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ reset: beats the precharge xm4
xrq qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ reset: beats xm8, xm9
xo qb q vdd vss tdcc_inv
cw_q q vss 1f  $ estimate: local wire
.ends tdcc_tspc

.subckt tdc_ctl start stop zero clear stap0 ftap0 start_i stopqb clrp force early
+ scnt4 scnt3 scnt2 scnt1 scnt0 fcnt4 fcnt3 fcnt2 fcnt1 fcnt0 vdd vss

* START path and zero-mode selector; the selector's two NAND inputs match, so zero mode
* reads the same code as STOP at START
xi1 start startb vdd vss tdcc_inv
xi2 startb start_i vdd vss tdcc_inv
xz1 zero zerob vdd vss tdcc_inv
xm1 stop zerob nst vdd vss tdcc_nand2
xm2 start zero nsz vdd vss tdcc_nand2
xm3 nst nsz stop_m vdd vss tdcc_nand2
* fixed STOP delay: keeps zero mode above the floor, with the slow ring a few stages ahead
* when the fast ring starts
xd1 stop_m d1 vdd vss tdcc_inv
xd2 d1 d2 vdd vss tdcc_inv
xd3 d2 d3 vdd vss tdcc_inv
xd4 d3 stop_d vdd vss tdcc_inv
cw_d1 d1 vss 2f  $ estimate: delay line wire, and part of the fixed delay
cw_d2 d2 vss 2f
cw_d3 d3 vss 2f
* STOP is an edge: the flop is held reset while START is low, so an early STOP never starts
* the fast ring; the early flop says STOP was already high at START rise
xs1 vdd stop_d startb stopq stopqb vdd vss tdcc_dffr
xe1 nst early_d vdd vss tdcc_inv
xe2 early_d start_i vss early earlyb vdd vss tdcc_dffr
* clear pulse: about 1 ns from the rising edge of clear; the rings run with node 0 held low
* and settle to the same state; the counters reset; force outlasts the enable
xc1 clear c1 vdd vss tdcc_invl
xc2 c1 c2 vdd vss tdcc_invl
xc3 c2 c3 vdd vss tdcc_invl
xc4 c3 c4 vdd vss tdcc_invl
xc5 c4 c5 vdd vss tdcc_invl
xc6 clear c5 clrpb vdd vss tdcc_nand2
xc7 clrpb clrp vdd vss tdcc_inv4
xc8 clrp clrpd vdd vss tdcc_inv
xc9 clrpd clrpe vdd vss tdcc_inv
xc10 clrpe clrpf vdd vss tdcc_inv
xc11 clrpf force vdd vss tdcc_inv
* period counters: ripple, counting up on the fall of node 0 (tap 0 rises)
xcs0 scb0 stap0 clrp clrpn scnt0 scb0 vdd vss tdcc_tspc
xcs1 scb1 scb0 clrp clrpn scnt1 scb1 vdd vss tdcc_tspc
xcs2 scb2 scb1 clrp clrpn scnt2 scb2 vdd vss tdcc_tspc
xcs3 scb3 scb2 clrp clrpn scnt3 scb3 vdd vss tdcc_tspc
xcs4 scb4 scb3 clrp clrpn scnt4 scb4 vdd vss tdcc_tspc
xcf0 fcb0 ftap0 clrp clrpn fcnt0 fcb0 vdd vss tdcc_tspc
xcf1 fcb1 fcb0 clrp clrpn fcnt1 fcb1 vdd vss tdcc_tspc
xcf2 fcb2 fcb1 clrp clrpn fcnt2 fcb2 vdd vss tdcc_tspc
xcf3 fcb3 fcb2 clrp clrpn fcnt3 fcb3 vdd vss tdcc_tspc
xcf4 fcb4 fcb3 clrp clrpn fcnt4 fcb4 vdd vss tdcc_tspc
xcn clrp clrpn vdd vss tdcc_inv4

.ends tdc_ctl
