cam_array: CAM array
====================

``cam_array`` stores sixteen 16-bit tags in SKY130 5 V devices. A search compares a key with every word at once, and when any word matches, the block latches the result at the end of evaluation and passes the next event strobe to its output syn_in. It is the tag block's circuit at a larger size, drawn from a bit cell made for arrays, and it has no synapse of its own. The block holds 3104 transistors.

Circuit
-------

The bit cell, the column and row periphery and the latch are the tag block's circuits, with the same device sizes (cam_tag: CAM tag array and DPI synapse, section Circuit). Each of the 256 cells is a 10-transistor NOR cell, each of the 16 columns has its bit-line precharge, write driver, read inverter and search-line drivers, and each of the 16 words its match-line precharge, sense inverter, keeper and output inverter. The any-match is a tree. Four 4-input NANDs each collect the mlb of four words (words 0 to 3, 4 to 7 and so on), an inverter follows each, and a fifth NAND of their outputs gives the any-match, which is high while at least one match line is high. The latch and the AND with evt are the tag block's.

======================= ================================ ====== ============ =====
Subcircuit              Devices                          Type   W/L (um)     Count
======================= ================================ ====== ============ =====
``cam_bit`` (x256)      latch pull-downs                 NMOS   1.0/0.5      512
                        latch pull-ups                   PMOS   0.42/0.5     512
                        access                           NMOS   0.6/0.5      512
                        compare stacks                   NMOS   0.6/0.5      1024
``cam_column`` (x16)    bit-line precharge               PMOS   1.0/0.5      32
                        write driver stacks              NMOS   2.0/0.5      64
                        logic                            NMOS   1.0/0.5      144
                        logic                            PMOS   2.0/0.5      144
``cam_row`` (x16)       match-line precharge             PMOS   1.0/0.5      16
                        keeper                           PMOS   0.42/8.0     16
                        sense and output inverters       NMOS   1.0/0.5      32
                                                         PMOS   2.0/0.5      32
``cam_gate16``          tree, latch and evt gating       NMOS   1.0/0.5      32
                                                         PMOS   2.0/0.5      32
======================= ================================ ====== ============ =====

Operation
---------

A search takes 20 ns, and a write or a read 20 ns. The benches ramp each input over 1 ns from the times below, counted from the start of the cycle.

===== ========================================= =========================================
Time  Search                                    Write or read
===== ========================================= =========================================
0     sd set to the key, pre_n and se low       wd set, pch_n low
5                                               write: pch_n rises
6     pre_n and se rise                         read: pch_n rises; write: we rises
7                                               wl rises
12    lat rises
16                                              read: rd sampled by the bench
17    match0 to match15 sampled by the bench    wl falls
18    lat falls                                 write: we falls
20    evt rises on evented searches, whose      pch_n falls, the next cycle begins
      cycle then lasts 30 ns
30    evt falls
===== ========================================= =========================================

A search sets the key while se and pre_n are low, so sl and slb stay low and every match line is precharged. At 6 ns the key reaches sl and slb, and each word with a differing bit loses its match line. The latch is open from 12 ns to 18 ns and holds the any-match from its fall, and evt follows from 20 ns to 30 ns while the match lines precharge again. A write holds the data on wd0 to wd15 for the cycle, pulls one bit line of each column low from 6 ns and opens one word from 7 ns to 17 ns. A read releases the precharged bit lines at 6 ns and opens one word from 7 ns to 17 ns. A stored 1 holds q low, so bl falls and rd rises.

Pins
----

================= ========= ====== ======= ==================================================
Pin               Direction Edge   Layer   Function
================= ========= ====== ======= ==================================================
wl0 to wl15       input     left   met1    word lines
match0 to match15 output    left   met3    per-word match, for test
we, pch_n, se     input     left   met1    write enable, bit-line precharge (active low),
                                           search enable (holds sl and slb low while low)
wd0 to wd15       input     bottom met2    write data
sd0 to sd15       input     bottom met2    search key
rd0 to rd15       output    bottom met2    read data
vdd, vss          supply    bottom met2    3.3 V and ground
pre_n             input     top    met2    match-line precharge, active low
lat               input     right  met3    match latch window, open while high
evt               input     right  met3    event strobe, after the latch closes
syn_in            output    right  met3    the gated strobe
================= ========= ====== ======= ==================================================

Bus pins are spelled without brackets. The match lines ml0 to ml15 are inner nets, labelled on their metal 1 joins between the core and the row periphery, so that the search bench can probe them on a netlist extracted from a layout that fails LVS.

Specification
-------------

Every binding row must hold on the extracted netlist at the three corners of ``signoff/cam_array.limits.toml``, all at 3.3 V: tt at 27 C, ss at 85 C with high R and C, and ff at 85 C with low R and C. The array runs without mismatch samples, because the tag block samples the same cell and periphery. The rows search_window, read_swing, read_disturb and write_time are the project's own, with the limits that the tag block's datasheet reasons for the same cell and column (cam_tag: CAM tag array and DPI synapse, section Memory rows), except that write_time is held to this array's 10 ns word-line pulse. The three goal rows are stretch rows and gate nothing.

=========================================== ================ ============ ============ =========
Row                                         Limit            Worst figure Where        Other two
=========================================== ================ ============ ============ =========
match_pattern (search.errors)               0 errors         0            every corner
write_read_pattern (memory.errors)          0 errors         0            every corner
search_cycle (search.cycle_ns)              at most 50 ns    20 ns        every corner
search_time (search.time_ns)                at most 20 ns    4.374 ns     ss_hot       3.501 tt, 3.533 ff_hot
search_window (search.time_ns, own)         at most 11 ns    4.374 ns     ss_hot
search_energy (search.energy_fj_per_bit)    at most 200 fJ   139.02 fJ    ff_hot       132.14 tt, 132.37 ss_hot
keeper_ratio (keeper.keeper_ratio)          at least 10      32.52        ss_hot       32.69 tt, 32.71 ff_hot
area (cam_array.area_um2)                   at most 40000    12983 um2    layout
read_swing (memory.read_swing_v, own)       at least 2.21 V  2.562 V      ff_hot       2.573 tt, 2.582 ss_hot
read_disturb (memory.read_disturb_v, own)   at most 0.65 V   0.407 V      ff_hot       0.378 tt, 0.397 ss_hot
write_time (memory.write_time_ns, own)      at most 10 ns    0.362 ns     ss_hot       0.332 tt, 0.320 ff_hot
search_cycle_goal                           at most 10 ns    20 ns        missed
search_energy_goal                          at most 60 fJ    139.02 fJ    missed
area_goal                                   at most 20000    12983 um2    met
=========================================== ================ ============ ============ =========

The figures are from ``signoff run studies/cam_array.toml -j 6`` at commit 3f3a5fb (run F), on the netlist that Magic extracts from the layout. Of the search time at ss_hot, 1.92 ns are precharge and 2.46 ns evaluation, and at tt 1.57 ns and 1.93 ns. The costliest all-miss search draws 33.83 pJ at tt, 33.89 pJ at ss_hot and 35.59 pJ at ff_hot from vdd over its 30 ns cycle. The keeper carries 3.78 uA at tt against 123.5 uA through one compare stack, with the match line at vdd/2. The schematic figures of the manual (SADEL library manual, section CAM array benches) are of the earlier benches. Run F held write_time to 20 ns, and the row was tightened to the 10 ns word-line pulse after it, which its 0.362 ns meets.

Run F ended in SIGNOFF PASS and caught the planted fault. The block still stands open, for two reasons. Its configuration lies in ``studies/`` and is not run by CI, because its nine extracted runs take about 63 minutes of one core and the fault's three about 33 more, which would take CI past its 60 minutes on two cores (see Budget). And ``signoff/pending`` holds ``cam_array:*`` until the tag block is rebuilt from the same generator, which its rows' mismatch coverage relies on.

Faults
------

compare_stack_open (``tests/faults/array_compare_stack_open.patch``) leaves out the mcon that joins the drain of the sl-side compare stack (ml/sl/c1) of word 5, bit 7 to its match line, and must fail match_pattern. With every word holding zeros, the key 0x0080 opens that stack alone in word 5, which then reads a match. LVS fails on the patched layout as well, and the search bench probes only the labelled match lines, so the run still extracts and simulates. In run F the fault read 1 error at each of the three corners, and search_time read 15.06 ns to 15.42 ns, because ml5 never fell in that search and its evaluate time counts to the end of the cycle.

Layout
------

.. figure:: figures/cam_array_layout.png

   The layout, drawn by ``doc/figures/render_layout.py`` from ``build/gds/cam_array.gds``. The core of 16 by 16 cells fills the upper left with the column periphery under it and the row periphery on its right. The gate's strips stand at the right, the latch strip lowest, and one p+ ring closes around all of it.

``sadel.cam.array.layout(words, bits)`` draws the block as one ``Cell`` of 132.575 by 97.93 um (12983 um2). The core lies at the origin, word 0 at the bottom and every odd word mirrored, so neighbouring words share a tap row, in a p+ ring whose bottom side is word 0's p+ row. The column periphery hangs below it, one tile per column at the cell's width, and shares the core's bottom p+ row. The row periphery stands 2.33 um right of the core, one tile per word at the cell's height, mirrored like the words, so that the 5 V n-wells of the core's n+ rows and of the rows keep 2 um apart. Right of the rows, a channel carries each word's mlb on metal 2 at 0.8 um pitch to the gate. The gate is a stack of strips of ``sadel.strip``, the latch strip at the bottom and the four tree strips above, mirrored in turn and each an odd multiple of the word pitch tall, so that every ring side between them lies on a rail of the row periphery and is tied to it across the channel. A second channel right of the gate takes the tree's four outputs down to the latch strip. The match outputs rise to metal 3 at the rows' right edge and cross the rows and the core to the left edge, since the core and the periphery use metal 1 and metal 2 only. One p+ ring on vss closes around everything. It carries no metal 1 on its left side, which the word lines and the column controls cross, and is tied to the vss strap at its bottom side.

=============== ======================================= ================ =====
Tile            Cell                                    Size (um)        Count
=============== ======================================= ================ =====
bit cell        ``bitcell.bit_cell()``                  3.83 x 4.47      256
column          ``periphery.column_cell()``             3.83 x 18.545    16
row             ``rows.row_cell()``                     9.23 x 4.47      16
tree strip      ``gate.strips``, the first four         34.725 x 13.41   4
latch strip     ``gate.strips``, the last               34.725 x 22.35   1
=============== ======================================= ================ =====

The tree strips take the latch strip's width so that the stack shares its ring sides, and most of their width is empty, as is the area under them right of the column periphery. A denser gate is left for later, since the area row holds with the stretch goal met.

Magic's full DRC, the kit's KLayout deck and LVS are clean in run F, whose extraction holds 3136 devices, because each row's inverter PMOS of 2/0.5 is drawn as two fingers of 1/0.5. The project's guard-ring check is not run on this block. It asks for a closed n+ ring around every PMOS, and the array's PMOS stand in n-wells tied by shared n+ tap rows instead, whose reach Magic's latch-up rules hold. On ``build/gds/cam_array.gds`` the check finds the outer p+ ring and the gate's rings, and reports 784 PMOS gates without an n+ ring and the core's and the outer ring's metal 1 as open, as drawn.

Against the tag block
---------------------

========================== ================== ==================
Figure                     cam_tag            cam_array
========================== ================== ==================
bits                       32                 256
bit cell                   242.7 um2          17.12 um2
block area                 18772 um2          12983 um2
area per bit               586.6 um2          50.7 um2
all-miss search energy     13.67 pJ at tt     33.83 pJ at tt
energy per bit             427 fJ at tt       132 fJ at tt
search time                6.22 ns (ss_hot)   4.37 ns (ss_hot)
search cycle               20 ns              20 ns
========================== ================== ==================

The tag block's area includes its synapse and C1, and its energy is the datasheet's run D (cam_tag: CAM tag array and DPI synapse, section Specification). The array's energy per bit is under a third of the tag block's, because its cell is 4.6 times narrower and 3.1 times shorter (3.83 by 4.47 um against 17.525 by 13.85 um), so every line is shorter per cell. It still misses the 60 fJ goal.

Hand checks
-----------

``python -m sadel.cam.hand NETLIST KEEPER_LOG SEARCH_DIR`` sets the search time's core and the energy against hand figures worked from the extracted netlist's capacitances. A net's capacitance is its wiring and coupling from the extraction, the gates on it (Cox W L and the overlap on both sides) and the junctions on it (the drawn areas and perimeters at the kit's tt values, averaged over a swing of VDD). The match line's fall from 90 % to 50 % of VDD is that capacitance, with half the keeper's channel, which mlb holds on, times 0.4 VDD over one compare stack's current at vdd/2 from the keeper bench. The energy is VDD^2 times the capacitance that vdd charges in an all-miss search after the opposite extreme key: every match line, sense output and match output, in every column the search line that rises, its NAND output and sdb, and the gate's NAND outputs, inverters and latb. The script prints both ratios and exits 1 when either lies outside 0.6 to 1.25, because the hand figures leave out the sense inverter's input as it switches, the search line's rise and the gates' crowbar currents, all of which make them low.

On run F's extracted netlist, keeper log and search waveforms at tt, ml0 carries 28.37 fF and the keeper's channel 4.94 fF, one stack carries 123.5 uA, and the hand fall is 0.356 ns against 0.470 ns measured, the mean over the 33 searches in which word 0 misses in one bit alone (0.466 ns to 0.539 ns), a ratio of 0.757. The hand energy is 26.87 pJ against 33.83 pJ, a ratio of 0.794. A factor of 2 in either would leave the band. ``tests/test_cam_hand.py`` holds the sums to closed forms on a netlist of two devices, reads 0.4 ns for the synthetic waveforms' linear 1 ns fall, and fails on a garbled, missing or empty input.

Budget
------

In run F the specification took 11 minutes on six cores, each extracted search run 11.1 to 11.2 minutes of one core, each memory run 8.9 to 9.8 minutes and each keeper run 0.4 minutes, and the fault's three search runs 11 minutes more. The nine runs of the specification thus take about 63 minutes of one core and the fault's about 33 more, so the block would add about 48 minutes to CI on two cores, which takes 56 to 59 minutes on this machine without it (SADEL library manual, section CAM array). The runs use ngspice's KLU solver, set in the configuration, because with the default solver six extracted searches run at once had not finished within the 30 minutes that signoff allows a run.

Views
-----

========== ============================================= ===================================================
View       File                                          Built by
========== ============================================= ===================================================
schematic  ``cells/cam_array.spice``                     ``sadel.cam.circuit`` (``make layout``)
layout     ``build/gds/cam_array.gds`` (not committed)   ``sadel.cam.array`` (``make layout``)
abstract   ``lef/cam_array.lef``                         ``Cell.write_lef`` with ``sadel.cam.array.DIRECTIONS``,
                                                         held to a fresh build by signoff's rebuilt check
benches    ``benches/cam_array/search.sp``, ``memory.sp``, ``sadel.cam.patterns``
           ``keeper.sp``
sign-off   ``studies/cam_array.toml``                    run by hand, outside CI
========== ============================================= ===================================================

Not done yet: the tag block rebuilt from this generator and the crossing runs on the extracted array. ``signoff/pending`` lists them under ``cam_array:*``.
