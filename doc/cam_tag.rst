cam_tag: CAM tag array and DPI synapse
======================================

``cam_tag`` stores four 8-bit tags in SKY130 5 V devices, drawn from SADEL strips. A search compares a key with all four words at once. When any word matches, the block latches the result at the end of evaluation and passes the next event strobe to a differential-pair-integrator (DPI) synapse, whose output current feeds a neuron's membrane. The block holds 566 transistors and one MIM capacitor.

Circuit
-------

The bit cell is a 10-transistor NOR cell. A 6-transistor latch stores the bit on qb and its complement on q, and two access transistors join q and qb to bl and blb while wl is high. Two compare stacks of two NMOS run from the word's match line ml to vss, one gated by sl and q, the other by slb and qb. A key bit of 1 against a stored 0 opens the first and a key bit of 0 against a stored 1 opens the second, so a single differing bit discharges the match line.

Each of the eight columns has a bit-line precharge PMOS pair on pch_n, a write driver whose NMOS stacks pull bl low for a 1 on wd and blb low for a 0 while we is high, a read inverter from bl to rd, and search-line drivers. The drivers form sl as se AND sd and slb as se AND NOT sd, so both lines are low while se is low. Each of the four words has a match-line precharge PMOS on pre_n, a sense inverter from ml to mlb, a weak PMOS keeper gated by mlb and an output inverter to match.

A 4-input NAND of mlb0 to mlb3 gives the any-match, which is high while at least one match line is high. A transmission gate passes it into a latch while lat is high, and a second one closes the latch's loop of two inverters while lat is low, so the latch holds the value present at the fall of lat. A NAND and an inverter then AND the held value with evt into syn_in.

In the synapse, syn_in switches an NMOS under the weight NMOS (gate vw), whose current is the tail of an NMOS pair. The pair's v1 side is diode-connected and its other side has its gate on vthr_syn and its drain on vdd. An event pulse discharges C1 (v1 to vss) through the v1 side, the PMOS on vtau recharges it from vdd, and the output PMOS, gated by v1, sources iout.

NMOS are nfet_g5v0d10v5 and PMOS pfet_g5v0d10v5. The sizes are the constants of ``sadel.cam.circuit``.

====================== ============================================ ====== ============= =====
Constant               Devices                                      Type   W/L (um)      Count
====================== ============================================ ====== ============= =====
CELL_PULL_DOWN         bit cell latch pull-downs                    NMOS   1.0/0.5       64
CELL_PULL_UP           bit cell latch pull-ups                      PMOS   0.42/0.5      64
CELL_ACCESS            bit cell access transistors                  NMOS   0.6/0.5       64
COMPARE                compare stacks                               NMOS   0.6/0.5       128
BIT_LINE_PRECHARGE     bit-line precharge                           PMOS   1.0/0.5       16
WRITE_DRIVER           write driver stacks                          NMOS   2.0/0.5       32
MATCH_PRECHARGE        match-line precharge                         PMOS   1.0/0.5       4
KEEPER                 match-line keeper                            PMOS   0.42/8.0      4
LOGIC_N                inverters, NAND gates, latch pass gates      NMOS   1.0/0.5       92
LOGIC_P                inverters, NAND gates, latch pass gates      PMOS   2.0/0.5       92
SYNAPSE_N              synapse switch, weight and pair              NMOS   2.0/0.5       4
SYNAPSE_LEAK           synapse leak, gate vtau                      PMOS   2.0/1.0       1
SYNAPSE_OUT            synapse output, gate v1                      PMOS   2.0/0.5       1
C1_SIDE                C1, cap_mim_m3_1, 499.9 fF                   MIM    15.66/15.66   1
====================== ============================================ ====== ============= =====

The keeper's long gate makes it weak. It must be at least ten times weaker than one compare stack at every corner (keeper_ratio), so that a single miss still discharges the line. C1 is the kit's expression C = 2.0 fF/um2 (W + 0.15)(L + 0.15).

Operation
---------

A write or a read takes one cycle of 100 ns and a search one of 20 ns. The benches ramp each input over 1 ns from the times below, counted from the start of the cycle, and an edge at the cycle's length falls in the next cycle.

===== ======================== ========================
Time  Write                    Read
===== ======================== ========================
0     wd set, pch_n low        pch_n low
30    pch_n rises
40    we rises                 pch_n rises
45    wl rises                 wl rises
80                             rd sampled by the bench
85    wl falls                 wl falls
90    we falls
100   pch_n falls              pch_n falls
===== ======================== ========================

A write holds the data on wd0 to wd7 for the whole cycle. The bit lines are precharged until 30 ns, the write driver pulls one line of each column low from 40 ns, and wl opens one word from 45 ns to 85 ns. A read releases the precharged bit lines at 40 ns and opens one word from 45 ns to 85 ns. A stored 1 holds q low, so bl falls and rd rises. The bit lines stay precharged through every search.

===== ===============================================
Time  Search
===== ===============================================
0     sd set to the key, pre_n and se low
6     pre_n and se rise
12    lat rises, where the synapse is checked
17    match0 to match3 sampled by the bench
18    lat falls
20    pre_n and se fall, the next cycle begins
20    evt rises, on evented searches, whose cycle then lasts 60 ns
60    evt falls
===== ===============================================

A search sets the key on sd0 to sd7 while se and pre_n are low, so sl and slb stay low and every match line is precharged. At 6 ns the key reaches sl and slb, and each word with a differing bit loses its match line. lat is high from 12 ns to 18 ns, after the slowest single-miss line has fallen, and the latch keeps the any-match until the latch opens again. evt follows from 20 ns to 60 ns, after the latch has closed, while the match lines are precharged again, and an evented search lasts until evt has fallen. While precharged, every match line reads match, so the synapse takes only the latched any-match.

``sadel.cam.patterns`` writes both benches (``python -m sadel.cam.patterns``), with bit j of a tag or key in column j. The search bench runs the pattern list twice. It first writes the complements of the tags into words 0 to 3 and searches each with its eight single-bit misses, looking at the match lines only. It then writes the tags 0x0F, 0xF0, 0x33 and 0xCC and searches each tag with evt low and the latch open, its first single-bit miss with an event, which the latch must not pass on, and its seven other misses with the latch shut. The all-zero, all-one and all-zero keys follow with events. The four matched events come last, with 500 ns between them in which C1 recovers, so that C1 rests through every other check. Every cell thus holds both values in turn, and each of its two compare stacks is the only path to vss in at least one single-bit miss (``sadel.cam.patterns.lone_stacks``, held by ``tests/test_cam_patterns.py``). The run takes 90 cycles from 50 ns and ends at 4440 ns. The memory bench writes and reads back a checkerboard (0x55, 0xAA, 0x55, 0xAA), its inverse, a walking one (word k holds ones in columns k and k + 4) and a walking zero, 32 cycles ending at 3320 ns. After the first pattern every later write flips each cell at least once to 1 and once to 0. In both benches each wd pin is driven from its source through two inverters of the logic size (1/0.5 NMOS, 2/0.5 PMOS), so that the column's write inverter and drivers see a gate's drive and not an ideal source. The buffers take their supply ahead of the measured one.

``python -m sadel.cam.measure search|memory`` reads the waveforms. The search bench compares match0 to match3 at 17 ns with half of VDD. A matched event must lower v1 by at least 0.720 V from 19.5 ns to 64 ns, half of the hand value (Iw - Itau) 40 ns / C1 = 1.440 V, and must raise iout to a peak of at least 2 nA between 20 ns and 124 ns. An event on a miss, and a matched search with evt low (6 ns to 20 ns), must move v1 by less than 5 mV. errors counts the word and synapse errors together. precharge_ns is the longest time from pre_n falling through half of VDD to a match line that was below half of VDD reaching 90 % of VDD, and evaluate_ns the longest from se rising through half of VDD to the match output of a word that misses in one bit falling through half of VDD. time_ns is their sum, which must stay under the 11 ns from se to the sampling of the match outputs. A line that does not get there within its cycle counts until the cycle's end. energy_pj is the larger of the energies that the block draws from vdd in the all-one search after the all-zero one and in the all-zero search after the all-one one, each of which misses every word, over its 60 ns. cycle_ns is the schedule's search cycle, not a measured delay. The memory bench compares rd0 to rd7 with half of VDD at 80 ns of each read. At the same instant read_swing_v takes the difference of bl and blb in every column, the least over all reads. read_disturb_v is the largest rise of a storage node holding 0 in the word being read (q for a 1, qb for a 0), from 45 ns to 86 ns above its level at 45 ns. write_time_ns runs from wl's rise through vdd/2 to the crossing of q and qb, the largest over the cells that a write flips once the first pattern has set them. A cell counts as written once its nodes stand on their new sides of vdd/2 for the rest of the cycle. A cell not written before wl falls back through vdd/2 reads the rest of its cycle, 54.5 ns. The bench probes the cells as xdut.xbit_W_B.q and .qb, which the sign-off renames xdut.xbit_W_B_q on the extracted netlist, and the script reads either name. The keeper bench holds match line 0 at vdd/2 with the keeper's gate low and divides the current of one open compare stack by the keeper's (``benches/cam_tag/keeper.sp``).

Pins and biases
---------------

================ ========= ==================================================
Pin              Direction Function
================ ========= ==================================================
wl0 to wl3       input     word lines
wd0 to wd7       input     write data
we               input     write enable
pch_n            input     bit-line precharge, active low
rd0 to rd7       output    read data
sd0 to sd7       input     search key
se               input     search enable, holds sl and slb low while low
pre_n            input     match-line precharge, active low
lat              input     match latch window, open while high
evt              input     event strobe, after the latch closes
match0 to match3 output    per-word match, for test
vw               input     synapse weight, gate of the weight NMOS
vtau             input     synapse leak, gate of the leak PMOS
vthr_syn         input     synapse threshold, gate of the pair's vdd side
iout             output    synapse current, drain of the output PMOS
vdd, vss         supply    3.3 V and ground
================ ========= ==================================================

The block holds no bias source. The benches make vw with a 2/0.5 NMOS diode at 20 uA and vtau with a 2/1 PMOS diode from vdd at 2 uA, put 1.0 V on vthr_syn and hold iout at 1.2 V in place of a membrane.

Specification
-------------

Every binding row must hold on the extracted netlist at the seven corners of ``signoff/cam_tag.limits.toml``, all at 3.3 V: tt at 27 C, ss at -40 C and 85 C with high R and C, ff at -40 C and 85 C with low R and C, sf at -40 C and fs at 85 C. The two locked pattern rows must also hold over 20 fixed-seed mismatch samples at tt. The rows keeper_ratio, match_pattern_corners, write_read_pattern_corners, search_time, read_swing, read_disturb and write_time are the project's own, in ``signoff/cam_tag.toml``, and run at the seven corners without samples. The two goal rows are stretch rows and gate nothing.

=========================================== ================ ============ =================== ======
Row                                         Limit            Worst figure Where               Run
=========================================== ================ ============ =================== ======
match_pattern (search.errors)               0 errors         0            every sample        E
match_pattern_corners (search.errors)       0 errors         0            every corner        D
write_read_pattern (memory.errors)          0 errors         0            every sample        A
write_read_pattern_corners (memory.errors)  0 errors         0            every corner        C
search_cycle (search.cycle_ns)              at most 100 ns   20 ns        every corner        D
search_time (search.time_ns)                at most 11 ns    6.22 ns      ss_hot              D
keeper_ratio (keeper.keeper_ratio)          at least 10      28.16        fs_hot              A
read_swing (memory.read_swing_v)            at least 2.21 V  2.822 V      ss_cold             C
read_disturb (memory.read_disturb_v)        at most 0.65 V   0.398 V      ff_hot              C
write_time (memory.write_time_ns)           at most 40 ns    0.632 ns     fs_hot              C
search_cycle_goal (search.cycle_ns)         at most 20 ns    20 ns        every corner, met   D
search_energy_goal (search.energy_pj)       at most 2 pJ     14.23 pJ     ff_hot, missed      D
=========================================== ================ ============ =================== ======

Run A is ``signoff run signoff/cam_tag.toml`` at commit b5e5726, which ended in SIGNOFF PASS on the netlist that Magic extracts from the layout (2470 fF of wiring), with the earlier 100 ns schedule. The keeper bench has not changed since and the layout only by its labels, but the memory bench has since gained the wd buffers, so run A's samples of write_read_pattern are of the earlier memory bench. Run D is ``signoff sim signoff/cam_tag.toml search --samples 0 -j 4`` and run E the same with ``--corner tt`` over the 20 samples, both at commit e77a1b0, before the wd buffers were added to the search bench. The full sign-off of this schedule is the one that ``.ci/run`` makes.

In run D the smallest matched step of v1 is 1.072 V (ss_cold), against the 0.720 V required, and the smallest iout peak 0.73 uA (ss_cold), against 2 nA. search.time_ns ranges from 4.01 ns (ff_cold) to 6.22 ns (ss_hot, of which 2.91 ns precharge and 3.31 ns evaluate). The energy of a search that misses every word ranges from 12.82 pJ (ss_cold) to 14.23 pJ (ff_hot), and is 13.67 pJ at tt, against 4.91 pJ on the schematic at tt, because the extracted netlist adds the wiring capacitance that the schematic lacks. In run E the smallest step is 1.014 V, the smallest iout peak 2.99 uA, search.time_ns at most 5.11 ns, and the energy 13.35 pJ to 13.78 pJ. The keeper ratio ranges from 28.16 (fs_hot) to 35.67 (sf_cold) in run A.

Run C is ``signoff sim signoff/cam_tag.toml memory --samples 0 -j 2`` at commit 48d4d42 on the extracted netlist, which meets every memory row at the seven corners with no bit read wrong.

======= ============= =============== ============== =========
Corner  read_swing_v  read_disturb_v  write_time_ns  energy_pj
======= ============= =============== ============== =========
tt      2.822         0.369           0.531          9.12
ss_cold 2.822         0.328           0.526          8.24
ss_hot  2.842         0.382           0.620          9.05
ff_cold 2.826         0.336           0.471          8.50
ff_hot  2.825         0.398           0.526          9.26
sf_cold 2.839         0.333           0.452          5.63
fs_hot  2.830         0.384           0.632          14.95
======= ============= =============== ============== =========

Memory rows
~~~~~~~~~~~

The column reads bl alone, through an inverter of 1/0.5 NMOS and 2/0.5 PMOS. Its input-low level, where its gain is -1, is lowest at sf_cold (1.09 V), so a line that must read low has to fall to 1.09 V while its partner stays at VDD. read_swing therefore requires a split of at least 3.3 V - 1.09 V = 2.21 V, and requires it of both lines, whichever the stored value discharges. By hand, the line on the side of the stored 0 is discharged by the access and pull-down NMOS in series, 148 uA at tt with the line at vdd/2. The line carries 23.7 fF of wiring in the extraction and 7.4 fF of device capacitance (four access drains, the precharge and write-driver drains and the read inverter's gates), 31.1 fF in all. It falls by VDD in C V / I = 0.69 ns, well inside the 34.5 ns from wl's rise to the sample. The other line floats once pch_n has risen and follows its partner down through their 5.35 fF of coupling, by 3.3 V x 5.35 fF / 31.1 fF = 0.57 V. The split is thus 2.73 V by hand against 2.82 V at tt in run C.

A read must leave the stored value and its noise margin intact. The node holding 0 must therefore stay below the threshold of the pull-down NMOS that it drives, so that the node holding 1 is not pulled down at all. The threshold of the 1/0.5 NMOS, taken at 0.1 uA per square and a 50 mV drain voltage, is lowest at ff_hot (0.65 V), which is the read_disturb limit. It lies well under the latch's trip point (1.09 V at sf_cold), and the margin between them covers the cell's mismatch, which the memory rows do not sample. By hand, with the bit line held at VDD, the access NMOS in saturation and the pull-down in its linear region carry one current, (k_a/2)(VDD - dV - Vt)^2 = k_d ((VDD - Vt) dV - dV^2/2). The cell ratio k_d/k_a = (1/0.5)/(0.6/0.5) = 1.67 and the model's Vt of 0.84 V at tt give dV = 0.52 V, and the kit's model gives 0.42 V at DC. The bit line falls within the first nanosecond of the read, before the node reaches that level, and run C measures 0.37 V at tt.

wl is high for 40 ns between its vdd/2 points (45.5 ns to 85.5 ns), and write_time must not exceed that pulse. Once q and qb have crossed and stand on their new sides of vdd/2, the latch completes the write by itself after wl falls. By hand, the node being pulled low carries 13.7 fF (9.35 fF of wiring on q of cell 0_0 and 4.36 fF of device capacitance). At vdd/2 the access NMOS draws 139 uA from it against 58 uA from the pull-up at tt, so the node falls by VDD/2 in 13.7 fF x 1.65 V / 81 uA = 0.28 ns once wl is fully high, 0.5 ns after the figure starts. The hand value thus lies between 0.28 ns and 0.78 ns, and run C measures 0.53 ns at tt.

Four changes to the design were each applied once, at tt, to a scratch copy of the netlist to check that the memory rows see them. None is kept as a fault. Each ran on the schematic edited by hand and on the extracted netlist of the layout edited by hand. The latter ran as a schematic with the probes renamed as the sign-off renames them, and unchanged it gives the figures of run C. The two changes that pass at tt also ran at the other six corners on the same edited netlist.

==== ========================================= ================ =========================== ===================
Case Change                                    Schematic, tt    Extracted                   Caught by
==== ========================================= ================ =========================== ===================
a    bit-line precharge of column 3 removed    swing 2.32 V     swing 2.24 V at tt, 2.10 V  read_swing at
                                                                at ss_cold, 2.18 V at       ss_cold and fs_hot
                                                                fs_hot
b    q access NMOS of cell 1_2 widened from    disturb 0.27 V   disturb 0.63 V at tt, 0.72  read_disturb at
     0.6 to 2.4 um                                              V at ss_hot and fs_hot      ss_hot and fs_hot
c    q pull-down NMOS of cell 2_5 narrowed     disturb 0.25 V   disturb 0.71 V at tt        read_disturb
     from 1 to 0.42 um
d    column 0's write-data inverter with gate  8 errors, write  0 errors, write time 54.5   write_time, and
     and drain swapped                         time 54.5 ns     ns at tt                    write_read_pattern
                                                                                            on the schematic
==== ========================================= ================ =========================== ===================

The swapped inverter of case d leaves wdb floating and drives wd against the bench's buffer, so a write of 1 pulls both bit lines of column 0 low. The cell's nodes cross at once but stay below vdd/2 until wl falls, and write_time reads the cell as unwritten. The extracted cells then settle to the written value, so no bit reads wrong there.

The sign-off misses these changes where listed:

* Cases a and b at tt. Without precharge, the access NMOS of the cell holding 1 charges its bit line to VDD less a threshold (2.24 V at tt), which still splits the pair by more than the read inverter needs. The threshold is higher at ss_cold and fs_hot, where read_swing fails. The 2.4 um access NMOS of case b raises the static disturb to 1.13 V by hand, but the bit line discharges within a nanosecond, so the node peaks at 0.63 V at tt and exceeds the limit only at the hot corners with slow NMOS.
* Cases a, b and c on the schematic at tt. The schematic's bit lines carry neither wiring nor junction capacitance, so they discharge in a fraction of a nanosecond and leave little disturb, and the cell alone charges an unprecharged line. The sign-off judges the extracted netlist.

Faults
~~~~~~

Two planted faults must each fail match_pattern. search_line_swapped (``tests/faults/search_line_swapped.patch``) exchanges sl and slb of column 3 where the array meets them, and read 32 to 37 errors over the 20 samples in run A. compare_stack_open (``tests/faults/compare_stack_open.patch``) leaves out the via2 that joins the drain of the sl-side compare stack (ml/sl/c1) of word 0, bit 0 to its match line. Word 0 then reads a match for key 0xF1 against its stored 0xF0, a search of the complements in which that stack alone should discharge ml0. ``signoff sim signoff/cam_tag.toml search --corner tt --samples 0`` on a patched copy of commit e77a1b0 read 1 error, and search_time read 15.93 ns, because the line never fell. LVS fails on both patched layouts as well, and a netlist that LVS has not matched keeps only the names of the nets labelled in the top cell. Labels name v1 on its metal 4 wire to C1, the match lines ml0 to ml3 on their metal 3 tracks in the row periphery, and the bit lines bl0 to bl7 and blb0 to blb7 on their metal 4 lines in the bit-line strips.

The synapse pair's vthr_syn side with its drain open reads no error, because at the bench's 20 uA the pair runs in strong inversion and that side never conducts. ``tests/test_cam_benches.py`` keeps this case as a listed miss (a strict expected failure) until the synapse's own sign-off replaces this synapse in the neuron tile.

Crossings
~~~~~~~~~

``studies/cam_tag_crossings.sh`` runs the search, memory and keeper benches once on the extracted netlist at the crossings that the specification's ranges allow, outside CI, and every row held at each. The search runs of the first three crossings were repeated at commit 3ea1848 with the final search bench, because the script's first runs of them began before the wd buffers were merged. The other runs are the script's, at commits 333e51f to f417fd4, whose benches and layout are those of 3ea1848.

================ ======== ======= ======= ======== ========= ======== ========= ======
Crossing         errors   step    time    energy   swing     disturb  write     keeper
                 (both)   (V)     (ns)    (pJ)     (V)       (V)      (ns)      ratio
================ ======== ======= ======= ======== ========= ======== ========= ======
ss -40 C 3.0 V   0, 0     0.999   5.46    10.77    2.591     0.294    0.553     33.32
ss -40 C 3.6 V   0, 0     1.138   4.51    16.03    3.072     0.357    0.506     29.38
ff 85 C 3.0 V    0, 0     1.329   5.53    11.51    2.575     0.366    0.543     34.28
ff 85 C 3.6 V    0, 0     1.508   4.72    17.68    3.075     0.427    0.508     31.34
sf -40 C 3.0 V   0, 0     1.218   4.97    10.52    2.568     0.308    0.465     39.14
fs 85 C 3.0 V    0, 0     1.086   6.14    11.06    2.580     0.342    0.679     28.82
ss, low R and C  0, 0     1.319   5.66    13.32    2.843     0.360    0.567     32.79
ff, high R and C 0, 0     1.159   4.60    14.17    2.825     0.373    0.497     32.64
================ ======== ======= ======= ======== ========= ======== ========= ======

The errors column gives search.errors and memory.errors. The smallest iout peak, 270 nA at ss -40 C and 3.0 V, stays above the 2 nA required. The least read swing, 2.568 V at sf -40 C and 3.0 V, is judged against the limit reasoned at 3.3 V. The read inverter's input-low level at 3.0 V was not worked out.

Layout
------

.. figure:: figures/cam_tag_layout.png

   The layout, drawn by ``doc/figures/render_layout.py`` from ``build/gds/cam_tag.gds``. The 4 by 8 array fills the upper left with the row periphery on its right. The bit-line and search-line strips stand under the columns, the latch and the synapse continue the lowest row to the right, and C1 stands at the lower right. The four match tracks (orange, metal 3) run to the right edge, and metal 4 lines (green) run down the columns.

The block is 206.57 by 90.875 um (18772.0 um2), as ``sadel.cam.layout.layout().bbox()`` gives it. Every tile is a strip of ``sadel.strip``. Its NMOS stand upright in a p+ ring on vss at the bottom, its PMOS stand upside down in an n+ ring on vdd at the top, and the channel between the rings holds one metal 3 track for each net. The tile's edges run along the middle of its rings' outer sides, so tiles placed side by side or mirrored above each other share a ring side.

The array lies at the origin with word 0 at the bottom and words 1 and 3 mirrored, so words 0 and 1 share an n+ ring side and words 1 and 2 a p+ one. Each word's row periphery abuts the array on the right and carries the match line on. Under each column a mirrored bit-line strip shares word 0's p+ ring, and a search-line strip under it shares the bit-line strip's n+ ring. The latch and the synapse continue the search-line row to the right, and C1 stands 2 um beyond the synapse, its bottom plate tied to the synapse's p+ ring. The p+ rings are thus one vss net on metal 1 and the n+ rings one vdd net, tied at the left edge of each tile row to a vss and a vdd strap on metal 2. One HVI marker covers all the tiles. Above the latch and the synapse lies an area that carries only the match tracks and the mlb lines.

====== ================================================================================================
Layer  Use
====== ================================================================================================
met1   ring metal over the tap rings, gate landings, source straps to the rings, drain-to-source joins
       within series stacks, the supply ties at the left edge, C1's bottom-plate tie
met2   device drain bars, vertical stubs from each terminal to its net's track, the vdd and vss straps
met3   one 0.4 um track for each net in a strip's channel on a 0.8 um pitch, the pins on the left and
       right edges, C1's bottom plate
met4   0.4 um lines that cross strips from edge to edge: bl, blb, wd, rd, sd, sl and slb of each
       column at 2 um to 14 um from its left edge, pre_n, each word's mlb down to the latch, lat, evt,
       the synapse biases and iout, v1 to C1's top plate, and the pins on the top and bottom edges
====== ================================================================================================

====== ====== ================================================================================
Edge   Layer  Pins
====== ====== ================================================================================
left   met3   wl0 to wl3, we, pch_n, se
bottom met4   wd0 to wd7, rd0 to rd7, sd0 to sd7, lat, evt, vw, vtau, vthr_syn, iout
bottom met2   vdd, vss
right  met3   match0 to match3
top    met4   pre_n
====== ====== ================================================================================

Tile sizes are the pitches at which the tiles are placed, between the middles of their outer ring sides, and C1's is its drawn extent. The bit cell, the bit-line strip and the search-line strip take the widest of their three widths, so the column lines stay straight. The bit cell and the row periphery share one frame of ring and channel heights, and the search-line strip, the latch and the synapse another.

================= ================================= ================= =====
Tile              Cell                              Size (um)         Count
================= ================================= ================= =====
bit cell          ``cam_bit``                       17.525 x 13.85    32
row periphery     ``cam_row_0`` to ``cam_row_3``    16.415 x 13.85    4
bit-line strip    ``cam_column_bitline``            17.525 x 14.13    8
search-line strip ``cam_column_search``             17.525 x 18.93    8
match latch       ``cam_gate``                      34.725 x 18.93    1
synapse           ``cam_synapse``                   8.905 x 18.93     1
C1                ``cap_mim_m3_1_w15p66_l15p66``    17.14 x 15.94     1
================= ================================= ================= =====

Views
-----

========== ============================================ ===================================================
View       File                                         Built by
========== ============================================ ===================================================
schematic  ``cells/cam_tag.spice``                      ``sadel.cam.circuit`` (``make layout``)
layout     ``build/gds/cam_tag.gds`` (not committed)    ``sadel.cam.layout`` (``make layout``)
abstract   ``lef/cam_tag.lef``                          ``Cell.write_lef``, held to a fresh build by
                                                        signoff's rebuilt check
benches    ``benches/cam_tag/search.sp``, ``memory.sp`` ``sadel.cam.patterns``
========== ============================================ ===================================================
