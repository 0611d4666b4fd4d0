// ngspice d_cosim shell around the encoder
// The Icarus shim packs a port into one 32-bit word, so a 33-bit port loses
// its top bit. The clock and reset therefore come on a port of their own.
`timescale 1ps / 1ps

module encoder_cosim (
    input  wire [30:0] thermometer,
    input  wire [1:0]  control,
    output wire [4:0]  code
);

    encoder #(.BITS(5)) core (
        .clk         (control[1]),
        .rst_n       (control[0]),
        .thermometer (thermometer),
        .code        (code)
    );

endmodule
