// Perwa LNA as a behavioural two-port, with one model card a corner fitted by perwa.model

`include "constants.vams"
`include "disciplines.vams"

module perwa_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical match, noise_input, stage1, stage1_rate, stage2, stage2_rate;

    // Every parameter defaults to zero, so a card must give them all; perwa.model checks each range.
    parameter real rin = 0 from (0:inf);                   // input match, series resistance (ohm)
    parameter real lin = 0 from [0:inf);                   // input match, series inductance (H)
    parameter real cin = 0 from (0:inf);                   // input match, series capacitance (F)
    parameter real stage1_gain = 0 from (0:inf);           // rfin to stage 2's gate at low frequency (V/V)
    parameter real stage1_zero_frequency = 0 from (0:inf);
    parameter real stage1_pole_frequency = 0 from (0:inf);
    parameter real stage1_pole_quality = 0 from (0:inf);
    parameter real interstage_ip3 = 0 from (0:inf);        // third-order intercept, peak volts at stage 2's gate
    parameter real stage2_gain = 0 from (0:inf);           // stage 2's gate to the output current at low frequency (S)
    parameter real stage2_zero_frequency = 0 from (0:inf);
    parameter real stage2_pole_frequency = 0 from (0:inf);
    parameter real stage2_pole_quality = 0 from (0:inf);
    parameter real rout = 0 from (0:inf);                  // output resistance (ohm)
    parameter real noise_density = 0 from [0:inf);         // input-referred noise voltage (V/sqrt(Hz))

    real wz1, w1, wz2, w2, drive, gate, compressed, current;

    analog begin
        wz1 = `M_TWO_PI*stage1_zero_frequency;
        w1 = `M_TWO_PI*stage1_pole_frequency;
        wz2 = `M_TWO_PI*stage2_zero_frequency;
        w2 = `M_TWO_PI*stage2_pole_frequency;

        // input match, series R, L and C to vss
        V(rfin, match) <+ rin*I(rfin, match) + lin*ddt(I(rfin, match));
        I(match, vss) <+ cin*ddt(V(match, vss));

        // input-referred noise, a voltage on a unit conductance
        I(noise_input, vss) <+ V(noise_input, vss);
        I(noise_input, vss) <+ white_noise(noise_density*noise_density, "input");

        // stage 1, two poles and a zero to stage 2's gate: y + y'/(Q w1) + y''/w1^2 = x, gate = g (y + y'/wz1)
        drive = V(rfin, vss) + V(noise_input, vss);
        I(stage1, vss) <+ ddt(V(stage1, vss))/w1 - V(stage1_rate, vss);
        I(stage1_rate, vss) <+ ddt(V(stage1_rate, vss))/w1 + V(stage1, vss)
                               + V(stage1_rate, vss)/stage1_pole_quality - drive;
        gate = stage1_gain*(V(stage1, vss) + V(stage1_rate, vss)*w1/wz1);

        // cubic term at stage 2's gate, u = v - 4 v^3 / (3 A^2)
        compressed = gate - 4.0*pow(gate, 3)/(3.0*interstage_ip3*interstage_ip3);

        // stage 2, two poles and a zero to the output current, into the output resistance
        I(stage2, vss) <+ ddt(V(stage2, vss))/w2 - V(stage2_rate, vss);
        I(stage2_rate, vss) <+ ddt(V(stage2_rate, vss))/w2 + V(stage2, vss)
                               + V(stage2_rate, vss)/stage2_pole_quality - compressed;
        current = stage2_gain*(V(stage2, vss) + V(stage2_rate, vss)*w2/wz2);
        I(rfout, vss) <+ V(rfout, vss)/rout - current;
    end
endmodule
