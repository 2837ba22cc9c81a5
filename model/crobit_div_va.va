// Behavioural divider that counts the ring's phase.
`include "constants.vams"
`include "disciplines.vams"

module crobit_div_va(vdd, vss, phx, rst, p0, p1, p2, p3, p4, div);
    inout vdd, vss, phx, rst, p0, p1, p2, p3, p4, div;
    electrical vdd, vss, phx, rst, p0, p1, p2, p3, p4, div;

    (* type="instance" *) parameter real f0 = 6.0e9 from (0:inf);  // the ring's f0, so phx + f0*t counts its cycles
    (* type="instance" *) parameter real lag = 0.0;  // ring cycles from a counted edge to the rising edge of div
    (* type="instance" *) parameter real sharp = 30.0 from (0:200];
    (* type="instance" *) parameter real vbit = 0.02 from (0:inf);

    real supply, ratio, cycles, held;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * supply) / width));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        ratio = level(V(p0, vss), supply, vbit) + 2 * level(V(p1, vss), supply, vbit)
                + 4 * level(V(p2, vss), supply, vbit) + 8 * level(V(p3, vss), supply, vbit)
                + 16 * level(V(p4, vss), supply, vbit);
        ratio = max(ratio, 2.0);

        // A rising edge of div every ratio cycles of the ring, lag cycles after the counted one. The output is
        // a steep sine, because OpenVAF has no working cross or transition.
        cycles = f0 * $abstime + V(phx, vss) - lag;
        held = 1 - level(V(rst, vss), supply, vbit);
        V(div, vss) <+ supply * held * 0.5 * (1 + tanh(sharp * sin(`M_TWO_PI * cycles / ratio)) / tanh(sharp));
    end
endmodule
