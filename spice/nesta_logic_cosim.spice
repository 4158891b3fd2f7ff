.subckt nesta_logic
+ CK RST_N EN4 EN3 EN2 EN1 EN0 CMP4 CMP3 CMP2 CMP1 CMP0
+ PHASE ENL4 ENL3 ENL2 ENL1 ENL0 TRK4 TRK3 TRK2 TRK1 TRK0 TOP4
+ TOP3 TOP2 TOP1 TOP0 PRE4 PRE3 PRE2 PRE1 PRE0 CONV4 CONV3 CONV2
+ CONV1 CONV0 DNP4_3 DNP4_2 DNP4_1 DNP4_0 DNP3_3 DNP3_2 DNP3_1 DNP3_0 DNP2_3 DNP2_2
+ DNP2_1 DNP2_0 DNP1_3 DNP1_2 DNP1_1 DNP1_0 DNP0_3 DNP0_2 DNP0_1 DNP0_0 DNN4_3 DNN4_2
+ DNN4_1 DNN4_0 DNN3_3 DNN3_2 DNN3_1 DNN3_0 DNN2_3 DNN2_2 DNN2_1 DNN2_0 DNN1_3 DNN1_2
+ DNN1_1 DNN1_0 DNN0_3 DNN0_2 DNN0_1 DNN0_0 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ VDD VSS

* input thresholds at half the supply
ainputs [
+ CK RST_N EN4 EN3 EN2 EN1 EN0 CMP4 CMP3 CMP2 CMP1 CMP0
+ ] [
+ d_ck d_rst_n d_en4 d_en3 d_en2 d_en1 d_en0 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0
+ ] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* the library is built by make into build/logic
alogic [
+ d_ck d_rst_n d_en4 d_en3 d_en2 d_en1 d_en0 d_cmp4 d_cmp3 d_cmp2 d_cmp1 d_cmp0
+ ] [
+ q_phase q_enl4 q_enl3 q_enl2 q_enl1 q_enl0 q_trk4 q_trk3 q_trk2 q_trk1 q_trk0 q_top4
+ q_top3 q_top2 q_top1 q_top0 q_pre4 q_pre3 q_pre2 q_pre1 q_pre0 q_conv4 q_conv3 q_conv2
+ q_conv1 q_conv0 q_dnp4_3 q_dnp4_2 q_dnp4_1 q_dnp4_0 q_dnp3_3 q_dnp3_2 q_dnp3_1 q_dnp3_0 q_dnp2_3 q_dnp2_2
+ q_dnp2_1 q_dnp2_0 q_dnp1_3 q_dnp1_2 q_dnp1_1 q_dnp1_0 q_dnp0_3 q_dnp0_2 q_dnp0_1 q_dnp0_0 q_dnn4_3 q_dnn4_2
+ q_dnn4_1 q_dnn4_0 q_dnn3_3 q_dnn3_2 q_dnn3_1 q_dnn3_0 q_dnn2_3 q_dnn2_2 q_dnn2_1 q_dnn2_0 q_dnn1_3 q_dnn1_2
+ q_dnn1_1 q_dnn1_0 q_dnn0_3 q_dnn0_2 q_dnn0_1 q_dnn0_0 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0 q_dvalid
+ ] null logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/nesta_cosim.so" delay=140p

* sg13g2_dfrbpq_1 into about 10 fF, from the typical Liberty (1.20 V, 25 C):
* clock to Q 0.18 ns, 20-80% edge 52 ps rising and 41 ps falling.
* The bridge ramps linearly from rail to rail, so its edges are 85 ps and 70 ps
* and the cosim delay is the clock to Q less half an edge.
aoutputs [
+ q_phase q_enl4 q_enl3 q_enl2 q_enl1 q_enl0 q_trk4 q_trk3 q_trk2 q_trk1 q_trk0 q_top4
+ q_top3 q_top2 q_top1 q_top0 q_pre4 q_pre3 q_pre2 q_pre1 q_pre0 q_conv4 q_conv3 q_conv2
+ q_conv1 q_conv0 q_dnp4_3 q_dnp4_2 q_dnp4_1 q_dnp4_0 q_dnp3_3 q_dnp3_2 q_dnp3_1 q_dnp3_0 q_dnp2_3 q_dnp2_2
+ q_dnp2_1 q_dnp2_0 q_dnp1_3 q_dnp1_2 q_dnp1_1 q_dnp1_0 q_dnp0_3 q_dnp0_2 q_dnp0_1 q_dnp0_0 q_dnn4_3 q_dnn4_2
+ q_dnn4_1 q_dnn4_0 q_dnn3_3 q_dnn3_2 q_dnn3_1 q_dnn3_0 q_dnn2_3 q_dnn2_2 q_dnn2_1 q_dnn2_0 q_dnn1_3 q_dnn1_2
+ q_dnn1_1 q_dnn1_0 q_dnn0_3 q_dnn0_2 q_dnn0_1 q_dnn0_0 q_dout4 q_dout3 q_dout2 q_dout1 q_dout0 q_dvalid
+ ] [
+ PHASE ENL4 ENL3 ENL2 ENL1 ENL0 TRK4 TRK3 TRK2 TRK1 TRK0 TOP4
+ TOP3 TOP2 TOP1 TOP0 PRE4 PRE3 PRE2 PRE1 PRE0 CONV4 CONV3 CONV2
+ CONV1 CONV0 DNP4_3 DNP4_2 DNP4_1 DNP4_0 DNP3_3 DNP3_2 DNP3_1 DNP3_0 DNP2_3 DNP2_2
+ DNP2_1 DNP2_0 DNP1_3 DNP1_2 DNP1_1 DNP1_0 DNP0_3 DNP0_2 DNP0_1 DNP0_0 DNN4_3 DNN4_2
+ DNN4_1 DNN4_0 DNN3_3 DNN3_2 DNN3_1 DNN3_0 DNN2_3 DNN2_2 DNN2_1 DNN2_0 DNN1_3 DNN1_2
+ DNN1_1 DNN1_0 DNN0_3 DNN0_2 DNN0_1 DNN0_0 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ ] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=85p t_fall=70p
.ends
