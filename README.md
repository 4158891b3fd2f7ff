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
 INP/INN --50R--+ input bus (200 um) ---+--------+--------+--------+
                |        |        |        |        |
             chan 0   chan 1   chan 2   chan 3   chan 4 (spare)     nesta_channel: nesta_rampdrv,
             S_B x6   S_B x6    ...                                  nesta_dacsw, nesta_carray,
             array    array                                          nesta_comparator
             S_T/S_TP S_T/S_TP  ...                                  nesta_sampler (all five)
                |        |        |        |        |
                +--------+---- VSGP/VSGN star -------+
                                 |
                           S_G pair --- VSS          G: one-shot low pulse at each slot edge
 CK --50R--> nesta_clkgen --> CKB (logic, comparators), G (S_G gate)
 nesta_logic (rtl/): slot tokens, five SAR sequencers, output register
   <-- comparator decisions    --> TRK TOP PRE CONV DN_P DN_N per channel, PHASE, ENL --> DOUT, DVALID
 VREFP --50R-- 10 pF cap_cmim on chip;  nesta_bias: rppd reference, five switched mirrors (ENL)
```

## Results

Schematic figures with estimated wire loads; nothing is drawn yet. The figures come from one
`signoff run signoff/nesta.toml` in a clean clone (the bench named in each row, at each corner),
except the skew figures, which come from `signoff sim signoff/nesta.toml skew --samples 8` after the
skew bench was moved to a start from power-up.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Every word against the ideal transfer (function) | 2 LSB | 0.378 LSB | 0.381 LSB | 0.376 LSB | ramp, spare 0 |
| Each channel against its own line (ramp_linearity) | 1 LSB | 1.6e-5 LSB | 2.1e-5 LSB | 7.1e-6 LSB | ramp, spare 0 and 1 |
| Sampling-instant spread (skew_spread), worst of 8 samples | 5 ps | 3.56 ps | 4.22 ps | 4.00 ps | skew |
| Comparator offset sigma (offset_sigma), 30 samples | 8 mV | 4.55 mV | 4.46 mV | 5.82 mV | offset |
| Settling of a full-scale step (settling) | 0.25 LSB | 4.7e-4 LSB | 4.0e-4 LSB | 2.3e-4 LSB | settle |
| Power at 100 MS/s, spare off (power) | 1.0 mW | 0.555 mW | | | power |
| Logic share of the power | | 0.239 mW | | | power |
| Logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | logic |
| Model SNDR, agreement | 27 dB, 1.5 dB | not built | | | |

An ideal converter on this ramp reads 0.375 LSB against the ideal transfer, because each channel
steps one LSB a conversion at a fixed eighth-LSB phase. What the sign-off does not meet yet is
listed in `signoff/pending`, which CI prints; the main open rows are the top-plate floor (-0.025 V
against -0.02 V), the ramp driver's terminal voltages with an over-range input, and everything that
rests on the model, the layout and the flow.

## Sign-off

The project needs the `signoff` command (`signoff help`), installed on the machine. It runs the
benches at the locked corners and samples and judges every row of `signoff/nesta.limits.toml`, an
equal copy of the locked limits, and the project's own rows in `signoff/nesta.toml`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## Getting started

On a fresh machine with the tools and the kit, two commands do all the set-up:

```
bash .ci/install && make convert     # the main job: 128 words of a full-scale ramp at tt, printed
bash .ci/run                         # the tests: build, script and logic tests, signoff run, open list
```

`make convert` builds the logic, runs the whole converter from power-up in ngspice with the logic
co-simulated through d_cosim and Verilator, and prints each word with its sampling time, input, ideal
code and channel. It takes about 30 minutes of one thread.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the seven leaf cells, `nesta_channel`, `nesta_core`, and the co-simulation wrapper of the logic |
| rtl/ | the logic in SystemVerilog: `nesta_seq`, `nesta_ring`, `nesta_out`, `nesta_logic`, the d_cosim wrapper `nesta_cosim` |
| benches/ | ngspice decks: ramp, skew, offset, settle, power, rampdrv, logic_probe |
| scripts/ | Tcl measurements of the ramp and skew benches, and the word printer |
| tests/ | Tcl tests of the measurements (`tests/run.tcl`), logic benches (`tests/logic/`), planted faults (`tests/faults/`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |

## Run times

CPU time of one ngspice thread, measured in the sign-off run above on this machine's 8 cores, against
the plan's budgets:

| Run | Measured | Budget |
|---|---|---|
| ramp, whole converter, 1.36 us | 1,615 to 1,724 s of transient analysis a run (27 to 29 min), 54,700 time points | 7 min |
| power, 160 ns with the logic as transistors | about 9 min | 10 min |
| skew, one sample (three runs of 85 ns) | about 8 min | 1 min |
| offset, one sample | about 0.5 min | 0.5 min |
| CI, every configuration | 3,268 s (54 min) before the skew bench grew from 60 to 85 ns a run | 40 min on 8 cores, aiming at 30 |

The whole converter has 820 MOS devices against the plan's 600 and each time point costs about
30 ms, so the ramp bench is four times over its budget and sets CI's time.
