* NORSHA multi-modulus divider, /12 to /16: TSPC 3/4 prescaler, Johnson counter of its cycles
*
* Each prescaler cycle's length is decided at its last edge, three clk periods after DIV for
* the first cycle: that is the settling time of the DIV-clocked modulus register. DIV is set
* at the edge that starts cycle 0 and sync parks the divider two edges later, so the first
* DIV edge after a release comes M clk edges after sync falls, through two sync flops.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*W + 0.58 (contacted diffusion).

* ---- static gates ----------------------------------------------------------------------
.subckt mmd_inv a y vdd vss wn=0.5 wp=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
.ends mmd_inv

.subckt mmd_nand2 a b y vdd vss wn=0.84 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
.ends mmd_nand2

.subckt mmd_nand3 a b c y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
.ends mmd_nand3

.subckt mmd_nor2 a b y vdd vss wn=0.5 wp=2
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
.ends mmd_nor2

* inverted majority, mirror form: y = !(a.b + c.(a + b))
.subckt mmd_majn a b c y vdd vss wn=0.84 wp=1.5
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xp3 y c p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xp4 p2 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xp5 y b p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ sized at the instance
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xn3 y c n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xn4 n2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
xn5 y b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ sized at the instance
.ends mmd_majn

* ---- static flip-flops (counter and modulus register, at clk/3 and slower) ---------------
* rising edge; rst high forces q low at once
.subckt mmd_dffr d ck rst q vdd vss
xick ck ckb vdd vss mmd_inv wn=0.42 wp=0.84
xirs rst rstb vdd vss mmd_inv wn=0.42 wp=0.84
xt1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input gate, open while ck low
xt1p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input gate: minimum
xm2 m1 rstb m2 vdd vss mmd_nand2 wn=0.84 wp=0.84
xm3 m2 m3 vdd vss mmd_inv wn=0.42 wp=0.42
xtfn m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master keeper gate: minimum
xtfp m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master keeper gate: minimum
xt2n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave gate, open while ck high
xt2p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave gate: minimum
xq s1 rst q vdd vss mmd_nor2 wn=0.5 wp=1.5
xs2 q s2 vdd vss mmd_inv wn=0.42 wp=0.42
xtgn s2 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave keeper gate: minimum
xtgp s2 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave keeper gate: minimum
.ends mmd_dffr

.subckt mmd_dff d ck q vdd vss
xick ck ckb vdd vss mmd_inv wn=0.42 wp=0.84
xt1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input gate, open while ck low
xt1p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ input gate: minimum
xm2 m1 m2 vdd vss mmd_inv wn=0.5 wp=1
xm3 m2 m3 vdd vss mmd_inv wn=0.42 wp=0.42
xtfn m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master keeper gate: minimum
xtfp m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ master keeper gate: minimum
xt2n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave gate, open while ck high
xt2p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave gate: minimum
xq s1 q vdd vss mmd_inv wn=0.5 wp=1
xs2 q s2 vdd vss mmd_inv wn=0.42 wp=0.42
xtgn s2 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave keeper gate: minimum
xtgp s2 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave keeper gate: minimum
.ends mmd_dff

* ---- TSPC flip-flops (clk rate) ----------------------------------------------------------
* precharged stage and output latch; q = x sampled at the ck rising edge, floating while ck low
.subckt mmd_tspc_tail x ck q vdd vss
xpy y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge within half a period at ss
xnx y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ strong: y falls before the output stack dips a held-high q
xnc n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xnx
xpq q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ q rise sets the DIV and Q1 edges
xnq q ck n3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ weak: small dip on a held-high q
xny n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78  $ as xnq
.ends mmd_tspc_tail

* qn = !d
.subckt mmd_tspc_d d ck qn vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series: x rises within half a period
xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xp1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ small input load
xtail x ck qn vdd vss mmd_tspc_tail
.ends mmd_tspc_d

* prescaler first flop: q1 = !(q2.(q1 + m4)); states q1 q2: 10, 11, 01, (00 when m4), 10
.subckt mmd_tspc_p1 q2 q1 m4 ck q vdd vss
xn1 x q2 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xn2 n1 q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xn1
xn3 n1 m4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xn1
xp1 n2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to three p in series
xp2 n3 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp3 n2 m4 n3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp4 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xtail x ck q vdd vss mmd_tspc_tail
.ends mmd_tspc_p1

* prescaler second flop: q = !(q1 + hold) = Q2 inverted; hold parks Q2 high
.subckt mmd_tspc_p2 q1 hold ck q vdd vss
xn1 x q1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clk-rate input
xn2 x hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold is slow: minimum
xp1 n1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three p in series
xp2 n2 q1 n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp3 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xtail x ck q vdd vss mmd_tspc_tail
.ends mmd_tspc_p2

* DIV retiming flop: q = !(ab.(divb + q1b)): set by the end of cycle 3, held while Q1 is high
.subckt mmd_tspc_rt ab divb q1b ck q vdd vss
xn1 x ab n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xn2 n1 divb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xn1
xn3 n1 q1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xn1
xp1 n2 ab vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ up to three p in series
xp2 n3 divb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp3 n2 q1b n3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp4 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xtail x ck q vdd vss mmd_tspc_tail
.ends mmd_tspc_rt

* ---- the divider ---------------------------------------------------------------------------
.subckt mmd clk mod2 mod1 mod0 sync div vdd vss
* clock buffer: one small gate on the DCO buffer
xck0 clk ckb0 vdd vss mmd_inv wn=0.65 wp=1.3  $ one small gate on the DCO buffer
xck1 ckb0 ck vdd vss mmd_inv wn=2 wp=4  $ taper 3: drives about 40 fF of clock gates and wire
cw_ck ck vss 8f  $ estimate: clock spine to five TSPC flops and the load gate

* 3/4 prescaler; q1d and q2d float while ck is low, so each feeds one inverter first
xp1 q2 q1 m4 ck q1d vdd vss mmd_tspc_p1
xq1b q1d q1b vdd vss mmd_inv wn=1 wp=0.84  $ low threshold: ignores the dip of a held-high q1d
xq1 q1b q1 vdd vss mmd_inv wn=1 wp=2  $ drives both prescaler flops and the counter clocks
xp2 q1 hold ck q2d vdd vss mmd_tspc_p2
xq2 q2d q2 vdd vss mmd_inv wn=1 wp=0.84  $ low threshold, as xq1b
cw_q1 q1 vss 3f  $ estimate

* cycle counter, Johnson code a b: k = 0 (00), 1 (10), 2 (11), 3 (01)
xca bn q1 hold a vdd vss mmd_dffr
xcb a q1 hold b vdd vss mmd_dffr
xbn b bn vdd vss mmd_inv wn=0.42 wp=0.84  $ clk/3 rate: minimum

* /4 for this cycle: m4 = m2 + maj(m1, b, m0.a) + hold
xcn mr0 a cn vdd vss mmd_nand2 wn=0.84 wp=0.84  $ m4 has three clk periods: small gates
xc cn c vdd vss mmd_inv wn=0.42 wp=0.84  $ as xcn
xmj mr1 b c majb vdd vss mmd_majn  $ as xcn
xm2b mr2 m2b vdd vss mmd_inv wn=0.42 wp=0.84  $ as xcn
xm4 m2b majb holdb m4 vdd vss mmd_nand3 wn=1 wp=1  $ drives three TSPC input gates

* end of cycle 3: k = 3, Q1 low, and not the first low state of a /4 cycle
xk3 a bn k3 vdd vss mmd_nor2  $ counter rate: default sizes
xp q2 m4 p vdd vss mmd_nand2  $ on the one-period path from q2 to the retiming flop
xab k3 q1b p ab vdd vss mmd_nand3  $ as xp

* DIV retiming flop and output driver
xrt ab divb q1b ck dq vdd vss mmd_tspc_rt
xdb dq divb vdd vss mmd_inv wn=1 wp=1  $ strong n: the DIV rising edge; low threshold for the held-high dip
xdo divb div vdd vss mmd_inv wn=1.3 wp=2.6  $ DTC input (p 1 / n 0.5) and its route

* sync: two flops on clk
xs1 sync ck s1q vdd vss mmd_tspc_d
xs2 s1q ck ssd vdd vss mmd_tspc_d
xhb ssd holdb vdd vss mmd_inv wn=0.84 wp=0.84  $ low threshold, as xq1b
xh holdb hold vdd vss mmd_inv wn=0.84 wp=1.68  $ drives the counter resets, a TSPC input and the load gate
cw_hold hold vss 2f  $ estimate

* modulus register: loads at the DIV rising edge, and at every clk edge while held
xld1 hold ck ldn vdd vss mmd_nand2  $ default sizes: one more small gate on the clock net
xld ldn divb ld vdd vss mmd_nand2  $ drives three register clocks
xr2 mod2 ld mr2 vdd vss mmd_dff
xr1 mod1 ld mr1 vdd vss mmd_dff
xr0 mod0 ld mr0 vdd vss mmd_dff
.ends mmd
