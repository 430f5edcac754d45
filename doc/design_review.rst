Design review
=============

The table holds every case raised against the plan (SADEL architecture) and its specification, from the first review of the plan (Design review of the first plan), from the second review that followed it, from the building of the library cells (cases numbered 3), from the neuron's sizing, benches and layout (cases numbered 4), from the tag array's layout (cases numbered 5) and from the review of the signed-off first release, which read every check and test of the project's own and drew 99 random generator sizes (cases numbered 6), and from the review of the signed-off neuron, which ran an independent deck on its extracted netlist and 16 random mutants of its schematic (seed 1226, tt) (cases numbered 7), from the review of the signed-off tag array, which ran a second deck for its energy and 8 random mutants of its schematic (seed 1226, tt) (cases numbered 8), and from the review of the second-release plan and the building of the DPI synapse and the CAM array (cases numbered 9). A case is entered once it has been checked against the plan, by hand or by the shortest simulation that shows it. The status column says where the project stands on each, and a case whose part is not built yet keeps its rule here and its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 26 20 10

   * - #
     - Severity
     - Case
     - Rule for the design
     - Test or run
     - Status
   * - 1.1
     - serious
     - The planted mirror fault drew MN7 under the 0.42 um minimum width, so its build crashed instead of failing a row.
     - MN7 is drawn at 0.5/8 in the patch, and a rate step in which the neuron stops firing prints a rate of 0.
     - The mirror_mis_sized fault must fail spec:rate_linearity. ``signoff run signoff/lif_neuron.toml`` caught it at 12.2 % to 20.4 % (ss_cold worst) against 3.12 % to 3.62 % without it, and ``tests/test_neuron_measure.py`` gives a window without spikes a rate of 0.
     - fixed
   * - 1.2
     - serious
     - The paper's equations leave out the refractory fall of Vout, so the sizing module's rate was 24 % above simulation.
     - The period is t_low + t_high + t_refr, with the membrane's parasitics added to Cmem.
     - ``tests/test_neuron_benches.py`` holds the sizing module's period, t_high and rate to an ngspice run of the schematic at 5 nA within 15 %. The full form gives 3.60 kHz at 5 nA against 3.62 kHz simulated.
     - fixed on the schematic
   * - 1.3
     - moderate
     - A MIM unit sized at 2.0 fF/um2 of drawn area is 4.3 % high, because the kit's model adds 0.15 um to each side.
     - Capacitance is stated with the kit's expression C = ca (W + 0.15)(L + 0.15), so a 0.1 pF unit is 6.92 um square.
     - ``tests/test_mim_capacitance.py`` and the row mim_unit_capacitance of the primitives sign-off, which measures 101.02 fF between the plates against 99.97 fF stated.
     - fixed
   * - 1.4
     - serious
     - Precharged match lines read "match", so a combinational any-match gated by evt passes misses to the synapse.
     - The any-match is latched at the end of evaluation and evt gates only the latched value.
     - The search bench (``benches/cam_tag/search.sp``, written by ``sadel.cam.patterns``) counts a C1 step of 5 mV or more on a miss with an event in ``errors``. Until commit e77a1b0 it put evt on every miss key, single-bit misses included, and counted none on the schematic, and none on the extracted netlist at the seven corners and over the 20 samples (``signoff run signoff/cam_tag.toml`` at commit b5e5726). The same run plants search_line_swapped, which exchanges sl and slb of column 3 in the array, and match_pattern then reads 32 to 37 errors over the 20 samples. On the 20 ns schedule evt is high from 20 ns to 60 ns, while the match lines are precharged, on seven misses: the first single-bit miss after each tag's match, so that the latch must let go of the match, and the all-zero, all-one and all-zero keys. ``signoff sim signoff/cam_tag.toml search`` at commit e77a1b0 counts no error at the seven corners and over the 20 samples at tt (runs D and E of the datasheet).
     - fixed
   * - 1.5
     - moderate
     - The synapse was judged by iout against its resting value, which sits at the simulator's gmin floor.
     - Each event is judged by the change of the C1 node across its own pulse.
     - ``sadel.cam.measure`` judges each event by the C1 step across its own pulse, and ``tests/test_cam_measure.py`` holds the limits on both sides. ``tests/test_cam_circuit.py`` holds the synapse's step for the bench's 20 uA weight and 40 ns pulse within 20 % of the hand value of 1.44 V. On the extracted netlist the smallest matched step is 1.013 V over the samples and 1.071 V over the corners, against 0.720 V required (``signoff run signoff/cam_tag.toml`` at commit b5e5726).
     - fixed
   * - 2.1
     - serious
     - Judging the synapse by the C1 step alone passes a synapse that delivers no current. With a 1 uA weight, a 50 ns pulse and C1 = 0.5 pF the step is 100 mV, and the output PMOS then has Vsg = 0.1 V. An output PMOS left unconnected passes as well.
     - After each matched event the search bench also measures iout and requires a peak of at least 2 nA at every corner. Each miss counts in ``errors``.
     - ``sadel.cam.measure`` counts a matched event whose iout peak is under 2 nA, and ``tests/test_cam_measure.py`` holds 1.9 nA and 2.1 nA on either side. The synapse's C1 falls by 1.07 V to 1.42 V on a match over the corners, and the output PMOS's iout peak is 14.0 uA at tt and 0.70 uA at ss_cold (``signoff run signoff/cam_tag.toml`` at commit 1ea0628). ``benches/review/synapse_output_pmos.sp`` gives the 2/0.5 output PMOS 18.0 uA at a source-gate voltage of 1.3 V and 2.1 pA at 0.1 V (tt, drain at 1.2 V), the two steps named in this case. A probe at tt on the schematic with the output PMOS's drain left open read ``errors = 4``, one for each matched event. On the extracted netlist the smallest iout peak is 2.96 uA over the samples and 0.70 uA at ss_cold (``signoff run signoff/cam_tag.toml`` at commits b5e5726 and 1ea0628). The probe was run on the schematic only.
     - fixed
   * - 2.2
     - serious
     - A synapse that ignores evt passes the search bench. If the gating AND loses its evt input, the latched any-match holds the input switch on from 70 ns to the next latch window of the 100 ns schedule, yet each event is judged only across its own evt pulse.
     - The search bench adds matching searches with evt held low for the whole cycle, starting from a settled synapse node, and counts a node change of 5 mV or more in ``errors``.
     - Until commit e77a1b0 the search bench ended with each stored tag searched once more with evt held low after the synapse had settled, and counted a C1 change of 5 mV or more in ``errors``. On that bench a probe at tt on the schematic with evt tied high inside the gate read ``errors = 30``, and the evt-low searches counted no error on the extracted netlist at the seven corners and over the 20 samples (``signoff run signoff/cam_tag.toml`` at commit b5e5726). On the 20 ns schedule every matching search without an event counts a C1 change of 5 mV or more from 6 ns to 20 ns, among them each tag searched with evt low and the latch open, and C1 rests through them because the matched events come last. They count no error at the seven corners and over the 20 samples at tt (``signoff sim signoff/cam_tag.toml search`` at commit e77a1b0, runs D and E of the datasheet). The probe was run on the earlier bench, on the schematic only.
     - fixed
   * - 3.1
     - moderate
     - The locked pair_offset and threshold_offset rows take 3 sigma over 30 fixed-seed samples, whose estimate of sigma spreads by about 13 % (one standard deviation). On the input pair, whose 3 sigma by the kit's Pelgrom term is 18 mV against a 20 mV limit, the same 30 seeds gave 10.75 mV on the schematic and 18.52 mV on the extracted netlist, which lists the devices in another order, so the same draws land on other devices. A design at the limit can pass or fail by the draw.
     - A row's margin is judged against the hand value or a run of 300 samples, not against the 30-sample figure alone. The neuron's threshold_offset budget (21 mV at 3 sigma against 40 mV) keeps that margin.
     - ``signoff sim signoff/primitives.toml pair --schematic --samples 300`` gave sigma 6.14 mV and 3 sigma 17.90 mV against 6.0 mV by hand, and ``tests/test_benches.py`` holds the 300-sample sigma within 15 % of the hand value.
     - recorded; the rows are locked
   * - 3.2
     - moderate
     - A guard ring ties only the diffusion within Magic's latch-up reach of its contacts, 14.915 um for LU.2 and LU.3, so a device that is large in both directions fails DRC in its ring. A cross pair of 28.06/7.18 and an ABBA pair of 28.065/2.69 x 6 failed in a random draw of composites.
     - ``guard_ring`` refuses a cell with diffusion beyond the reach and names the distance.
     - Magic passed an NMOS of 40 fingers of 28.43/0.5 (reach 14.915 um) and failed 28.44/0.5 (14.917 um), and ``tests/test_ring_size.py`` holds both sizes for each 5 V device.
     - fixed
   * - 3.3
     - moderate
     - In a cross pair the two rows can stand closer than the implant spacing (nsdm.1, 0.38 um), which five NMOS pairs of a random draw of 40 composites broke.
     - The generator draws one implant over both rows, as it draws one n-well.
     - The same draw passed DRC after the change, and ``tests/test_composites.py`` checks the merged implant at one of the failing sizes.
     - fixed
   * - 3.4
     - moderate
     - The plan holds the MIM array's stated capacitances to a measurement of its extracted netlist within 3 %. With a met4 cross over every unit, Cr of the neuron's array measured 3.71 % over its stated 199.94 fF, and 3.09 % without the dummy ring. Each unit's own met4 added about 2.3 fF, and vout's way to its port ran over a dummy's vss plate.
     - Each top plate is strapped on one via3 row, as the single unit is, and the router prices a step over another net's bottom plate at three times one along a gap.
     - ``tests/test_mim_capacitance.py`` measures each group between its two nets: Cmem +1.89 %, Cfb +2.03 % and Cr +2.97 %, and ``signoff run signoff/primitives.toml`` keeps mim_ratio_error at 0.402 % at its worst corner.
     - fixed, with little margin on Cr
   * - 4.1
     - serious
     - With ngspice's default tolerances and a largest step of 1 us, vout fell in one step after each spike and the membrane was never reset, so the supply bench read intervals of about 112 us in place of 276 us. A 0.5 us step failed the same way, and 0.2 us was 0.2 % off.
     - Every neuron bench runs with ``reltol = 1e-4`` (the configuration's [spice] options) and a largest step of 0.5 us.
     - At reltol = 1e-4 the spike times at 0.1 us, 1 us and 2 us steps agreed with a 0.05 us run at default tolerances within 0.3 %, and ``tests/test_neuron_benches.py`` holds the benches' step to a 0.1 us run within 0.1 %.
     - fixed
   * - 4.2
     - moderate
     - A rate taken as the spike count over a fixed window is quantised by one spike in the count, about 20 % at 2 nA in a 3.4 ms window, which alone would exceed the 10 % linearity row.
     - The rate counts the whole intervals between the first and the last spike of the window over their span, and a window with fewer than two spikes gives 0.
     - ``tests/test_neuron_measure.py`` (no spike and one spike give 0, three spikes give 2 / (t3 - t1)).
     - fixed
   * - 4.3
     - moderate
     - The refractory bench reads 20.1 us at 50 nA against the plan's t_refr of 15.7 us, because Cfb then couples more current out of the membrane than Iinj brings in and the membrane falls until vout reaches ground, and 329 us at 2 nA against 392 us, because MN4 at a high drain voltage carries more than its diode. The range is 16.4 at tt against 25 by the formula, and 15.4 at ss_cold.
     - The sizing module adds that tail and the bench's 5 mV rise as ``refractory_as_measured``. The range is judged on the bench's figure.
     - ``tests/test_neuron_benches.py`` holds the five steps within 20 % of ``refractory_as_measured`` at tt.
     - recorded
   * - 4.4
     - minor
     - The stretch row rate_linearity_goal (2 %) is missed at 3.12 % to 3.62 % on the extracted netlist (2.78 % to 3.20 % on the schematic). The dead time of t_high and t_refr, about 20 us, is an eighth of t_low at 8 nA.
     - None while Cr keeps its two units. The full form gives 2.35 % with one unit and 1.53 % with none.
     - ``signoff run signoff/lif_neuron.toml`` and ``python -m sadel.neuron.sizing``.
     - recorded; a stretch row
   * - 4.5
     - minor
     - The stretch row area_goal (2000 um2) is missed at 2488.6 um2. Both islands lie under the MIM array, so the block is the array (2220 um2 with its ring of dummies, 865 um2 without) and the via stacks that take its ports down outside its plates.
     - None while the array keeps its dummy ring, which the plan asks for at the edge of every MIM array.
     - ``signoff run signoff/lif_neuron.toml`` (lif_neuron.area_um2).
     - recorded; a stretch row
   * - 5.1
     - serious
     - Under a planted layout fault the extracted netlist no longer matches the schematic, and Magic then names only the nets that carry a label. The search bench reads v1, the synapse's C1 node inside the block, so the swapped-line fault would end in a bench that cannot find its probe rather than in a failed match_pattern.
     - An inner net that a bench probes is labelled on its own metal in the top cell (``Cell.add_label``), so every extracted netlist of the block names it.
     - ``sadel.cam.layout`` labels v1 on its metal 4 line to C1's top plate. The fault entry search_line_swapped requires spec:match_pattern to fail, and in ``signoff run signoff/cam_tag.toml`` at commit b5e5726 it failed that row with 32 to 37 errors over the 20 samples, with LVS failing on the patched layout as well. Since commit 268a473 the top cell also labels ml0 to ml3, which the search bench probes for its times, and bl0 to bl7 and blb0 to blb7, which the memory bench probes for its read swing. The second fault, compare_stack_open, fails LVS too and read 1 error at tt on a patched copy of commit e77a1b0 (case 8.1).
     - fixed
   * - 5.2
     - moderate
     - search_cycle reads ``search.cycle_ns``, the bench schedule's cycle of 100 ns, not a measured delay, so the row is met whatever the block's speed.
     - The pattern rows carry the timing. In the 100 ns schedule the bench samples match0 to match3 at 68 ns, 28 ns after sl and slb rise, and lat closes at 95 ns, so a block too slow for the cycle fails match_pattern, not search_cycle. Since the 20 ns schedule the row search_time holds the measured delay (case 8.2).
     - match_pattern is 0 on the extracted netlist at the seven corners and over the 20 samples (``signoff run signoff/cam_tag.toml`` at commit b5e5726). The single-miss match line's fall time was not measured on its own. Since commit e77a1b0 it is, as search.evaluate_ns (case 8.2).
     - recorded; the row measures no delay, and search_time does (case 8.2)
   * - 5.3
     - minor
     - The stretch row search_energy_goal (2 pJ) is missed at 11.88 pJ (ss_cold) to 12.80 pJ (ff_hot) after extraction, against 3.79 pJ to 4.96 pJ on the schematic. Extraction adds 2470 fF of wiring capacitance in all. Summed over the extracted netlist's capacitors that touch them, with a coupling capacitor counted on both its nets, the nets that swing in the all-one search carry about 607 fF: ml 214 fF over the four words, sl 200 fF over the eight columns, mlb 96 fF, the drivers' inner sl nodes 63 fF and match 35 fF. At C VDD^2 that is about 6.6 pJ of the 7.8 pJ to 8.1 pJ that extraction adds.
     - None in this release. The locked limit gates nothing, and a smaller figure needs less switched wiring or a lower search-line swing.
     - ``signoff run signoff/cam_tag.toml`` at commit b5e5726 (search.energy_pj). The capacitance sums are from the netlist that ``signoff sim signoff/cam_tag.toml search --corner tt --samples 0`` extracted at commit e1f1655, from the same layout.
     - recorded; a stretch row
   * - 5.4
     - minor
     - The tag array's spec stage is the longest stage of CI, and the search bench's 2 ns print step set how many time points its transient kept (8197 on the extracted netlist at tt).
     - The tag benches take a 5 ns print step (``TRAN_STEP`` of ``sadel.cam.patterns``). Every input ramps over 1 ns, and ngspice still steps at each breakpoint and by its own error control. The 20 ns schedule keeps the 5 ns step (case 6.14).
     - On the 100 ns schedule at tt on the extracted netlist, the 2 ns and 5 ns steps gave a matched step of 1.2314 V and 1.2303 V, an iout peak of 14071 nA and 13994 nA, an energy of 12.273 pJ and 12.359 pJ, 8197 and 5982 time points, and 88 s and 77 s of simulation (``signoff sim signoff/cam_tag.toml search --corner tt --samples 0`` on each bench, the two run side by side on one thread each while the test suite ran).
     - changed; figures within 0.7 %, 12 % less time
   * - 5.5
     - minor
     - The bit cell is 17.525 by 13.85 um (242.7 um2) and the block 18772 um2. Each strip gives every net a metal 3 track and every tile its own rings, and the bit cell is widened to the column strips' width so that the column lines run straight.
     - None; the specification has no area row for the tag block. A denser bit cell would share diffusion and tracks across cells, which strips do not.
     - ``sadel.cam.layout.layout().bbox()`` and the bit tile's ``tile`` info, read from the layout built at commit b5e5726. ``tests/test_cam_layout.py`` holds the tiles' shared widths and heights, not these sizes.
     - recorded; no row
   * - 6.1
     - serious
     - The lock gained the synapse's and the array's limits and a new pending list, so the lock check failed every configuration.
     - ``signoff/dpi_synapse.limits.toml`` and ``signoff/cam_array.limits.toml`` are exact copies of the locked files, and ``signoff/pending`` holds the locked rows.
     - ``signoff lock`` passes (LOCK PASS), and so does the lock check of ``signoff run`` on all three configurations at commit 1ea0628.
     - fixed
   * - 6.2
     - serious
     - The capacitance tests ran ``python -m sadel layout`` in the project's root and rewrote the committed cells/, so the schematic's freshness test could not fail when it ran after them. The Verilog-A test read the layout that this build left in build/gds, so it passed only after the capacitance tests.
     - No test writes into the project. One layout build per test run goes to a temporary folder, and the configurations take the layout folder from their ``gds`` entry of [vars], which the tests set with ``-D``.
     - ``tests/test_determinism.py`` holds every netlist in cells/ to what the generators write now. In a full ``make test`` on a clean clone of commit f44fbe6 with a line appended to ``cells/nfet_g5v0d10v5_w2_l4_f1.spice`` it failed and named that file, and nothing else failed. A clean clone of commit b357bf6, before the tests built their own layout, failed five Verilog-A cases with no ``build/gds/lif_neuron.gds``.
     - fixed
   * - 6.3
     - moderate
     - The guard-ring check's 1 um contact reach and five of its branches (mcon reach, li over the cuts, metal 1 over mcon, metal 1 closure, a gate under neither implant) were untested, so changing the reach to 0.5 um or 2 um, or deleting any branch, left every test passing. One message covered a licon and an mcon without li.
     - A case one grid step each side of every limit, and a message of its own for each kind of miss. A licon and an mcon without li are told apart.
     - ``tests/test_guard_ring_check.py`` with the cases of ``tests/cases/guard_ring_cases.py``: stretches of 1.005 um (miss) and 0.995 um (ok) from the nearest licon and mcon, a cut without li of each kind, an mcon without metal 1, metal 1 cut by 5 nm and a gate without implant. Each test asserts its own message and the absence of the others. A reach of 0.5 um or 2 um, and the deletion of each branch, each failed at least one of them.
     - fixed
   * - 6.4
     - moderate
     - Three figures that pick a worst value were tested with the extreme in one place only: the tag array's smallest iout peak (always in the second matched event), its largest all-miss energy (always the later search) and the neuron's lowest vmem (equal in every file). A measure that read only that place would have passed.
     - Each is tested with the extreme first and last.
     - ``tests/test_cam_measure.py`` puts the low peak in the first and the last matched event and the costlier energy in the all-zero and the all-one search, and ``tests/test_neuron_measure.py`` the lowest membrane in the first and the last file. A measure that skips the first event, takes the last all-miss search or reads one file only failed them.
     - fixed
   * - 6.5
     - minor
     - A test held a killed ngspice run to 10 s of wall clock, which a slow machine could miss and a left-over process would pass.
     - A time-out is judged by the processes it leaves.
     - ``tests/test_mim_capacitance.py`` starts a fake ngspice that starts a child of its own, and after the time-out requires both processes to be gone.
     - fixed
   * - 6.6
     - minor
     - ``benches/review/synapse_output_pmos.sp`` was named nowhere and drew the output PMOS at 2/2 in place of the synapse's 2/0.5. Case 2.1 said that the output PMOS carries tens of uA.
     - The deck draws the real device at the two steps of case 2.1 and is cited there, and case 2.1 gives the measured peaks.
     - The deck gives 18.0 uA at a source-gate voltage of 1.3 V and 2.1 pA at 0.1 V (tt). ``signoff run signoff/cam_tag.toml`` at commit 1ea0628 gives an iout peak of 14.0 uA at tt and 0.70 uA at ss_cold.
     - fixed
   * - 6.7
     - moderate
     - ``pyproject.toml`` listed sadel, sadel.checks and sadel.neuron but not sadel.cam, which ``python -m sadel`` imports. Only the editable install hid it.
     - The build finds every package under sadel.
     - ``tests/test_package.py`` builds a wheel from a copy of the tree and requires every package of the tree in it. It failed with the old package list.
     - fixed
   * - 6.8
     - moderate
     - The mirror and the ABBA pair refuse every odd finger count, while their message and the manual said that every side but one needs an even count.
     - The message and the manual give the rule that the code keeps: an even count on every side, and a multiple of four on every side but two.
     - ``tests/test_composites.py`` checks the rule against the message with an odd count on one side only, in both orders, in the finger order and in the mirror, and with three sides off a multiple of four. Every count from 1 to 12 on two and three sides follows the stated rule (a one-off enumeration, not kept as a test).
     - fixed
   * - 6.9
     - serious
     - ``mim_array`` refused three of nine random arrays although other column counts route them, and one of them ran for over 300 s. Wire and via clearance looked up each nearby shape in a list of thousands of allowed shapes, which made a build take about 6 s.
     - Without ``columns`` the generator tries the default shape and then the other column counts in a fixed order, up to 120 builds in all (``ATTEMPTS_MAX``), before it refuses and names what it tried. The clearance check measures the distance before it looks in the list.
     - ``tests/test_mim_array.py`` builds all three arrays (8, 7 and 6 columns), checks their groups, plates and joins, and stops a search that cannot route at exactly the limit. ``signoff run`` with ``--only drc,lvs`` on a scratch configuration of the three at commit b357bf6 passed DRC and LVS. The signed-off array and every output of ``python -m sadel layout`` are byte-identical before and after. The groups of odd count in all three arrays lie further from the centre than their lone unit's nearest slot allows; ``test_searched_shape_centroids`` lists them as an expected failure. Since the default shape stopped being a strip (case 7.10), the 7-column array routes on its default, which ``test_drawn_shape_routes_on_its_default`` holds, and a fourth array drawn the same way (26 units at 11.83 um, routed on 6 columns after its default of 7 refuses every net order) takes its place in the search tests. The centroid miss lists all four.
     - fixed; off-centre odd groups listed
   * - 6.10
     - minor
     - The README's generator table gave the W range but not the 64-finger limit or the latch-up reach that refuses a large device in a ring.
     - The README gives both, with the sizes on either side of the reach.
     - ``tests/test_ring_size.py`` holds the reach (28.43/0.5 um x 40 accepted, 28.44/0.5 um refused).
     - fixed
   * - 6.11
     - minor
     - The neuron's and the tag array's measure tests each had their own copy of the waveform writer and the module runner.
     - One copy of each in ``tests/conftest.py``.
     - ``duplicates --change`` on the change.
     - fixed
   * - 6.12
     - minor
     - The README, the neuron's datasheet and the manual named the command behind a figure but not the commit it ran at, and comments and a test name sent the reader to the plan.
     - Every figure names its run and commit.
     - ``signoff run`` of the three configurations at commit 1ea0628 (SIGNOFF PASS on each), and the schematic, memory, pair, crossing and model runs that the documents name, repeated at that commit, gave the figures that the README, the neuron's datasheet and the manual state, but for the membrane's lowest point in the manual, now -0.054 V to -0.080 V in place of -0.055 V to -0.074 V.
     - fixed
   * - 6.13
     - minor
     - ``import sadel`` loaded the KLayout module for the LEF writer alone, 0.46 s and 91 MiB against 0.28 s and 31 MiB without it (best of ten runs of ``/usr/bin/time``, with other runs on the machine).
     - The KLayout module is imported where the LEF is written.
     - ``tests/test_package.py`` requires ``import sadel`` to leave klayout.db unloaded and the LEF writer to still work.
     - fixed
   * - 6.14
     - serious
     - On this machine ``.ci/run`` on a clean clone of commit 1eacb4a, pinned to two cores with an empty HOME, passed but took 93.5 min against the 60 min allowed: tests 419 s, sign-off 5182 s (tag array spec 3099 s and its fault 1728 s, neuron spec 186 s and faults 129 s, primitives spec 34 s) and the guard-ring check 8 s. The run recorded when the tag array landed took 36.7 min (tag array spec 1172 s and fault 648 s), and no bench has changed since. The tag array's search deck at tt, copied from this run, took 138 s on one free core here against the 77 s recorded then, and the neuron's and the primitives' spec stages took 2.3 and 2.8 times as long as then.
     - The tag array's benches run a shorter schedule, as far as every row still holds at every corner and sample, so that the whole stays within 60 min on the slower machine too.
     - ``.ci/run`` stage times, printed by each run. The project's CI passed on commit 76dce9f in 1949 s (32.5 min). The schedule is now shortened to a 20 ns search cycle (case 8.2). The search bench runs 4440 ns against 8750 ns, and its deck keeps about 6400 time points at tt on the extracted netlist, against 5982 before the complements' searches were added (case 5.4). The time of ``.ci/run`` on this machine with the shorter schedule is given in the closing note of the tag array's repairs.
     - within the hour on the CI machine; schedule shortened (case 8.2), and the time on this machine is in the closing note of the repairs
   * - 7.1
     - serious
     - A 10 nA leak into vmem (a probe on the extracted netlist) raised the rate to 7.46 kHz to 10.30 kHz over Iinj = 2 nA to 8 nA, five times the datasheet at 2 nA, while the linearity row, whose fit has a free intercept, read 0.46 %. No row held the rate itself.
     - The rate at Iinj = 5 nA is held between 2.8 kHz and 4.2 kHz (rate_5na), and the neuron must not fire between 0.5 ms and 2 ms at Iinj = 0 (silent_at_rest), each at every corner on the extracted netlist.
     - The same probe (10 nA into vmem from 2 us, in copies of the rate, rest and pulse benches, ``signoff sim signoff/lif_neuron.toml rate rest pulse --corner tt`` on a copy of commit e4b98ac) gave 7.49 kHz to 10.35 kHz, missing rate_5na at 8.98 kHz and silent_at_rest at 10 spikes.
     - fixed
   * - 7.2
     - serious
     - Cmem at half its units (a mutant at 4.5 units) gave 2.57, 5.99 and 8.97 kHz at 2, 5 and 8 nA, and no row saw it.
     - rate_5na, as in 7.1.
     - The fault cmem_halved draws the array's Cmem group at 4 units and must fail spec:rate_5na. ``signoff run signoff/lif_neuron.toml`` at commit fa78f72 caught it at every corner, 5.23 kHz to 6.91 kHz against 3.02 kHz to 3.98 kHz without it.
     - fixed
   * - 7.3
     - moderate
     - Cmem at twice its units (18) gave 1.12, 2.77 and 4.38 kHz, and the membrane no longer reset below ground. No row saw it.
     - rate_5na, as in 7.1.
     - The schematic with Cmem at 18 units (``signoff sim signoff/lif_neuron.toml rate pulse --schematic`` on a copy of commit e4b98ac) missed rate_5na at three of the five corners, 2.39 kHz to 3.25 kHz. No fault is kept for it, since cmem_halved guards the same row.
     - fixed
   * - 7.4
     - serious
     - Cr at half its units (1) shortened the refractory period by 35 %, to 204.6 us at 2 nA and 13.7 us at 50 nA, and refractory_range, a ratio that Cr scales at both ends, did not see it.
     - The refractory period is held between 17 us and 30 us at Irfr = 50 nA (refractory_50na) and between 280 us and 480 us at 2 nA (refractory_2na).
     - The fault cr_halved draws Cr at 1 unit and must fail spec:refractory_50na. ``signoff run signoff/lif_neuron.toml`` at commit fa78f72 caught it at ff_cold and ff_hot (15.49 us and 15.80 us). At tt it read 17.29 us, just inside the row, against 23.26 us without it.
     - fixed
   * - 7.5
     - moderate
     - MN7 drawn as a native device shortened the spike at 5 nA from 12.4 us to 10.1 us. No row held t_high or the pulse width, which vpw sets.
     - t_high at the nominal Ir and Iinj = 5 nA is held within 25 % of the sizing module's full form (t_high_sizing), and the pulse bench gives t_high and the width at Ir = 50, 100 and 200 nA for the datasheet.
     - The schematic with MN7 as nfet_05v0_nvt 2/4 (``signoff sim signoff/lif_neuron.toml pulse rate --schematic`` on a copy of commit e4b98ac) gave t_high of 6 ns to 23 ns, a ratio of 0.002 to 0.006, at four corners, and no whole spike in the window at ff_hot, so t_high_sizing fails at every corner.
     - fixed
   * - 7.6
     - moderate
     - The LEF obstructed metal 4 only where it was drawn, 70.6 of about 2100 um2 over the array, so a router could pass over the vmem plates, and it left metal 2 open over the islands.
     - The LEF obstructs metal 3 and metal 4 over the whole array and metal 2 over both islands.
     - ``tests/test_lef.py`` holds every drawn metal shape under an obstruction or a pin, the array's footprint obstructed on metal 3 and metal 4 and both islands on metal 2. The footprint and island cases failed on the old LEF.
     - fixed
   * - 7.7
     - minor
     - The Verilog-A model drew 3.82 nA from vdd at 5 nA against 55.63 nA extracted, and vpb changed nothing.
     - The model draws the amplifier's tail and MP4's branch from the vpb current by the 2/4 PMOS diode law.
     - ``tests/test_verilog_a.py`` holds the model's supply at 5 nA within 10 % of the extracted tt figure (54.51 nA against 55.67 nA) and its rise with the vpb current. Both failed on the old model.
     - fixed
   * - 7.8
     - moderate
     - The crossing runs left out slow transistors at -40 C and 3.0 V and fast ones at 85 C and 3.6 V.
     - ``studies/crossings.sh`` runs both.
     - ``studies/crossings.sh`` at commit 17c59f0: every row, the project's own included, held at all nine crossings. At ss, -40 C and 3.0 V the range read 14.14, and at ff, 85 C and 3.6 V the deviation read 3.88 %.
     - fixed
   * - 7.9
     - serious
     - Building the faults cmem_halved and cr_halved showed that the neuron's layout took the array's ports from the edges where the nominal array puts them. With 7 or 11 units the array's vmem port lay on its right edge, and the vmem run on metal 4 crossed the whole array, shorting vmem to vout and vss while DRC stayed clean.
     - Each port leaves the array from the edge it lies on and, where that is not the edge where its net comes down, rides a metal 3 ring of its own around the block. Every wire of the block's own routing may touch only its own net's shapes, so a route that would short raises ``GeneratorError``.
     - ``tests/test_neuron_layout.py`` builds the neuron with the nominal counts and with Cmem at 4, 8 and 12 and Cr at 1 and 3 units, and runs signoff's LVS on each. The five variants failed with shorts on the old layout, and all six match now, with DRC clean. The nominal GDS, netlist and LEF are byte-identical.
     - fixed
   * - 7.10
     - moderate
     - ``mim_array`` took as its default shape the one with the fewest empty slots, limited in width only, so every prime count from 3 up defaulted to a strip of one column, whose dummy ring costs more area (7 units take 27 slots in one column against 24 in four) and spreads each group from the centre.
     - Shapes more than twice as high as wide come after every other shape, and the default is the first shape tried.
     - ``tests/test_mim_array.py`` holds the order of shapes. The library's and the neuron's arrays, and every committed netlist, are unchanged.
     - fixed
   * - 8.1
     - serious
     - Each word of the search bench kept one tag, so every cell stored one value and only one of its two compare stacks could ever discharge the line. With the drain of word 0's sl-side stack in column 0 left open, the search bench read no error (a mutant of the schematic at tt), while the slb-side stack opened read 6.
     - The search bench first writes the tags' complements and runs their searches and single-bit misses, then the tags', so that every compare stack of every cell is the only conducting path of at least one searched miss.
     - ``tests/test_cam_patterns.py`` derives from the schedule, cell by cell, the stacks that a single-bit miss leaves alone, and requires all 64 (the tags' searches alone give 32). The fault compare_stack_open leaves out the via2 from that stack's drain to ml0 and must fail spec:match_pattern. On a patched copy of commit e77a1b0, ``signoff sim signoff/cam_tag.toml search --corner tt --samples 0`` read 1 error (word 0 matched key 0xF1 against its 0xF0) and search_time 15.93 ns, since the line never fell. ml0 to ml3, bl0 to bl7 and blb0 to blb7 are labelled in the top cell, so the faulted netlist keeps the names that the benches probe.
     - fixed
   * - 8.2
     - moderate
     - search_cycle read the schedule's 100 ns and measured no delay. On the extracted netlist at ss_hot, evaluation took 3.19 ns and precharge 2.90 ns, and a 20 ns schedule ran every search without an error.
     - The search bench prints search.time_ns, the largest precharge time (pre_n through vdd/2 to a line that was below vdd/2 reaching 90 % of vdd) plus the largest evaluate time (se through vdd/2 to the match output of a word that misses in one bit through vdd/2). The row search_time holds it under the 11 ns from se to the sampling of the match outputs. The search cycle is 20 ns.
     - ``signoff sim signoff/cam_tag.toml search --samples 0`` at commit e77a1b0: time_ns 4.01 ns (ff_cold) to 6.22 ns (ss_hot, 2.91 ns precharge and 3.31 ns evaluate), and 5.03 ns to 5.11 ns over the 20 samples at tt (the same command with ``--corner tt``). search_cycle_goal (20 ns) is met. ``tests/test_cam_benches.py`` holds both times on the schematic within 1 % of ngspice's own trig and targ measures of the same run, and ``tests/test_cam_measure.py`` the largest of each in both orders and a line that never gets there.
     - fixed
   * - 8.3
     - moderate
     - The energy figure took the all-zero search after a single-bit miss of 0x4C and the all-one search after it. A second deck read 13.71 pJ at tt against the 12.36 pJ reported.
     - energy_pj is the larger of the all-one search after the all-zero one and the all-zero search after the all-one one, and the measure fails when the schedule lacks either.
     - ``signoff sim signoff/cam_tag.toml search --samples 0`` at commit e77a1b0: 13.67 pJ at tt, 12.82 pJ (ss_cold) to 14.23 pJ (ff_hot) over the corners. ``tests/test_cam_measure.py`` puts the costlier search in either place.
     - fixed; search_energy_goal still missed
   * - 8.4
     - moderate
     - The memory row ran at tt only, over the samples, and the match row likewise, so neither pattern held at the other six corners in every run.
     - The rows match_pattern_corners (search.errors) and write_read_pattern_corners (memory.errors), each at most 0, run at the seven corners without samples.
     - ``signoff sim signoff/cam_tag.toml search --samples 0`` at commit e77a1b0: 0 errors at every corner.
     - fixed
   * - 8.5
     - moderate
     - The synapse pair's vthr_syn side with its drain open read no search error (step 1.2854 V against 1.2851 V), because at the bench's 20 uA the pair runs in strong inversion and that side never conducts.
     - None in this release. The synapse's own sign-off (the second release) replaces this synapse in the neuron tile.
     - ``tests/test_cam_benches.py`` runs the search bench on the schematic at tt with that drain open and requires an error. It stays a strict expected failure, a listed miss.
     - listed miss
   * - 8.6
     - moderate
     - The tag array's crossings were never run, yet the pending row for crossings had been dropped.
     - ``studies/cam_tag_crossings.sh`` runs the search, memory and keeper benches on the extracted netlist at ss -40 C and ff 85 C at 3.0 V and 3.6 V, sf -40 C and fs 85 C at 3.0 V, and ss with low R and C and ff with high R and C at 27 C.
     - ``studies/cam_tag_crossings.sh`` at commits 333e51f to f417fd4, with the search runs of the first three crossings repeated at commit 3ea1848: every row held at all eight crossings. search.time_ns was at most 6.14 ns (fs 85 C 3.0 V), the smallest matched step 0.999 V and iout peak 270 nA (ss -40 C 3.0 V), the least read swing 2.568 V (sf -40 C 3.0 V), the largest disturb 0.427 V (ff 85 C 3.6 V) and the smallest keeper ratio 28.82 (fs 85 C 3.0 V). The datasheet gives each crossing.
     - fixed
   * - 8.7
     - moderate
     - With the bit-line precharge of column 3 removed, reads stayed right and the memory energy rose 35 %, since no figure held the read level or the read time.
     - The memory bench prints read_swing_v, the least split of bl and blb at the read sample, and the row read_swing holds it at 2.21 V or more, VDD less the read inverter's lowest input-low level (1.09 V at sf_cold).
     - The change applied once to a hand-edited copy of the extracted netlist (``signoff sim signoff/cam_tag.toml memory`` as a schematic, commit 48d4d42): swing 2.24 V at tt, 2.10 V at ss_cold and 2.18 V at fs_hot, so read_swing fails at those two corners. At tt, and on the schematic (2.32 V), it is a listed miss, because the access NMOS of the cell holding 1 still charges its line to VDD less a threshold.
     - fixed at ss_cold and fs_hot; listed miss at tt
   * - 8.8
     - moderate
     - A cell's access device widened from 0.6 to 2.4 um, or its pull-down narrowed from 1 to 0.42 um, flipped nothing at tt, since no figure held the read disturb.
     - The memory bench prints read_disturb_v, the largest rise of a node holding 0 in the word being read, and the row read_disturb holds it at 0.65 V or less, the lowest threshold of the 1/0.5 pull-down NMOS (ff_hot), so that the node holding 1 is never pulled down. The limit was first set at 0.75 V, the latch inverter's input-low level, and lowered to 0.65 V to leave a margin for mismatch, which the memory rows do not sample, after the changes below had been run.
     - Each change applied once to a hand-edited copy of the extracted netlist at commit 48d4d42: the narrow pull-down gave 0.71 V at tt, caught; the wide access device 0.63 V at tt and 0.72 V at ss_hot and fs_hot, caught at those two corners only. On the schematic both read 0.27 V or less, since its bit lines carry no wiring or junction capacitance.
     - fixed, the wide access device at the hot slow-NMOS corners only
   * - 8.9
     - moderate
     - Column 0's write-data inverter with its gate and drain swapped wrote right and raised the memory energy 70 %, because the bench's ideal source on wd hid the load.
     - Both benches drive every wd pin through two logic-size inverters (1/0.5 NMOS, 2/0.5 PMOS), and the memory bench prints write_time_ns, wl through vdd/2 to the written cell's nodes crossing and staying on their new sides, held by the row write_time at 40 ns or less, the word-line pulse.
     - The change applied once at tt (commit 48d4d42): write_time read 54.5 ns, the rest of the cycle, on the schematic and on the extracted netlist, so the row fails; the schematic also read 8 pattern errors. Run C of the datasheet gives 0.45 ns to 0.63 ns at the seven corners without it.
     - fixed
   * - 9.1
     - serious
     - At 85 C the junction leakage from the pair's tail node, drawn through MN3 from V1, matched Itau in the plan's feasibility study, held V1 at 2.54 V and left about 1 nA at the output with no events, which the time-constant, linearity and drive rows all let pass.
     - A rest_current row of the specification (at most 20 pA without events, from the DC operating point). Between pulses MNC, driven by xn, holds the tail from vdd, so the tail's leakage never flows through MN3, and V1 carries only MN3's drain column and MP1's drain. Every bench but power_up starts from the DC operating point.
     - The rest bench at the five corners on the extracted netlist, ``signoff run signoff/dpi_synapse.toml`` at commit a12461a (SIGNOFF PASS): 0.091 pA at ff_hot, 0.0046 pA at the cold corners. tau_long reads 173 ms and 218 ms at the hot corners, where V1's own leakage works against Itau.
     - fixed
   * - 9.2
     - moderate
     - A short input switch leaks 81 pA at ff and 85 C against 0.27 pA at L = 4 um.
     - The input switch MN1 is 1/4. Between pulses no current reaches the pair through it, because MNC holds the tail and MN1's leakage is drawn from vdd.
     - The rest and supply benches at the five corners, ``signoff run signoff/dpi_synapse.toml`` at commit a12461a (SIGNOFF PASS).
     - fixed
   * - 9.3
     - moderate
     - ngspice's default gmin of 1e-12 S adds about 0.7 pA at every junction near 0.7 V, as much as the smallest Itau.
     - signoff/dpi_synapse.toml sets gmin and abstol at 1e-15 for every synapse bench. It also integrates with gear, because trapezoidal integration rang at plus and minus 45 pA on iout's source after each pulse (an exploratory deck of the circuit at tt, run once and not kept).
     - Every run of the configuration.
     - fixed
   * - 9.4
     - moderate
     - The kit's default junction area is zero, so the schematic shows no junction leakage.
     - The rows are judged on the extracted netlist, which carries the drawn areas.
     - ``signoff run signoff/dpi_synapse.toml`` at commit a12461a (SIGNOFF PASS): tau_long at ss_hot reads 218 ms extracted against about 125 ms on the schematic.
     - fixed
   * - 9.5
     - serious
     - A bare 0.1 nA diode on vthr was kicked 0.24 V by the tail and raised the mean output tenfold.
     - The vthr diode is pfet_g5v0d10v5 4/4 x 100 at 2.25 nA, fifty times Ith, so the kick stays under 10 mV.
     - The drive deck's Iw = 40 nA case with vthr written out, 0.3 s on the extracted netlist at commit 9225e6b: the largest fall was 6.9 mV (ff_cold), 6.1 mV at tt. A 40/4 x 4 diode at 0.7 nA fell 12 mV and was replaced.
     - fixed
   * - 9.6
     - moderate
     - A pulse source with a period missed about one event in five at a 200 us longest step (a standalone ngspice deck of a 200 Hz train over 4 s into a resistor, run once and not kept).
     - Every strobe is a piecewise-linear source with a point at each edge, and the measure fails a run whose event spacing is more than 1 % off its rate.
     - ``tests/test_dpi_measure.py`` (spacing 0.99 % and 1.01 % off).
     - fixed
   * - 9.7
     - moderate
     - With MP2 at 4/8 the output neared moderate inversion at 10 nA, so each event's jump shrank at 200 Hz. Exploratory decks (the schematic with estimated junction areas, run once and not kept) read the rate's deviation at 9.2 % (ff_hot) and 12.2 % (ss_hot).
     - MP2 is 4/4 x 2 and the pair 4/2 x 2 a side, both weakly inverted at the largest outputs.
     - rate_linearity 1.22 % to 8.24 % in ``signoff run signoff/dpi_synapse.toml`` at commit a12461a (SIGNOFF PASS).
     - fixed
   * - 9.8
     - moderate
     - The first crossing run read tau_short 20.6 ms at ss -40 C and 3.0 V: at the largest Itau and the nominal weight iout never rose clear of Ith.
     - The decay bench runs at the largest weight, 40 nA.
     - ``studies/dpi_synapse_crossings.sh``, first on the schematic before the layout, then on the extracted netlist (see the datasheet's crossings).
     - fixed
   * - 9.9
     - moderate
     - Under the extender_bypassed fault the drive means were a few femtoamperes and wandered by more than 1 % from block to block, so the drive bench gave no figure and the fault was counted as not caught.
     - A block change under 1 pA also counts as settled, far below the drive rows' nanoamperes.
     - ``tests/test_dpi_measure.py`` (0.9 pA and 1.1 pA changes), and ``signoff run signoff/dpi_synapse.toml`` at commit a12461a (SIGNOFF PASS), where extender_bypassed read drive_high at most 3.7e-4 nA.
     - fixed
   * - 9.10
     - moderate
     - With the vthr diode in 100 um fingers the circuit's mean output read about a third above the DPI's hand form Ith Iw T rate / Itau at the smallest weight and 1.6 times above it at the nominal weight, while the ideal DPI equation integrated with the same constants (a short script run once and not kept) agreed with the hand form within 5 %. The kit's threshold depends on a finger's width: the diode's fingers sat 17.3 mV lower than MP2's 4 um ones, so MP2 carried 55 pA with its gate at vthr against the 35 pA of the W/L ratio (DC runs of the schematic at tt, not kept).
     - The vthr diode is drawn in fingers of MP2's size, 4/4, and the hand form's Ith is the ratio of W/L again.
     - ``tests/test_dpi_benches.py`` on the schematic at tt holds the mean at the smallest weight within 25 % of the hand form: 0.95 nA against 1.04 nA at commit a12461a.
     - fixed
   * - 9.11
     - minor
     - The tag array's synapse subcircuit was also dpi_synapse, so a netlist of both blocks held two definitions.
     - It is cam_synapse. Each cell name is defined once or identically.
     - ``tests/test_cell_names.py`` over every output of ``python -m sadel layout``.
     - fixed
   * - 9.12
     - moderate
     - At sf -40 C, a crossing outside the five corners, rate_linearity read 14.33 % with the vthr diode in 100 um fingers: each event's jump grew with the output, from 0.55 nA at 20 Hz to 0.63 nA at 200 Hz.
     - The diode in fingers of MP2's size (case 9.10).
     - ``studies/dpi_synapse_crossings.sh`` at commit 4883db8 (14.33 %) and at commit a12461a (4.53 %, every row held at the nine crossings).
     - fixed
   * - 9.13
     - serious
     - A 16 by 16 array has about 3,000 transistors against the tag array's 566, so a whole search or memory run of it takes minutes, and seven corners with 20 samples on two benches would take hours on two cores.
     - The array runs at tt, ss_hot and ff_hot without mismatch, and the tag array, rebuilt from the same generator, samples the bit cell and periphery. The array's benches write and read in 20 ns cycles and strobe one match in each group of four words. The sign-off uses ngspice's KLU solver.
     - ``signoff run studies/cam_array.toml -j 6`` at commit 3f3a5fb: the nine runs of the specification take about 63 minutes of one core (search 11.1 to 11.2 min, memory 8.9 to 9.8 min), the fault's three about 33 more, so the array would add about 48 minutes to CI on two cores, which takes 56 minutes without it (``.ci/run`` at commit 58c6c3c). The tag array is not yet rebuilt from the generator.
     - open: the array's sign-off runs outside CI, listed in ``signoff/pending``
   * - 9.14
     - serious
     - The compare_stack_open patch breaks LVS, and under a layout fault only the nets labelled in the top cell keep their names, so a bench that probes an inner net voids the fault's runs instead of failing match_pattern.
     - Every net that the search bench probes inside the block, the match lines ml0 to ml15, is labelled on its metal 1 in the top cell, and no bench sets initial conditions on the cells' nodes. The zeros that the search bench starts from are written through the bit lines.
     - ``tests/test_cam_array_layout.py`` (the labels) and ``tests/test_cam_array_patterns.py`` (no initial condition in any deck). At commit 3351141 the search bench preset the zeros with ``.ic`` on the cells' nodes, and the fault's three runs gave no value on an unknown node. In ``signoff run studies/cam_array.toml -j 6`` at commit 3f3a5fb (SIGNOFF PASS) the fault read 1 error at each of the three corners.
     - fixed
   * - 9.15
     - serious
     - After an all-match search no match line is low when pre_n falls, so a precharge time on the slowest line has no crossing, and "precharge plus evaluate over every search" reads two ways.
     - search_time is the largest precharge time, taken only on lines below vdd/2 when pre_n fell, plus the largest evaluate time, each the largest over every search.
     - The array's search bench opens both phases with an all-match search before its misses, and ``tests/test_cam_array_measure.py`` reads a perfect run of that schedule, takes the slowest precharge and the slowest evaluate with the extreme in either order, and ignores a many-bit miss for the evaluate time. Run F of the datasheet reads 4.374 ns at ss_hot (1.92 ns precharge, 2.46 ns evaluate).
     - fixed
   * - 9.16
     - serious
     - From power-up C1, tied to vss, held V1 at ground, so MP2 gave 74 to 100 uA without events for seconds.
     - C1 runs from V1 to vdd.
     - The row rest_after_power_up, at most 0.092 pA at commit 9225e6b.
     - fixed
