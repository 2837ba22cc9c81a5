// Step bound across the reference's edges while the divider's output is high, sensing only.
`include "constants.vams"
`include "disciplines.vams"

module crobit_ref_probe(vdd, vss, refa, ref, div);
    input vdd, vss, refa, ref, div;
    electrical vdd, vss, refa, ref, div;

    (* type="instance" *) parameter real fine_step = 1e-12 from (0:inf);  // s
    (* type="instance" *) parameter real rail = 0.05 from (0:0.5);  // share of the supply that counts as a rail
    (* type="instance" *) parameter real low = 0.1 from (0:1);  // share of the supply where div counts as fallen

    real supply;

    analog begin
        supply = V(vdd, vss);

        // At ff_cold, N = 12 the 3 ps step failed on the reference's rising edge with div high, where the PFD's
        // flops reset, as the divider's flops failed on the clock edge that takes div low. The bound holds while
        // the reference's first or last stage is between the rails and div is high.
        if (V(div, vss) > low * supply &&
            ((V(refa, vss) > rail * supply && V(refa, vss) < (1 - rail) * supply) ||
             (V(ref, vss) > rail * supply && V(ref, vss) < (1 - rail) * supply)))
            $bound_step(fine_step);
    end
endmodule
