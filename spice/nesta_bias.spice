.subckt nesta_bias ENL4 ENL3 ENL2 ENL1 ENL0 IBIAS4 IBIAS3 IBIAS2 IBIAS1 IBIAS0 VDD VSS

* reference
XR1 VDD BIAS VSS rppd w=0.5u l=160u $ about 83 kohm, 10 uA at tt
XMDIODE BIAS BIAS VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ long for mirror accuracy

* switched outputs, half the reference current each
XMOUT4 SINK4 BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEN4 IBIAS4 ENL4 SINK4 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOUT3 SINK3 BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEN3 IBIAS3 ENL3 SINK3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOUT2 SINK2 BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEN2 IBIAS2 ENL2 SINK2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOUT1 SINK1 BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEN1 IBIAS1 ENL1 SINK1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOUT0 SINK0 BIAS VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMEN0 IBIAS0 ENL0 SINK0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends
