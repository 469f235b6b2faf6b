// -----------------------------------------------------------------------------
// dcoc_reset.sv : no unknown output from reset through both searches
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module dcoc_reset;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS      = 31.25;      // 32 MHz
    localparam int  RUN_CLOCKS     = 700;        // a calibration and gain steps
    localparam int  RECAL_CLOCKS   = 100;        // a recalibration and gain steps
    localparam int  RESET_CLOCKS   = 3;
    localparam real SETTLE_NS      = PERIOD_NS / 8.0;   // before the next edge
    localparam int  ABORT_CLOCK    = 250;        // second reset, mid-search
    localparam int  SEARCHES       = 4;          // two of each kind
    localparam int  SEED           = 7919;
    localparam int  PRINTED_ERRORS = 20;

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal   = 1'b0;
    logic       recal = 1'b0;
    logic [3:0] gain  = 4'd0;
    logic       cmp_i = 1'b0;
    logic       cmp_q = 1'b0;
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
    // Checks
    // -------------------------------------------------------------------------

    integer seed            = SEED;
    int     unknown_outputs = 0;
    int     checks          = 0;
    int     readies         = 0;
    bit     armed           = 1'b0;      // from the first reset on

    task automatic check_one(input string name, input logic [6:0] value, input string when);
        if ((^value) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= PRINTED_ERRORS)
                $display("unknown: %s is %b %s, at %0.1f ns", name, value, when, $realtime);
        end
    endtask

    task automatic check_outputs(input string when);
        checks++;
        check_one("degen",  degen,  when);
        check_one("load",   load,   when);
        check_one("dac_i",  dac_i,  when);
        check_one("dac_q",  dac_q,  when);
        check_one("half",   half,   when);
        check_one("sense",  sense,  when);
        check_one("strobe", strobe, when);
        check_one("ready",  ready,  when);
    endtask

    // Just after each edge, and between edges
    always @(posedge clk) if (armed) #1 check_outputs("after a clock edge");
    always @(negedge clk) if (armed) check_outputs("between clock edges");

    always @(posedge ready) readies++;

    // Comparators from a seeded draw, held from one strobe to the next
    always @(posedge strobe) begin
        cmp_i <= $urandom(seed) % 2;
        cmp_q <= $urandom(seed) % 2;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // rst_n moves away from the clock edges, as an asynchronous pin does, and
    // the outputs are judged before the next edge, so reset alone set them.
    task automatic pulse_reset();
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        armed = 1'b1;
        #(SETTLE_NS) check_outputs("after reset falls");
        repeat (RESET_CLOCKS) @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        #0 check_outputs("as reset rises");
        #1 check_outputs("just after reset");
    endtask

    task automatic run(input int clocks);
        for (int clock = 1; clock <= clocks; clock++) begin
            @(negedge clk);
            if (clock % 7 == 0)
                gain = $urandom(seed) % 16;
        end
    endtask

    // The first reset comes before any clock edge, so no register starts known.
    initial begin
        pulse_reset();
        run(RECAL_CLOCKS);

        // A recalibration with the table as reset left it, then a calibration
        recal = 1'b1;
        run(RECAL_CLOCKS);
        cal = 1'b1;
        run(RUN_CLOCKS);
        recal = 1'b0;
        run(2);
        recal = 1'b1;
        run(RECAL_CLOCKS);

        // A second cal edge, then reset in mid-search with cal held high
        cal = 1'b0;
        run(2);
        cal = 1'b1;
        run(ABORT_CLOCK);
        pulse_reset();
        run(RUN_CLOCKS);

        if (readies < SEARCHES)
            $fatal(1, "only %0d searches finished, not %0d", readies, SEARCHES);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
