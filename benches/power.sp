nesta power: whole converter at 100 MS/s with the routed logic as sg13g2_stdcell transistors, spare disabled
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice
.include $ROOT/benches/lib/drivers.spice
.include sg13g2_stdcell.spice

* the logic as routed by the flow, clock tree included; its filler cells have no transistors and
* are left out
.include $ROOT/build/flow/nesta_logic_cells.spice

* from power-up: supplies ramp in 4 ns and the run starts from all nodes at zero, because the
* operating point of the whole converter does not converge at ss_cold
VDD vdd 0 pwl(0 0 4n {vdd})
VDDL vddl 0 pwl(0 0 4n {vdd})
VDDIO vddio 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock from 50 ohm through a VDD-powered pad buffer; its charge is counted apart
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ckpad 50
XBCK ckpad ck vddio 0 bench_buffer4

* -1 dBFS sine at 4.8 MHz from 50 ohm
VINP srcp 0 sin(0.6 0.2228 4.8e6)
VINN srcn 0 sin(0.6 -0.2228 4.8e6)
RINP srcp inp 50
RINN srcn inn 50

* reset released at 20 ns, EN = 01111
VRST rstp 0 pwl(0 0 20.2n 0 20.3n {vdd})
XBRST rstp rst_n vddio 0 bench_buffer
XBEN4 0 en4 vddio 0 bench_buffer
XBEN3 vddio en3 vddio 0 bench_buffer
XBEN2 vddio en2 vddio 0 bench_buffer
XBEN1 vddio en1 vddio 0 bench_buffer
XBEN0 vddio en0 vddio 0 bench_buffer

XLOGIC ckb rst_n en4 en3 en2 en1 en0 cmp4 cmp3 cmp2 cmp1 cmp0 phase enl4 enl3 enl2 enl1 enl0
+ trk4 trk3 trk2 trk1 trk0 top4 top3 top2 top1 top0 pre4 pre3 pre2 pre1 pre0
+ conv4 conv3 conv2 conv1 conv0
+ dnp4_3 dnp4_2 dnp4_1 dnp4_0 dnp3_3 dnp3_2 dnp3_1 dnp3_0 dnp2_3 dnp2_2 dnp2_1 dnp2_0
+ dnp1_3 dnp1_2 dnp1_1 dnp1_0 dnp0_3 dnp0_2 dnp0_1 dnp0_0
+ dnn4_3 dnn4_2 dnn4_1 dnn4_0 dnn3_3 dnn3_2 dnn3_1 dnn3_0 dnn2_3 dnn2_2 dnn2_1 dnn2_0
+ dnn1_3 dnn1_2 dnn1_1 dnn1_0 dnn0_3 dnn0_2 dnn0_1 dnn0_0
+ dout4 dout3 dout2 dout1 dout0 dvalid vddl 0 nesta_logic

XCORE inp inn vrefp ck phase ckb enl4 enl3 enl2 enl1 enl0
+ trk4 trk3 trk2 trk1 trk0 top4 top3 top2 top1 top0 pre4 pre3 pre2 pre1 pre0
+ conv4 conv3 conv2 conv1 conv0
+ dnp4_3 dnp4_2 dnp4_1 dnp4_0 dnp3_3 dnp3_2 dnp3_1 dnp3_0 dnp2_3 dnp2_2 dnp2_1 dnp2_0
+ dnp1_3 dnp1_2 dnp1_1 dnp1_0 dnp0_3 dnp0_2 dnp0_1 dnp0_0
+ dnn4_3 dnn4_2 dnn4_1 dnn4_0 dnn3_3 dnn3_2 dnn3_1 dnn3_0 dnn2_3 dnn2_2 dnn2_1 dnn2_0
+ dnn1_3 dnn1_2 dnn1_1 dnn1_0 dnn0_3 dnn0_2 dnn0_1 dnn0_0
+ cmp4 cmp3 cmp2 cmp1 cmp0 rel4 rel3 rel2 rel1 rel0 vdd 0 nesta_core

* output pins
CDOUT4 dout4 0 5f
CDOUT3 dout3 0 5f
CDOUT2 dout2 0 5f
CDOUT1 dout1 0 5f
CDOUT0 dout0 0 5f
CDVALID dvalid 0 5f

* KLU gave the same figures to every printed digit as SPARSE, in 991 s against 1,292 s with the
* routed logic
.option reltol=1e-3 method=trap klu
.save i(VDD) i(VDDL) i(VDDIO) i(VREF) v(dvalid)

* two whole rotations of four channels once every channel converts
.tran 0.1n 160n 0 0.1n uic
.meas tran core_a avg i(VDD) from=80n to=160n
.meas tran logic_a avg i(VDDL) from=80n to=160n
.meas tran drivers_a avg i(VDDIO) from=80n to=160n
.meas tran vref_a avg i(VREF) from=80n to=160n
.meas tran core_mw param='-core_a*vdd*1000'
.meas tran logic_mw param='-logic_a*vdd*1000'
.meas tran drivers_mw param='-drivers_a*vdd*1000'
.meas tran vref_mw param='-vref_a*vref*1000'
.meas tran total_mw param='core_mw+logic_mw+drivers_mw+vref_mw'
.end
