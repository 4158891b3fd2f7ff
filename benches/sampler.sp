nesta sampler: sampling instants of the five slices from one fall of G, equal loads
.include $ROOT/benches/lib/drivers.spice

* G falls once at tg with every S_T on, so one edge sets all five instants. The input stops
* 0.15 ns after its zero crossing and is back at the common mode before S_T opens, because S_T
* injects in proportion to the level it opens at: opened at the ramp's end level, the slices read
* 2 ps apart. The falling run cancels the rest of the injection.
.param dir=1 shift=0 rate=0.25e9 tg=2n
.param tstart={tg+shift-0.6n} tstop={tg+shift+0.15n} tback={tg+shift+0.3n} tst={tg+0.7n}
.param ahead={rate*0.6n} behind={rate*0.15n}
.csparam vdd={vdd} rate={rate} behind={behind}
.csparam tbefore={tback-0.05n} tread={tst+0.6n}

VDD vdd 0 {vdd}

* input, 50 ohm a side into the bottom plates of all five loads
.subckt sampler_input out params: side=1
VIN src 0 pwl(0 {0.6-side*dir*ahead} {tstart} {0.6-side*dir*ahead} {tstop} {0.6+side*dir*behind}
+ {tback} {0.6+side*dir*behind} {tback+0.1n} 0.6)
RIN src out 50
.ends
XINP bp sampler_input side=1
XINN bn sampler_input side=-1

* controls from logic-like buffers
VG gs 0 pwl(0 {vdd} {tg-25p} {vdd} {tg+25p} 0)
VGD gds 0 pwl(0 0 {tg-25p} 0 {tg+25p} {vdd})
VST sts 0 pwl(0 {vdd} {tst-25p} {vdd} {tst+25p} 0)
VSTB stbs 0 pwl(0 0 {tst-25p} 0 {tst+25p} {vdd})
VPRE pres 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
XBG gs g vdd 0 bench_buffer4
XBGD gds gd vdd 0 bench_buffer

* each slice: its own gate buffers and one 160 fF array stand-in a side
.subckt sampler_load st stb pre tp tn bp bn sts stbs pres vdd
XBS sts st vdd 0 bench_buffer
XBB stbs stb vdd 0 bench_buffer
XBP pres pre vdd 0 bench_buffer
XCP tp bp cap_cmim w=10.33u l=10.33u
XCN tn bn cap_cmim w=10.33u l=10.33u
.ends
XL0 st0 stb0 pre0 tp0 tn0 bp bn sts stbs pres vdd sampler_load
XL1 st1 stb1 pre1 tp1 tn1 bp bn sts stbs pres vdd sampler_load
XL2 st2 stb2 pre2 tp2 tn2 bp bn sts stbs pres vdd sampler_load
XL3 st3 stb3 pre3 tp3 tn3 bp bn sts stbs pres vdd sampler_load
XL4 st4 stb4 pre4 tp4 tn4 bp bn sts stbs pres vdd sampler_load

XSAMP g gd st4 st3 st2 st1 st0 stb4 stb3 stb2 stb1 stb0 pre4 pre3 pre2 pre1 pre0
+ tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 0 nesta_sampler

.tran 5p 3.5n 0 2p

.control
save g st0 tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
setplot const
let half = vdd / 2
let shift = 0
let instant_ps = vector(5)
let pedestal = vector(5)
let gain = vector(5)

* rising and falling through zero at the G edge, then again through zero at the mean instant,
* so that the top plates hold almost nothing that a gain error could scale
foreach round 1 2
  foreach direction 1 -1
    alterparam shift=$&shift
    alterparam dir=$direction
    reset
    run
    meas tran g_fall when v(g)=$&half fall=1
    meas tran st_fall when v(st0)=$&half fall=1
    foreach k 0 1 2 3 4
      let difference = v(tp$k) - v(tn$k)
      let sum = v(tp$k) + v(tn$k)
      meas tran held$k find difference at=$&tread
      meas tran before$k find difference at=$&tbefore
      meas tran cm$k find sum at=$&tread
    end
  end
  if $round eq 1
    set rising = tran1
    set falling = tran2
  else
    set rising = tran3
    set falling = tran4
  end

  * instant against the input's zero crossing: the held difference over the top plates' slope,
  * which is the input slope times the gain from the return step
  setplot const
  foreach k 0 1 2 3 4
    let gain[$k] = ({$rising}.before$k - {$rising}.held$k - {$falling}.before$k + {$falling}.held$k) / (4 * behind)
    let instant_ps[$k] = ({$falling}.held$k - {$rising}.held$k) / (4 * gain[$k] * rate) * 1e12 + shift * 1e12
    let pedestal[$k] = abs({$rising}.cm$k + {$falling}.cm$k) / 4
  end
  let shift = mean(instant_ps) * 1e-12
end

let spread_ps = maximum(instant_ps) - minimum(instant_ps)
let pedestal_mv = maximum(pedestal) * 1000
let st_after_g_ps = (tran1.st_fall - tran1.g_fall) * 1e12
print spread_ps pedestal_mv st_after_g_ps
print instant_ps gain
.endc
.end
