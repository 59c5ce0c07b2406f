// ============================================================================
// cal_search_tb.sv   self-checking search bench around the loop table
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
    localparam int  FINISH_CYCLES = 12;
    localparam int  CODES         = 64;
    localparam int  PARAMETERS    = 11;
    localparam int  SWEEP_TARGETS = 400;
    localparam real SWEEP_MARGIN  = 3.0;    // steps beyond each end of the table
    localparam real NOISE_SIGMAS  = 4.0;
    localparam int  REPORT_LIMIT  = 20;

    // retune request
    localparam int  REQUEST_EDGES  = 3;     // pin rise to the HOLD cycle
    localparam int  RETUNE_CYCLES  = 89;    // HOLD cycle to done
    localparam int  MINIMUM_PULSE  = 2;     // periods high
    localparam real CLOCK_ERROR    = 0.05;
    localparam int  RETUNE_TARGETS = 50;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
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

    // The clock keeps its half-period grid while it is held, so a stopped
    // clock restarts in phase and every edge it gives is a real one.
    bit clock_running = 1'b1;
    bit clock_stopped = 1'b0;

    initial forever begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Loop table
    // ------------------------------------------------------------------------
    string parameter_names[PARAMETERS] = '{
        "fclk_hz", "vref_v", "cs_f", "ch_f", "packet_error", "integrating_cycles",
        "integrator_offset_v", "comparator_offset_v", "noise_sigma_v", "undecided_v",
        "codes"
    };
    real   parameter_values[PARAMETERS];
    real   gm[CODES];
    real   gm_half[CODES];
    bit    table_ok = 1'b0;

    real fclk_hz;
    real vref_v;
    real cs_f;
    real ch_f;
    real packet_error;
    real integrating_cycles;
    real integrator_offset_v;
    real comparator_offset_v;
    real noise_sigma_v;
    real undecided_v;

    // Integrator volts at the strobe per siemens of Gm error
    real volts_per_siemens;

    // ------------------------------------------------------------------------
    // Bench state
    // ------------------------------------------------------------------------
    int unsigned random_state = 32'h1d87_2b41;
    int unsigned noise_state  = 32'h6a09_e667;

    int         runs            = 0;
    int         failures        = 0;
    int         checks          = 0;
    int         targets         = 0;
    int         restarts        = 0;
    int         clock_stops     = 0;
    int         undecided       = 0;
    int         code_misses     = 0;
    int         cycle           = -1;
    int         done_cycle      = -1;
    int         integrated      = 0;
    real        target_gm       = 0.0;
    real        reference_f     = 0.0;
    real        integral        = 0.0;
    real        integrator_offset;
    real        comparator_offset;
    real        worst_error_steps = 0.0;
    real        worst_error_share = 0.0;
    bit         undecided_band  = 1'b0;
    bit         undecided_tiny  = 1'b0;
    logic [5:0] expected_code   = 6'b100000;
    logic       strobe_before   = 1'b0;
    logic       chop_before     = 1'b0;

    // retune request
    logic [2:0]  request_sync       = 3'b000;
    bit          retune_search      = 1'b0;
    logic [13:0] outputs_before     = '0;
    int          request_edges      = -1;
    int          pulse_number       = 0;
    int          hold_rises         = 0;
    int          retunes            = 0;
    int          retune_ignored     = 0;
    int          retune_resets      = 0;
    int          retune_clock_stops = 0;
    int          retune_levels      = 0;
    int          retune_pulses      = 0;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------
    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic int random_between(int low, int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    function automatic real random_real(real low, real high);
        return low + (high - low) * (real'(next_random()) / 4294967296.0);
    endfunction

    function automatic real next_uniform();
        noise_state ^= noise_state << 13;
        noise_state ^= noise_state >> 17;
        noise_state ^= noise_state << 5;
        return (real'(noise_state) + 1.0) / 4294967297.0;
    endfunction

    // Box-Muller, one normal sample per call
    function automatic real next_gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(next_uniform()));
        angle  = 2.0 * 3.141592653589793 * next_uniform();
        return radius * $cos(angle);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %0t: %s", $time, message);
    endfunction

    function automatic void expect_bit(string name, logic actual, logic wanted);
        checks++;
        if (actual !== wanted)
            fail($sformatf("cycle %0d target %.4f uS: %s = %b, expected %b",
                           cycle, target_gm * 1e6, name, actual, wanted));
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
            fail($sformatf("cycle %0d target %.4f uS: code = %0d, expected %0d",
                           cycle, target_gm * 1e6, code, wanted));
    endfunction

    // ------------------------------------------------------------------------
    // Table reader
    // ------------------------------------------------------------------------
    function automatic void table_error(string message);
        table_ok = 1'b0;
        failures++;
        $display("FAIL loop table: %s", message);
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic void split_words(string line, ref string words[$]);
        string word = "";
        byte   character;

        words.delete();
        for (int i = 0; i < line.len(); i++) begin
            character = line.getc(i);
            if (character == " " || character == "\t" || character == "\n"
                    || character == "\r") begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = $sformatf("%s%c", word, character);
            end
        end
        if (word.len() > 0)
            words.push_back(word);
    endfunction

    // A plain decimal or exponent number and nothing else, because atoreal
    // stops quietly at the first character it cannot use.
    function automatic bit is_number(string text);
        int i        = 0;
        int digits   = 0;
        int exponent = 0;

        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
            i++;
        while (i < text.len() && is_digit(text.getc(i))) begin
            i++;
            digits++;
        end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;

        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-"))
                i++;
            while (i < text.len() && is_digit(text.getc(i))) begin
                i++;
                exponent++;
            end
            if (exponent == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic string without_newline(string line);
        int last = line.len() - 1;
        while (last >= 0 && (line.getc(last) == "\n" || line.getc(last) == "\r"))
            last--;
        return line.substr(0, last);
    endfunction

    function automatic bit is_name(string text);
        foreach (parameter_names[i])
            if (text == parameter_names[i])
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic void read_table(string path);
        int    file;
        int    line_number = 0;
        int    entries     = 0;
        int    row;
        string line;
        string words[$];

        file = $fopen(path, "r");
        if (file == 0) begin
            table_error($sformatf("cannot open %s", path));
            return;
        end
        table_ok = 1'b1;

        while (table_ok && $fgets(line, file) > 0) begin
            line_number++;
            split_words(line, words);
            if (words.size() == 0 || words[0].getc(0) == "#")
                continue;

            if (entries < PARAMETERS) begin
                if (words[0] != parameter_names[entries] && is_name(words[0]))
                    table_error($sformatf("%s line %0d: %s is out of order, expected %s",
                                          path, line_number, words[0], parameter_names[entries]));
                else if (words.size() != 2 || words[0] != parameter_names[entries]
                         || !is_number(words[1]))
                    table_error($sformatf("%s line %0d: cannot parse \"%s value\" from \"%s\"",
                                          path, line_number, parameter_names[entries],
                                          without_newline(line)));
                else
                    parameter_values[entries] = words[1].atoreal();
            end else if (entries < PARAMETERS + CODES) begin
                row = entries - PARAMETERS;
                if (words.size() != 3 || words[0] != $sformatf("%0d", row)
                        || !is_number(words[1]) || !is_number(words[2]))
                    table_error($sformatf("%s line %0d: cannot parse \"%0d gm_s gm_half_s\" from \"%s\"",
                                          path, line_number, row, without_newline(line)));
                else begin
                    gm[row]      = words[1].atoreal();
                    gm_half[row] = words[2].atoreal();
                end
            end else begin
                table_error($sformatf("%s line %0d: extra line after code %0d",
                                      path, line_number, CODES - 1));
            end
            entries++;
        end
        $fclose(file);

        if (table_ok && entries < PARAMETERS + CODES)
            table_error($sformatf("%s ends after %0d of %0d entries",
                                  path, entries, PARAMETERS + CODES));
        if (!table_ok)
            return;

        fclk_hz             = parameter_values[0];
        vref_v              = parameter_values[1];
        cs_f                = parameter_values[2];
        ch_f                = parameter_values[3];
        packet_error        = parameter_values[4];
        integrating_cycles  = parameter_values[5];
        integrator_offset_v = parameter_values[6];
        comparator_offset_v = parameter_values[7];
        noise_sigma_v       = parameter_values[8];
        undecided_v         = parameter_values[9];

        // values the loop equation cannot work with
        if (fclk_hz <= 0.0 || vref_v <= 0.0 || cs_f <= 0.0 || ch_f <= 0.0
                || integrating_cycles <= 0.0 || noise_sigma_v < 0.0 || undecided_v < 0.0)
            table_error("a rate, voltage, capacitance or count is not positive");
        else if (magnitude(fclk_hz * PERIOD * 1e-9 - 1.0) > 1e-6)
            table_error($sformatf("fclk_hz = %g does not match the %0d ns bench clock",
                                  fclk_hz, PERIOD));
        else if (parameter_values[10] != real'(CODES))
            table_error($sformatf("codes = %g, the search has %0d", parameter_values[10], CODES));
        if (!table_ok)
            return;

        volts_per_siemens = integrating_cycles * vref_v / (fclk_hz * ch_f);

        for (int i = 1; i < CODES; i++) begin
            checks++;
            if (gm[i] <= gm[i - 1])
                fail($sformatf("loop table: gm_s does not rise from code %0d to %0d", i - 1, i));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Cycle count
    // ------------------------------------------------------------------------
    // Cycle 0 starts at the first rising edge after reset release, or at the
    // edge that ends the HOLD cycle of a retune, which counts as cycle -1.
    // The request is synchronised as the search does it, so the bench knows
    // the edge at which a rising edge of retune is seen.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= -1;
            request_sync  <= 3'b000;
            retune_search <= 1'b0;
        end else begin
            request_sync <= {request_sync[1:0], retune};
            if (cycle >= DONE_CYCLE && request_sync[1] && !request_sync[2]) begin
                cycle         <= -1;
                retune_search <= 1'b1;
            end else begin
                cycle <= cycle + 1;
            end
        end
    end

    function automatic int next_cycle();
        if (cycle >= DONE_CYCLE && request_sync[1] && !request_sync[2])
            return -1;
        return cycle + 1;
    endfunction

    // real edges since the pin of a timed request rose
    always @(posedge clk)
        if (request_edges >= 0)
            request_edges++;

    always @(posedge hold)
        hold_rises++;

    // ------------------------------------------------------------------------
    // Reference sequence
    // ------------------------------------------------------------------------
    // Outputs are compared at the falling edge, half a cycle after they change.
    localparam logic [13:0] DONE_AND_HOLD = 14'b10_0000_0100_0000;

    function automatic logic [13:0] outputs_now();
        return {hold, half, power_down, sc_enable, strobe, chop, ch_reset, done, code};
    endfunction

    function automatic void check_cycle();
        int step;
        int bit_index;

        expect_bit("hold", hold, retune_search && cycle < DONE_CYCLE);

        if (cycle < 0 && retune_search) begin
            expect_controls(1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
            expect_code(expected_code);
            checks++;
            if (((outputs_now() ^ outputs_before) & ~DONE_AND_HOLD) != '0)
                fail($sformatf("HOLD cycle: outputs %b after %b, only hold and done may change",
                               outputs_now(), outputs_before));
            done_cycle = -1;
        end else if (cycle < 0) begin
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

        // request to hold and done in real edges
        if (hold && !outputs_before[13] && request_edges >= 0) begin
            checks++;
            if (request_edges != REQUEST_EDGES)
                fail($sformatf("hold rose %0d edges after the retune pin, expected %0d",
                               request_edges, REQUEST_EDGES));
        end
        if (done && !outputs_before[6] && retune_search && request_edges >= 0) begin
            checks++;
            if (request_edges != REQUEST_EDGES + RETUNE_CYCLES)
                fail($sformatf("done rose %0d edges after the retune pin, expected %0d",
                               request_edges, REQUEST_EDGES + RETUNE_CYCLES));
            request_edges = -1;
        end
        outputs_before = outputs_now();
    endfunction

    // ------------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------------
    // Every cycle out of reset and before the strobe, the integrator moves by
    // the master's charge less the Cs packet, over Ch. The master runs at
    // gm_half_s while half is asserted. The integrator offset changes sign
    // with chop and only a balanced chop removes it. The comparator latches
    // in the strobe cycle and holds cmp until the next strobe. A powered-down
    // or reset comparator gives random bits.
    function automatic void decide();
        real noiseless;
        real input_v;
        int  bit_index;
        bit  stays;

        checks++;
        if (real'(integrated) != integrating_cycles)
            fail($sformatf("cycle %0d: %0d integrating cycles before the strobe, table has %g",
                           cycle, integrated, integrating_cycles));

        noiseless = integral + comparator_offset;
        input_v   = noiseless + noise_sigma_v * next_gaussian();
        stays     = (undecided_band && magnitude(input_v) < undecided_v)
                    || (undecided_tiny && magnitude(integral) < undecided_v);

        // cmp is asserted when the master falls short of the packets, which
        // keeps the trial bit
        if (stays)
            undecided++;
        else
            cmp = input_v < 0.0;

        if (cycle >= SETTLE_CYCLES && cycle < DONE_CYCLE) begin
            bit_index                = 5 - (cycle - SETTLE_CYCLES) / BIT_CYCLES;
            expected_code[bit_index] = cmp;
            if (bit_index > 0)
                expected_code[bit_index - 1] = 1'b1;
        end
    endfunction

    function automatic void step_model();
        real gm_now;

        if (!rst_n || power_down) begin
            integral   = 0.0;
            integrated = 0;
            cmp        = next_random() % 2 == 1;
        end else if (ch_reset) begin
            integral   = 0.0;
            integrated = 0;
        end else if (!strobe) begin
            gm_now     = half ? gm_half[code] : gm[code];
            integral  += (gm_now * vref_v / fclk_hz - reference_f * (1.0 + packet_error) * vref_v) / ch_f
                         + (chop ? -integrator_offset : integrator_offset);
            integrated++;
        end else begin
            decide();
        end

        if (!rst_n || (retune_search && cycle < 0))
            expected_code = 6'b100000;
    endfunction

    always @(negedge clk) begin
        if (table_ok) begin
            check_cycle();
            step_model();
        end
    end

    // ------------------------------------------------------------------------
    // Outputs while the clock is held
    // ------------------------------------------------------------------------
    always @(code, done, ch_reset, chop, strobe, sc_enable, power_down, half, hold)
        if (clock_stopped)
            fail($sformatf("cycle %0d: an output changed while the clock was held at %b",
                           cycle, clk));

    // ------------------------------------------------------------------------
    // Final code check
    // ------------------------------------------------------------------------
    // A wrong decision needs the comparator input within 4 sigma of noise,
    // the comparator offset and, in the undecided cases, the undecided band
    // of zero. The strobe voltage is linear in the Gm error, so each of those
    // voltages maps to Gm through volts_per_siemens alone.
    function automatic real allowance();
        return (NOISE_SIGMAS * noise_sigma_v + magnitude(comparator_offset_v)
                + ((undecided_band || undecided_tiny) ? undecided_v : 0.0))
               / volts_per_siemens;
    endfunction

    function automatic real local_step(int index);
        if (index == 0)
            return gm[1] - gm[0];
        if (index == CODES - 1)
            return gm[CODES - 1] - gm[CODES - 2];
        return (gm[index + 1] - gm[index - 1]) / 2.0;
    endfunction

    function automatic void check_final_code();
        int  index;
        real error;
        real limit;
        bit  good;

        index = int'(code);
        error = magnitude(gm[index] - target_gm);
        limit = local_step(index) / 2.0 + allowance();

        if (target_gm <= gm[0])
            good = index == 0;
        else if (target_gm >= gm[CODES - 1])
            good = index == CODES - 1;
        else begin
            good = error <= limit;
            if (error / local_step(index) > worst_error_steps)
                worst_error_steps = error / local_step(index);
            if (error / limit > worst_error_share)
                worst_error_share = error / limit;
        end

        targets++;
        checks++;
        if (!good) begin
            code_misses++;
            fail($sformatf("target %.5f uS: code %0d at %.5f uS, %.3f steps away",
                           target_gm * 1e6, index, gm[index] * 1e6,
                           (gm[index] - target_gm) / local_step(index)));
        end
    endfunction

    // ------------------------------------------------------------------------
    // Reset, clock stop and search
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
                || chop !== 1'b0 || strobe !== 1'b0 || hold !== 1'b0)
            fail("outputs did not clear at once in reset");

        repeat (3) @(negedge clk);
        #1ns;
        rst_n         = 1'b1;
        done_cycle    = -1;
        request_edges = -1;
    endtask

    // Starts at the falling edge that ends the first half of a cycle. A clock
    // held high is held from the next rising edge, once the flops settle.
    task automatic stop_clock(bit level, int periods);
        if (level)
            @(posedge clk);
        #(PERIOD / 4);
        clock_running = 1'b0;
        clock_stopped = 1'b1;

        repeat (periods) #(PERIOD);
        checks++;
        if (clk !== level)
            fail($sformatf("clock was not held at %b", level));
        clock_stopped = 1'b0;
        clock_running = 1'b1;
        clock_stops++;
    endtask

    // The sign of each offset is unknown in silicon, so the runs take the
    // four pairs of signs in turn.
    function automatic real comparator_sign(int run);
        return (run / 2) % 2 == 0 ? 1.0 : -1.0;
    endfunction

    // The target sets the reference capacitance as a multiple of cs_f.
    function automatic void set_target(real target);
        target_gm   = target;
        reference_f = cs_f * (target / (fclk_hz * cs_f * (1.0 + packet_error)));
    endfunction

    task automatic start_run(real target);
        set_target(target);
        integrator_offset = runs % 2 == 0 ? integrator_offset_v : -integrator_offset_v;
        comparator_offset = comparator_sign(runs) * comparator_offset_v;
        runs++;
        apply_reset();
    endtask

    function automatic void check_search_end();
        checks++;
        if (done_cycle != DONE_CYCLE)
            fail($sformatf("target %.5f uS: done seen at cycle %0d, expected %0d",
                           target_gm * 1e6, done_cycle, DONE_CYCLE));
        check_final_code();
    endfunction

    task automatic finish_search();
        while (cycle < DONE_CYCLE + FINISH_CYCLES)
            @(negedge clk);
        check_search_end();
    endtask

    task automatic run_search(real target, int abort_cycle = -1,
                              int stop_cycle = -1, bit stop_level = 1'b0,
                              int stop_periods = 0);
        start_run(target);

        if (abort_cycle >= 0) begin
            while (cycle < abort_cycle)
                @(negedge clk);
            restarts++;
            return;
        end

        if (stop_cycle >= 0) begin
            while (cycle < stop_cycle)
                @(negedge clk);
            stop_clock(stop_level, stop_periods);
        end

        finish_search();
    endtask

    // ------------------------------------------------------------------------
    // Retune request
    // ------------------------------------------------------------------------
    // Offsets are taken from a falling edge and never land on a clock edge.
    // The early ones keep the pin's rise in the cycle of that falling edge,
    // with 1 ns to spare for a call made just after it.
    function automatic int random_offset_ns();
        int offset_ns = random_between(1, int'(PERIOD) - 1);
        return offset_ns == int'(PERIOD) / 2 ? offset_ns - 1 : offset_ns;
    endfunction

    function automatic int early_offset_ns();
        return random_between(1, int'(PERIOD) / 2 - 2);
    endfunction

    // A timed request must start a retune, so the real edges to hold and done
    // are counted from the rise of its pin. A newer pulse cancels the fall of
    // an older one.
    task automatic pulse_retune(int offset_ns, int periods, bit timed);
        int number;

        repeat (offset_ns) #1ns;
        pulse_number++;
        number = pulse_number;
        retune = 1'b1;
        if (timed)
            request_edges = 0;
        fork
            begin
                repeat (periods) #(PERIOD);
                if (pulse_number == number)
                    retune = 1'b0;
            end
        join_none
    endtask

    task automatic drop_retune(int offset_ns);
        repeat (offset_ns) #1ns;
        pulse_number++;
        retune = 1'b0;
    endtask

    // Wait for the falling edge in the given cycle of the present search, or
    // for the one before the edge that starts that cycle.
    task automatic wait_cycle(int position);
        int edges = 0;
        while (cycle != position && edges <= 2 * DONE_CYCLE) begin
            @(negedge clk);
            edges++;
        end
        checks++;
        if (cycle != position)
            fail($sformatf("bench never reached cycle %0d", position));
    endtask

    task automatic wait_before_cycle(int position);
        int edges = 0;
        while (next_cycle() != position && edges <= 2 * DONE_CYCLE) begin
            @(negedge clk);
            edges++;
        end
        checks++;
        if (next_cycle() != position)
            fail($sformatf("bench never reached the edge before cycle %0d", position));
    endtask

    function automatic void expect_hold_rises(int rises_before, int wanted, string what);
        checks++;
        if (hold_rises - rises_before != wanted)
            fail($sformatf("%s: hold rose %0d times, expected %0d",
                           what, hold_rises - rises_before, wanted));
    endfunction

    // Power-up search at the first target, then a timed request for the
    // second after some cycles in FINISH. Ends at the next falling edge.
    task automatic power_up_and_request(real first, real second, int delay,
                                        int offset_ns, int periods);
        start_run(first);
        finish_search();
        repeat (delay)
            @(negedge clk);
        set_target(second);
        pulse_retune(offset_ns, periods, 1'b1);
        @(negedge clk);
    endtask

    task automatic retune_search_end();
        finish_search();
        retunes++;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    int abort_cycles[] = '{0, 1, 15, 16, 17, 19, 27, 28, 40, 51, 64, 75, 86, 87};
    int stop_cycles[]  = '{2, 9, 15, 16, 18, 21, 25, 26, 27, 40, 58, 75, 86, 87};

    // retune cases, cycle -1 being the HOLD cycle of a retune
    int ignored_cycles[]       = '{-1, 0, 1, 2, 15, 16, 17, 19, 27, 28, 39, 40, 52, 63, 64,
                                   75, 76, 84, 85};
    int retune_reset_cycles[]  = '{-1, 0, 1, 2, 15, 16, 17, 19, 27, 28, 40, 51, 64, 75, 86, 87};
    int retune_stop_cycles[]   = '{-1, 0, 7, 15, 16, 20, 24, 27, 28, 32, 36, 39, 40, 44, 48,
                                   51, 52, 56, 60, 63, 64, 68, 72, 75, 76, 80, 84, 87};
    int minimum_pulse_offsets[] = '{1, 62, 124, 126, 187, 249};

    initial begin
        string path;
        real   sweep_low;
        real   sweep_high;
        real   band_gm;
        real   nominal;
        real   fast;
        real   first;
        real   second;
        int    position;
        int    rises;
        bit    taken;

        if (!$value$plusargs("loop_table=%s", path))
            table_error("no +loop_table=PATH given");
        else
            read_table(path);

        if (table_ok) begin
            sweep_low  = gm[0] - SWEEP_MARGIN * local_step(0);
            sweep_high = gm[CODES - 1] + SWEEP_MARGIN * local_step(CODES - 1);
            band_gm    = undecided_v / volts_per_siemens;
            $display("loop table: gm_s %.3f to %.3f uS, Gm allowance %.4f uS, cs scale %.3f to %.3f",
                     gm[0] * 1e6, gm[CODES - 1] * 1e6, allowance() * 1e6,
                     sweep_low / (fclk_hz * cs_f * (1.0 + packet_error)),
                     sweep_high / (fclk_hz * cs_f * (1.0 + packet_error)));

            #1ns;
            rst_n = 1'b0;
            @(negedge clk);

            // sweep across the table
            for (int i = 0; i < SWEEP_TARGETS; i++)
                run_search(sweep_low + (sweep_high - sweep_low) * i / (SWEEP_TARGETS - 1));

            // reset in the search, then a full search
            foreach (abort_cycles[i]) begin
                run_search(random_real(sweep_low, sweep_high), abort_cycles[i]);
                run_search(random_real(sweep_low, sweep_high));
            end
            for (int i = 0; i < 20; i++) begin
                run_search(random_real(sweep_low, sweep_high), random_between(0, DONE_CYCLE - 1));
                run_search(random_real(sweep_low, sweep_high));
            end

            // Clock held low and held high for two to six periods, in the
            // settle phase and in every phase of a bit. No output may move
            // while it is held, the search must go on from where it stopped,
            // and done must rise on the DONE_CYCLE-th real edge.
            foreach (stop_cycles[i])
                for (int level = 0; level < 2; level++)
                    run_search(random_real(sweep_low, sweep_high), -1,
                               stop_cycles[i], level[0], 2 + (i + level) % 5);

            // Comparator undecided inside the band. Inputs within
            // undecided_v of zero leave cmp at its last value. Each target
            // is placed so that offset and signal nearly cancel at one trial.
            undecided_band = 1'b1;
            for (int index = 1; index < CODES; index++)
                for (int u = -2; u <= 2; u++)
                    run_search(gm_half[index] + (comparator_sign(runs) * comparator_offset_v
                                                 - u * undecided_v) / volts_per_siemens);

            // Comparator undecided for a whole decision. When the true
            // integrator output at a trial is within undecided_v, cmp stays
            // at its last value whatever the offset and noise.
            undecided_band = 1'b0;
            undecided_tiny = 1'b1;
            for (int index = 1; index < CODES; index++)
                for (int u = -1; u <= 1; u++)
                    run_search(gm_half[index] + 0.5 * u * band_gm);
            undecided_tiny = 1'b0;

            // Retune after a power-up search whose calibration clock was 5%
            // fast, and the other way round. Every fifth pair retunes a
            // second time, back to the first target.
            for (int i = 0; i < RETUNE_TARGETS; i++) begin
                nominal = sweep_low + (sweep_high / (1.0 + CLOCK_ERROR) - sweep_low)
                                      * i / (RETUNE_TARGETS - 1);
                fast    = nominal * (1.0 + CLOCK_ERROR);
                for (int direction = 0; direction < 2; direction++) begin
                    first  = direction == 0 ? fast : nominal;
                    second = direction == 0 ? nominal : fast;
                    power_up_and_request(first, second, random_between(0, 20), random_offset_ns(),
                                         random_between(MINIMUM_PULSE, 12));
                    wait_cycle(-1);
                    retune_search_end();
                    if (i % 5 == 0) begin
                        repeat (random_between(0, 20))
                            @(negedge clk);
                        set_target(first);
                        pulse_retune(random_offset_ns(), random_between(MINIMUM_PULSE, 12), 1'b1);
                        wait_cycle(-1);
                        retune_search_end();
                    end
                end
            end

            // Retune edges in a power-up search and in a retune search are
            // ignored. The request is a minimum pulse that falls before the
            // HOLD cycle, so the later edge is a new one.
            for (int i = 0; i < ignored_cycles.size() + 10; i++) begin
                position = i < ignored_cycles.size() ? ignored_cycles[i]
                                                     : random_between(-1, DONE_CYCLE - 3);
                start_run(random_real(sweep_low, sweep_high));
                rises = hold_rises;
                wait_cycle(position);
                pulse_retune(early_offset_ns(),
                             random_between(MINIMUM_PULSE, 8), 1'b0);
                finish_search();
                expect_hold_rises(rises, 0, $sformatf("edge in cycle %0d of a power-up search", position));
                retune_ignored++;

                first = random_real(sweep_low, sweep_high);
                rises = hold_rises;
                power_up_and_request(first, first * (1.0 + (i % 2 == 0 ? CLOCK_ERROR : -CLOCK_ERROR)),
                                     random_between(0, 20), early_offset_ns(),
                                     MINIMUM_PULSE);
                wait_cycle(position);
                pulse_retune(early_offset_ns(),
                             random_between(MINIMUM_PULSE, 8), 1'b0);
                retune_search_end();
                expect_hold_rises(rises, 1, $sformatf("edge in cycle %0d of a retune search", position));
                retune_ignored++;
            end

            // Reset in a retune, with the request pin low again or still high
            // across reset release, then a full power-up search.
            for (int i = 0; i < retune_reset_cycles.size() + 10; i++) begin
                position = i < retune_reset_cycles.size() ? retune_reset_cycles[i]
                                                          : random_between(-1, DONE_CYCLE - 1);
                first = random_real(sweep_low, sweep_high);
                power_up_and_request(first, first * (1.0 + (i % 2 == 0 ? -CLOCK_ERROR : CLOCK_ERROR)),
                                     random_between(0, 20), random_offset_ns(),
                                     i % 2 == 0 ? MINIMUM_PULSE : 120);
                wait_cycle(position);
                rises = hold_rises;
                apply_reset();
                finish_search();
                expect_hold_rises(rises, 0, $sformatf("reset in cycle %0d of a retune", position));
                retune_resets++;
            end

            // Clock held low and held high in a retune: in HOLD, in settle and
            // in each phase of every bit.
            foreach (retune_stop_cycles[i])
                for (int level = 0; level < 2; level++) begin
                    first = random_real(sweep_low, sweep_high);
                    power_up_and_request(first, first * (1.0 + (level == 0 ? CLOCK_ERROR : -CLOCK_ERROR)),
                                         random_between(0, 20), random_offset_ns(), MINIMUM_PULSE);
                    if (level == 0)
                        wait_cycle(retune_stop_cycles[i]);
                    else
                        wait_before_cycle(retune_stop_cycles[i]);
                    stop_clock(level[0], 2 + (i + level) % 5);
                    retune_clock_stops++;
                    retune_search_end();
                end

            // Request level high across reset release. The search ignores it
            // until the pin has fallen and risen again.
            for (int i = 0; i < 6; i++) begin
                first = random_real(sweep_low, sweep_high);
                pulse_number++;
                if (i % 2 == 0)
                    retune = 1'b1;
                else
                    fork
                        begin
                            #(PERIOD);
                            retune = 1'b1;
                        end
                    join_none
                rises = hold_rises;
                start_run(first);
                finish_search();
                repeat (random_between(0, 20))
                    @(negedge clk);
                expect_hold_rises(rises, 0, "retune high across reset release");
                retune_levels++;

                drop_retune(random_offset_ns());
                repeat (MINIMUM_PULSE)
                    @(negedge clk);
                set_target(first * (1.0 + (i % 2 == 0 ? CLOCK_ERROR : -CLOCK_ERROR)));
                pulse_retune(random_offset_ns(), random_between(MINIMUM_PULSE, 12), 1'b1);
                wait_cycle(-1);
                retune_search_end();
            end

            // Request rising around the cycle in which done rises, as a
            // minimum pulse and as a level held across done. The synchroniser
            // sees a pin that rises in cycle DONE_CYCLE - 2 or later while done
            // is asserted, so only those start a retune.
            for (int rise_cycle = DONE_CYCLE - 5; rise_cycle <= DONE_CYCLE + 3; rise_cycle++)
                for (int width = 0; width < 2; width++) begin
                    first = random_real(sweep_low, sweep_high);
                    taken = rise_cycle >= DONE_CYCLE - 2;
                    start_run(first);
                    rises = hold_rises;
                    wait_cycle(rise_cycle);
                    pulse_retune(early_offset_ns(),
                                 width == 1 ? 40 : MINIMUM_PULSE, taken);
                    if (cycle < DONE_CYCLE) begin
                        wait_cycle(DONE_CYCLE);
                        #1ns;
                    end
                    check_search_end();

                    if (taken) begin
                        set_target(first * (1.0 + (width == 1 ? CLOCK_ERROR : -CLOCK_ERROR)));
                        wait_cycle(-1);
                        retune_search_end();
                    end else begin
                        while (cycle < DONE_CYCLE + FINISH_CYCLES)
                            @(negedge clk);
                        retune_ignored++;
                    end
                    expect_hold_rises(rises, int'(taken), $sformatf("retune pin rising in cycle %0d", rise_cycle));
                    if (width == 1)
                        retune_levels++;
                    else
                        retune_pulses++;
                end

            // Minimum pulses at phases across the cycle, each one retune
            foreach (minimum_pulse_offsets[i])
                for (int j = 0; j < 2; j++) begin
                    first = random_real(sweep_low, sweep_high);
                    rises = hold_rises;
                    power_up_and_request(first, first * (1.0 + (j == 0 ? CLOCK_ERROR : -CLOCK_ERROR)),
                                         random_between(0, 20), minimum_pulse_offsets[i],
                                         MINIMUM_PULSE);
                    wait_cycle(-1);
                    retune_search_end();
                    expect_hold_rises(rises, 1, $sformatf("minimum pulse %0d ns after a falling edge",
                                                          minimum_pulse_offsets[i]));
                    retune_pulses++;
                end
        end

        $display("targets = %0d", targets);
        $display("restarts = %0d", restarts);
        $display("clock_stops = %0d", clock_stops);
        $display("retunes = %0d", retunes);
        $display("retune_ignored = %0d", retune_ignored);
        $display("retune_resets = %0d", retune_resets);
        $display("retune_clock_stops = %0d", retune_clock_stops);
        $display("retune_levels = %0d", retune_levels);
        $display("retune_pulses = %0d", retune_pulses);
        $display("undecided = %0d", undecided);
        $display("checks = %0d", checks);
        $display("code_misses = %0d", code_misses);
        $display("worst_error_steps = %.3f", worst_error_steps);
        $display("worst_error_of_limit = %.3f", worst_error_share);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
