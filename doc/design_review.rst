Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was worked through
later against the plan and the specification. Each finding below was checked against the design as
built. The last column names the bench and the figure that covers the finding; the figures are
printed by ``signoff sim signoff/nesta.toml BENCH`` and judged in ``signoff/nesta.toml``, where the
project's own rows carry the bounds that the review gave.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Coverage
   * - 1
     - S_B stayed closed for 5 ns after the sampling edge, so the isolated top plate followed the
       input below ground and the off top-plate switches conducted.
     - high
     - The REL latch in ``nesta_sampctl`` releases S_B at the sampling edge. REL also enables the
       reference drivers in ``nesta_dacsw``, so the bottom plates go to VREFP at once instead of
       floating until CONV.
     - settle ``top_min_v`` and skew ``top_min_v`` (rows ``settle_top_floor``, ``skew_top_floor``)
   * - 2
     - TOP changed on the same clock edge as G, so a channel could sample on its own flip-flop edge.
     - high
     - TOP is launched at CK falling, 2.5 ns from any G edge.
     - skew ``st_delay_min_ps`` (row ``st_after_g``)
   * - 3
     - The PMOS preamplifier lost its gain at the first decision at ss_cold.
     - medium
     - Switched triode tail, input pair sized at ss_cold for 0 to 0.45 V.
     - offset ``offset_mv`` (row ``offset_sigma``), the worse of ``offset_first_mv`` and
       ``offset_last_mv`` at the conversion's own ends, every corner
   * - 4
     - The VSG star floated below ground after each release and the off S_T of converting channels
       leaked.
     - medium
     - G is a one-shot low pulse, so S_G recloses within about 0.8 ns. Dummies on the star (5 um
       against an 8 um S_G) take back the S_G charge. The S_T charge still takes the star to about
       -0.065 V after each release, which is open.
     - skew ``star_min_v`` and ``reclose_margin_min_ps`` (rows ``star_floor``, ``sg_recloses_after_st``)
   * - 5
     - The logic power budget was below the clock energy of its flip-flops.
     - high
     - At most 30 flip-flops on the 200 MHz clock, the rest on slot-rate clocks. The power bench
       simulates the synthesised logic as sg13g2_stdcell transistors fed from VDD-powered drivers.
     - power ``logic_mw`` beside ``total_mw`` (row ``power``)
   * - 6
     - Whole-converter runs were too short for 128 words and their CPU time was underestimated.
     - medium
     - Runs of 1.36 us from power-up, a maximum step of 0.1 ns, and each bench's ``minutes`` at about
       twice its measured time.
     - ramp ``words`` (128 words from power-up in 1.36 us), with the CPU time of each long bench
       and of CI in the README
   * - 7
     - The comparator bias followed the EN pins instead of the latched enables.
     - medium
     - ``nesta_bias`` takes ENL from the logic.
     - logic bench ``failures`` (EN changed while running)
   * - 8
     - Rows with samples and no corners would have run at tt only.
     - high
     - The locked rows list all three corners.
     - skew ``spread_ps`` (8 samples) and offset ``offset_mv`` (30 samples), each at tt, ss_cold and
       ff_hot in signoff's table
   * - 9
     - With the one-shot G, S_T closed again when G rose after the sampling edge.
     - high
     - REL enters the S_T gate (G and TOP and not REL) and the S_B drive.
     - settle and skew ``st_reclose_v`` (rows ``st_stays_open``, ``settle_st_stays_open``)
   * - 10
     - Channel offset read through the skew ramp looked like skew.
     - high (bench)
     - Each channel is read on a rising and a falling input in one run, so its offset cancels, and
       a step of its 8-unit capacitor after each read measures its gain.
     - skew ``spread_ps``, whose script is tested in ``tests/skew_test.tcl`` (an offset added to one
       channel leaves it unchanged)
   * - 11
     - The S_B gate node exceeded the device rating across a plain pull-down.
     - medium
     - The pull-down is a three-device cascode stack with its top gate on the bootstrap capacitor.
     - rampdrv ``headroom_v`` (row ``rampdrv_headroom``)
   * - 12
     - The sampling pedestal left the top plates at or below ground.
     - medium
     - Input common mode 0.6 V, half-size dummies on the star and on each top plate.
     - settle and skew ``pedestal_mv`` and ``top_min_v``
   * - 13
     - PHASE launched at CK rising raced the G pulse it selects.
     - high
     - PHASE is launched at CK falling.
     - skew ``g_pulses_max`` and ``rel_early_v`` (rows ``one_g_pulse``, ``rel_clear_before_edge``)
   * - 14
     - REL had no defined state after reset.
     - medium
     - The REL latch is held clear while TRK is low, clearing dominant.
     - ramp ``max_abs_error_lsb``, from power-up with the first word counted
   * - 15
     - PRE cleared on a clock edge that contradicted the rule for the logic.
     - medium
     - PRE sets at -10 ns and clears at -5 ns, both at CK rising.
     - skew ``stp_lead_min_ns`` (row ``stp_lead``)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Coverage
   * - 16
     - The model and the transistor run would not share a mismatch sample, so the model could show no
       interleaving offset and the agreement row would compare unrelated samples.
     - high
     - The model bench takes every parameter from a transient of the whole converter at the run's
       corner and seed. The agreement bench runs the transistor sine and that extraction as two
       ngspice processes from one deck and seed, so with the same devices in the same order; both
       print the bias node of ``nesta_bias``, which the draws move, and the bench stops if the two
       differ by more than 20 uV.
     - model ``sndr_db`` (row ``model_sndr``) and agree ``sndr_delta_db`` (row ``agreement``) at
       every corner and sample, with agree ``draw_v``
   * - 17
     - The skew and settling rows could pass without the input bus and the sampler-to-array wires that
       set them.
     - high
     - The core carries an estimated 200 um input bus (4 ohm and 6 fF a segment) and top-plate
       routes, so the bus delay shows in the schematic figure. The capacitor arrays and the
       sampler are drawn, and every whole-converter bench simulates them extracted; the routes
       between the cells stay estimated.
     - skew ``instant0_ps`` to ``instant4_ps`` (row ``skew_spread``) and settle ``error_lsb``
       (row ``settling``) on the extracted cells
   * - 18
     - An over-range input within the pins' range (1.3 V and 0 V at ff_hot) overstressed the S_B
       boot node and the comparator input pair, while every code stayed correct.
     - medium
     - The ramp-driver bench includes that input, and the upper devices of the boot-node pull-down
       sit in isolated wells. The comparator has output clamps, idle holds on its latch nodes and
       its clocked switch in its own well. Both still exceed VDD by 0.06 to 0.16 V at edges.
     - rampdrv ``headroom_v`` and cmpstress ``headroom_v`` (rows ``rampdrv_headroom``,
       ``comparator_overrange_headroom``); open in ``signoff/pending``
   * - 19
     - DVALID read as a level would give each word twice to a user clocked by CK.
     - medium
     - DVALID is high for the first CK period of each word only, and DOUT holds for two periods.
     - logic bench ``failures``

Review of the first cut
-----------------------

The first cut was read as built, with a clean-clone CI run, and the plan was revised for the drawn
core, the model and the CPU budget. A reviewer with no part in the revision then worked cases
through the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Coverage
   * - 20
     - The ramp stepped exactly one LSB a conversion a channel, so each channel sat at one point
       inside an LSB and ramp_linearity (1.6e-5 LSB) could not see a moved threshold.
     - high (bench)
     - The ramp spans 31 LSB in 128 conversions, so every channel's place inside an LSB sweeps a
       whole LSB. Each channel is held to its line of least largest error, because the
       least-squares line tilts toward the one wrap of the staircase.
     - ``tests/ramp_test.tcl``: an ideal quantizer reads 0.5 LSB within 0.05, a threshold moved by
       0.3 LSB reads more; ramp ``max_error_lsb`` (row ``ramp_linearity``)
   * - 21
     - The daisy-chained input bus put 16 ohm between the first and the last channel, 2.6 ps of
       systematic skew.
     - high
     - ``nesta_core`` carries a balanced tree: one root and five equal branches of 6 ohm and 24 fF.
     - skew ``instant0_ps`` to ``instant4_ps`` and ``spread_ps`` at every corner and sample
   * - 22
     - The whole-converter runs took twice the time points they needed, because the logic's
       XSPICE devices force trtol to 1 and the solver was SPARSE 1.3.
     - medium
     - The ramp deck sets ``xtrtol=7`` and KLU.
     - one ramp run at tt before and after, with its words and figures, and the CPU table, in the
       README
   * - 23
     - The ramp driver bench was 839 lines of unrolled checks, and a device added to the driver was
       left out of the headroom figure.
     - medium (bench)
     - The bench writes the driver's node voltages and ``scripts/headroom.tcl`` reads every device
       and terminal pair from the netlist.
     - rampdrv ``headroom_v``; ``tests/headroom_test.tcl`` (a device added to the netlist enters
       the figure)
   * - 24
     - The model's comparator offset would be taken at 0 V common mode, where no conversion
       decides.
     - high
     - The model bench searches each channel's threshold in the conversion state at the first
       decision and at the last, each at its own common mode, and the model interpolates between
       them by the common mode's fall.
     - model ``cfirst<k>_mv`` and ``clast<k>_mv`` at every corner and sample;
       ``tests/extract_test.tcl``; the planted fault ``comparator_input_width`` (``make
       model-check``)
   * - 25
     - The comparator decides from about 0.39 V down to 0.04 to 0.12 V, and its offset was taken at
       0.4 V only.
     - high
     - The offset bench measures at both ends of the range, computed from k and the pedestal as
       built, and the worse end is the figure.
     - offset ``offset_mv`` with both ends beside it, every corner, 30 samples (row
       ``offset_sigma``)
   * - 26
     - CI would pass its 120-minute limit with the model and the faults.
     - high
     - xtrtol 7 and KLU on the long deck, the skew bench in one run, each bench's minutes at twice
       its measured time.
     - measured CI time and each bench's CPU time in the README
   * - 27
     - Two reads a channel in one skew run cannot give gain, offset and instant; an unmeasured
       0.5% gain difference reads as 1 to 1.5 ps.
     - medium (bench)
     - The skew bench steps each channel's 8-unit capacitor after each read, which measures its
       top-plate gain.
     - ``tests/skew_test.tcl``: a gain difference on one channel with its step read leaves
       ``spread_ps`` unchanged (``skew_gain_read_from_step``)
   * - 28
     - Extraction is capacitance only, so a narrow star branch would not show in the extracted skew.
     - medium
     - ``layout/nesta_sampler.tcl`` draws every star branch as one L of 11.25 by 2.5 um of Metal3
       (0.40 ohm, 0.46 ohm at the high-resistance corner) and each top-plate connection as a
       0.20 ohm Metal5 strap and a 0.14 ohm Metal3 band, each figure stated beside its wire.
     - No run checks it: the extraction is capacitance only, so the resistances stand as the
       script computes them from the drawn sizes and the kit's sheet resistance (88 mohm a square)

Review of the drawn core
------------------------

The drawn core was read as built and run on inputs that no bench of the project uses. The
architecture did not change. Each case was checked against the design as built, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Coverage
   * - 29
     - Four rows left unmet after three recorded attempts (``star_floor``, ``skew_top_floor``,
       ``comparator_overrange_headroom``, ``rampdrv_headroom``) had no record that lets them stand
       at a release.
     - medium
     - Each row still unmet has an ``out_of_reach`` list in ``signoff/nesta.toml``, one record an
       attempt with the figure it gave. The bounds are unchanged, and those rows stay in
       ``signoff/pending`` with their best figures.
     - ``signoff validate signoff/nesta.toml``; the open list that CI prints
   * - 30
     - Agreement on one SNDR figure can hide a model that gets other words wrong than the
       transistors.
     - medium
     - The agree bench also prints, on the same 128 sampling instants, the words where the model
       and the transistor run differ and the words where each differs from an ideal quantizer of
       the input at the channels' mean instant.
     - agree ``words_differ``, ``transistor_errors``, ``model_errors`` at every corner and sample;
       ``tests/agree_test.tcl`` (known counts in both orders)
   * - 31
     - Full linearity had no record: the ramp bench's 32 words a channel give no INL, DNL or
       missing code.
     - medium
     - ``make linearity`` runs the model on the parameters that the model bench extracts at each
       corner through a code-density ramp of 4,096 words a channel, and prints each channel's and
       the interleaved converter's largest DNL and INL and any missing code.
     - the linearity record in ``doc/datasheet.rst``; ``tests/linearity_test.tcl`` (an ideal
       quantizer, one threshold moved 0.3 LSB up and down)
   * - 32
     - An over-range input changing sign took a top plate to -0.56 V at ff_hot, over the 1.65 V
       gate rating of S_TP and the S_T dummy.
     - low
     - S_TP is 6 um, not 1 um.
     - rating ``sampler_gate_v`` (rows ``sampler_gate_rating*``)
   * - 33
     - An over-range pin step just after a sampling edge drags the released plate to -0.57 V,
       past the S_T dummy's gate rating.
     - medium
     - None kept after three attempts; in range it holds.
     - rating ``sampler_gate_v``, edge swaps (``sampler_edge_*``)
