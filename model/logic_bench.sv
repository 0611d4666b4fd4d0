// Self-checking bench of the encoder on the model's comparator array. A slow ramp
// and a near-Nyquist tone pass the model's track-and-hold and comparators, first
// with the typical noise and then with a noise sigma large enough to make bubbles.
// Every registered code is checked against a reference that this bench computes
// from the thermometer it fed, and so are the reset and the two strobes of latency.

`timescale 1ps / 1ps

module logic_bench;

    import touvane_model_pkg::*;

    localparam int HALF_PERIOD_PS = 1000;
    localparam int QUARTER_PERIOD_PS = HALF_PERIOD_PS / 2;
    localparam int SEGMENTS = 5;
    localparam int SAMPLES[SEGMENTS] = '{8, 3600, 4096, 3600, 4096};
    localparam int RESET_AT[SEGMENTS] = '{1, 2500, 1000, 1700, 2000};
    localparam int TONE_BIN = 1973;
    localparam real TYPICAL_SIGMA_V = 0.0003;

    // About half an LSB. From 20 mV on, double bubbles such as 0..011001111 appear,
    // which voting cannot mend, and the quasi-gray ROM then gives a code more than
    // one away from the count (11 against 6 there).
    localparam real BUBBLE_SIGMA_V = 0.012;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [COMPARATORS-1:0] thermometer = '0;
    logic [4:0] code;

    encoder #(.BITS(5)) dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .thermometer (thermometer),
        .code        (code)
    );

    parameters params;
    input_signal x;
    track_hold front_end;
    comparator_array comparators;

    int checks = 0;
    int failures = 0;
    int bubbles = 0;
    int unclean = 0;
    bit verbose = 0;

    function automatic void check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            if (verbose) $display("failed: %s", what);
        end
    endfunction

    // Reference voting counts the ones among three neighbours, apart from the
    // encoder's gates, with a one below the word and a zero above it.
    function automatic int voted_ones(logic [COMPARATORS-1:0] word, output bit clean);
        int level[-1:COMPARATORS];
        int voted[0:COMPARATORS-1];
        int count = 0;

        level[-1] = 1;
        level[COMPARATORS] = 0;
        for (int i = 0; i < COMPARATORS; i++) level[i] = word[i] ? 1 : 0;

        for (int i = 0; i < COMPARATORS; i++) begin
            voted[i] = level[i-1] + level[i] + level[i+1] >= 2 ? 1 : 0;
            count += voted[i];
        end

        clean = 1;
        for (int i = 0; i < COMPARATORS; i++) begin
            if (voted[i] != (i < count ? 1 : 0)) clean = 0;
        end
        return count;
    endfunction

    function automatic bit is_thermometer(logic [COMPARATORS-1:0] word);
        return (word & (word + 1'b1)) == '0;
    endfunction

    // registered code against the thermometer of two strobes before
    function automatic void check_code(logic [COMPARATORS-1:0] fed, logic [4:0] registered);
        bit clean;
        int ones = voted_ones(fed, clean);
        int difference = int'(registered) - ones;

        if (!is_thermometer(fed)) bubbles++;
        if (clean) begin
            check(difference == 0, $sformatf("code %0d for %b, %0d expected", registered, fed, ones));
        end else begin
            unclean++;
            check(difference >= -1 && difference <= 1,
                  $sformatf("code %0d for %b, within one of %0d expected", registered, fed, ones));
        end
    endfunction

    // thermometer that the gray register took at the last strobe, and whether it was out of reset
    logic [COMPARATORS-1:0] taken = '0;
    bit taken_valid = 0;

    // one period from the strobe, resets mid-phase
    task automatic period(int n, bit pull_reset, bit release_reset);
        logic [COMPARATORS-1:0] fed = thermometer;
        bit in_reset = !rst_n;
        logic [4:0] registered;

        // strobe, the output register takes what the gray register took one strobe before
        clk = 1'b1;
        #1;
        if (in_reset || !taken_valid) check(code == '0, "code not 0 at a strobe in or just after reset");
        else check_code(taken, code);
        registered = code;
        taken = fed;
        taken_valid = !in_reset;
        thermometer = comparators.strobe(front_end.sample(x, n * params.period_s));

        // asynchronous reset
        #(QUARTER_PERIOD_PS - 1);
        if (pull_reset) begin
            rst_n = 1'b0;
            #1;
            check(code == '0, "code not 0 after the reset fell");
            registered = '0;
            taken_valid = 0;
        end else begin
            #1;
        end

        #(QUARTER_PERIOD_PS - 1) clk = 1'b0;
        #QUARTER_PERIOD_PS;
        if (release_reset) rst_n = 1'b1;

        // nothing passes between strobes
        #(QUARTER_PERIOD_PS - 1);
        check(code == registered, "code moved between strobes");
        #1;
    endtask

    // built-in conditions, typical timing with offsets of a few mV
    function automatic void set_conditions();
        params = new;
        params.period_s = 2e-9;
        params.lsb_v = 0.025;
        params.th_gain = 0.98;
        params.th_pedestal_v = 0;
        params.th_delay_s = 20e-12;
        params.th_delay_slope_s_per_v = 5e-12;
        params.share = 0.015;
        params.gain = 8;
        params.tau_regen_s = 25e-12;
        params.t_aperture_s = 80e-12;
        params.v_logic_v = 0.6;
        params.eval_overhead_s = 150e-12;
        params.memory_v = 0.002;
        params.memory_tau_s = 60e-12;
        params.noise_sigma_v = TYPICAL_SIGMA_V;
        for (int k = 1; k <= COMPARATORS; k++) params.offset_v[k] = 0.001 * ((k * 7) % 9 - 4);
        for (int c = 0; c < TRIM_CODES; c++) params.duty[c] = 0.503 + 0.137 * c / (TRIM_CODES - 1);
        params.check("logic bench");
    endfunction

    initial begin
        // bench and its conditions
        quiet_summary();
        verbose = $test$plusargs("verbose") != 0;
        set_conditions();
        x = new;
        front_end = new(params);
        comparators = new(params, 4'd0, 1'b1, 64'd7);

        // power-up, then ramp and tone, typical noise then bubbles
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            params.noise_sigma_v = segment >= 3 ? BUBBLE_SIGMA_V : TYPICAL_SIGMA_V;
            case (segment)
                0: x.ramp(0.1, 0.1, params.period_s);
                1, 3: x.ramp(-0.45, 0.45, (SAMPLES[segment] - 1) * params.period_s);
                default: x.tone(0.39, TONE_BIN / (SAMPLES[segment] * params.period_s), 0);
            endcase
            if (segment == 0) comparators.settle(front_end.sample(x, 0));

            // a reset over two strobes in each segment
            for (int n = 0; n < SAMPLES[segment]; n++) begin
                period(n, n == RESET_AT[segment], n == RESET_AT[segment] + 2);
            end
        end

        // tally
        if (verbose) $display("thermometers with bubbles = %0d, still unclean after voting = %0d", bubbles, unclean);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    end

endmodule
