# NESTA

NESTA is a 5-bit, 100 MS/s time-interleaved SAR ADC for the digital control loop of a multi-phase
buck converter, on IHP SG13G2 (sg13_lv devices, cap_cmim capacitors) at 1.2 V. Four channels
convert in rotation and a fifth is a spare. One shared switch, S_G, ends the tracking of every
channel at one sharp clock edge, so all sampling instants come from one edge and one device: the
skew-resistant global top-plate sampling of *Highly Interleaved 5-bit, 250-MSample/s, 1.2-mW ADC
With Redundant Channels in 65-nm CMOS* (IEEE JSSC, Dec. 2008), Section IV-A, carried to 1.2 V with
strong-inversion comparators and static channel enables.

The input is differential, 1.0 V peak-to-peak full scale (one LSB is 31.25 mV), common mode 0.6 V.
DOUT[4:0] is offset binary, one word every 10 ns, 3 slots after its sampling edge, with DVALID high
for the first CK period of each word.

```
 INP/INN --50R--+ balanced input tree: one root, five equal branches
                |
       +--------+--------+--------+--------+
       |        |        |        |        |
    chan 0   chan 1   chan 2   chan 3   chan 4 (spare)     nesta_channel: nesta_rampdrv,
    S_B x6   S_B x6    ...                                 nesta_dacsw, nesta_carray,
    array    array                                         nesta_comparator
       |        |        |        |        |
       +--------+-- S_T, S_TP, VSGP/VSGN star -+           nesta_sampler (all NMOS, five slices)
                         |                                 nesta_sampctl (REL latches, S_T drivers)
                   S_G pair --- VSS          G: one-shot low pulse at each slot edge
 CK --50R--> nesta_clkgen --> CKB (logic, comparators), G (S_G gate)
 nesta_logic (rtl/): slot tokens, five SAR sequencers, output register
   <-- comparator decisions    --> TRK TOP PRE CONV DN_P DN_N per channel, PHASE, ENL --> DOUT, DVALID
 VREFP --50R-- 10 pF cap_cmim on chip;  nesta_bias: rppd reference, five switched mirrors (ENL)
```

## Results

Schematic figures with estimated wire loads; nothing is drawn yet. Unless a row says otherwise, each
figure comes from one run of `.ci/run` in a clean clone of commit 6c0982b, whose circuits and
benches this revision keeps (the bench named in each row, at each corner, with the row's mismatch
samples). That run ended in SIGNOFF FAIL only because `skew_top_floor`, then still on the pending
list, was met; the row has left the list since.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Every word against the ideal transfer (function) | 2 LSB | 0.517 LSB | 0.519 LSB | 0.539 LSB | ramp, spare 0 |
| Each channel against its own line (ramp_linearity) | 1 LSB | 0.482 LSB | 0.483 LSB | 0.481 LSB | ramp, spare 0 and 1 |
| Sampling-instant spread (skew_spread), worst of 8 samples | 5 ps | 2.19 ps | 3.10 ps | 2.17 ps | skew |
| Comparator offset sigma (offset_sigma), worse end, 30 samples | 8 mV | 3.77 mV | 3.44 mV | 4.95 mV | offset |
| Settling of a full-scale step (settling) | 0.25 LSB | 4.1e-6 LSB | 7.2e-5 LSB | 8.9e-4 LSB | settle |
| Power at 100 MS/s, spare off (power) | 1.0 mW | 0.601 mW | | | power |
| Lowest top plate, step and skew benches | -0.02 V | -0.016 V | -0.017 V | -0.018 V | settle, skew |
| Lowest star voltage (star_floor), 8 samples | -0.05 V | -0.064 V | -0.062 V | -0.065 V | skew |
| Sampling pedestal, worst of settle and skew | 50 mV | 8.5 mV | 7.6 mV | 12.1 mV | settle, skew |
| Ramp driver headroom, over-range input | 0 V | -0.113 V | -0.164 V | -0.097 V | rampdrv |
| Ramp driver release | 0.3 ns | 0.181 ns | 0.255 ns | 0.155 ns | rampdrv |
| Comparator headroom, over-range input | 0 V | | | -0.063 V | cmpstress |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic |
| Model SNDR, agreement, flow slack | 27 dB, 1.5 dB, 0 ns | not built | | | |

An ideal converter on this ramp reads 0.50 LSB against the ideal transfer and 0.48 LSB against its
own line, because each channel's place inside an LSB sweeps a whole LSB over its 32 conversions.
Each channel is held to the line of least largest error. What the sign-off does not meet yet is
listed in `signoff/pending`, which CI prints, each row with its best figure and the attempts made in
`doc/failures.rst`.

### Sine record

`make sine` runs the whole converter on a -0.5 dBFS sine at 61/128 of the sample rate (47.66 MHz)
and takes the SNDR of the 128 words by a 128-point DFT (`scripts/sndr.tcl`). It is a transistor
record outside CI, at ff_hot with two mismatch samples:

| Run | Sample 1 | Sample 2 |
|---|---|---|
| `make sine` on this revision | 29.38 dB | 30.72 dB |
| the same bench before the comparator was reworked | 26.95 dB | 27.95 dB |

An ideal quantizer on the same input reads 31.0 dB. The largest channel offsets in this revision's
record are 0.33 LSB (channel 2, sample 2).

### Crossed corners

`make crossed` runs the settle, rampdrv, offset, cmpstress and skew benches at eight crossings that
the locked corners leave out, with two mismatch samples each: ss at 1.32 V and -40 C, ss at 1.08 V
and 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, ss at 1.08 V and -40 C with best-case
passives, ff at 1.32 V and 125 C with worst-case passives, and sf and fs at 1.08 V and -40 C. In the
run of this revision every row holds there as at the locked corners, except the three that are open
anyway: star_floor reads -0.071 V at ff and -40 C, rampdrv_headroom -0.161 V and
comparator_overrange_headroom -0.159 V at ss and -40 C with best-case passives. One of the two
mismatch samples of the comparator stress bench at ss, 1.32 V and -40 C stopped with 'timestep too
small'. The crossings are listed in `signoff/pending` (key `crossed_corners`).

## Sign-off

The project needs the `signoff` command (`signoff help`), installed on the machine. It runs the
benches at the locked corners and samples and judges every row of `signoff/nesta.limits.toml`, an
equal copy of the locked limits, and the project's own rows. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/nesta.toml` | models | the whole converter's rows, with the array and the sampler extracted and every other block on its schematic |
| `signoff/nesta_carray.toml` | analog | the drawn array: KLayout DRC, LVS, extraction and its bit-weight row, and the planted layout fault |
| `signoff/nesta_sampler.toml` | analog | the drawn sampler: KLayout DRC, LVS, extraction and the spread of its five slices' instants |

## Getting started

On a fresh machine with the tools and the kit, two commands do all the set-up:

```
bash .ci/install && make convert     # the main job: 128 words of a full-scale ramp at tt, printed
bash .ci/run                         # the tests: build, script and logic tests, signoff run, open list
```

`make convert` builds the logic and the two drawn cells, runs the whole converter from power-up in
ngspice with the logic co-simulated through d_cosim and Verilator and the drawn cells extracted, and
prints each word with its sampling time, input, ideal code and channel. It takes about 15 to 22
minutes of one thread. `make layout` alone draws the array and the sampler into `build/layout/`
(Magic, a few seconds), and `make layout-png` redraws their pictures in `doc/` (KLayout's Python
module, `PYTHON_EXE`).

Two longer records are make targets outside CI: `make sine` (the sine record above, two runs of
about 22 minutes) and `make crossed` (the crossed corners, about 100 minutes of CPU spread over the
machine's cores). Their results go to `build/sine` and `build/crossed`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the eight leaf cells, `nesta_channel`, `nesta_core`, and the co-simulation wrapper of the logic |
| rtl/ | the logic in SystemVerilog: `nesta_seq`, `nesta_ring`, `nesta_out`, `nesta_logic`, the d_cosim wrapper `nesta_cosim` |
| benches/ | ngspice decks: ramp, sine, skew, offset, cmpstress, settle, power, rampdrv, logic_probe, and the drawn cells' own carray and sampler; `lib/` holds the converter instance and bench drivers |
| scripts/ | Tcl measurements: ramp, skew, headroom (every terminal pair of a subcircuit read from its netlist), SNDR, and the word printer |
| tests/ | Tcl tests of the measurements (`tests/run.tcl`), logic benches (`tests/logic/`), planted faults (`tests/faults/`), project inputs (`tests/cases/`: netlists and tables of the tests, the crossed-corner and sine configurations) |
| layout/ | one Magic script for each drawn cell, `nesta_carray` and `nesta_sampler` |
| signoff/ | the three sign-off configurations, the locked limits and the pending list |
| doc/ | the design review table, the design failures, the drawn cells (`layout.rst`) and their pictures, which `make layout-png` generated with `scripts/layout_png.py` |

## Run times

Wall time of each ngspice run (one thread each, eight at a time on this machine's 8 cores) in the
CI run of commit 6c0982b named above, against the plan's budgets:

| Run | Measured | Budget |
|---|---|---|
| ramp, whole converter, 1.36 us | 1,355 to 1,385 s a run (23 min), 26,500 to 29,000 time points | 15 min |
| power, 160 ns with the logic as transistors | 549 s (9 min) | 10 min |
| skew, one sample (one run of ten slots) | 252 to 351 s, median 272 s | 4.5 min |
| offset, one sample, both ends | 42 to 66 s, median 53 s | 0.5 min |
| settle, rampdrv, cmpstress, one corner | 99 s, 10 s, 15 s | |
| CI, every configuration | 3,187 s (53 min), with a two-run sine record sharing the machine for its first 19 minutes | 45 min, aiming at 30 |

The ramp deck sets `xtrtol=7` and KLU. On one ramp run at tt, side by side with seven other runs,
they took the transient analysis from 2,285 s and 54,542 time points to 1,350 s and 27,044 time
points, with the same 128 codes and channels; the figures moved from 0.51661 to 0.51668 LSB
(function) and from 0.48215 to 0.48217 LSB (ramp_linearity), well inside their resolution. The
whole converter has about 880 MOS devices against the plan's 600, and the ramp runs, the long
offset list and the power run that starts last set CI's time.
