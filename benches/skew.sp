nesta skew: sampling instants of five channels on rising, falling and flat inputs
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice

* d is the ramp direction (1, -1, or 0 for the flat run at level c)
.param d=1 c=0

* from power-up: supplies ramp in 4 ns and each run starts from all nodes at zero, because the
* operating point does not converge for some mismatch samples at ss_cold. The first channel
* starts tracking 30 ns after power-up; started 10 ns after it, it sampled 40 ps late at ss_cold.
VDD vdd 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ck 50

* 0.1 V/ns through zero at each slot edge, 40.5 to 80.5 ns, reset in mid-slot
VINP srcp 0 pwl(0 {0.6+(-0.5*d+c)/2} 35.5n {0.6+(-0.5*d+c)/2} 45.45n {0.6+(0.495*d+c)/2} 45.5n {0.6+(-0.5*d+c)/2}
+ 55.45n {0.6+(0.495*d+c)/2} 55.5n {0.6+(-0.5*d+c)/2} 65.45n {0.6+(0.495*d+c)/2} 65.5n {0.6+(-0.5*d+c)/2}
+ 75.45n {0.6+(0.495*d+c)/2} 75.5n {0.6+(-0.5*d+c)/2} 85.45n {0.6+(0.495*d+c)/2})
VINN srcn 0 pwl(0 {0.6-(-0.5*d+c)/2} 35.5n {0.6-(-0.5*d+c)/2} 45.45n {0.6-(0.495*d+c)/2} 45.5n {0.6-(-0.5*d+c)/2}
+ 55.45n {0.6-(0.495*d+c)/2} 55.5n {0.6-(-0.5*d+c)/2} 65.45n {0.6-(0.495*d+c)/2} 65.5n {0.6-(-0.5*d+c)/2}
+ 75.45n {0.6-(0.495*d+c)/2} 75.5n {0.6-(-0.5*d+c)/2} 85.45n {0.6-(0.495*d+c)/2})
RINP srcp inp 50
RINN srcn inn 50

* sequence of the logic, launched 0.2 ns after its clock edge, through 1 kohm
* TRK stays high after the sample, so REL holds S_B open and the bottom plates at VREFP
* while the top plates are read, and CONV stays low to keep the comparators quiet
VPH php 0 pulse(0 {vdd} 28.2n 60p 60p 4.94n 10n)
RPH php phase 1k
VTRK0 trk0s 0 pwl(0 0 30.7n 0 30.76n {vdd})
VPRE0 pre0s 0 pwl(0 {vdd} 35.7n {vdd} 35.76n 0)
VTOP0 top0s 0 pwl(0 0 33.2n 0 33.26n {vdd} 43.2n {vdd} 43.26n 0)
RTRK0 trk0s trk0 1k
RPRE0 pre0s pre0 1k
RTOP0 top0s top0 1k
VTRK1 trk1s 0 pwl(0 0 40.7n 0 40.76n {vdd})
VPRE1 pre1s 0 pwl(0 {vdd} 45.7n {vdd} 45.76n 0)
VTOP1 top1s 0 pwl(0 0 43.2n 0 43.26n {vdd} 53.2n {vdd} 53.26n 0)
RTRK1 trk1s trk1 1k
RPRE1 pre1s pre1 1k
RTOP1 top1s top1 1k
VTRK2 trk2s 0 pwl(0 0 50.7n 0 50.76n {vdd})
VPRE2 pre2s 0 pwl(0 {vdd} 55.7n {vdd} 55.76n 0)
VTOP2 top2s 0 pwl(0 0 53.2n 0 53.26n {vdd} 63.2n {vdd} 63.26n 0)
RTRK2 trk2s trk2 1k
RPRE2 pre2s pre2 1k
RTOP2 top2s top2 1k
VTRK3 trk3s 0 pwl(0 0 60.7n 0 60.76n {vdd})
VPRE3 pre3s 0 pwl(0 {vdd} 65.7n {vdd} 65.76n 0)
VTOP3 top3s 0 pwl(0 0 63.2n 0 63.26n {vdd} 73.2n {vdd} 73.26n 0)
RTRK3 trk3s trk3 1k
RPRE3 pre3s pre3 1k
RTOP3 top3s top3 1k
VTRK4 trk4s 0 pwl(0 0 70.7n 0 70.76n {vdd})
VPRE4 pre4s 0 pwl(0 {vdd} 75.7n {vdd} 75.76n 0)
VTOP4 top4s 0 pwl(0 0 73.2n 0 73.26n {vdd} 83.2n {vdd} 83.26n 0)
RTRK4 trk4s trk4 1k
RPRE4 pre4s pre4 1k
RTOP4 top4s top4 1k

XCORE inp inn vrefp ck phase ckb vdd vdd vdd vdd vdd
+ trk4 trk3 trk2 trk1 trk0 top4 top3 top2 top1 top0 pre4 pre3 pre2 pre1 pre0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cmp4 cmp3 cmp2 cmp1 cmp0 rel4 rel3 rel2 rel1 rel0 vdd 0 nesta_core
CCMP0 cmp0 0 3f
CCMP1 cmp1 0 3f
CCMP2 cmp2 0 3f
CCMP3 cmp3 0 3f
CCMP4 cmp4 0 3f

.save v(xcore.g) v(xcore.xsamp.vsgp) v(xcore.xsamp.vsgn) v(srcp) v(srcn) v(vrefp)
+ v(xcore.xsamp.xs0.st) v(rel0) v(pre0) v(xcore.tp0) v(xcore.tn0)
+ v(xcore.xsamp.xs1.st) v(rel1) v(pre1) v(xcore.tp1) v(xcore.tn1)
+ v(xcore.xsamp.xs2.st) v(rel2) v(pre2) v(xcore.tp2) v(xcore.tn2)
+ v(xcore.xsamp.xs3.st) v(rel3) v(pre3) v(xcore.tp3) v(xcore.tn3)
+ v(xcore.xsamp.xs4.st) v(rel4) v(pre4) v(xcore.tp4) v(xcore.tn4)
.tran 0.1n 85n 0 0.1n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
let g = v(xcore.g)
let vsgp = v(xcore.xsamp.vsgp)
let vsgn = v(xcore.xsamp.vsgn)
let srcp = v(srcp)
let srcn = v(srcn)
let vrefp = v(vrefp)
let st0 = v(xcore.xsamp.xs0.st)
let rel0 = v(rel0)
let pre0 = v(pre0)
let tp0 = v(xcore.tp0)
let tn0 = v(xcore.tn0)
let st1 = v(xcore.xsamp.xs1.st)
let rel1 = v(rel1)
let pre1 = v(pre1)
let tp1 = v(xcore.tp1)
let tn1 = v(xcore.tn1)
let st2 = v(xcore.xsamp.xs2.st)
let rel2 = v(rel2)
let pre2 = v(pre2)
let tp2 = v(xcore.tp2)
let tn2 = v(xcore.tn2)
let st3 = v(xcore.xsamp.xs3.st)
let rel3 = v(rel3)
let pre3 = v(pre3)
let tp3 = v(xcore.tp3)
let tn3 = v(xcore.tn3)
let st4 = v(xcore.xsamp.xs4.st)
let rel4 = v(rel4)
let pre4 = v(pre4)
let tp4 = v(xcore.tp4)
let tn4 = v(xcore.tn4)
wrdata skew_up.txt g vsgp vsgn srcp srcn vrefp st0 rel0 pre0 tp0 tn0 st1 rel1 pre1 tp1 tn1 st2 rel2 pre2 tp2 tn2 st3 rel3 pre3 tp3 tn3 st4 rel4 pre4 tp4 tn4
alterparam d=-1
reset
run
let g = v(xcore.g)
let vsgp = v(xcore.xsamp.vsgp)
let vsgn = v(xcore.xsamp.vsgn)
let srcp = v(srcp)
let srcn = v(srcn)
let vrefp = v(vrefp)
let st0 = v(xcore.xsamp.xs0.st)
let rel0 = v(rel0)
let pre0 = v(pre0)
let tp0 = v(xcore.tp0)
let tn0 = v(xcore.tn0)
let st1 = v(xcore.xsamp.xs1.st)
let rel1 = v(rel1)
let pre1 = v(pre1)
let tp1 = v(xcore.tp1)
let tn1 = v(xcore.tn1)
let st2 = v(xcore.xsamp.xs2.st)
let rel2 = v(rel2)
let pre2 = v(pre2)
let tp2 = v(xcore.tp2)
let tn2 = v(xcore.tn2)
let st3 = v(xcore.xsamp.xs3.st)
let rel3 = v(rel3)
let pre3 = v(pre3)
let tp3 = v(xcore.tp3)
let tn3 = v(xcore.tn3)
let st4 = v(xcore.xsamp.xs4.st)
let rel4 = v(rel4)
let pre4 = v(pre4)
let tp4 = v(xcore.tp4)
let tn4 = v(xcore.tn4)
wrdata skew_down.txt g vsgp vsgn srcp srcn vrefp st0 rel0 pre0 tp0 tn0 st1 rel1 pre1 tp1 tn1 st2 rel2 pre2 tp2 tn2 st3 rel3 pre3 tp3 tn3 st4 rel4 pre4 tp4 tn4
alterparam d=0
alterparam c=0.25
reset
run
let g = v(xcore.g)
let vsgp = v(xcore.xsamp.vsgp)
let vsgn = v(xcore.xsamp.vsgn)
let srcp = v(srcp)
let srcn = v(srcn)
let vrefp = v(vrefp)
let st0 = v(xcore.xsamp.xs0.st)
let rel0 = v(rel0)
let pre0 = v(pre0)
let tp0 = v(xcore.tp0)
let tn0 = v(xcore.tn0)
let st1 = v(xcore.xsamp.xs1.st)
let rel1 = v(rel1)
let pre1 = v(pre1)
let tp1 = v(xcore.tp1)
let tn1 = v(xcore.tn1)
let st2 = v(xcore.xsamp.xs2.st)
let rel2 = v(rel2)
let pre2 = v(pre2)
let tp2 = v(xcore.tp2)
let tn2 = v(xcore.tn2)
let st3 = v(xcore.xsamp.xs3.st)
let rel3 = v(rel3)
let pre3 = v(pre3)
let tp3 = v(xcore.tp3)
let tn3 = v(xcore.tn3)
let st4 = v(xcore.xsamp.xs4.st)
let rel4 = v(rel4)
let pre4 = v(pre4)
let tp4 = v(xcore.tp4)
let tn4 = v(xcore.tn4)
wrdata skew_flat.txt g vsgp vsgn srcp srcn vrefp st0 rel0 pre0 tp0 tn0 st1 rel1 pre1 tp1 tn1 st2 rel2 pre2 tp2 tn2 st3 rel3 pre3 tp3 tn3 st4 rel4 pre4 tp4 tn4
.endc
.end
