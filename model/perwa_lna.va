// Perwa LNA as a behavioural two-port, with one model card a corner fitted by perwa.model

`include "constants.vams"
`include "disciplines.vams"

module perwa_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical match, noise_input, state, state_rate;

    // Every parameter defaults to zero, so a card must give them all; perwa.model checks each range.
    parameter real rin = 0 from (0:inf);          // input match, series resistance (ohm)
    parameter real lin = 0 from [0:inf);          // input match, series inductance (H)
    parameter real cin = 0 from (0:inf);          // input match, series capacitance (F)
    parameter real gain = 0 from (0:inf);         // transconductance at low frequency (S)
    parameter real zero_frequency = 0 from (0:inf);
    parameter real pole_frequency = 0 from (0:inf);
    parameter real pole_quality = 0 from (0:inf);
    parameter real rout = 0 from (0:inf);         // output resistance (ohm)
    parameter real noise_density = 0 from [0:inf); // input-referred noise voltage (V/sqrt(Hz))
    parameter real input_ip3 = 0 from (0:inf);    // third-order intercept, peak volts at rfin

    real wz, w0, drive, compressed, current;

    analog begin
        wz = `M_TWO_PI*zero_frequency;
        w0 = `M_TWO_PI*pole_frequency;

        // input match, series R, L and C to vss
        V(rfin, match) <+ rin*I(rfin, match) + lin*ddt(I(rfin, match));
        I(match, vss) <+ cin*ddt(V(match, vss));

        // input-referred noise, a voltage on a unit conductance
        I(noise_input, vss) <+ V(noise_input, vss);
        I(noise_input, vss) <+ white_noise(noise_density*noise_density, "input");

        // cubic term, u = x - 4 x^3 / (3 A^2)
        drive = V(rfin, vss) + V(noise_input, vss);
        compressed = drive - 4.0*pow(drive, 3)/(3.0*input_ip3*input_ip3);

        // two poles, y + y'/(Q w0) + y''/w0^2 = u, with state_rate = y'/w0
        I(state, vss) <+ ddt(V(state, vss))/w0 - V(state_rate, vss);
        I(state_rate, vss) <+ ddt(V(state_rate, vss))/w0 + V(state, vss)
                              + V(state_rate, vss)/pole_quality - compressed;

        // zero, i = gain (y + y'/wz), into the output resistance
        current = gain*(V(state, vss) + V(state_rate, vss)*w0/wz);
        I(rfout, vss) <+ V(rfout, vss)/rout - current;
    end
endmodule
