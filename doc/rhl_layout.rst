Layout of eg_rhllat_1
=====================

eg_rhllat_1 is drawn by ``layout/eg_rhllat_1.tcl`` on the row template at double height: 68 sites, 32.64 x 7.56 um. Row 0 (y = 0 to 3.78 um) is upright and row 1 is flipped, so VSS runs on both outer edges and VDD along the middle, as site eghv_dbl requires. The script lists the transistor islands of each device band, and the template, ``layout/devices.tcl`` and ``layout/router.tcl`` turn them into diffusion, gates, contacts and wires. Every shape comes from the project's own scripts and the kit's Magic technology. The cell ties its own wells and needs no eg_tap beside it.

Template for double height
--------------------------

``template::begin`` takes the ptap columns of a self-tied cell as well as its rows. Each column is as wide as the ptap of eg_tap is tall (0.34 um) and runs from 0.19 um above the lower VSS edge to 0.19 um below the upper one, across both NMOS bands and the NWell band. Metal1 straps tie it to both VSS rails and stop M1.e short of the VDD rail, and contacts run along the straps at the Cnt.b pitch. The NWell band is cut NW.f1 (0.62 um) short of every column, so the cell has one NWell island more than it has columns. ``template::ntap`` draws an ntap on the VDD rail, with its contacts under the rail, and ``template::end`` refuses a double-height cell without a column and any NWell island without an ntap inside it by NW.e1. The wells, implants and thick oxide of the upper row are those of the lower row mirrored about VDD, as for any flipped row.

Floorplan as drawn
------------------

Positions are given by Metal2 track, at x = 0.24 + 0.48 k um. The ptap columns start at x = 7.99, 16.15 and 24.31 um. The central one divides the modules, and each module has one of its own between the drains of its storage nodes, as in the floorplan sketch of ``doc/rhl_transcription.rst``.

.. list-table::
   :header-rows: 1

   * - band
     - tracks 1 to 13
     - tracks 18 to 30
     - tracks 37 to 49
     - tracks 54 to 66
   * - row 1, NMOS
     - I3N (VSS I3N DBUF I3N VSS), TW4 and TN6 (DBUF TW4 S4 TN6 F4)
     - TN2, TN4, TN8 (F4 TN2 VSS TN4 F6 TN8 F5)
     - TN15, TN11, TN9, TN13 (F7 ... S7)
     - C-element NMOS (VSS TN19 F16 TN18 F15 TN17 Q)
   * - row 1, PMOS
     - I3P, TP17, TP4 (VDD I3P DBUF I3P VDD I3P DBUF TP17 S4 TP4 VDD TP4 S4)
     - TP2, TP6 (VDD TP2 S2 TP6 F5)
     - TP11, TP7, TC7, TP9 (F7 TP11 S5 TP7 F18 TC7 VDD TP9 S7 TP9 VDD)
     - TP18 (S5 TP18 DBUF), C-element PMOS (VDD TP13 F13 TP14 F14 TP15 Q)
   * - row 0, PMOS
     - I1P, I2P (CLKN I1P VDD I2P DN), TP16 (DBUF TP16 S1)
     - TP3, TC1, TP1, TP5 (VDD TP3 S3 TP3 VDD TC1 F17 TP1 S1 TP5 F1)
     - TP12, TP8 (F11 TP12 S6 TP8 VDD)
     - TP10, TP19, TP20 (S8 TP10 VDD TP10 S8 TP19 DBUF TP20 Q)
   * - row 0, NMOS
     - I1N, I2N (CLKN I1N VSS I2N DN)
     - TN5, TN1, TN3, TN7 (S3 TN5 F3 TN1 VSS TN3 F2 TN7 F1)
     - TN16, TN12, TN10 (F11 TN16 F12 TN12 VSS TN10 F10)
     - TN14, TW8, TN20 (F10 TN14 S8 TW8 DBUF TN20 Q)

Cell-1 lies on tracks 1 to 30, left of the central column, and cell-2 on tracks 37 to 66 as cell-1 turned by half a turn: the image of a device on track c of one row lies on track 67 - c of the other row. I1 and I2 sit at the left end of row 0 and I3 at the left end of row 1, where its DBUF strips feed the writers TP17 and TW4. The transmission gate shares DBUF with TP19 and TW8 at the right end of row 0, and the C-element fills the right end of row 1.

Each guarded pair's drains sit as follows:

- S4 drains through TN6 and TW4 (track 10, row 1 NMOS), TP17 and TP4 (tracks 9 and 13, row 1 PMOS). F4 drains through TN2 alone, on track 18 across the module's ptap column, and the metal over the column joins it to TN6's source on track 12.
- S8 drains through TN14 and TW8 (track 60, row 0 NMOS), TP10 and TP19 (tracks 54 and 58, row 0 PMOS). F10 drains through TN10 on track 49, across cell-2's column.
- S1 drains through TP16 (track 9) and TP1 and TP5 (track 28) in row 0, S5 through TP18 (track 54) and TP7 and TP11 (track 39) in row 1, on the two sides of the central column.
- S2 (track 22, row 1) and S6 (track 45, row 0), S3 (tracks 20 and 22, row 0) and S7 (tracks 45 and 47, row 1) lie in different modules and rows.

Devices
-------

Every strip and gate of an island lies on a Metal2 track. A gate of 0.45 um and a strip of 0.51 um between two gates make 0.96 um, two tracks, and an end strip reaches 0.15 um past its contact, so the island edges keep at least Act.b from each other on the next track but one. The contact rows lie on free Metal1 tracks: the diffusion contacts at 0.63 um (NMOS) and 2.73 um (PMOS), the gate contacts at 1.05 um (NMOS, above the diffusion) and 1.89 um (PMOS, below it), mirrored in row 1. NMOS diffusion stops Cnt.e below its gate contacts, at 0.83 um, and PMOS diffusion is centred on its contact row within the PMOS band. TP3, TP4, TP9 and TP10 are two fingers of 0.565 and 0.56 um, because 0.5625 um is off the kit's 5 nm grid. A strip between fingers of two widths steps back Gat.d from the narrower gate. An NMOS and a PMOS gate of one net on one track share a poly line and one gate contact, as in I1 and I2. A stack node between two devices of one island that nothing else joins carries no contact, and its label sits on the diffusion.

Every terminal pad is 0.44 um long and one via landing tall, so the Metal1 rows between the pads (1.47, 2.31 and 3.15 um in row 0, mirrored in row 1) stay free for wires. The supply strips are strapped straight to their rails.

Wiring
------

``layout/router.tcl`` wires the cell on a grid of the Metal2 tracks and the Metal1 track pitch: Metal2 runs along the tracks, Metal3 along the rows, and Metal1 along the three open rows of each device row wherever no strap crosses. Two nets never hold neighbouring nodes of one Metal2 track or Metal3 row, so that line ends and via landings keep Mn.b. Every wire is grown to Mn.d or M1.d. The router negotiates congestion: it routes every net, raises the price of every node where two nets meet, and routes the nets that met again, until none meet. Metal3 stays off the end tracks and Metal2 off the end rows, so the cell abuts itself in every flip.

The first wiring failed in simulation after extraction, although it passed every drawn check:

- S2 and S6, the weak zeros of Q = 1, ran on Metal3 beside S4, S5, S8 and DBUF with 2 to 3 fF from each. A weak zero is held through a PMOS alone, so when a 0 was written the falling neighbours pushed S2 and S6 from 0.90 V down to 0.44 V. S6 at 0.44 V turns TP7 fully on, TP7 holds S5 against its writer, and the write failed at tt and ss.
- A second wiring kept the weak zeros off the switching nets but put S2 and S6 beside S7. A strike on S7 at Q = 0 then pulled S2 and S6 down through that coupling, and the latch flipped from 627 fC on S7 at ss and 970 fC at tt. Without the coupling capacitances the same netlist held at 1000 fC.

The wiring now follows three rules on Metal3, as soft costs of the router, and each long net prefers a Metal3 row of its own in an order that meets them:

- Storage nodes at the same value (S1, S4, S5 and S8, or S2, S3, S6 and S7) never run side by side, because a strike that pushes one of them towards the other value would push its neighbour the same way. Nodes at opposite values may, since the neighbour is pushed towards the rail it holds.
- S2 and S6 never run beside a net that falls while a 0 is written (S1, S4, S5, S8, CLK, DBUF, D or Q), and S1 and S5 never beside one that falls while a 1 is written (S2, S3, S6, S7, CLK, DN or D).
- The rows in order, from the lowest: S8, S7, S4, S3, CLK, an empty row, S2, CLKN, S6, an empty row, S1, DBUF, S5 and an empty row.

D and CLK enter on the shared gate contacts of I2 and I1 (x = 2.16 and 1.20 um, y = 1.05 um) and Q on the transmission gate's NMOS strip (x = 30.96 um, y = 0.63 um), all on the Metal1 and Metal2 tracks of the spec. The Metal2 track above each pin and the Metal3 node over it are kept for the pin's own net, so that the block's router can reach it. Every node of the CDL carries its name as a label in the top cell.

Figures
-------

The area, the wiring capacitance and the check times come from ``signoff run signoff/eghv.toml`` on the drawn cell (lvs gives ``eg_rhllat_1.area_um2``, pex ``eg_rhllat_1.wiring_fF``). The DRC time is that of the kit's three KLayout decks, run as signoff runs them, on the cell's GDS alone with one thread, and the extraction time that of ``signoff extract signoff/eghv.toml eg_rhllat_1``.

.. list-table::
   :header-rows: 1

   * - figure
     - eg_rhllat_1
     - against
   * - area
     - 246.76 um2 (32.64 x 7.56 um)
     - 8.0 times sg13g2_dlhq_1 (30.84 um2, 1.2 V, thin oxide); 9.7 times the paper's RHL (25.35 um2 at 65 nm)
   * - devices
     - 50 (57 fingers)
     - 46 in the paper
   * - wiring capacitance of the extracted netlist
     - 83.5 fF
     - 1.0 fF for eg_inv_1, 1.6 fF for eg_nand2_1
   * - DRC, three decks
     - 12.8 s (2.7 s front end, 5.5 s back end, 4.7 s maximal)
     -
   * - extraction
     - 1.6 s
     -
   * - Magic build (``make build/mag/eg_rhllat_1.mag``), wiring included
     - 21 s, with 33 passes of the router
     -

The area follows from the thick-oxide rules more than from the circuit. Every device is 0.45 um long, a device and its strip take two tracks (0.96 um), every PMOS island keeps 1.24 um from a ptap column (NW.c1 and NW.f1), and the device bands of a row lie 1.24 um apart.

The drawn spacing of each guarded pair comes from ``tclsh hardening/floorplan.tcl drawn`` on the strips that the build records, which ``hardening/strips_check.py`` holds to the cell's GDS. ``hardening/pairs_qa.tcl``, which reads the layout itself in Magic, gives the same figures (``doc/pairs_qa.rst``). Every pair has a ptap column between its drains.

.. list-table::
   :header-rows: 1

   * - pair
     - least distance between drains, drawn (um)
     - in the sketch (um)
   * - S1, S5
     - 5.047
     - 4.732
   * - S2, S6
     - 10.658
     - 8.523
   * - S3, S7
     - 10.642
     - 10.319
   * - S4, S8
     - 19.441
     - 18.561
   * - S4, F4
     - 2.652
     - 2.377
   * - S8, F10
     - 2.649
     - 2.377
   * - S2, S4
     - 3.915
     - 4.555
   * - S3, S4
     - 4.207
     - 3.931
   * - S6, S8
     - 3.915
     - 4.555
   * - S7, S8
     - 4.207
     - 3.931

(S4,F4) is measured from the S4 strip of TP4 on track 13 of row 1 to the drain of TN2 on track 18, 2.10 um apart in x and 1.62 um in y. ``floorplan-drawn-hand-s4-f4`` in ``tests/floorplan.test`` works this figure out by hand from the track numbers. The drawn cell has 61 pairs of signal nodes closer than 2.0 um against the sketch's 58. Among the new ones are (S1,DN) at 1.515 um, the S1 strip of TP16 and the DN strip of I2 in the PMOS band of row 0, and (S3,F5) and (S7,F11) at 1.657 um, between the PMOS bands of the two rows across the VDD rail. upset_rhl strikes the close pairs that the pairs QA measures on the layout in Magic, which are the same 61.
