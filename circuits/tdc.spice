* NORSHA TDC: gated-ring Vernier of two 3-stage rings that hold their phase between
* conversions. The drawn core (tdc_core) and the schematic control (tdc_ctl) are leaf cells of
* their own; decks include this level after them.

* raw outputs, read at REF fall: early (STOP already high at START rise), caught (catch-up came),
* ring periods counted as node 0 falls, inverted ring nodes (stap0 and ftap0 clock the counters)
.subckt tdc start stop zero clear early caught scnt4 scnt3 scnt2 scnt1 scnt0 fcnt4 fcnt3 fcnt2
+ fcnt1 fcnt0 stap2 stap1 stap0 ftap2 ftap1 ftap0 vdd vss
xctl start stop zero clear stap0 ftap0 start_i stopqb clrp force early scnt4 scnt3 scnt2 scnt1
+ scnt0 fcnt4 fcnt3 fcnt2 fcnt1 fcnt0 vdd vss tdc_ctl
xcore start_i stopqb clrp force caught stap2 stap1 stap0 ftap2 ftap1 ftap0 vdd vss tdc_core
cw_start_i start_i vss 2f  $ estimate: control to core, each line
cw_stopqb stopqb vss 2f
cw_clrp clrp vss 2f
cw_force force vss 2f
.ends tdc
