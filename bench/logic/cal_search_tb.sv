// ============================================================================
// cal_search_tb.sv   self-checking search bench around a loop model
// ============================================================================

`timescale 1ns / 1ps

module cal_search_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam time PERIOD        = 250ns;
    localparam int  SETTLE_CYCLES = 16;
    localparam int  BIT_CYCLES    = 12;
    localparam int  DONE_CYCLE    = 88;
    localparam int  HOLD_CYCLES   = 12;
    localparam int  TARGET_FIRST  = -4;     // tenths of a code unit
    localparam int  TARGET_LAST   = 634;
    localparam int  REPORT_LIMIT  = 20;

    // The integrator offset, in tenths of a unit per cycle, is far larger than
    // a step and only a balanced chop removes it. The comparator offset, in
    // units of the integral, stays below the 8 that one tenth gives over the
    // 8 integrating cycles, so it can move only a decision exactly on a tie.
    localparam int  INTEGRATOR_OFFSET_MAX = 30;
    localparam int  COMPARATOR_OFFSET_MAX = 3;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp   = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       ch_reset;
    logic       chop;
    logic       strobe;
    logic       sc_enable;
    logic       power_down;
    logic       half;

    cal_search dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cmp        (cmp),
        .code       (code),
        .done       (done),
        .ch_reset   (ch_reset),
        .chop       (chop),
        .strobe     (strobe),
        .sc_enable  (sc_enable),
        .power_down (power_down),
        .half       (half)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Bench state
    // ------------------------------------------------------------------------
    int unsigned random_state = 32'h1d87_2b41;

    int         failures       = 0;
    int         checks         = 0;
    int         targets        = 0;
    int         restarts       = 0;
    int         code_misses    = 0;
    int         cycle          = -1;
    int         done_cycle     = -1;
    int         target_tenths  = 0;
    int         integral       = 0;
    int         integrator_offset;
    int         comparator_offset;
    logic [5:0] expected_code  = 6'b100000;
    logic       strobe_before  = 1'b0;
    logic       chop_before    = 1'b0;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic int random_between(int low, int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0t: %s", $time, message);
    endfunction

    function automatic void expect_bit(string name, logic actual, logic wanted);
        checks++;
        if (actual !== wanted)
            fail($sformatf("cycle %0d target %0d: %s = %b, expected %b",
                           cycle, target_tenths, name, actual, wanted));
    endfunction

    function automatic void expect_controls(logic sc_enable_wanted, logic power_down_wanted,
                                            logic half_wanted, logic ch_reset_wanted,
                                            logic chop_wanted, logic strobe_wanted,
                                            logic done_wanted);
        expect_bit("sc_enable",  sc_enable,  sc_enable_wanted);
        expect_bit("power_down", power_down, power_down_wanted);
        expect_bit("half",       half,       half_wanted);
        expect_bit("ch_reset",   ch_reset,   ch_reset_wanted);
        expect_bit("chop",       chop,       chop_wanted);
        expect_bit("strobe",     strobe,     strobe_wanted);
        expect_bit("done",       done,       done_wanted);
    endfunction

    function automatic void expect_code(logic [5:0] wanted);
        checks++;
        if (code !== wanted)
            fail($sformatf("cycle %0d target %0d: code = %0d, expected %0d",
                           cycle, target_tenths, code, wanted));
    endfunction

    // ------------------------------------------------------------------------
    // Cycle count
    // ------------------------------------------------------------------------
    // Cycle 0 starts at the first rising edge after reset release.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= -1;
        else
            cycle <= cycle + 1;
    end

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------
    // Outputs are compared at the falling edge, half a cycle after they change.
    function automatic void check_cycle();
        int step;
        int bit_index;

        if (cycle < 0) begin
            expect_controls(1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
            expect_code(6'b100000);
        end else if (cycle < SETTLE_CYCLES) begin
            expect_controls(1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
            expect_code(6'b100000);
        end else if (cycle < DONE_CYCLE) begin
            step      = (cycle - SETTLE_CYCLES) % BIT_CYCLES;
            bit_index = 5 - (cycle - SETTLE_CYCLES) / BIT_CYCLES;
            expect_controls(1'b1, 1'b0, 1'b1, step < 3, step >= 7, step == BIT_CYCLES - 1, 1'b0);
            expect_code(expected_code);
            checks++;
            if (!code[bit_index] || (code & ((6'd1 << bit_index) - 6'd1)) != 6'd0)
                fail($sformatf("cycle %0d: code %b is not a trial of bit %0d",
                               cycle, code, bit_index));
        end else begin
            expect_controls(1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
            expect_code(expected_code);
        end

        // done timing
        if (done && done_cycle < 0) begin
            done_cycle = cycle;
            checks++;
            if (cycle != DONE_CYCLE)
                fail($sformatf("done rose at cycle %0d, expected %0d", cycle, DONE_CYCLE));
        end

        // chop across the rising edge of strobe
        checks++;
        if (strobe && !strobe_before && chop != chop_before)
            fail($sformatf("cycle %0d: chop changed with strobe", cycle));
        strobe_before = strobe;
        chop_before   = chop;
    endfunction

    // ------------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------------
    // The master's Gm is the trial code, lowered by half a unit while half is
    // asserted. The chopped integrator sums target - Gm over every cycle out
    // of reset and before the strobe. The comparator decides in the strobe
    // cycle and its latch holds cmp until the next strobe. A powered-down or
    // reset comparator gives random bits.
    function automatic void step_model();
        int gm_tenths;
        int bit_index;

        gm_tenths = 10 * int'(code) - (half ? 5 : 0);

        if (!rst_n || power_down) begin
            integral = 0;
            cmp      = next_random() % 2 == 1;
        end else if (ch_reset) begin
            integral = 0;
        end else if (!strobe) begin
            integral += target_tenths - gm_tenths + (chop ? -integrator_offset : integrator_offset);
        end else begin
            cmp = integral + comparator_offset > 0;
            if (cycle >= SETTLE_CYCLES && cycle < DONE_CYCLE) begin
                bit_index                = 5 - (cycle - SETTLE_CYCLES) / BIT_CYCLES;
                expected_code[bit_index] = cmp;
                if (bit_index > 0)
                    expected_code[bit_index - 1] = 1'b1;
            end
        end

        if (!rst_n)
            expected_code = 6'b100000;
    endfunction

    always @(negedge clk) begin
        check_cycle();
        step_model();
    end

    // ------------------------------------------------------------------------
    // Reset and search
    // ------------------------------------------------------------------------
    // Every call starts at a falling edge. Reset is asserted away from both
    // clock edges and checked at once, because the flops clear asynchronously.
    task automatic apply_reset();
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1ns;
        checks++;
        if (code !== 6'b100000 || done !== 1'b0 || sc_enable !== 1'b0
                || power_down !== 1'b0 || half !== 1'b1 || ch_reset !== 1'b1
                || chop !== 1'b0 || strobe !== 1'b0)
            fail("outputs did not clear at once in reset");

        repeat (3) @(negedge clk);
        #1ns;
        rst_n      = 1'b1;
        done_cycle = -1;
    endtask

    task automatic run_search(int target, int abort_cycle);
        int distance;

        target_tenths     = target;
        integrator_offset = random_between(-INTEGRATOR_OFFSET_MAX, INTEGRATOR_OFFSET_MAX);
        comparator_offset = random_between(-COMPARATOR_OFFSET_MAX, COMPARATOR_OFFSET_MAX);
        apply_reset();

        if (abort_cycle >= 0) begin
            while (cycle < abort_cycle)
                @(negedge clk);
            restarts++;
            return;
        end

        while (cycle < DONE_CYCLE + HOLD_CYCLES)
            @(negedge clk);

        // final code against the target
        targets++;
        checks++;
        distance = 10 * int'(code) - target;
        if (!(distance <= 5 && distance >= -5)
                && !(code == 6'd0 && target < 0)
                && !(code == 6'd63 && target > 630)) begin
            code_misses++;
            fail($sformatf("target %0d tenths: final code %0d", target, code));
        end
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    int abort_cycles[] = '{0, 1, 15, 16, 17, 19, 27, 28, 40, 51, 64, 75, 86, 87};

    initial begin
        #1ns;
        rst_n = 1'b0;
        @(negedge clk);

        // full sweep, each run reset after the previous done
        for (int target = TARGET_FIRST; target <= TARGET_LAST; target++)
            run_search(target, -1);

        // reset in the search, then a full search
        foreach (abort_cycles[i]) begin
            run_search(random_between(TARGET_FIRST, TARGET_LAST), abort_cycles[i]);
            run_search(random_between(TARGET_FIRST, TARGET_LAST), -1);
        end
        for (int i = 0; i < 20; i++) begin
            run_search(random_between(TARGET_FIRST, TARGET_LAST),
                       random_between(0, DONE_CYCLE - 1));
            run_search(random_between(TARGET_FIRST, TARGET_LAST), -1);
        end

        $display("targets = %0d", targets);
        $display("restarts = %0d", restarts);
        $display("checks = %0d", checks);
        $display("code_misses = %0d", code_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
