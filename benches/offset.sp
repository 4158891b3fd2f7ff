nesta comparator offset, ramp search at the first and last decisions' common modes

* The top plates sit at k (VREFP - 0.55) + pedestal at the first decision and at
* k (VREFP - 0.65 - VREFP 14/64) + pedestal at the last, with the top-plate gain k and the
* pedestal, which raises the plates, from the settle bench at each corner. The highest first
* and the lowest last of the three corners are searched at every corner. The plates are
* reset to these levels with the preamplifier off, as after sampling, so its turn-on kick
* comes on top as it does in the channel (cm_first_v and cm_last_v).
.param incm_min=0.55 incm_max=0.65
.param k_tt=0.747 k_ss=0.694 k_ff=0.709
.param ped_tt=0.0099 ped_ss=0.0361 ped_ff=0.0152
.param cm_first={max(max(k_tt*(vref-incm_min)+ped_tt, k_ss*(vref-incm_min)+ped_ss), k_ff*(vref-incm_min)+ped_ff)}
.param cm_last={min(min(k_tt*(vref-incm_max-vref*14/64)+ped_tt, k_ss*(vref-incm_max-vref*14/64)+ped_ss),
+ k_ff*(vref-incm_max-vref*14/64)+ped_ff)}

.param side=0
.param vcm={cm_first+side*(cm_last-cm_first)}
.param dstart=-0.048 dend=0.048 nstrobe=12 dstep=0.3

* supplies
VDD vdd 0 {vdd}
VCMP vddc vdd 0
* reset level, moved to 0.2 V once the switches are off so that no plate crosses it
VCM cm 0 PWL(0 {vcm} 16n {vcm} 17n 0.2)

* clock, strobes at 2.5 ns and every 5 ns after
VCK cksrc 0 PULSE({vdd} 0 2.5n 50p 50p 2.45n 5n)
RCK cksrc ck0 50
CCK ck0 0 20f
XCK1N ck1 ck0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCK1P ck1 ck0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCK2N ckb ck1 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCK2P ckb ck1 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* conversion window from 20 ns
VCV cvsrc 0 PULSE(0 {vdd} 20n 50p 50p 1u 2u)
RCV cvsrc cv0 50
CCV cv0 0 20f
XCV1N cv1 cv0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCV1P cv1 cv0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCV2N conv cv1 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCV2P conv cv1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* top-plate reset until 15 ns
VRS rssrc 0 PULSE(0 {vdd} 15n 50p 50p 1u 2u)
RRS rssrc rs0 50
CRS rs0 0 20f
XRS1N rst rs0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRS1P rst rs0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSWP inp rst cm 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSWN inn rst cm 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bottom-plate difference: -0.3 V for the strobe at 22.5 ns so that OUT starts low,
* the ramp from 25 ns, then a step of dstep for one more strobe
VBP bpsrc 0 PWL(0 0.5 16n 0.5 17n 0.35 24.9n 0.35 25n {0.5+dstart/2} {25n+5n*nstrobe} {0.5+dend/2}
+ {25.1n+5n*nstrobe} {0.5+dend/2} {25.3n+5n*nstrobe} {0.5+dend/2+dstep/2})
VBN bnsrc 0 PWL(0 0.5 16n 0.5 17n 0.65 24.9n 0.65 25n {0.5-dstart/2} {25n+5n*nstrobe} {0.5-dend/2}
+ {25.1n+5n*nstrobe} {0.5-dend/2} {25.3n+5n*nstrobe} {0.5-dend/2-dstep/2})
RBP bpsrc bp 50
RBN bnsrc bn 50

* floating top plates, 160 fF array and 25 fF of wiring each
XCAP inp bp cap_cmim w=10.33u l=10.33u
XCAN inn bn cap_cmim w=10.33u l=10.33u
XCWP inp 0 cap_cmim w=4.08u l=4.08u
XCWN inn 0 cap_cmim w=4.08u l=4.08u

* comparator and its bias, channel 0 enabled
XCMP inp inn ckb conv ibias0 out vddc 0 nesta_comparator
XBIAS 0 0 0 0 vdd ibias4 ibias3 ibias2 ibias1 ibias0 vdd 0 nesta_bias

* logic input as load
XLDN outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLDP outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
CLD out 0 3f

.control
save v(inp) v(inn) v(out) v(ckb) v(vdd) i(VCMP)

* Each end gets a coarse ramp of 8 mV a strobe in bottom-plate difference, a fine ramp of
* 0.63 mV a strobe around the coarse flip, and two strobes at 1 mV below and above the
* offset for the decision time. Ramp strobe j falls at 27.5 + 5j ns. The 0.3 V step after
* each ramp makes OUT rise in every run, so a flip outside the ramp shows as an index out of
* range instead of a failed measure. A strobe near the flip leaves the latch close to
* metastable, where a 0.2 ns step limit stalled the error control.
* A search that misses its flip stops ngspice with exit code 1, which voids the sample.
foreach side 0 1
  if $side = 0
    set place = first
  else
    set place = last
  end

  * coarse ramp
  alterparam side = $side
  alterparam dstart = -0.048
  alterparam dend = 0.048
  alterparam nstrobe = 12
  alterparam dstep = 0.3
  reset
  tran 0.08n 90n 0 0.08n
  meas tran vsupply find v(vdd) at=1n
  let vh = vsupply/2
  let tcoarse = 0
  meas tran tcoarse when v(out)=vh rise=1 td=24n
  let jc = floor((tcoarse - 27.5e-9)/5e-9)
  let dcross = -0.048 + 0.096*jc/12
  let fs = dcross - 0.005
  let fe = dcross + 0.005
  set coarse = $&jc
  set finestart = $&fs
  if $coarse < 1 or $coarse > 11
    echo "offset search failed: flip beyond the coarse ramp at the $place decision"
    quit 1
  end

  * fine ramp
  alterparam dstart = $&fs
  alterparam dend = $&fe
  alterparam nstrobe = 16
  alterparam dstep = 0.3
  reset
  tran 0.08n 110n 0 0.08n
  meas tran vsupply find v(vdd) at=1n
  let vh = vsupply/2
  let tfine = 0
  meas tran tfine when v(out)=vh rise=1 td=24n
  let diff = v(inp) - v(inn)
  let jf = floor((tfine - 27.5e-9)/5e-9)
  set fine = $&jf
  if $fine < 1 or $fine > 15
    echo "offset search failed: flip beyond the fine ramp at the $place decision"
    quit 1
  end
  let ta = 27.5e-9 + 5e-9*jf
  let tb = ta - 5e-9
  meas tran dafter find diff at=$&ta
  meas tran dbefore find diff at=$&tb
  meas tran dfirst find diff at=27.5e-9
  meas tran dlast find diff at=102.5e-9
  let vflip = (dafter + dbefore)/2
  let gain = (dlast - dfirst)/(0.01*15/16)
  let doff = $finestart + 0.01*0.5/16 + (vflip - dfirst)/gain
  let dlow = doff - 0.001/gain
  let dhigh = 0.002/gain
  let offsetmv = vflip*1e3
  set offset_$place = $&offsetmv

  * decision at 1 mV
  alterparam dstart = $&dlow
  alterparam dend = $&dlow
  alterparam nstrobe = 1
  alterparam dstep = $&dhigh
  reset
  tran 0.08n 50n 0 0.08n
  meas tran vsupply find v(vdd) at=1n
  let vh = vsupply/2
  let before = vsupply
  let tstrobe = 0
  let tdecide = 0
  meas tran before find v(out) at=32.4n
  meas tran tstrobe when v(ckb)=vh fall=1 td=32n
  meas tran tdecide when v(out)=vh rise=1 td=32n
  meas tran iavg avg i(VCMP) from=27.5n to=47.5n
  meas tran vplus find v(inp) at=32.5n
  meas tran vminus find v(inn) at=32.5n
  if before > vh
    echo "offset search failed: decision run did not start low at the $place decision"
    quit 1
  end
  if tdecide < tstrobe or tstrobe < 32e-9
    echo "offset search failed: no decision at 1 mV at the $place decision"
    quit 1
  end
  let decision = (tdecide - tstrobe)*1e9
  let current = -iavg*1e6
  let cm = (vplus + vminus)/2
  set decision_$place = $&decision
  set supply_$place = $&current
  set level_$place = $&cm
end

* the worse end's offset is the row's figure
let first = $offset_first
let last = $offset_last
let worst = first
if abs(last) > abs(first)
  let worst = last
end
let supply = $supply_first
if $supply_last > $supply_first
  let supply = $supply_last
end
echo "offset_mv = $&worst"
echo "offset_first_mv = $offset_first"
echo "offset_last_mv = $offset_last"
echo "decision_first_ns = $decision_first"
echo "decision_last_ns = $decision_last"
echo "cm_first_v = $level_first"
echo "cm_last_v = $level_last"
echo "supply_ua = $&supply"
.endc

.end
