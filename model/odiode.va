// =============================================================================
// odiode.va   Behavioural model of the odiode rectifier
// =============================================================================

`include "disciplines.vams"
`include "constants.vams"

module odiode_fit(inp, inn, out, vss, anode, gate);
    inout inp, inn, out, vss, anode, gate;
    electrical inp, inn, out, vss, anode, gate;
    electrical state;

    // converter pull-downs (n) and pull-ups (p), pass switch (s)
    parameter real beta_n = 10m from (0:inf);
    parameter real vt_n   = 0.8 from (-1:3);
    parameter real knee_n = 50m from (0:1);
    parameter real theta_n = 0.0 from [0:inf);
    parameter real beta_p = 10m from (0:inf);
    parameter real vt_p   = 0.9 from (-1:3);
    parameter real knee_p = 50m from (0:1);
    parameter real theta_p = 0.0 from [0:inf);
    parameter real beta_s = 3m from (0:inf);
    parameter real vt_s   = 0.9 from (-1:3);
    parameter real knee_s = 50m from (0:1);
    parameter real theta_s = 0.0 from [0:inf);

    // pass switch body diode, anode to out
    parameter real is_body = 1e-15 from (0:inf);
    parameter real n_body  = 1.0 from (0.5:5);

    // supply currents from out (q) and anode (a), switch off and on,
    // linear in out
    parameter real iq_off_0 = 0.3u;
    parameter real iq_off_1 = 0.0;
    parameter real iq_on_0  = 0.3u;
    parameter real iq_on_1  = 0.0;
    parameter real ia_off_0 = 0.0;
    parameter real ia_off_1 = 0.0;
    parameter real ia_on_0  = 0.0;
    parameter real ia_on_1  = 0.0;

    // comparator input current from the anode while off, a channel going
    // from weak to strong inversion about v_sense = sense_knee as the anode
    // rises towards out, ia_sense * ln(1 + exp((v_sense - sense_knee) /
    // (2 sense_slope)))^2, all linear in out
    parameter real ia_sense_0 = 0.0;
    parameter real ia_sense_1 = 0.0;
    parameter real sense_slope_0 = 50m;
    parameter real sense_slope_1 = 0.0;
    parameter real sense_knee_0 = 0.0;
    parameter real sense_knee_1 = 0.0;

    // crossing current from out while on, k_cross * (v_cross - v_sense)^2 as
    // the sense voltage falls below v_cross towards the turn-off trip, both
    // linear in out
    parameter real k_cross_0 = 0.0;
    parameter real k_cross_1 = 0.0;
    parameter real v_cross_0 = 0.0;
    parameter real v_cross_1 = 0.0;

    // comparator trips and lags, linear in out; a line may cross zero below
    // the buffer range, so the lag and slope are clamped where they are used
    parameter real trip_on_0  = 0.1;
    parameter real trip_on_1  = 0.0;
    parameter real trip_off_0 = 1m;
    parameter real trip_off_1 = 0.0;
    parameter real tau_on_0   = 1u;
    parameter real tau_on_1   = 0.0;
    parameter real tau_off_0  = 5u;
    parameter real tau_off_1  = 0.0;

    // out level below which the driver holds the gate low
    parameter real v_start = 0.9;

    // Numerical constants, not fitted: the decision width is far below the
    // hysteresis, the comparator state settles in tau_state, far below its
    // lags, and the gate and state nodes get a capacitance only to carry
    // their lags. Every channel keeps a leak and every converter node a
    // capacitance, so that the floating input is held while all four devices
    // are off.
    parameter real width  = 0.2m from (0:inf);
    parameter real tau_state = 20n from (0:inf);
    parameter real c_gate = 1p from (0:inf);
    parameter real g_leak = 1n from [0:inf);
    parameter real c_node = 1p from [0:inf);

    real v_inp, v_inn, v_anode, v_out, v_gate, v_sense;
    real g_n1, g_n2, g_p1, g_p2, g_s;
    real on, decided, trip, decide, enable, want, tau;
    real i_sense, slope, knee, inversion, k_cross, v_cross;

    // smooth max(x, 0) with corner width k
    analog function real softplus;
        input x, k;
        real x, k;
        begin
            if (x > 30 * k)
                softplus = x;
            else
                softplus = k * ln(1 + exp(x / k));
        end
    endfunction

    // triode conductance, mobility falling with gate drive
    analog function real channel;
        input drive, beta, vt, knee, theta;
        real drive, beta, vt, knee, theta, overdrive;
        begin
            overdrive = softplus(drive - vt, knee);
            channel = beta * overdrive / (1 + theta * overdrive) + g_leak;
        end
    endfunction

    // smooth max(a, b)
    analog function real highest;
        input a, b;
        real a, b;
        begin
            highest = b + softplus(a - b, 5m);
        end
    endfunction

    analog begin
        v_inp   = V(inp, vss);
        v_inn   = V(inn, vss);
        v_anode = V(anode, vss);
        v_out   = V(out, vss);
        v_gate  = V(gate, vss);
        v_sense = V(anode, out);

        // converter: each device conducts with its gate drive above its source
        g_n1 = channel(v_inn + highest(-v_inp, 0), beta_n, vt_n, knee_n, theta_n);
        g_n2 = channel(v_inp + highest(-v_inn, 0), beta_n, vt_n, knee_n, theta_n);
        g_p1 = channel(highest(v_inp, v_anode) - v_inn, beta_p, vt_p, knee_p, theta_p);
        g_p2 = channel(highest(v_inn, v_anode) - v_inp, beta_p, vt_p, knee_p, theta_p);
        I(inp, vss)   <+ g_n1 * V(inp, vss);
        I(inn, vss)   <+ g_n2 * V(inn, vss);
        I(inp, anode) <+ g_p1 * V(inp, anode);
        I(inn, anode) <+ g_p2 * V(inn, anode);
        I(inp, vss)   <+ c_node * ddt(V(inp, vss));
        I(inn, vss)   <+ c_node * ddt(V(inn, vss));
        I(anode, vss) <+ c_node * ddt(V(anode, vss));

        // pass switch and its body diode
        g_s = channel(highest(v_anode, v_out) - v_gate, beta_s, vt_s, knee_s, theta_s);
        I(anode, out) <+ g_s * V(anode, out);
        I(anode, out) <+ is_body * (limexp(V(anode, out) / (n_body * $vt)) - 1);

        // on is the switch state read back from the gate; decided is the
        // comparator's own state, which sets its trip
        on   = min(max(1 - v_gate / highest(v_out, 0.1), 0), 1);
        decided = min(max(V(state, vss), 0), 1);

        // comparator, bias and driver supply
        I(out, vss)   <+ ((iq_off_0 + iq_off_1 * v_out) * (1 - on)
                          + (iq_on_0 + iq_on_1 * v_out) * on) * tanh(v_out / 0.1);
        I(anode, vss) <+ ((ia_off_0 + ia_off_1 * v_out) * (1 - on)
                          + (ia_on_0 + ia_on_1 * v_out) * on) * tanh(highest(v_anode, 0) / 0.1);

        // comparator: the trip moves from the turn-on to the turn-off trip
        // as the comparator flips, which holds its decision
        trip   = (trip_on_0 + trip_on_1 * v_out) * (1 - decided)
                 + (trip_off_0 + trip_off_1 * v_out) * decided;
        decide = 0.5 * (1 + tanh((v_sense - trip) / width));
        I(state, vss) <+ c_gate * ddt(V(state, vss));
        I(state, vss) <+ c_gate / tau_state * (V(state, vss) - decide);

        // input current while off, growing as the anode nears the trip
        i_sense   = max(ia_sense_0 + ia_sense_1 * v_out, 0);
        slope     = max(sense_slope_0 + sense_slope_1 * v_out, 1m);
        knee      = sense_knee_0 + sense_knee_1 * v_out;
        inversion = softplus(min(v_sense, trip) - knee, 2 * slope) / (2 * slope);
        I(anode, vss) <+ i_sense * inversion * inversion * (1 - decided)
                         * tanh(highest(v_anode, 0) / 0.1);

        // crossing current while on, until the comparator flips
        k_cross = max(k_cross_0 + k_cross_1 * v_out, 0);
        v_cross = v_cross_0 + v_cross_1 * v_out;
        I(out, vss) <+ k_cross * pow(softplus(v_cross - v_sense, 0.2m), 2) * decided
                       * tanh(v_out / 0.1);

        // the driver holds the gate low until out can run the comparator
        enable = 0.5 * (1 + tanh((v_out - v_start) / 20m));
        want   = enable * decided + (1 - enable);

        // first-order lag of comparator and driver towards the wanted gate
        tau = max((tau_on_0 + tau_on_1 * v_out) * want
                  + (tau_off_0 + tau_off_1 * v_out) * (1 - want), 10n);
        I(gate, vss) <+ c_gate * ddt(V(gate, vss));
        I(gate, vss) <+ c_gate / tau * (v_gate - v_out * (1 - want));
    end
endmodule
