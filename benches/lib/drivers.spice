* logic-like drivers for benches: a PWL source behind two inverters sized as a buf_1 cell

.subckt bench_buffer IN OUT VDD VSS
XN1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XP1 mid IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XP2 OUT mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
.ends

.subckt bench_buffer4 IN OUT VDD VSS
XN1 mid IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
XP1 mid IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
XN2 OUT mid VSS VSS sg13_lv_nmos w=2.96u l=0.13u ad=1.01p as=1.01p pd=6.64u ps=6.64u
XP2 OUT mid VDD VDD sg13_lv_pmos w=4.48u l=0.13u ad=1.52p as=1.52p pd=9.64u ps=9.64u
.ends
