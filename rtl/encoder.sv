// Thermometer to binary encoder of the converter. Three-input majority voting
// removes single bubbles, the voted code is cut to a one-hot line, and the
// one-hot lines address a quasi-gray ROM. The gray word is registered on the
// rising edge of the comparator strobe clock, and converted to offset binary
// and registered on the next one, because voting, ROM and conversion together
// do not fit between the latest decision and the next strobe at the slow corner.

`timescale 1ps / 1ps

module encoder #(
    parameter int BITS = 5
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [2**BITS-2:0]   thermometer,
    output logic [BITS-1:0]      code
);

    localparam int LEVELS = 2**BITS - 1;

    // ends of the scale
    logic [LEVELS+1:0] padded;
    assign padded = {1'b0, thermometer, 1'b1};

    // three-input voting
    logic [LEVELS:0] voted;
    always_comb begin
        for (int i = 0; i < LEVELS; i++) begin
            voted[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) | (padded[i] & padded[i+2]);
        end
        voted[LEVELS] = 1'b0;
    end

    // one-hot, line i means code i + 1
    logic [LEVELS-1:0] hot;
    always_comb begin
        for (int i = 0; i < LEVELS; i++) begin
            hot[i] = voted[i] & ~voted[i+1];
        end
    end

    // quasi-gray ROM
    logic [BITS-1:0] gray;
    always_comb begin
        gray = '0;
        for (int i = 0; i < LEVELS; i++) begin
            if (hot[i]) begin
                gray = gray | BITS'((i + 1) ^ ((i + 1) >> 1));
            end
        end
    end

    // gray to offset binary
    function automatic logic [BITS-1:0] gray_to_binary(input logic [BITS-1:0] word);
        logic [BITS-1:0] result;
        result[BITS-1] = word[BITS-1];
        for (int i = BITS - 2; i >= 0; i--) begin
            result[i] = result[i+1] ^ word[i];
        end
        return result;
    endfunction

    // gray register
    logic [BITS-1:0] gray_registered;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_registered <= '0;
        end else begin
            gray_registered <= gray;
        end
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
        end else begin
            code <= gray_to_binary(gray_registered);
        end
    end

endmodule
