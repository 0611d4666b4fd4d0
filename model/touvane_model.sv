// Converter model for Verilator. A tone or a ramp passes the track-and-hold and the
// 31 comparators of touvane_model_pkg, and the real encoder turns each thermometer
// into the registered code. The code of sample n is written as line n of +out,
// after the two strobes of latency of the encoder's registers.

`timescale 1ps / 1ps

module touvane_model;

    import touvane_model_pkg::*;

    localparam int HALF_PERIOD_PS = 1000;
    // strobes from a decision to its code at the encoder's output
    localparam int LATENCY = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [COMPARATORS-1:0] thermometer = '0;
    logic [4:0] code;

    encoder #(.BITS(5)) output_encoder (
        .clk         (clk),
        .rst_n       (rst_n),
        .thermometer (thermometer),
        .code        (code)
    );

    parameters params;
    input_signal x;
    track_hold front_end;
    comparator_array comparators;

    initial begin
        int trim_code;
        int samples;
        int noise;
        int seed;
        int output_file;
        string output_path;

        // parameters
        quiet_summary();
        params = new;
        params.read(plusarg::path("params"));

        // run options
        trim_code = plusarg::whole("code");
        if (trim_code >= TRIM_CODES) fail($sformatf("+code=%0d is not a trim code", trim_code));
        samples = plusarg::whole("samples");
        if (samples < 2) fail("+samples must be at least 2");
        output_path = plusarg::path("out");

        // input
        x = new;
        if (plusarg::given("tone_bin") && (plusarg::given("ramp_from_v") || plusarg::given("ramp_to_v"))) begin
            fail("give either a tone or a ramp");
        end
        if (plusarg::given("tone_bin")) begin
            automatic int tone_bin = plusarg::whole("tone_bin");
            if (tone_bin < 1 || 2 * tone_bin >= samples) fail($sformatf("+tone_bin=%0d is outside 1 .. samples / 2", tone_bin));
            x.tone(plusarg::number("amplitude_v"), tone_bin / (samples * params.period_s),
                   plusarg::given("phase") ? plusarg::number("phase") : 0.0);
        end else if (plusarg::given("ramp_from_v") || plusarg::given("ramp_to_v")) begin
            if (plusarg::given("amplitude_v")) fail("+amplitude_v without +tone_bin");
            x.ramp(plusarg::number("ramp_from_v"), plusarg::number("ramp_to_v"), (samples - 1) * params.period_s);
        end else begin
            fail("missing input, +tone_bin with +amplitude_v or +ramp_from_v with +ramp_to_v");
        end

        // comparators
        noise = plusarg::whole("noise");
        if (noise > 1) fail("+noise must be 0 or 1");
        seed = plusarg::given("seed") ? plusarg::whole("seed") : 1;

        front_end = new(params);
        comparators = new(params, 4'(trim_code), noise == 1, 64'(seed));

        // output file
        output_file = $fopen(output_path, "w");
        if (output_file == 0) fail($sformatf("%s: cannot write", output_path));

        // The record starts in steady state. The hold capacitor carries what one record
        // of input before it leaves, and each latch the decision on that held value.
        for (int n = -samples; n < 0; n++) void'(front_end.sample(x, n * params.period_s));
        comparators.settle(front_end.held);

        // encoder reset
        rst_n = 1'b0;
        #HALF_PERIOD_PS rst_n = 1'b1;
        #HALF_PERIOD_PS;

        // One period per pass. CLKD rises at the strobe and takes the decisions of
        // the sample before, then the comparators decide on sample n.
        for (int n = 0; n <= samples + LATENCY - 1; n++) begin
            clk = 1'b1;
            #1;
            if (n >= LATENCY) $fdisplay(output_file, "%0d", code);
            if (n < samples) thermometer = comparators.strobe(front_end.sample(x, n * params.period_s));
            #(HALF_PERIOD_PS - 1) clk = 1'b0;
            #HALF_PERIOD_PS;
        end

        $fclose(output_file);
    end

endmodule
