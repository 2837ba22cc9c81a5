// Search and lock test: a divider whose period follows the band, then one locked to the reference.

`timescale 1fs/1fs

module logic_search_tb;

    parameter int NDIV = 24;
    parameter real BAND_ZERO_PS = 384.615;    // ring period of band 0
    parameter real PERIOD_STEP_PS = -7.52;    // period change per band code
    parameter real LOCKED_PERIOD_PS = 4000.0; // div period once the helper runs
    parameter real OFFSET_PS = 100.0;         // div edge after the reference edge, once the helper runs
    parameter int CYCLES = 1400;

    localparam real REF_PS = 4000.0;

    logic        ref_clock = 1'b0;
    logic        reset = 1'b1;
    logic        div = 1'b0;
    logic        act = 1'b0;
    logic        cmp = 1'b0;
    logic        reg_write = 1'b0;
    logic [1:0]  reg_address = 2'd1;
    logic [15:0] reg_wdata = '0;

    logic [15:0] reg_rdata;
    logic        en, preset, gmen, pumpen, dzw, divrst, clr, monitor_reset;
    logic [4:0]  band, ratio;
    logic [3:0]  gm_code;
    logic [1:0]  pump_code;
    logic [5:0]  trim;

    crobit_logic dut (.*);

    always #(REF_PS * 500.0) ref_clock = ~ref_clock;

    // DIVIDER
    real period_ps;
    initial begin
        #(REF_PS * 250.0);
        forever begin
            if (pumpen || gmen) begin
                // aligned to the reference, as the helper leaves it
                @(posedge ref_clock);
                #((OFFSET_PS >= 0.0 ? OFFSET_PS : REF_PS + OFFSET_PS) * 1000.0);
                while (pumpen || gmen) begin
                    div = 1'b1;
                    #(LOCKED_PERIOD_PS * 500.0) div = 1'b0;
                    #(LOCKED_PERIOD_PS * 500.0);
                end
            end else begin
                period_ps = NDIV * (BAND_ZERO_PS + PERIOD_STEP_PS * band);
                div = 1'b1;
                #(period_ps * 500.0) div = 1'b0;
                #(period_ps * 500.0);
            end
        end
    end

    // LOCK WATCH
    int locked_cycle = -1;
    int helper_cycle = -1;
    int cycle = 0;
    always @(posedge ref_clock) begin
        cycle <= cycle + 1;
        if (pumpen && helper_cycle < 0) helper_cycle <= cycle;
        if (reg_rdata[0] && locked_cycle < 0) locked_cycle <= cycle;
    end

    initial begin
        repeat (3) @(posedge ref_clock);
        #(REF_PS * 250.0) reset = 1'b0;
        repeat (CYCLES) @(posedge ref_clock);
        #(REF_PS * 250.0);
        $display("state = %0d", reg_rdata[6:3]);
        $display("cal_fail = %0d", reg_rdata[2]);
        $display("locked_cycle = %0d", locked_cycle);
        $display("helper_cycle = %0d", helper_cycle);
        reg_address = 2'd2;
        #1000 $display("band = %0d", reg_rdata[4:0]);
        $display("gm_code = %0d", reg_rdata[8:5]);
        $finish;
    end

endmodule
