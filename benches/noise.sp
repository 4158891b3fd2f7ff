nesta comparator noise: preamplifier output noise at the first and last decisions' common modes
.param cm_first=0.38
.param cm_last=0.1
.csparam cm_first={cm_first}
.csparam cm_last={cm_last}
.param cm=0.38

* preamplifier on, latch held in reset
VDD vdd 0 {vdd}
VCONV conv 0 {vdd}
VCKB ckb 0 {vdd}
VCM cm 0 {cm}
VIN inp cm dc 0 ac 1
XCMP inp cm ckb conv ibias0 out vdd 0 nesta_comparator
XBIAS 0 0 0 0 vdd ibias4 ibias3 ibias2 ibias1 ibias0 vdd 0 nesta_bias

* logic input as load
XLDN outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLDP outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The latch integrates the preamplifier output for about 0.25 ns before it regenerates, a noise
* bandwidth of 1/(2 x 0.25 ns), so the output noise is integrated to 2 GHz and referred to the
* input by the low-frequency gain. It is an estimate: the latch's own noise and the clocked
* operation are left out, and ngspice has no periodic noise analysis.
.control
foreach end 0 1
  let level = cm_first
  set place = first
  if $end = 1
    let level = cm_last
    set place = last
  end
  alterparam cm = $&level
  reset
  ac lin 1 1k 1k
  let gain = mag(v(xcmp.dn) - v(xcmp.dp))
  echo "noise_gain_$place $&gain"
  noise v(xcmp.dn, xcmp.dp) vin dec 20 1k 2g
  let total = onoise_total
  echo "noise_output_$place $&total"
end
.endc
.end
