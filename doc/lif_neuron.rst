lif_neuron: integrate-and-fire neuron
=====================================

``lif_neuron`` is the 13-transistor, three-capacitor integrate-and-fire neuron of Integrate & Fire Neuron and Differential Pair Integrator Synapse Interconnection (section 2.1), built in SKY130 5 V devices from SADEL cells. It integrates an input current on its membrane, fires a rail-to-rail spike when the membrane reaches the threshold voltage, resets the membrane and holds it for a refractory period set by a bias current. The firing rate is close to linear in the input current from 2 nA to 8 nA.

Circuit
-------

A PMOS-input transconductance amplifier (MP1 tail, MP2 and MP3 input pair, MN1 and MN2 mirror) compares the membrane voltage vmem with vthr. Its output aout drives a first inverter (MP5, MN3) whose pull-up is limited by MP4, and a second inverter (MP6, MN5) whose pull-down is limited by MN4, which gives vout. MP1 and MP4 mirror the vpb bias, MN4 mirrors vrfr and MN7 mirrors vpw. Cfb couples vout back to vmem, Cr loads vout, and MN6 with MN7 discharges the membrane while vout is high.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Gate
     - W/L (um)
   * - MP1
     - amplifier tail, vpb mirror output
     - vpb
     - 2/4
   * - MP2, MP3
     - input pair, ABBA with a dummy at each end
     - vmem, vthr
     - 2/2 x 2 each
   * - MN1, MN2
     - amplifier mirror, MN1 diode-connected, with a dummy at each end
     - n1
     - 1/4 x 2 each
   * - MP4
     - first inverter's pull-up limit, vpb mirror output
     - vpb
     - 2/4
   * - MP5, MN3
     - first inverter
     - aout
     - 1/1
   * - MP6, MN5
     - second inverter
     - a
     - 1/1
   * - MN4
     - second inverter's pull-down limit, vrfr mirror output
     - vrfr
     - 2/4
   * - MN6
     - membrane discharge switch
     - vout
     - 1/1
   * - MN7
     - membrane discharge current, vpw mirror output
     - vpw
     - 2/4

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Between
     - Units of 99.97 fF
     - Value
   * - Cmem
     - vmem and vss
     - 9
     - 899.7 fF
   * - Cfb
     - vout and vmem
     - 1
     - 99.97 fF
   * - Cr
     - vout and vss
     - 2
     - 199.9 fF

The capacitors are cap_mim_m3_1 units of 6.92 um square in one array with a ring of dummies. A unit's value is the kit's expression C = 2.0 fF/um2 (W + 0.15)(L + 0.15), and the capacitor corners move every unit by 14 %.

Operation
---------

Iinj charges the membrane. When vmem passes vthr, aout rises, the first inverter's output a falls and vout rises to VDD. Cfb then lifts vmem by VDD Cfb / (Cfb + Cmem), about 320 mV, so the spike cannot chatter on noise near the threshold. With vout high, MN6 and MN7 sink Ir from the membrane until vmem falls back through vthr (t_high). The amplifier then turns the first inverter back, a rises through MP4, and vout falls at Irfr through MN5 and MN4. While vout is above about 0.6 V, MN6 holds the membrane near ground, and vout's last fall pulls it 55 mV to 80 mV below ground through Cfb. That interval is the refractory period. The membrane then integrates again from its reset level.

The circuit follows the full form of the sizing module (``python -m sadel.neuron.sizing``), not the paper's form, which restarts the membrane from Vthr - ΔVmem and so gives a rate four times too high:

- t_low = C (Vthr - Vreset) / Iinj, with C = Cmem + Cfb + the membrane's parasitics and Vreset = -0.6 V Cfb / C
- t_high = C ΔVmem / (Ir - Iinj)
- t_refr = (Cr + Cfb Cmem / (Cfb + Cmem)) (VDD - 0.6 V) / Irfr
- rate = 1 / (t_low + t_high + t_refr)

At Iinj = 5 nA and nominal biases the full form gives t_low = 259 us, t_high = 3.47 us, t_refr = 15.7 us and 3.60 kHz.

Pulse width
~~~~~~~~~~~

Ir sets the spike's width, as in the reference paper's section 3.1.1, where the width falls as Vpw rises. The pulse bench (``benches/lif_neuron/pulse.sp``) steps the current into the vpw diode at Iinj = 5 nA. t_high runs from the membrane's peak to its fall through vthr, and the width is the time that vout stays above VDD / 2. The width is t_high plus vout's fall from VDD to VDD / 2 at Irfr (10.8 us at 50 nA in the tt run, 9.9 us for (Cr + Cfb) VDD / 2 Irfr), so it changes less than t_high does.

.. list-table::
   :header-rows: 1

   * - Ir
     - t_high, tt
     - t_high, five corners
     - Full form
     - Width, tt
     - Width, five corners
   * - 50 nA
     - 7.65 us
     - 6.61 us to 8.74 us
     - 7.33 us
     - 19.53 us
     - 17.18 us to 22.05 us
   * - 100 nA
     - 3.60 us
     - 3.09 us to 4.12 us
     - 3.47 us
     - 14.37 us
     - 12.73 us to 16.10 us
   * - 200 nA
     - 1.73 us
     - 1.47 us to 1.99 us
     - 1.69 us
     - 12.39 us
     - 11.04 us to 13.81 us

At Irfr = 2 nA, vout falls at 6.12 mV/us at tt (5.41 mV/us to 6.98 mV/us over the corners, measured from two thirds to one third of VDD), against 6.67 mV/us for Irfr / (Cr + Cfb). It takes about 0.5 ms to cross the whole supply, so vout must drive a Schmitt-trigger input before it reaches logic or a synapse. A plain CMOS input would sit near its trip point for tens of microseconds (a band of 0.2 V takes about 33 us at 6 mV/us, by hand), draw crowbar current there and toggle on noise.

Pins and biases
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vmem
     - input
     - membrane, takes Iinj
   * - vout
     - output
     - spike, VSS to VDD
   * - vthr
     - input
     - firing threshold, 1.2 V nominal
   * - vpb
     - input
     - gate of the amplifier's and first inverter's PMOS mirror outputs
   * - vpw
     - input
     - gate of the pulse-width mirror output MN7
   * - vrfr
     - input
     - gate of the refractory mirror output MN4
   * - vdd, vss
     - supply
     - 3.3 V and ground

The block holds no bias source. Each bias pin is the gate line of a current mirror whose diode half belongs to the bias generator of the tile: a diode-connected transistor of the output's type at 2/4, fed by its reference current, the PMOS one on the neuron's own VDD. Biasing by current keeps the currents at their values over process and temperature.

.. list-table::
   :header-rows: 1

   * - Bias
     - Diode
     - Current
   * - vpb
     - pfet_g5v0d10v5 2/4 from vdd
     - Ib = 50 nA
   * - vpw
     - nfet_g5v0d10v5 2/4 to vss
     - Ir = 100 nA
   * - vrfr
     - nfet_g5v0d10v5 2/4 to vss
     - Irfr = 2 nA to 50 nA, 50 nA nominal

Specification
-------------

Every binding row is met on the netlist that Magic extracts from the layout, with its capacitance, at the five corners of the specification, and the threshold row over 30 fixed-seed mismatch samples at tt. The figures are from ``signoff run signoff/lif_neuron.toml`` (signoff 1.6c, SIGNOFF PASS) at commit fa78f72, whose ``spec/table.md`` and ``spec/values.csv`` are the source of the tables below. They are the same as at commit 1ea0628, before the project's own rows were added.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the corners
   * - supply_current: mean current into vdd over whole intervals at Iinj = 5 nA
     - at most 1000 nA
     - 56.70 nA
     - ff_hot
     - 54.80 nA to 56.70 nA
   * - rate_linearity: largest ``|f - fit| / fit`` over Iinj = 2 nA to 8 nA
     - at most 10 %
     - 3.62 %
     - ff_hot
     - 3.12 % to 3.62 %
   * - threshold_offset: v(vmem) where aout first rises through 0.5 V, minus Vthr, at 5 nA
     - at most 40 mV
     - 26.99 mV
     - tt, mean plus 3 sigma of 30 samples
     - -17.08 mV to 26.99 mV (mean minus and plus 3 sigma)
   * - ripple_isi_shift: interval change with a 50 mV, 1 MHz square wave on vdd
     - at most 5 %
     - 0.055 %
     - ss_hot
     - 0.008 % to 0.055 %
   * - refractory_range: longest over shortest refractory period, Irfr = 2 nA to 50 nA
     - at least 10
     - 15.02
     - ss_cold
     - 15.02 to 16.48
   * - area: bounding box with guard rings and capacitors
     - at most 4000 um2
     - 2488.6 um2
     - layout
     -

The project adds rows of its own in ``signoff/lif_neuron.toml``, which bound what the locked rows leave free: the rate itself, which the linearity row's free intercept does not hold, the refractory period at each end of its range, and t_high, which vpw sets. They hold at the same corners on the same netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range over the corners
   * - rate_5na: rate at Iinj = 5 nA
     - 2.8 kHz to 4.2 kHz
     - 3.982 kHz
     - ff_hot
     - 3.024 kHz to 3.982 kHz
   * - silent_at_rest: spikes between 0.5 ms and 2 ms at Iinj = 0
     - none
     - 0
     - every corner
     - 0
   * - refractory_50na: refractory period at Irfr = 50 nA
     - 17 us to 30 us
     - 20.62 us
     - ff_cold
     - 20.62 us to 26.13 us
   * - refractory_2na: refractory period at Irfr = 2 nA
     - 280 us to 480 us
     - 316.4 us
     - ff_cold
     - 316.4 us to 422.7 us
   * - t_high_sizing: t_high at Ir = 100 nA and Iinj = 5 nA over the sizing module's full form at the run's supply
     - 0.75 to 1.25
     - 1.188
     - ss_cold
     - 0.891 to 1.188

The rate's band is 3.5 kHz and 20 %, of which the capacitor corners take 14 %. t_high is close to Cfb VDD / (Ir - Iinj), so it follows Cfb, which the capacitor corners move by 14 %, and reads high at the slow corners (high C) and low at the fast ones.

Of the stretch rows, supply_current_goal (100 nA) and ripple_isi_shift_goal (1 %) are met. rate_linearity_goal (2 %) is missed at 3.12 % to 3.62 %, because the dead time of t_high and t_refr (about 20 us) is an eighth of t_low at 8 nA, and the full form still gives 2.35 % with Cr cut to one unit. area_goal (2000 um2) is missed at 2488.6 um2, because the capacitor array alone, which both islands lie under, is 2220 um2 with its ring of dummies.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate at 2, 5, 8 nA (kHz)
     - Deviation
     - Interval at 5 nA
     - Refractory at 2 nA, 50 nA
     - Range
     - Supply
     - Lowest vmem
   * - tt (27 C)
     - 1.452, 3.462, 5.293
     - 3.35 %
     - 288.9 us
     - 368.1 us, 23.26 us
     - 15.83
     - 55.67 nA
     - -0.067 V
   * - ss_cold (-40 C, high R and C)
     - 1.264, 3.024, 4.638
     - 3.12 %
     - 330.7 us
     - 387.4 us, 25.79 us
     - 15.02
     - 54.80 nA
     - -0.080 V
   * - ss_hot (85 C, high R and C)
     - 1.278, 3.046, 4.657
     - 3.36 %
     - 328.3 us
     - 422.7 us, 26.13 us
     - 16.18
     - 55.90 nA
     - -0.062 V
   * - ff_cold (-40 C, low R and C)
     - 1.660, 3.957, 6.053
     - 3.32 %
     - 252.6 us
     - 316.4 us, 20.62 us
     - 15.35
     - 55.49 nA
     - -0.072 V
   * - ff_hot (85 C, low R and C)
     - 1.673, 3.982, 6.071
     - 3.62 %
     - 251.0 us
     - 344.5 us, 20.91 us
     - 16.48
     - 56.70 nA
     - -0.054 V

All corners are at 3.3 V. The rate follows the capacitor corners (plus or minus 14 %) more than the transistor corners, because every bias is a current. On the schematic the worst figures were 56.10 nA, 3.20 %, 25.45 mV, 0.027 % and 15.39 (``signoff sim signoff/lif_neuron.toml supply rate threshold ripple refractory --schematic`` at commit 1ea0628). The extracted wiring adds about 4 % to the membrane's capacitance, 26 fF of it from vmem's metal 2 under the array's vss plates, and 2.8 fF between vmem and vout, which adds 2.8 % to Cfb.

.. figure:: figures/lif_neuron_rate.png

   Rate against Iinj on the extracted netlist at the five corners, with the sizing module's full form. Drawn by ``doc/figures/plot_rate.py`` from the rate bench's figures of the same run.

The threshold offset's 30 samples give a mean of 4.95 mV and a sigma of 7.35 mV on the extracted netlist. The kit's Pelgrom terms give 7.27 mV for the pair (6.0 mV) and the mirror (4.1 mV) together. The mean is the amplifier's systematic offset at the inverter's trip, 4.5 mV to 9.8 mV at the crossings below.

Planted faults
~~~~~~~~~~~~~~

The same run applies four faults to a copy of the project, and each must be caught. cr_halved is caught at the fast corners only. Its period at 50 nA reads 17.29 us at tt, just inside the row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - With the fault
     - Without it
   * - mirror_mis_sized
     - MN7 at 0.5/8 in place of 2/4, so Ir is about 12.5 nA
     - spec:rate_linearity
     - 12.20 % to 20.41 % (ss_cold worst)
     - 3.12 % to 3.62 %
   * - guard_ring_missing
     - the NMOS island's p+ ring without its tap diffusion
     - ``make check`` (the guard-ring check)
     - 11 NMOS gates without a closed p+ guard ring
     - both rings ok
   * - cmem_halved
     - the array's Cmem group at 4 units in place of 9
     - spec:rate_5na
     - 5.23 kHz to 6.91 kHz, outside at every corner (ff_hot worst)
     - 3.02 kHz to 3.98 kHz
   * - cr_halved
     - Cr at 1 unit in place of 2
     - spec:refractory_50na
     - 15.49 us to 19.29 us, outside at ff_cold and ff_hot (ff_cold worst)
     - 20.62 us to 26.13 us

Crossing runs
-------------

The specification's corners pair slow transistors with high R and C, fast ones with low, at 3.3 V. Each bench was run once more, without mismatch, at the crossings that the ranges allow, on the extracted netlist, by ``studies/crossings.sh`` (``signoff sim studies/lif_neuron_crossings.toml BENCH --corner ...``, which adds the skewed and crossed corners to the configuration) at commit 17c59f0. These runs are outside CI. Every row, the project's own included, held at every crossing, and the neuron fired no spike at rest at any of them, so nothing was mended and no row was added to ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply
     - Deviation
     - Offset, no mismatch
     - Ripple shift
     - Range
     - Refractory at 2 nA, 50 nA
     - Rate at 5 nA
     - t_high over full form
   * - ss, -40 C, high R and C, 3.3 V (ss_cold)
     - 54.80 nA
     - 3.12 %
     - 4.50 mV
     - 0.012 %
     - 15.02
     - 387.4 us, 25.80 us
     - 3.024 kHz
     - 1.188
   * - ss, -40 C, high R and C, 3.0 V
     - 53.89 nA
     - 2.76 %
     - 4.95 mV
     - 0.030 %
     - 14.14
     - 332.1 us, 23.48 us
     - 3.050 kHz
     - 1.187
   * - ff, 85 C, low R and C, 3.0 V
     - 55.66 nA
     - 3.30 %
     - 9.77 mV
     - 0.030 %
     - 15.87
     - 301.8 us, 19.01 us
     - 4.016 kHz
     - 0.893
   * - ff, 85 C, low R and C, 3.6 V
     - 57.39 nA
     - 3.88 %
     - 8.91 mV
     - 0.031 %
     - 17.04
     - 387.1 us, 22.72 us
     - 3.950 kHz
     - 0.888
   * - ss, 85 C, high R and C, 3.6 V
     - 56.87 nA
     - 3.65 %
     - 7.41 mV
     - 0.047 %
     - 16.73
     - 477.8 us, 28.55 us
     - 3.021 kHz
     - 1.172
   * - sf, -40 C, typical R and C, 3.3 V
     - 54.33 nA
     - 3.27 %
     - 4.93 mV
     - 0.044 %
     - 15.85
     - 365.9 us, 23.09 us
     - 3.464 kHz
     - 1.037
   * - fs, 85 C, typical R and C, 3.3 V
     - 56.53 nA
     - 3.37 %
     - 8.16 mV
     - 0.012 %
     - 15.72
     - 367.9 us, 23.41 us
     - 3.457 kHz
     - 1.031
   * - ss, 27 C, low R and C, 3.3 V
     - 55.54 nA
     - 3.41 %
     - 8.04 mV
     - 0.045 %
     - 15.41
     - 319.1 us, 20.70 us
     - 3.952 kHz
     - 0.907
   * - ff, 27 C, high R and C, 3.3 V
     - 55.97 nA
     - 3.34 %
     - 5.77 mV
     - 0.038 %
     - 16.22
     - 423.0 us, 26.08 us
     - 3.051 kHz
     - 1.177

The skewed corners take the tag array's temperatures (sf at -40 C, fs at 85 C). The worst deviation, 3.88 %, is at ff, 85 C and 3.6 V, and the smallest range, 14.14, at ss, -40 C and 3.0 V, where the lower supply shortens the long refractory period more than the short one. The refractory period at 2 nA comes closest to its bound at ss, 85 C and 3.6 V (477.8 us against 480 us), because the higher supply lengthens vout's fall. t_high is compared with the full form at the supply of each run. Against the full form at 3.3 V, the first run of the script (commit e4b98ac, before the form took the run's supply) read 1.279 at ss, 85 C and 3.6 V. Against the threshold row's 40 mV, the largest systematic offset (9.77 mV) leaves 30 mV for 3 sigma of mismatch, which the tt samples put at 22 mV.

Layout
------

.. figure:: figures/lif_neuron_layout.png

   The layout, drawn by ``doc/figures/render_layout.py`` from ``build/gds/lif_neuron.gds``. The capacitor array (orange plates, green metal 4) covers the block. The PMOS island (upper) and the NMOS island (lower) lie under it, joined on one metal 2 channel.

The block is 54.52 by 45.65 um (2488.6 um2). The PMOS island holds the pair along its bottom and MP1, MP4, MP5 and MP6 above it, in one n-well and an n+ ring on vdd. The NMOS island holds the mirror along its bottom and MN7, MN6, MN3, MN4 and MN5 above it, in a p+ ring on vss. Both use metal 1 and metal 2 only, and metal 3 and metal 4 belong to the array. The pins are on metal 2 at the block's edge: vmem, vss, vpw, vrfr, vthr, vpb and vdd on the left, vout at the bottom. DRC is clean in the kit's KLayout deck and Magic's full rules, LVS matches 51 devices (21 transistors and 30 capacitor units, dummies included) and 8 pins, and the guard-ring check finds both rings closed, contacted and on their supplies.

The abstract obstructs metal 3 and metal 4 over the whole capacitor array and metal 2 over both islands, so that a router passes neither over nor between the plates, nor through the islands. Every other metal is obstructed where it is drawn, and the pins are left out of the obstructions.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Built by
   * - schematic
     - ``cells/lif_neuron.spice``
     - ``sadel.neuron.schematic`` (``make layout``)
   * - layout
     - ``build/gds/lif_neuron.gds`` (not committed)
     - ``sadel.neuron.layout`` (``make layout``)
   * - abstract
     - ``lef/lif_neuron.lef``
     - ``Cell.write_lef``; signoff's rebuilt check holds it to a fresh build
   * - behaviour
     - ``models/lif_neuron.va``
     - written by hand, compiled with openvaf

Behavioural model
-----------------

``models/lif_neuron.va`` is a Verilog-A module ``lif_neuron`` with the block's pins, written by hand for tile-level simulation. It integrates the membrane's current on Cmem plus 30 fF of parasitics, couples vout back through Cfb so that the kick comes from the capacitor itself, and compares vmem with vthr through a 1 us first-order lag (the amplifier and first inverter) and a tanh of gain 1000 per volt. While the comparison holds, vout is pulled to vdd through 1 MOhm. Otherwise vout falls at Irfr onto Cr plus 30 fF of wiring. The membrane loses Ir through a switch that follows vout like MN6, passing half of Ir at 0.77 V. Ir and Irfr follow the gate voltages of vpw and vrfr by the subthreshold law of the bench's 2/4 diode at tt and 27 C, I = 100 nA exp((Vg - 0.813 V) / (2.18 UT)), which a fit of the diode at 2, 50 and 100 nA reproduces within 0.2 %.

The model draws the block's supply current from vdd to vss. MP1's tail flows whenever the model is biased. MP4's current flows only while the spike lasts, because aout then rises to about 2.5 V and leaves MP5 partly on, so the current crosses the first inverter. Between spikes MN3 is off and node a rests at vdd. Vout's charge is drawn through the pull-up. Both currents follow V(vdd, vpb) by the bench's PMOS 2/4 diode at tt and 27 C, fitted at the same currents. That diode leaves weak inversion by 50 nA, where the exponential law is 6.4 % low, so its law carries on into moderate inversion, I = 150.6 nA ln²(1 + exp((Vsg - 1.041 V) / (2 x 1.791 UT))) (parameters iref_pmos, vref_pmos and n_pmos). It reproduces the three points within 0.03 % and the diode from 2 nA to 100 nA within 2.5 %.

It is compiled with openvaf and run in ngspice through OSDI (``pre_osdi``, ``.model neuron_va lif_neuron``). ``tests/test_verilog_a.py`` runs it in the rate bench's circuit and compares it with the extracted transistor level at tt (``signoff sim signoff/lif_neuron.toml rate``, ``refractory`` and ``supply``, ``--corner tt``), within 10 %. The supply is taken by the supply bench's own measure lines. The model's figures below are from that test's run at commit 59701fd, and the extracted ones from ``signoff run signoff/lif_neuron.toml`` at commit 1ea0628, which the test's extracted runs at 59701fd repeat.

.. list-table::
   :header-rows: 1

   * - Case
     - Model
     - Extracted
     - Difference
   * - rate at 2 nA
     - 1.478 kHz
     - 1.452 kHz
     - +1.8 %
   * - rate at 5 nA
     - 3.536 kHz
     - 3.462 kHz
     - +2.2 %
   * - rate at 8 nA
     - 5.428 kHz
     - 5.293 kHz
     - +2.5 %
   * - refractory at Irfr = 2 nA
     - 368.8 us
     - 368.1 us
     - +0.2 %
   * - refractory at Irfr = 50 nA
     - 22.25 us
     - 23.26 us
     - -4.3 %
   * - supply at Iinj = 5 nA
     - 54.51 nA
     - 55.67 nA
     - -2.1 %

With 100 nA in place of 50 nA into the vpb diode the model draws 105.32 nA, 50.81 nA more, and the test holds this rise to the added 50 nA within 10 %.

The model holds only at tt and 27 C, and it does not model the threshold offset or the ripple.
