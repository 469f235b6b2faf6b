// -----------------------------------------------------------------------------
// dcoc_replay.sv : controller alone on a transient's recorded inputs
// -----------------------------------------------------------------------------
// Each line of the stimulus file is the input vector of the co-simulation
// wrapper read before one rising clock edge, clock bit included but unused.
// Each line written is the controller's pins after that edge, in the order
// of the wrapper's output vector, no longer complemented.

`timescale 1ns/1ps

module dcoc_replay;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    // The transient's d_osc rises half a period after each whole period
    localparam real PERIOD_NS = 31.25;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic        clk      = 1'b0;
    logic [9:0]  stimulus = 10'd0;
    logic [9:0]  in;
    logic [22:0] out;

    assign in = {stimulus[9], clk, stimulus[7:0]};

    dcoc_cosim wrapper (
        .in  (in),
        .out (out)
    );

    // -------------------------------------------------------------------------
    // Replay
    // -------------------------------------------------------------------------

    string  stimulus_path;
    string  response_path;
    integer stimulus_file;
    integer response_file;
    integer status;
    integer clocks = 0;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)
            || !$value$plusargs("response=%s", response_path)) begin
            $display("error: replay needs +stimulus=FILE and +response=FILE");
            $finish;
        end
        stimulus_file = $fopen(stimulus_path, "r");
        response_file = $fopen(response_path, "w");
        if (stimulus_file == 0 || response_file == 0) begin
            $display("error: replay cannot open %s or %s", stimulus_path,
                     response_path);
            $finish;
        end

        while (!$feof(stimulus_file)) begin
            status = $fscanf(stimulus_file, "%b\n", stimulus);
            if (status != 1) begin
                $display("error: replay cannot read line %0d of %s",
                         clocks + 1, stimulus_path);
                $finish;
            end

            #(PERIOD_NS / 2.0) clk = 1'b1;
            #(PERIOD_NS / 4.0) $fdisplay(response_file, "%b", ~out);
            #(PERIOD_NS / 4.0) clk = 1'b0;
            clocks = clocks + 1;
        end

        $fclose(stimulus_file);
        $fclose(response_file);
        $display("replay_clocks = %0d", clocks);
        $finish;
    end

endmodule
