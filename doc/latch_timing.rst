Timing models of eg_rhllat_1
============================

eg_rhllat_1 is transparent while CLK is low and holds from the rising edge of CLK. Its Liberty carries a latch group (``enable : "!CLK"``, ``data_in : "D"``, Q's function ``IQ``), the D to Q arc while transparent, the CLK to Q arc of the opening (falling) edge, setup and hold of D to the closing (rising) edge, the least width of the low pulse, leakage in every state, and the energy of each arc and of each input pin while Q stays. ``char/latch.tcl`` writes it at tt and ss from the netlist that ``signoff extract`` writes, beside the combinational arcs of ``char/characterise.tcl``. The Verilog model in ``verilog/eg_rhllat_1.v`` is a behavioural latch whose specify block ``verilog/gen.tcl`` takes from the typical Liberty.

How it is measured
------------------

The cell is flattened from its extracted netlist by ``latch::body`` and driven by the decks of ``hardening/latch.tcl``, the same ones that the transcription tests and the upset engine use, so that every storage node can be read. ngspice is started, checked and read through ``char/ngspice.tcl`` for all three. Inputs are straight ramps, delays are taken at 50 % and slews from 20 % to 80 %, as for the combinational cells.

Every arc starts from the operating point of the open latch, which D sets without doubt. A zero held through PMOS alone (S1, S2, S5 and S6) has settled there near a PMOS threshold, as after a long hold, and holds the PMOS holders TP4 and TP10 fully on. That is the hardest state to write over, and a fresh write would leave the zero higher.

- **D to Q** runs one session for each Q edge: the open latch holds the other value, D turns, and the run goes on for 30 ns so that the energy window holds the whole write.
- **CLK to Q** runs one session for each Q edge: the latch closes, D turns 40 ns later, and the latch opens 40 ns after that (Q turns) and stays open for 30 ns. It then closes with Q steady and opens once more with D equal to Q. A held zero keeps sinking while the latch is closed, and the rise of Q slows with it. At ss, 0.4 ns and 5 fF its slew is 0.51 ns after 2 ns closed and 0.64 ns after 40 ns. The closed-phase edges give the capacitance and the energy of CLK and D with Q steady (``internal_power`` of the input pins).
- **Leakage** settles each of the six states (CLK open with D = Q = 0 or 1, and CLK closed with every D and Q) for 30 ns and takes the operating point from the settled voltages, as the transcription tests do. A state whose storage nodes are on the wrong side of half the supply stops the characteriser.

The arc runs take a time step of at most 200 ps with a truncation-error tolerance (``trtol``) of 0.15 instead of ngspice's 7. At tt this gave every delay and slew of a run at 20 ps to within 1 %, in a quarter of the time. At 50 ps and the default tolerance the 0.1 ns rise slew of Q after the opening edge came out 6 % slow.

Setup, hold and pulse width
---------------------------

Each constraint is bisected on a 3 x 3 grid of clock and data slew (0.05, 0.4 and 2.5 ns, ``constraint_slew_index_ns``) for each edge of D, and the pulse width for each written value at each clock slew, with Q on the second load (5 fF). A point passes when the run meets all of these, each read hold_phase_ns (10 ns) after the closing edge:

- every storage node S1 to S8 and Q is on the side of the value that the run must leave stored, at least ``undecided_share`` (5 %) of the supply away from half of it, so that a node still half written is refused even when Q looks right;
- for setup and pulse width, Q is past half the supply on that side from its table delay and ``pushout_share`` (10 %) more after the data edge (setup) or the opening edge (pulse width) to the end of the hold phase;
- for hold, Q never moves more than ``glitch_share`` (10 %) of the supply towards the other value beyond the glitch that the closing edge alone gives with D held, read in a baseline run of the same point.

The hold criterion is a glitch and not a push-out, because with D turning after the close Q must not move at all, and the closing edge alone couples 0.2 V to 0.3 V into Q at 5 fF. Setup and pulse width are in the end bound by the storage nodes, not by Q. A 0 written through D while the latch is open reaches Q through TP20 and TN20 in half a nanosecond, but the storage nodes need about 1.3 ns at tt to follow.

A width search never runs a pulse narrower than the clock's ramp (the slew over 0.6), because the closing ramp would then start before the opening one ends. Where the latch writes with that narrowest full-swing pulse, the search ends there and the table gives the ramp: 4.167 ns at a clock slew of 2.5 ns at tt.

At the slow corner, setup and pulse width are written ``slow_guard_share`` (2 %) above the searched figure, so that the slow Liberty bounds the latch at every temperature of the range (see The slow Liberty over the range). Hold is written as searched.

Each kind and edge of D is one ngspice session that holds the nine points of its grid. The session changes the times with ``alterparam`` and never reloads the models. The first point starts from a wide bracket, each later one from its neighbour's result widened by the change of both ramps, and a bracket whose top fails or whose bottom passes is widened by doubling. Each point is bisected to 5 ps (``constraint_step_ps``) within 20 runs (``search_cap``). The session steers the bisection by its own verdict, and ``char::read_search`` judges every printed run again in Tcl, stops when the two disagree, when a run did not start from the stored value, when a failing X lies above a passing one, or when the last failing and passing X lie more than the step apart. The pulse width is the larger of the two written values.

Results
-------

The figures below come from ``tclsh char/compare.tcl`` on the built libraries and the kit's ``sg13g2_stdcell_typ_1p20V_25C`` and ``sg13g2_stdcell_slow_1p08V_125C`` libraries, each table interpolated to an input slew of 0.4 ns and a load of 5 fF (constraints at clock and data slews of 0.4 ns). sg13g2_dlhq_1 is transparent while GATE is high, so its opening edge is the rising one and its constraints are to the falling edge. Times are in ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - eg_rhllat_1, tt 3.3 V
     - sg13g2_dlhq_1, 1.2 V 25 C
     - eg_rhllat_1, ss 3.0 V
     - sg13g2_dlhq_1, 1.08 V 125 C
   * - D to Q, rising
     - 0.398
     - 0.284
     - 0.590
     - 0.422
   * - D to Q, falling
     - 0.517
     - 0.259
     - 0.716
     - 0.387
   * - opening edge to Q, rising
     - 0.262
     - 0.261
     - 0.346
     - 0.384
   * - opening edge to Q, falling
     - 0.503
     - 0.267
     - 0.710
     - 0.400
   * - setup, D rising
     - 2.01
     - 0.172
     - 3.98
     - 0.253
   * - setup, D falling
     - 1.27
     - 0.037
     - 2.06
     - 0.067
   * - hold, D rising
     - -0.021
     - -0.156
     - -0.079
     - -0.229
   * - hold, D falling
     - -0.218
     - -0.029
     - -0.313
     - -0.054
   * - least low (transparent) pulse
     - 2.00
     - 0.672
     - 4.02
     - 0.681
   * - leakage, mean of states (pW)
     - 3.8
     - 368.5
     - 549
     - 1701

The delays are close to the kit cell's, and the thick-oxide latch leaks two orders of magnitude less at tt. Its constraints are several times the kit cell's. A rising D needs a setup of 2.0 ns at tt and 4.0 ns at ss, because TP17 and TP19 must lift S4 and S8 against the NMOS stacks below them, and a falling D 1.3 ns and 2.1 ns, since TC1 and TC7 cut the holders of S1 and S5 while the latch is open (``doc/rhl_transcription.rst``, Write). The pulse width is bound by the write of a 1. The hold times are negative, because D passes two inverters before it reaches the writers while CLK turns the PMOS writers off directly.

The routed block eghv_ctrl is clocked at 40 ns, whose low phase of 20 ns holds the least low pulse at both corners five times over, and ``flow/timing.tcl`` fails on any clock pulse narrower than a pin's ``min_pulse_width``, a check that OpenSTA's path slacks leave out. The same routed block meets setup, hold and pulse width with a 20 ns clock as well (``timing-period-20`` in ``tests/flow.test``).

The slow Liberty over the range
-------------------------------

The slow Liberty is characterised at ss, 3.0 V and 125 C, and a block signed off with it must work wherever it runs. signoff's bench write_rhl (``char/bound.tcl``) therefore searches the setup of both D edges and the least low pulse that writes each value on the extracted latch, with the characteriser's own searches and judge, at other processes, supplies and temperatures. Its pulse follows the clocking of eghv_ctrl, read from ``blocks/eghv_ctrl.sdc``: the latch is closed for the 20 ns high half of the 40 ns clock, with D turning 4 ns after the closing edge, before it opens. Clock and data slews are 0.4 ns and Q carries 5 fF. The bench prints three margins, each a figure less the latch's: the slow Liberty's ``min_pulse_width`` less the wider of the two writes, its setup less the latch's, the lesser over both D edges, and the 20 ns low phase less the wider write. Each measured figure is rounded to six significant figures, as the characteriser writes it. The rows rhl_write_pulse, rhl_write_setup and rhl_write_block of ``signoff/eghv.toml`` hold each margin at 0 or more at tt and ss, each at -40, 25, 50 and 125 C.

The write of a 0 does not slow monotonically as the temperature rises. At ss and 3.0 V the setup of a falling D, searched to 1 ps in study runs of this bench, is 1.924 ns at -40 C, 2.018 ns at 25 C, 2.031 ns at 50 C, 2.029 ns at 75 C, 2.024 ns at 100 C and 2.013 ns at 125 C, so it peaks near 50 C, 0.9 % above the corner's figure. The setup of a rising D and both writes peak at 125 C. The slow Liberty therefore carries setup and pulse width 2 % above the searched figure (``slow_guard_share``).

``make range``, outside CI, runs the bench at every crossing of tt, ss and ff transistors, 3.0 and 3.3 V and -40, 25, 50, 75, 100 and 125 C, and writes ``reports/eg_rhllat_1_range.txt``. Every one of the 36 crossings holds. The least margins against the slow Liberty are 23 ps of setup, for a falling D at ss, 3.0 V and 50 C, and 85 ps of pulse width at ss, 3.0 V and 125 C. The widest write, 3.93 ns at ss, 3.0 V and 125 C, leaves 16.07 ns of the block's 20 ns low phase.

The operating point of the open latch holding a 0 is hard for ngspice. S1 and S5 are driven only through the PMOS writers, and F17 and F18 lie between two devices that are off. With the decks' ``.nodeset`` it did not converge at ss and 3.0 V at 0, 5 and 110 C, in a sweep of every 5 C from -40 to 125 C, and the bench cannot run there. The cell before TC1 and TC7 converged at every one of those temperatures with the same ``.nodeset``, but failed at others when the ``.nodeset`` of S1 and S5 was moved from 1.0 V to 0.7, 0.9 or 1.2 V.

Runs and time
-------------

.. list-table::
   :header-rows: 1

   * - Step, one corner
     - ngspice sessions
     - Transient runs, tt / ss
     - tt (s)
     - ss (s)
   * - leakage, 6 states
     - 12
     - 6, and 6 operating points
     - 4.6
     - 5.1
   * - D to Q, 25 points of each edge
     - 2
     - 50
     - 32
     - 32
   * - CLK to Q, 25 points of each edge
     - 2
     - 50
     - 70
     - 69
   * - setup and hold, 36 points, and pulse width, 6 points
     - 6
     - 458 / 468
     - 245
     - 306
   * - whole cell
     - 22
     - 570 / 580 analyses
     - 352
     - 412

The times are those of ``tclsh char/characterise.tcl eg_rhllat_1 tt`` and ``ss`` in one ``make -j6 all``, side by side with the other cells and the block's place and route on a machine of eight cores. The setup and hold searches took 99 and 105 runs a session, 11 to 12 a point, and the pulse widths 25 a session, and 35 for a rising D at ss. Item S3 of the step-2 review feared about 290 runs for 36 searches of 8 runs each at 3 s a run, 14 minutes a corner. A run of the constraint searches takes 0.4 s to 0.8 s on the extracted cell with a time step of at most 50 ps.
