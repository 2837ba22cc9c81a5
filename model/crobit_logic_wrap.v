// Controller behind one input and one output vector, the form that d_cosim loads through vlnggen.

module crobit_logic_wrap(inputs, outputs);
    input  wire [19:0] inputs;             // ref reset div act cmp write a1 a0 w11..w0
    output wire [31:0] outputs;            // en b4..b0 g3..g0 i1 i0 p4..p0 preset gmen pumpen dzw divrst clr r8..r0

    wire [15:0] reg_rdata;
    wire [4:0]  band;
    wire [3:0]  gm_code;
    wire [1:0]  pump_code;
    wire [4:0]  ratio;
    wire        en, preset, gmen, pumpen, dzw, divrst, clr;

    crobit_logic logic_core (
        .ref_clock(inputs[19]),
        .reset(inputs[18]),
        .div(inputs[17]),
        .act(inputs[16]),
        .cmp(inputs[15]),
        .reg_write(inputs[14]),
        .reg_address(inputs[13:12]),
        .reg_wdata({4'd0, inputs[11:0]}),
        .reg_rdata(reg_rdata),
        .en(en),
        .band(band),
        .gm_code(gm_code),
        .pump_code(pump_code),
        .ratio(ratio),
        .preset(preset),
        .gmen(gmen),
        .pumpen(pumpen),
        .dzw(dzw),
        .divrst(divrst),
        .clr(clr),
        /* verilator lint_off PINCONNECTEMPTY */
        .trim(),
        .monitor_reset()
        /* verilator lint_on PINCONNECTEMPTY */
    );

    assign outputs = {en, band, gm_code, pump_code, ratio, preset, gmen, pumpen, dzw, divrst, clr, reg_rdata[8:0]};

endmodule
