* a switch with its dummy in a slice, two slices and a shared switch, for the headroom script
.subckt nested_slice G GR GD TOP STAR VSS
XMT TOP G STAR VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD TOP GD TOP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR TOP GR MID VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS MID GD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt nested G G0 G1 GD TOP0 TOP1 VSS
XMG STAR G VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS0 G0 G GD TOP0 STAR VSS nested_slice
XS1 G1 G GD TOP1 STAR VSS nested_slice
XW STAR VSS cparasitic c=5f
.ends
