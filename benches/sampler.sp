nesta sampler: sampling instants of the five slices, one slice a slot through the converter's S_T drivers
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/spice/nesta_sampctl.spice

* Slice k samples at the fall of G at first + k slot with only its own S_T closed, and nesta_sampctl
* opens that S_T, so that the instant takes in the delay from G to the slice's own S_T edge as in the
* converter. The input crosses zero as G falls (cross after the edge) and ramps on until S_T has
* opened, then returns to the common mode for the read. The falling run cancels offset and injection.
.param dir=1 rate=0.25e9 first=8n slot=8.5n cross=0.19n
.param ahead={rate*0.75n} behind={rate*0.5n}
.csparam vdd={vdd} rate={rate} behind={behind} first={first} slot={slot} cross={cross}

VDD vdd 0 {vdd}

* one slot of the input: to the ramp's start level, through zero at the edge, back to zero
.subckt sampler_ramp in out params: edge=0 side=1
.param zero={edge+cross}
VR out in pwl(0 0 {zero-1.35n} 0 {zero-1.25n} {-side*dir*ahead} {zero-0.75n} {-side*dir*ahead}
+ {zero+0.5n} {side*dir*behind} {zero+0.6n} {side*dir*behind} {zero+0.7n} 0)
.ends

* input of one side, the five slots in series on the common mode
.subckt sampler_input out params: side=1
VCM cm 0 0.6
XR0 cm r0 sampler_ramp edge={first} side={side}
XR1 r0 r1 sampler_ramp edge={first+slot} side={side}
XR2 r1 r2 sampler_ramp edge={first+2*slot} side={side}
XR3 r2 r3 sampler_ramp edge={first+3*slot} side={side}
XR4 r3 out sampler_ramp edge={first+4*slot} side={side}
.ends
XINP srcp sampler_input side=1
XINN srcn sampler_input side=-1

* G low for 0.75 ns at each slot edge, 50 ps edges centred on first + k slot
VG gs 0 pulse({vdd} 0 {first-25p} 50p 50p {0.7n-25p} {slot})
XBG gs gn vdd 0 bench_buffer
XDG gn g vdd sampler_gdrive

* G's driver and route as in clkgen. G also drives the five S_T gate drivers, and a bench buffer gave
* them a slower edge and more delay spread from their mismatch.
.subckt sampler_gdrive in out vdd
XM1N mid in 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1P mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2N out mid 0 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2P out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
CROUTE out 0 10f
.ends

* one slice's sequence around its edge
* TOP is set 7.5 ns ahead as in the converter, because S_T's gate ramps on slowly. Set 5 ns ahead,
* it was still up to 0.1 V below VDD at the edge and the mismatch of its pull-up reached the instants.
* Each slice has its own 50 ohm and 160 fF array stand-in a side, so that no slot loads another's
* input. The bottom plates follow the input from 4 ns before the edge until the read and are held at
* the common mode otherwise, as the DAC holds them in the converter. Left on the input, the top plates
* of the slices already read coupled the later ramps into the star (2.7 ps a slot), and left floating
* they lightened the star slot by slot (0.15 ps a slot).
.subckt sampler_slot trk top pre tp tn srcp srcn vdd params: edge=0
VTRK trks 0 pwl(0 0 {edge-7.8n} 0 {edge-7.75n} {vdd} {edge+1.75n} {vdd} {edge+1.8n} 0)
VTOP tops 0 pwl(0 0 {edge-7.5n} 0 {edge-7.45n} {vdd} {edge+1.5n} {vdd} {edge+1.55n} 0)
VPRE pres 0 pwl(0 {vdd} {edge-2n} {vdd} {edge-1.95n} 0)
XBT trks trk vdd 0 bench_buffer
XBO tops top vdd 0 bench_buffer
XBP pres pre vdd 0 bench_buffer
VCON cons 0 pwl(0 0 {edge-4n} 0 {edge-3.95n} 1 {edge+1.4n} 1 {edge+1.45n} 0)
VHLD holds 0 pwl(0 1 {edge-4n} 1 {edge-3.95n} 0 {edge+1.4n} 0 {edge+1.45n} 1)
VCM cm 0 0.6
SBP srcp bp cons 0 sampler_input_switch
SBN srcn bn cons 0 sampler_input_switch
SHP cm bp holds 0 sampler_input_switch
SHN cm bn holds 0 sampler_input_switch
XCP tp bp cap_cmim w=10.33u l=10.33u
XCN tn bn cap_cmim w=10.33u l=10.33u
.ends
.model sampler_input_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12
XS0 trk0 top0 pre0 tp0 tn0 srcp srcn vdd sampler_slot edge={first}
XS1 trk1 top1 pre1 tp1 tn1 srcp srcn vdd sampler_slot edge={first+slot}
XS2 trk2 top2 pre2 tp2 tn2 srcp srcn vdd sampler_slot edge={first+2*slot}
XS3 trk3 top3 pre3 tp3 tn3 srcp srcn vdd sampler_slot edge={first+3*slot}
XS4 trk4 top4 pre4 tp4 tn4 srcp srcn vdd sampler_slot edge={first+4*slot}

XCTL g top4 top3 top2 top1 top0 trk4 trk3 trk2 trk1 trk0 rel4 rel3 rel2 rel1 rel0
+ st4 st3 st2 st1 st0 stb4 stb3 stb2 stb1 stb0 gd vdd 0 nesta_sampctl

XSAMP g gd st4 st3 st2 st1 st0 stb4 stb3 stb2 stb1 stb0 pre4 pre3 pre2 pre1 pre0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 0 nesta_sampler

.tran 5p 43.5n 0 20p

.control
save g st0 st1 st2 st3 st4 tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
setplot const
let half = vdd / 2
let instant_ps = vector(5)
let delay_ps = vector(5)
let st_level = vector(5)
let pedestal = vector(5)
let gain = vector(5)

* rising and falling through zero at the G edges
foreach direction 1 -1
  alterparam dir=$direction
  reset
  run
  foreach k 0 1 2 3 4
    let edge = first + $k * slot
    let tread = edge + 1.3e-9
    let tbefore = edge + 0.7e-9
    let tlevel = edge - 0.1e-9
    let difference = v(tp$k) - v(tn$k)
    let sum = v(tp$k) + v(tn$k)
    meas tran held$k find difference at=$&tread
    meas tran before$k find difference at=$&tbefore
    meas tran cm$k find sum at=$&tread
    meas tran level$k find v(st$k) at=$&tlevel
    let edge_count = $k + 1
    meas tran g_fall$k when v(g)=$&half fall=$&edge_count
    meas tran st_fall$k when v(st$k)=$&half fall=1
  end
end

* instant after the edge: the held difference over the top plates' slope, which is the input
* slope times the gain from the return step. A second pass centred on the mean instant moved
* every instant by 0.1 ps and the spread by less than 0.01 ps, so there is one pass.
setplot const
foreach k 0 1 2 3 4
  let gain[$k] = (tran1.before$k - tran1.held$k - tran2.before$k + tran2.held$k) / (4 * behind)
  let instant_ps[$k] = (tran2.held$k - tran1.held$k) / (4 * gain[$k] * rate) * 1e12 + cross * 1e12
  let pedestal[$k] = abs(tran1.cm$k + tran2.cm$k) / 4
  let delay_ps[$k] = (tran1.st_fall$k - tran1.g_fall$k) * 1e12
  let st_level[$k] = tran1.level$k
end

let spread_ps = maximum(instant_ps) - minimum(instant_ps)
let pedestal_mv = maximum(pedestal) * 1000
let st_after_g_ps = mean(delay_ps)
print spread_ps pedestal_mv st_after_g_ps
print instant_ps delay_ps st_level gain
.endc
.end
