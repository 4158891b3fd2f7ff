Drawn cells
===========

The capacitor array and the sampling network are drawn, because their matching sets the converter's
linearity and skew. Each is made by one Magic script in ``layout/`` that places the kit's own
generators (``sg13g2::cap_cmim``, ``sg13g2::sg13_lv_nmos``) and paints every wire at coordinates
that the script computes. ``make layout`` writes ``build/layout/CELL.gds``, and ``make layout-png``
draws the pictures below from it. Every other block stays a schematic with estimated wire loads,
and the routes between the drawn cells (top plates to the sampler, the input tree and the VREFP
tree) carry estimated resistance and capacitance in ``nesta_channel`` and ``nesta_core``.

Each drawn cell has a configuration of its own (``signoff/nesta_carray.toml``,
``signoff/nesta_sampler.toml``) in which the kit's KLayout deck, the LVS match in netgen and the
capacitance-only extraction are judged, with one row on the block alone. In ``signoff/nesta.toml``
their layout keys are set, so every bench of the converter simulates their extracted netlists.

Capacitor array
---------------

.. image:: nesta_carray.png

``nesta_carray`` holds the p and n arrays of one channel, 35.8 by 42.6 um. The unit is a
1.8 by 1.8 um MIM (about 4.9 fF). The kit's MIM rules allow it (1.14 um least width, 1.3 um2 least
area), so the script lowers the generator's own 2 um minimum to it.

Each side is 4 columns by 8 rows, the n side the mirror of the p side about the cell's axis, with a
4 um gap at the axis and one ring of 36 dummy units around both, their plates on VSS. Units of each
weight pair off point-symmetrically about the centre of their side, and each weight takes about its
share of the outer columns and end rows. An edge unit lacks the top-plate neighbour of an inner
one, so a weight held to the edge reads low (the 16-unit weight read 0.085 LSB low on the first
arrangement).

Six Metal4 tracks, one for each weight, run under every column at the same places, so that the
weights keep their ratios after extraction. Each unit reaches its track through a Via4 in a Metal5
tab across its whole bottom plate. The tracks join six Metal3 buses below the bottom dummy row,
which end at the BP and BN pins on the cell's sides. The top plates are joined by a TopMetal1
strap over each column (33.9 by 1.64 um, 0.37 ohm at 18 mohm a square) and a bar above the top row
(0.14 ohm), so the farthest unit is 0.5 ohm from its pin, 0.1 ps against the array's 160 fF.

.. list-table::
   :header-rows: 1

   * - Extracted (``signoff extract``)
     - Each side
   * - top-plate wiring
     - 8.9 fF (6.1 fF to VSS, 2.0 fF between TOPP and TOPN)
   * - bottom-plate wiring, BP5 to BP0
     - 74, 85, 75, 69, 65 and 42 fF, mostly between neighbouring tracks
   * - top-plate gain of the array alone (``carray`` bench)
     - 0.951 tt, 0.955 ss_cold, 0.947 ff_hot

The row ``carray_weight_error`` holds the largest bit-weight error of the extracted array, each
weight normalised to its side's total, to 0.1 LSB, so that the mid-scale step (twice the error of
the 16-unit weight) stays within 0.2 LSB. It reads 0.021 LSB at tt without mismatch
(``signoff sim signoff/nesta_carray.toml carray --corner tt --samples 0``) and at most 0.041, 0.040 and 0.043 LSB over 8 samples
at tt, ss_cold and ff_hot in the CI run of commit 0364618.

The tracks' wiring, 40 to 85 fF on each bottom plate, is several times the smaller weights' own
capacitance, and the reference switches of ``nesta_dacsw`` are sized for it (see 'Bottom plates
slow behind their track wiring' among the design failures).

Sampling network
----------------

.. image:: nesta_sampler.png

``nesta_sampler`` is all NMOS, 30.6 by 54.9 um. The p side is drawn above the axis and mirrored
below it for the n side. S_G sits at the centre of a Metal3 hub plate with the star dummy above
it, and G crosses the axis on Metal2. The five slices sit on a chevron 6 um apart, so that every
star branch is one L of the same drawn length: 11.25 by 2.5 um of Metal3, 4.5 squares, 0.40 ohm at
88 mohm a square (0.46 ohm at the high-resistance corner), and the hub adds about 0.1 ohm. Each
top-plate pin sits on a 2 um Metal5 strap straight above its S_T (0.20 ohm), fed by a Metal3 band
(0.14 ohm).

Every slice's gate lines (ST, PRE, STB) run on Metal5 from one height on the n side to the same
height on the p side, whatever the height of the slice, over a Metal4 shield at VSS that is cut
only where the slice's own gates come up. The loads on the gate lines matter because the floating
star shares charge with the sampled top plate until its S_T opens, so each instant moves by a share
of the delay from G to the fall of its S_T gate.

Inside each slice, S_T's two fingers put a top-plate strip between two star strips. S_TP stands
to its right, two 3 um fingers level with S_T's top, with its shared middle strip on the top plate
and its outer strips on the slice's VSS line, above a substrate tap. The kit's
generator covers every strip end to end with Via1 and Metal2, so the two nets' Metal2 ran side by
side along the whole finger, and the top-plate dummy stood at the finger pitch from a star strip:
5.0 fF from each top plate to the star. S_T now has Via1 and Metal2 on its star strips' lower half
and on its top-plate strip's upper half only, where each net's Via2 lands (the generator's
``viadrn`` and ``viasrc`` coverage), and the dummy stands 1 um off the star strip. What is left,
2.4 fF, is the Metal1 of the strips themselves.

.. list-table::
   :header-rows: 1

   * - Extracted (Magic, as ``signoff`` runs it)
     - Each
   * - star net (VSGP, VSGN) wiring
     - 41.9 fF, 27.8 fF of it to VSS and 2.3 to 2.4 fF to each top plate
   * - top plate wiring
     - 7.2 to 7.5 fF, 2.3 to 2.4 fF of it to the star
   * - ST, STB and PRE lines
     - 17.0 to 17.1, 12.2 to 12.5 and 16.8 to 17.1 fF, at most 0.39 fF to the star

The row ``sampler_spread`` holds the spread of the five slices' sampling instants, with equal
160 fF loads and each S_T opened by ``nesta_sampctl`` as in the converter, to 2.5 ps (the skew
budget's layout asymmetry and track-bandwidth mismatch). It reads at most 1.13, 1.43 and 1.04 ps
over 8 samples at tt, ss_cold and ff_hot in the CI run of commit ecfba9b.

In the whole converter without mismatch (``signoff sim signoff/nesta.toml skew --samples 0``),
channels 1 to 3 sample within 0.04 ps of each other, and the outer slices' channels 0 and 4 ahead
of them: 0.36 and 0.48 ps at tt, 1.04 and 1.49 ps at ss_cold and 0.27 ps and none at ff_hot, after
the revision above and the skew bench's step timing of 'Channels 0 and 4 ahead through the star'
(commit 4f5047a). With the 6 um S_TP (commit ecfba9b) channel 0 reads 0.34 ps and channel 4
1.61 ps ahead at tt. Channel 4's lead comes from the bench's own PRE sequence: with the next
channel's PRE edge 2 ns after channel 4's first edge, channel 4 reads 0.12 ps behind channels 1
to 3. With the 5.0 fF coupling and the earlier bench, channel 0 was 2.0 ps ahead at tt
(commit d1c60f3). The skew budget gives the layout 1 ps, which ss_cold misses; the sampler bench
alone, with equal loads, reads 0.13 ps there.

The star's share
----------------

The plan bounds the star's share of the sampled charge, a = C(star) / (C(star) + C(top plate)), to
0.17, because an instant moves by a times the delay from G to its S_T edge. ``make star`` reads
both capacitances at slice 0's top plate by a 100 MHz ac source (``benches/star.sp``). On commit
ecfba9b the star is 119 to 120 fF and the top plate 220 to 251 fF, so a is 0.34 at tt, 0.32 at
ss_cold and 0.35 at ff_hot. About 77 fF of the star is the devices on it, five S_T sources of
10 um, S_G and its dummy: 59 fF with the dummy's drawn junction (see Extraction below), which alone
give a = 0.21. The budget needs a star of at most 44 fF at ff_hot, which five 10 um S_T on one star
cannot give; three attempts are in 'Channels 0 and 4 ahead through
the star' among the design failures.

Extraction
----------

Magic merges the source and drain of a dummy whose terminals are one net, and the extracted
netlist then gives one finger of each star dummy ``as=15.444p ps=126.6u``, the Metal1 area and
perimeter of the star net (its Metal1 class in the ``.ext`` file), where the dummy's two fingers
have 2.65 um2 of diffusion drawn. Each top-plate dummy gets 4.2 um2 where 1.7 um2 is drawn. The converter's
benches simulate the netlist as extracted, which adds about 18 fF to each star and 3 fF to each
top plate: the star bench at tt reads a star of 119 fF and a = 0.34 as extracted, and 101 fF and
a = 0.31 with the drawn areas put back by hand into its netlist (a one-off run). On one skew sample
at tt (sample 1, commit 153757e), the drawn areas read 4.50 ps of spread against 4.41 ps as
extracted.
