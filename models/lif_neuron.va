`include "constants.vams"
`include "disciplines.vams"

module lif_neuron(vmem, vout, vthr, vpb, vpw, vrfr, vdd, vss);
    inout vmem, vout, vthr, vpb, vpw, vrfr, vdd, vss;
    electrical vmem, vout, vthr, vpb, vpw, vrfr, vdd, vss;
    electrical sensed;

    // capacitors
    parameter real cmem = 0.9e-12 from (0:inf);
    parameter real cmem_parasitic = 30e-15 from [0:inf);
    parameter real cfb = 0.1e-12 from [0:inf);
    parameter real cr = 0.2e-12 from [0:inf);
    // wiring and MN6's gate on vout in the extracted layout
    parameter real cout_parasitic = 30e-15 from [0:inf);

    // amplifier and inverters
    parameter real gain = 1000 from (0:inf);
    parameter real delay = 1e-6 from [0:inf);
    // must stay above h / 2C on vout (760 kohm at a 0.5 us step), or the
    // trapezoidal rule rings on vout and the release throws it above vdd
    parameter real rpullup = 1e6 from (0:inf);

    // mn6 and mn7 pass ir / 2 at vt6, and 5 nA at about 0.6 V
    parameter real vt6 = 0.77;

    // bias transistors, the 2/4 diode at tt and 27 C fitted at 2, 50 and 100 nA
    parameter real iref = 100e-9 from (0:inf);
    parameter real vref = 0.813;
    parameter real n = 2.18 from (0:inf);

    // mp1 and mp4, the pmos 2/4 diode fitted the same way; it leaves weak
    // inversion by 50 nA, so its law carries on into moderate inversion
    parameter real iref_pmos = 150.6e-9 from (0:inf);
    parameter real vref_pmos = 1.041;
    parameter real n_pmos = 1.791 from (0:inf);

    real nut, ir, irfr, ib, firing, switch;

    analog begin
        nut = n * $vt;
        ir = iref * limexp((V(vpw, vss) - vref) / nut);
        irfr = iref * limexp((V(vrfr, vss) - vref) / nut);
        ib = iref_pmos * pow(ln(1 + limexp((V(vdd, vpb) - vref_pmos) / (2 * n_pmos * $vt))), 2);

        // amplifier
        I(sensed, vss) <+ V(sensed, vmem) + ddt(delay * V(sensed, vss));
        firing = 0.5 * (1 + tanh(gain * V(sensed, vthr)));

        // membrane
        switch = 1 / (1 + limexp((vt6 - V(vout, vss)) / nut));
        I(vmem, vss) <+ ddt((cmem + cmem_parasitic) * V(vmem, vss));
        I(vmem, vout) <+ ddt(cfb * V(vmem, vout));
        I(vmem, vss) <+ ir * switch * (1 - limexp(-V(vmem, vss) / nut));

        // spike
        I(vout, vss) <+ ddt((cr + cout_parasitic) * V(vout, vss));
        I(vdd, vout) <+ firing * V(vdd, vout) / rpullup;
        I(vout, vss) <+ (1 - firing) * irfr * (1 - limexp(-V(vout, vss) / nut));

        // supply
        I(vdd, vss) <+ ib;
        // aout rises only to about 2.5 V, which leaves mp5 partly on, so mp4's
        // current crosses the first inverter for as long as the spike lasts
        I(vdd, vss) <+ firing * ib;
    end
endmodule
