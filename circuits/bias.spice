* NORSHA bias: beta multiplier with start-up

.subckt bias en vbp vbn vdd vss
* enable inverter
xmeni_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small logic inverter
xmeni_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small logic inverter

* beta multiplier core
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit nfet, long for matching and low flicker
xm2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ K = 4 against xm1
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet mirror 1:1, wide for headroom at 1.71 V
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pfet mirror diode
xr1 src vss vss sky130_fd_pr__res_high_po w=0.69 l=20  $ sets the core current near 20 uA at tt

* start-up
xmsu_p su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, a few uA
xmsu_n su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ releases start-up once vbn is up
xmsu_k vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ kick current into the pfet diode
xmsu_d su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ no kick while disabled

* disable clamps
xmoff_n vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ vbn to ground when off
xmoff_p vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ vbp to supply when off

.ends bias
