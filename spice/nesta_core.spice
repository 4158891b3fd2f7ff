.subckt nesta_core INP INN VREFP CK PHASE CKB ENL4 ENL3 ENL2 ENL1 ENL0
+ TRK4 TRK3 TRK2 TRK1 TRK0 TOP4 TOP3 TOP2 TOP1 TOP0 PRE4 PRE3 PRE2 PRE1 PRE0
+ CONV4 CONV3 CONV2 CONV1 CONV0
+ DNP4_3 DNP4_2 DNP4_1 DNP4_0 DNP3_3 DNP3_2 DNP3_1 DNP3_0 DNP2_3 DNP2_2 DNP2_1 DNP2_0
+ DNP1_3 DNP1_2 DNP1_1 DNP1_0 DNP0_3 DNP0_2 DNP0_1 DNP0_0
+ DNN4_3 DNN4_2 DNN4_1 DNN4_0 DNN3_3 DNN3_2 DNN3_1 DNN3_0 DNN2_3 DNN2_2 DNN2_1 DNN2_0
+ DNN1_3 DNN1_2 DNN1_1 DNN1_0 DNN0_3 DNN0_2 DNN0_1 DNN0_0
+ CMP4 CMP3 CMP2 CMP1 CMP0 REL4 REL3 REL2 REL1 REL0 VDD VSS

XCLK CK PHASE CKB G VDD VSS nesta_clkgen
XBIAS ENL4 ENL3 ENL2 ENL1 ENL0 ib4 ib3 ib2 ib1 ib0 VDD VSS nesta_bias
XSCTL G TOP4 TOP3 TOP2 TOP1 TOP0 TRK4 TRK3 TRK2 TRK1 TRK0 REL4 REL3 REL2 REL1 REL0
+ st4 st3 st2 st1 st0 stb4 stb3 stb2 stb1 stb0 gd VDD VSS nesta_sampctl
XSAMP G gd st4 st3 st2 st1 st0 stb4 stb3 stb2 stb1 stb0 PRE4 PRE3 PRE2 PRE1 PRE0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 VSS nesta_sampler

XCH0 inp0 inn0 tp0 tn0 vr0 TRK0 REL0 CONV0 DNP0_3 DNP0_2 DNP0_1 DNP0_0 DNN0_3 DNN0_2 DNN0_1 DNN0_0
+ CKB ib0 CMP0 VDD VSS nesta_channel
XCH1 inp1 inn1 tp1 tn1 vr1 TRK1 REL1 CONV1 DNP1_3 DNP1_2 DNP1_1 DNP1_0 DNN1_3 DNN1_2 DNN1_1 DNN1_0
+ CKB ib1 CMP1 VDD VSS nesta_channel
XCH2 inp2 inn2 tp2 tn2 vr2 TRK2 REL2 CONV2 DNP2_3 DNP2_2 DNP2_1 DNP2_0 DNN2_3 DNN2_2 DNN2_1 DNN2_0
+ CKB ib2 CMP2 VDD VSS nesta_channel
XCH3 inp3 inn3 tp3 tn3 vr3 TRK3 REL3 CONV3 DNP3_3 DNP3_2 DNP3_1 DNP3_0 DNN3_3 DNN3_2 DNN3_1 DNN3_0
+ CKB ib3 CMP3 VDD VSS nesta_channel
XCH4 inp4 inn4 tp4 tn4 vr4 TRK4 REL4 CONV4 DNP4_3 DNP4_2 DNP4_1 DNP4_0 DNN4_3 DNN4_2 DNN4_1 DNN4_0
+ CKB ib4 CMP4 VDD VSS nesta_channel

* balanced input tree
* floorplan: five channels at 60 um pitch, the root above the middle one, every branch 120 um of
* 2 um metal at 0.1 ohm a square (6 ohm, 24 fF), folded to length on the inner channels
XRIP INP inp_root Rparasitic r=2.5
XRIN INN inn_root Rparasitic r=2.5
XCIP inp_root VSS cparasitic c=25f
XCIN inn_root VSS cparasitic c=25f
XRIP0 inp_root inp0 Rparasitic r=6
XRIN0 inn_root inn0 Rparasitic r=6
XRIP1 inp_root inp1 Rparasitic r=6
XRIN1 inn_root inn1 Rparasitic r=6
XRIP2 inp_root inp2 Rparasitic r=6
XRIN2 inn_root inn2 Rparasitic r=6
XRIP3 inp_root inp3 Rparasitic r=6
XRIN3 inn_root inn3 Rparasitic r=6
XRIP4 inp_root inp4 Rparasitic r=6
XRIN4 inn_root inn4 Rparasitic r=6
XCIP0 inp0 VSS cparasitic c=24f
XCIN0 inn0 VSS cparasitic c=24f
XCIP1 inp1 VSS cparasitic c=24f
XCIN1 inn1 VSS cparasitic c=24f
XCIP2 inp2 VSS cparasitic c=24f
XCIN2 inn2 VSS cparasitic c=24f
XCIP3 inp3 VSS cparasitic c=24f
XCIN3 inn3 VSS cparasitic c=24f
XCIP4 inp4 VSS cparasitic c=24f
XCIN4 inn4 VSS cparasitic c=24f

* VREFP decoupling, about 10 pF of MIM at the pin, then a tree of 5 um Metal5, 60 um a channel (1 ohm, 10 fF)
XDEC VREFP VSS cap_cmim w=82u l=82u
XRR0 VREFP vr0 Rparasitic r=1
XRR1 vr0 vr1 Rparasitic r=1
XRR2 vr1 vr2 Rparasitic r=1
XRR3 vr2 vr3 Rparasitic r=1
XRR4 vr3 vr4 Rparasitic r=1
XCR0 vr0 VSS cparasitic c=10f
XCR1 vr1 VSS cparasitic c=10f
XCR2 vr2 VSS cparasitic c=10f
XCR3 vr3 VSS cparasitic c=10f
XCR4 vr4 VSS cparasitic c=10f

* clock route to five comparators
XWCK CKB VSS cparasitic c=20f
.ends
