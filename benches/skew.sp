nesta skew: sampling instants of five channels on rising, falling and flat inputs
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice

* d is the ramp direction (1, -1, or 0 for the flat run at level c)
.param d=1 c=0

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ck 50

* 0.1 V/ns through zero at each slot edge, 15.5 to 55.5 ns, reset in mid-slot
VINP srcp 0 pwl(0 {0.6+(-0.5*d+c)/2} 10.5n {0.6+(-0.5*d+c)/2} 20.45n {0.6+(0.495*d+c)/2} 20.5n {0.6+(-0.5*d+c)/2}
+ 30.45n {0.6+(0.495*d+c)/2} 30.5n {0.6+(-0.5*d+c)/2} 40.45n {0.6+(0.495*d+c)/2} 40.5n {0.6+(-0.5*d+c)/2}
+ 50.45n {0.6+(0.495*d+c)/2} 50.5n {0.6+(-0.5*d+c)/2} 60.45n {0.6+(0.495*d+c)/2})
VINN srcn 0 pwl(0 {0.6-(-0.5*d+c)/2} 10.5n {0.6-(-0.5*d+c)/2} 20.45n {0.6-(0.495*d+c)/2} 20.5n {0.6-(-0.5*d+c)/2}
+ 30.45n {0.6-(0.495*d+c)/2} 30.5n {0.6-(-0.5*d+c)/2} 40.45n {0.6-(0.495*d+c)/2} 40.5n {0.6-(-0.5*d+c)/2}
+ 50.45n {0.6-(0.495*d+c)/2} 50.5n {0.6-(-0.5*d+c)/2} 60.45n {0.6-(0.495*d+c)/2})
RINP srcp inp 50
RINN srcn inn 50

* sequence of the logic, launched 0.2 ns after its clock edge, through 1 kohm
* TRK stays high after the sample, so REL holds S_B open and the bottom plates at VREFP
* while the top plates are read, and CONV stays low to keep the comparators quiet
VPH php 0 pulse(0 {vdd} 3.2n 60p 60p 4.94n 10n)
RPH php phase 1k
VTRK0 trk0s 0 pwl(0 0 5.7n 0 5.76n {vdd})
VPRE0 pre0s 0 pwl(0 {vdd} 10.7n {vdd} 10.76n 0)
VTOP0 top0s 0 pwl(0 0 8.2n 0 8.26n {vdd} 18.2n {vdd} 18.26n 0)
RTRK0 trk0s trk0 1k
RPRE0 pre0s pre0 1k
RTOP0 top0s top0 1k
VTRK1 trk1s 0 pwl(0 0 15.7n 0 15.76n {vdd})
VPRE1 pre1s 0 pwl(0 {vdd} 20.7n {vdd} 20.76n 0)
VTOP1 top1s 0 pwl(0 0 18.2n 0 18.26n {vdd} 28.2n {vdd} 28.26n 0)
RTRK1 trk1s trk1 1k
RPRE1 pre1s pre1 1k
RTOP1 top1s top1 1k
VTRK2 trk2s 0 pwl(0 0 25.7n 0 25.76n {vdd})
VPRE2 pre2s 0 pwl(0 {vdd} 30.7n {vdd} 30.76n 0)
VTOP2 top2s 0 pwl(0 0 28.2n 0 28.26n {vdd} 38.2n {vdd} 38.26n 0)
RTRK2 trk2s trk2 1k
RPRE2 pre2s pre2 1k
RTOP2 top2s top2 1k
VTRK3 trk3s 0 pwl(0 0 35.7n 0 35.76n {vdd})
VPRE3 pre3s 0 pwl(0 {vdd} 40.7n {vdd} 40.76n 0)
VTOP3 top3s 0 pwl(0 0 38.2n 0 38.26n {vdd} 48.2n {vdd} 48.26n 0)
RTRK3 trk3s trk3 1k
RPRE3 pre3s pre3 1k
RTOP3 top3s top3 1k
VTRK4 trk4s 0 pwl(0 0 45.7n 0 45.76n {vdd})
VPRE4 pre4s 0 pwl(0 {vdd} 50.7n {vdd} 50.76n 0)
VTOP4 top4s 0 pwl(0 0 48.2n 0 48.26n {vdd} 58.2n {vdd} 58.26n 0)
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
.tran 0.1n 60n 0 0.1n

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
