// -----------------------------------------------------------------------------
// bodpga_dcoc.sv : gain decode and offset search of the pair
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// Every output is a flip-flop, because each one drives an analog block.
module bodpga_dcoc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       recal,
    input  logic [3:0] gain,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic       degen,
    output logic [3:0] load,
    output logic [6:0] dac_i,
    output logic [6:0] dac_q,
    output logic       half,
    output logic       sense,
    output logic       strobe,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Timing of the search
    // -------------------------------------------------------------------------

    localparam logic [3:0] LAST_CODE     = 4'd8;
    localparam logic [4:0] SIGN_SETTLE   = 5'd16;
    localparam logic [4:0] TRIAL_SETTLE  = 5'd4;
    localparam logic [4:0] LAST_MAJORITY = TRIAL_SETTLE + 5'd4;

    // Code 7 drives every gain pin low, as reset does
    localparam logic [3:0] RESET_GAIN    = 4'd7;

    typedef enum logic [1:0] {
        IDLE,
        SIGN,
        MAGNITUDE,
        ROUNDING
    } phase_t;

    // -------------------------------------------------------------------------
    // Gain code to degen and load
    // -------------------------------------------------------------------------

    function automatic logic [4:0] decode(input logic [3:0] code);
        case (code)
            4'd7:    decode = 5'b0_0000;
            4'd6:    decode = 5'b0_0001;
            4'd5:    decode = 5'b0_0011;
            4'd4:    decode = 5'b0_0111;
            4'd3:    decode = 5'b1_0000;
            4'd2:    decode = 5'b1_0001;
            4'd1:    decode = 5'b1_0011;
            4'd0:    decode = 5'b1_0111;
            default: decode = 5'b1_1111;
        endcase
    endfunction

    // Codes 9 to 15 take the 0 dB extension's row
    function automatic logic [3:0] table_row(input logic [3:0] code);
        table_row = (code > LAST_CODE) ? LAST_CODE : code;
    endfunction

    // -------------------------------------------------------------------------
    // Steps of the successive approximation
    // -------------------------------------------------------------------------

    // The bit on trial is decided, and the next one goes on trial
    function automatic logic [5:0] next_magnitude(input logic [5:0] magnitude,
                                                  input logic [5:0] trial,
                                                  input logic       keep);
        next_magnitude = (magnitude & ~trial) | (keep ? trial : 6'd0) | (trial >> 1);
    endfunction

    function automatic logic [5:0] rounded(input logic [5:0] magnitude,
                                           input logic       keep);
        rounded = (keep && magnitude != 6'd63) ? magnitude + 6'd1 : magnitude;
    endfunction

    // Two agreements of three samples, the first two counted in votes
    function automatic logic majority(input logic [1:0] votes, input logic agree);
        majority = votes[1] | (votes[0] & agree);
    endfunction

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    // Reset is asserted at once and released two edges later.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic       cal_meta;
    logic       cal_sync;
    logic       cal_last;
    logic       recal_meta;
    logic       recal_sync;
    logic       recal_last;
    logic [3:0] gain_meta;
    logic [3:0] gain_sync;
    logic [3:0] gain_last;
    logic [3:0] gain_held;

    // Bits of gain may resolve on different edges, so a value is taken only
    // when two successive synchronised samples agree; a mix lasts one edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_meta   <= 1'b0;
            cal_sync   <= 1'b0;
            cal_last   <= 1'b0;
            recal_meta <= 1'b0;
            recal_sync <= 1'b0;
            recal_last <= 1'b0;
            gain_meta  <= RESET_GAIN;
            gain_sync  <= RESET_GAIN;
            gain_last  <= RESET_GAIN;
            gain_held  <= RESET_GAIN;
        end else begin
            cal_meta   <= cal;
            cal_sync   <= cal_meta;
            cal_last   <= cal_sync;
            recal_meta <= recal;
            recal_sync <= recal_meta;
            recal_last <= recal_sync;
            gain_meta  <= gain;
            gain_sync  <= gain_meta;
            gain_last  <= gain_sync;
            if (gain_sync == gain_last)
                gain_held <= gain_sync;
        end
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    phase_t     phase;
    logic [3:0] code;
    logic       single;
    logic [4:0] timer;
    logic [5:0] trial;
    logic [1:0] votes_i;
    logic [1:0] votes_q;

    logic [LAST_CODE:0][6:0] words_i;
    logic [LAST_CODE:0][6:0] words_q;

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------

    logic       start_cal;
    logic       start_recal;
    logic       voting;
    logic       last_vote;
    logic       strobe_next;
    logic       agree_i;
    logic       agree_q;
    logic       keep_i;
    logic       keep_q;
    logic [6:0] final_i;
    logic [6:0] final_q;
    logic       last_code;
    logic [3:0] row;
    logic [6:0] applied_i;
    logic [6:0] applied_q;

    // A request is taken only in IDLE. One that rises during a search is
    // dropped, not queued: its pin must fall and rise again after ready.
    assign start_cal   = cal_sync & ~cal_last;
    assign start_recal = recal_sync & ~recal_last;

    // The two lowest bits take three strobes each
    assign voting    = (phase == MAGNITUDE) && (trial[1] || trial[0]);
    assign last_vote = timer == LAST_MAJORITY;

    always_comb begin
        case (phase)
            SIGN:      strobe_next = timer == SIGN_SETTLE - 5'd1;
            MAGNITUDE: strobe_next = timer == TRIAL_SETTLE - 5'd1
                                     || (voting && (timer == TRIAL_SETTLE + 5'd1
                                                    || timer == TRIAL_SETTLE + 5'd3));
            ROUNDING:  strobe_next = timer == TRIAL_SETTLE - 5'd1;
            default:   strobe_next = 1'b0;
        endcase
    end

    // A sample agrees when the output has not crossed zero
    assign agree_i = cmp_i == dac_i[6];
    assign agree_q = cmp_q == dac_q[6];

    assign keep_i = voting ? majority(votes_i, agree_i) : agree_i;
    assign keep_q = voting ? majority(votes_q, agree_q) : agree_q;

    assign final_i = {dac_i[6], rounded(dac_i[5:0], agree_i)};
    assign final_q = {dac_q[6], rounded(dac_q[5:0], agree_q)};

    assign last_code = single || code == LAST_CODE;

    // One registered gain gives both the pins and the row, so a change
    // applies one whole code and its word on one edge.
    assign row = table_row(gain_held);

    // The last word is written on the same edge that first applies it
    always_comb begin
        applied_i = words_i[row];
        applied_q = words_q[row];
        if (phase == ROUNDING && row == code) begin
            applied_i = final_i;
            applied_q = final_q;
        end
    end

    // -------------------------------------------------------------------------
    // Word table, one word per code and channel
    // -------------------------------------------------------------------------

    // Every row starts at zero, so a recalibration straight after reset
    // leaves no other row unknown.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            words_i <= '0;
            words_q <= '0;
        end else if (phase == ROUNDING && strobe) begin
            words_i[code] <= final_i;
            words_q[code] <= final_q;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            code          <= 4'd0;
            single        <= 1'b0;
            timer         <= 5'd0;
            trial         <= 6'd0;
            votes_i       <= 2'd0;
            votes_q       <= 2'd0;
            {degen, load} <= 5'd0;
            dac_i         <= 7'd0;
            dac_q         <= 7'd0;
            half          <= 1'b0;
            sense         <= 1'b0;
            strobe        <= 1'b0;
            ready         <= 1'b0;
        end else begin
            strobe <= 1'b0;

            if (phase == IDLE) begin
                // cal wins when both requests rise on one edge
                if (start_cal || start_recal) begin
                    phase         <= SIGN;
                    code          <= start_cal ? 4'd0 : row;
                    single        <= !start_cal;
                    timer         <= 5'd0;
                    votes_i       <= 2'd0;
                    votes_q       <= 2'd0;
                    {degen, load} <= start_cal ? decode(4'd0) : decode(gain_held);
                    dac_i         <= 7'd0;
                    dac_q         <= 7'd0;
                    sense         <= 1'b1;
                    ready         <= 1'b0;
                end else begin
                    {degen, load} <= decode(gain_held);
                    dac_i         <= applied_i;
                    dac_q         <= applied_q;
                end

            end else if (!strobe) begin
                timer  <= timer + 5'd1;
                strobe <= strobe_next;

            // Each sample is taken on the edge that ends its strobe
            end else begin
                case (phase)
                    SIGN: begin
                        dac_i <= {cmp_i, 6'b10_0000};
                        dac_q <= {cmp_q, 6'b10_0000};
                        trial <= 6'b10_0000;
                        timer <= 5'd0;
                        phase <= MAGNITUDE;
                    end

                    MAGNITUDE: begin
                        if (voting && !last_vote) begin
                            votes_i <= votes_i + {1'b0, agree_i};
                            votes_q <= votes_q + {1'b0, agree_q};
                            timer   <= timer + 5'd1;
                        end else begin
                            dac_i[5:0] <= next_magnitude(dac_i[5:0], trial, keep_i);
                            dac_q[5:0] <= next_magnitude(dac_q[5:0], trial, keep_q);
                            trial      <= trial >> 1;
                            votes_i    <= 2'd0;
                            votes_q    <= 2'd0;
                            timer      <= 5'd0;
                            if (trial[0]) begin
                                half  <= 1'b1;
                                phase <= ROUNDING;
                            end
                        end
                    end

                    ROUNDING: begin
                        half  <= 1'b0;
                        timer <= 5'd0;
                        if (last_code) begin
                            phase         <= IDLE;
                            {degen, load} <= decode(gain_held);
                            dac_i         <= applied_i;
                            dac_q         <= applied_q;
                            sense         <= 1'b0;
                            ready         <= 1'b1;
                        end else begin
                            phase         <= SIGN;
                            code          <= code + 4'd1;
                            {degen, load} <= decode(code + 4'd1);
                            dac_i         <= 7'd0;
                            dac_q         <= 7'd0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
