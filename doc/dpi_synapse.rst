dpi_synapse: differential-pair-integrator synapse
=================================================

``dpi_synapse`` is the differential-pair-integrator synapse of Integrate & Fire Neuron and Differential Pair Integrator Synapse Interconnection (section 2.2), built in SKY130 5 V devices from SADEL cells, with a pulse extender in front of its input switch. Each 40 ns strobe on syn_in, the tag array's gated output, becomes a pulse of about 50 us that lets the weight current Iw discharge V1. The output PMOS turns V1 into iout, which jumps at each event and decays with the time constant tau = C1 UT / (kappa Itau) between events. Its mean over a train of events is Ith Iw T rate / Itau, close to linear in the event rate, and spans the neuron's 2 nA to 8 nA input range at 100 Hz.

Circuit
-------

The extender's switch MXD empties the ramp node x through the 206 fF capacitor Cx while syn_in is high, and MXP, a mirror output of the vext diode, refills it with Iext. A long-channel inverter with balanced drives (INV1) switches when x passes about 2.0 V, so that the threshold shifts of both device types cancel at the slow and fast corners, and two more inverters square its slow edge into ext, with xn its complement.

While ext is high, MN1 lets MN2 draw Iw from the tail of the pair MN3 and MN4. MN3 is diode-connected on V1 and MN4 has its gate on vthr, so MN3 carries Iw / (1 + Iout / Ith) and discharges C1. MP1, a mirror output of the vtau diode, recharges C1 with Itau, and MP2 gives iout from V1. Between pulses MNC, driven by xn, holds the tail near vdd less a threshold, so that the junction leakage of the tail node comes from vdd and not through MN3 from V1.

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
     - integrating capacitor, V1 over vss
     -
     - 27.24 um square, 1.500 pF
   * - Cx
     - extender capacitor, x over vss
     -
     - 10 um square, 206 fF

Sizing
------

``sadel.dpi.sizing`` holds the sizes and the hand figures, and ``python -m sadel.dpi.sizing`` prints them. tau uses the slope factor 1.82 of the 4/8 PMOS in weak inversion at tt (108 mV a decade in a DC sweep of the kit's model). With C1 at 1.5 pF, the hand tau at the smallest Itau stays 1.3 times above 50 ms at -40 C, and at the largest Itau 1.3 times under 5 ms at 85 C. The pulse width is T = Cx Vsw / Iext with Vsw = 2.0 V, the extender's switching level from a DC sweep at tt. Ith = Ithr (W/L of MP2) / (W/L of the vthr diode) is set so that the hand mean at 100 Hz lies inside the drive window at both ends of the weight range, and ``sizing.check`` refuses a design whose hand figures leave either decay row or the drive window.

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
     - 80.0 pA
   * - mean at 100 Hz, Iw = 2 nA and 20 nA
     - 0.82 nA and 8.24 nA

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
     - 2 nA to 20 nA, nominal 6 nA
   * - vtau
     - leak and time constant
     - pfet_g5v0d10v5 4/8, from vdd
     - 0.8 pA to 25 pA, nominal 1 pA
   * - vthr
     - gain, through Ith
     - pfet_g5v0d10v5 40/4 x 4, from vdd
     - 1.6 nA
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

The vthr diode is wide and fed with 1.6 nA, twenty times Ith, so that the tail's swing at each pulse moves vthr by only a few millivolts (a bare 0.1 nA diode was kicked 0.24 V in the plan's feasibility study).

Benches
-------

``python -m sadel.dpi.benches`` writes the five decks in ``benches/dpi_synapse``. Each holds one synapse with its diodes and runs one transient per case from the DC operating point, changing the bias currents and the selected event train with ``alterparam`` and ``reset``, so that a mismatch sample keeps its draw across the cases. ``sadel.dpi.measure`` reads the waveforms.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases
     - Figures
   * - decay
     - 20 events at 100 Hz and Iw = 20 nA, then silence, at Itau = 25 pA and 0.8 pA, 0.8 s each
     - ``tau_short_ms``, ``tau_long_ms``
   * - rate
     - events at 20, 50, 100 and 200 Hz for 2.5 s, 1.6 s, 1.4 s and 1.3 s, nominal biases
     - ``mean_<rate>hz_na``, ``deviation_pct``
   * - drive
     - events at 100 Hz for 1.4 s at Iw = 2 nA, 20 nA and 6 nA
     - ``low_na``, ``high_na``, ``nominal_na``
   * - supply
     - events at 100 Hz for 1.4 s, nominal biases
     - ``ivdd_na``, ``iout_na``
   * - rest
     - no events, Iw = 6 nA, Itau = 0.8 pA, 50 ms
     - ``iout_pa``

Every bench starts from the DC operating point, because C1 would take seconds to recharge from ground at a picoampere. The configuration sets gmin and abstol at 1e-15, since ngspice's default gmin of 1e-12 S adds about 0.7 pA at every junction near 0.7 V, more than the smallest Itau. It also integrates with the gear method, because the trapezoidal method rang at plus and minus 45 pA on iout's source after each pulse. The strobes are piecewise-linear sources with a point at each edge, since a pulse source with a period missed about one event in five at the benches' 200 us longest step.
