nesta skew: sampling instants, gains and pedestals of five channels in one run of ten slots
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice

* from power-up: supplies ramp in 4 ns and the run starts from all nodes at zero, because the
* operating point does not converge for some mismatch samples at ss_cold. The first channel
* starts tracking 30 ns after power-up; started 10 ns after it, it sampled 40 ps late at ss_cold.
VDD vdd 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns from 20.5 ns on
* It starts 10 ns before the first track, because every idle edge costs time points: running from
* power-up it took 8% more of them for the same instants within 0.01 ps at ss_cold.
VCK cks 0 pulse(0 {vdd} 20.5n 50p 50p 2.45n 5n)
RCK cks ck 50

* input, 0.1 V/ns differential (0.995 V in 9.95 ns) through zero at each slot edge (40.5 to
* 130.5 ns), reset in mid-slot. It rises in slots 0 to 4 and falls in slots 5 to 9, so every
* channel samples it once each way.
.subckt skew_input out params: side=1
.param a={0.25*side} b={0.2475*side}
VIN out 0 pwl(0 {0.6-a} 35.5n {0.6-a} 45.45n {0.6+b} 45.5n {0.6-a} 55.45n {0.6+b} 55.5n {0.6-a}
+ 65.45n {0.6+b} 65.5n {0.6-a} 75.45n {0.6+b} 75.5n {0.6-a} 85.45n {0.6+b}
+ 85.5n {0.6+a} 95.45n {0.6-b} 95.5n {0.6+a} 105.45n {0.6-b} 105.5n {0.6+a} 115.45n {0.6-b}
+ 115.5n {0.6+a} 125.45n {0.6-b} 125.5n {0.6+a} 135.45n {0.6-b} 135.5n {0.6+a} 145.45n {0.6-b})
.ends
XINP srcp skew_input side=1
XINN srcn skew_input side=-1
RINP srcp inp 50
RINN srcn inn 50

* logic outputs through 1 kohm, launched 0.2 ns after their clock edge
VPH php 0 pulse(0 {vdd} 28.2n 60p 60p 4.94n 10n)
RPH php phase 1k

* one channel's sequence from its first sampling edge, repeated 50 ns later.
* TRK stays high for 30 ns after the edge, so REL keeps S_B open and the reference drivers on
* through both reads, and CONV stays low to keep the comparators quiet. DN_N3 takes the 8-unit
* capacitor of the N array to VSS from 5.2 to 9 ns after the edge, between the two reads, so that
* its plate has settled before the next channel's edge. Ending 0.2 ns after that edge, it moved
* channel 0's instant by 0.55 ps at tt (1.6 ps with the 2.4 um 8-unit reference switches), because
* only channel 0's rising run has no step before it.
.subckt skew_sequence trk top pre dn params: edge=0
VTRK trks 0 pulse(0 {vdd} {edge-9.8n} 60p 60p 39.94n 50n)
VTOP tops 0 pulse(0 {vdd} {edge-7.3n} 60p 60p 9.94n 50n)
VPRE pres 0 pulse({vdd} 0 {edge-4.8n} 60p 60p 44.94n 50n)
VDN dns 0 pulse(0 {vdd} {edge+5.2n} 60p 60p 3.74n 50n)
RTRK trks trk 1k
RTOP tops top 1k
RPRE pres pre 1k
RDN dns dn 1k
.ends
XSEQ0 trk0 top0 pre0 dn0 skew_sequence edge=40.5n
XSEQ1 trk1 top1 pre1 dn1 skew_sequence edge=50.5n
XSEQ2 trk2 top2 pre2 dn2 skew_sequence edge=60.5n
XSEQ3 trk3 top3 pre3 dn3 skew_sequence edge=70.5n
XSEQ4 trk4 top4 pre4 dn4 skew_sequence edge=80.5n

XCORE inp inn vrefp ck phase ckb vdd vdd vdd vdd vdd
+ trk4 trk3 trk2 trk1 trk0 top4 top3 top2 top1 top0 pre4 pre3 pre2 pre1 pre0
+ 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dn4 0 0 0 dn3 0 0 0 dn2 0 0 0 dn1 0 0 0 dn0 0 0 0
+ cmp4 cmp3 cmp2 cmp1 cmp0 rel4 rel3 rel2 rel1 rel0 vdd 0 nesta_core
CCMP0 cmp0 0 3f
CCMP1 cmp1 0 3f
CCMP2 cmp2 0 3f
CCMP3 cmp3 0 3f
CCMP4 cmp4 0 3f

* against a 0.05 ns maximum step the instants moved by 0.06 ps at most; reltol stays at 1e-4,
* because 3e-4 moved the star and top-plate minima by 1 to 2 mV
.options klu
.tran 0.1n 140.5n 0 0.1n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save xcore.g xcore.xsamp.vsgp xcore.xsamp.vsgn srcp srcn vrefp
set columns = ( g vsgp vsgn srcp srcn vrefp )
foreach k 0 1 2 3 4
  save xcore.st{$k} rel{$k} pre{$k} dn{$k} xcore.tp{$k} xcore.tn{$k}
  set columns = ( $columns st{$k} rel{$k} pre{$k} dn{$k} tp{$k} tn{$k} )
end
run
rusage time tranpoints

let g = v(xcore.g)
let vsgp = v(xcore.xsamp.vsgp)
let vsgn = v(xcore.xsamp.vsgn)
foreach k 0 1 2 3 4
  let st{$k} = v(xcore.st{$k})
  let tp{$k} = v(xcore.tp{$k})
  let tn{$k} = v(xcore.tn{$k})
end
wrdata skew.txt $columns
.endc
.end
