.subckt nesta_sampler_slice ST STB PRE TOPP TOPN VSGP VSGN VSS

* S_T, two fingers: the shared middle diffusion on the top plate, the outer two on the star
XMTP TOPP ST VSGP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMTN TOPN ST VSGN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* S_TP, the top plate's only hold until S_T closes 2.5 ns into the track
* 6 um keeps the plate above -0.26 V under a 1.3 V pin step at ff_hot, so S_TP and the dummy below
* stay within the gate rating. Wider pulls the higher plate down so fast that its floating bottom
* plates dip and S_B nears 1.5 V from drain to source.
XMRP TOPP PRE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMRN TOPN PRE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* half-size dummies take back the charge S_T leaves on the top plate
XMCP TOPP STB TOPP VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMCN TOPN STB TOPN VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends

.subckt nesta_sampler G GD ST4 ST3 ST2 ST1 ST0 STB4 STB3 STB2 STB1 STB0 PRE4 PRE3 PRE2 PRE1 PRE0
+ TOPP4 TOPP3 TOPP2 TOPP1 TOPP0 TOPN4 TOPN3 TOPN2 TOPN1 TOPN0 VSS

* S_G pair
* 8 um: its channel charge kicks the star and the tracking top plates below ground at the G edge,
* and its 70 ohm is shared by every channel, so it adds no skew spread
XMGP VSGP G VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMGN VSGN G VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* dummies on the star, turned on just after S_G opens
XMCP VSGP GD VSGP VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMCN VSGN GD VSGN VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

XS0 ST0 STB0 PRE0 TOPP0 TOPN0 VSGP VSGN VSS nesta_sampler_slice
XS1 ST1 STB1 PRE1 TOPP1 TOPN1 VSGP VSGN VSS nesta_sampler_slice
XS2 ST2 STB2 PRE2 TOPP2 TOPN2 VSGP VSGN VSS nesta_sampler_slice
XS3 ST3 STB3 PRE3 TOPP3 TOPN3 VSGP VSGN VSS nesta_sampler_slice
XS4 ST4 STB4 PRE4 TOPP4 TOPN4 VSGP VSGN VSS nesta_sampler_slice
.ends
