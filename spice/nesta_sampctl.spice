.subckt nesta_sampctl_slice G TOP TRK REL ST STB VDD VSS

* TOP and TRK complements
XMA1N topb TOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMA1P topb TOP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMA2N trkb TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMA2P trkb TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* set: G low while TOP is high
XMS1N set G VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS2N set topb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1P sa G VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMS2P set topb sa VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* REL latch, cross-coupled NOR; TRK low clears it whatever the set input does
XML1N latqb set VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML2N latqb latq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML1P lb set VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML2P latqb latq lb VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML3N latq trkb VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML4N latq latqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML3P la trkb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML4P latq latqb la VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* REL out to both ramp drivers, taken from latqb for one stage less
XMO1N REL latqb VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO1P REL latqb VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* S_T gate: G and TOP and not REL; G sits next to the output
XMN1N STB G nn1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2N nn1 TOP nn2 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN3N nn2 latqb VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1P STB G VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ lifts STB, the top-plate dummies' gate, as fast as S_T falls
XMN2P STB TOP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3P STB latqb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* weak long pull-up ramps S_T on; strong pull-down opens it right behind G
* The star shares charge with the top plate until S_T opens, so the delay from G moves the instant
* by about half its own spread. The path is wide to keep its mismatch small.
XMD1N ST STB VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMD1P ST STB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
.ends

.subckt nesta_sampctl G TOP4 TOP3 TOP2 TOP1 TOP0 TRK4 TRK3 TRK2 TRK1 TRK0 REL4 REL3 REL2 REL1 REL0
+ ST4 ST3 ST2 ST1 ST0 STB4 STB3 STB2 STB1 STB0 GD VDD VSS

* star dummy drive, fast so that the dummies follow the S_G kick closely
XMIN GD G VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMIP GD G VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

XC0 G TOP0 TRK0 REL0 ST0 STB0 VDD VSS nesta_sampctl_slice
XC1 G TOP1 TRK1 REL1 ST1 STB1 VDD VSS nesta_sampctl_slice
XC2 G TOP2 TRK2 REL2 ST2 STB2 VDD VSS nesta_sampctl_slice
XC3 G TOP3 TRK3 REL3 ST3 STB3 VDD VSS nesta_sampctl_slice
XC4 G TOP4 TRK4 REL4 ST4 STB4 VDD VSS nesta_sampctl_slice
.ends
