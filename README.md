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

Transistor figures, with the capacitor arrays and the sampler extracted from their drawn layouts and
every other block on its schematic with estimated wire loads, and the figures of the real-number
model on parameters taken from those transistors. Each figure comes from one run of `.ci/run` in a
clean clone of commit ecfba9b (the bench named in each row, at each corner, with the row's mismatch
samples).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Every word against the ideal transfer (function) | 2 LSB | 0.554 LSB | 0.558 LSB | 0.539 LSB | ramp, spare 0 |
| Each channel against its own line (ramp_linearity) | 1 LSB | 0.500 LSB | 0.500 LSB | 0.481 LSB | ramp, spare 0 and 1 |
| Sampling-instant spread (skew_spread), worst of 8 samples | 5 ps | 3.42 ps | 3.14 ps | 1.85 ps | skew |
| Comparator offset sigma (offset_sigma), worse end, 30 samples | 8 mV | 3.76 mV | 3.39 mV | 4.98 mV | offset |
| Settling of a full-scale step (settling) | 0.25 LSB | 3.6e-4 LSB | 1.7e-4 LSB | 9.0e-6 LSB | settle |
| Power at 100 MS/s, spare off (power), routed logic | 1.0 mW | 0.906 mW | | | power |
| Lowest top plate, step bench | -0.02 V | -0.017 V | -0.016 V | -0.018 V | settle |
| Lowest top plate, skew bench (skew_top_floor), 8 samples | -0.02 V | -0.022 V | -0.022 V | -0.019 V | skew |
| Lowest star voltage (star_floor), 8 samples | -0.05 V | -0.036 V | -0.033 V | -0.039 V | skew |
| Sampling pedestal, worst of settle and skew | 50 mV | 7.9 mV | 8.5 mV | 12.8 mV | settle, skew |
| Ramp driver headroom, over-range input | 0 V | -0.113 V | -0.162 V | -0.097 V | rampdrv |
| Ramp driver release | 0.3 ns | 0.186 ns | 0.258 ns | 0.161 ns | rampdrv |
| Comparator headroom, over-range input | 0 V | | | -0.063 V | cmpstress |
| Sampler gate to source, drain or accumulating bulk, in range and over range (sampler_gate_rating*) | 1.65 V | 1.298, 1.435 V | 1.171, 1.236 V | 1.419, 1.575 V | rating |
| The same, pins swapped after sampling edges (sampler_edge_gate_rating*) | 1.65 V | 1.562, 1.831 V | 1.445, 1.728 V | 1.643, 1.890 V | rating |
| Sampler drain to source, both inputs, track-window and edge swaps | 1.5 V | 0.808, 0.923 V | 0.790, 0.945 V | 0.792, 0.844 V | rating |
| S_B gate to source, drain or accumulating bulk, in range and over range (input_switch_gate_rating*) | 1.65 V | 1.181, 1.316 V | 1.099, 1.166 V | 1.249, 1.397 V | rating |
| The same, pins swapped after sampling edges (input_switch_edge_gate_rating*) | 1.65 V | 1.240, 1.328 V | 1.161, 1.240 V | 1.320, 1.404 V | rating |
| S_B drain to source, both inputs, track-window and edge swaps | 1.5 V | 1.388, 1.390 V | 1.269, 1.265 V | 1.454, 1.454 V | rating |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic |
| Bit-weight error of the drawn array, worst of 8 samples | 0.1 LSB | 0.041 LSB | 0.040 LSB | 0.043 LSB | carray |
| Spread of the drawn sampler's five slices, worst of 8 samples | 2.5 ps | 1.13 ps | 1.43 ps | 1.04 ps | sampler |
| Model SNDR (model_sndr), worst of 4 samples | 27 dB | 28.81 dB | 29.57 dB | 28.04 dB | model |
| Model SNDR stretch (model_sndr_stretch), printed only | 29 dB | 28.81 dB | 29.57 dB | 28.04 dB | model |
| Comparator noise, an estimate from .noise, worst of 4 samples | | 0.41 mV | 0.37 mV | 0.50 mV | model |
| Model against transistors (agreement), worst of 2 samples | 1.5 dB | 0.34 dB | 0.31 dB | 0.26 dB | agree |
| Words where model and transistors differ, of 128, samples 1 and 2 (printed only) | | 10, 10 | 9, 6 | 10, 10 | agree |
| Logic setup and hold slack at slow and fast, violations | 0 ns, 0 ns, 0 | 0.033 ns, 0.103 ns, 0 | | | flow |

The lowest model SNDR (28.04 dB at ff_hot, 28.81 dB at tt) is mismatch sample 3, whose channel 1
comparator decides its first bit 12.9 and 9.3 mV below zero; with every threshold at zero the
same parameters read 30.66 and 30.81 dB, so the stretch row is missed in that sample.

The model and the transistors differ on 6 to 10 of the 128 words, while the transistors are off an
ideal quantizer on 11 to 26 and the model on 7 to 26. The model's bit weights are the mean of each
top-plate step over six conversions a channel; read from the ramps' two conversions alone, as first
built, they left 10 to 24 words apart and the model 1.89 dB under the transistors at ss_cold ('Bit weights read along two
paths only' in `doc/failures.rst`).

The rating rows hold every device of the sampler and the S_B switches to the sg13_lv rating in the
whole converter, with the pins swapped in range and over range (1.3 V and 0 V at ff_hot). One run
swaps them twice inside track windows, so that each channel tracks a new sign after converting the
old one. The other swaps them once in each of six sampling slots, 0.15 to 0.8 ns after the CK edge,
while the released top plate still follows its bottom plates until S_B opens. Over range that
step drags the plate to its junctions' level, and the S_T dummy of the channel just sampled reads
1.890 V from gate to channel at ff_hot, 1.831 V at tt and 1.728 V at ss_cold. That row
(sampler_edge_gate_rating_overrange) is open after three attempts ('Top plates dragged below ground
after a sampling edge' in `doc/failures.rst`, records in `signoff/attempts`). The rating figures
come from the clean-clone CI run of commit 39d3133, which read every other figure of this table as
the run of ecfba9b did.

An ideal converter on this ramp reads 0.50 LSB against the ideal transfer and 0.48 LSB against its
own line, because each channel's place inside an LSB sweeps a whole LSB over its 32 conversions.
Each channel is held to the line of least largest error. The reference switches are sized for the
drawn array's track wiring ('Bottom plates slow behind their track wiring' in `doc/failures.rst`).
The drawn cells are described in `doc/layout.rst`. What the sign-off does not meet yet is listed in `signoff/pending`, which CI
prints, each row with its best figure and the attempts made in `doc/failures.rst`.

### Sine record

`make sine` runs the whole converter on a -0.5 dBFS sine at 61/128 of the sample rate (47.66 MHz)
and takes the SNDR of the 128 words by a 128-point DFT (`scripts/sndr.tcl`). It is a transistor
record outside CI, at ff_hot with two mismatch samples:

| Run | Sample 1 | Sample 2 |
|---|---|---|
| `make sine` with the drawn array and sampler extracted (commit 4f5047a) | 29.15 dB | 28.91 dB |
| the same bench before the 8-unit reference switches were widened again (commit 9648d61) | 29.31 dB | 28.90 dB |
| the same bench on the schematics, before the array and the sampler were drawn (commit a176d3c) | 29.38 dB | 30.72 dB |
| the same bench before the comparator was reworked | 26.95 dB | 27.95 dB |

An ideal quantizer on the same input reads 31.0 dB. The largest channel offset in the record of
commit 4f5047a is 0.42 LSB (channel 2).

### The real-number model

`model/nesta_model.sv` is the converter in real-number SystemVerilog, run in Icarus from a
parameter file (`scripts/model.tcl`). Channel k samples the input at n T + tau_k, holds
g_k x + o_k at its top plates, and makes five decisions against its own bit weights, each against
its comparator threshold at that decision's common mode and with a Gaussian noise of sigma_n from a
fixed seed. The model bench (`scripts/extract.tcl`, decks `benches/model.sp` and `benches/noise.sp`)
takes every parameter from one transient of the whole converter with its logic at the run's corner
and mismatch sample: fast ramps through zero at each channel's sampling edges give tau, g and o, the
top-plate steps of those conversions and of four fixed-level conversions a channel give the bit
weights (each the mean of its steps, because a step moves by up to 4% with the decisions before it),
and threshold searches in the conversion state give the comparator's threshold at the first and the
last decision. sigma_n is an estimate
from .noise on the preamplifier. The agreement bench converts the 128-word sine on transistors and
extracts the parameters in a second ngspice process beside it, from the same deck and seed, so that
both see one mismatch sample (both print a bias node that the draws move, which must agree), and
compares the two SNDR figures and the words. `doc/datasheet.rst` gives the equations and
`doc/failures.rst` how the bit weights came to be read as they are ('Model words apart from the
transistor words', 'Bit weights read along two paths only').

`make linearity` runs the model bench at each corner with two mismatch samples and a code-density
ramp of 4,096 words a channel through the model on each sample's parameters; its record is in the
datasheet. With `FROM=build/signoff/nesta` it takes the parameters of samples 1 and 2 from a
sign-off run's model bench instead of simulating them again. `make model-check` runs the model bench
once at tt without mismatch, with one search round and without the fixed-level conversions, and
fails when any comparator threshold lies more than 10 mV from zero or the model SNDR falls under
29.5 dB; it is the command of the planted comparator fault.

### Crossed corners

`make crossed` runs the settle, rampdrv, offset, cmpstress, skew and rating benches at eight
crossings that the locked corners leave out, with two mismatch samples each: ss at 1.32 V and
-40 C, ss at 1.08 V and 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, ss at 1.08 V and
-40 C with best-case passives, ff at 1.32 V and 125 C with worst-case passives, and sf and fs at
1.08 V and -40 C. Its last run (commit ecfba9b) and a run of the rating bench alone on commit
469c85e (`signoff sim tests/cases/crossed.toml rating` at the eight crossings, without mismatch)
found three rows that hold at the locked corners and miss there. The step bench's top-plate floor
(settle_top_floor) reads -27.2 mV at ff and -25.6 mV at ss, both at 1.32 V and -40 C, against
-20 mV ('Top plates below -0.02 V at 1.32 V and -40 C' in `doc/failures.rst`). S_B reads 1.557 V
from drain to source over range at ss, 1.32 V and -40 C, and 1.503 V at ff, 1.32 V and -40 C,
against 1.5 V (input_switch_drain_source_rating), and 1.553 and 1.504 V with the swaps after a
sampling edge. With those swaps in range the sampler reads 1.695 V at ss, 1.32 V and -40 C,
1.662 V at ff, 1.32 V and -40 C, and 1.654 V at ff, 1.32 V and 125 C with worst-case passives
(sampler_edge_gate_rating). Of the rows open anyway, skew_top_floor reads -25.2 mV at ss, 1.32 V
and -40 C, rampdrv_headroom and comparator_overrange_headroom -0.159 V at ss and -40 C with
best-case passives, and sampler_edge_gate_rating_overrange 2.037 V at ss, 1.32 V and -40 C. One of
the two mismatch samples of the comparator stress bench at ss, 1.32 V and -40 C stopped with
'timestep too small'. Every other row held: star_floor at most -43.1 mV, skew_spread at most
2.90 ps, offset_sigma 5.49 mV (2 samples), the pedestal at most 12.7 mV in the step bench and
10.4 mV in the skew bench, the sampler's track-window rating rows at most 1.594 V and the S_B gate
rows at most 1.462 V. The crossings are listed in `signoff/pending` (key `crossed_corners`).

### The star's share

`make star` reads the floating star's share of the sampled charge, which the plan bounds to 0.17
(`benches/star.sp`, `tests/cases/star.toml`). On commit ecfba9b it reads 0.34 at tt, 0.32 at
ss_cold and 0.35 at ff_hot; `doc/layout.rst` gives the arithmetic, and `signoff/pending` (key
`star_share`) the attempts.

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

`.ci/run` runs the three configurations side by side and prints each one's log when all have ended.
In the clean-clone run of commit ecfba9b, the two drawn cells' configurations ended in `SIGNOFF PASS`
within 6 minutes while the converter's configuration ran its ramp and skew benches.

## Getting started

On a fresh machine with the tools and the kit, two commands do all the set-up:

```
bash .ci/install && make convert     # the main job: 128 words of a full-scale ramp at tt, printed
bash .ci/run                         # the tests: build, script and logic tests, signoff run, open list
```

`make convert` builds the logic and the two drawn cells, runs the whole converter from power-up in
ngspice with the logic co-simulated through d_cosim and Verilator and the drawn cells extracted, and
prints each word with its sampling time, input, ideal code and channel. It takes about 10 to 23
minutes of one thread. `make layout` alone draws the array and the sampler into `build/layout/`
(Magic, a few seconds), and `make layout-png` redraws their pictures in `doc/` (KLayout's Python
module, `PYTHON_EXE`). `make flow` places and routes the logic with the stock OpenROAD flow into
`build/flow/` (3 to 4 minutes on two cores, also part of `make all`), and `make -s flow-figures` prints
its slack at the slow and fast corners and its violations (`doc/flow.rst`).

`make plots DIR=build/signoff/nesta` redraws the datasheet's plots in `doc/` from the sign-off's
output folder (or from the `--out` folder of a `signoff sim`), with gnuplot. `LINEARITY=` names the
DNL and INL tables of the linearity record, and `ONLY=` one plot (ramp, spectrum, skew, offset,
power or linearity). A plot whose input is missing fails with its reason.

Three records are make targets outside CI: `make sine` (the sine record above, two runs of 13
minutes on this machine, 22 on the previous one), `make crossed` (the crossed corners, 33 minutes on
eight threads here with the rating bench) and `make star` (the star's share, under a minute). Their results go to `build/sine`, `build/crossed` and `build/star`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the eight leaf cells, `nesta_channel`, `nesta_core`, and the co-simulation wrapper of the logic |
| rtl/ | the logic in SystemVerilog: `nesta_seq`, `nesta_ring`, `nesta_out`, `nesta_logic`, the d_cosim wrapper `nesta_cosim` |
| benches/ | ngspice decks: ramp, sine, skew, offset, cmpstress, settle, power, rampdrv, rating, logic_probe, star, and the drawn cells' own carray and sampler; `lib/` holds the converter instance and bench drivers |
| model/ | the real-number model of the converter, `nesta_model.sv` |
| scripts/ | Tcl measurements: ramp, skew, headroom (every terminal pair of a subcircuit read from its netlist, or each pair that the device rating bounds), SNDR, the model's parameter extraction, runner, linearity and word comparison, the flow figures, the word printer, and the datasheet's plots |
| flow/ | the logic's stock OpenROAD flow: its settings, SDC, hooks and the final timing script |
| tests/ | Tcl tests of the measurements (`tests/run.tcl`), logic benches (`tests/logic/`), planted faults (`tests/faults/`), project inputs (`tests/cases/`: netlists and tables of the tests, the model's parameter files, the crossed-corner, sine and star configurations) |
| layout/ | one Magic script for each drawn cell, `nesta_carray` and `nesta_sampler` |
| signoff/ | the three sign-off configurations, the locked limits, the pending list and, in `attempts/`, the records of the attempts on a row left open |
| doc/ | the datasheet (`datasheet.rst`) and its plots, which `make plots` draws with `scripts/plots.tcl`, the design review table, the design failures, the logic flow (`flow.rst`), the drawn cells (`layout.rst`) and their pictures, which `make layout-png` generated with `scripts/layout_png.py` |

## Run times

Wall time of each ngspice run or command (one thread each, eight at a time on this machine's 8
cores, beside the drawn cells' configurations in the first minutes), from its deck's or command's
and its log's file times, in the clean-clone CI run of commit 39d3133, against the plan's budgets.
The CI runs of commits ecfba9b and 0364618 are given beside it. The circuits of 39d3133 and
ecfba9b are the same, and the rating bench of 39d3133 has six more runs. The run of 39d3133 took
15 to 46% less time on each deck, so the machine's speed from run to run moves these figures more
than the decks do. Each bench's time limit in `signoff/nesta.toml` is at least twice its longest
time.

| Run | CI of 39d3133 | CI of ecfba9b | CI of 0364618 | Budget |
|---|---|---|---|---|
| ramp, whole converter, 1.36 us | 718 to 746 s, median 739 s | 1,017 to 1,066 s | 633 to 673 s | 15 min |
| skew, one sample (one run of ten slots) | 131 to 268 s, median 148 s | 186 to 388 s | 133 to 193 s | 4.5 min |
| offset, one sample, both ends | 16 to 30 s, median 20 s | 24 to 38 s | 18 to 33 s | 0.5 min |
| settle, rampdrv, cmpstress, one corner | settle 58 to 72 s; rampdrv 8 to 9 s; cmpstress 14 s | 71 to 80 s, 11 to 13 s, 24 s | 77 s, 7 s, 12 s | |
| rating, whole converter, swaps in track windows, 162 ns, one input | 82 to 186 s, median 102 s | 149 to 204 s | | |
| rating, whole converter, swaps after sampling edges, 115 ns, one input | 59 to 73 s, median 70 s | | | |
| model bench, one sample (extraction with fixed levels, noise and model) | 251 to 325 s, median 265 s | 339 to 497 s | | 6 min |
| agreement bench, one sample (sine and extraction side by side) | 742 to 820 s, median 768 s | 1,055 to 1,187 s | | 21 min |
| power, 160 ns with the routed logic as transistors | 737 s | 965 s | 550 s (synthesised logic) | 10 min |
| planted faults, after every other check | 186 s | 347 s | | 15 min |
| flow, `make flow` on two cores | 117 s | 184 s | | |
| CI, every configuration | 2,940 s (49 min) | 4,294 s (72 min) | 2,023 s (34 min) | 60 min, aiming at 30 |

In the run of 39d3133 the power deck alone is over its budget, and the whole run is within its
60 minutes but not the 30 that it aims at. Both are listed in `signoff/pending` (key `cpu_budget`)
with the attempts made.

With the routed logic in place of the synthesised netlist, the power deck sets KLU too and takes
948 to 991 s at tt (1,292 s without KLU, with the same figures). That is over the
plan's 10 minutes, and `doc/flow.rst` gives both runs.

The ramp deck sets `xtrtol=7` and KLU. On one ramp run at tt, side by side with seven other runs,
they took the transient analysis from 2,285 s and 54,542 time points to 1,350 s and 27,044 time
points, with the same 128 codes and channels; the figures moved from 0.51661 to 0.51668 LSB
(function) and from 0.48215 to 0.48217 LSB (ramp_linearity), well inside their resolution. A
0.25 ns largest step in place of 0.1 ns then gave 24,767 time points against 28,305, with the same
words (0.51661 and 0.48214 LSB, two runs at tt side by side). The skew deck sets KLU, which gave
the same figures in 8 samples at tt with 8% less time. The offset search takes a coarse ramp of 12
strobes and a fine ramp of 16 (24 and 32 before); offset_sigma at tt moved from 3.766 to 3.779 mV.
