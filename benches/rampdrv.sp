rampdrv: slow-ramp S_B driver with DAC switches and array, full-scale and over-range inputs

vdd vdd 0 {vdd}

* reference
vref vref_src 0 {vref}
rref vref_src vrefp 50
xcdec vrefp 0 cap_cmim w=82u l=82u

* control drivers
.subckt drv a y vdd
xn1 ab a 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 ab a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 y ab 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp2 y ab vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends

* first track 1 to 11 ns, conversion 16 to 41 ns, second track 41 to 51 ns
vtrk trk_src 0 pwl(0 0 1n 0 1.12n {vdd} 16n {vdd} 16.12n 0 41n 0 41.12n {vdd} 56n {vdd} 56.12n 0)
xtrk trk_src trk vdd drv
vrel rel_src 0 pwl(0 0 11n 0 11.12n {vdd} 16n {vdd} 16.12n 0 51n 0 51.12n {vdd} 56n {vdd} 56.12n 0)
xrel rel_src rel vdd drv
vconv conv_src 0 pwl(0 0 16n 0 16.12n {vdd} 41n {vdd} 41.12n 0 56n 0 56.12n {vdd})
xconv conv_src conv vdd drv
vtops tops_src 0 pwl(0 0 1n 0 1.12n {vdd} 11n {vdd} 11.12n 0 41n 0 41.12n {vdd} 51n {vdd} 51.12n 0)
xtops tops_src tops vdd drv
vdn_p3 dn_p3_src 0 pwl(0 0 21.2n 0 21.32n {vdd} 41n {vdd} 41.12n 0)
xdn_p3 dn_p3_src dn_p3 vdd drv
vdn_n2 dn_n2_src 0 pwl(0 0 26.2n 0 26.32n {vdd} 41n {vdd} 41.12n 0)
xdn_n2 dn_n2_src dn_n2 vdd drv
vdn_p1 dn_p1_src 0 pwl(0 0 31.2n 0 31.32n {vdd} 41n {vdd} 41.12n 0)
xdn_p1 dn_p1_src dn_p1 vdd drv
vdn_n0 dn_n0_src 0 pwl(0 0 36.2n 0 36.32n {vdd} 41n {vdd} 41.12n 0)
xdn_n0 dn_n0_src dn_n0 vdd drv
vdn_n3 dn_n3 0 0
vdn_p2 dn_p2 0 0
vdn_n1 dn_n1 0 0
vdn_p0 dn_p0 0 0

* full scale, step from 0.35/0.85 V to 0.85/0.35 V
vinpa inpa_src 0 pwl(0 0.35 41n 0.35 41.05n 0.85)
rinpa inpa_src inpa 50
vinna inna_src 0 pwl(0 0.85 41n 0.85 41.05n 0.35)
rinna inna_src inna 50
xar inpa inna trk rel bootpa bootna vdd 0 nesta_rampdrv
xas inpa inna bootpa bootna bp5a bp4a bp3a bp2a bp1a bp0a bn5a bn4a bn3a bn2a bn1a bn0a
+ vrefp conv trk rel dn_p3 dn_p2 dn_p1 dn_p0 dn_n3 dn_n2 dn_n1 dn_n0 vdd 0 nesta_dacsw
xaa toppa topna bp5a bp4a bp3a bp2a bp1a bp0a bn5a bn4a bn3a bn2a bn1a bn0a 0 nesta_carray
xatp toppa tops 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xatn topna tops 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

* over range, step from 0/vdd to vdd/0
vinpb inpb_src 0 pwl(0 0 41n 0 41.05n {vdd})
rinpb inpb_src inpb 50
vinnb innb_src 0 pwl(0 {vdd} 41n {vdd} 41.05n 0)
rinnb innb_src innb 50
xbr inpb innb trk rel bootpb bootnb vdd 0 nesta_rampdrv
xbs inpb innb bootpb bootnb bp5b bp4b bp3b bp2b bp1b bp0b bn5b bn4b bn3b bn2b bn1b bn0b
+ vrefp conv trk rel dn_p3 dn_p2 dn_p1 dn_p0 dn_n3 dn_n2 dn_n1 dn_n0 vdd 0 nesta_dacsw
xba toppb topnb bp5b bp4b bp3b bp2b bp1b bp0b bn5b bn4b bn3b bn2b bn1b bn0b 0 nesta_carray
xbtp toppb tops 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xbtn topnb tops 0 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.7u ps=20.7u

.options savecurrents=0
.tran 0.1n 62n 0 0.1n

.control
save v(bn5a) v(bn5b) v(bootna) v(bootnb) v(bootpa) v(bootpb) v(bp5a) v(bp5b) v(inna) v(innb) v(inpa) v(inpb) v(rel) v(trk) v(vdd) v(xar.cbn) v(xar.cbp) v(xar.ctn) v(xar.ctp) v(xar.nand1) v(xar.on) v(xar.onb) v(xar.pdan) v(xar.pdap) v(xar.pdbn) v(xar.pdbp) v(xar.pgn) v(xar.pgp) v(xar.relb) v(xbr.cbn) v(xbr.cbp) v(xbr.ctn) v(xbr.ctp) v(xbr.nand1) v(xbr.on) v(xbr.onb) v(xbr.pdan) v(xbr.pdap) v(xbr.pdbn) v(xbr.pdbp) v(xbr.pgn) v(xbr.pgp) v(xbr.relb)
run
let half = vdd/2
let worst_ramp = 0
let worst_release = 0
let worst_boot = 10

* ramp, release and boot level of every S_B gate, second track
meas tran bfin find v(bootpa) at=50.9n
meas tran vin find v(inpa) at=50.9n
let lo = 0.1*bfin
let hi = 0.9*bfin
meas tran t10 when v(bootpa)=$&lo rise=1 from=41n
meas tran t90 when v(bootpa)=$&hi rise=1 from=41n
meas tran trel when v(rel)=$&half rise=1 from=50n
meas tran toff when v(bootpa)=v(inpa) fall=1 from=50n
let ramp = (t90-t10)/1e-9
let release = (toff-trel)/1e-9
let boot = bfin-vin
if ramp > worst_ramp
  let worst_ramp = ramp
end
if release > worst_release
  let worst_release = release
end
if boot < worst_boot
  let worst_boot = boot
end
meas tran bfin find v(bootna) at=50.9n
meas tran vin find v(inna) at=50.9n
let lo = 0.1*bfin
let hi = 0.9*bfin
meas tran t10 when v(bootna)=$&lo rise=1 from=41n
meas tran t90 when v(bootna)=$&hi rise=1 from=41n
meas tran trel when v(rel)=$&half rise=1 from=50n
meas tran toff when v(bootna)=v(inna) fall=1 from=50n
let ramp = (t90-t10)/1e-9
let release = (toff-trel)/1e-9
let boot = bfin-vin
if ramp > worst_ramp
  let worst_ramp = ramp
end
if release > worst_release
  let worst_release = release
end
if boot < worst_boot
  let worst_boot = boot
end
meas tran bfin find v(bootpb) at=50.9n
meas tran vin find v(inpb) at=50.9n
let lo = 0.1*bfin
let hi = 0.9*bfin
meas tran t10 when v(bootpb)=$&lo rise=1 from=41n
meas tran t90 when v(bootpb)=$&hi rise=1 from=41n
meas tran trel when v(rel)=$&half rise=1 from=50n
meas tran toff when v(bootpb)=v(inpb) fall=1 from=50n
let ramp = (t90-t10)/1e-9
let release = (toff-trel)/1e-9
let boot = bfin-vin
if ramp > worst_ramp
  let worst_ramp = ramp
end
if release > worst_release
  let worst_release = release
end
if boot < worst_boot
  let worst_boot = boot
end
meas tran bfin find v(bootnb) at=50.9n
meas tran vin find v(innb) at=50.9n
let lo = 0.1*bfin
let hi = 0.9*bfin
meas tran t10 when v(bootnb)=$&lo rise=1 from=41n
meas tran t90 when v(bootnb)=$&hi rise=1 from=41n
meas tran trel when v(rel)=$&half rise=1 from=50n
* the pin sits at VSS, which the gate only approaches, so 10 mV counts as reached
meas tran toff when v(bootnb)=0.01 fall=1 from=50n
let ramp = (t90-t10)/1e-9
let release = (toff-trel)/1e-9
let boot = bfin-vin
if ramp > worst_ramp
  let worst_ramp = ramp
end
if release > worst_release
  let worst_release = release
end
if boot < worst_boot
  let worst_boot = boot
end

* track error of the 16-unit plates, just before release
let worst_track = 0
meas tran vb find v(bp5a) at=50.95n
meas tran vi find v(inpa) at=50.95n
let err = abs(vb-vi)/1e-3
if err > worst_track
  let worst_track = err
end
meas tran vb find v(bn5a) at=50.95n
meas tran vi find v(inna) at=50.95n
let err = abs(vb-vi)/1e-3
if err > worst_track
  let worst_track = err
end

* largest voltage across any terminal pair of the ramp drivers, both cases
* gate to bulk counts only while the channel is off
let acc = 0*time
let pr = abs(v(xar.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xar.relb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xar.relb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xar.relb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(vdd))*(1-(((v(vdd)-v(rel)) gt 0.4) or ((v(xar.relb)-v(rel)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xar.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xar.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-0)*(1-(((v(trk)-v(xar.nand1)) gt 0.4) or ((v(trk)-v(xar.onb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(xar.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-0)*(1-(((v(xar.relb)-0) gt 0.4) or ((v(xar.relb)-v(xar.nand1)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xar.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(vdd))*(1-(((v(vdd)-v(trk)) gt 0.4) or ((v(xar.onb)-v(trk)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(xar.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.relb)-v(vdd))*(1-(((v(vdd)-v(xar.relb)) gt 0.4) or ((v(xar.onb)-v(xar.relb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.on))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)*(1-(((v(xar.onb)-0) gt 0.4) or ((v(xar.onb)-v(xar.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.on))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(vdd))*(1-(((v(vdd)-v(xar.onb)) gt 0.4) or ((v(xar.on)-v(xar.onb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.ctp))*(1-(((v(xar.ctp)-v(bootpa)) gt 0.4) or ((v(vdd)-v(bootpa)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)*(1-(((v(xar.onb)-0) gt 0.4) or ((v(xar.onb)-v(xar.cbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(bootpa))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(xar.ctp))*(1-(((v(xar.ctp)-v(xar.pgp)) gt 0.4) or ((v(bootpa)-v(xar.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inpa)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(inpa))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inpa)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-0)*(1-(((v(bootpa)-v(xar.cbp)) gt 0.4) or ((v(bootpa)-v(inpa)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-0)*(1-(((v(xar.on)-v(xar.cbp)) gt 0.4) or ((v(xar.on)-v(xar.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-0)*(1-(((v(bootpa)-v(xar.cbp)) gt 0.4) or ((v(bootpa)-v(xar.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgp)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))*(1-(((v(vdd)-v(xar.on)) gt 0.4) or ((v(xar.pgp)-v(xar.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-v(xar.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctp)-v(xar.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctp)-v(bootpa))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpa)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdap)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctp)-0)*(1-(((v(xar.ctp)-v(xar.pdap)) gt 0.4) or ((v(xar.ctp)-v(bootpa)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdap)-v(xar.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdap)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-0)*(1-(((v(vdd)-v(xar.pdbp)) gt 0.4) or ((v(vdd)-v(xar.pdap)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)*(1-(((v(xar.onb)-0) gt 0.4) or ((v(xar.onb)-v(xar.pdbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xar.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xar.pdbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctp)-v(xar.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.ctn))*(1-(((v(xar.ctn)-v(bootna)) gt 0.4) or ((v(vdd)-v(bootna)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)*(1-(((v(xar.onb)-0) gt 0.4) or ((v(xar.onb)-v(xar.cbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(bootna))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(xar.ctn))*(1-(((v(xar.ctn)-v(xar.pgn)) gt 0.4) or ((v(bootna)-v(xar.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inna)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(inna))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inna)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-0)*(1-(((v(bootna)-v(xar.cbn)) gt 0.4) or ((v(bootna)-v(inna)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-0)*(1-(((v(xar.on)-v(xar.cbn)) gt 0.4) or ((v(xar.on)-v(xar.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-0)*(1-(((v(bootna)-v(xar.cbn)) gt 0.4) or ((v(bootna)-v(xar.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(xar.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pgn)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.on)-v(vdd))*(1-(((v(vdd)-v(xar.on)) gt 0.4) or ((v(xar.pgn)-v(xar.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-v(xar.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctn)-v(xar.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctn)-v(bootna))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootna)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdan)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctn)-0)*(1-(((v(xar.ctn)-v(xar.pdan)) gt 0.4) or ((v(xar.ctn)-v(bootna)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdan)-v(xar.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xar.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdan)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-0)*(1-(((v(vdd)-v(xar.pdbn)) gt 0.4) or ((v(vdd)-v(xar.pdan)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-v(xar.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.onb)-0)*(1-(((v(xar.onb)-0) gt 0.4) or ((v(xar.onb)-v(xar.pdbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xar.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xar.pdbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xar.ctn)-v(xar.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xbr.relb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xbr.relb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xbr.relb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(vdd))*(1-(((v(vdd)-v(rel)) gt 0.4) or ((v(xbr.relb)-v(rel)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xbr.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xbr.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-0)*(1-(((v(trk)-v(xbr.nand1)) gt 0.4) or ((v(trk)-v(xbr.onb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(xbr.nand1))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.nand1)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-0)*(1-(((v(xbr.relb)-0) gt 0.4) or ((v(xbr.relb)-v(xbr.nand1)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(xbr.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(trk)-v(vdd))*(1-(((v(vdd)-v(trk)) gt 0.4) or ((v(xbr.onb)-v(trk)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(xbr.onb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.relb)-v(vdd))*(1-(((v(vdd)-v(xbr.relb)) gt 0.4) or ((v(xbr.onb)-v(xbr.relb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.on))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)*(1-(((v(xbr.onb)-0) gt 0.4) or ((v(xbr.onb)-v(xbr.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.on))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(vdd))*(1-(((v(vdd)-v(xbr.onb)) gt 0.4) or ((v(xbr.on)-v(xbr.onb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.ctp))*(1-(((v(xbr.ctp)-v(bootpb)) gt 0.4) or ((v(vdd)-v(bootpb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)*(1-(((v(xbr.onb)-0) gt 0.4) or ((v(xbr.onb)-v(xbr.cbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(bootpb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.ctp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(xbr.ctp))*(1-(((v(xbr.ctp)-v(xbr.pgp)) gt 0.4) or ((v(bootpb)-v(xbr.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inpb)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(inpb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(inpb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-0)*(1-(((v(bootpb)-v(xbr.cbp)) gt 0.4) or ((v(bootpb)-v(inpb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-0)*(1-(((v(xbr.on)-v(xbr.cbp)) gt 0.4) or ((v(xbr.on)-v(xbr.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-0)*(1-(((v(bootpb)-v(xbr.cbp)) gt 0.4) or ((v(bootpb)-v(xbr.pgp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.pgp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgp)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))*(1-(((v(vdd)-v(xbr.on)) gt 0.4) or ((v(xbr.pgp)-v(xbr.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-v(xbr.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctp)-v(xbr.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctp)-v(bootpb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootpb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdap)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctp)-0)*(1-(((v(xbr.ctp)-v(xbr.pdap)) gt 0.4) or ((v(xbr.ctp)-v(bootpb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdap)-v(xbr.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.pdap))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdap)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-0)*(1-(((v(vdd)-v(xbr.pdbp)) gt 0.4) or ((v(vdd)-v(xbr.pdap)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)*(1-(((v(xbr.onb)-0) gt 0.4) or ((v(xbr.onb)-v(xbr.pdbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xbr.pdbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbp)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xbr.pdbp)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctp)-v(xbr.cbp))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.ctn))*(1-(((v(xbr.ctn)-v(bootnb)) gt 0.4) or ((v(vdd)-v(bootnb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)*(1-(((v(xbr.onb)-0) gt 0.4) or ((v(xbr.onb)-v(xbr.cbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(bootnb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.ctn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(xbr.ctn))*(1-(((v(xbr.ctn)-v(xbr.pgn)) gt 0.4) or ((v(bootnb)-v(xbr.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(innb)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(innb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(innb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-0)*(1-(((v(bootnb)-v(xbr.cbn)) gt 0.4) or ((v(bootnb)-v(innb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-0)*(1-(((v(xbr.on)-v(xbr.cbn)) gt 0.4) or ((v(xbr.on)-v(xbr.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.cbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-0)*(1-(((v(bootnb)-v(xbr.cbn)) gt 0.4) or ((v(bootnb)-v(xbr.pgn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(xbr.pgn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pgn)-v(vdd))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.on)-v(vdd))*(1-(((v(vdd)-v(xbr.on)) gt 0.4) or ((v(xbr.pgn)-v(xbr.on)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-v(xbr.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctn)-v(xbr.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctn)-v(bootnb))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(bootnb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdan)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctn)-0)*(1-(((v(xbr.ctn)-v(xbr.pdan)) gt 0.4) or ((v(xbr.ctn)-v(bootnb)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdan)-v(xbr.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-v(xbr.pdan))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdan)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(vdd)-0)*(1-(((v(vdd)-v(xbr.pdbn)) gt 0.4) or ((v(vdd)-v(xbr.pdan)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-v(xbr.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.onb)-0)*(1-(((v(xbr.onb)-0) gt 0.4) or ((v(xbr.onb)-v(xbr.pdbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-v(xbr.pdbn))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.pdbn)-0)
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(rel)-0)*(1-(((v(rel)-0) gt 0.4) or ((v(rel)-v(xbr.pdbn)) gt 0.4)))
let acc = acc+(pr-acc)*(pr gt acc)
let pr = abs(v(xbr.ctn)-v(xbr.cbn))
let acc = acc+(pr-acc)*(pr gt acc)
let max_pair = vecmax(acc)
let headroom = vdd[0]-max_pair

echo ramp_ns = $&worst_ramp
echo release_ns = $&worst_release
echo boot_v = $&worst_boot
echo max_pair_v = $&max_pair
echo headroom_v = $&headroom
echo track_error_mv = $&worst_track
.endc

.end
