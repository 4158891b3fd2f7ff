nesta carray: bit weights and top-plate gain of the extracted p and n arrays

* each bottom plate steps from VSS to VDD through 100 ohm with a 50 ps edge, one weight a nanosecond,
* BP5 to BP0 first and BN5 to BN0 after; the top plates float as they do during conversion
.param rsource=100

VDD vdd 0 {vdd}

* one bottom plate's step at a given time
.subckt carray_step out params: at=0
VS s 0 pwl(0 0 {at} 0 {at+50p} {vdd})
RS s out {rsource}
.ends
XP5 bp5 carray_step at=1n
XP4 bp4 carray_step at=2n
XP3 bp3 carray_step at=3n
XP2 bp2 carray_step at=4n
XP1 bp1 carray_step at=5n
XP0 bp0 carray_step at=6n
XN5 bn5 carray_step at=7n
XN4 bn4 carray_step at=8n
XN3 bn3 carray_step at=9n
XN2 bn2 carray_step at=10n
XN1 bn1 carray_step at=11n
XN0 bn0 carray_step at=12n

* a teraohm gives the floating top plates a DC level and no droop in 13 ns
RTP topp 0 1T
RTN topn 0 1T

XDUT topp topn bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0 0 nesta_carray

.save v(vdd) v(topp) v(topn) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
.tran 5p 13n

.control
run

* top-plate step over bottom-plate step for each weight, read 0.1 ns before and 0.9 ns after its edge
compose nominal values 16 8 4 2 1 1 16 8 4 2 1 1
let gain = vector(12)
let index = 0
foreach plate bp5 bp4 bp3 bp2 bp1 bp0 bn5 bn4 bn3 bn2 bn1 bn0
  if index < 6
    set top = topp
  else
    set top = topn
  end
  let before = (index + 1) * 1n - 0.1n
  let after = (index + 1) * 1n + 0.9n
  let top_before = -1e3
  let top_after = -1e3
  let plate_before = -1e3
  let plate_after = -1e3
  meas tran top_before find v($top) at=$&before
  meas tran top_after find v($top) at=$&after
  meas tran plate_before find v($plate) at=$&before
  meas tran plate_after find v($plate) at=$&after
  if top_before < -1 or top_after < -1 or plate_before < -1 or plate_after < -1
    echo "carray: no reading at the $plate step"
    quit 1
  end
  if plate_after - plate_before < 0.5 * v(vdd)[0]
    echo "carray: $plate did not step"
    quit 1
  end
  let gain[index] = (top_after - top_before) / (plate_after - plate_before)
  let index = index + 1
end

* weights in units of 1/32 of a side; the sum of a side's gains is its k
let gain_p = gain[0,5]
let gain_n = gain[6,11]
let k_p = mean(gain_p) * 6
let k_n = mean(gain_n) * 6
let error_p = abs(gain_p * 32 / k_p - nominal[0,5])
let error_n = abs(gain_n * 32 / k_n - nominal[6,11])
let worst_p = vecmax(error_p)
let worst_n = vecmax(error_n)
let weight_error_lsb = (worst_p + worst_n + abs(worst_p - worst_n)) / 2
print weight_error_lsb k_p k_n
.endc
.end
