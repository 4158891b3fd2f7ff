nesta model extraction: each channel's instant, gain, offset, bit weights and comparator thresholds
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice
.include $ROOT/spice/nesta_logic_cosim.spice
.include $ROOT/benches/lib/drivers.spice

* with_sine = 1 converts the 128-word sine of the sine bench instead of the extraction. Both runs
* have the same devices in the same order, so one seed gives them one mismatch sample.
.param with_sine=0
.csparam with_sine={with_sine}
.param rounds=3
.csparam rounds={rounds}
* fixed = 0 leaves out the fixed-level conversions, and the weights come from the ramps alone
.param fixed=1
.csparam fixed={fixed}
.param spare=0
.csparam spare={spare}
.param fin={61/128*100e6}
.param asine={with_sine*0.5*10**(-0.5/20)}
.param phase={360/512-360*fin*40.76n}
.param ramps={1-with_sine}

* from power-up, as in the ramp bench
VDD vdd 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns, slot edges at 40.5 + 10k ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ck 50

* differential input: sine, fast ramps, fixed levels and the search level
* ramps: 0.1 V/ns through zero at the slot edges 0 to 3 rising and 4 to 7 falling, reset over 1 ns
* in mid-slot; resets of 50 ps took twice the time points of the ramp bench
* levels: slots 8 to 23, four slots each, at the middle of the code groups 24 to 27, 4 to 7,
* 20 to 23 and 8 to 11 (prefixes 110, 001, 101 and 010), so that each channel's steps are read
* along four more paths than the two of the ramps
VSINE sine 0 sin(0 {asine} {fin} 0 0 {phase})
VRAMP ramp 0 pwl(0 0 35n 0 36n {-0.45*ramps} 45n {0.45*ramps} 46n {-0.45*ramps} 55n {0.45*ramps}
+ 56n {-0.45*ramps} 65n {0.45*ramps} 66n {-0.45*ramps} 75n {0.45*ramps} 76n {0.45*ramps} 85n {-0.45*ramps}
+ 86n {0.45*ramps} 95n {-0.45*ramps} 96n {0.45*ramps} 105n {-0.45*ramps} 106n {0.45*ramps}
+ 115n {-0.45*ramps} 116n {0.3125*ramps*fixed} 155n {0.3125*ramps*fixed}
+ 156n {-0.3125*ramps*fixed} 195n {-0.3125*ramps*fixed} 196n {0.1875*ramps*fixed}
+ 235n {0.1875*ramps*fixed} 236n {-0.1875*ramps*fixed} 275n {-0.1875*ramps*fixed} 276n 0)

* the search level steps between conversions; 0.5 ns edges
VLEVEL levels 0 dc 0
RLEVEL levels level 1k
CLEVEL level 0 0.5p

BINP srcp 0 v = 0.6 + (v(sine) + v(ramp) + v(level))/2
BINN srcn 0 v = 0.6 - (v(sine) + v(ramp) + v(level))/2
RINP srcp inp 50
RINN srcn inn 50

.include $ROOT/benches/lib/converter.spice

* differential top plates, y = tn - tp, for the reads
BY0 dif0 0 v = v(xcore.tn0) - v(xcore.tp0)
BY1 dif1 0 v = v(xcore.tn1) - v(xcore.tp1)
BY2 dif2 0 v = v(xcore.tn2) - v(xcore.tp2)
BY3 dif3 0 v = v(xcore.tn3) - v(xcore.tp3)
BY4 dif4 0 v = v(xcore.tn4) - v(xcore.tp4)

* settings of the ramp and sine benches
.option reltol=1e-3 method=trap
.options klu

.save v(xcore.g) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(srcp) v(srcn)
+ v(rel4) v(rel3) v(rel2) v(rel1) v(rel0) v(vrefp) v(vdd) v(xcore.xbias.bias) v(dif0) v(dif1) v(dif2) v(dif3) v(dif4)
+ v(xcore.tp0) v(xcore.tn0) v(xcore.tp1) v(xcore.tn1) v(xcore.tp2) v(xcore.tn2)
+ v(xcore.tp3) v(xcore.tn3) v(xcore.tp4) v(xcore.tn4) v(cmp0) v(cmp1) v(cmp2) v(cmp3) v(cmp4)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set xtrtol=7

* the bias reference depends on the sample's draws, so both runs print it
if with_sine = 1
  tran 0.1n 1345.76n 0 0.25n uic
  rusage trantime tranpoints
  let g = v(xcore.g)
  let dvalid = v(dvalid)
  let dout4 = v(dout4)
  let dout3 = v(dout3)
  let dout2 = v(dout2)
  let dout1 = v(dout1)
  let dout0 = v(dout0)
  let srcp = v(srcp)
  let srcn = v(srcn)
  let rel0 = v(rel0)
  let rel1 = v(rel1)
  let rel2 = v(rel2)
  let rel3 = v(rel3)
  let rel4 = v(rel4)
  wrdata sine.txt g dvalid dout4 dout3 dout2 dout1 dout0 srcp srcn rel0 rel1 rel2 rel3 rel4
  meas tran bias find v(xcore.xbias.bias) at=35n
  echo "draw $&bias"
  quit
end

* Channel c converts slots c, c+4, c+8 and so on. Slots 0 to 7 carry the ramps, whose first and
* last decisions bracket each threshold: the rising ramp's conversion gives code 16 and the falling
* one code 15, so the plates sit about 0.6 LSB either side of the first threshold and of the last.
* Slots 8 to 23 carry the fixed levels. From slot 24 (slot 8 without them) each channel alternates
* a search of its first decision's threshold and one of its last, halving the bracket once a
* conversion. The level of slot n is set 1 ns after the edge of slot n-1, once the channel before
* has sampled. The last-decision search sits at the 16/17 step, where the plates follow the rising
* ramp's residue.
let e0 = 40.5e-9
let slot = 10e-9
let s0 = 8 + 16*fixed
let nsearch = 8*rounds
let tend = e0 + (s0 - 1 + nsearch)*slot + 31e-9
let chans = vector(4)
if spare = 1
  let chans[2] = 3
  let chans[3] = 4
end
let low = vector(8)
let high = vector(8)
let knownlow = 0*vector(8)
let knownhigh = 0*vector(8)
let gains = vector(4)
let origins = vector(4)
let shifts = vector(4)
let tried = 0*vector(8)
let ys = vector(2)
let ds = vector(2)
let n = s0
while n < s0 + nsearch
  let tstop = e0 + (n - 1)*slot + 1e-9
  stop when time = $&tstop
  if n = s0
    tran 0.1n $&tend 0 0.25n uic
    meas tran vsupply find v(vdd) at=30n
    let vhalf = vsupply/2
  else
    resume
  end
  let place = n % 4
  let c = chans[place]
  let kind = floor((n - s0)/4) % 2
  let q = place + 4*kind
  let round = floor((n - s0)/8)
  set ch = $&c
  let points = 1
  if round = 0
    * the ramp conversions: reads before the strobes, decisions after them
    let tr = e0 + place*slot
    let tf = tr + 4*slot
    let tread = tr + 7.3e-9
    meas tran r0 find v(dif{$ch}) at=$&tread
    let tread = tr + 12.3e-9
    meas tran r1 find v(dif{$ch}) at=$&tread
    let tread = tr + 17.3e-9
    meas tran r2 find v(dif{$ch}) at=$&tread
    let tread = tr + 22.3e-9
    meas tran r3 find v(dif{$ch}) at=$&tread
    let tread = tr + 27.3e-9
    meas tran r4 find v(dif{$ch}) at=$&tread
    meas tran vref find v(vrefp) at=$&tread
    let tread = tf + 7.3e-9
    meas tran f0 find v(dif{$ch}) at=$&tread
    let tread = tf + 27.3e-9
    meas tran f4 find v(dif{$ch}) at=$&tread
    * 8 + 4 + 2 + 1 of the 32 units switch, so their steps over VREFP give the top-plate gain
    let gains[place] = (abs(r1 - r0) + abs(r2 - r1) + abs(r3 - r2) + abs(r4 - r3))*32/15/vref
    let origins[place] = (r0 + f0)/2
    let shifts[place] = r4 - r0
    let tdecide = 9.5e-9
    let ys[0] = r0
    let ys[1] = f0
    let low[q] = -0.024
    let high[q] = 0.024
    if kind = 1
      let tdecide = 29.5e-9
      let ys[0] = r4
      let ys[1] = f4
      let low[q] = -0.016
      let high[q] = 0.016
    end
    let tread = tr + tdecide
    meas tran dr find v(cmp{$ch}) at=$&tread
    let tread = tf + tdecide
    meas tran df find v(cmp{$ch}) at=$&tread
    let ds[0] = dr
    let ds[1] = df
    let points = 2
  else
    let tp = e0 + (n - 8)*slot + 9.5e-9
    let ty = e0 + (n - 8)*slot + 7.3e-9
    if kind = 1
      let tp = tp + 20e-9
      let ty = ty + 20e-9
    end
    meas tran decision find v(cmp{$ch}) at=$&tp
    meas tran yread find v(dif{$ch}) at=$&ty
    let ys[0] = yread
    let ds[0] = decision
  end

  * a threshold beyond the bracket moves it out by 16 mV a round
  let k = 0
  while k < points
    let y = ys[k]
    let d = ds[k]
    let level = tried[q]
    echo "search $&c $&kind $&level $&y $&d"
    if d > vhalf
      if knownhigh[q] < 0.5 or y < high[q]
        let high[q] = y
        let knownhigh[q] = 1
      end
    else
      if knownlow[q] < 0.5 or y > low[q]
        let low[q] = y
        let knownlow[q] = 1
      end
    end
    let k = k + 1
  end
  if knownlow[q] < 0.5
    let low[q] = high[q] - 0.032
  end
  if knownhigh[q] < 0.5
    let high[q] = low[q] + 0.032
  end

  let target = (low[q] + high[q])/2
  let level = (target - origins[place])/gains[place]
  if kind = 1
    let level = (target - origins[place] - shifts[place])/gains[place]
  end
  let tried[q] = level
  alter vlevel dc = $&level
  let n = n + 1
end
resume
rusage trantime tranpoints


* the last round's decisions
let n = s0 + nsearch - 8
while n < s0 + nsearch
  let place = n % 4
  let c = chans[place]
  let kind = floor((n - s0)/4) % 2
  set ch = $&c
  let tp = e0 + n*slot + 9.5e-9
  let ty = e0 + n*slot + 7.3e-9
  if kind = 1
    let tp = tp + 20e-9
    let ty = ty + 20e-9
  end
  meas tran decision find v(cmp{$ch}) at=$&tp
  meas tran yread find v(dif{$ch}) at=$&ty
  let level = tried[n % 4 + 4*kind]
  echo "search $&c $&kind $&level $&yread $&decision"
  let n = n + 1
end

meas tran bias find v(xcore.xbias.bias) at=35n
echo "draw $&bias"

* reads of the ramp conversions, before each strobe
foreach place 0 1 2 3
  let c = chans[$place]
  set ch = $&c
  foreach ramp 0 1
    let start = e0 + ($place + 4*$ramp)*slot
    let tread = start + 7.3e-9
    meas tran y0 find v(dif{$ch}) at=$&tread
    meas tran pfirst find v(xcore.tp{$ch}) at=$&tread
    meas tran nfirst find v(xcore.tn{$ch}) at=$&tread
    let tread = start + 12.3e-9
    meas tran y1 find v(dif{$ch}) at=$&tread
    let tread = start + 17.3e-9
    meas tran y2 find v(dif{$ch}) at=$&tread
    let tread = start + 22.3e-9
    meas tran y3 find v(dif{$ch}) at=$&tread
    let tread = start + 27.3e-9
    meas tran y4 find v(dif{$ch}) at=$&tread
    meas tran vref find v(vrefp) at=$&tread
    meas tran plast find v(xcore.tp{$ch}) at=$&tread
    meas tran nlast find v(xcore.tn{$ch}) at=$&tread
    let cmfirst = (pfirst + nfirst)/2
    let cmlast = (plast + nlast)/2
    echo "ramp $ch $ramp $&y0 $&y1 $&y2 $&y3 $&y4 $&vref $&cmfirst $&cmlast"
  end
end

* reads of the fixed-level conversions, before each strobe
let s = 8
while s < s0
  let c = chans[s % 4]
  set ch = $&c
  let tread = e0 + s*slot + 7.3e-9
  meas tran y0 find v(dif{$ch}) at=$&tread
  let tread = tread + 5e-9
  meas tran y1 find v(dif{$ch}) at=$&tread
  let tread = tread + 5e-9
  meas tran y2 find v(dif{$ch}) at=$&tread
  let tread = tread + 5e-9
  meas tran y3 find v(dif{$ch}) at=$&tread
  let tread = tread + 5e-9
  meas tran y4 find v(dif{$ch}) at=$&tread
  echo "level $ch $&y0 $&y1 $&y2 $&y3 $&y4"
  let s = s + 1
end
.endc
.end
