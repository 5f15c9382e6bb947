* NORSHA TDC core: the slow and fast gated rings, their arbiters and the catch (the drawn part)

* gated inverter: enable devices at the rails, twice the input devices, so the stack costs
* little; a held output keeps its charge through the input device and the cut-off rail node
.subckt tdc_ginv in out en enb vdd vss
xp1 pm enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ enable: twice xp2
xp2 out in pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p/n 2: equal rise and fall
xn2 out in nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide against the tap, arbiter and wire loads
xn1 nm en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ enable: twice xn2
.ends tdc_ginv

* logic gates of the block
.subckt tdc_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ minimum, p/n 2
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends tdc_inv

.subckt tdc_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ twice minimum: tap, keeps 3.5 GHz edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xp
.ends tdc_inv2

.subckt tdc_inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 4 times minimum: buffered node, counter clock
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xp
.ends tdc_inv4

.subckt tdc_inv12 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 45 fF of enable gates in 40 ps
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=6.58 ps=6.58  $ as xp
.ends tdc_inv12

* y = not(a.b + c): ring enable, dropped by the catch node, forced on by the clear pulse
.subckt tdc_aoi21 a b c y vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ stack of two: twice minimum
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as xpa
xpc y c m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as xpa
xna y a n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ stack of two: twice minimum
xnb n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xna
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends tdc_aoi21

* true single-phase clocked flip-flop, rising edge: qb takes not d; reset pulls y low and qb
* high (q low). Fast enough for the 3.5 GHz rings: the arbiters and the counter bits
.subckt tdc_tspc d clk r rb q qb vdd vss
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
xo qb q vdd vss tdc_inv
cw_q q vss 1f  $ estimate: local wire
.ends tdc_tspc

* one ring: 3 gated inverters (odd: one travelling edge, a period of 6 stage delays), two
* inverters on every node (the tap t and the buffered node u, which alone feed the arbiters, so
* the ring sees only a fixed load), a third on node 0 to clock the counter; the realigning pull-down
.subckt tdc_ring en enb force n0 n1 n2 t0 t1 t2 u0 u1 u2 ck0 vdd vss
xg0 n2 n0 en enb vdd vss tdc_ginv
xg1 n0 n1 en enb vdd vss tdc_ginv
xg2 n1 n2 en enb vdd vss tdc_ginv
xt0 n0 t0 vdd vss tdc_inv2
xt1 n1 t1 vdd vss tdc_inv2
xt2 n2 t2 vdd vss tdc_inv2
xu0 t0 u0 vdd vss tdc_inv4
xu1 t1 u1 vdd vss tdc_inv4
xu2 t2 u2 vdd vss tdc_inv4
xk2 u0 ck0 vdd vss tdc_inv4
xf n0 force vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ beats the pfet stack of xg0 during clear
cw_n0 n0 vss 0.5f  $ estimate: ring wire, each node
cw_n1 n1 vss 0.5f
cw_n2 n2 vss 0.5f
cw_t0 t0 vss 0.5f  $ estimate: tap wire to the arbiters, each tap
cw_t1 t1 vss 0.5f
cw_t2 t2 vss 0.5f
cw_u0 u0 vss 0.5f
cw_u1 u1 vss 0.5f
cw_u2 u2 vss 0.5f
.ends tdc_ring

* slow-stage load: complementary MOS capacitor, so rising and falling edges see about the same
.subckt tdc_load node vdd vss
xn vss node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sets the Vernier step with xp
xp vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xn
.ends tdc_load

* catch: at one fast edge on node i the slow ring's edge of the same sense lies between nodes
* i-1 and i (node i-1 already moved, node i not yet), so the fast edge passed it inside stage i.
* Both samples come from the same clock edge: no pairing across time, no window
.subckt tdc_pass passed notyet armed x vss
xa x notyet m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ stack of three against the keeper
xb m1 passed m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xa
xc m2 armed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xa; steady during a catch, so at the foot
.ends tdc_pass

* dummy loads, so each tap and buffered node carries the same arbiter load in both rings: the
* fast ring's clock two flip-flops, the slow ring's feed two data inputs
.subckt tdc_likeclock node vdd vss
xp1 vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xm2 and xm4 of two flip-flops
xp2 vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4 vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 vss node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xm6 and xm8 of two flip-flops
xn2 vss node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 vss node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn4 vss node vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends tdc_likeclock

.subckt tdc_likedata node vdd vss
xp vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as the data gates xm1, xm3
xn vss node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends tdc_likedata

* START (buffered) starts the slow ring, the STOP flop's inverted output starts the fast one;
* the rings stop at the catch and hold their phase; clrp and force realign them
.subckt tdc_core start_i stopqb clrp force caught stap2 stap1 stap0 ftap2 ftap1 ftap0 vdd vss

* catch node: precharged while START is low, kept by a weak pfet, discharged by a pass
xpc catchb start_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge within 0.2 ns
xkp catchb caught vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper: holds the precharge for 10 ns, a stack beats it
xci catchb caught vdd vss tdc_inv
cw_catch catchb vss 3f  $ estimate: catch line along the rings
* arbiters: at each fast edge two flip-flops sample the slow ring: node i (the decision, its
* inverted output straight from the dynamic node, so it settles first) and node i-1 (that the
* slow edge has already passed it, a stage of margin). Rising type on the buffered nodes u,
* falling type on the taps t (a rising tap is a falling node); held reset until the fast ring
* starts, so a held decision of the last conversion never catches
xqr0 su0 fu0 armr runf qr0 qrb0 vdd vss tdc_tspc
xqr1 su1 fu1 armr runf qr1 qrb1 vdd vss tdc_tspc
xqr2 su2 fu2 armr runf qr2 qrb2 vdd vss tdc_tspc
xqf0 sb0 fb0 armr runf qf0 qfb0 vdd vss tdc_tspc
xqf1 stap1 ftap1 armr runf qf1 qfb1 vdd vss tdc_tspc
xqf2 stap2 ftap2 armr runf qf2 qfb2 vdd vss tdc_tspc
xpr0 stap2 fu0 armr runf pr0 prb0 vdd vss tdc_tspc
xpr1 sb0 fu1 armr runf pr1 prb1 vdd vss tdc_tspc
xpr2 stap1 fu2 armr runf pr2 prb2 vdd vss tdc_tspc
xpf0 su2 fb0 armr runf pf0 pfb0 vdd vss tdc_tspc
xpf1 su0 ftap1 armr runf pf1 pfb1 vdd vss tdc_tspc
xpf2 su1 ftap2 armr runf pf2 pfb2 vdd vss tdc_tspc
xsb stopqb runf vdd vss tdc_inv12
xar runf armr vdd vss tdc_inv12
cw_runf runf vss 3f  $ estimate
cw_armr armr vss 3f  $ estimate
xls0 su0 vdd vss tdc_likeclock
xls1 su1 vdd vss tdc_likeclock
xls2 su2 vdd vss tdc_likeclock
xlt0 sb0 vdd vss tdc_likeclock
xlt1 stap1 vdd vss tdc_likeclock
xlt2 stap2 vdd vss tdc_likeclock
xlf0 fu0 vdd vss tdc_likedata
xlf1 fu1 vdd vss tdc_likedata
xlf2 fu2 vdd vss tdc_likedata
xlg0 fb0 vdd vss tdc_likedata
xlg1 ftap1 vdd vss tdc_likedata
xlg2 ftap2 vdd vss tdc_likedata
xlh0 fu0 vdd vss tdc_likedata
xlh1 fu1 vdd vss tdc_likedata
xlh2 fu2 vdd vss tdc_likedata
xli0 fb0 vdd vss tdc_likedata
xli1 ftap1 vdd vss tdc_likedata
xli2 ftap2 vdd vss tdc_likedata
* armed: some sample since the fast ring started saw the slow edge ahead (a q output high). A
* fast ring that starts just past the slow edge must not catch before it has gone a lap
xab armb runf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge while the fast ring is held
xak armb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper, weak
xa0 armb qr0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ beats the keeper
xa1 armb qr1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xa0
xa2 armb qr2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xa0
xa3 armb qf0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xa0
xa4 armb qf1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xa0
xa5 armb qf2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xa0
xai armb armed vdd vss tdc_inv
cw_armb armb vss 2f  $ estimate
* a pass in stage i at a rising fast node: slow i-1 low and slow i still low; at a falling one:
* slow i-1 high and slow i still high
xc0r pr0 qrb0 armed catchb vss tdc_pass
xc1r pr1 qrb1 armed catchb vss tdc_pass
xc2r pr2 qrb2 armed catchb vss tdc_pass
xc0f pf0 qfb0 armed catchb vss tdc_pass
xc1f pf1 qfb1 armed catchb vss tdc_pass
xc2f pf2 qfb2 armed catchb vss tdc_pass

* ring enables: run until the catch node falls; one driver a ring, equal loads
xes start_i catchb clrp ensx vdd vss tdc_aoi21
xes1 ensx ens vdd vss tdc_inv12
xes2 ens ensb vdd vss tdc_inv12
xef runf catchb clrp enfx vdd vss tdc_aoi21
xef1 enfx enf vdd vss tdc_inv12
xef2 enf enfb vdd vss tdc_inv12
cw_ens ens vss 3f  $ estimate: enable lines along each ring
cw_ensb ensb vss 3f
cw_enf enf vss 3f
cw_enfb enfb vss 3f

* rings: identical; the slow one carries a load on each stage
xrs ens ensb force s0 s1 s2 sb0 stap1 stap2 su0 su1 su2 stap0 vdd vss tdc_ring
xrf enf enfb force f0 f1 f2 fb0 ftap1 ftap2 fu0 fu1 fu2 ftap0 vdd vss tdc_ring
xl0 s0 vdd vss tdc_load
xl1 s1 vdd vss tdc_load
xl2 s2 vdd vss tdc_load

.ends tdc_core
