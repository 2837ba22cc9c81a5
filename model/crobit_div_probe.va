// Step bound across the falling edge of the transistor divider's output, sensing only.
`include "constants.vams"
`include "disciplines.vams"

module crobit_div_probe(vdd, vss, ck, x, div);
    input vdd, vss, ck, x, div;
    electrical vdd, vss, ck, x, div;

    (* type="instance" *) parameter real fine_step = 1e-12 from (0:inf);  // s
    (* type="instance" *) parameter real start = 0.2 from (0:1);  // share of the supply on the rising clock
    (* type="instance" *) parameter real low = 0.1 from (0:1);  // share of the supply where div counts as fallen

    real supply;

    analog begin
        supply = V(vdd, vss);

        // The stretch flop's input node x is high at a rising clock with div high only on the clock edge that
        // takes div low. On the edge that raises qr, x is still low from the cycle before.
        if (V(ck, vss) > start * supply && V(x, vss) > 0.5 * supply && V(div, vss) > low * supply)
            $bound_step(fine_step);

        // At ff_cold, N = 12 the 3 ps step failed on a rising clock edge with x low and div high, so every
        // clock transition is bounded while div is high.
        if (V(ck, vss) > start * supply && V(ck, vss) < (1 - start) * supply && V(div, vss) > low * supply)
            $bound_step(fine_step);
    end
endmodule
