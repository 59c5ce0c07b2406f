// ============================================================================
// cal_search_reset_tb.sv   unknown-output count across reset
// ============================================================================

`timescale 1ns / 1ps

module cal_search_reset_tb;

    localparam time PERIOD       = 250ns;
    localparam int  RESET_CYCLES = 8;
    localparam int  RUN_CYCLES   = 120;
    localparam int  PULSE_CYCLES = 4;
    localparam int  RETUNE_RESET = 40;
    localparam int  REPORT_LIMIT = 20;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    // The clock runs from time zero and rst_n is low from the start. The
    // flops hold x until the first rising edge in reset, so counting starts
    // after that edge.
    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       retune = 1'b0;
    logic       cmp    = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       ch_reset;
    logic       chop;
    logic       strobe;
    logic       sc_enable;
    logic       power_down;
    logic       half;
    logic       hold;

    cal_search dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .retune     (retune),
        .cmp        (cmp),
        .code       (code),
        .done       (done),
        .ch_reset   (ch_reset),
        .chop       (chop),
        .strobe     (strobe),
        .sc_enable  (sc_enable),
        .power_down (power_down),
        .half       (half),
        .hold       (hold)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown-output count
    // ------------------------------------------------------------------------
    int unknown_outputs = 0;
    int samples         = 0;
    int reported        = 0;

    task automatic count_unknown(string name, logic [5:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (reported < REPORT_LIMIT) begin
                reported++;
                $display("UNKNOWN %0t: %s = %b (rst_n = %b)", $time, name, value, rst_n);
            end
        end
    endtask

    task automatic sample_outputs();
        samples++;
        count_unknown("code",       code);
        count_unknown("done",       {5'b0, done});
        count_unknown("ch_reset",   {5'b0, ch_reset});
        count_unknown("chop",       {5'b0, chop});
        count_unknown("strobe",     {5'b0, strobe});
        count_unknown("sc_enable",  {5'b0, sc_enable});
        count_unknown("power_down", {5'b0, power_down});
        count_unknown("half",       {5'b0, half});
        count_unknown("hold",       {5'b0, hold});
    endtask

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------
    // A fixed pattern keeps cmp known so that any x comes from the logic.
    logic [7:0] pattern = 8'b1011_0010;

    always @(negedge clk) begin
        cmp     <= pattern[0];
        pattern <= {pattern[0], pattern[7:1]};
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Outputs are sampled 1 ns after both clock edges, once the flops settle.
    task automatic run_cycles(int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1ns sample_outputs();
            @(negedge clk);
            #1ns sample_outputs();
        end
    endtask

    // The request rises and falls a quarter period after a falling edge.
    task automatic request_retune();
        #(PERIOD / 4) retune = 1'b1;
        run_cycles(PULSE_CYCLES);
        #(PERIOD / 4) retune = 1'b0;
    endtask

    initial begin
        @(posedge clk);

        repeat (RESET_CYCLES) begin
            #1ns sample_outputs();
            @(negedge clk);
            #1ns sample_outputs();
            @(posedge clk);
        end

        @(negedge clk);
        rst_n = 1'b1;
        run_cycles(RUN_CYCLES);

        // reset in a retune, then a power-up search and a whole retune
        request_retune();
        run_cycles(RETUNE_RESET);
        #(PERIOD / 4) rst_n = 1'b0;
        #1ns sample_outputs();
        run_cycles(RESET_CYCLES);
        rst_n = 1'b1;
        run_cycles(RUN_CYCLES);
        request_retune();
        run_cycles(RUN_CYCLES);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
