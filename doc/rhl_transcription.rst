Transcription of the RHL latch
==============================

eg_rhllat_1 is the radiation-hardened latch (RHL) of "Design of Robust Latch for Multiple-Node Upset (MNU) Mitigation in Nanoscale CMOS Technology", redrawn for sg13_hv_nmos and sg13_hv_pmos at 3.3 V. It is transparent while CLK = 0. The paper's Fig. 2 survives only as its caption, so ``cdl/eg_rhllat_1.cdl`` is rebuilt from the text of Sections II.A and II.B, from Table 1 and from the caption's sizes. This note says which sentence fixes each connection, lists every detail that the text leaves open with the choice we made, and gives the two changes that let the latch be written. The figures come from ``tests/rhl.test`` (hold, write, recovery and sensitive nodes at tt and ss), run on the CDL with the kit's cornerMOShv models, except where a row names the study runs of the write candidates.

The circuit
-----------

The latch has five parts:

- I1 makes CLKN from CLK. I2 and I3 buffer D into the net DBUF.
- Two modules hold the value. Cell-1 holds S1 to S4 with TP1 to TP6 and TN1 to TN8. Cell-2 holds S5 to S8 with TP7 to TP12 and TN9 to TN16. It is cell-1 with every storage node number raised by 4, every PMOS number by 6, every NMOS number by 8 and every floating node number by 6.
- The clocked C-element TP13 to TP15 and TN17 to TN19 drives Q from S3 and S7 while CLK = 1.
- The transmission gate TP20 and TN20 passes DBUF to Q while CLK = 0.
- The writers TP16 to TP19 pass DBUF to S1, S4, S5 and S8 while CLK = 0. TW4 and TW8 are NMOS beside TP17 and TP19, so that S4 and S8 have full transmission-gate writers.
- TC1 and TC7 are PMOS between VDD and the holders TP1 and TP7, gated by CLKN, so that S1 and S5 are held only while CLK = 1. With TW4 and TW8 they are the only devices that the paper does not have (see Write).

With Q = 1 stored, S1, S4, S5 and S8 are at 1 and S2, S3, S6 and S7 at 0. The roles of the cell-1 nodes are:

.. list-table::
   :header-rows: 1

   * - node
     - Q = 1
     - Q = 0
     - diffusion
     - pull-up
     - pull-down
   * - S1
     - 1
     - weak 0
     - PMOS only
     - TP1 (gate S2), F17, TC1 (gate CLKN)
     - TP5 (gate S4), F1, TN7 (gate S2), F2, TN3 (gate S3)
   * - S2
     - weak 0
     - 1
     - PMOS only
     - TP2 (gate S1)
     - TP6 (gate S3), F5, TN8 (gate S1), F6, TN4 (gate S4)
   * - S3
     - 0
     - 1
     - both
     - TP3 (gate S5), W/L = 2.5
     - TN5 (gate S4), F3, TN1 (gate S8)
   * - S4
     - 1
     - 0
     - both
     - TP4 (gate S6), W/L = 2.5
     - TN6 (gate S3), F4, TN2 (gate S7)

S1 and S2 touch only PMOS diffusion, so each is pulled low through a PMOS into an NMOS stack and settles at a weak zero near the PMOS threshold (see Hold). The two modules are cross-coupled through the gates of TP3, TP4, TN1 and TN2 (and TP9, TP10, TN9 and TN10). The C-element runs from VDD through TP13 (gate S3), F13, TP14 (gate S7), F14 and TP15 (gate CLKN) to Q, and from Q through TN17 (gate CLK), F15, TN18 (gate S3), F16 and TN19 (gate S7) to VSS.

Sizes
-----

Every gate is 0.45 um long, and W/L = 1 is W = 0.45 um.

.. list-table::
   :header-rows: 1

   * - devices
     - W (um)
     - fingers
     - source
   * - TP3, TP4, TP9, TP10
     - 1.125
     - 2 of 0.5625
     - caption, W/L = 2.5. One PMOS finger is at most 0.90 um.
   * - TP13, TP14, TP15, TP20, PMOS of I1 and I2
     - 0.90
     - 1
     - caption, P/N = 2/1
   * - TN17, TN18, TN19, TN20, NMOS of I1 and I2
     - 0.45
     - 1
     - caption, P/N = 2/1
   * - PMOS of I3
     - 2.70
     - 3 of 0.90
     - our choice (see I3 below)
   * - NMOS of I3
     - 0.94
     - 2 of 0.47
     - the caption's 250 nm scaled by 0.45 um over its 120 nm unit
   * - TW4, TW8
     - 0.45
     - 1
     - added, W/L = 1 like the other writers
   * - TC1, TC7
     - 0.45
     - 1
     - added, W/L = 1 like the holders they switch
   * - every other device
     - 0.45
     - 1
     - caption, W/L = 1

The caption gives I3 as 360 nm over 250 nm against a unit of 120 nm over 60 nm. We read these as the PMOS and NMOS widths, which scale to 1.35 um and 0.94 um here. The NMOS keeps that size. The PMOS is doubled to 2.70 um, because I3 drives the transmission gate and all four writers, and a 1 reaches S4 and S8 only while I3 holds DBUF high against the NMOS stacks below them. In the study runs a 1 was written at ss with an I3 PMOS of 1.55 um and more and was lost at 1.45 um, so 2.70 um leaves a factor of 1.7.

How the text fixes each connection
----------------------------------

Section II.A and the caption give the following.

- TP1 to TP20 are PMOS and TN1 to TN20 NMOS, with three inverters I1 to I3, 46 transistors in all.
- TP16 to TP19 are switched by CLK, drive S1, S4, S5 and S8, and are on while CLK = 0. Their gates are therefore CLK and their drains S1, S4, S5 and S8 in that order.
- TP20 and TN20 form a transmission gate from the input to Q, switched by CLK and CLKN. TP20 is on while CLK = 0, so its gate is CLK and TN20's is CLKN. CLKN comes from an inverter, which is I1.
- I2 and I3 form a buffer between D and the transmission gate. D goes into I2 and its output DN into I3, whose output DBUF feeds the transmission gate, because I3 has sizes of its own and is therefore the driver.
- TP1, TP2, TP5 to TP8, TP11 and TP12 keep S1, S2, S5 and S6 from being flipped low, because only positive charge is collected there. These eight PMOS (two on each node) and the writers of S1 and S5 are the only devices that touch those four nodes.
- The C-element on Q is TP13 to TP15 and TN17 to TN19. TP15 and TN17 are off while CLK = 0, so TP15 is gated by CLKN and TN17 by CLK. With S3 = S7 = 0 the PMOS side drives Q high, and with S3 = S7 = 1 the NMOS side drives it low, so TP13, TP14, TN18 and TN19 are gated by S3 and S7.
- For D = 1 the text lists TN1, TN4, TN5, TN8, TN9, TN12, TN13, TN16, TP1, TP4, TP6, TP7, TP10, TP12, TP13 and TP14 as on, and for D = 0 TN2, TN3, TN6, TN7, TN10, TN11, TN14, TN15, TP2, TP3, TP5, TP8, TP9, TP11, TN18 and TN19. At D = 1 each NMOS of the first list is gated by one of S1, S4, S5 and S8 and each PMOS by one of S2, S3, S6 and S7, and the second list the other way round.

The recovery cases of Section II.B name the gates of each storage node.

- Case 1. A flipped S2 turns off TP1 and TP10 and turns on TN7, so S2 gates exactly TP1, TP10 and TN7. S1, S3 and S4 keep TP6, TN8 and TN4 on, which then discharge S2, and case 5 says so again. S2's pull-down is therefore TP6, TN8 and TN4 in series, gated by S3, S1 and S4. TP6 must be the device on S2, because S2 carries only PMOS diffusion.
- Case 2. A flipped S3 turns on TN3, TN6 and TN10 and turns off TP6, and S4 and S8 keep TN5 and TN1 on to recover S3. So S3 gates TN3, TN6, TN10 and TP6, and S3's pull-down is TN5 (gate S4) and TN1 (gate S8).
- Case 3. S4 is the drain of TN6. A flipped S4 turns off TN5, TN4 and TN9 and turns on TP5 only, and TP4 restores it. So S4 gates exactly TN5, TN4, TN9 and, of the PMOS, only TP5.
- Case 5. S3, S7 and S6 keep TN6 and TN2 off and TP4 on while S4 recovers. So TN2 is gated by S7 and TP4 by S6, and S4's pull-down is TN6 (gate S3) above F4 above TN2 (gate S7). Case 6 agrees, because TN1 and TN5 recover S3 once TP4 has restored S4.
- Case 9. The two modules are symmetric, so cell-2 repeats cell-1 with the offsets above. This agrees with the text where both halves are named: TN9 is gated by S4 (case 3) as TN1 is by S8, TN10 by S3 (case 2) as TN2 by S7, and TP10 by S2 (case 1) as TP4 by S6.
- The caption widens TP3, TP4, TP9 and TP10 to offset voltage degradation. TP4 and TP10 have weak zeros on their gates (S6 and S2), so TP3 and TP9 are the other two pull-ups of S3 and S7, gated by the other weak-zero nodes S5 and S1.
- The latch recovers all cases "when 0 is latched" by the same symmetry, so exchanging S1 with S2, S3 with S4, S5 with S6 and S7 with S8 must map the circuit onto itself. This gives S1's pull-up TP1 (gate S2) as the image of S2's TP2 (gate S1), and S1's pull-down TP5 (gate S4), TN7 (gate S2) and TN3 (gate S3) as the image of S2's TP6, TN8 and TN4. It also puts TN5's drain on S3 as TN6's is on S4.

With these gates the reading turns on exactly the devices of the paper's two lists (``rhl-paper-on-lists``). The sensitive-node lists then fix the diffusion types. S1 and S5 at 1 are not sensitive for Q = 1, and S2 and S6 at 1 are not sensitive for Q = 0, so these four carry no NMOS diffusion. S3, S4, S7 and S8 are sensitive in both values, so they carry both types. The reading has exactly these types.

Floating nodes
--------------

The paper numbers floating nodes up to F16 but never says where they are. We number them as follows.

.. list-table::
   :header-rows: 1

   * - node
     - between
     - where
   * - F1
     - TP5 and TN7
     - cell-1, pull-down of S1
   * - F2
     - TN7 and TN3
     - cell-1, pull-down of S1
   * - F3
     - TN5 and TN1
     - cell-1, below S3
   * - F4
     - TN6 and TN2
     - cell-1, below S4
   * - F5
     - TP6 and TN8
     - cell-1, pull-down of S2
   * - F6
     - TN8 and TN4
     - cell-1, pull-down of S2
   * - F7 to F12
     - as F1 to F6, with TP11, TN15, TN11, TN13, TN9, TN14, TN10, TP12, TN16 and TN12
     - cell-2
   * - F13
     - TP13 and TP14
     - C-element
   * - F14
     - TP14 and TP15
     - C-element
   * - F15
     - TN17 and TN18
     - C-element
   * - F16
     - TN18 and TN19
     - C-element
   * - F17
     - TC1 and TP1
     - cell-1, above the holder of S1 (added, see Write)
   * - F18
     - TC7 and TP7
     - cell-2, above the holder of S5 (added, see Write)

The evidence is:

- In this numbering the paper's sensitive floating nodes for Q = 1 (F1, F2, F4, F7, F8, F10, F16) and for Q = 0 (F3, F5, F6, F9, F11, F12, F13) are exactly the stack nodes that no device on in that value touches, that is the nodes left undriven. That rule gives both lists and the counts of Table 1 (see Sensitive nodes).
- F4 lies between TN6 and TN2 below S4, and F10 is its counterpart below S8, as the plan has it. The paper names (S4,F4) and (S8,F10) as close pairs.
- The paper's other close pairs (F1,F2) and (F7,F8) then face each other across one channel (TN7 and TN15), as S4 and F4 do across TN6.
- F1 collects charge of both signs in the paper's scenarios 4, 5 and 7, and as the junction of TP5 and TN7 it carries both diffusion types.
- The value mirror maps the Q = 1 list onto the Q = 0 list (F1 to F5, F2 to F6, F4 to F3, F16 to F13), and ``rhl-mirror-lists`` checks it.
- The lists name Q as F15 for Q = 1 and as F14 for Q = 0. While CLK = 1 the clocked TN17 joins F15 to Q, and for Q = 1 that joined node is the output's NMOS diffusion, the part that makes Q sensitive. For Q = 0 the clocked TP15 joins F14 to Q in the same way. We read "Q = F15" and "Q = F14" as one output node each, counted once.

F17 and F18 are not the paper's. They touch PMOS diffusion alone, and in hold TC1 and TC7 tie them to VDD, so a strike can only push them towards the rail they hold. Neither is sensitive in either value, and the lists and counts above stand with 18 nodes in place of 16.

Details the text leaves open
----------------------------

.. list-table::
   :header-rows: 1

   * - detail
     - choice
     - reason
   * - gate of TP2 (S1, S5 or S8)
     - S1
     - S4 gates TP5 as its only PMOS (case 3), so by case 9 S8 gates only TP11. Of S1 and S5, only S1 keeps the value mirror (TP1 gated by S2 maps onto TP2 gated by S1). In the study runs TP2 on S5 held and wrote as well, but it flipped case 5 at 100 fC, which the paper says recovers.
   * - gates of TP3 and TP9
     - S5 and S1
     - the widened PMOS are the pull-ups with weak-zero gates, and TP3 on S5 mirrors TP4 on S6
   * - pull-down of S1
     - TP5, TN7, TN3
     - value mirror of S2's TP6, TN8 and TN4 from cases 1 and 5
   * - order within each stack
     - as the text names them, from the storage node down (TP6 above TN8 above TN4, TN5 above TN1, TN6 above TN2)
     - TP5 and TP6 must touch S1 and S2, case 3 puts TN6's drain on S4, and the mirror puts TN5's on S3
   * - which of S3 and S7 gates TP13, TP14, TN18 and TN19
     - S3 on TP13 and TN18, S7 on TP14 and TN19
     - no effect on function. The sensitive node F16 then hangs below TN18.
   * - order of the C-element
     - TP13 at VDD, TP15 at Q, TN17 at Q, TN19 at VSS
     - the paper counts from the rail, and clocked devices next to Q give the reading of F14 and F15 above
   * - order of I2 and I3
     - D, I2, DN, I3, DBUF
     - I3 has sizes of its own, so it is the driver of the transmission gate
   * - what the writers pass
     - DBUF, the input of the transmission gate
     - writers fed from Q would let a strike on Q reach the modules in hold, which case 11 rules out
   * - size of I3
     - PMOS 2.70 um in three fingers, NMOS 0.94 um in two
     - see Sizes and Write
   * - numbering of F1 to F16
     - as in the table above
     - see Floating nodes
   * - net names DN and DBUF
     - not in the paper
     - the buffer's nets need names
   * - writers of S4 and S8
     - TP17 and TP19 with TW4 and TW8 beside them
     - see Write
   * - holders of S1 and S5 while CLK = 0
     - cut from VDD by TC1 and TC7
     - see Write

Write
-----

From each stored value the other is written through D within one 10 ns transparent phase of a 20 ns clock. The paper's reading writes a 0 over a 1 (in 4.4 ns at tt and 6.1 ns at ss), but it cannot write a 1 over a 0 at tt, ss, sf or fs. TP17 is the only device that can lift S4, and it is a W/L = 1 PMOS against TN6 and TN2, whose gates S3 and S7 are at full supply. At the end of the phase S4 stands at 0.39 V at tt and 0.34 V at ss with the caption's I3, and at 0.46 V at ss with the stronger I3. With S4 and S8 low, S3 and S7 stay high, and the C-element restores Q = 0 when CLK rises. S8 behaves in the same way. The failing node is the one the plan's review named, but in the other direction. Its figure of 2.84 V for S4 written low assumed that TP4 stays on during the write. In this reading TP4 is gated by S6, which the writer of S5 pulls up through TP8, so TP4 turns off and a 0 is written.

A second limit lies in I3. While a 1 is written, DBUF feeds every writer and the transmission gate, and with the caption's I3 it sags to 2.7 V at tt and 2.4 V at ss.

We compared the ways to make it write in study runs of the schematic at tt and ss, with the I3 PMOS at 2.70 um unless the row says so. The shortest transparent phase that still writes was found to 0.08 ns. These study runs were made with scripts that are not part of the repository, before the schematic was chosen. The suite tests the chosen schematic only.

.. list-table::
   :header-rows: 1

   * - candidate
     - shortest phase that writes a 1, tt / ss (ns)
     - shortest phase that writes a 0, tt / ss (ns)
     - devices
     - what changes of the paper
   * - paper's reading (I3 PMOS at 1.35 um, and at 2.70 um it does not write a 1 either)
     - does not write
     - 4.4 / 6.1
     - 46
     - nothing
   * - NMOS beside all four writers
     - 1.5 / 2.7
     - 0.6 / 0.9
     - 50
     - S1 and S5 gain NMOS diffusion and become sensitive at Q = 1 (16 sensitive nodes and 120 pairs against 14 and 91)
   * - NMOS beside the writers of S4 and S8 (chosen)
     - 1.4 / 2.6
     - 4.8 / 6.1
     - 48
     - two devices added. S4 and S8 already carry NMOS diffusion, so no node changes its type, and every size the caption fixes is kept.
   * - NMOS in place of TP17 and TP19
     - 2.3 / 4.8
     - 4.6 / 6.0
     - 46
     - two of the paper's PMOS become NMOS
   * - TN2 and TN10 switched off by the clock
     - 1.0 / 1.6
     - 4.4 / 6.1
     - 48
     - two stack nodes added (18 nodes against 16)
   * - writers at W/L = 2
     - 2.1 / 4.0
     - 1.7 / 2.5
     - 46
     - the writers break W/L = 1
   * - writers at W/L = 1.5
     - 5.1 / does not write
     - 2.3 / 3.4
     - 46
     - the writers break W/L = 1, and ss still fails

The NMOS writers of S4 and S8 are the smallest departure that writes with margin at both corners. They add two devices but change no node's diffusion, no node count and no size the caption fixes, so the sensitive-node lists and the counts of Table 1 stand as the paper gives them. The writes at ss take 2.6 ns and 6.1 ns of the 10 ns phase. With the writers the latch also needs the stronger I3 of Sizes, because DBUF must stay high while TW4 and TW8 lift S4 and S8.

``rhl-write-*`` in ``tests/rhl.test`` writes each value over the other at tt and ss with the chosen schematic, and requires every storage node and Q to hold the new value at the end of the transparent phase and 10 ns after CLK rises. All four pass.

The writes above start from a fresh write. After a long hold S2 and S6 have sunk to their weak zero or below, and TP1 and TP7 are fully on. When the latch opens to write a 0, the writers TP16 and TP18 fight TP1 and TP7, all W/L = 1, and S1 and S5 stall near 2.3 V. The write ends only when TP2 and TP8, gated by S1 and S5, lift S2 and S6, and at 2.3 V on their gates those two run below threshold. That write therefore slows steeply as the temperature falls. The drawn cell with the writers alone needed a low phase of 54.9 ns at ss, 3.0 V and 25 C after the clocking of the routed block, against 15.9 ns at ss and 125 C, the corner of the slow Liberty, and at -40 C it did not write within 80 ns.

We compared remedies in study runs on the extracted netlist of that drawn cell, with the candidate devices written into the netlist rather than drawn. D and CLK each came through two eg_inv_1 from 0.4 ns edges, the latch was closed for 20 ns before the low phase with D turning 4 ns after the closing edge, Q carried 5 fF, and every storage node and Q was read 10 ns after the closing edge. The table gives the shortest low phase that writes, found to 0.05 ns, all at ss and 3.0 V. These runs were made with scripts that are not part of the repository.

.. list-table::
   :header-rows: 1

   * - candidate
     - 0 over a held 1 at -40, 25 and 125 C (ns)
     - 1 over a held 0 at 25 and 125 C (ns)
     - what changes of the paper
   * - writers alone
     - over 80 / 54.9 / 15.9
     - 4.3 / 4.4
     - nothing more
   * - NMOS of I3 twice as wide, TW4 and TW8 four times
     - over 80 / 68.0 / 16.9
     - 2.0 / 2.5
     - sizes of I3 and of the added writers
   * - TP16 and TP18 at W/L = 2
     - 8.9 / 7.8 / 5.1
     - 4.4 / 4.5
     - the writers break W/L = 1
   * - NMOS beside TP16 and TP18
     - 1.1 / 1.3 / 1.6
     - 4.2 / 4.5
     - S1 and S5 gain NMOS diffusion (16 sensitive nodes and 120 pairs against 14 and 91)
   * - PMOS writers of S2 and S6 from DN
     - 1.0 / 1.2 / 1.4
     - 2.3 / 2.2
     - two devices, no node's diffusion or count
   * - TC1 and TC7 between VDD and TP1 and TP7 (chosen)
     - 2.1 / 2.3 / 2.4
     - 4.3 / 4.5
     - two devices and two stack nodes (18 nodes against 16)

A wider I3 and wider NMOS writers pull S4 and S8 down but leave S1 and S5 near 2.3 V, so the stall is at S1 and S5 and not in the driver of DBUF. Of the three that write quickly, the NMOS writers of S1 and S5 make both nodes sensitive at Q = 1, which the paper's PMOS-only nodes are built to avoid. The writers of S2 and S6 and the cut holders keep every size and every node's diffusion types, so we struck both on the same netlists with upset_rhl at tt and ss. With the writers of S2 and S6, S2 rises before S3, TP6 charges F5 to the supply, and (S3,F5) flipped the latch at Q = 0 in four grid points at tt and five at ss, a pair that held without them. With TC1 and TC7 no pair flipped at tt and only (S6,F11) at Q = 1 and 1000 + 1000 fC at ss, both fewer than without them. TC1 and TC7 are therefore the departure. They cut the holders of S1 and S5 only while the latch is open and the writers drive both nodes. They keep every size the caption fixes and every node's diffusion types, and they add the stack nodes F17 and F18, which are never sensitive (see Floating nodes). Drawn, they widen the cell by four sites. On the drawn cell a 0 is written over a long-held 1 after the block's clocking with a low phase of 2.2 ns at ss, 3.0 V and 25 C (the bench write_rhl, ``doc/latch_timing.rst``), and upset_rhl flips it in no case at tt or ss from its start, although (S3,F5) and (S7,F11) pulled down at Q = 0 flip it (``library:case:rhl_long_hold``, ``doc/upset.rst``).

Hold
----

Each stored value is held in both clock phases (CLK = 0 with D at the stored value, and CLK = 1 with D at either level), at tt and ss, twelve states in all. A plain operating point of a latch can settle in the other state under gmin stepping, so each state is found by a 30 ns transient from the logic levels and its last point seeds the ``.nodeset`` of the operating point. The test checks that every storage node and Q hold the value.

The judgement is by branch, because a weak zero of about 0.9 V turns on an NMOS that the paper lists as off (TN7 and TN8, for example). A branch is a series path of channels from a storage node or Q to VDD, VSS or DBUF through stack nodes. In every state every branch that holds a device which the logic turns off also holds a device below its threshold, every device on towards its own rail exceeds its threshold by more than 0.5 V (``on_margin_v``), every weak zero stays below 1.2 V (``weak_zero_max_v``) and the supply current stays below 1 nA (``hold_supply_max_a``). All twelve states pass.

.. list-table::
   :header-rows: 1

   * - corner
     - weak zeros at Q = 1 (S2, S6)
     - weak zeros at Q = 0 (S1, S5)
   * - tt
     - 0.902 V
     - 0.903 V
   * - ss
     - 0.897 V
     - 0.903 V

These levels are those of CLK = 1 with D at the stored value. The weak zero is set by two devices alone. S2 at Q = 1 with only TP2 (off) above it and TP6 passing it down to F5 at 0 V settles within 0.1 mV of the whole latch at both corners (``rhl-weak-zero-alone-tt`` and ``-ss``). It sits about 0.46 V below the threshold that the model gives TP6 at that point (1.36 V at tt, with the body at VDD), because TP6 goes on conducting below threshold until its current meets the leakage of TP2. In the study runs the least overdrive of a device on towards its own rail was 1.74 V at tt and 1.48 V at ss, and the supply current of a held state was at most 2.6 pA at tt and 0.24 nA at ss.

Sensitive nodes
---------------

Table 1 counts 16 nodes for the RHL, of which 6 internal, 7 floating and 1 output node are sensitive, 14 in all with 91 pairs. We read the 16 as the eight storage nodes, the seven floating nodes that the paper lists for one stored value and Q. Of these S1 and S5 (at Q = 1) or S2 and S6 (at Q = 0) are not sensitive.

The rule of the plan, a node at 1 with NMOS diffusion or at 0 with PMOS diffusion, applied to the simulated hold levels, does not give the paper's lists. At Q = 1 it gives S2, S3, S4, S6, S7, S8, F1, F5, F7, F11 and Q, that is 6 internal, 4 floating and 1 output node, 11 in all with 55 pairs, and Q = 0 gives the mirror image. The storage nodes and Q agree with the paper. The floating nodes do not, because F2, F4, F8, F10 and F16 sit between 0.05 V and 0.73 V with NMOS diffusion only, and F5 and F11 sit at 0 V with both types. ``rhl-sensitive-rule-*`` fails at both corners and in both values, and stays in the suite as a listed miss.

The paper's lists come out exactly when the floating nodes are taken as sensitive where no device that is on touches them, so that nothing restores them. ``rhl-sensitive-undriven-q1`` and ``-q0`` check this reading on the CDL, with Q and its joined stack node counted once, and give 6, 7 and 1 sensitive nodes, 14 in all and 91 pairs, in both values. The plan has the upset engine strike every floating node in every direction its diffusion allows, so the hardening result will not rest on either reading.

Recovery
--------

Each recovery case 1 to 11 of Section II.B is struck on the schematic as a double exponential with the spec's 50 ps and 200 ps constants, at 100 fC and at 1000 fC, in both stored values, at tt and ss. The cases are listed at Q = 1 and mapped to Q = 0 by the value mirror. Case 7 strikes F1, F2 and F4 alone and in pairs, case 8 pairs each of them with S2, S3 and S4, case 9 repeats cases 1 to 8 on cell-2, case 10 pairs each of S2, S3 and S4 with each of S6, S7 and S8, and case 11 strikes Q alone and with S2, S3, S4, S6, S7, S8 and F1.

A node with one diffusion type is struck in the only direction it allows, out of the node for NMOS diffusion and into it for PMOS diffusion. A node with both types is struck away from the level it holds, to keep the test within its time. The study runs struck every combination of directions that the diffusions allow (1084 runs over both values, both corners and both charges). There no combination that pushes a node of both types towards the rail it holds flipped the latch, but three such runs at 1000 fC and ss (F1 in with F4 out at Q = 1, F5 in with S4 in and F11 in with S8 in at Q = 0) stopped on a time step too small, so their outcome is not known. Every run starts from the settled hold state (CLK = 1, D at the other value, so that the writers and the transmission gate see the wrong level on their far side), the strike lands 0.5 ns into the run, and every storage node and Q are judged 10 ns after it. The settled state holds its weak zeros at 0.90 V. Just after a write they stand at 1.15 V to 1.25 V for more than 10 ns, and strikes in that time are not tested here. A strike-free control of each stored value and corner holds.

.. list-table::
   :header-rows: 1

   * - case
     - 100 fC, both values, tt and ss
     - 1000 fC, both values, tt and ss
   * - 1 to 6
     - holds
     - holds
   * - 7
     - holds
     - flips (F1 with F4 at Q = 1, and F5 or F6 with F3 at Q = 0)
   * - 8
     - holds
     - flips (F1 or F2 with S4 at Q = 1, also F1 with S2 at ss, and F5 or F6 with S3 at Q = 0)
   * - 9
     - holds
     - flips (the cell-2 images of cases 7 and 8)
   * - 10
     - holds
     - flips (S2 with S7 and S3 with S6 at Q = 1, and S1 with S8 or S7 and S4 or S3 with S5 at Q = 0)
   * - 11
     - holds
     - holds

Every single-node strike holds, as the paper claims, and so does every named pair of cases 4 to 6 and every pair with Q. The flips at 1000 fC are listed misses (``rhl-recovery-CORNER-qV-case7-1000fc`` to ``case10``) and stand on the pending list. At 1000 fC the strikes drive nodes to 13.1 V and -22.8 V. The kit's thick-oxide devices have a drain and source junction resistance of 5000 ohm times L over W, and it is this resistance, not the diffusion area, that sets how far a strike pushes a node, so the planned diffusion areas of ``netlist::simulation`` barely limit the excursion. Those figures are therefore far outside the range the device models were fitted for, and the flips at 1000 fC must be read with that in mind. In the study runs, with diagnostic clamp diodes added to every node of the bench (they are not part of the cell), none of the 1084 strikes flipped the latch. A node struck low opens TP5 and S1 drains into a stack node that the other strike holds near -10 V, or S2 and S7 are driven to about 11 V and pull S1 down through their coupling. The upset engine measures the critical charge of each node on the charge ladder of the specification.

Floorplan
---------

We sketch the diffusion of eg_rhllat_1 before drawing it, so that the upset bench knows which node pairs will lie closer than 2.0 um (``pair_spacing``) and will be struck together. The sketch is data in ``hardening/floorplan.tcl``. Each of the four device bands lists its diffusion islands from left to right, and each island lists its devices in chain order with the node of every strip. The tool turns the sketch into rectangles, checks it against ``cdl/eg_rhllat_1.cdl`` and the layout rule, and prints every figure of this section with ``tclsh hardening/floorplan.tcl``. These figures are estimates from a sketch made before drawing. The drawn cell follows the sketch's modules, rows and ptap columns, with its islands on the Metal2 tracks, and ``doc/rhl_layout.rst`` gives it with its measured spacings. pairs_qa will measure the drawn layout in Magic, and its table takes the place of this one.

The sketch uses the device geometry of eg_nand2_1:

- Every gate is 0.45 um long. An end strip reaches 0.365 um past its gate (``diffusion_length``), and a strip between two gates is 0.51 um wide, contacted or not.
- Every strip is centred in its band and is as tall as the widest finger beside it, with the finger widths of the CDL.
- Islands of one band are at least Act.b (0.21 um) apart, and the outermost islands keep 0.13 um from the cell edges, as in eg_inv_1. The width is rounded up to whole sites.
- Every ptap column is 0.34 um wide, as the ptap of eg_tap is tall, and runs over the full height of the cell. A PMOS island keeps 1.24 um from it (NW.c1 inside its own NWell, then NW.f1 from the NWell to the ptap), and an NMOS island keeps 0.21 um (Act.b, and pSD.d beyond the pSD.c1 enclosure of the ptap).
- A distance is taken edge to edge, and corner to corner where two strips overlap in neither x nor y.

The islands of each band, from left to right, with x in um:

::

   top_nmos, y = 6.50 to 7.26 um
     x =  1.850 to  5.910  DBUF I3N VSS I3N DBUF TW4 S4 TN6 F4
     x =  7.900 to  9.080  F4 TN2 VSS
     x = 10.000 to 12.140  VSS TN4 F6 TN8 F5
     x = 17.770 to 19.910  F7 TN15 F8 TN11 VSS
     x = 20.280 to 22.420  VSS TN9 F9 TN13 S7
     x = 27.490 to 30.590  VSS TN19 F16 TN18 F15 TN17 Q
   top_pmos, y = 4.36 to 5.26 um
     x =  0.130 to  6.110  VDD I3P DBUF I3P VDD I3P DBUF TP17 S4 TP4 VDD TP4 S4
     x =  9.850 to 11.990  VDD TP2 S2 TP6 F5
     x = 16.770 to 21.790  F7 TP11 S5 TP7 F18 TC7 VDD TP9 S7 TP9 VDD
     x = 25.790 to 26.970  S5 TP18 DBUF
     x = 27.490 to 30.590  VDD TP13 F13 TP14 F14 TP15 Q
   bottom_pmos, y = 2.30 to 3.20 um
     x =  0.130 to  1.310  CLKN I1P VDD
     x =  1.520 to  2.700  DN I2P VDD
     x =  3.750 to  4.930  DBUF TP16 S1
     x =  8.930 to 13.950  VDD TP3 S3 TP3 VDD TC1 F17 TP1 S1 TP5 F1
     x = 18.730 to 20.870  F11 TP12 S6 TP8 VDD
     x = 24.610 to 28.670  S8 TP10 VDD TP10 S8 TP19 DBUF TP20 Q
   bottom_nmos, y = 0.30 to 1.06 um
     x =  0.130 to  1.310  CLKN I1N VSS
     x =  1.520 to  2.700  DN I2N VSS
     x =  8.300 to 10.440  S3 TN5 F3 TN1 VSS
     x = 10.810 to 12.950  VSS TN3 F2 TN7 F1
     x = 18.580 to 20.720  F11 TN16 F12 TN12 VSS
     x = 21.640 to 22.820  VSS TN10 F10
     x = 24.810 to 27.910  F10 TN14 S8 TW8 DBUF TN20 Q

The cell is 30.72 um wide (64 sites), inside the 35 um between two tap columns, and the ptap columns run at x from 7.35 um to 7.69 um, from 15.19 um to 15.53 um and from 23.03 um to 23.37 um. The central column divides the modules. Cell-1 lies left of it, and cell-2 lies right of it as cell-1 turned by half a turn, so each distance within cell-2 equals that of its image in cell-1. I1 and I2 sit at the left end, and I3 shares its DBUF strips with the writers TP17 and TW4. The transmission gate and the C-element sit at the right end, and TP20 and TN20 share DBUF with the writers TP19 and TW8.

Each module has a ptap column of its own. In cell-1 the diffusions of S4 (TP4, TP17, TN6 and TW4) lie left of it next to I3, and those of S2 and S3 (TP2, TP6, TP3 and TN5) lie right of it with the rest of the module. Cell-2 has S8 against S6 and S7 in the same way. We added these columns because four pairs flipped the schematic in the upset bench while they stood within 2.0 um of each other in the sketch with one column. With the charges given in the order of the pair, (S3,S4) and (S7,S8) flipped at Q = 0 from 300 + 100 fC at tt and at Q = 1 from 100 + 300 fC at ss, and (S6,S8) and (S2,S4) flipped at Q = 1 from 1000 + 100 fC at ss. The plan counts every pair that the schematic-level pair sweep shows to flip among the guarded pairs (section Layout rule and its QA), so these four are guarded as well.

Each module is split over the two rows along the pairs that flip in the recovery study (see Recovery). In cell-1 the bottom row holds the pull-downs of S1 and S3 (TP5, TN7, TN3, TN5 and TN1) with TC1, TP1, TP3 and TP16, and the top row holds those of S2 and S4 (TP6, TN8, TN4, TN6 and TN2) with TP2, TP4, TP17 and TW4. Every pair of the recovery study that flips within a module then has one node in each row, so its NMOS strips are a row apart. The two PMOS bands face each other across VDD, 1.16 um to 1.61 um apart, so the PMOS strips of F1 are set off along x from those of S2, and those of F5 from those of S3.

No ptap can lie between the NMOS band and the PMOS band of one row, because NW.f1 keeps a ptap 0.62 um from the NWell edge (item S1 in the section Review of the step 2 plan of the design review findings). TN2 (drain F4, gate S7, source VSS) is therefore an island of its own just right of the module column, across it from every S4 diffusion, and is joined to the source of TN6 in metal over the column. The plan (section Layout rule and its QA) names TN14 for the same place on the side of S8, but in the CDL F10 is the drain of TN10, the image of TN2, while TN14 drains S8. TN10 is therefore the island just left of the module column of cell-2.

Every guarded pair keeps its drains at least 2.0 um apart and on the two sides of a ptap column:

.. list-table::
   :header-rows: 1

   * - pair
     - least distance between drains (um)
   * - S1, S5
     - 4.732
   * - S2, S6
     - 8.523
   * - S3, S7
     - 10.319
   * - S4, S8
     - 18.561
   * - S4, F4
     - 2.377
   * - S8, F10
     - 2.377
   * - S2, S4
     - 4.555
   * - S3, S4
     - 3.931
   * - S6, S8
     - 4.555
   * - S7, S8
     - 3.931

S4 and F4 still face each other across the channel of TN6, 0.45 um apart, and S8 and F10 across TN14, so both pairs stay in the close-pair list below. Every diffusion of S2 and S3 lies at least 2.0 um from every diffusion of S4, and every diffusion of S6 and S7 as far from S8, so the four pairs that flipped while close are not close pairs.

The pairs that flip in the recovery study at 1000 fC all lie at least 2.0 um apart. Each cell-1 pair lies as far apart as its image in cell-2.

.. list-table::
   :header-rows: 1

   * - pair
     - image in cell-2
     - distance (um)
   * - F1, F4
     - F7, F10
     - 6.469
   * - F1, S4
     - F7, S8
     - 7.420
   * - F2, S4
     - F8, S8
     - 6.599
   * - F1, S2
     - F7, S6
     - 2.898
   * - F5, F3
     - F11, F9
     - 4.188
   * - F6, F3
     - F12, F9
     - 5.872
   * - F5, S3
     - F11, S7
     - 2.071
   * - F6, S3
     - F12, S7
     - 3.667

The pairs across the modules lie further apart. (S1,S7) and (S3,S5) are 7.493 um apart, (S2,S7) and (S3,S6) 9.290 um, and (S1,S8) and (S4,S5) 11.475 um. No node of cell-1 lies within 2.0 um of a node of cell-2, and the nearest, F1 and F7, are 3.247 um apart.

The sketch has 58 pairs of signal nodes closer than 2.0 um. 17 lie within cell-1 and their 17 images within cell-2, 8 join a module node to a node of the shared parts, and 16 lie within the shared parts. Of these, 23 face each other across a single channel. The nodes of stacked devices cannot all be kept apart, and the sketch separates only the pairs above. The close pairs, each listed under the first of its two nodes:

.. list-table::
   :header-rows: 1

   * - node
     - closer than 2.0 um (distance in um)
   * - S1
     - S4 1.571, F1 0.450, F2 1.692, F5 1.731, F17 0.450, DBUF 0.450
   * - S2
     - S3 1.607, F5 0.450, F6 1.620, F17 1.683
   * - S3
     - F3 0.450, F17 1.410
   * - S4
     - F4 0.450, DBUF 0.450
   * - S5
     - S8 1.571, F7 0.450, F8 1.692, F11 1.731, F18 0.450, DBUF 0.450
   * - S6
     - S7 1.607, F11 0.450, F12 1.620, F18 1.683
   * - S7
     - F9 0.450, F18 1.410
   * - S8
     - Q 1.410, F10 0.450, F13 1.937, DBUF 0.450
   * - Q
     - F13 1.160, F14 0.450, F15 0.450, F16 1.410, DBUF 0.450
   * - F1
     - F2 0.450, F17 1.410
   * - F2
     - F17 1.620
   * - F4
     - DBUF 1.410
   * - F5
     - F6 0.450, F17 1.610
   * - F7
     - F8 0.450, F18 1.410
   * - F8
     - F18 1.620
   * - F10
     - DBUF 1.410
   * - F11
     - F12 0.450, F18 1.610
   * - F13
     - F14 0.450, F15 1.466, F16 1.395, DBUF 1.244
   * - F14
     - F15 1.395, F16 1.466, DBUF 1.826
   * - F15
     - F16 0.450
   * - CLKN
     - DBUF 1.244, DN 1.025
   * - DBUF
     - DN 1.162

Tests and budget
----------------

``tests/rhl.test`` runs 38 ngspice processes, at most two at a time: twelve settle and twelve hold runs, four write runs, two runs of S2 alone, four settle runs for the strikes and four strike sessions of 119 strikes each (one session for each corner and stored value, whose charges are set by ``alterparam``). In three runs of ``.ci/run`` on two cores it took 212 s, 251 s and 290 s (the first before the two runs of S2 alone were added), of which the strike sessions took 198 s, 231 s and 268 s, so one strike costs 0.8 s to 1.1 s of one core. One write run took 1.6 s to 3.8 s. The first two runs shared the machine with another simulation job. The last two are past the 4 minutes that the schematic tests are allowed, and the budget stands on the pending list. In trial runs made while the test was written, a time step of 50 ps in place of 20 ps saved about 40 % of the time of an eight-strike session, but in a run of the whole test it stopped the strike session of ss at Q = 0 on a time step too small, so the test keeps the 20 ps of ``step_max_ps``.
