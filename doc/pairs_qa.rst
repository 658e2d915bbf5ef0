Redundant-pair layout rule and its QA
=====================================

The library has a layout rule of its own, taken from "Contributions of Charge Sharing and Bipolar Effects to Cause or Suppress MCUs on Redundant Latches" (Section III.C, Changing the position of well contacts). A ptap strip lies between the drains of each guarded node pair of a storage cell, and those drains sit at least 2.0 um apart (``pair_spacing``). The guarded pairs of eg_rhllat_1 are listed once, as ``guarded_pairs`` in ``spec/eghv.tcl``: the four module counterparts (S1,S5), (S2,S6), (S3,S7) and (S4,S8), the close pairs of the paper (S4,F4) and (S8,F10), and the four pairs that flipped the schematic while they stood close in the first floorplan sketch.

``hardening/pairs_qa.tcl`` checks the rule on the built layout in Magic. signoff runs it as the command bench pairs_qa, whose four rows in the locked specification are untapped = 0, spacing_min_um >= 2.0, pairs >= 6 and missing = 0. The bench does not depend on the corner, and says so with ``no_corners``. ``make pairs`` runs the same script and keeps its report as ``build/hardening/eg_rhllat_1.pairs``, the table from which upset_rhl takes its close pairs.

How the layout is read
----------------------

Run from tclsh, the script starts Magic with the kit's setup on itself and keeps Magic's output in a log. The Magic side loads the layout, flattens it into a scratch cell and saves that cell, so that every tile is read from the file that Magic itself writes. It then works in three steps:

1. The touching tiles of NMOS diffusion (hvndiff and its contacts) form the NMOS islands, and likewise for PMOS. Magic cuts diffusion at every gate, so each island is one source or drain region. The channel tiles (hvnmos, hvpmos) give one transistor finger each, and the two islands beside a channel are its ends. The ptap tiles (hvpsubdiff and its contacts) form the ptap strips.
2. Magic's own connectivity names every island and every gate, by ``getnode`` on one of its tiles. Each net must be a node of the cell's CDL, so every node of the layout carries its schematic name.
3. Each finger is matched to a transistor of the CDL by its type, its gate and its two ends. A finger that matches none stops the QA, because the layout and the schematic then disagree.

Under signoff the script also reads the netlist that ``signoff extract`` wrote for the same layout, and requires the same transistors, each by type, gate and ends, finger for finger. The figures are thus those of the layout that the other checks extract and simulate.

Drains
------

An island is a drain of its node where a transistor beside it has that node as its drain terminal in the CDL. The source and drain of one transistor face each other across its own channel, and an island that is only a source stays outside the rule. S4 and F4 face each other across TN6 in this way, 0.45 um apart, and F4 counts as a drain only on the island of TN2.

A writer or a transmission gate conducts both ways, so which of its ends the CDL names the drain says nothing. Both ends of a transistor gated by a clock count as drains wherever neither end is a supply. The clocks are the cell's clock pins (``clock_pins`` in ``spec/eghv.tcl``) and every net that an inverter drives from a clock, which the QA finds in the CDL. In eg_rhllat_1 this takes in the writers TP16 to TP19, TW4 and TW8, the transmission gate TP20 and TN20, and also TP15 and TN17 of the clocked C-element, whose extra drains (Q, F14 and F15) belong to no guarded pair.

Spacing and taps
----------------

For each guarded pair the QA takes the least distance, edge to edge and corner to corner, between any drain tile of one node and any drain tile of the other. A node without a drain in the layout counts the pair as missing and names it.

A pair is tapped when, for every drain tile of one node and every drain tile of the other, one ptap strip crosses every straight path between them. The strip must lie wholly between the two tiles along one axis and cover every path at both of its edges. The paths' lowest and highest points at a given position lie on the lines between the tiles' corners, and these bounds are straight between the tiles, so covering them at both edges of the strip covers them all the way through. A group of ptap tiles that fills its bounding box counts as one strip. Any other group counts as its separate tiles, which can only call a pair untapped that a finer reading would pass.

Report
------

The report starts with the four figures of the rows, then gives one line for each guarded pair and then the least distance between the diffusions of every pair of signal nodes, drains and sources alike:

.. code-block:: text

   untapped = 0
   spacing_min_um = 2.649
   pairs = 10
   missing = 0
   guarded S1 S5 5.047 tapped
   ...
   distance CLKN DBUF 1.244
   ...

``upset::read_table`` in ``hardening/upset.tcl`` reads the distance lines and takes every pair nearer than ``pair_spacing`` as a close pair. A missing table, a garbled line or a table with no distance stops the bench.

The drawn eg_rhllat_1
---------------------

These figures come from ``make pairs`` (``tclsh hardening/pairs_qa.tcl``) on the drawn cell of this commit, and signoff's pairs_qa bench gives the same. One run of ``make pairs`` took 2.5 s.

.. list-table::
   :header-rows: 1

   * - guarded pair
     - least distance between drains (um)
     - ptap strip between
   * - S1, S5
     - 5.047
     - yes
   * - S2, S6
     - 10.658
     - yes
   * - S3, S7
     - 10.642
     - yes
   * - S4, S8
     - 19.441
     - yes
   * - S4, F4
     - 2.652
     - yes
   * - S8, F10
     - 2.649
     - yes
   * - S2, S4
     - 3.915
     - yes
   * - S3, S4
     - 4.207
     - yes
   * - S6, S8
     - 3.915
     - yes
   * - S7, S8
     - 4.207
     - yes

Every row of pairs_qa holds: no pair is untapped, the least spacing is 2.649 um, ten pairs are measured and none is missing. The counted writer ends change no figure here, because the writers' storage ends (S1, S4, S5 and S8) are drains in the CDL already, and DBUF is in no guarded pair.

The cell has 61 pairs of signal nodes closer than 2.0 um, the same 61 that ``tclsh hardening/floorplan.tcl drawn`` gives from the strips that the layout build records, at the same distances. Against the floorplan sketch's 58, seven are new and four are gone.

.. list-table::
   :header-rows: 1

   * - distance (um)
     - pairs
   * - 0.450
     - (DBUF,Q), (DBUF,S1), (DBUF,S4), (DBUF,S5), (DBUF,S8), (F1,F2), (F1,S1), (F10,S8), (F11,F12), (F11,S6), (F13,F14), (F14,Q), (F15,F16), (F15,Q), (F17,S1), (F18,S5), (F3,S3), (F4,S4), (F5,F6), (F5,S2), (F7,F8), (F7,S5), (F9,S7)
   * - 0.660
     - (DBUF,DN)
   * - 1.160
     - (F13,Q)
   * - 1.244
     - (CLKN,DBUF), (DBUF,F13)
   * - 1.410
     - (CLKN,DN), (DBUF,F10), (DBUF,F4), (F1,F17), (F10,F12), (F16,Q), (F17,S3), (F18,F7), (F18,S7), (F2,F3), (F4,F6), (F8,F9), (Q,S8)
   * - 1.470
     - (F13,F16), (F14,F15)
   * - 1.515
     - (DN,S1)
   * - 1.537
     - (F13,F15), (F14,F16)
   * - 1.595
     - (S1,S4), (S2,S3), (S5,S8), (S6,S7)
   * - 1.657
     - (F11,S7), (F5,S3)
   * - 1.675
     - (F12,S6), (F17,F2), (F18,F8), (F6,S2)
   * - 1.734
     - (F2,S1), (F8,S5)
   * - 1.741
     - (F11,F18), (F17,F5)
   * - 1.826
     - (DBUF,F14)
   * - 1.991
     - (F13,S8)

The new pairs are (S1,DN), (S3,F5), (S7,F11), (F2,F3), (F4,F6), (F8,F9) and (F10,F12), and the sketch's (S1,F5), (S2,F17), (S5,F11) and (S6,F18) are 2.0 um apart or more.

Tests
-----

``tests/pairs_qa.test`` draws small layouts in Magic with ``tests/cases/pairs_layouts.tcl``, whose distances are known by construction, and runs the QA on them with the schematics of ``tests/cases/pairs_cells.cdl``:

.. list-table::
   :header-rows: 1

   * - test
     - layout
     - result
   * - ``pairs-qa-gap-200``, ``-199``
     - drains 2.00 and 1.99 um apart across a full strip
     - 2.000 um, which meets the rule, and 1.990 um, which does not
   * - ``pairs-qa-open``
     - drains 3 um apart with no strip
     - untapped
   * - ``pairs-qa-short-strip``
     - a strip that stops 0.10 um short of the drains' top
     - untapped
   * - ``pairs-qa-writer``, ``-writer-swapped``
     - a writer gated by CLK, its ends in both CDL orders
     - the same 2.500 um, tapped, both times
   * - ``pairs-qa-unequal``, ``-reversed``
     - pairs at 2.5 and 3.0 um, listed in both orders
     - 2.500 um both times
   * - ``pairs-qa-bands``
     - a node that drains both bands, its partner 1.24 um under its PMOS drain
     - 1.240 um, untapped
   * - ``pairs-qa-facing-apart``, ``-shared``
     - F4 drained on an island of its own, or on the source strip of TN6
     - 2.200 um tapped, or 0.450 um untapped
   * - ``pairs-qa-missing``, ``-all-missing``
     - a guarded node that is not in the layout
     - missing = 1 with the node named, or a stop when nothing is left to measure
   * - ``pairs-qa-garbled-cdl``, ``-no-layout``, ``-mismatch``, ``-netlist-differs``
     - a garbled CDL, no layout, a gate that the CDL does not have, an extracted netlist that lacks a transistor
     - the QA stops and prints no figure

Further tests check the crossing rule on rectangles whose bounds are worked out by hand (a strip 0.01 um short at either end fails, one that covers the bounds passes), the least distance in both orders, the drain of a device gated by no clock in both CDL orders, the clocks that inverters drive, and the Magic cell reader on garbled lines. ``pairs-qa-latch`` holds the drawn cell to the four rows, and ``pairs-qa-latch-second-measure`` compares every guarded distance and the 61 close pairs with the strips that the layout build records, a second measurement of the same cell by other code. The file runs in about 18 s.

Planted fault
-------------

``tests/faults/s4_f4_close.patch`` moves TN2 into the island of TN6, so that it shares the F4 strip with it. A drain of F4 then lies one gate length (0.45 um) from a drain of S4 with no ptap between them. Every device keeps its terminals, so the schematic stays as it is and signoff's lvs passes on the patched cell. signoff's faults check applies it twice, once for each row it must fail (``s4_f4_close_untapped`` and ``s4_f4_close_spacing``). On the patched layout the QA gives untapped = 1 and spacing_min_um = 0.450.
