// stadua_tx: envelope model of the 315 MHz OOK output stage, fitted at one corner
//
// An internal node follows the keyed data through an RC and sets the envelope of a 315 MHz
// carrier into the load. The on-state load amplitude and both supply currents, on and off,
// are first-order functions of VDD1, VDD2 and the carrier's input power about the point of
// the fit. The amplitude and currents default to zero, so a card that model/fit.tcl did
// not write sends and draws nothing.

`include "constants.vams"
`include "disciplines.vams"

module stadua_tx(vdd1, vdd2, vss, carrier, data, en, out);
    inout vdd1, vdd2, vss, carrier, data, en, out;
    electrical vdd1, vdd2, vss, carrier, data, en, out;
    electrical envelope;

    // carrier input, available from 50 ohm
    (*type="instance"*) parameter real pin = -10;                      // dBm

    // point of the fit
    parameter real vdd1_fit = 0.8 from (0:inf);                        // V
    parameter real vdd2_fit = 0.25 from (0:inf);                       // V
    parameter real pin_fit = -10;                                      // dBm

    // on-state carrier amplitude at the load
    parameter real a_on = 0;                                           // V
    parameter real a_on_dvdd1 = 0;                                     // V/V
    parameter real a_on_dvdd2 = 0;                                     // V/V
    parameter real a_on_dpin = 0;                                      // V/dB

    // supply currents while on
    parameter real idd1_on = 0;                                        // A
    parameter real idd1_on_dvdd1 = 0;                                  // A/V
    parameter real idd1_on_dvdd2 = 0;                                  // A/V
    parameter real idd1_on_dpin = 0;                                   // A/dB
    parameter real idd2_on = 0;                                        // A
    parameter real idd2_on_dvdd1 = 0;                                  // A/V
    parameter real idd2_on_dvdd2 = 0;                                  // A/V
    parameter real idd2_on_dpin = 0;                                   // A/dB

    // supply currents while off (data low, en high)
    parameter real idd1_off = 0;                                       // A
    parameter real idd1_off_dvdd1 = 0;                                 // A/V
    parameter real idd1_off_dvdd2 = 0;                                 // A/V
    parameter real idd1_off_dpin = 0;                                  // A/dB
    parameter real idd2_off = 0;                                       // A
    parameter real idd2_off_dvdd1 = 0;                                 // A/V
    parameter real idd2_off_dvdd2 = 0;                                 // A/V
    parameter real idd2_off_dpin = 0;                                  // A/dB

    // envelope time constant, from the ring-down after data falls
    parameter real tau = 10e-9 from (0:inf);                           // s

    // fixed by the design, not fitted
    parameter real f0 = 315e6 from (0:inf);                            // Hz
    parameter real rload = 50 from (0:inf);                            // ohm, load of the fit
    parameter real rout = 50 from (0:inf);                             // ohm, matched source
    parameter real vlogic = 0.02 from (0:inf);                         // V, input transition width

    real v1, v2, dv1, dv2, dpin;
    real enabled, keyed;
    real amplitude, current1_on, current2_on, current1_off, current2_off;

    analog begin
        v1 = V(vdd1, vss);
        v2 = V(vdd2, vss);
        dv1 = v1 - vdd1_fit;
        dv2 = v2 - vdd2_fit;
        dpin = pin - pin_fit;

        // data and en, each about VDD1/2
        enabled = 0.5 * (1 + tanh((V(en, vss) - 0.5 * v1) / vlogic));
        keyed = enabled * 0.5 * (1 + tanh((V(data, vss) - 0.5 * v1) / vlogic));

        // envelope: tau * d(envelope)/dt + envelope = keyed
        I(envelope) <+ V(envelope) - keyed;
        I(envelope) <+ tau * ddt(V(envelope));

        // fitted functions
        amplitude = a_on + a_on_dvdd1 * dv1 + a_on_dvdd2 * dv2 + a_on_dpin * dpin;
        current1_on = idd1_on + idd1_on_dvdd1 * dv1 + idd1_on_dvdd2 * dv2 + idd1_on_dpin * dpin;
        current2_on = idd2_on + idd2_on_dvdd1 * dv1 + idd2_on_dvdd2 * dv2 + idd2_on_dpin * dpin;
        current1_off = idd1_off + idd1_off_dvdd1 * dv1 + idd1_off_dvdd2 * dv2 + idd1_off_dpin * dpin;
        current2_off = idd2_off + idd2_off_dvdd1 * dv1 + idd2_off_dvdd2 * dv2 + idd2_off_dpin * dpin;

        // supplies, off-state current plus the envelope's share of the rise to on
        I(vdd1, vss) <+ enabled * (current1_off + V(envelope) * (current1_on - current1_off));
        I(vdd2, vss) <+ enabled * (current2_off + V(envelope) * (current2_on - current2_off));

        // carrier into the load through a matched source
        I(out, vss) <+ (V(out, vss) - (rout + rload) / rload * amplitude * V(envelope)
                        * sin(`M_TWO_PI * f0 * $abstime)) / rout;

        // carrier, data and en draw no current
        I(carrier, vss) <+ 0;
        I(data, vss) <+ 0;
        I(en, vss) <+ 0;
    end
endmodule
