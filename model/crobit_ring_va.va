// Behavioural three-phase ring whose phase is integrated on an internal node.
`include "constants.vams"
`include "disciplines.vams"

module crobit_ring_va(vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx, track);
    inout vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx, track;
    electrical vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx, track;
    electrical phase;  // excess phase over f0, in cycles
    electrical age;  // time since the track window opened, ps
    electrical held;  // timing error at the end of the window, ps
    electrical last;  // that of the window before, ps

    // BAND AND TUNING
    (* type="instance" *) parameter real f0 = 6.0e9 from (0:inf);  // band code 0 at v0
    (* type="instance" *) parameter real v0 = 0.35;
    (* type="instance" *) parameter real kv = 1.5e9;  // Hz/V of the tuned part at band code 0
    (* type="instance" *) parameter real kv2 = 0.0;  // Hz/V^2
    (* type="instance" *) parameter real kv3 = 0.0;  // Hz/V^3
    (* type="instance" *) parameter real ksteer = 0.0;  // Hz/V, peak gain of the steered part at band code 0
    (* type="instance" *) parameter real vsteer = 0.35;  // V, where the steering is steepest
    (* type="instance" *) parameter real wsteer = 0.1 from (0:inf);  // V
    (* type="instance" *) parameter real tfix = 0.0;  // s, part of every period that vtune does not reach
    (* type="instance" *) parameter real tb0 = 0.0;  // period change of each set band bit, s
    (* type="instance" *) parameter real tb1 = 0.0;
    (* type="instance" *) parameter real tb2 = 0.0;
    (* type="instance" *) parameter real tb3 = 0.0;
    (* type="instance" *) parameter real tb4 = 0.0;
    (* type="instance" *) parameter real fmin = 0.1e9 from (0:inf);

    // WAVEFORM
    (* type="instance" *) parameter real phase0 = 0.0;  // cycles
    (* type="instance" *) parameter real sharp = 0.0 from [0:20];  // 0 gives a sine
    (* type="instance" *) parameter real vbit = 0.02 from (0:inf);
    (* type="instance" *) parameter real middle = 0.5 from (0:1);  // mean level, share of the supply
    (* type="instance" *) parameter real swing = 0.5 from (0:1);  // half the swing, share of the supply

    // SAMPLER PULL
    // Each track window delays the ring by loss + kick·e + kick_last·e_last, where e is the window's timing error
    // from the rising crossing of ph1 at its end (positive when the window ends after the crossing) and e_last
    // that of the window before.
    (* type="instance" *) parameter real loss = 0.0;  // s, at zero timing error
    (* type="instance" *) parameter real kick = 0.0;
    (* type="instance" *) parameter real kick_last = 0.0;
    (* type="instance" *) parameter real window = 63e-12 from (0:inf);  // s, track window at half the supply

    // STEP BOUND
    // With fine_step set, the step is bounded to fine_step from the start until fine_after past the first reference
    // edge fine_edge, from fine_before ahead of to fine_after behind every later edge, fine_every apart, and
    // through every track window; between them the transient's own limit holds. Kit inverters stall the transient
    // at coarser steps on their edges, and the track window times the ring's crossing, while between them only the
    // ring's phase and the slow nodes of the loop move. 0 leaves the step to the transient alone.
    (* type="instance" *) parameter real fine_step = 0.0 from [0:inf);  // s
    (* type="instance" *) parameter real fine_edge = 0.0;  // s
    (* type="instance" *) parameter real fine_every = 2e-9 from (0:inf);  // s
    (* type="instance" *) parameter real fine_before = 0.03e-9 from [0:inf);  // s
    (* type="instance" *) parameter real fine_after = 0.25e-9 from [0:inf);  // s

    real since;
    real supply, dv, steer, period, ratio, f, theta, tracking, memory, error, pull;

    analog function real shape;
        input angle, sharp;
        real angle, sharp;
        begin
            if (sharp > 0)
                shape = tanh(sharp * sin(angle)) / tanh(sharp);
            else
                shape = sin(angle);
        end
    endfunction

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        dv = V(vtune, vss) - v0;

        // frequency
        period = 1 / f0 + tb0 * level(V(b0, vss), supply, vbit) + tb1 * level(V(b1, vss), supply, vbit)
                 + tb2 * level(V(b2, vss), supply, vbit) + tb3 * level(V(b3, vss), supply, vbit)
                 + tb4 * level(V(b4, vss), supply, vbit);
        // vtune scales the tuned part of the period alone, so Kv over frequency falls on the fast bands as on the
        // transistor ring
        steer = wsteer * (tanh((V(vtune, vss) - vsteer) / wsteer) - tanh((v0 - vsteer) / wsteer));
        ratio = 1 + (kv * dv + kv2 * dv * dv + kv3 * dv * dv * dv + ksteer * steer) / f0;
        f = max(1 / (tfix + (period - tfix) / max(ratio, 1e-3)), fmin);

        // The node holds only the phase beyond f0·t, because the simulator judges node voltages by a relative
        // tolerance and a node that grew by f0·t would lose the picoseconds that the loop settles to. idt starts
        // it at zero, so the operating point of a deck with transistor blocks is defined.
        theta = `M_TWO_PI * (f0 * $abstime + V(phase) + phase0);

        // sampler pull
        // Over the window ph1's own error sweeps from the window's end error less its width up to that end error,
        // so half the width is added back. The state nodes move only with kick_last set, because their time
        // constants would otherwise recut the time steps of every deck that ties track. The 1 pS on track and the
        // 1 nS on the state nodes set their operating point and hold track low where it is left open.
        tracking = level(V(track, vss), supply, vbit);
        error = atan2(sin(theta - 4 * `M_PI / 3), cos(theta - 4 * `M_PI / 3)) / (`M_TWO_PI * f);
        memory = kick_last != 0 ? tracking : 0;
        pull = -tracking * (loss + kick * (error + 0.5 * window) + kick_last * 1e-12 * V(last)) * f / window;
        I(track, vss) <+ 1e-12 * V(track, vss);
        I(age) <+ ddt(1e-12 * V(age)) - memory + 0.05 * (1 - memory) * V(age) + 1e-9 * V(age);
        I(held) <+ ddt(1e-12 * V(held)) - 0.2 * memory * (1e12 * (error + window) - V(age) - V(held))
                   + 1e-9 * V(held);
        I(last) <+ ddt(1e-12 * V(last)) - 0.05 * (1 - memory) * (V(held) - V(last)) + 1e-9 * V(last);
        V(phase) <+ idt(f - f0 + pull, 0.0);

        // step bound
        if (fine_step > 0) begin
            since = $abstime - fine_edge + fine_before;
            since = since - fine_every * floor(since / fine_every);
            if ($abstime < fine_edge + fine_after || tracking > 1e-3 || since < fine_before + fine_after)
                $bound_step(fine_step);
        end

        // each stage inverts and delays by a sixth of a period
        V(ph0, vss) <+ supply * (middle + swing * shape(theta, sharp));
        V(ph1, vss) <+ supply * (middle + swing * shape(theta - 4 * `M_PI / 3, sharp));
        V(ph2, vss) <+ supply * (middle + swing * shape(theta - 8 * `M_PI / 3, sharp));

        // excess phase for the behavioural divider, in cycles
        V(phx, vss) <+ V(phase);
    end
endmodule
