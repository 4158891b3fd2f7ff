.subckt nesta_rampdrv INP INN TRK REL BOOTP BOOTN VDD VSS

* on = TRK and not REL
XMRIN RELB REL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRIP RELB REL VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMENA ONB TRK NAND1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMENB NAND1 RELB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEPA ONB TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEPB ONB RELB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMONN ON ONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMONP ON ONB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u

* P side bootstrap capacitor, 290 fF against about 60 fF on the boot node
XCBP CTP CBP cap_cmim w=14u l=14u

* P side recharge while off
XMCHP VDD BOOTP CTP CTP sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
XMCBP CBP ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* P side ramp
XMTOPP BOOTP PGP CTP CTP sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ weak on purpose, sets the ramp
XMINP INP BOOTP CBP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPGSP PGP ON CBP VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XMPGBP PGP BOOTP CBP VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMPGUP PGP ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* P side cascoded pull-down
XMPDAP BOOTP CTP PDAP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDBP PDAP VDD PDBP VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDCP PDBP ONB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDRP PDBP REL VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* N side bootstrap capacitor, 290 fF against about 60 fF on the boot node
XCBN CTN CBN cap_cmim w=14u l=14u

* N side recharge while off
XMCHN VDD BOOTN CTN CTN sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
XMCBN CBN ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* N side ramp
XMTOPN BOOTN PGN CTN CTN sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u $ weak on purpose, sets the ramp
XMINN INN BOOTN CBN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPGSN PGN ON CBN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.9u ps=0.9u
XMPGBN PGN BOOTN CBN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMPGUN PGN ON VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* N side cascoded pull-down
XMPDAN BOOTN CTN PDAN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDBN PDAN VDD PDBN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDCN PDBN ONB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMPDRN PDBN REL VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends
