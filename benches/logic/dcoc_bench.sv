// -----------------------------------------------------------------------------
// dcoc_bench.sv : calibration controller against two channel models
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module dcoc_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS           = 62.5;       // 16 MHz
    localparam int  CODES               = 9;
    localparam int  LAST_CODE           = 8;
    localparam int  FULL_SCALE          = 63;
    localparam int  STROBES_PER_CODE    = 12;
    localparam int  CALIBRATION_CLOCKS  = 540;
    localparam int  TIMEOUT_CLOCKS      = 2000;
    localparam int  EDGE_CALIBRATIONS   = 4;
    localparam int  RANDOM_CALIBRATIONS = 24;
    localparam int  RESTART_CLOCK       = 200;        // cal edge in mid-search
    localparam int  SEED                = 3571;
    localparam int  PRINTED_FAILURES    = 50;

    localparam real OFFSET_RANGE        = 50.0;       // DAC units
    localparam real CMP_OFFSET_RANGE    = 0.2;        // DAC units
    localparam real NOISE_SIGMA         = 0.05;       // DAC units
    localparam real NOISE_ALLOWANCE     = 5.0 * NOISE_SIGMA;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       cal    = 1'b0;
    logic [3:0] gain   = 4'd0;
    logic       cmp_i  = 1'b0;
    logic       cmp_q  = 1'b0;
    logic       degen;
    logic [3:0] load;
    logic [6:0] dac_i;
    logic [6:0] dac_q;
    logic       half;
    logic       sense;
    logic       strobe;
    logic       ready;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    bodpga_dcoc dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal    (cal),
        .gain   (gain),
        .cmp_i  (cmp_i),
        .cmp_q  (cmp_q),
        .degen  (degen),
        .load   (load),
        .dac_i  (dac_i),
        .dac_q  (dac_q),
        .half   (half),
        .sense  (sense),
        .strobe (strobe),
        .ready  (ready)
    );

    // -------------------------------------------------------------------------
    // Failures and random draws
    // -------------------------------------------------------------------------

    int     failures = 0;
    integer seed     = SEED;

    task automatic fail(input string text);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("failure: %s, at %0.1f ns", text, $realtime);
    endtask

    function automatic real uniform(input real low, input real high);
        uniform = low + (high - low) * ($urandom(seed) / 4294967296.0);
    endfunction

    function automatic real gaussian();
        real u1;
        real u2;
        u1 = ($urandom(seed) + 1.0) / 4294967297.0;
        u2 = $urandom(seed) / 4294967296.0;
        gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Gain code and pins
    // -------------------------------------------------------------------------

    function automatic logic [4:0] decode(input int code);
        case (code)
            7:       decode = 5'b0_0000;
            6:       decode = 5'b0_0001;
            5:       decode = 5'b0_0011;
            4:       decode = 5'b0_0111;
            3:       decode = 5'b1_0000;
            2:       decode = 5'b1_0001;
            1:       decode = 5'b1_0011;
            0:       decode = 5'b1_0111;
            default: decode = 5'b1_1111;
        endcase
    endfunction

    // The code that the pins set, or -1 for a pattern of no code
    function automatic int pins_code(input logic [4:0] pins);
        pins_code = -1;
        for (int code = 0; code < CODES; code++)
            if (decode(code) === pins)
                pins_code = code;
    endfunction

    function automatic int table_row(input logic [3:0] code);
        table_row = (code > LAST_CODE) ? LAST_CODE : code;
    endfunction

    // Clocks from a word's change to the strobe, for each strobe of a code
    function automatic int expected_gap(input int strobe_index);
        case (strobe_index)
            0:       expected_gap = 16;
            6, 9:    expected_gap = 6;
            7, 10:   expected_gap = 8;
            default: expected_gap = 4;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Channel models
    // -------------------------------------------------------------------------

    real offset_i [0:CODES-1];
    real offset_q [0:CODES-1];
    real cmp_offset_i;
    real cmp_offset_q;
    real noise_sigma;
    real allowance;

    // Output in DAC units, with the word's sign sinking on the p side
    function automatic real output_units(input real offset, input logic [6:0] word,
                                         input logic half_step);
        real sign;
        sign = word[6] ? 1.0 : -1.0;
        output_units = offset - sign * (word[5:0] + (half_step ? 0.5 : 0.0));
    endfunction

    // The comparator decides while strobe is high and holds its decision.
    always @(posedge strobe) begin
        int code;
        code = pins_code({degen, load});
        if (code < 0)
            fail($sformatf("strobe with degen and load %b%b, no gain code", degen, load));
        else begin
            cmp_i <= output_units(offset_i[code], dac_i, half) + cmp_offset_i
                     + noise_sigma * gaussian() > 0.0;
            cmp_q <= output_units(offset_q[code], dac_q, half) + cmp_offset_q
                     + noise_sigma * gaussian() > 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Reference of the sequence
    // -------------------------------------------------------------------------

    logic        cal_seen     = 1'b0;
    logic        starting     = 1'b0;
    logic [3:0]  gain_seen    = 4'd0;
    int          clock_edges  = 0;        // since reset
    int          cycle        = 0;
    bit          calibrating  = 1'b0;
    int          clocks       = 0;
    int          strobes      = 0;
    int          last_change  = 0;
    bit          strobe_last  = 1'b0;
    logic [19:0] signature;
    logic [19:0] signature_last;
    logic [6:0]  reference_i  = 7'd0;
    logic [6:0]  reference_q  = 7'd0;
    int          agreements_i = 0;
    int          agreements_q = 0;
    logic [6:0]  expected_i [0:CODES-1];
    logic [6:0]  expected_q [0:CODES-1];
    bit          table_valid  = 1'b0;

    int          calibrations       = 0;
    int          cases              = 0;
    int          calibration_clocks = 0;
    real         worst_residual     = 0.0;

    // The start condition as specified: cal high now, low at the last edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_seen    <= 1'b0;
            starting    <= 1'b0;
            clock_edges <= 0;
        end else begin
            starting    <= cal && !cal_seen;
            cal_seen    <= cal;
            clock_edges <= clock_edges + 1;
        end
        gain_seen <= gain;
    end

    always @(negedge rst_n) begin
        calibrating = 1'b0;
        table_valid = 1'b0;
    end

    function automatic logic [21:0] outputs();
        outputs = {degen, load, dac_i, dac_q, half, sense, strobe, ready};
    endfunction

    // Outputs are judged between edges, where they are settled
    always @(negedge clk) begin
        cycle++;
        signature = {degen, load, dac_i, dac_q, half, sense};
        if (signature !== signature_last)
            last_change = cycle;
        signature_last = signature;

        if (!rst_n) begin
            if (outputs() !== 22'd0)
                fail($sformatf("outputs %b in reset", outputs()));
        end else begin
            check_start();
            check_strobe();
            check_ready();
            check_phase();
        end
        strobe_last = strobe;
    end

    task automatic check_start();
        if (!starting)
            return;
        calibrating  = 1'b1;
        table_valid  = 1'b0;
        clocks       = 0;
        strobes      = 0;
        last_change  = cycle;
        reference_i  = 7'd0;
        reference_q  = 7'd0;
        agreements_i = 0;
        agreements_q = 0;
        if (ready !== 1'b0)
            fail("ready still high after the cal edge");
        if ({degen, load} !== decode(0) || dac_i !== 7'd0 || dac_q !== 7'd0
            || half !== 1'b0)
            fail("code 0 with zero words not applied at the cal edge");
    endtask

    task automatic check_strobe();
        int index;
        int code;
        int gap;
        if (strobe !== 1'b1)
            return;
        if (!calibrating) begin
            fail("strobe outside calibration");
            return;
        end
        if (strobe_last) begin
            fail("strobe high for more than one clock");
            return;
        end

        index = strobes % STROBES_PER_CODE;
        code  = strobes / STROBES_PER_CODE;
        gap   = cycle - last_change;
        if (gap != expected_gap(index))
            fail($sformatf("code %0d strobe %0d came %0d clocks after the word, not %0d",
                           code, index, gap, expected_gap(index)));
        if (pins_code({degen, load}) != code)
            fail($sformatf("strobe %0d of code %0d with the pins of code %0d",
                           index, code, pins_code({degen, load})));
        if (half !== (index == STROBES_PER_CODE - 1))
            fail($sformatf("half is %b at strobe %0d of code %0d", half, index, code));
        // The model has decided by now, on the word under trial
        if (code < CODES) begin
            search_step("I", code, index, dac_i, cmp_i, reference_i, agreements_i);
            search_step("Q", code, index, dac_q, cmp_q, reference_q, agreements_q);
            if (index == STROBES_PER_CODE - 1) begin
                expected_i[code] = reference_i;
                expected_q[code] = reference_q;
                reference_i      = 7'd0;
                reference_q      = 7'd0;
            end
        end
        strobes++;
    endtask

    // Reference search, one decision a strobe
    task automatic search_step(input string channel, input int code, input int index,
                               input logic [6:0] word, input logic decision,
                               inout logic [6:0] reference, inout int agreements);
        bit agree;
        int bit_index;
        if (word !== reference)
            fail($sformatf("%s code %0d strobe %0d on word %b, not %b",
                           channel, code, index, word, reference));
        agree = decision == reference[6];

        case (index)
            0: reference = {decision, 6'b10_0000};

            1, 2, 3, 4: begin
                bit_index                = 6 - index;
                reference[bit_index]     = agree;
                reference[bit_index - 1] = 1'b1;
            end

            5, 6, 8, 9: agreements += agree;

            7: begin
                reference[1] = agreements + agree >= 2;
                reference[0] = 1'b1;
                agreements   = 0;
            end

            10: begin
                reference[0] = agreements + agree >= 2;
                agreements   = 0;
            end

            default: begin
                if (agree && reference[5:0] != FULL_SCALE)
                    reference[5:0] = reference[5:0] + 6'd1;
            end
        endcase
    endtask

    task automatic check_ready();
        if (!calibrating || starting)
            return;
        if (ready !== 1'b1) begin
            clocks++;
            if (clocks > TIMEOUT_CLOCKS) begin
                fail("ready never rose");
                calibrating = 1'b0;
            end
            return;
        end

        clocks++;
        calibrating = 1'b0;
        table_valid = 1'b1;
        calibrations++;
        if (clocks > calibration_clocks)
            calibration_clocks = clocks;
        if (clocks != CALIBRATION_CLOCKS)
            fail($sformatf("ready rose %0d clocks after the cal edge, not %0d",
                           clocks, CALIBRATION_CLOCKS));
        if (strobes != CODES * STROBES_PER_CODE)
            fail($sformatf("%0d strobes in the calibration, not %0d",
                           strobes, CODES * STROBES_PER_CODE));
        judge_words();
    endtask

    // Pins and words in every phase
    task automatic check_phase();
        int row;
        if (calibrating) begin
            if (sense !== 1'b1)
                fail("sense low during calibration");
            if (ready !== 1'b0)
                fail("ready high during calibration");
            return;
        end

        if (sense !== 1'b0)
            fail("sense high outside calibration");
        if (half !== 1'b0)
            fail("half high outside calibration");
        if (clock_edges < 1 || starting)
            return;

        if ({degen, load} !== decode(gain_seen))
            fail($sformatf("degen and load %b%b for gain %0d", degen, load, gain_seen));
        row = table_row(gain_seen);
        if (ready !== 1'b1) begin
            if (dac_i !== 7'd0 || dac_q !== 7'd0)
                fail("nonzero words before any calibration");
        end else if (!table_valid) begin
            fail("ready high with no finished calibration");
        end else if (dac_i !== expected_i[row] || dac_q !== expected_q[row]) begin
            fail($sformatf("words %b %b for gain %0d, code %0d found %b %b",
                           dac_i, dac_q, gain_seen, row, expected_i[row], expected_q[row]));
        end
    endtask

    // -------------------------------------------------------------------------
    // Residuals of the found words
    // -------------------------------------------------------------------------

    task automatic judge_word(input string channel, input int code, input real offset,
                              input logic [6:0] word);
        real sign;
        real residual;
        sign     = word[6] ? 1.0 : -1.0;
        residual = offset - sign * word[5:0];
        cases++;

        if ((offset > allowance && word[6] !== 1'b1) || (offset < -allowance && word[6] !== 1'b0))
            fail($sformatf("%s code %0d: sign %b for an offset of %0.3f units",
                           channel, code, word[6], offset));

        // Beyond full scale the word saturates
        if (offset > FULL_SCALE || offset < -FULL_SCALE) begin
            if (word[5:0] != FULL_SCALE)
                fail($sformatf("%s code %0d: magnitude %0d for an offset of %0.3f units",
                               channel, code, word[5:0], offset));
            return;
        end

        if (residual < 0.0)
            residual = -residual;
        if (residual > worst_residual)
            worst_residual = residual;
        if (residual > 0.5 + allowance)
            fail($sformatf("%s code %0d: residual %0.3f units, offset %0.3f, word %b",
                           channel, code, residual, offset, word));
    endtask

    task automatic judge_words();
        for (int code = 0; code < CODES; code++) begin
            judge_word("I", code, offset_i[code] + cmp_offset_i, expected_i[code]);
            judge_word("Q", code, offset_q[code] + cmp_offset_q, expected_q[code]);
        end
    endtask

    // -------------------------------------------------------------------------
    // Offsets of each calibration
    // -------------------------------------------------------------------------

    function automatic real edge_offset(input int index);
        case (index)
            0:       edge_offset =   0.0;
            1:       edge_offset =   0.2;
            2:       edge_offset =  -0.2;
            3:       edge_offset =   0.49;
            4:       edge_offset =  -0.49;
            5:       edge_offset =   0.51;
            6:       edge_offset =  -0.51;
            7:       edge_offset =  62.9;
            8:       edge_offset = -62.9;
            9:       edge_offset =  63.4;
            10:      edge_offset = -63.4;
            11:      edge_offset =  70.0;
            12:      edge_offset = -70.0;
            13:      edge_offset =   0.5;
            14:      edge_offset =  -0.5;
            15:      edge_offset =   1.0;
            16:      edge_offset = -31.5;
            default: edge_offset =  32.5;
        endcase
    endfunction

    // Odd sets swap the channels, so each edge case meets both
    task automatic set_edge_offsets(input int set);
        bit swap;
        swap = set % 2;
        for (int code = 0; code < CODES; code++) begin
            offset_i[code] = edge_offset(swap ? code + CODES : code);
            offset_q[code] = edge_offset(swap ? code : code + CODES);
        end
        if (set < 2) begin
            cmp_offset_i = 0.0;
            cmp_offset_q = 0.0;
            noise_sigma  = 0.0;
            allowance    = 0.0;
        end else begin
            cmp_offset_i = uniform(-CMP_OFFSET_RANGE, CMP_OFFSET_RANGE);
            cmp_offset_q = uniform(-CMP_OFFSET_RANGE, CMP_OFFSET_RANGE);
            noise_sigma  = NOISE_SIGMA;
            allowance    = NOISE_ALLOWANCE;
        end
    endtask

    task automatic set_random_offsets();
        for (int code = 0; code < CODES; code++) begin
            offset_i[code] = uniform(-OFFSET_RANGE, OFFSET_RANGE);
            offset_q[code] = uniform(-OFFSET_RANGE, OFFSET_RANGE);
        end
        cmp_offset_i = uniform(-CMP_OFFSET_RANGE, CMP_OFFSET_RANGE);
        cmp_offset_q = uniform(-CMP_OFFSET_RANGE, CMP_OFFSET_RANGE);
        noise_sigma  = NOISE_SIGMA;
        allowance    = NOISE_ALLOWANCE;
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Inputs move between edges, and no output may follow before the next edge.
    task automatic set_inputs(input logic cal_level, input logic [3:0] gain_code);
        logic [21:0] earlier;
        earlier = outputs();
        cal    = cal_level;
        gain   = gain_code;
        #1;
        if (outputs() !== earlier)
            fail("an output moved with an input before a clock edge");
    endtask

    task automatic wait_ready(input int restart_clock);
        int done;
        done = calibrations;
        for (int clock = 1; calibrations == done; clock++) begin
            @(negedge clk);
            if (clock > TIMEOUT_CLOCKS) begin
                fail("no calibration finished");
                return;
            end
            // The search must ignore the gain pins
            if (clock % 5 == 0)
                set_inputs(cal, $urandom(seed) % 16);
            if (clock == restart_clock)
                set_inputs(1'b0, gain);
            if (clock == restart_clock + 2)
                set_inputs(1'b1, gain);
        end
    endtask

    task automatic calibrate(input int restart_clock);
        @(negedge clk);
        set_inputs(1'b0, gain);
        repeat (3) @(negedge clk);
        set_inputs(1'b1, gain);
        wait_ready(restart_clock);
    endtask

    // Every gain code in a random order, cal held high
    task automatic step_gains();
        int order [0:15];
        int pick;
        int held;
        for (int code = 0; code < 16; code++)
            order[code] = code;
        for (int code = 15; code > 0; code--) begin
            pick        = $urandom(seed) % (code + 1);
            held        = order[code];
            order[code] = order[pick];
            order[pick] = held;
        end
        for (int code = 0; code < 16; code++) begin
            @(negedge clk);
            set_inputs(cal, order[code]);
            repeat (2) @(negedge clk);
        end
    endtask

    initial begin
        // cal tied high through reset starts a calibration at the first edge
        set_edge_offsets(0);
        cal  = 1'b1;
        gain = 4'd3;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait_ready(0);
        if (calibrations != 1)
            fail("cal high through reset started no calibration");
        step_gains();

        for (int set = 1; set < EDGE_CALIBRATIONS; set++) begin
            set_edge_offsets(set);
            calibrate(0);
            step_gains();
        end

        for (int run = 0; run < RANDOM_CALIBRATIONS; run++) begin
            set_random_offsets();
            calibrate(run == 1 ? RESTART_CLOCK : 0);
            step_gains();
        end

        // Reset with cal low: gain pins followed, words zero, no search
        @(negedge clk);
        set_inputs(1'b0, gain);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        step_gains();
        if (ready !== 1'b0)
            fail("ready high after reset with cal low");

        set_random_offsets();
        calibrate(0);
        step_gains();

        $display("calibrations = %0d", calibrations);
        $display("cases = %0d", cases);
        $display("worst_residual_units = %0.3f", worst_residual);
        $display("calibration_clocks = %0d", calibration_clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
