// Reset of the encoder with its clock running and unknown comparator outputs

`timescale 1ps / 1ps

module reset_bench;

    localparam int BITS = 5;
    localparam int LEVELS = 2**BITS - 1;
    localparam time PERIOD = 2000;
    localparam int UNKNOWN_CYCLES = 8;
    localparam int LEGAL_CYCLES = 8;

    // mid-scale, sixteen comparators high
    localparam logic [LEVELS-1:0] LEGAL = LEVELS'((1 << 16) - 1);

    // The encoder's ROM reads an unknown one-hot line as 0, so a register without
    // reset holds unknowns only until its first clock edge. The clock therefore
    // starts high, which puts a falling edge before the first rising one. The
    // rst_n line is unknown at power-up, and its drop to 0 is the event that an
    // asynchronous reset acts on.
    logic clk = 1'b1;
    logic rst_n = 1'bx;
    logic [LEVELS-1:0] thermometer = 'x;
    logic [BITS-1:0] code;
    logic held = 1'b0;
    int unknowns = 0;
    int checks = 0;

    encoder #(.BITS(BITS)) dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .thermometer (thermometer),
        .code        (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // code bits at every clock edge while reset is held
    // At a rising edge the register has not yet taken that edge, so a reset that
    // waits for the clock shows as unknowns at the first edge.
    always @(clk) begin
        if (held) begin
            for (int i = 0; i < BITS; i++) begin
                if ($isunknown(code[i])) begin
                    unknowns++;
                end
                checks++;
            end
        end
    end

    initial begin
        // reset before the first clock edge
        #(PERIOD / 20);
        rst_n = 1'b0;
        held = 1'b1;

        // unknown comparator outputs
        repeat (UNKNOWN_CYCLES) @(posedge clk);
        #(PERIOD / 4);

        // legal comparator outputs
        thermometer = LEGAL;
        repeat (LEGAL_CYCLES) @(posedge clk);
        #(PERIOD / 4);

        // release between edges
        held = 1'b0;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_checks = %0d", checks);
        $finish(0);
    end

endmodule
