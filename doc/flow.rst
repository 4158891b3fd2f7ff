Logic flow
==========

The logic (``nesta_logic`` and the modules below it, without the co-simulation wrapper) is placed
and routed by the stock OpenROAD flow for ihp-sg13g2 on sg13g2_stdcell. ``NESTA_CELLS`` is defined,
so the two clock gates are the kit's ``sg13g2_lgcp_1`` and the latches with a reset its
``sg13g2_dlhrq_1``. ``make flow`` runs the flow from ``build/flow``, which is its work folder, and
``make -s flow-figures`` times the routed result afresh and prints the figures of the ``flow``
bench. The flow's own files are in ``flow/``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - design, corners, floorplan, clock tree, repair and routing settings
   * - ``flow/constraint.sdc``
     - clocks, derates, port budgets and the two timing exceptions
   * - ``flow/pre_cts.tcl``, ``flow/post_cts.tcl``
     - hooks around the clock tree
   * - ``flow/tracks.tcl``, ``flow/fastroute.tcl``, ``flow/fill.tcl``
     - routing tracks, global routing layers, fillers placed before detailed routing
   * - ``flow/timing.tcl``
     - the final timing of one corner
   * - ``scripts/flow_figures.tcl``
     - the bench figures from both corners (tested in ``tests/flow_figures_test.tcl``)

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Source
     - Waveform
   * - CK
     - port CK
     - 5 ns period, rising at 0
   * - CKS (slot)
     - ``slot_gate.gate/GCLK``
     - one CK pulse in two, on the slot edges
   * - CKM (mid-slot)
     - ``mid_gate.gate/GCLK``
     - one CK pulse in two, 5 ns after the slot edges

CKS and CKM are generated clocks with ``-edges`` of CK and the gate's own CLK pin as their source,
so their latency runs through the gate and never through its enable register. A combinational
clock would pulse on every CK edge, and the mid-slot latches would then open while their inputs
change. The negative-edge register (PHASE) and the latches that open on CK falling are timed on
the falling edges of these clocks. A derate of 0.95 early and 1.05 late applies to every cell and
net, with 0.1 ns of setup and 0.05 ns of hold uncertainty.

Port budgets
------------

Every budget counts from the mean clock arrival at the registers (``at_mean_arrival`` of the
sign-off's SDC helper). Inputs are driven by ``sg13g2_buf_4`` and every output carries 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Edge
     - Budget
   * - CMP[4:0]
     - CK falling
     - valid 0.2 to 1.5 ns after the strobe
   * - RST_N, EN[4:0]
     - CK rising
     - 0.2 to 1.0 ns
   * - TRK, PRE, CONV, DNP, DNN
     - CK falling
     - settled 0.5 ns before the strobe
   * - TOP, PHASE
     - CK rising
     - settled 1.0 ns before the next sampling edge
   * - DOUT[4:0], DVALID
     - CK rising
     - settled 2.0 ns before the next edge

The comparator is sized to decide within 1 ns at ss_cold. The offset bench at ss_cold decides on
1 mV in 0.86 ns (``signoff sim signoff/nesta.toml offset --corner ss_cold --samples 0``), so CMP
has 0.64 ns of margin inside its budget. The switch controls, launched at CK rising, have 2 ns,
which leaves the DAC 0.5 ns before the strobe. Note that the co-simulated benches give the logic the delay
of one cell, so this budget is held by the flow and not by a transistor bench. ENL has no budget
because it follows EN while RST_N is low and holds from the release, so no clock launches it. The
paths from EN into the enable latches and from the latches to ``run`` are unclocked for the same
reason.

Exceptions
----------

.. list-table::
   :header-rows: 1

   * - Exception
     - Reason
   * - false path from the wrap latch to its own D
     - the latch only sets (D is its own Q or ``last_token``), so the loop carries no change
   * - D to Q disabled on ``DECISION[3:1]`` and ``BIT0``
     - each latch is open only while every gate that reads it is closed (its DN pair by the held
       term, the word by DONE), so only the value held from the closing edge is read

With D to Q disabled, the setup check of each decision latch still holds CMP against the closing
edge. OpenSTA reports a latch that borrows with a slack of 0, so ``flow_figures.tcl`` takes the time
that it may still borrow, the margin to its closing edge, as that latch's slack.

Flow settings
-------------

The flow repairs the slow and the fast corner together (``CORNERS = slow fast``, the kit's own
Liberty for both). The clock tree is built with CKS and CKM deleted (``pre_cts.tcl``), because the
tree builder gives a generated clock a tree of its own from the gate's output and left the gated
registers about 0.9 ns behind the others at the slow corner. Without them it balances through the
gates. ``post_cts.tcl`` then reads the whole SDC again with the tree built and repairs setup only.
In one session with both corners, the generated clocks' latencies mix the corners. In such a
session the routed result's removal check of RST_N at ``SLOT_TOKEN`` of channel 2 reads 0.08 ns,
against 0.36 and 0.74 ns with the fast and the slow corner alone, so the flow's hold repair would
chase misses that neither corner has. Hold is therefore left to the final timing, which times each
corner alone. There is no repair after global routing.

The tree uses ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because the Liberty's fanout
limit of 8 also holds on clock nets. The tracks are on the cells' grid (0.48 um in x, 0.42 um in y
on Metal1 to Metal5) with a global routing adjustment of 0.3, and one free site beside each cell
eases pin access on Metal2. The fillers are ``sg13g2_fill_1`` to ``sg13g2_fill_8``, without decap
cells, and are placed before detailed routing. The metric reports are skipped
(``SKIP_REPORT_METRICS``), because their ``report_checks`` did not end after global routing (39
minutes of CPU) on a run whose port budgets took as reference the enable of BIT0, a latch clocked
through a gate of SLOT_NEXT.

Final timing
------------

``make -s flow-figures`` runs ``flow/timing.tcl`` once for each corner on ``6_final.odb``, with only
that corner's Liberty loaded. OpenRCX extracts the routed wires with the flow's rules, scaled by
1.11 at the slow corner and 0.89 at the fast one for max and min RC. The SDC is read with the tree
built, so every clock is propagated. ``scripts/flow_figures.tcl`` takes the worse corner for each
slack, and counts as violations the router's markers, the antenna violations found afresh and the
unrouted signal nets. A figure that cannot be read, or a path report that disagrees with
``worst_slack``, stops the command with an error.

Results
-------

``make flow`` from an empty ``build`` folder and then ``make -s flow-figures``, at commits 218f114
and 24acd9d, gave the same figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - worst setup slack
     - 0.033 ns (DNP[10] from ``SLOT_TOKEN`` of channel 4)
     - 0.689 ns (a decision latch's margin)
   * - least margin of a decision latch to its closing edge
     - 0.393 ns
     - 0.689 ns
   * - worst hold slack
     - 0.332 ns (DVALID)
     - 0.103 ns (DVALID)
   * - router markers, antenna violations, unrouted nets
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - Layout
     - Value
   * - standard cells
     - 470 (14 flip-flops, 32 latches, 2 clock gates, 245 gates and inverters, 39 clock buffers
       and inverters, 138 buffers inserted by the flow, 83 of them at the ports)
   * - cell area
     - 5,505 um2, 42% of the 12,955 um2 core
   * - die
     - 149.9 by 149.9 um
   * - flow time
     - 240 s and 156 s with ``NUM_CORES=2`` at the two commits (detailed routing 130 s and 84 s),
       3 s for ``flow-figures``

Power bench
-----------

The power bench simulates the routed netlist, clock tree included, as sg13g2_stdcell transistors.
``6_final.v`` is turned into the subcircuit ``build/flow/nesta_logic_cells.spice`` with the ports of
the co-simulation subcircuit in the same order. The filler cells have no transistors and are left
out, and the routed wires carry no parasitics.

.. list-table::
   :header-rows: 1

   * - ``signoff sim signoff/nesta.toml power --corner tt``
     - total_mw
     - logic_mw
     - run time
   * - synthesised netlist, commit 4b41899
     - 0.644
     - 0.246
     - 687 s
   * - routed netlist, commit 218f114
     - 0.903
     - 0.517
     - 1,292 s
   * - routed netlist with KLU, side by side with the run above
     - 0.903
     - 0.517
     - 991 s
   * - routed netlist with KLU, commit 24acd9d
     - 0.903
     - 0.517
     - 948 s

The runs with and without KLU agree to every printed digit (0.90339 and 0.51732 mW), so the deck
sets KLU. The logic's share doubles. The routed netlist has 470 cells against 256 synthesised,
among them 39 clock buffers and inverters that switch at 200 MHz and 83 port buffers. The row's
1.0 mW is still met. The deck now takes longer than the plan's 10 minutes, and the bench's time
limit is 34 minutes.
