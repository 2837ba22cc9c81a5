// Behavioural three-phase ring whose phase is integrated on an internal node.
`include "constants.vams"
`include "disciplines.vams"

module crobit_ring_va(vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx);
    inout vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx;
    electrical vdd, vss, vtune, b0, b1, b2, b3, b4, ph0, ph1, ph2, phx;
    electrical phase;  // excess phase over f0, in cycles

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

    real supply, dv, steer, period, ratio, f, theta;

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
        V(phase) <+ idt(f - f0, 0.0);
        theta = `M_TWO_PI * (f0 * $abstime + V(phase) + phase0);

        // each stage inverts and delays by a sixth of a period
        V(ph0, vss) <+ supply * (middle + swing * shape(theta, sharp));
        V(ph1, vss) <+ supply * (middle + swing * shape(theta - 4 * `M_PI / 3, sharp));
        V(ph2, vss) <+ supply * (middle + swing * shape(theta - 8 * `M_PI / 3, sharp));

        // excess phase for the behavioural divider, in cycles
        V(phx, vss) <+ V(phase);
    end
endmodule
