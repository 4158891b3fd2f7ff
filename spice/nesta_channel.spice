* estimated route of one top plate to the sampler: 150 um of 2 um TopMetal1 at 18 mohm a square,
* folded to the same length in every channel
.subckt nesta_toproute PIN PLATE VSS
XR PIN PLATE Rparasitic r=1.4
XC PLATE VSS cparasitic c=5f
.ends

.subckt nesta_channel INP INN TOPP TOPN VREFP TRK REL CONV DN_P3 DN_P2 DN_P1 DN_P0
+ DN_N3 DN_N2 DN_N1 DN_N0 CKB IBIAS OUT VDD VSS

XRAMP INP INN TRK REL bootp bootn VDD VSS nesta_rampdrv
XDAC INP INN bootp bootn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 VREFP CONV TRK REL
+ DN_P3 DN_P2 DN_P1 DN_P0 DN_N3 DN_N2 DN_N1 DN_N0 VDD VSS nesta_dacsw
XARRAY topa topb bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 VSS nesta_carray

* TOPN on the positive input: OUT high means INP above INN at the pins
XCMP topb topa CKB CONV IBIAS OUT VDD VSS nesta_comparator

* estimated routes: top plates to the sampler; the boot nodes over six switches
XRTP TOPP topa VSS nesta_toproute
XRTN TOPN topb VSS nesta_toproute
XWBP bootp VSS cparasitic c=3f
XWBN bootn VSS cparasitic c=3f
.ends
