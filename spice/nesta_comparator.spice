.subckt nesta_comparator INP INN CKB CONV IBIAS OUT VDD VSS

* enable
XMCVN convb CONV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCVP convb CONV VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* preamplifier tail
* IBIAS is mirrored 1:5 into the tail in series with the CONV switch, so the bias and
* not the input common mode sets the current. The pair source then follows a top plate
* that falls below ground instead of staying near VDD.
XMBS bsrc convb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ replica of the tail switch
XMBD IBIAS IBIAS bsrc VDD sg13_lv_pmos w=0.5u l=0.26u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one mirror unit
XMTS tsrc convb VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ triode switch, wide for a small drop
XMTC tail IBIAS tsrc VDD sg13_lv_pmos w=2.5u l=0.26u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ five units, about 25 uA at tt

* preamplifier
XMIP dn INP tail tail sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 2 um2 sets most of the offset
XMIN dp INN tail tail sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ matched to XMIP
XRLP dn VSS VSS rppd w=0.5u l=36u $ about 18 kohm, output under 0.3 V at ff_hot so the pair saturates at 0 V in
XRLN dp VSS VSS rppd w=0.5u l=36u $ matched to XRLP

* strongarm latch
* It evaluates while CKB is low and CONV is high, and is held in reset otherwise.
* The input pair sits in its own well at lsrc, because the reset edge kicks the idle
* preamplifier outputs below ground.
XMSE lena convb VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ enable, twice the clocked tail
XMST lsrc CKB lena VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ clocked tail
XMSIP p1 dn lsrc lsrc sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ offset divided by the preamplifier gain
XMSIN p2 dp lsrc lsrc sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matched to XMSIP
XMSXP x1 x2 p1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration
XMSXN x2 x1 p2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to XMSXP
XMSNP x1 x2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ regeneration, wider was slower at ss_cold
XMSNN x2 x1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matched to XMSNP
XMSR1 p1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMSR2 p2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMSR3 x1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
XMSR4 x2 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* sr latch
XMQP1 qm x2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQP2 q qb qm VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQN1 q x2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u
XMQN2 q qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u
XMBP1 qbm x1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBP2 qb q qbm VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBN1 qb x1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u
XMBN2 qb q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.14p as=0.14p pd=1.48u ps=1.48u

* output
XMON OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOP OUT qb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
