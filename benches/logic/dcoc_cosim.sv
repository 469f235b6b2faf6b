// -----------------------------------------------------------------------------
// dcoc_cosim.sv : the controller in one input and one output vector
// -----------------------------------------------------------------------------
// ngspice's d_cosim maps vectors most significant bit first. Each output
// leaves complemented, because a kit inverter drives every analog pin.

`timescale 1ns/1ps

module dcoc_cosim (
    input  logic [9:0]  in,
    output logic [22:0] out
);

    logic        degen, half, sense, strobe, ready;
    logic [3:0]  load;
    logic [6:0]  dac_i, dac_q;

    bodpga_dcoc controller (
        .clk    (in[8]),
        .rst_n  (in[9]),
        .cal    (in[7]),
        .recal  (in[6]),
        .gain   (in[5:2]),
        .cmp_i  (in[1]),
        .cmp_q  (in[0]),
        .degen  (degen),
        .load   (load),
        .dac_i  (dac_i),
        .dac_q  (dac_q),
        .half   (half),
        .sense  (sense),
        .strobe (strobe),
        .ready  (ready)
    );

    assign out = ~{degen, load, dac_i, dac_q, half, sense, strobe, ready};

endmodule
