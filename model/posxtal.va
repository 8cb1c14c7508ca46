// Start-up envelope of posxtal with its crystal, by describing function.
//
// The crystal's Q of 1.6e5 gives an envelope time constant near 5 ms, and a carrier-level run of
// 20 ms would be 200,000 cycles of 10 MHz at about 200 steps each. We integrate the slow states
// instead: the gate amplitude, the regulator's current and XI's DC level, each a node of its own,
// so that a 20 ms transient takes about two thousand steps. The carrier enters only through the gain
// device's fundamental Gm and the network's -Re(Zc) at 10 MHz.

`include "constants.vams"
`include "disciplines.vams"

module posxtal_envelope(amplitude, control, gate);
    inout amplitude, control, gate;
    electrical amplitude, control, gate;

    // bench crystal
    parameter real rs = 50.0 from (0:inf);
    parameter real lm = 126.7e-3 from (0:inf);
    parameter real frequency = 9.998e6 from (0:inf);

    // network at the crystal pins
    parameter real c1 = 14e-12 from (0:inf);
    parameter real c2 = 14e-12 from (0:inf);
    parameter real c3 = 2.5e-12 from (0:inf);
    parameter real loss_start = 30.0;
    parameter real loss_set = 10.0;

    // gain device, n UT at the start-up and the regulated current, between which n UT and the
    // network's loss go linearly with the log of the source current
    parameter real current_start = 36e-6 from (0:inf);
    parameter real current_set = 7e-6 from (0:inf);
    parameter real slope_start = 0.05 from (0:inf);
    parameter real slope_set = 0.04 from (0:inf);

    // regulator
    parameter real amplitude_set = 0.165 from (0:inf);
    parameter real regulator_gain = 90 from (0:inf);
    parameter real regulator_tau = 10e-6 from (0:inf);

    // XI's DC level: its slope with the log of the source current and the share of the class-C
    // shift that it follows, then the bias resistor's small-signal time constant and the voltages
    // over which its current grows e-fold, with XI below its target and above it
    parameter real gate_current_slope = 0.05;
    parameter real gate_shift_factor = 1.0;
    parameter real gate_tau = 1e-3 from (0:inf);
    parameter real gate_scale_up = 0.1 from (0:inf);
    parameter real gate_scale_down = 0.1 from (0:inf);

    real omega, current_source, current_gain, weight, slope, loss, x, term, sum_i0, sum_i1, ratio;
    real log_regulated, control_static, gate_target, gate_error, gate_scale, gm, neg_re, ct2;
    integer k;

    analog begin
        omega = 2 * `M_PI * frequency;

        // regulator's current, n UT and loss there
        current_source = current_start * exp(V(control));
        weight = min(max(ln(current_source / current_start) / ln(current_set / current_start), 0), 1);
        slope = slope_start + (slope_set - slope_start) * weight;
        loss = loss_start + (loss_set - loss_start) * weight;

        // I0(x) and 2 I1(x) / x by their power series; 60 terms hold to 1e-9 for x below 40
        x = V(amplitude) / slope;
        term = 1.0;
        sum_i0 = 1.0;
        sum_i1 = 1.0;
        for (k = 1; k < 60; k = k + 1) begin
            term = term * (x / 2) * (x / 2) / (k * k);
            sum_i0 = sum_i0 + term;
            sum_i1 = sum_i1 + term / (k + 1);
        end
        ratio = sum_i1 / sum_i0;

        // XI's DC target: its level at the source current less the class-C shift
        gate_target = gate_current_slope * ln(current_source / current_start)
                      - gate_shift_factor * slope * ln(sum_i0);

        // A gate below its target starves M1 and XO rises to the source's rail, while a gate
        // above it only lowers XO, so the mean current is the source's or less.
        current_gain = current_source * exp(min(V(gate) - gate_target, 0) / slope);
        gm = current_gain / slope * ratio;

        // lossy Pierce network
        ct2 = c1 * c2 + c3 * (c1 + c2);
        neg_re = gm * c1 * c2 / ((gm * c3) * (gm * c3) + omega * omega * ct2 * ct2) - loss;

        // static law of the regulator, its log current held below the start-up value
        log_regulated = ln(current_set / current_start) - regulator_gain * (V(amplitude) / amplitude_set - 1);
        control_static = -(max(-4 * log_regulated, 0) + ln(1 + exp(-abs(4 * log_regulated)))) / 4;

        // the bias resistor's two-way exponential current into the capacitance at XI
        gate_error = gate_target - V(gate);
        if (gate_error > 0)
            gate_scale = gate_scale_up;
        else
            gate_scale = gate_scale_down;

        // envelopes, each node a unit capacitor
        I(amplitude) <+ ddt(V(amplitude)) - V(amplitude) * (neg_re - rs) / (2 * lm);
        I(control) <+ ddt(V(control)) - (control_static - V(control)) / regulator_tau;
        I(gate) <+ ddt(V(gate)) - gate_scale * sinh(gate_error / gate_scale) / gate_tau;
    end
endmodule
