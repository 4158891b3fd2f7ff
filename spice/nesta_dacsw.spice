.subckt nesta_dacsw INP INN BOOTP BOOTN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VREFP
+ CONV TRK REL DN_P3 DN_P2 DN_P1 DN_P0 DN_N3 DN_N2 DN_N1 DN_N0 VDD VSS

* reference enable, (CONV and not TRK) or REL
* REL takes the bottom plates to VREFP as soon as S_B opens, because a floating bottom plate
* carries the S_B charge injection straight onto the isolated top plate
XMTIN TRKB TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMTIP TRKB TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMENA ENB CONV ENN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMENB ENN TRKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMENR ENB REL VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ reference on before the S_B gates fall
XMEPA ENP CONV VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEPB ENP TRKB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEPR ENB REL ENP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEIN EN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEIP EN ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* P side input switches, 0.3 um a unit for equal RC and little injection
XMSBP5 INP BOOTP BP5 VSS sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
XMSBP4 INP BOOTP BP4 VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMSBP3 INP BOOTP BP3 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMSBP2 INP BOOTP BP2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMSBP1 INP BOOTP BP1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSBP0 INP BOOTP BP0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* P side reference switches
* The drawn array puts 40 to 85 fF of track wiring on every bottom plate, so these are sized for
* that wiring rather than for their units (1.2 um up to the 4-unit weight, 2.4 um for the 8-unit).
* the PMOS wells sit on VDD because the bottom plates follow the input up to VDD while tracking
XMRFP5 BP5 ENB VREFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMRFP0 BP0 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMREP4 RPP4 ENB VREFP VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMRDP4 BP4 DN_P3 RPP4 VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMGDP4 BP4 DN_P3 GNP4 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGEP4 GNP4 EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMREP3 RPP3 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDP3 BP3 DN_P2 RPP3 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDP3 BP3 DN_P2 GNP3 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEP3 GNP3 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMREP2 RPP2 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDP2 BP2 DN_P1 RPP2 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDP2 BP2 DN_P1 GNP2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEP2 GNP2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMREP1 RPP1 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDP1 BP1 DN_P0 RPP1 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDP1 BP1 DN_P0 GNP1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEP1 GNP1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* N side input switches, 0.3 um a unit for equal RC and little injection
XMSBN5 INN BOOTN BN5 VSS sg13_lv_nmos w=4.8u l=0.13u ad=1.63p as=1.63p pd=10.3u ps=10.3u
XMSBN4 INN BOOTN BN4 VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMSBN3 INN BOOTN BN3 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMSBN2 INN BOOTN BN2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMSBN1 INN BOOTN BN1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSBN0 INN BOOTN BN0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* N side reference switches
* The drawn array puts 40 to 85 fF of track wiring on every bottom plate, so these are sized for
* that wiring rather than for their units (1.2 um up to the 4-unit weight, 2.4 um for the 8-unit).
* the PMOS wells sit on VDD because the bottom plates follow the input up to VDD while tracking
XMRFN5 BN5 ENB VREFP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMRFN0 BN0 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMREN4 RPN4 ENB VREFP VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMRDN4 BN4 DN_N3 RPN4 VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMGDN4 BN4 DN_N3 GNN4 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGEN4 GNN4 EN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMREN3 RPN3 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDN3 BN3 DN_N2 RPN3 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDN3 BN3 DN_N2 GNN3 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEN3 GNN3 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMREN2 RPN2 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDN2 BN2 DN_N1 RPN2 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDN2 BN2 DN_N1 GNN2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEN2 GNN2 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMREN1 RPN1 ENB VREFP VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMRDN1 BN1 DN_N0 RPN1 VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMGDN1 BN1 DN_N0 GNN1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMGEN1 GNN1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
