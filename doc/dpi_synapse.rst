dpi_synapse: differential-pair-integrator synapse
=================================================

``dpi_synapse`` is the differential-pair-integrator synapse of Integrate & Fire Neuron and Differential Pair Integrator Synapse Interconnection (section 2.2), built in SKY130 5 V devices from SADEL cells, with a pulse extender in front of its input switch. Each 40 ns strobe on syn_in, the tag array's gated output, becomes a pulse of about 50 us that lets the weight current Iw discharge V1. The output PMOS turns V1 into iout, which jumps at each event and decays with the time constant tau = C1 UT / (kappa Itau) between events. Its mean over a train of events is Ith Iw T rate / Itau, close to linear in the event rate, and spans the neuron's 2 nA to 8 nA input range at 100 Hz.

Circuit
-------

The extender's switch MXD empties the ramp node x through the 206 fF capacitor Cx while syn_in is high, and MXP, a mirror output of the vext diode, refills it with Iext. A long-channel inverter with balanced drives (INV1) switches when x passes about 2.0 V, so that the threshold shifts of both device types cancel at the slow and fast corners, and two more inverters square its slow edge into ext, with xn its complement.

While ext is high, MN1 lets MN2 draw Iw from the tail of the pair MN3 and MN4. MN3 is diode-connected on V1 and MN4 has its gate on vthr, so MN3 carries Iw / (1 + Iout / Ith) and discharges C1. MP1, a mirror output of the vtau diode, recharges C1 with Itau, and MP2 gives iout from V1. C1 is tied from V1 to vdd, so that at power-up V1 rises with the supply and MP2 starts off. Tied to vss, C1 would start empty and hold MP2 on for the seconds that Itau takes to recharge it. Between pulses MNC, driven by xn, holds the tail near vdd less a threshold, so that the junction leakage of the tail node comes from vdd and not through MN3 from V1.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Gate
     - W/L (um)
   * - MXD
     - extender switch on x
     - syn_in
     - 1/1
   * - MXP
     - Iext source, vext mirror output
     - vext
     - 4/8
   * - INV1
     - x to xb, PMOS and NMOS
     - x
     - 1/20 and 0.42/20
   * - INV2, INV3
     - xb to xn to ext
     - xb, xn
     - 0.42/4, 0.42/1
   * - MN1
     - input switch
     - ext
     - 1/4
   * - MN2
     - weight, vw mirror output
     - vw
     - 2/8
   * - MN3, MN4
     - pair, ABBA with MN4 outside and a dummy at each end on vdd
     - v1, vthr
     - 4/2 x 2 each
   * - MNC
     - tail follower between pulses
     - xn
     - 0.42/1
   * - MP1
     - leak, vtau mirror output
     - vtau
     - 4/8
   * - MP2
     - output
     - v1
     - 4/4 x 2
   * - C1
     - integrating capacitor, V1 over vdd
     -
     - 27.24 um square, 1.500 pF
   * - Cx
     - extender capacitor, x over vss
     -
     - 10 um square, 206 fF

Sizing
------

``sadel.dpi.sizing`` holds the sizes and the hand figures, and ``python -m sadel.dpi.sizing`` prints them. tau uses the slope factor 1.82 of the 4/8 PMOS in weak inversion at tt (108 mV a decade in a DC sweep of the kit's model). With C1 at 1.5 pF, the hand tau at the smallest Itau stays 1.3 times above 50 ms at -40 C, and at the largest Itau 1.3 times under 5 ms at 85 C. The pulse width is T = Cx Vsw / Iext with Vsw = 2.0 V, the extender's switching level from a DC sweep at tt. Ith = Ithr (W/L of MP2) / (W/L of the vthr diode) was set from the corner runs so that drive_low and drive_high keep at least 18 % of margin at their worst corners. ``sizing.check`` refuses a design whose hand figures leave either decay row with a third to spare, or whose hand mean at the smallest weight exceeds drive_low's 2 nA. The hand mean is linear in Iw, and the circuit's is not (below), so drive_high is left to the benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand value
   * - tau at Itau = 0.8 pA, -40 C
     - 68.6 ms
   * - tau at Itau = 25 pA, 85 C
     - 3.37 ms
   * - pulse width T
     - 51.5 us
   * - Ith
     - 45.0 pA
   * - mean at 100 Hz, Iw = 4 nA, 12 nA and 40 nA
     - 0.93 nA, 2.78 nA and 9.27 nA

Pins and biases
---------------

Every bias is a current into a diode-connected device outside the block, the input half of a mirror whose output half is in the block. The diodes run from a supply of their own, so that the supply row counts only the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
     - Diode outside the block
     - Current
   * - syn_in
     - event strobes, 3.3 V pulses of 40 ns
     -
     -
   * - vw
     - weight
     - nfet_g5v0d10v5 2/8, to vss
     - 4 nA to 40 nA, nominal 12 nA
   * - vtau
     - leak and time constant
     - pfet_g5v0d10v5 4/8, from vdd
     - 0.8 pA to 25 pA, nominal 1 pA
   * - vthr
     - gain, through Ith
     - pfet_g5v0d10v5 4/4 x 100, from vdd
     - 2.25 nA
   * - vext
     - extender's refill current
     - pfet_g5v0d10v5 4/8, from vdd
     - 8 nA
   * - iout
     - output current, into the neuron's membrane (held at 1.0 V in the benches)
     -
     -
   * - vdd, vss
     - 3.3 V supply and ground
     -
     -

The vthr diode is drawn in fingers of MP2's size, because the kit's threshold depends on a finger's width: diodes of 100 um fingers sat 17.3 mV lower and gave MP2 55 pA at vthr where the ratio of W/L gave 35 pA. It is wide and fed with 2.25 nA, fifty times Ith, so that the tail's swing at each pulse moves vthr by at most 6.9 mV (extracted, Iw = 40 nA, at the five corners, commit 9225e6b), where a bare 0.1 nA diode was kicked 0.24 V in the feasibility run of SADEL architecture (Second release, DPI synapse) and a 40/4 x 4 diode at 0.7 nA fell 12 mV. The benches write it as one kit instance with m = 100 and mult = 100, the kit's own multiplier, by which it scales the mismatch. A hundred instances gave the same vthr to 1 uV and made the sign-off five times slower.

Benches
-------

``python -m sadel.dpi.benches`` writes the six decks in ``benches/dpi_synapse``. Each holds one synapse with its diodes and runs one transient per case, changing the bias currents and the selected event train with ``alterparam`` and ``reset``, so that a mismatch sample keeps its draw across the cases. ``sadel.dpi.measure`` reads the waveforms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases
     - Figures
   * - decay
     - 20 events at 100 Hz and Iw = 40 nA, then silence, at Itau = 25 pA and 0.8 pA, 0.8 s each
     - ``tau_short_ms``, ``tau_long_ms``
   * - rate
     - events at 20, 50, 100 and 200 Hz for 2.5 s, 1.6 s, 1.4 s and 1.3 s, nominal biases
     - ``mean_<rate>hz_na``, ``deviation_pct``
   * - drive
     - events at 100 Hz for 1.4 s at Iw = 4 nA, 40 nA and 12 nA
     - ``low_na``, ``high_na``, ``nominal_na``
   * - supply
     - events at 100 Hz for 1.4 s, nominal biases
     - ``ivdd_na``, ``iout_na``
   * - rest
     - no events, Iw = 12 nA, Itau = 0.8 pA, 50 ms
     - ``iout_pa``
   * - power_up
     - no events, Iw = 12 nA, Itau = 0.8 pA, vdd, the diodes' supply and the four references raised from 0 over 1 ms, then 1 s
     - ``iout_pa``

Every bench but power_up starts from the DC operating point. power_up starts from 0 V on every node, as a chip powers up, and its figure is the mean iout from 0.5 s to 1 s after the ramp, which the configuration's own row rest_after_power_up holds to rest_current's 20 pA. The configuration sets reltol at 1e-4, because at ngspice's default the benches' 200 us longest step integrates the extender's 51.5 us pulse short. On the extracted netlist at commit ba7d8b9 the default read drive_low 1.468 nA at ss_hot and rate_linearity 7.46 % at ff_cold, against 1.628 nA and 2.49 % at 1e-5, and 1e-4 comes within 0.03 % and 0.06 points of those (``signoff sim`` of the drive and rate benches at both corners). It sets gmin and abstol at 1e-15, since ngspice's default gmin of 1e-12 S adds about 0.7 pA at every junction near 0.7 V, more than the smallest Itau. It also integrates with the gear method, because the trapezoidal method rang at plus and minus 45 pA on iout's source after each pulse in an exploratory deck. The strobes are piecewise-linear sources with a point at each edge, since a pulse source with a period missed about one event in five at the benches' 200 us longest step (a standalone deck of a 200 Hz train into a resistor).

A drive or rate figure is the first mean of ten event periods that comes within 1 % of the ten before it. A change under 1 pA also counts, so that a mean of picoamperes, whose blocks wander by more than 1 % on the solver's tolerance alone, still gives a figure (the extender_bypassed fault reads such means).

Specification
-------------

Every row is measured on the extracted netlist at the five corners (tt at 27 C, ss and ff at -40 C and 85 C with their R and C corners, all at 3.3 V), output_mismatch over 30 mismatch samples at tt, with the bias diodes sampled with the block. The figures are from ``signoff run signoff/dpi_synapse.toml`` at commit 9225e6b, which ended in SIGNOFF PASS. rest_after_power_up is the configuration's own row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst, extracted
     - Range over the corners
   * - tau_short
     - at most 5 ms
     - 4.03 ms (ss_hot)
     - 2.08 ms (ff_cold) to 4.03 ms
   * - tau_long
     - at least 50 ms
     - 68.6 ms (ff_cold)
     - 68.6 ms to 217.8 ms (ss_hot)
   * - rate_linearity
     - at most 10 %
     - 7.09 % (ss_hot)
     - 2.43 % (ff_cold) to 7.09 %
   * - drive_low
     - at most 2 nA
     - 1.628 nA (ss_hot)
     - 0.753 nA (ff_cold) to 1.628 nA
   * - drive_high
     - at least 8 nA
     - 9.87 nA (ff_cold)
     - 9.87 nA to 17.80 nA (ss_hot)
   * - rest_current
     - at most 20 pA
     - 0.091 pA (ff_hot)
     - 0.0046 pA (tt and the cold corners) to 0.091 pA
   * - rest_after_power_up
     - at most 20 pA
     - 0.092 pA (ff_hot)
     - 0.0046 pA (tt and the cold corners) to 0.092 pA
   * - output_mismatch
     - sigma/mean at most 0.15
     - 0.116 (tt, 30 samples)
     -
   * - supply_current
     - at most 20 nA
     - 1.55 nA (ff_hot)
     - 1.08 nA (ss_cold) to 1.55 nA
   * - area
     - at most 1500 um2
     - 1134.4 um2
     -

Of the stretch rows, supply_current_goal (2 nA) is met. rate_linearity_goal (2 %) is missed at all five corners, output_mismatch_goal (0.05) at 0.116, tau_long_goal (200 ms) at four corners, and area_goal (800 um2) at 1134.4 um2. C1's plate alone takes 790 um2, so the area goal needs a smaller C1 and, with it, a smaller Itau range.

.. figure:: figures/dpi_synapse_iout.png

   iout at tt on the extracted netlist, 20 events at 100 Hz at Iw = 40 nA, at the largest and the smallest Itau (the decay bench of the same run). Drawn by ``doc/figures/plot_dpi.py``. The short spikes at each event are the strobe's 1 ns edges coupling into iout's wiring, and carry no net charge.

.. figure:: figures/dpi_synapse_rate.png

   Mean iout against the event rate at the nominal biases at the five corners, with the hand form (dashed), from the rate bench of the same run.

The hand figures against the circuit at tt: tau at the largest and smallest Itau are 2.82 ms and 88.2 ms in the hand form against 2.99 ms and 97.5 ms extracted and 2.93 ms and 96.7 ms on the schematic (``signoff sim signoff/dpi_synapse.toml decay drive --schematic --corner tt`` at commit 9225e6b). The mean at the smallest weight is 0.93 nA in the hand form against 0.914 nA extracted and 0.882 nA on the schematic, and the pulse width 51.5 us against the schematic's, which ``tests/test_dpi_benches.py`` reads from one strobe. That test holds tau and this mean within 25 % and the pulse width within 20 %, on the schematic at tt. At the largest weight the circuit gives 11.24 nA against 9.27 nA, and the drive rose 10.9 to 13.1 times for ten times the weight at the corners. The vthr kick and MP2's drain-induced barrier lowering (10 % in a DC run at 35 pA) are the known parts of the difference.

At 85 C the junction leakage of V1's diffusion works against Itau, so tau_long is 173 ms to 218 ms at the hot corners against 69 ms to 98 ms at the others, and the resting output stays at 0.091 pA, because MNC holds the tail from vdd between pulses and MN3 draws nothing from V1 then.

Faults
------

``extender_bypassed`` (``tests/faults/extender_bypassed.patch``) drives MN1's gate from syn_in in place of ext, in the schematic and the layout, so that the weight current flows for the 40 ns strobe alone. ``c1_on_vss`` (``tests/faults/c1_on_vss.patch``) ties C1's lower plate to vss in the schematic and the layout, so that V1 starts at ground after power-up. ``signoff run signoff/dpi_synapse.toml`` at commit 67c2c69 ended in SIGNOFF PASS with the figures of the table above to the last digit, and caught both faults.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
     - Read at the five corners
   * - extender_bypassed
     - drive_high (at least 8 nA)
     - 4.1e-6 nA to 3.6e-4 nA
   * - c1_on_vss
     - rest_after_power_up (at most 20 pA)
     - 73.7 uA (ff_hot) to 100.1 uA (ss_cold)

Crossings
---------

``studies/dpi_synapse_crossings.sh`` runs the six benches once on the extracted netlist, outside CI, at ss -40 C and ff 85 C at 3.0 V and 3.6 V, ss 85 C at 3.6 V, sf -40 C and fs 85 C, and ss with low R and C and ff with high R and C at 27 C. Its first run, on the schematic before the layout existed, read tau_short 20.6 ms at ss -40 C and 3.0 V: at the largest Itau and the nominal weight iout stayed under Ith, so the decay had no clean exponential. The decay bench now runs at the largest weight, and the same crossing reads 2.62 ms.

The run at commit 9225e6b on the extracted netlist held every row at all nine crossings:

.. list-table::
   :header-rows: 1

   * - Crossing
     - tau_short, tau_long (ms)
     - rate_linearity (%)
     - drive_low, drive_high (nA)
     - rest, power_up (pA)
     - supply (nA)
   * - ss -40 C, 3.0 V
     - 2.62, 86.6
     - 1.23
     - 0.897, 11.91
     - 0.0040, 0.0040
     - 0.60
   * - ss -40 C, 3.6 V
     - 2.62, 86.9
     - 4.77
     - 1.085, 12.55
     - 0.0052, 0.0052
     - 1.78
   * - ff 85 C, 3.0 V
     - 3.21, 172.7
     - 4.84
     - 1.169, 13.91
     - 0.091, 0.092
     - 1.01
   * - ff 85 C, 3.6 V
     - 3.21, 173.3
     - 7.55
     - 1.408, 15.24
     - 0.091, 0.092
     - 2.28
   * - ss 85 C, 3.6 V
     - 4.04, 218.2
     - 7.83
     - 1.761, 18.51
     - 0.048, 0.049
     - 1.94
   * - sf -40 C
     - 2.34, 77.4
     - 2.97
     - 0.790, 10.44
     - 0.0046, 0.0046
     - 1.19
   * - fs 85 C
     - 3.61, 194.4
     - 6.82
     - 1.572, 16.93
     - 0.48, 0.47
     - 1.43
   * - ss, low R and C, 27 C
     - 2.66, 86.8
     - 1.81
     - 0.822, 10.47
     - 0.0047, 0.0047
     - 1.00
   * - ff, high R and C, 27 C
     - 3.34, 108.9
     - 3.42
     - 1.010, 12.07
     - 0.0048, 0.0048
     - 1.67

ss 85 C at 3.6 V reads drive_low 1.761 nA, 12 % under its row, the least margin of any row at any crossing. An earlier run, with the vthr diode in 100 um fingers (commit 4883db8), read rate_linearity 14.33 % at sf -40 C, because the kit's width-dependent threshold lifted Ith there and each event's jump grew with the output; drawing the diode in MP2's finger size brought it to 4.53 %.

Layout
------

.. figure:: figures/dpi_synapse_layout.png

   The layout, drawn by ``doc/figures/render_layout.py`` from ``build/gds/dpi_synapse.gds``. C1 (orange, left) and Cx (orange, right) cover three bands of transistors: the DPI and strobe NMOS with the pair in its own p+ ring (bottom), every PMOS in one n-well (middle) and the extender's inverter NMOS (top). Two channels of metal 1 tracks crossed by metal 2 run between the bands.

The block is 41.22 by 27.52 um (1134.4 um2) and is flat. V1 carries only the pair's middle drain column and MP1's drain. The eight ports are labelled on metal 1 at the left and right edges. The abstract is ``lef/dpi_synapse.lef``, which signoff's rebuilt check holds to a fresh build. In the extraction Magic gives the whole n+ ring on vdd to the source junction of one of the pair's dummies, the only NMOS terminal on vdd, which adds a small leak from vdd to vss and is counted in the supply figures.
