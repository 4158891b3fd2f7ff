nesta ramp: 128 conversions of a full-scale differential ramp, whole converter from power-up
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice
.include $ROOT/spice/nesta_logic_cosim.spice
.include $ROOT/benches/lib/drivers.spice

.param tfirst=40.65n
.param lsb={1/32}
.param slope={31*lsb/1280n}
.param vlow={-0.5+0.6*lsb}
.param tramp={tfirst+1280n}

* from power-up: supplies ramp in 4 ns and the run starts from all nodes at zero, because the
* operating point of the whole converter does not converge at ss_cold
VDD vdd 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ck 50

* 31 LSB over 128 slots: each channel steps 31/32 LSB a conversion, so its place inside an LSB
* sweeps a whole LSB and a moved threshold shows against the channel's own line
VINP srcp 0 pwl(0 {0.6+vlow/2} {tfirst} {0.6+vlow/2} {tramp} {0.6+(vlow+slope*1280n)/2})
VINN srcn 0 pwl(0 {0.6-vlow/2} {tfirst} {0.6-vlow/2} {tramp} {0.6-(vlow+slope*1280n)/2})
RINP srcp inp 50
RINN srcn inn 50

.include $ROOT/benches/lib/converter.spice

* a long run: looser tolerance and trapezoidal steps, which cut its time by half at no visible
* error in the words (the ramp moves 7.6 mV a slot, the tolerance is about 0.5 mV); a 0.25 ns
* largest step gave the same words as 0.1 ns with 12% fewer time points at tt
.option reltol=1e-3 method=trap
.options klu

.save v(xcore.g) v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(srcp) v(srcn)
+ v(rel4) v(rel3) v(rel2) v(rel1) v(rel0)
.tran 0.1n {tramp+25n} 0 0.25n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* keep trtol at 7; the logic's XSPICE devices would force it to 1 and double the time points
set xtrtol=7
run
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
wrdata ramp.txt g dvalid dout4 dout3 dout2 dout1 dout0 srcp srcn rel0 rel1 rel2 rel3 rel4
rusage trantime tranpoints
.endc
.end
