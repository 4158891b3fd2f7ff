NESTA datasheet
===============

NESTA is a 5-bit, 100 MS/s time-interleaved SAR ADC on IHP SG13G2 (sg13_lv devices, cap_cmim
capacitors) for a 1.2 V supply. It is made for the digital control loop of a multi-phase buck
converter, which samples its output error several times in each switching period. Four channels
convert in rotation and a fifth is a spare that the controller can enable in place of any one of
them. One shared sampling switch, S_G, ends the tracking of every channel at one sharp clock edge,
so all sampling instants come from one edge and one device. The input is differential with a
1.0 V peak-to-peak full scale, and DOUT[4:0] gives one offset-binary word every 10 ns.

The sampling network is the skew-resistant global top-plate network of *Highly Interleaved 5-bit,
250-MSample/s, 1.2-mW ADC With Redundant Channels in 65-nm CMOS* (IEEE JSSC, Dec. 2008),
Section IV-A, with its overlapped sampling windows (S_TP to ground before sampling, a slow-ramp
bootstrapped drive on the bottom-plate switches S_B). Each channel holds a 5-bit binary cap_cmim
array (16, 8, 4, 2, 1 and 1 units of about 5 fF on each side), reference switches that switch
downward, and a comparator made of a PMOS-input preamplifier and a StrongARM latch. The sequencing
logic is synthesised from SystemVerilog onto sg13g2_stdcell.

Changes from the published design
---------------------------------

NESTA keeps the sampling network of the published design and changes the parts around it for a
power-management chip at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Published design
     - NESTA
     - Reason
   * - 36 channels and 6 spares in three blocks, each block with its own S_G (Section III)
     - 4 channels and 1 spare behind one S_G
     - The loop needs 100 MS/s, not 250 MS/s. A strong-inversion channel at 1.2 V converts in
       40 ns (eight CK periods: two of tracking, five bit cycles and one spare), so four channels
       reach the rate. Fewer slices on the shared node lower its parasitic share and the input
       load, and one S_G serves every channel.
   * - Subthreshold analog circuits at a 0.8 V core supply, with a separate 1.2 V sampling supply
       (Sections II-A and IV-A)
     - Strong-inversion comparators and bootstrapped switches on one 1.2 V supply
     - Each channel converts at 25 MS/s, 3.6 times the rate of a channel of the published design,
       and its comparator must resolve 1 mV within 1 ns at ss_cold (1.08 V, -40 C). Subthreshold
       bias gives the best transconductance efficiency but a low f_T (Section II-A), so the
       comparators are biased in strong inversion at the 1.2 V supply.
   * - Channel selection at test time from measured penalties, through a serial interface
       (Section V-A)
     - Static enables EN[4:0], latched when RST_N rises
     - The buck converter's controller selects the spare by the enable pins, from its own test
       data or checks, and needs no configuration interface. An on-chip selection engine is left
       for later work.
   * - Digital offset correction in each channel (Section IV-B)
     - No offset correction
     - The specification holds the comparator offset untrimmed. An offset sigma under 8 mV is about
       a quarter of an LSB.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 56

   * - Pin
     - Direction
     - Level
     - Description
   * - INP, INN
     - analog in
     - 0.6 V common mode, 0.25 V peak on each pin at full scale
     - Differential input. Full scale is 1.0 V peak-to-peak differential (INP - INN from -0.5 to
       +0.5 V), one LSB is 31.25 mV. A balanced tree carries each pin to the five channels.
   * - VREFP
     - analog in
     - 1.0 V
     - Reference of the capacitor arrays, decoupled on chip by about 10 pF of cap_cmim. The
       negative reference is VSS.
   * - CK
     - digital in
     - VDD CMOS
     - 200 MHz clock. Its rising edge at each slot boundary sets the sampling instant.
   * - RST_N
     - digital in
     - VDD CMOS
     - Asynchronous reset, active low. EN[4:0] is latched when it rises.
   * - EN[4:0]
     - digital in
     - VDD CMOS, static
     - Channel enables, EN[4] is the spare. Exactly four or all five must be set.
   * - DOUT[4:0]
     - digital out
     - VDD CMOS
     - Output word, offset binary, registered by sg13g2_stdcell flip-flops. The benches load each
       output with 5 fF.
   * - DVALID
     - digital out
     - VDD CMOS
     - High for the first CK period of each word.
   * - VDD
     - supply
     - 1.2 V
     - Supply of the analog core, the logic and the clock generator.
   * - VSS
     - supply
     - 0 V
     - Ground, and the negative reference.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Quantity
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - CK frequency
     -
     - 200
     -
     - MHz, square wave from 50 ohm (50 ps edges in the benches)
   * - VREFP
     -
     - 1.0
     -
     - V, from 50 ohm
   * - Input common mode
     - 0.55
     - 0.6
     - 0.65
     - V
   * - Input full scale
     -
     - 1.0
     -
     - V peak-to-peak differential
   * - Source impedance of each input
     -
     - 50
     -
     - ohm
   * - Input pin voltage, over-range
     - 0
     -
     - VDD
     - V, with the common mode in range. Such an input gives code 0 or 31. A pin step that starts
       0.15 to 0.6 ns after the CK edge of a sampling slot takes the top-plate switches over the
       sg13_lv gate rating at every corner, up to 1.890 V at ff_hot (see What is not met).

The figures below are given at three corners, each with the kit's mismatch models where a row
takes samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 1.32 V
     - 125 C
     - best case (bcs)

Transfer function
-----------------

Code k is given for a differential input INP - INN above (k - 16) LSB and up to (k - 15) LSB, with
one LSB equal to VREFP / 32 (31.25 mV). The ends take every input beyond them.

.. list-table::
   :header-rows: 1

   * - INP - INN
     - DOUT[4:0]
   * - -15 LSB (-0.469 V) and below
     - 00000
   * - above -1 LSB, up to 0 V
     - 01111
   * - above 0 V, up to +1 LSB
     - 10000
   * - above +15 LSB (+0.469 V)
     - 11111

Timing
------

The logic and the sampler work in slots of two CK periods. A slot starts at a CK rising edge, the
sampling edge of the channel whose turn it is. Its word appears at DOUT three slots later.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Slot
     - 2 CK periods, 10 ns, one word a slot (100 MS/s)
   * - Sampling edge
     - The CK rising edge that starts a slot. G, the gate of S_G, falls about 0.26 ns after it at
       tt, and S_G opens on that fall.
   * - Latency
     - 3 slots (30 ns) from the sampling edge to the CK rising edge at which its word is
       registered on DOUT
   * - DOUT
     - Changes at that slot edge and holds for the whole slot.
   * - DVALID
     - High for the first CK period (5 ns) of each word. The benches read DOUT at the CK falling
       edge while DVALID is high.

One channel's conversion takes four slots. Times are given from its sampling edge.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Time (ns)
     - Channel state
   * - -10 to 0
     - Tracking. The S_B gates ramp to Vin + VDD, S_TP holds the top plates at VSS until -5 ns,
       and S_T connects them to the shared node from -7.5 ns.
   * - 0
     - S_G opens and sets the instant. S_T opens one gate delay later and S_B within 0.3 ns.
   * - 5 to 30
     - Conversion. The bottom plates are driven to VREFP from the release of S_B, and the
       comparator strobes at the CK falling edges from 7.5 to 27.5 ns, one bit each.
   * - 30
     - The word is registered on DOUT with DVALID.

The channels take turns in ascending order of their number among those enabled, starting from the
lowest after reset. Each channel samples every fourth slot with four channels enabled and every
fifth with five. The output word rate is 100 MS/s either way.

.. list-table::
   :header-rows: 1

   * - EN[4:0]
     - Order of the channels
     - Each channel samples every
   * - 01111
     - 0, 1, 2, 3
     - 40 ns
   * - 11011 (spare in place of channel 2)
     - 0, 1, 3, 4
     - 40 ns
   * - 11111
     - 0, 1, 2, 3, 4
     - 50 ns
   * - any other value with four bits set
     - the four enabled channels, ascending
     - 40 ns
   * - three or fewer bits set
     - none, the converter stays idle with DVALID low
     -

The reset and the enables act as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Behaviour
   * - RST_N low
     - The logic is reset at once. DOUT is 00000, DVALID low, and every channel idle with its top
       plates held at VSS. The enable latch follows EN[4:0].
   * - RST_N rising
     - EN[4:0] is latched. Only the latched value acts, on the channel rotation and on the
       comparator bias alike. A change of EN while RST_N is high takes effect at the next reset.
   * - First conversion
     - Counting the first CK rising edge after RST_N rises as edge 1, the lowest enabled channel
       samples at edge 5 and its word appears with DVALID at edge 11. The benches release RST_N
       0.2 ns before a CK rising edge (RST_N at 20.3 ns, first sampling edge at 40.5 ns).
   * - Disabled channel
     - S_B, S_T and the conversion stay off, S_TP stays on, its comparator bias is off and its
       sequencer clock is gated.

Characteristics
---------------

Every figure below comes from the CI run of commit ecfba9b in a clean clone, at each corner with
the row's mismatch samples.
The whole-converter benches simulate the capacitor arrays and the sampler extracted from their
drawn layouts and every other block on its schematic with estimated wire loads ("extracted core"
below). A figure marked "schematic" comes from a bench of one block's schematic, "layout" from a
drawn cell alone after extraction, and "model" from the real-number model. A row judged at one
corner leaves the other cells empty. The sign-off rows named in parentheses are those of the
specification and of the project's sign-off configuration. The internal sequencing rows of the skew
and settle benches (S_T after G, one G pulse a slot, S_TP lead and the like) are met and not
repeated here.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 16

   * - Characteristic (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Run
   * - Largest word error against the ideal transfer, 128-conversion ramp, EN = 01111
       (function_tt, function)
     - at most 2 LSB
     - 0.554 LSB
     - 0.558 LSB
     - 0.539 LSB
     - extracted core
     - ramp, CI of ecfba9b
   * - Largest error of each channel against its own line, same ramp, EN = 01111 and 11011
       (ramp_linearity)
     - at most 1 LSB
     - 0.500 LSB
     - 0.500 LSB
     - 0.481 LSB
     - extracted core
     - ramp, CI of ecfba9b
   * - Max-to-min spread of the five sampling instants, worst of 8 samples (skew_spread)
     - under 5 ps
     - 3.42 ps
     - 3.14 ps
     - 1.85 ps
     - extracted core
     - skew, CI of ecfba9b
   * - Comparator offset sigma, untrimmed, worse of the first and last decision's common mode,
       30 samples (offset_sigma)
     - under 8 mV
     - 3.76 mV
     - 3.39 mV
     - 4.98 mV
     - schematic
     - offset, CI of ecfba9b
   * - Comparator input-referred noise, an estimate from .noise on the preamplifier
       (model.sigma_n_estimate_mv)
     - none
     - 0.41 mV
     - 0.37 mV
     - 0.50 mV
     - schematic
     - model, CI of ecfba9b
   * - Settling error of a full-scale step from 50 ohm at the end of the 10 ns track window
       (settling)
     - at most 0.25 LSB
     - 3.6e-4 LSB
     - 1.7e-4 LSB
     - 9.0e-6 LSB
     - extracted core
     - settle, CI of ecfba9b
   * - Sampling pedestal, worst of the settle bench and 8 skew samples (settle_pedestal,
       skew_pedestal)
     - at most 50 mV
     - 7.9 mV
     - 8.5 mV
     - 12.8 mV
     - extracted core
     - settle and skew, CI of ecfba9b
   * - Power at 100 MS/s, 1.2 V and 27 C, EN = 01111, with logic, drivers and reference current
       (power)
     - under 1.0 mW
     - 0.906 mW
     -
     -
     - extracted core, routed logic with its clock tree as sg13g2_stdcell transistors
     - power, CI of ecfba9b
   * - SNDR, -0.5 dBFS at 61/128 of fs (47.66 MHz), worst of 4 samples (model_sndr)
     - at least 27 dB
     - 28.81 dB
     - 29.57 dB
     - 28.04 dB
     - model
     - model, CI of ecfba9b
   * - The same SNDR against the stretch goal (model_sndr_stretch), which gates nothing
     - at least 29 dB
     - 28.81 dB, not met
     - 29.57 dB
     - 28.04 dB, not met
     - model
     - model, CI of ecfba9b
   * - Model SNDR against a 128-sample transistor run on the same input and mismatch sample,
       worst of 2 samples (agreement)
     - at most 1.5 dB
     - 0.34 dB
     - 0.31 dB
     - 0.26 dB
     - model and extracted core
     - agree, CI of ecfba9b
   * - Lowest top plate between release and CONV, full-scale step (settle_top_floor)
     - at least -0.02 V
     - -0.017 V
     - -0.016 V
     - -0.018 V
     - extracted core
     - settle, CI of ecfba9b
   * - Lowest top plate of any channel between its release and the read, worst of 8 samples
       (skew_top_floor)
     - at least -0.02 V
     - -0.022 V, not met
     - -0.022 V, not met
     - -0.019 V
     - extracted core
     - skew, CI of ecfba9b
   * - Lowest voltage of the shared star node, worst of 8 samples (star_floor)
     - at least -0.05 V
     - -0.036 V
     - -0.033 V
     - -0.039 V
     - extracted core
     - skew, CI of ecfba9b
   * - VDD less the largest voltage across any terminal pair of the ramp driver, inputs from VSS
       to VDD (rampdrv_headroom)
     - at least 0 V
     - -0.113 V, not met
     - -0.162 V, not met
     - -0.097 V, not met
     - schematic
     - rampdrv, CI of ecfba9b
   * - Ramp driver release, REL to the S_B gate at the input voltage (rampdrv_release)
     - at most 0.3 ns
     - 0.186 ns
     - 0.258 ns
     - 0.161 ns
     - schematic
     - rampdrv, CI of ecfba9b
   * - VDD less the largest voltage across any terminal pair of the comparator, over-range input
       (comparator_overrange_headroom)
     - at least 0 V
     -
     -
     - -0.063 V, not met
     - schematic
     - cmpstress, CI of ecfba9b
   * - Largest gate to source, gate to drain or accumulating gate to bulk of any sampler device,
       pins swapped in track windows, in range and over range (sampler_gate_rating,
       sampler_gate_rating_overrange)
     - at most 1.65 V
     - 1.298 V, 1.435 V
     - 1.171 V, 1.236 V
     - 1.419 V, 1.575 V
     - extracted core
     - rating, CI of 39d3133
   * - The same, pins swapped after sampling edges (sampler_edge_gate_rating,
       sampler_edge_gate_rating_overrange)
     - at most 1.65 V
     - 1.562 V, 1.831 V, not met
     - 1.445 V, 1.728 V, not met
     - 1.643 V, 1.890 V, not met
     - extracted core
     - rating, CI of 39d3133
   * - Largest drain to source of any sampler device, both inputs, track-window and edge swaps
       (sampler_drain_source_rating, sampler_edge_drain_source_rating)
     - at most 1.5 V
     - 0.808 V, 0.923 V
     - 0.790 V, 0.945 V
     - 0.792 V, 0.844 V
     - extracted core
     - rating, CI of 39d3133
   * - Largest gate to source, gate to drain or accumulating gate to bulk of any S_B switch, pins
       swapped in track windows, in range and over range (input_switch_gate_rating,
       input_switch_gate_rating_overrange)
     - at most 1.65 V
     - 1.181 V, 1.316 V
     - 1.099 V, 1.166 V
     - 1.249 V, 1.397 V
     - extracted core
     - rating, CI of 39d3133
   * - The same, pins swapped after sampling edges (input_switch_edge_gate_rating,
       input_switch_edge_gate_rating_overrange)
     - at most 1.65 V
     - 1.240 V, 1.328 V
     - 1.161 V, 1.240 V
     - 1.320 V, 1.404 V
     - extracted core
     - rating, CI of 39d3133
   * - Largest drain to source of any S_B switch, both inputs, track-window and edge swaps
       (input_switch_drain_source_rating, input_switch_edge_drain_source_rating)
     - at most 1.5 V
     - 1.388 V, 1.390 V
     - 1.269 V, 1.265 V
     - 1.454 V, 1.454 V
     - extracted core
     - rating, CI of 39d3133
   * - Bit-weight error of the drawn array, worst of 8 samples (carray_weight_error)
     - at most 0.1 LSB
     - 0.041 LSB
     - 0.040 LSB
     - 0.043 LSB
     - layout
     - carray, CI of ecfba9b
   * - Spread of the drawn sampler's five slices, worst of 8 samples (sampler_spread)
     - at most 2.5 ps
     - 1.13 ps
     - 1.43 ps
     - 1.04 ps
     - layout
     - sampler, CI of ecfba9b
   * - Failed checks of the logic's self-checking bench, unknown outputs after reset in Icarus
       (logic_bench, logic_reset)
     - 0 and 0
     - 0 and 0
     -
     -
     - RTL
     - logic, CI of ecfba9b
   * - Worst setup slack of the routed logic at the library's slow and fast corners, 5% derate
       (logic_setup_slack)
     - at least 0 ns
     - 0.033 ns (slow corner)
     -
     -
     - routed netlist
     - flow, CI of ecfba9b
   * - Worst hold slack, the same corners and derate (logic_hold_slack)
     - at least 0 ns
     - 0.103 ns (fast corner)
     -
     -
     - routed netlist
     - flow, CI of ecfba9b
   * - Routing and antenna violations of the routed logic (logic_route_violations)
     - 0
     - 0
     -
     -
     - routed netlist
     - flow, CI of ecfba9b

The rating rows hold every device of ``nesta_sampler`` and the twelve S_B switches of each channel
in the whole converter to the sg13_lv rating: 1.65 V from gate to source, gate to drain and gate to
bulk, and 1.5 V from drain to source. Gate to bulk counts with the gate on the accumulating side
of the bulk (below it for an NMOS, above it for a PMOS). On the other side the surface follows the
source and drain, and gate to source and gate to drain bound the oxide. The pins swap with 50 ps
edges in two kinds of run. In the first they sit at 0.8 V and 0.3 V in range, and over range at
1.3 V (VDD at tt and ss_cold) and 0 V (0.02 V at ss_cold), and swap 2 ns and 3 ns into two track
windows of channel 1, so that every other channel tracks the new sign after converting the old
one. In the second they sit at 0.85 V and 0.35 V in range, over range as before, and swap once in
each of six sampling slots, 0.15, 0.25, 0.35, 0.45, 0.6 and 0.8 ns after the CK edge. The figures
are from the clean-clone CI run of commit 39d3133.

An ideal converter on the ramp reads 0.50 LSB against the ideal transfer and 0.48 LSB against
each channel's own line. The ramp steps 31/32 LSB a conversion in each channel, and each channel's
place inside an LSB sweeps a whole LSB over its 32 words. Each channel is held to its line of least
largest error.

The lowest model SNDR, 28.04 dB at ff_hot and 28.81 dB at tt, comes from mismatch sample 3, in
which channel 1's comparator decides its first bit 12.9 and 9.3 mV below zero. With every
threshold set to zero the same parameters read 30.66 and 30.81 dB.

The sine record outside CI (the whole converter at ff_hot on the same input as the SNDR rows, two
mismatch samples, array and sampler extracted, commit 4f5047a) reads 29.15 dB and 28.91 dB, where
an ideal quantizer reads 31.0 dB.

.. figure:: nesta_ramp_tt_spare_0.png

   Codes of the 128-conversion ramp against the input at each channel's sampling instant (top),
   and each code less the ideal transfer (bottom). Ramp bench at tt with EN = 01111, extracted
   core, clean-clone CI run of commit ecfba9b.

.. figure:: nesta_skew.png

   Sampling instant of each channel less the mean of its sample, one line a mismatch sample,
   with the worst skew_spread of each corner. Skew bench, 8 samples at each corner, extracted core,
   clean-clone CI run of commit ecfba9b.

.. figure:: nesta_offset.png

   Comparator offset at the first and the last decision's common mode of each mismatch sample,
   with the offset_sigma of each corner. Offset bench, 30 samples at each corner, schematic,
   clean-clone CI run of commit ecfba9b.

.. figure:: nesta_power_tt.png

   Power of the analog core, the logic, the clock and input drivers and the VREFP source at
   100 MS/s, tt, EN = 01111. Power bench, extracted core with the routed logic and its clock tree
   as sg13g2_stdcell transistors, clean-clone CI run of commit ecfba9b.

What is not met
---------------

Four rows of the sign-off are not met, and each stays printed as unmet with its best figure after
three or more recorded attempts in *Design failures*, under the section named below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Cause
   * - skew_top_floor
     - -0.02 V
     - -0.0225 V at ss_cold, -0.0222 V at tt (CI of ecfba9b)
     - The sampled top plate follows the star down while its S_T turns off, and again as REL
       lifts the bottom plates ('Top plates below -0.02 V with the drawn sampler').
   * - rampdrv_headroom
     - 0 V
     - -0.162 V at ss_cold (CI of ecfba9b)
     - The bootstrap capacitor's bottom plate dips below VSS as the ramp starts, and edges
       overshoot the rails ('Ramp driver junctions at the boot level').
   * - comparator_overrange_headroom
     - 0 V
     - -0.063 V at ff_hot (CI of ecfba9b)
     - The SR-latch PMOS sees 1.383 V from drain to source. CKB and CONV themselves reach 1.356 V
       and 1.349 V from their drivers, so no change inside the comparator does better than
       -0.036 V ('Comparator stress with an over-range input').
   * - sampler_edge_gate_rating_overrange
     - 1.65 V
     - 1.890 V at ff_hot, 1.831 V at tt, 1.728 V at ss_cold (rating, CI of 39d3133)
     - An over-range pin step that starts 0.15 to 0.6 ns after the CK edge of a sampling slot
       drags the released top plate down with its bottom plates until S_B opens, to about
       -0.57 V, with the S_T dummies' gates at VDD ('Top plates dragged below ground after a
       sampling edge').

Budgets of the architecture plan are missed, though no row rests on them alone. In the clean-clone
CI run of commit 39d3133 on this machine the power deck with the routed logic took 12.3 minutes
against 10. The whole run took 49 minutes, within its 60 minutes but not the 30 that it aims at.
The model bench took 4.2 to 5.4 minutes a sample against 6 and the ramp deck 12.0 to 12.4 minutes
against 15, where the run of commit ecfba9b took up to 8.3 and 17.8 minutes on the same decks.
The logic with its clock tree takes 0.519 mW against the plan's 400 uW, within the 1.0 mW of the
power row. The comparator offset budget of 4 mV
is met at tt and ss_cold and missed at ff_hot (4.98 mV). The top-plate parasitic leaves k at
0.747, 0.770 and 0.707 at tt, ss_cold and ff_hot against 0.87. The star node's share of the
sampled charge is 0.34, 0.32 and 0.35 against 0.17 (``make star`` on commit ecfba9b).
Without mismatch at tt the skew bench reads channel 4 1.6 ps and channel 0 0.34 ps ahead of
channels 1 to 3, channel 4's lead from the bench's own PRE sequence ('Top plates below ground as
an over-range input changes sign').

Eight crossings of process, supply, temperature and passives outside the locked corners are run by
``make crossed`` (commit ecfba9b), and its rating bench alone was run again on commit 469c85e
without mismatch. At 1.32 V and -40 C the step bench's top plates fall to -27.2 mV (ff) and
-25.6 mV (ss) against -20 mV, and S_B reads 1.557 V (ss) and 1.503 V (ff) from drain to source
with the over-range input, against 1.5 V. With the in-range swaps after a sampling edge the sampler
reads 1.695 V (ss, 1.32 V, -40 C), 1.662 V (ff, 1.32 V, -40 C) and 1.654 V (ff, 1.32 V, 125 C,
worst-case passives), against 1.65 V. The open rows above miss there as well, and every other row
of the settle, ramp driver, comparator stress, skew, offset and rating benches holds. One of the two
comparator stress samples at ss, 1.32 V and -40 C stopped with 'timestep too small'.

The benches simulate the star dummies with the junction that Magic's extraction gives them
(15.4 um2 where 2.65 um2 is drawn). With the drawn areas put back, one skew sample at tt read
4.50 ps against 4.41 ps.

Real-number model
-----------------

The model is a SystemVerilog description of the converter that reads like its equations. It runs
in Icarus. Word n is taken by channel k, the n-th enabled channel in rotation, at t_n, and the
channel makes five decisions on its held value::

   t_n      = t_0 + n T + tau_k
   y_0      = g_k x(t_n) + o_k
   d_j      = 1 if y_j + e_j > c_k(j), else 0                      j = 0 ... 4
   c_k(j)   = cfirst_k + (clast_k - cfirst_k) m_j / 15             m_j = 0, 8, 12, 14, 15
   y_(j+1)  = y_j - wn_k(3 - j) if d_j = 1, else y_j + wp_k(3 - j)
   code     = d_0 d_1 d_2 d_3 d_4 (MSB first)

Here T is 10 ns, x is the differential input, e_j is a Gaussian draw of sigma sigma_n from a fixed
seed, and m_j is the fall of the top-plate common mode before decision j in 1-unit steps, by which
the comparator offset is interpolated between its two measured ends. SNDR is taken from
a 128-point DFT of the words without a window, with the input in bin 61, as the signal power over
the power of every other bin but DC.

The parameters come from the model bench, which simulates the whole converter (extracted core,
logic included) at the corner and mismatch sample of the run and writes them to ``model.params``
beside its log. No parameter is read from a transistor run's output words.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Source
   * - tau_k, g_k, o_k
     - Each channel's top plates read at CONV after a rising and a falling 0.1 V/ns ramp through
       zero at its sampling edges. The difference of the two reads gives the instant, their mean
       the offset.
   * - wp_k, wn_k
     - The step of the top plates after each read, one weight at a time, averaged over six
       conversions a channel: the two ramps' and four of fixed levels in the code groups 24 to
       27, 4 to 7, 20 to 23 and 8 to 11. A step reads up to 4% apart with the decisions before
       it, because the preamplifier's input capacitance moves with the plates. Their sum gives
       the gain g_k.
   * - cfirst_k, clast_k
     - Threshold searches in the conversion state, in which the channel samples a known input
       through its normal sequence and decides at that decision's own common mode. The ramp
       conversions (codes 16 and 15) bracket each threshold, three more conversions halve the
       bracket, and the threshold is the middle of the last bracket, 2.3 to 5.5 mV wide at the
       first decision and 0.37 to 4.9 mV at the last (model bench, CI of ecfba9b).
   * - sigma_n
     - Output noise of the preamplifier from .noise, integrated to 2 GHz (a latch integrating for
       about 0.25 ns) and referred to the input. It is an estimate, because ngspice has no
       periodic noise analysis and leaves out the latch's own noise.

The agreement bench runs the 128-word transistor sine and the parameter extraction as two ngspice
processes side by side, from one deck with the same seed, so that both have the same devices in the
same order and one mismatch sample. Both print the bias node of ``nesta_bias``, which the draws
move, and the bench stops if the two differ. It prints the difference of the two SNDR figures, and
it counts, on the same 128 sampling instants, the words where the model and the transistors differ
and the words where each differs from an ideal quantizer, because two error patterns can give one
SNDR. The model and the transistors differ on 6 to 10 words of 128, while the transistors differ
from the ideal quantizer on 11 to 26 and the model on 7 to 26. With the bit weights of the ramps'
two paths alone, as first built, they differed on 10 to 24 words and the model read up to 1.89 dB
under the transistors at ss_cold (*Design failures*, 'Model words apart from the transistor words'
and 'Bit weights read along two paths only'). The figures below come from the clean-clone CI run
of commit ecfba9b.

.. list-table::
   :header-rows: 1

   * - Figure (agree), samples 1 and 2
     - tt
     - ss_cold
     - ff_hot
   * - transistor SNDR (transistor_sndr_db)
     - 30.48, 30.51 dB
     - 30.51, 30.08 dB
     - 29.66, 30.56 dB
   * - model SNDR (sndr_db)
     - 30.81, 30.49 dB
     - 30.82, 30.09 dB
     - 29.40, 30.50 dB
   * - difference (sndr_delta_db)
     - 0.34, 0.02 dB
     - 0.31, 0.02 dB
     - 0.26, 0.06 dB
   * - words where model and transistors differ (words_differ)
     - 10, 10
     - 9, 6
     - 10, 10
   * - transistor words off the ideal quantizer (transistor_errors)
     - 16, 11
     - 12, 15
     - 26, 15
   * - model words off the ideal quantizer (model_errors)
     - 12, 13
     - 7, 15
     - 26, 11

.. figure:: nesta_spectrum_tt_sample_1.png

   Spectrum of the 128 transistor words and of the model's words on the parameters extracted for
   the same mismatch sample, with the SNDR of each. Agreement bench at tt, sample 1, clean-clone
   CI run of commit ecfba9b.

Linearity
---------

Full linearity is a record of the model, because a 128-word transistor run gives only 32 words a
channel. ``make linearity`` runs the model on the extracted parameters with a ramp from -0.55 V to
+0.55 V, which overdrives both ends, and 4096 words a channel, about 116 hits a code (a resolution
near 0.01 LSB). DNL is the width of codes 1 to 30 from their share of the hits, with the end codes
left out. INL is taken end-point at the lower threshold of each code, so it is zero at code 1. Each
channel and the interleaved converter are given, with any missing code. The table comes from
``make linearity FROM=build/signoff/nesta`` after the clean-clone CI run of commit ecfba9b: the
model run on the parameters of samples 1 and 2 of that run's model bench at each corner. No code is
missing in any run. The largest DNL sits at codes 15 and 16, the middle step, where the first
decision's threshold and the 8-unit weight meet. With the bit weights of the ramps' two paths alone
the largest DNL was 0.19 to 0.47 LSB, at codes 7, 23 and 24 (``make linearity`` on commit
a23c236). The transistor ramp bench cannot resolve such a DNL, and the record took 9 s once the
parameters were there.

.. list-table::
   :header-rows: 1

   * - Largest abs(DNL) and abs(INL) in LSB, worse of two samples
     - tt
     - ss_cold
     - ff_hot
   * - channel 0
     - DNL 0.27, INL 0.19
     - DNL 0.15, INL 0.14
     - DNL 0.17, INL 0.11
   * - channel 1
     - DNL 0.10, INL 0.09
     - DNL 0.11, INL 0.13
     - DNL 0.20, INL 0.13
   * - channel 2
     - DNL 0.13, INL 0.09
     - DNL 0.11, INL 0.09
     - DNL 0.16, INL 0.09
   * - channel 3
     - DNL 0.12, INL 0.09
     - DNL 0.14, INL 0.10
     - DNL 0.14, INL 0.10
   * - interleaved, EN = 01111
     - DNL 0.13, INL 0.09
     - DNL 0.06, INL 0.08
     - DNL 0.14, INL 0.08

.. figure:: nesta_linearity_tt.png

   DNL and INL of each channel and of the interleaved converter, EN = 01111, on the parameters of
   the model bench at tt, sample 1 (``make linearity FROM=build/signoff/nesta`` after the
   clean-clone CI run of commit ecfba9b).

Layout
------

Two cells are drawn, because their matching sets the converter's linearity and skew. Each is made
by one Magic script that places the kit's own device generators and draws every wire at computed
coordinates. Both pass the kit's KLayout DRC and match their schematics in netgen, and every
whole-converter bench simulates them extracted with capacitance only. Every other block, and the
routes between the drawn cells, stay schematics with estimated resistance and capacitance. The
converter as a whole is not drawn.

.. image:: nesta_carray.png

``nesta_carray`` holds the p and n arrays of one channel in 35.8 by 42.6 um. Each side has 32 units
of 1.8 by 1.8 um (about 4.9 fF) on a common-centroid grid, the n side the mirror of the p side, with
a ring of 36 dummy units around both. The bottom plates of each weight run on their own Metal4
track under every column, so the weights keep their ratios after extraction.

.. image:: nesta_sampler.png

``nesta_sampler`` holds S_G with its dummies at the centre of the star node and the five slices
(S_T, S_TP and the S_T dummies of each channel) at equal distance around it, all NMOS, in 30.6 by
54.9 um. Every star branch is 0.40 ohm of Metal3 and every gate line of every slice has the same
length over a shield at VSS, so the slices see equal loads.

The pictures are drawn by ``make layout-png`` from the layouts of ``make layout``. The other plots
of this datasheet are drawn by ``make plots DIR=folder`` (``scripts/plots.tcl``) from the output
folder of a ``signoff sim`` or ``signoff run``, and the linearity plot from the tables given in
LINEARITY.
