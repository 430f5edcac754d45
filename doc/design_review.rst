Design review
=============

The table holds every case raised against the plan (SADEL architecture) and its specification, from the first review of the plan (Design review of the first plan) and from the second review that followed it. A case is entered once it has been checked against the plan, by hand or by the shortest simulation that shows it. The status column says where the project stands on each, and a case whose part is not built yet keeps its rule here and its row in ``signoff/pending``.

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
     - The mirror_mis_sized fault must fail spec:rate_linearity.
     - not built yet
   * - 1.2
     - serious
     - The paper's equations leave out the refractory fall of Vout, so the sizing module's rate was 24 % above simulation.
     - The period is t_low + t_high + t_refr, with the membrane's parasitics added to Cmem.
     - A test holds the sizing module's rate to ngspice at 5 nA within 15 %.
     - not built yet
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
     - The search bench puts evt on every miss key, and the swapped-line fault must fail spec:match_pattern.
     - not built yet
   * - 1.5
     - moderate
     - The synapse was judged by iout against its resting value, which sits at the simulator's gmin floor.
     - Each event is judged by the change of the C1 node across its own pulse.
     - The search bench prints the matched step, held against a hand calculation.
     - not built yet
   * - 2.1
     - serious
     - Judging the synapse by the C1 step alone passes a synapse that delivers no current. With a 1 uA weight, a 50 ns pulse and C1 = 0.5 pF the step is 100 mV, and the output PMOS then has Vsg = 0.1 V. An output PMOS left unconnected passes as well.
     - After each matched event the search bench also measures iout and requires a peak of at least 2 nA at every corner. Each miss counts in ``errors``.
     - ``benches/review/synapse_output_pmos.sp`` (ngspice 45, tt, 27 C, pfet_g5v0d10v5 at W/L = 2/2, Vsd = 2.1 V) gave 2.1 pA at Vsg = 0.1 V, which is the gmin floor, against 1.18 nA at 0.77 V.
     - not built yet
   * - 2.2
     - serious
     - A synapse that ignores evt passes the search bench. If the gating AND loses its evt input, the latched any-match holds the input switch on from 70 ns to the next latch window, yet each event is judged only across its own evt pulse.
     - The search bench adds matching searches with evt held low for the whole cycle, starting from a settled synapse node, and counts a node change of 5 mV or more in ``errors``.
     - Checked by reading the plan's timing. The case needs the tag block, which is not built.
     - not built yet
