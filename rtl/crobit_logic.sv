// Controller of the Crobit PLL: reset, band search, handoff, lock detection, monitor trim and the register port.

module crobit_logic #(
    parameter int HOLD_CYCLES = 32,        // bias and ring held after reset
    parameter int SETTLE_CYCLES = 32,      // preset settling before every search
    parameter int TRIAL_CYCLES = 64,       // counting window of one band trial
    parameter int END_REACH = 2,           // counts that vtune may still cover beyond an end band
    parameter int QUIET_CYCLES = 64,       // act-free cycles before the handoff
    parameter int WINDOW_CYCLES = 32,      // lock window
    parameter int ACQUIRE_CYCLES = 512,    // acquisition timeout, from helper start to lock
    parameter int RETRIES = 2,             // failed acquisitions in a row before the search reruns
    parameter int MONITOR_RESET_CYCLES = 4,
    parameter int MONITOR_CYCLES = 32      // integration for each trim bit
) (
    input  logic        ref_clock,
    input  logic        reset,             // asynchronous, active high
    input  logic        div,
    input  logic        act,
    input  logic        cmp,

    // REGISTER PORT
    input  logic        reg_write,
    input  logic [1:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // ANALOG CONTROLS
    output logic        en,
    output logic [4:0]  band,              // b4..b0
    output logic [3:0]  gm_code,           // g3..g0
    output logic [1:0]  pump_code,         // i1 i0
    output logic [4:0]  ratio,             // p4..p0
    output logic        preset,
    output logic        gmen,
    output logic        pumpen,
    output logic        dzw,
    output logic        divrst,
    output logic        clr,
    output logic [5:0]  trim,              // t5..t0
    output logic        monitor_reset
);

    // REGISTER MAP
    localparam logic [1:0] ADDRESS_CTRL = 2'd0;
    localparam logic [1:0] ADDRESS_STATUS = 2'd1;
    localparam logic [1:0] ADDRESS_BAND = 2'd2;

    // STATES
    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] HOLD = 4'd1;
    localparam logic [3:0] SETTLE = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] HELPER = 4'd4;
    localparam logic [3:0] LOCKING = 4'd5;
    localparam logic [3:0] LOCKED = 4'd6;
    localparam logic [3:0] FAIL = 4'd7;

    // SEARCH STEPS
    localparam logic [2:0] SWITCH = 3'd0;
    localparam logic [2:0] OPEN = 3'd1;
    localparam logic [2:0] CLOSE = 3'd2;
    localparam logic [2:0] DECIDE = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    // MONITOR STEPS
    localparam logic [1:0] MONITOR_IDLE = 2'd0;
    localparam logic [1:0] MONITOR_CLEAR = 2'd1;
    localparam logic [1:0] MONITOR_INTEGRATE = 2'd2;

    localparam logic [7:0] TRIAL_TARGET = 8'(TRIAL_CYCLES);
    localparam logic [7:0] WINDOW_TARGET = 8'(WINDOW_CYCLES);

    // PER-BAND TABLES
    // Gm follows 1/Kv in three steps, picked on the loop's own gain measured on the whole deck at every channel at
    // tt, ss_hot and ff_cold, under 20 MHz there and with the model's bandwidth inside 4 to 20 MHz. A band holds a
    // slower channel at ss_hot than at ff_cold, and the loop's bandwidth on one band at one code spreads by up to
    // 4.5 times between them, so the slowest channels at ss_hot stay a little under 4 MHz. The helper pump runs
    // from 130 uA on the slowest bands (code 3) to 80 uA on the fastest (code 0).
    function automatic logic [3:0] gm_code_of(input logic [4:0] code);
        case (code)
            5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5, 5'd6, 5'd7, 5'd8,
            5'd9, 5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15, 5'd16, 5'd17: return 4'd5;
            5'd18, 5'd19, 5'd20, 5'd21, 5'd22, 5'd23, 5'd24, 5'd25, 5'd26: return 4'd4;
            default: return 4'd3;
        endcase
    endfunction

    function automatic logic [1:0] pump_code_of(input logic [1:0] group);  // band bits 4 and 3
        return 2'd3 - group;
    endfunction

    function automatic logic [7:0] distance(input logic [7:0] a, input logic [7:0] b);
        return a > b ? a - b : b - a;
    endfunction

    // RESET SYNCHRONISERS
    logic [1:0] reset_chain;
    logic       rst;
    always_ff @(posedge ref_clock or posedge reset)
        if (reset) reset_chain <= 2'b11;
        else reset_chain <= {reset_chain[0], 1'b0};
    assign rst = reset_chain[1];

    logic [1:0] div_reset_chain;
    logic       div_rst;
    always_ff @(posedge div or posedge reset)
        if (reset) div_reset_chain <= 2'b11;
        else div_reset_chain <= {div_reset_chain[0], 1'b0};
    assign div_rst = div_reset_chain[1];

    // DIVIDED-CYCLE COUNTER
    // Runs on div. A toggle of request is taken up by the third div edge after it, which stores the running
    // count in snapshot and answers on acknowledge.
    logic       request;
    logic [1:0] request_sync;
    logic       acknowledge;
    logic [7:0] div_count;
    logic [7:0] snapshot;

    always_ff @(posedge div or posedge div_rst)
        if (div_rst) begin
            request_sync <= '0;
            acknowledge <= 1'b0;
            div_count <= '0;
            snapshot <= '0;
        end else begin
            div_count <= div_count + 8'd1;
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge) begin
                snapshot <= div_count;
                acknowledge <= request_sync[1];
            end
        end

    // WINDOW BOUNDARIES
    // boundary is a one-cycle strobe of the rising-edge logic, and the request flop takes it on the falling edge.
    // The acknowledge is taken on the falling edge too. In lock the div edges sit near the rising edge, so both
    // crossings are 2 ns from any of them and every window holds the same div edges with the same latency. A
    // boundary that meets an unanswered request gives a late window with no count.
    logic       boundary;
    logic       waiting;
    logic [1:0] acknowledge_sync;
    logic [7:0] previous;
    logic       window_ready;
    logic       window_late;
    logic [7:0] window_count;

    always_ff @(negedge ref_clock or posedge rst)
        if (rst) begin
            request <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            if (boundary && !waiting) request <= ~request;
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
        end

    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            waiting <= 1'b0;
            previous <= '0;
            window_ready <= 1'b0;
            window_late <= 1'b0;
            window_count <= '0;
        end else begin
            window_ready <= 1'b0;
            window_late <= 1'b0;
            if (boundary && waiting) begin
                window_ready <= 1'b1;
                window_late <= 1'b1;
                window_count <= '0;
            end else if (boundary) begin
                waiting <= 1'b1;
            end else if (waiting && acknowledge_sync[1] == request) begin
                waiting <= 1'b0;
                previous <= snapshot;
                window_count <= snapshot - previous;
                window_ready <= 1'b1;
            end
        end

    // ACT AND CMP SYNCHRONISERS
    logic [1:0] act_sync;
    logic [1:0] cmp_sync;
    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            act_sync <= '0;
            cmp_sync <= '0;
        end else begin
            act_sync <= {act_sync[0], act};
            cmp_sync <= {cmp_sync[0], cmp};
        end

    // REGISTERS
    logic       ctrl_enable;
    logic [3:0] ctrl_channel;
    logic [4:0] ctrl_band;
    logic       ctrl_manual;
    logic       locked;
    logic       lost;
    logic       cal_fail;
    logic [3:0] state;
    logic [5:0] duty_reading;
    logic       monitor_done;

    logic       ctrl_write;
    logic [3:0] channel_written;
    logic       restart;
    logic       monitor_start;

    assign ctrl_write = reg_write && reg_address == ADDRESS_CTRL;
    assign channel_written = reg_wdata[4:1] > 4'd12 ? 4'd12 : reg_wdata[4:1];
    assign restart = ctrl_write && (channel_written != ctrl_channel || reg_wdata[9:5] != ctrl_band
                                    || reg_wdata[10] != ctrl_manual);
    assign monitor_start = ctrl_write && reg_wdata[11];

    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            ctrl_enable <= 1'b1;
            ctrl_channel <= 4'd12;
            ctrl_band <= '0;
            ctrl_manual <= 1'b0;
        end else if (ctrl_write) begin
            ctrl_enable <= reg_wdata[0];
            ctrl_channel <= channel_written;
            ctrl_band <= reg_wdata[9:5];
            ctrl_manual <= reg_wdata[10];
        end

    always_comb
        case (reg_address)
            ADDRESS_CTRL: reg_rdata = {5'd0, ctrl_manual, ctrl_band, ctrl_channel, ctrl_enable};
            ADDRESS_STATUS: reg_rdata = {9'd0, state, cal_fail, lost, locked};
            ADDRESS_BAND: reg_rdata = {7'd0, gm_code, band};
            default: reg_rdata = {2'd0, duty_reading, 1'b0, monitor_done, trim};
        endcase

    // SEQUENCER
    logic [9:0] timer;
    logic [9:0] acquire_timer;
    logic [2:0] step;
    logic [2:0] bit_index;
    logic [4:0] code;                      // bits kept so far
    logic [4:0] trial;
    logic       neighbour;                 // the trial is a neighbour of the kept code
    logic [7:0] measured;
    logic [7:0] slow_count;                // count of the kept code
    logic [7:0] slower_count;              // count of the code kept before it
    logic [7:0] fast_count;                // count of the last trial found too fast
    logic [4:0] fast_code;
    logic       slow_valid;
    logic       fast_valid;
    logic       opening;                   // the next window result belongs to the opening boundary
    logic       first_good;
    logic [1:0] act_blind;
    logic [1:0] failures;
    logic       rerun_used;

    logic       watch_act;
    logic       act_seen;
    logic       good_window;
    logic       timeout;
    logic       failed;
    logic       has_fast;
    logic [7:0] slow_miss;
    logic [7:0] fast_miss;

    // act is a latch in the pump. Each sighting pulses clr and is followed by three blind cycles, because the
    // synchroniser still shows the latch for two cycles after it clears.
    assign watch_act = state == HELPER || state == LOCKING || state == LOCKED;
    assign act_seen = watch_act && act_sync[1] && act_blind == 2'd0;
    assign good_window = !window_late && window_count == WINDOW_TARGET;
    assign timeout = acquire_timer == 10'(ACQUIRE_CYCLES - 1);
    assign has_fast = fast_valid && fast_code == code + 5'd1;
    assign slow_miss = distance(slow_count, TRIAL_TARGET);
    assign fast_miss = distance(fast_count, TRIAL_TARGET);

    always_comb
        case (state)
            HELPER: failed = timeout;
            LOCKING: failed = timeout || act_seen || (window_ready && !opening && !good_window);
            default: failed = 1'b0;
        endcase

    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            state <= HOLD;
            timer <= '0;
            acquire_timer <= '0;
            step <= SWITCH;
            bit_index <= '0;
            code <= '0;
            trial <= '0;
            neighbour <= 1'b0;
            measured <= '0;
            slow_count <= '0;
            slower_count <= '0;
            fast_count <= '0;
            fast_code <= '0;
            slow_valid <= 1'b0;
            fast_valid <= 1'b0;
            opening <= 1'b0;
            first_good <= 1'b0;
            act_blind <= '0;
            failures <= '0;
            rerun_used <= 1'b0;
            boundary <= 1'b0;
            locked <= 1'b0;
            lost <= 1'b0;
            cal_fail <= 1'b0;
            band <= '0;
        end else begin
            boundary <= 1'b0;
            timer <= timer + 10'd1;
            acquire_timer <= acquire_timer + 10'd1;
            if (act_blind != 2'd0) act_blind <= act_blind - 2'd1;
            if (act_seen) act_blind <= 2'd3;
            if (reg_write && reg_address == ADDRESS_STATUS && reg_wdata[1]) lost <= 1'b0;

            if (!ctrl_enable) begin
                state <= IDLE;
                locked <= 1'b0;
            end else if ((restart && state != HOLD) || state == IDLE) begin
                // a new channel, band or mode calibrates again from the preset, and the hold runs to its end
                state <= SETTLE;
                timer <= '0;
                locked <= 1'b0;
                cal_fail <= 1'b0;
                failures <= '0;
                rerun_used <= 1'b0;
            end else if (failed) begin
                timer <= '0;
                acquire_timer <= '0;
                act_blind <= 2'd3;
                if (failures != 2'(RETRIES - 1)) begin
                    failures <= failures + 2'd1;
                    state <= HELPER;
                end else if (!rerun_used) begin
                    failures <= '0;
                    rerun_used <= 1'b1;
                    state <= SETTLE;
                end else begin
                    state <= FAIL;
                    cal_fail <= 1'b1;
                end
            end else begin
                case (state)
                    HOLD:
                        if (timer == 10'(HOLD_CYCLES - 1)) begin
                            state <= SETTLE;
                            timer <= '0;
                        end

                    SETTLE:
                        if (timer == 10'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            if (ctrl_manual) begin
                                band <= ctrl_band;
                                state <= HELPER;
                                acquire_timer <= '0;
                                act_blind <= 2'd3;
                            end else begin
                                state <= SEARCH;
                                step <= SWITCH;
                                bit_index <= 3'd4;
                                code <= '0;
                                trial <= 5'b10000;
                                band <= 5'b10000;
                                neighbour <= 1'b0;
                                slow_valid <= 1'b0;
                                fast_valid <= 1'b0;
                                slow_count <= '0;
                                slower_count <= '0;
                            end
                        end

                    SEARCH:
                        case (step)
                            SWITCH:
                                if (timer == 10'd1) begin
                                    boundary <= 1'b1;
                                    step <= OPEN;
                                    timer <= '0;
                                end

                            OPEN:
                                if (timer == 10'(TRIAL_CYCLES - 1)) begin
                                    boundary <= 1'b1;
                                    step <= CLOSE;
                                end

                            CLOSE:
                                if (window_ready && !boundary) begin
                                    measured <= window_late ? 8'd0 : window_count;
                                    step <= DECIDE;
                                end

                            DECIDE: begin
                                timer <= '0;
                                step <= SWITCH;
                                if (neighbour) begin
                                    neighbour <= 1'b0;
                                    step <= FINISH;
                                    if (trial == code) begin
                                        slow_count <= measured;
                                        slow_valid <= 1'b1;
                                    end else begin
                                        fast_count <= measured;
                                        fast_code <= trial;
                                        fast_valid <= 1'b1;
                                    end
                                end else begin
                                    if (measured > TRIAL_TARGET) begin
                                        fast_count <= measured;
                                        fast_code <= trial;
                                        fast_valid <= 1'b1;
                                    end else begin
                                        code <= trial;
                                        slower_count <= slow_count;
                                        slow_count <= measured;
                                        slow_valid <= 1'b1;
                                    end
                                    if (bit_index == 3'd0) begin
                                        step <= FINISH;
                                    end else begin
                                        bit_index <= bit_index - 3'd1;
                                        trial <= (measured > TRIAL_TARGET ? code : trial) | (5'd1 << (bit_index - 3'd1));
                                        band <= (measured > TRIAL_TARGET ? code : trial) | (5'd1 << (bit_index - 3'd1));
                                    end
                                end
                            end

                            // the kept code and the one above it, counting the one that is still missing
                            default: begin
                                timer <= '0;
                                if (!slow_valid) begin
                                    trial <= code;
                                    band <= code;
                                    neighbour <= 1'b1;
                                    step <= SWITCH;
                                end else if (!has_fast && code != 5'd31) begin
                                    trial <= code + 5'd1;
                                    band <= code + 5'd1;
                                    neighbour <= 1'b1;
                                    step <= SWITCH;
                                end else begin
                                    step <= SWITCH;
                                    acquire_timer <= '0;
                                    act_blind <= 2'd3;
                                    state <= HELPER;
                                    if (!has_fast) begin
                                        // top band and still slow, so the span is taken from the band below
                                        band <= code;
                                        if (slow_count < TRIAL_TARGET ? slow_miss > 8'(END_REACH)
                                                : {slow_miss, 1'b0} > {1'b0, distance(slow_count, slower_count)}) begin
                                            state <= FAIL;
                                            cal_fail <= 1'b1;
                                        end
                                    end else if (fast_miss < slow_miss) begin
                                        band <= code + 5'd1;
                                        if ({fast_miss, 1'b0} > {1'b0, distance(fast_count, slow_count)}) begin
                                            state <= FAIL;
                                            cal_fail <= 1'b1;
                                        end
                                    end else begin
                                        band <= code;
                                        // band 0 still fast: vtune below its middle covers a few counts more
                                        if (slow_count > TRIAL_TARGET ? slow_miss > 8'(END_REACH)
                                                : {slow_miss, 1'b0} > {1'b0, distance(fast_count, slow_count)}) begin
                                            state <= FAIL;
                                            cal_fail <= 1'b1;
                                        end
                                    end
                                end
                            end
                        endcase

                    HELPER:
                        if (act_seen) begin
                            timer <= '0;
                        end else if (timer == 10'(QUIET_CYCLES - 1)) begin
                            // handoff, with the first lock window opened at once
                            state <= LOCKING;
                            boundary <= 1'b1;
                            opening <= 1'b1;
                            first_good <= 1'b0;
                            timer <= '0;
                        end

                    LOCKING: begin
                        if (timer == 10'(WINDOW_CYCLES - 1)) begin
                            boundary <= 1'b1;
                            timer <= '0;
                        end
                        if (window_ready && opening) begin
                            opening <= 1'b0;
                        end else if (window_ready && !first_good) begin
                            first_good <= 1'b1;
                        end else if (window_ready) begin
                            state <= LOCKED;
                            locked <= 1'b1;
                            failures <= '0;
                            rerun_used <= 1'b0;
                        end
                    end

                    LOCKED: begin
                        if (timer == 10'(WINDOW_CYCLES - 1)) begin
                            boundary <= 1'b1;
                            timer <= '0;
                        end
                        if (act_seen || (window_ready && !good_window)) begin
                            // loss of lock, back to the helper
                            state <= HELPER;
                            locked <= 1'b0;
                            lost <= 1'b1;
                            timer <= '0;
                            acquire_timer <= '0;
                            act_blind <= 2'd3;
                        end
                    end

                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end

    // MONITOR TRIM
    // Successive approximation from the top bit. The integrator is reset ahead of each bit, and a high cmp at the
    // end of the integration clears the bit under trial.
    logic [1:0] monitor_step;
    logic [5:0] trial_bit;
    logic [5:0] monitor_timer;

    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            monitor_step <= MONITOR_IDLE;
            trial_bit <= '0;
            monitor_timer <= '0;
            trim <= '0;
            duty_reading <= '0;
            monitor_done <= 1'b0;
            monitor_reset <= 1'b1;
        end else begin
            monitor_timer <= monitor_timer + 6'd1;
            case (monitor_step)
                MONITOR_CLEAR:
                    if (monitor_timer == 6'(MONITOR_RESET_CYCLES - 1)) begin
                        monitor_reset <= 1'b0;
                        monitor_timer <= '0;
                        monitor_step <= MONITOR_INTEGRATE;
                    end

                MONITOR_INTEGRATE:
                    if (monitor_timer == 6'(MONITOR_CYCLES - 1)) begin
                        monitor_timer <= '0;
                        monitor_reset <= 1'b1;
                        if (trial_bit == 6'd1) begin
                            monitor_step <= MONITOR_IDLE;
                            monitor_done <= 1'b1;
                            duty_reading <= cmp_sync[1] ? trim & ~trial_bit : trim;
                            trim <= cmp_sync[1] ? trim & ~trial_bit : trim;
                        end else begin
                            monitor_step <= MONITOR_CLEAR;
                            trim <= (cmp_sync[1] ? trim & ~trial_bit : trim) | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end
                    end

                default:
                    if (monitor_start) begin
                        monitor_step <= MONITOR_CLEAR;
                        monitor_timer <= '0;
                        monitor_done <= 1'b0;
                        trial_bit <= 6'b100000;
                        trim <= 6'b100000;
                    end
            endcase
        end

    // ANALOG CONTROLS
    // Every control leaves a flop, so the analog blocks see no decoding glitch.
    always_ff @(posedge ref_clock or posedge rst)
        if (rst) begin
            en <= 1'b0;
            preset <= 1'b1;
            gmen <= 1'b0;
            pumpen <= 1'b0;
            dzw <= 1'b0;
            divrst <= 1'b1;
            clr <= 1'b1;
            gm_code <= '0;
            pump_code <= '0;
            ratio <= 5'd24;
        end else begin
            en <= state != IDLE && state != HOLD;
            preset <= !watch_act;
            gmen <= state == LOCKING || state == LOCKED;
            pumpen <= state == HELPER;
            dzw <= state == LOCKING || state == LOCKED;
            divrst <= state == IDLE || state == HOLD;
            clr <= !watch_act || act_seen;
            gm_code <= gm_code_of(band);
            pump_code <= state == HELPER ? pump_code_of(band[4:3]) : 2'd0;
            ratio <= 5'(ctrl_channel) + 5'd12;
        end

endmodule
