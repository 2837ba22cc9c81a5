// Reset test: counts the controller's output bits that are still unknown a few cycles after reset.

`timescale 1ps/1ps

module crobit_logic_reset;

    localparam int PERIOD = 4000;          // 250 MHz reference
    localparam int RESET_CYCLES = 3;
    localparam int AFTER_CYCLES = 4;

    logic        ref_clock = 1'b0;
    logic        reset = 1'b1;
    logic        div = 1'b0;
    logic        act = 1'b0;
    logic        cmp = 1'b0;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_address = 2'd0;
    logic [15:0] reg_wdata = '0;

    logic [15:0] reg_rdata;
    logic        en, preset, gmen, pumpen, dzw, divrst, clr, monitor_reset;
    logic [4:0]  band, ratio;
    logic [3:0]  gm_code;
    logic [1:0]  pump_code;
    logic [5:0]  trim;

    crobit_logic dut (.*);

    always #(PERIOD / 2) ref_clock = ~ref_clock;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int k = 0; k < width; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
        return count;
    endfunction

    int unknown = 0;

    initial begin
        repeat (RESET_CYCLES) @(posedge ref_clock);
        #(PERIOD / 4) reset = 1'b0;
        repeat (AFTER_CYCLES) @(posedge ref_clock);
        #(PERIOD / 4);

        unknown += unknown_bits({en, preset, gmen, pumpen, dzw, divrst, clr, monitor_reset}, 8);
        unknown += unknown_bits({band, ratio, gm_code, pump_code, trim}, 22);
        for (int address = 0; address < 4; address++) begin
            reg_address = 2'(address);
            #1 unknown += unknown_bits(reg_rdata, 16);
        end

        $display("reset_unknown_outputs = %0d", unknown);
        $display("reset_test_done");
        $finish;
    end

endmodule
