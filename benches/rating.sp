nesta rating: terminal voltages of the sampler and the S_B switches, whole converter, input swapped in track windows or after sampling edges
.include $ROOT/spice/nesta_core.spice
.include $ROOT/spice/nesta_channel.spice
.include $ROOT/spice/nesta_logic_cosim.spice
.include $ROOT/benches/lib/drivers.spice

.param spare=0 overrange=0 edge=0

* pin levels
* In range, the pins sit 0.25 V either side of the lowest common mode, or of 0.6 V for the swaps
* after a sampling edge. Over range, the high pin is at VDD or 1.3 V and the low pin as low as the
* common mode allows (0.02 V at ss_cold).
.param vhigh={overrange ? min(vdd, 1.3) : (edge ? 0.85 : 0.8)}
.param vlow={overrange ? max(0, 1.1 - vhigh) : vhigh - 0.5}
.csparam vhigh={vhigh} vlow={vlow} edge={edge}

* swaps in the track window
* Channel 1 tracks from 80.5 and 120.5 ns. The first swap comes 2 ns into its track, while S_TP
* alone holds its plates, and the second 3 ns in, as S_T closes. Every other channel converts the
* old sign and tracks the new one.
.param swap1=82.5n swap2=123.5n

VDD vdd 0 pwl(0 0 4n {vdd})
VREF vrefs 0 pwl(0 0 4n {vref})
RREF vrefs vrefp 50

* clock, 50 ohm, 50 ps edges; rising edges at 0.5 + 5k ns
VCK cks 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCK cks ck 50

VINP srcp 0 pwl(0 {vhigh} {swap1} {vhigh} {swap1+50p} {vlow} {swap2} {vlow} {swap2+50p} {vhigh})
VINN srcn 0 pwl(0 {vlow} {swap1} {vlow} {swap1+50p} {vhigh} {swap2} {vhigh} {swap2+50p} {vlow})
RINP srcp inp 50
RINN srcn inn 50

.include $ROOT/benches/lib/converter.spice

* reltol 1e-3 read every figure within 8 mV of 1e-4, at half the time points
.option reltol=1e-3
.options klu
.tran 0.1n {edge ? 115n : 162n} 0 0.1n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
set xtrtol=7

* sampler nets, and the S_B nets of each channel
set nets = ( g xsamp.vsgp xsamp.vsgn )
foreach k 0 1 2 3 4
  set nets = ( $nets st{$k} stb{$k} tp{$k} tn{$k} inp{$k} inn{$k} xch{$k}.bootp xch{$k}.bootn )
  foreach b 0 1 2 3 4 5
    set nets = ( $nets xch{$k}.bp{$b} xch{$k}.bn{$b} )
  end
end
foreach net $nets
  save xcore.$net
end
save pre0 pre1 pre2 pre3 pre4 xcore.gd

* swaps after a sampling edge, one in each slot from 60.5 ns (channels 2, 3, 0, 1, 2, 3), each later
* after its CK edge; until S_B opens, the released top plate follows its bottom plates
if edge
  let slot = 60.5n
  let high = vhigh
  let low = vlow
  set pinp = ( 0 $&high )
  set pinn = ( 0 $&low )
  foreach offset 0.15n 0.25n 0.35n 0.45n 0.6n 0.8n
    let start = slot + $offset
    let end = start + 50p
    set pinp = ( $pinp $&start $&high $&end $&low )
    set pinn = ( $pinn $&start $&low $&end $&high )
    let swap = high
    let high = low
    let low = swap
    let slot = slot + 10n
  end
  compose pinp values $pinp
  compose pinn values $pinn
  alter @vinp[pwl] = pinp
  alter @vinn[pwl] = pinn
end
run
rusage trantime tranpoints

* the nets under each instance's own port names, as the rating script reads them
let xsamp.g = v(xcore.g)
let xsamp.gd = v(xcore.gd)
let xsamp.vsgp = v(xcore.xsamp.vsgp)
let xsamp.vsgn = v(xcore.xsamp.vsgn)
let xsamp.vss = 0*time
set columns = ( xsamp.g xsamp.gd xsamp.vsgp xsamp.vsgn xsamp.vss )
foreach k 0 1 2 3 4
  let xsamp.st{$k} = v(xcore.st{$k})
  let xsamp.stb{$k} = v(xcore.stb{$k})
  let xsamp.pre{$k} = v(pre{$k})
  let xsamp.topp{$k} = v(xcore.tp{$k})
  let xsamp.topn{$k} = v(xcore.tn{$k})
  let xdac{$k}.inp = v(xcore.inp{$k})
  let xdac{$k}.inn = v(xcore.inn{$k})
  let xdac{$k}.bootp = v(xcore.xch{$k}.bootp)
  let xdac{$k}.bootn = v(xcore.xch{$k}.bootn)
  let xdac{$k}.vss = 0*time
  set columns = ( $columns xsamp.st{$k} xsamp.stb{$k} xsamp.pre{$k} xsamp.topp{$k} xsamp.topn{$k} )
  set columns = ( $columns xdac{$k}.inp xdac{$k}.inn xdac{$k}.bootp xdac{$k}.bootn xdac{$k}.vss )
  foreach b 0 1 2 3 4 5
    let xdac{$k}.bp{$b} = v(xcore.xch{$k}.bp{$b})
    let xdac{$k}.bn{$b} = v(xcore.xch{$k}.bn{$b})
    set columns = ( $columns xdac{$k}.bp{$b} xdac{$k}.bn{$b} )
  end
end
wrdata rating.txt $columns
.endc
.end
