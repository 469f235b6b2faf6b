// -----------------------------------------------------------------------------
// dcoc_bench.sv : calibration controller against two channel models
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module dcoc_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS            = 31.25;     // 32 MHz
    localparam real FIRST_EDGE_NS        = PERIOD_NS / 2.0;
    localparam int  CODES                = 9;
    localparam int  LAST_CODE            = 8;
    localparam int  FULL_SCALE           = 63;
    localparam int  STROBES_PER_CODE     = 12;
    localparam int  CODE_CLOCKS          = 60;
    localparam int  SYNC_CLOCKS          = 2;         // landing edge to start edge
    localparam int  RESET_GAIN           = 7;         // the code of the reset pins
    localparam int  CALIBRATION_CLOCKS   = SYNC_CLOCKS + CODES * CODE_CLOCKS;
    localparam int  RECALIBRATION_CLOCKS = SYNC_CLOCKS + CODE_CLOCKS;
    localparam int  GAIN_CLOCKS          = 5;         // last bit's change to the pins
    localparam int  TIMEOUT_CLOCKS       = 2000;
    localparam int  EDGE_CALIBRATIONS    = 4;
    localparam int  RANDOM_CALIBRATIONS  = 16;
    localparam int  RECALIBRATIONS       = 3;         // after each random calibration
    localparam int  SEED                 = 3571;
    localparam int  PRINTED_FAILURES     = 50;

    // A pin change this close to an edge lands on either side of it, at random
    localparam real WINDOW_NS            = 0.5;
    localparam real LANDING_NS           = 0.1;
    localparam real SKEW_NS              = 0.5 * PERIOD_NS;
    localparam real DECISION_NS          = 10.0;      // comparator at ss_cold

    localparam real OFFSET_RANGE         = 70.0;      // DAC units
    localparam real DRIFT_RANGE          = 3.0;       // DAC units
    localparam real CMP_OFFSET_RANGE     = 0.2;       // DAC units
    localparam real NOISE_SIGMA          = 0.3;       // DAC units, ss_cold, code 7
    localparam real NOISE_ALLOWANCE      = 5.0 * NOISE_SIGMA;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       cal    = 1'b0;
    logic       recal  = 1'b0;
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
        .recal  (recal),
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
            $display("failure: %s, at %0.3f ns", text, $realtime);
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

    function automatic int pick(input int count);
        pick = $urandom(seed) % count;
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

    function automatic int table_row(input int code);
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

    function automatic logic [21:0] outputs();
        outputs = {degen, load, dac_i, dac_q, half, sense, strobe, ready};
    endfunction

    // -------------------------------------------------------------------------
    // Pins that change at random phases
    // -------------------------------------------------------------------------

    // A change inside the window around a rising edge moves just before or
    // just after it, as a first flip-flop resolves either way; no pin then
    // changes on an edge, and every edge reads each pin without a race.
    function automatic real landing_time(input real time_ns);
        real edge_ns;
        edge_ns = FIRST_EDGE_NS
                  + PERIOD_NS * $floor((time_ns - FIRST_EDGE_NS) / PERIOD_NS + 0.5);
        landing_time = time_ns;
        if (time_ns > edge_ns - WINDOW_NS && time_ns < edge_ns + WINDOW_NS)
            landing_time = pick(2) ? edge_ns + LANDING_NS : edge_ns - LANDING_NS;
        if (landing_time <= $realtime)
            landing_time = $realtime + 0.001;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime)
            #(time_ns - $realtime);
    endtask

    task automatic wait_phase();
        #(uniform(0.0, PERIOD_NS));
    endtask

    // Wanted gain values and when each was replaced, for the mix check
    localparam int HISTORY = 4;

    int  wanted         [0:HISTORY-1];
    real replaced       [0:HISTORY-1];
    real reset_released = 0.0;
    real gain_settled   = 0.0;          // last bit's change
    int  gain_changes   = 0;
    int  gain_clocks    = 0;
    bit  gain_pending   = 1'b0;
    bit  gain_waited    = 1'b0;         // held back by a search or reset

    // Each bit that changes arrives with its own delay, up to half a clock.
    task automatic drive_gain(input logic [3:0] value);
        real arrival [0:3];
        bit  moving  [0:3];
        real sampled;
        int  next;
        for (int index = HISTORY - 1; index > 0; index--) begin
            wanted[index]   = wanted[index - 1];
            replaced[index] = replaced[index - 1];
        end
        wanted[0]   = value;
        replaced[1] = $realtime;

        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            moving[bit_index]  = gain[bit_index] !== value[bit_index];
            arrival[bit_index] = landing_time($realtime + uniform(0.0, SKEW_NS));
        end
        forever begin
            next = -1;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (moving[bit_index] && (next < 0 || arrival[bit_index] < arrival[next]))
                    next = bit_index;
            if (next < 0)
                break;
            wait_until(arrival[next]);
            gain[next]   = value[next];
            moving[next] = 1'b0;
        end
        // The synchronisers read no pin for two edges after reset
        sampled      = reset_released + SYNC_CLOCKS * PERIOD_NS;
        gain_settled = $realtime > sampled ? $realtime : sampled;
        gain_pending = 1'b1;
        gain_waited  = 1'b0;
        gain_changes++;
    endtask

    real cal_raised   = 0.0;
    real recal_raised = 0.0;

    task automatic drive_cal(input logic level);
        wait_until(landing_time($realtime + uniform(0.0, PERIOD_NS)));
        cal = level;
        if (level)
            cal_raised = $realtime;
    endtask

    task automatic drive_recal(input logic level);
        wait_until(landing_time($realtime + uniform(0.0, PERIOD_NS)));
        recal = level;
        if (level)
            recal_raised = $realtime;
    endtask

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

    // Each comparator decides within its decision time of strobe rising and
    // holds the decision until the next strobe.
    always @(posedge strobe) begin
        int code;
        code = pins_code({degen, load});
        if (code < 0)
            fail($sformatf("strobe with degen and load %b%b, no gain code", degen, load));
        else begin
            cmp_i <= #(DECISION_NS) output_units(offset_i[code], dac_i, half) + cmp_offset_i
                                    + noise_sigma * gaussian() > 0.0;
            cmp_q <= #(DECISION_NS) output_units(offset_q[code], dac_q, half) + cmp_offset_q
                                    + noise_sigma * gaussian() > 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Reference of the inputs
    // -------------------------------------------------------------------------

    // Each rising edge reads the pins, as the synchronisers' first flip-flops
    // do; the first two edges after rst_n rises belong to its synchroniser.
    int          edge_count    = 0;       // since rst_n rose
    logic        cal_seen   [0:3];
    logic        recal_seen [0:3];
    logic [3:0]  gain_seen  [0:3];
    logic [3:0]  held          = RESET_GAIN;
    logic [3:0]  held_before   = RESET_GAIN;
    int          start_edge    = -1;
    bit          start_single  = 1'b0;
    int          ignored_requests = 0;

    task automatic clear_reference();
        edge_count   = 0;
        held         = RESET_GAIN;
        held_before  = RESET_GAIN;
        start_edge   = -1;
        for (int index = 0; index < 4; index++) begin
            cal_seen[index]   = 1'b0;
            recal_seen[index] = 1'b0;
            gain_seen[index]  = RESET_GAIN;
        end
    endtask

    initial clear_reference();

    // -------------------------------------------------------------------------
    // Reference of the sequence
    // -------------------------------------------------------------------------

    bit          calibrating   = 1'b0;
    bit          single        = 1'b0;
    int          search_code   = 0;
    int          end_edge      = -1;
    int          landing_edge  = 0;
    real         raised_at     = 0.0;
    bit          ready_model   = 1'b0;
    int          strobes       = 0;
    int          word_change   = 0;       // edge of the last word or pin change
    logic [19:0] signature;
    logic [19:0] signature_last;
    logic [6:0]  reference_i   = 7'd0;
    logic [6:0]  reference_q   = 7'd0;
    int          agreements_i  = 0;
    int          agreements_q  = 0;
    logic [6:0]  table_i [0:CODES-1];
    logic [6:0]  table_q [0:CODES-1];

    int          calibrations         = 0;
    int          recalibrations       = 0;
    int          cases                = 0;
    int          calibration_clocks   = 0;
    int          recalibration_clocks = 0;
    int          startup_clocks       = 0;
    real         worst_residual       = 0.0;

    task automatic clear_table();
        for (int code = 0; code < CODES; code++) begin
            table_i[code] = 7'd0;
            table_q[code] = 7'd0;
        end
    endtask

    initial clear_table();

    always @(negedge rst_n) begin
        clear_reference();
        clear_table();
        calibrating = 1'b0;
        ready_model = 1'b0;
    end

    always @(posedge clk) begin
        if (rst_n) begin
            edge_count++;
            for (int index = 3; index > 0; index--) begin
                cal_seen[index]   = cal_seen[index - 1];
                recal_seen[index] = recal_seen[index - 1];
                gain_seen[index]  = gain_seen[index - 1];
            end
            cal_seen[0]   = edge_count > SYNC_CLOCKS ? cal   : 1'b0;
            recal_seen[0] = edge_count > SYNC_CLOCKS ? recal : 1'b0;
            gain_seen[0]  = edge_count > SYNC_CLOCKS ? gain  : RESET_GAIN;

            // This edge applies the gain held before it, and may take a new one
            held_before = held;
            if (gain_seen[2] == gain_seen[3])
                held = gain_seen[2];

            take_request();
        end
    end

    // The synchronised level rose two edges ago
    task automatic take_request();
        bit cal_request;
        bit recal_request;
        cal_request   = cal_seen[2] && !cal_seen[3];
        recal_request = recal_seen[2] && !recal_seen[3];
        if (!cal_request && !recal_request)
            return;
        if (calibrating && edge_count <= end_edge) begin
            ignored_requests++;
            return;
        end
        start_edge   = edge_count;
        start_single = !cal_request;
        if (cal_request && recal_request)
            ignored_requests++;
    endtask

    // Outputs move only on an edge or on reset
    real last_edge_ns  = 0.0;
    real last_reset_ns = 0.0;

    always @(posedge clk)   last_edge_ns  = $realtime;
    always @(negedge rst_n) last_reset_ns = $realtime;

    always @(degen, load, dac_i, dac_q, half, sense, strobe, ready)
        if ($realtime != last_edge_ns && $realtime != last_reset_ns && $realtime > 0.0)
            fail("an output moved between clock edges");

    // Outputs are judged between edges, where they are settled
    always @(negedge clk) begin
        signature = {degen, load, dac_i, dac_q, half, sense};
        if (signature !== signature_last)
            word_change = edge_count;
        signature_last = signature;

        if (!rst_n || edge_count < 1) begin
            if (outputs() !== 22'd0)
                fail($sformatf("outputs %b in reset", outputs()));
        end else begin
            check_start();
            check_strobe();
            check_end();
            check_phase();
        end
    end

    task automatic check_start();
        if (start_edge != edge_count)
            return;
        calibrating  = 1'b1;
        single       = start_single;
        search_code  = single ? table_row(held_before) : 0;
        end_edge     = edge_count + (single ? 1 : CODES) * CODE_CLOCKS;
        landing_edge = edge_count - SYNC_CLOCKS;
        raised_at    = single ? recal_raised : cal_raised;
        ready_model  = 1'b0;
        strobes      = 0;
        word_change  = edge_count;
        reference_i  = 7'd0;
        reference_q  = 7'd0;
        agreements_i = 0;
        agreements_q = 0;
        if (sense !== 1'b1 || ready !== 1'b0)
            fail($sformatf("sense %b and ready %b on the start edge", sense, ready));
        if ({degen, load} !== decode(search_code) || dac_i !== 7'd0 || dac_q !== 7'd0
            || half !== 1'b0)
            fail($sformatf("code %0d with zero words not applied at the start edge",
                           search_code));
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

        index = strobes % STROBES_PER_CODE;
        code  = single ? search_code : strobes / STROBES_PER_CODE;
        gap   = edge_count - word_change;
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
                table_i[code] = reference_i;
                table_q[code] = reference_q;
                judge_word("I", code, offset_i[code] + cmp_offset_i, reference_i);
                judge_word("Q", code, offset_q[code] + cmp_offset_q, reference_q);
                reference_i   = 7'd0;
                reference_q   = 7'd0;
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

    // Clocks from the request's pin to the edge that raises ready
    function automatic int clocks_since(input real time_ns);
        clocks_since = $rtoi($ceil(($realtime - PERIOD_NS / 2.0 - time_ns) / PERIOD_NS - 1e-9));
    endfunction

    task automatic check_end();
        int clocks;
        if (!calibrating)
            return;
        if (edge_count > end_edge + TIMEOUT_CLOCKS) begin
            fail("ready never rose");
            calibrating = 1'b0;
            return;
        end
        if (ready !== 1'b1)
            return;

        calibrating = 1'b0;
        ready_model = 1'b1;
        clocks      = edge_count - landing_edge;

        // A gain that settled during the search is taken from its end
        if (gain_waited && gain_settled < last_edge_ns)
            gain_settled = last_edge_ns;
        if (edge_count != end_edge)
            fail($sformatf("ready rose %0d clocks after the request landed, not %0d", clocks,
                           (single ? RECALIBRATION_CLOCKS : CALIBRATION_CLOCKS)));
        if (strobes != (single ? 1 : CODES) * STROBES_PER_CODE)
            fail($sformatf("%0d strobes in the search", strobes));

        // The power-up calibration is timed from the release of reset
        clocks = clocks_since(raised_at);
        if (single) begin
            recalibrations++;
            recalibration_clocks = clocks > recalibration_clocks ? clocks : recalibration_clocks;
        end else begin
            calibrations++;
            if (raised_at < reset_released)
                startup_clocks = clocks_since(reset_released) > startup_clocks
                                 ? clocks_since(reset_released) : startup_clocks;
            else
                calibration_clocks = clocks > calibration_clocks ? clocks : calibration_clocks;
        end
    endtask

    // Pins and words in every phase
    task automatic check_phase();
        int row;
        int code;
        bit whole;
        if (calibrating) begin
            if (sense !== 1'b1)
                fail("sense low during calibration");
            if (ready !== 1'b0)
                fail("ready high during calibration");
            code = single ? search_code : strobes / STROBES_PER_CODE;
            gain_waited = gain_pending;
            if (strobe !== 1'b1 && code < CODES && pins_code({degen, load}) != code)
                fail($sformatf("pins of code %0d while code %0d is searched",
                               pins_code({degen, load}), code));
            return;
        end

        if (sense !== 1'b0)
            fail("sense high outside calibration");
        if (half !== 1'b0)
            fail("half high outside calibration");
        if (ready !== ready_model)
            fail($sformatf("ready %b, not %b", ready, ready_model));

        // Never a mix: the pins show one wanted code and that code's words
        code  = pins_code({degen, load});
        whole = code == table_row(wanted[0]) || (edge_count <= SYNC_CLOCKS + GAIN_CLOCKS && code == RESET_GAIN);
        for (int index = 1; index < HISTORY; index++)
            if (code == table_row(wanted[index])
                && $realtime - replaced[index] < 2 * (GAIN_CLOCKS + 2) * PERIOD_NS)
                whole = 1'b1;
        if (code < 0 || !whole)
            fail($sformatf("degen and load %b%b, not a code on gain lately", degen, load));
        else if (dac_i !== table_i[code] || dac_q !== table_q[code])
            fail($sformatf("words %b %b with code %0d, whose words are %b %b",
                           dac_i, dac_q, code, table_i[code], table_q[code]));

        // The held gain of the edge before, exactly
        row = table_row(held_before);
        if ({degen, load} !== decode(row))
            fail($sformatf("degen and load %b%b for held gain %0d", degen, load, held_before));

        if (gain_pending && code == table_row(wanted[0])) begin
            gain_pending = 1'b0;
            if (!gain_waited && clocks_since(gain_settled) > gain_clocks)
                gain_clocks = clocks_since(gain_settled);
            gain_waited = 1'b0;
        end
        if (gain_pending && $realtime - gain_settled > (GAIN_CLOCKS + 1) * PERIOD_NS) begin
            fail($sformatf("gain %0d not applied %0d clocks after its pins settled",
                           wanted[0], GAIN_CLOCKS));
            gain_pending = 1'b0;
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
        if (offset > FULL_SCALE + 0.5 + allowance || offset < -FULL_SCALE - 0.5 - allowance) begin
            if (word[5:0] != FULL_SCALE)
                fail($sformatf("%s code %0d: magnitude %0d for an offset of %0.3f units",
                               channel, code, word[5:0], offset));
            return;
        end
        if (offset > FULL_SCALE || offset < -FULL_SCALE)
            return;

        if (residual < 0.0)
            residual = -residual;
        if (residual > worst_residual)
            worst_residual = residual;
        if (residual > 0.5 + allowance)
            fail($sformatf("%s code %0d: residual %0.3f units, offset %0.3f, word %b",
                           channel, code, residual, offset, word));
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
            13:      edge_offset =  63.6;
            14:      edge_offset = -63.6;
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

    task automatic drift_offsets();
        for (int code = 0; code < CODES; code++) begin
            offset_i[code] += uniform(-DRIFT_RANGE, DRIFT_RANGE);
            offset_q[code] += uniform(-DRIFT_RANGE, DRIFT_RANGE);
        end
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Until the search ends, gain wanders and the requests may rise again;
    // both are ignored until ready.
    task automatic wait_search(input bit wander, input int again_within);
        int done;
        int again;
        done  = calibrations + recalibrations;
        again = again_within > 0 ? 10 + pick(again_within) : -1;
        for (int clock = 1; calibrations + recalibrations == done; clock++) begin
            @(negedge clk);
            if (clock > TIMEOUT_CLOCKS) begin
                fail("no search finished");
                return;
            end
            if (wander && clock % 7 == 0)
                drive_gain(pick(16));
            if (clock == again) begin
                if (cal)
                    drive_cal(1'b0);
                else
                    drive_recal(1'b0);
                repeat (3) @(negedge clk);
                if (pick(2))
                    drive_cal(1'b1);
                else
                    drive_recal(1'b1);
            end
        end
    endtask

    task automatic calibrate(input bit request_again);
        @(negedge clk);
        drive_cal(1'b0);
        drive_recal(1'b0);
        repeat (3) @(negedge clk);
        drive_cal(1'b1);
        wait_search(1'b1, request_again ? 450 : 0);
    endtask

    task automatic recalibrate(input logic [3:0] code, input bit request_again);
        @(negedge clk);
        drive_recal(1'b0);
        drive_gain(code);
        repeat (GAIN_CLOCKS + 2) @(negedge clk);
        drive_recal(1'b1);
        wait_search(1'b1, request_again ? 35 : 0);
    endtask

    // Every gain code in a random order, some changes only two clocks apart;
    // a value that short may never be taken, so no two come in a row.
    task automatic step_gains();
        int order [0:15];
        int chosen;
        int kept;
        bit short;
        for (int code = 0; code < 16; code++)
            order[code] = code;
        for (int code = 15; code > 0; code--) begin
            chosen        = pick(code + 1);
            kept          = order[code];
            order[code]   = order[chosen];
            order[chosen] = kept;
        end
        short = 1'b0;
        for (int code = 0; code < 16; code++) begin
            wait_phase();
            drive_gain(order[code]);
            short = !short && pick(4) == 0;
            repeat (short ? 2 : GAIN_CLOCKS + 2) @(negedge clk);
        end
        repeat (GAIN_CLOCKS + 2) @(negedge clk);
    endtask

    // Reset rises within the window of an edge, landing on either side
    task automatic release_reset();
        @(posedge clk);
        #(PERIOD_NS - uniform(0.0, WINDOW_NS));
        wait_until(landing_time($realtime));
        rst_n          = 1'b1;
        reset_released = $realtime;
    endtask

    task automatic pulse_reset();
        wait_phase();
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        release_reset();
    endtask

    initial begin
        for (int index = 0; index < HISTORY; index++) begin
            wanted[index]   = 3;
            replaced[index] = 0.0;
        end

        // cal tied high through reset starts a calibration
        set_edge_offsets(0);
        cal  = 1'b1;
        gain = 4'd3;
        repeat (3) @(negedge clk);
        release_reset();
        wait_search(1'b0, 0);
        if (calibrations != 1)
            fail("cal high through reset started no calibration");
        step_gains();

        for (int set = 1; set < EDGE_CALIBRATIONS; set++) begin
            set_edge_offsets(set);
            calibrate(1'b0);
            step_gains();
        end

        // Drift between packets, one code recalibrated at a time
        for (int run = 0; run < RANDOM_CALIBRATIONS; run++) begin
            set_random_offsets();
            calibrate(run % 2);
            step_gains();
            for (int again = 0; again < RECALIBRATIONS; again++) begin
                drift_offsets();
                recalibrate(pick(16), again == 1);
                step_gains();
            end
        end

        // Reset in mid-search, released with cal low
        drive_cal(1'b0);
        drive_recal(1'b0);
        drive_cal(1'b1);
        repeat (100 + pick(300)) @(negedge clk);
        drive_cal(1'b0);
        pulse_reset();
        step_gains();
        if (ready !== 1'b0)
            fail("ready high after reset with cal low");

        // A recalibration straight after reset, with every other row zero
        set_random_offsets();
        offset_i[LAST_CODE] = 70.0;
        offset_q[LAST_CODE] = -70.0;
        recalibrate(4'd12, 1'b0);
        step_gains();
        recalibrate(4'd4, 1'b1);
        step_gains();
        calibrate(1'b1);
        step_gains();

        // A search that never started fails, as one that went wrong does
        if (calibrations != EDGE_CALIBRATIONS + RANDOM_CALIBRATIONS + 1
            || recalibrations != RANDOM_CALIBRATIONS * RECALIBRATIONS + 2)
            fail($sformatf("%0d calibrations and %0d recalibrations finished",
                           calibrations, recalibrations));

        $display("calibrations = %0d", calibrations);
        $display("recalibrations = %0d", recalibrations);
        $display("ignored_requests = %0d", ignored_requests);
        $display("gain_changes = %0d", gain_changes);
        $display("cases = %0d", cases);
        $display("worst_residual_units = %0.3f", worst_residual);
        $display("calibration_clocks = %0d", calibration_clocks);
        $display("startup_clocks = %0d", startup_clocks);
        $display("recalibration_clocks = %0d", recalibration_clocks);
        $display("gain_clocks = %0d", gain_clocks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
