`timescale 1ns / 1ps

// one input and one output vector, so that the port order d_cosim sees is fixed
module selftest_cosim (
    input  logic [5:0]  pins_in,
    output logic [13:0] pins_out
);

    // the modulator deck holds PD low through the self-test
    selftest dut (
        .clk(pins_in[5]),
        .rst_n(pins_in[4]),
        .pd(1'b0),
        .start(pins_in[3]),
        .test(pins_in[2:1]),
        .dout(pins_in[0]),
        .busy(pins_out[13]),
        .done(pins_out[12]),
        .pass(pins_out[11]),
        .count(pins_out[10:0])
    );

endmodule
