* nesta logic co-simulation probe
.include $ROOT/spice/nesta_logic_cosim.spice

vsupply vdd 0 {vdd}

* clock from 50 ohm through two inverters
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclock clock_source ck 50
xm1 ck_n ck 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm2 ck_n ck vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3 ckb ck_n 0 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 ckb ck_n vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset released between clock edges, EN = 01111, CMP = 01101
vreset rst_n 0 pwl(0 0 21n 0 21.1n {vdd})
ven4 en4 0 0
ven3 en3 0 {vdd}
ven2 en2 0 {vdd}
ven1 en1 0 {vdd}
ven0 en0 0 {vdd}
vcmp4 cmp4 0 0
vcmp3 cmp3 0 {vdd}
vcmp2 cmp2 0 {vdd}
vcmp1 cmp1 0 0
vcmp0 cmp0 0 {vdd}

xlogic ckb rst_n en4 en3 en2 en1 en0 cmp4 cmp3 cmp2 cmp1 cmp0
+ phase enl4 enl3 enl2 enl1 enl0 trk4 trk3 trk2 trk1 trk0 top4 top3 top2 top1 top0
+ pre4 pre3 pre2 pre1 pre0 conv4 conv3 conv2 conv1 conv0
+ dnp4_3 dnp4_2 dnp4_1 dnp4_0 dnp3_3 dnp3_2 dnp3_1 dnp3_0 dnp2_3 dnp2_2 dnp2_1 dnp2_0
+ dnp1_3 dnp1_2 dnp1_1 dnp1_0 dnp0_3 dnp0_2 dnp0_1 dnp0_0
+ dnn4_3 dnn4_2 dnn4_1 dnn4_0 dnn3_3 dnn3_2 dnn3_1 dnn3_0 dnn2_3 dnn2_2 dnn2_1 dnn2_0
+ dnn1_3 dnn1_2 dnn1_1 dnn1_0 dnn0_3 dnn0_2 dnn0_1 dnn0_0
+ dout4 dout3 dout2 dout1 dout0 dvalid vdd 0 nesta_logic

* loads of a few fF on what is measured
ctrk0 trk0 0 5f
cdvalid dvalid 0 5f

.save v(ckb) v(trk0) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 0.1n 200n

.meas tran trk0_rise when v(trk0)={vdd/2} rise=1
.meas tran slot_edge when v(ckb)={vdd/2} rise=8
.meas tran trk0_fall when v(trk0)={vdd/2} fall=1
.meas tran dvalid_rise when v(dvalid)={vdd/2} rise=1
.meas tran d4 find v(dout4) when v(dvalid)={vdd/2} fall=1
.meas tran d3 find v(dout3) when v(dvalid)={vdd/2} fall=1
.meas tran d2 find v(dout2) when v(dvalid)={vdd/2} fall=1
.meas tran d1 find v(dout1) when v(dvalid)={vdd/2} fall=1
.meas tran d0 find v(dout0) when v(dvalid)={vdd/2} fall=1
.meas tran trk0_delay_ps param='(trk0_rise - slot_edge) * 1e12'
.meas tran track_ns param='(trk0_fall - trk0_rise) * 1e9'
.meas tran latency_ns param='(dvalid_rise - trk0_rise) * 1e9 - 10'
.meas tran first_word param='(16 * d4 + 8 * d3 + 4 * d2 + 2 * d1 + d0) / vdd'
.end
