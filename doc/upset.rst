Upset engine
============

``hardening/upset.tcl`` strikes a latch with charge and reports whether it keeps its value. signoff runs it as a command bench once for each corner, tt and ss side by side. It reads the cell's netlist from ``$SIGNOFF_NETLIST`` and the models, temperature and supply from ``$SIGNOFF_HEADER``, so the same code runs on the schematic now and on the netlist of ``signoff extract`` once the cell is drawn. The benches are defined in ``hardening/benches.tcl``. Each names the cell, the storage nodes with their levels while Q = 1 is stored, the nodes struck alone, the pairs struck in every stored value, the close pairs, the stored values, where the start state comes from and the run cap.

The strike
----------

Each strike is a double-exponential current with the rise and fall constants of the specification (50 ps and 200 ps), written by ``strike::source``. Its direction follows the diffusion it lands on, read from the netlist's devices: out of the node for NMOS diffusion, into it for PMOS diffusion, and both for a node that touches both. A node that touches no diffusion cannot be struck and counts as missing.

Every run starts from the hold state of the stored value, lands the strike 0.2 ns into the run, which is 5 ns after the closing clock edge (``strike_delay_ns``), and reads every storage node and Q 10 ns after the strike (``observe_ns``). The latch is upset when any of them is on the wrong side of half the supply. The time step is at most 20 ps (``step_max_ps``). A run that stops on a time step too small is run again at 10 ps and then at 5 ps, and the bench counts and prints these runs (``retried_runs``).

The start state of each stored value comes from one strike-free run, the settle run. It holds the other value, writes the value through D in one transparent phase of 10 ns, closes the clock, turns D back to the other value 2.5 ns later, and reads every node 4.8 ns after the closing edge. The other value is given only as a ``.nodeset`` of the first operating point, never as an ``.ic``. A zero that only PMOS diffusion holds settles near a PMOS threshold, and an ``.ic`` at 0 V would leave S1, S2, S5 or S6 there and make the write harder than it is. In the first trial it did, and the latch could not be written to 0. The settle run thus also checks that the latch can be written. Every strike run and the control start from its node voltages with an ``.ic``, with CLK high and D at the other value, so that the writers and the transmission gate see the wrong level on their far side. upset_rhl_s2 takes its start states from the file that ``make hold`` writes into build/ from the netlist of the intact cell that ``signoff extract`` writes, so that a fault in the copy under test cannot change the state that the strike starts from. Magic's netlist names the inner nets in lower case, and the engine matches node names without regard to case, as SPICE does.

Controls
--------

Before the strikes of a stored value, one control run starts from the same ``.ic`` with no strike. Every storage node and Q must hold its level at the strike time and at the observation time. Every case of the value starts from that ``.ic``, so one control serves them all. When the control fails, every case of that value counts as unwritten and none is struck, so a latch that never stored the value is never counted as upset or as holding.

Searches
--------

- A single node struck away from the level it holds steps up the ladder of the specification (10, 30, 100, 300 and 1000 fC) until the latch flips, and then bisects the interval below the first flip to 1 fC. The least flipping charge is the node's critical charge.
- A single node that the strike can only push towards the rail it holds is struck once, at 1000 fC.
- A pair runs the 3 x 3 grid of 100, 300 and 1000 fC on each node. The paper's pairs (S2,S3) and (S2,S4) run in both stored values, each node pushed away from its level where its diffusion allows. A close pair runs only in a stored value where both nodes can be pushed away, since a node pushed towards its rail is only reinforced. A close pair that is also a named pair runs once.

The ladder, the bisection and the grids of one stored value run in one ngspice session, which changes the charge between runs with ``alter`` on the source and never reloads the models. The ngspice side steers the ladder and the bisection by the storage nodes it reads, and the Tcl side reads every node again from the output, stops when the two disagree, and stops on any line that is missing, truncated or garbled.

Run count
---------

``upset::count`` works out the runs that the bench needs before any bisection: one settle run and one control for each stored value, five runs for each ladder, one for each top run and nine for each pair. It stops the bench with an error when this passes the cap (800 for upset_rhl, the locked rhl_runs row). A bisection is counted as it runs. It starts only where the runs made, its own worst case and the runs still reserved for later cases stay within the cap. Otherwise the bench reports the ladder interval for that node and adds the runs the bisection would have taken to its ``runs`` figure, so the rhl_runs row fails. A node that flips fails the rhl_flips row anyway.

Output
------

Each corner prints these lines for signoff:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - flips
     - cases that upset the latch anywhere in the range
   * - unwritten
     - cases whose control failed
   * - missing
     - listed nodes and pairs that the netlist lacks or that touch no diffusion
   * - cases
     - cases searched, one for each node, stored value and direction and one for each pair and stored value
   * - qmax_fc, tau_rise_ps, tau_fall_ps, step_ps, observe_ns
     - the settings of the runs
   * - runs
     - ngspice runs made, with any bisection that the cap stopped
   * - pruned_runs
     - runs that the pruning saved against a ladder for every case, a control for every case and every close pair in both values
   * - retried_runs
     - runs made again at a smaller time step
   * - qcrit_min_fc
     - the least critical charge of the cell
   * - node_max_v, node_min_v
     - the highest and lowest node voltage of all runs
   * - qcrit_NODE_qV_fc
     - the critical charge of each node in each stored value, 1001 where nothing flipped up to 1000 fC

Then come the misses, one line each with the node or pair, the stored value, the charge, the corner and the directions (``miss S3+S4 q0 300+100 fC tt out+in``), the unwritten values and the missing names.

Integration
-----------

A 1000 fC strike on F7 at Q = 0 stopped on a time step too small at the peak of the strike, at ss with the trapezoidal rule and at tt with Gear's. The decks therefore use Gear's rule, which does not ring after the sharp edge of a strike, with ``cshunt=1e-18``, an attofarad on every node that lets both corners run through and is far below the femtofarads of any node. The retries at a smaller step stand behind that.

Results on the schematic
------------------------

These figures come from ``signoff run signoff/eghv.toml`` on the commit that brought the engine, with the cell listed without a layout, so upset_rhl ran on ``cdl/eg_rhllat_1.cdl`` with the planned diffusion areas of ``netlist::simulation``. The close pairs are the 52 of the floorplan sketch (``doc/rhl_transcription.rst``, Floorplan).

upset_rhl strikes S1 to S8, Q, the sixteen floating nodes and the inner clock and data nets CLKN, DN and DBUF, because a lifted CLKN would open TN20, TW4 and TW8 while D is opposite. No single node flips the latch anywhere in the range, at either corner or in either stored value. The critical charge of every node is thus above 1000 fC, and every qcrit line reads 1001. A search "ladder" is a strike away from the node's level, which stepped up to 1000 fC. A search "1000 fC" is a strike towards the level, struck once at the top. The level of a floating node is the side of half the supply on which it starts.

.. list-table::
   :header-rows: 1

   * - node
     - diffusion
     - search at Q = 1
     - tt (fC)
     - ss (fC)
     - search at Q = 0
     - tt (fC)
     - ss (fC)
   * - S1
     - PMOS
     - in 1000 fC
     - above 1000
     - above 1000
     - in ladder
     - above 1000
     - above 1000
   * - S2
     - PMOS
     - in ladder
     - above 1000
     - above 1000
     - in 1000 fC
     - above 1000
     - above 1000
   * - S3
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
   * - S4
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - S5
     - PMOS
     - in 1000 fC
     - above 1000
     - above 1000
     - in ladder
     - above 1000
     - above 1000
   * - S6
     - PMOS
     - in ladder
     - above 1000
     - above 1000
     - in 1000 fC
     - above 1000
     - above 1000
   * - S7
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
   * - S8
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - Q
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - F1
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - F2
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F3
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F4
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F5
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - F6
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F7
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - F8
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F9
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F10
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F11
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - F12
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F13
     - PMOS
     - in 1000 fC
     - above 1000
     - above 1000
     - in 1000 fC
     - above 1000
     - above 1000
   * - F14
     - PMOS
     - in 1000 fC
     - above 1000
     - above 1000
     - in ladder
     - above 1000
     - above 1000
   * - F15
     - NMOS
     - out ladder
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - F16
     - NMOS
     - out 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC
     - above 1000
     - above 1000
   * - CLKN
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - DN
     - NMOS and PMOS
     - out ladder, in 1000 fC
     - above 1000
     - above 1000
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
   * - DBUF
     - NMOS and PMOS
     - out 1000 fC, in ladder
     - above 1000
     - above 1000
     - out ladder, in 1000 fC
     - above 1000
     - above 1000

The flips all come from pairs, and each needs 1000 fC on its first node.

.. list-table::
   :header-rows: 1

   * - pair
     - stored value
     - directions
     - flipping charges (fC)
     - corner
   * - S2 and F5
     - Q = 1
     - in, in
     - 1000 + 1000
     - tt and ss
   * - S2 and F5
     - Q = 1
     - in, in
     - 1000 + 300
     - ss
   * - S6 and F11
     - Q = 1
     - in, in
     - 1000 + 1000
     - tt and ss
   * - S6 and F11
     - Q = 1
     - in, in
     - 1000 + 300
     - ss
   * - S1 and F1
     - Q = 0
     - in, in
     - 1000 + 1000
     - ss
   * - S5 and F7
     - Q = 0
     - in, in
     - 1000 + 1000
     - ss
   * - S2 and S4 (a pair of the paper)
     - Q = 1
     - in, out
     - 1000 + 100
     - ss

That is 2 flipping cases at tt and 5 at ss, so the rows rhl_flips and rhl_flips/schematic fail and stand on the pending list. Every other row of upset_rhl holds on the schematic: no case is unwritten and no listed node or pair is missing. The bench searched 118 cases, the strikes reached 20.9 V and -19.2 V, and one run at ss was run again at 10 ps.

In each flip the PMOS-only pair of one module changes over while the rest of the latch holds. After S2 and F5 are struck at Q = 1, S2 stands at 3.20 V and S1 at 0.90 V at tt 10 ns later, while S3, S4, Q and the other module keep their values. The pair then holds itself, because S1 low turns on TP2 and S2 high turns off TP1. In a study run the state of (S2,S4) at ss was unchanged 20 ns after the strike, and the trapezoidal rule gave the same flip as Gear's. S2 and F5 are the drain and the source of TP6 (S1 and F1 of TP5, S5 and F7 of TP11, S6 and F11 of TP12), 0.45 um apart across one channel, so no floorplan can part them. The strikes of 1000 fC on both drive S2 to 14.5 V and F5 to 16.6 V at tt, far past any junction of the real device, because the kit's thick-oxide junctions carry a series resistance of 5000 ohm times L over W (see the transcription note, Recovery). We read the flips as the coupling of that excursion into S1 through TP1. A study run, made with a script that is not part of the repository, gave every node of the bench two diagnostic diodes (``is=1e-14``, ``n=1``, ``rs=10``), one to VDD and one to VSS, which are not part of the cell. With them the five flipping pairs held at every point of the grid, in both stored values, at tt and ss (94 runs a corner), and no node went above 4.02 V or below -0.72 V. The flips therefore need the excursion that the kit's junction resistance allows. Whether a drawn junction limits the excursion as the diodes did is a question about the model, not one the schematic can answer, so the flips stand as misses until the extracted netlist is struck.

The first floorplan sketch put S3 within 1.56 um of S4, S7 of S8, and S2 and S6 within 1.41 um of S4 and S8. Struck together, (S3,S4) flipped the latch from 300 + 100 fC at tt and from 100 + 300 fC at ss, (S7,S8) likewise, and (S6,S8) at 1000 + 100 fC at ss. These four pairs are now guarded pairs of ``spec/eghv.tcl``, and the sketch places a ptap column of each module between them, which parts every diffusion of each pair by at least 2.0 um, so they are no longer close pairs. (S2,S4) is still struck as a pair of the paper.

Results on the drawn cell
-------------------------

signoff runs both benches on the netlist of ``signoff extract``, with the devices' drawn diffusion areas and 83.5 fF of wiring capacitance. The drawn-cell figures below come from ``signoff run signoff/eghv.toml`` on the cell with TC1 and TC7, in the change that added them. The schematic column is that of the commit that brought the engine, before TC1 and TC7.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic, tt / ss
     - drawn cell, tt / ss
   * - single nodes that flip up to 1000 fC
     - none / none
     - none / none
   * - flipping cases
     - 2 / 5
     - 0 / 0
   * - cases, runs
     - 118, 546 / 118, 547
     - 119, 523 / 119, 523
   * - unwritten, missing
     - 0, 0 / 0, 0
     - 0, 0 / 0, 0
   * - highest and lowest node voltage (V)
     - 20.9, -19.2 (ss)
     - 19.4, -19.0 / 20.8, -19.2
   * - upset_rhl time
     - 433 s / 457 s
     - 251 s / 249 s

Every qcrit line reads 1001, so no node's critical charge lies within the range, and no case flips at either corner. rhl_flips and every other row of upset_rhl and upset_rhl_s2 pass. The drawn cell before TC1 and TC7 flipped in (S6,F11) at ss with Q = 1 and 1000 fC in each, the drain and source of TP12, and in the close pair (S7,F11) at Q = 0 at both corners. Both now hold at every point of the grid. F17 and F18 are struck in both stored values, once each at 1000 fC, since their PMOS diffusion can only push them towards the supply they hold.

The weak zeros of the drawn cell in its start state, 4.8 ns after the closing edge, are lower on the side of the module whose weak zero sits beside CLKN, which falls with the closing edge and pulls it down:

.. list-table::
   :header-rows: 1

   * - corner
     - S2 at Q = 1
     - S6 at Q = 1
     - S1 at Q = 0
     - S5 at Q = 0
   * - tt
     - 0.696 V
     - 0.455 V
     - 1.444 V
     - 1.311 V
   * - ss
     - 0.628 V
     - 0.400 V
     - 1.433 V
     - 1.255 V

Two earlier wirings of the cell passed every drawn check and failed here. In the first, S2 and S6 ran beside S4, S5, S8 and DBUF, and the latch could not be written to 0 at tt or ss, so every case of Q = 0 counted as unwritten. In the second, S2 and S6 ran beside S7, and single strikes flipped the latch: S7 from 970 fC at tt, S7 from 627 fC and S3 from 829 fC at ss, all at Q = 0. The same netlist without its coupling capacitances held at 1000 fC. ``doc/rhl_layout.rst`` (Wiring) gives the rules that the wiring now follows.

Close pairs from the pairs QA
-----------------------------

upset_rhl takes its close pairs from the table that ``make pairs`` writes from the drawn cell (``doc/pairs_qa.rst``), every pair of signal nodes whose diffusions lie closer than 2.0 um, in place of the floorplan sketch. The table has 61 such pairs against the sketch's 58, the same 61 that the strips of the layout build give.

.. list-table::
   :header-rows: 1

   * - change against the sketch
     - pairs
     - pair cases struck
   * - new close pairs
     - (S1,DN), (S3,F5), (S7,F11), (F2,F3), (F4,F6), (F8,F9), (F10,F12)
     - (S1,DN) at Q = 0, (S3,F5) and (S7,F11) at Q = 1 and Q = 0
   * - no longer close
     - (S1,F5), (S2,F17), (S5,F11), (S6,F18)
     - none would be struck, since F17, F18 and S1 or S5 at Q = 1 can only be pushed towards the rail they hold

The other pairs are not struck in a value where one of their nodes can only be pushed towards the rail it holds. The bench thus strikes 35 pair cases, the two pairs of the paper in both values and 31 close pairs, and counts 523 runs at each corner, within the cap of 800 (``upset-rhl-count-tt`` and ``-ss`` count it again from the lists).

Every single node holds to 1000 fC, and all 35 pair cases hold at every point of the 3 x 3 grid at tt and ss.

(S7,F11) and its image in cell-1, (S3,F5), flip the latch at Q = 0 at tt and ss when both nodes are pulled down through their NMOS diffusions, after a write in the 20 ns low phase of the block's clock as after a long hold. The gate holds them only because it strikes F5 and F11 in the direction their start level gives. Note how the bench strikes them. The engine pushes each node of a pair away from its level through whichever diffusion can, so at Q = 0 it pulls S7 (at 1) down through its NMOS diffusion, and F11 in the direction its start level gives. The diffusions that lie 1.657 um apart are PMOS on both nodes, the S7 drain of TP9 and the F11 source of TP12 on the two sides of the VDD rail, while the NMOS diffusions of S7 and F11 are 6.066 um apart (measured on the strips of the layout build). From a long hold of Q = 0, where F5 and F11 sit near the supply, the engine's rule pulls both nodes of each pair down, and both pairs then flip the latch at tt at 100 + 1000, 300 + 1000 and 1000 + 1000 fC (F5 or F11 first). These figures come from study runs made with a script that is not part of the repository: upset_rhl on the drawn cell, with a settle run that holds Q = 0 with D at 0 through its transparent phase in place of writing it, struck 5 ns after the closing edge as the gate strikes. The case stands on the pending list (``library:case:rhl_long_hold``) for the bench that strikes from a real write at the worst time of the hold phase.

Runs and time
-------------

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - cases
     - runs
     - time
   * - upset_rhl
     - tt
     - 119
     - 523
     - 251 s
   * - upset_rhl
     - ss
     - 119
     - 523
     - 249 s
   * - upset_rhl_s2
     - tt
     - 2
     - 8
     - 4 s
   * - upset_rhl_s2
     - ss
     - 2
     - 8
     - 5 s

These times come from the ``signoff run`` of the change that added TC1 and TC7, on a machine of eight cores with both corners side by side, where the spec check took 251 s in all with write_rhl running beside it. The count before the strikes is 523 at each corner against the cap of 800: 4 settle runs and controls, 30 ladders of 5 runs, 54 top runs and 35 pairs of 9 runs (the two pairs of the paper in both values and 31 close pairs in the values where both nodes are pushed away). No single node flipped, so no bisection ran. ``upset-rhl-count-tt`` and ``-ss`` in ``tests/upset.test`` count the bench again from the lists, apart from the engine's plan, and get 523.

The pruning saves 1134 runs against a bench that runs the whole ladder for every single case, gives every case its own control and strikes every close pair in both values: 54 top runs save 4 runs each, 117 controls are saved, and 89 close pairs in one stored value each are left out, which saves 801 runs.

One strike of eg_rhllat_1 took 1.07 s to 1.35 s as an ngspice process of its own (three runs of the same deck with signoff's header on one free core), and 0.57 s a strike within a session (the session of upset_rhl at tt with Q = 1 on the first floorplan sketch, 262 strikes in 148 s, run again alone on one free core). The session therefore halves the time, because the models are loaded once for all the strikes of a stored value.

The fault tp6_open
------------------

``tests/faults/tp6_open.patch`` moves the source of TP6 from F5 to a net of its own, F5_OPEN, in the schematic and in the layout, where the island of TP2 and TP6 keeps its place and only its outer strip changes net, so that the two still match and S2 has no pull-down. signoff applies it to a copy, remakes the layouts there (``make cells``), extracts the copy and runs upset_rhl_s2, which starts from the intact cell's hold voltages in build/. The control holds, because S2 keeps its weak zero for the 10 ns of the run with nothing to move it. S2 struck at Q = 1 then flips the latch from 12 fC at tt and 11 fC at ss on the drawn cell (4 fC and 2 fC on the schematic before TC1 and TC7), where the intact cell holds past 1000 fC. signoff's faults check passes on it, because rhl_s2_flips passes on the intact cell and fails on the copy.

Dense grid and plots
--------------------

``make upset`` maps how much charge the latch takes in pairs in the form of Fig. 11 of "Design of Robust Latch for Multiple-Node Upset (MNU) Mitigation in Nanoscale CMOS Technology" (Section III.C, Robust Comparison). The primary charge is on the x axis, and the least secondary charge that flips the latch at that primary charge is on the y axis. It is not part of ``all``, ``check`` or CI. For each corner, tt and ss side by side, ``hardening/dense.tcl`` runs the plan of upset_rhl on ``build/extracted/eg_rhllat_1.spice``. The start states come from the same settle runs as the gate, one control serves each stored value, and a failed control leaves the cases of its value unwritten and the command fails. The close pairs are those of the pairs table ``build/hardening/eg_rhllat_1.pairs``, so the target depends on it and on the extracted netlist.

- Every pair case runs the 10 x 10 grid of ``dense_grid_fc`` (10, 17, 28, 46, 77, 129, 215, 359, 599 and 1000 fC, log-spaced) on its primary and secondary node. At each primary charge where a grid point flips, the secondary charge is then bisected to 1 fC between the last grid point below it that holds and the first that flips. The first node of a pair is the primary node.
- Every single case runs the gate's ladder and bisection, so each node gets its critical charge in each stored value.

The ngspice session prints the least flipping secondary charge it steered to, and the reader stops when that charge differs from the one its run lines give, or when a run line is missing, truncated or garbled.

Run count
~~~~~~~~~

The count comes after the two settle runs, because the levels they leave on the floating nodes decide which searches and close pairs the plan keeps, and before any control or strike. It takes the worst bisection at every primary charge, which is the step from 599 to 1000 fC (9 runs), and the worst ladder bisection (10 runs). ``dense.tcl`` stops with an error when the count passes the cap given with ``-cap`` (``UPSET_CAP``, 8000 by default). The count below is worked out for upset_rhl from the pairs table that ``make pairs`` writes from the drawn cell, whose 55 close pairs give 35 close pair cases. It is the same at tt and ss.

.. list-table::
   :header-rows: 1

   * - part
     - cases
     - runs at worst
   * - settle runs and controls
     - 2 stored values
     - 4
   * - grid
     - 39 pair cases (the two pairs of the paper in both values and 35 close pairs) of 100 runs
     - 3900
   * - bisections of the secondary charge
     - 39 pair cases, 10 primary charges of 9 runs
     - 3510
   * - ladders and their bisections
     - 30 of 15 runs
     - 450
   * - top runs
     - 50
     - 50
   * - total
     -
     - 7914

When no single node flips, a corner needs 4104 runs and the bisections at the primary charges where a pair flips.

Workers and files
~~~~~~~~~~~~~~~~~

The cases of each corner and stored value are split into ``UPSET_WORKERS`` sessions (3 by default) of about equal worst count, and each corner runs at most that many ngspice processes at once, each with ``num_threads=1``. ``make upset`` thus keeps six cores busy. Each session has a run folder of its own under ``build/upset/run_CORNER/`` (``q1_w1`` and so on). ``dense.tcl`` prints its count, each session as it ends and the runs made with the time taken. ``-only``, ``-values`` and ``-grid`` restrict a run to some nodes or pairs, to one stored value or to a coarser grid.

The data file ``build/upset/dense_CORNER.txt`` names the command that wrote it on its first line, and then the cell, corner, netlist, stored values, grid, ladder and bisection step. Its other lines are:

.. list-table::
   :header-rows: 1

   * - line
     - fields
   * - case
     - case number, stored value, search (ladder, top or grid), and each struck node with its direction
   * - run
     - case, stored value, primary charge, secondary charge (0 for a single node) and the storage nodes that flipped, or ``-``
   * - least
     - case, stored value, primary charge and the least flipping secondary charge, or ``none`` where the pair holds to the top of the grid
   * - qcrit
     - node, stored value and critical charge, or ``>1000`` where the node holds to the top of the ladder
   * - unwritten
     - stored value and the storage nodes that did not hold it in the control
   * - missing
     - a listed node or pair that the netlist lacks
   * - runs
     - the count, the runs made and the runs made again at a smaller step

``hardening/svg.tcl`` writes the plots beside the data file in plain Tcl. ``fig11_CORNER_qV.svg`` has log axes from 10 to 1000 fC and one curve for each pair that flips somewhere in stored value V. A pair that holds over the whole grid is named in a note as holding to the top of the range and is not drawn. A gap in a curve is a primary charge at which the pair holds, and a point on the lower axis flips with less than 10 fC on the secondary node. ``qcrit_CORNER.svg`` has a bar for each node and stored value on a log axis from 1 to 1000 fC, and a node that holds to 1000 fC has a bar to the top with a mark for above 1000 fC. Each plot names the command and the data file that made it. ``tests/dense.test`` runs the study on the ideal pair latch of ``tests/cases/dense_pair.cdl``, whose least flipping charge on B is 165 - 2 Q_A fC at tt by construction, and maps a marker of the plot back to the run line that made it (about 3 s).

Results and time
~~~~~~~~~~~~~~~~

These figures come from one ``make upset`` on the drawn cell of the commit that brought the pairs QA, before TC1 and TC7, and the study has not been run again on the cell with them. It ran pinned to six free cores (``taskset -c 2-7``), with three sessions at a time for each corner. It made 4150 runs at tt in 836 s and 4168 at ss in 865 s, within the count of 7914, and took 865 s in all. No run was made again at a smaller step.

- Every node struck alone holds to 1000 fC in both stored values at both corners, so every bar of ``qcrit_tt.svg`` and ``qcrit_ss.svg`` reaches the top of the axis.
- Of the 39 pair cases at each corner, 37 hold at every point of the 10 x 10 grid and are named in the note of their plot.
- (F11,S7), both struck out at Q = 0, flips at both corners once F11 takes some tens of fC, and the least charge on S7 then falls slowly as the charge on F11 grows (table below). Below 77 fC on F11 at tt and 46 fC at ss it holds with 1000 fC on S7.
- (F11,S6), both struck in at Q = 1, flips only at ss and only with 1000 fC on F11, from 864 fC on S6, as in the gate.

.. list-table::
   :header-rows: 1

   * - charge on F11 (fC)
     - 46
     - 77
     - 129
     - 215
     - 359
     - 599
     - 1000
   * - least flipping charge on S7, tt (fC)
     - holds
     - 402
     - 382
     - 377
     - 375
     - 371
     - 319
   * - least flipping charge on S7, ss (fC)
     - 608
     - 381
     - 359
     - 348
     - 344
     - 341
     - 286

The (F11,S7) curve thus bounds the latch's tolerance of a shared strike on this pair at about 300 to 400 fC on S7, where every other pair but (F11,S6) at ss takes 1000 fC on each node. The polarity of these strikes is discussed under Close pairs from the pairs QA above: the close diffusions of this pair are PMOS, while the grid strikes both nodes out through their NMOS diffusions. One run at each corner left a storage node within 1 mV of half the supply at the observation time (S8 at tt, at 359 + 1000 fC, and S5 at ss, at 129 + 359 fC). The study keeps such a run as undecided. At ss it is the least charge at 129 fC, which the data file and the plot mark as resting on an undecided run. A first ``make upset`` stopped on that run, which is why the reader now keeps it.

The gate's 3 x 3 results fit these curves. Its flips of (F11,S7) at 100 + 1000 and 300 + 1000 fC, and at ss also at 1000 + 300 fC, lie above them, and its holds at 100 + 300, 300 + 300 and, at tt, 1000 + 300 fC lie below them.
