nesta star: share a of the floating star in the sampled charge, extracted sampler and array
.include $ROOT/spice/nesta_channel.spice

* After S_G opens, slice 0's top plate and the star share charge through S_T until S_T opens, so an
* instant moves by a = C(star) / (C(star) + C(top plate)) of the delay from G to its S_T edge.
* Both are read at slice 0's top plate at the sampling instant, 0 V, by a 100 MHz ac source:
* with S_T on and S_G open it sees the top plate and the star, with S_T off and S_G closed the top
* plate alone. The top plate carries the channel's array, with its bottom plates at the tracking
* input, the comparator off and the channel's route (nesta_toproute). The other slices hold their
* top plates at VSS with S_T off and their dummies on, as while a channel is sampled.
.param st_on=1

VDD vdd 0 {vdd}
VIB ib 0 0
VCM cm 0 0.6
VS tp 0 0 ac 1
VN tn 0 0
VG g 0 {vdd*(1-st_on)}
VGD gd 0 {vdd}
VST st 0 {vdd*st_on}
VSB stb 0 {vdd*(1-st_on)}
VPR pre 0 0

XARRAY topa topb cm cm cm cm cm cm cm cm cm cm cm cm 0 nesta_carray
XCMP topb topa vdd 0 ib out vdd 0 nesta_comparator
XRTP tp topa 0 nesta_toproute
XSAMP g gd 0 0 0 0 st vdd vdd vdd vdd stb pre pre pre pre pre
+ 0 0 0 0 tp 0 0 0 0 tn 0 nesta_sampler

.ac lin 1 100meg 100meg

.control
let c = vector(2)
foreach state 1 0
  alterparam st_on=$state
  reset
  run
  let c[$state] = -imag(i(vs)) / (2 * pi * 100e6)
end
let c_top_ff = c[0] * 1e15
let c_star_ff = (c[1] - c[0]) * 1e15
let share = c_star_ff / (c[1] * 1e15)
print c_top_ff c_star_ff share
.endc
.end
