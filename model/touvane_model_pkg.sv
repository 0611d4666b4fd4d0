// Real-number parts of the converter model, shared by the model and the logic bench

`timescale 1ps / 1ps

package touvane_model_pkg;

    localparam int COMPARATORS = 31;
    localparam int TRIM_CODES = 16;
    localparam int STDERR = 32'h8000_0002;
    localparam real PI = 3.14159265358979323846;

    typedef string words_t[$];

    // Under Verilator $fatal prints to stdout only, so the reason goes to stderr first.
    function automatic void fail(string message);
        $fdisplay(STDERR, "touvane_model: %s", message);
        $fatal(1, "%s", message);
    endfunction

    // The summary that a Verilator binary prints at its end goes to stdout, where
    // the logic bench prints only its own two lines.
    function automatic void quiet_summary();
        $c("Verilated::threadContextp()->quiet(true);");
    endfunction

    // Text and plusargs. Static class methods are compiled once, where package
    // functions would be inlined at every call and slow the build.
    class text;
        static function bit is_digit(byte character);
            return character >= "0" && character <= "9";
        endfunction

        static function words_t split(string line);
            words_t words;
            string word = "";
            for (int i = 0; i < line.len(); i++) begin
                byte character = line.getc(i);
                if (character == "#") break;
                if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
                    if (word.len() > 0) words.push_back(word);
                    word = "";
                end else begin
                    word = {word, string'(character)};
                end
            end
            if (word.len() > 0) words.push_back(word);
            return words;
        endfunction

        // A whole word in decimal or exponent form. $sscanf would read "0.98x" as 0.98.
        static function bit is_number(string word);
            int i = 0;
            int digits = 0;
            if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
            while (i < word.len() && is_digit(word.getc(i))) begin
                i++;
                digits++;
            end
            if (i < word.len() && word.getc(i) == ".") begin
                i++;
                while (i < word.len() && is_digit(word.getc(i))) begin
                    i++;
                    digits++;
                end
            end
            if (digits == 0) return 0;
            if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
                int exponent_digits = 0;
                i++;
                if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
                while (i < word.len() && is_digit(word.getc(i))) begin
                    i++;
                    exponent_digits++;
                end
                if (exponent_digits == 0) return 0;
            end
            return i == word.len();
        endfunction

        static function bit is_integer(string word);
            if (word.len() == 0 || word.len() > 9) return 0;
            for (int i = 0; i < word.len(); i++) begin
                if (!is_digit(word.getc(i))) return 0;
            end
            return 1;
        endfunction
    endclass

    // plusargs, each fatal when missing
    class plusarg;
        static function bit given(string name);
            return $test$plusargs({name, "="}) != 0;
        endfunction

        static function real number(string name);
            string word;
            if (!$value$plusargs({name, "=%s"}, word)) fail($sformatf("missing +%s", name));
            if (!text::is_number(word)) fail($sformatf("+%s=%s is not a number", name, word));
            return word.atoreal();
        endfunction

        static function int whole(string name);
            string word;
            if (!$value$plusargs({name, "=%s"}, word)) fail($sformatf("missing +%s", name));
            if (!text::is_integer(word)) fail($sformatf("+%s=%s is not a whole number", name, word));
            return word.atoi();
        endfunction

        static function string path(string name);
            string word;
            if (!$value$plusargs({name, "=%s"}, word) || word.len() == 0) fail($sformatf("missing +%s", name));
            return word;
        endfunction
    endclass

    // parameters of one condition
    // The unused-signal check misses reads through another class's handle.
    /* verilator lint_off UNUSEDSIGNAL */
    class parameters;
        real period_s;
        real lsb_v;
        real th_gain;
        real th_pedestal_v;
        real th_delay_s;
        real th_delay_slope_s_per_v;
        real share;
        real gain;
        real tau_regen_s;
        real t_aperture_s;
        real v_logic_v;
        real eval_overhead_s;
        real memory_v;
        real memory_tau_s;
        real noise_sigma_v;
        real offset_v[1:COMPARATORS];
        real duty[0:TRIM_CODES-1];

        // scalars, offsets, duties in order
        localparam int SCALARS = 15;

        static function words_t names();
            words_t all = '{"period_s", "lsb_v", "th_gain", "th_pedestal_v", "th_delay_s",
                            "th_delay_slope_s_per_v", "share", "gain", "tau_regen_s", "t_aperture_s",
                            "v_logic_v", "eval_overhead_s", "memory_v", "memory_tau_s", "noise_sigma_v"};
            for (int k = 1; k <= COMPARATORS; k++) all.push_back($sformatf("offset_v.%0d", k));
            for (int c = 0; c < TRIM_CODES; c++) all.push_back($sformatf("duty.%0d", c));
            return all;
        endfunction

        function void read(string path);
            words_t expected = names();
            bit known[string];
            real values[string];
            string line;
            int file;
            int number = 0;

            foreach (expected[i]) known[expected[i]] = 1;

            // one `name value` a line, every name once
            file = $fopen(path, "r");
            if (file == 0) fail($sformatf("%s: cannot open", path));

            while ($fgets(line, file) != 0) begin
                words_t words = text::split(line);
                number++;
                if (words.size() == 0) continue;
                if (words.size() != 2) fail($sformatf("%s:%0d: not a `name value` line", path, number));
                if (!known.exists(words[0])) fail($sformatf("%s:%0d: unknown parameter %s", path, number, words[0]));
                if (values.exists(words[0])) fail($sformatf("%s:%0d: %s given twice", path, number, words[0]));
                if (!text::is_number(words[1])) fail($sformatf("%s:%0d: %s value %s is not a number", path, number, words[0], words[1]));
                values[words[0]] = words[1].atoreal();
            end
            $fclose(file);

            // none missing
            foreach (expected[i]) begin
                if (!values.exists(expected[i])) fail($sformatf("%s: missing parameter %s", path, expected[i]));
            end

            // fields
            period_s = values["period_s"];
            lsb_v = values["lsb_v"];
            th_gain = values["th_gain"];
            th_pedestal_v = values["th_pedestal_v"];
            th_delay_s = values["th_delay_s"];
            th_delay_slope_s_per_v = values["th_delay_slope_s_per_v"];
            share = values["share"];
            gain = values["gain"];
            tau_regen_s = values["tau_regen_s"];
            t_aperture_s = values["t_aperture_s"];
            v_logic_v = values["v_logic_v"];
            eval_overhead_s = values["eval_overhead_s"];
            memory_v = values["memory_v"];
            memory_tau_s = values["memory_tau_s"];
            noise_sigma_v = values["noise_sigma_v"];
            for (int k = 1; k <= COMPARATORS; k++) offset_v[k] = values[expected[SCALARS + k - 1]];
            for (int c = 0; c < TRIM_CODES; c++) duty[c] = values[expected[SCALARS + COMPARATORS + c]];
            check(path);
        endfunction

        // ranges the equations need
        function void check(string source);
            if (!(period_s > 0)) fail($sformatf("%s: period_s must be positive", source));
            if (!(lsb_v > 0)) fail($sformatf("%s: lsb_v must be positive", source));
            // An over-neutralised preamp gives a held sample a small negative share.
            if (!(share > -1 && share < 1)) fail($sformatf("%s: share must lie in (-1, 1)", source));
            if (!(gain > 0)) fail($sformatf("%s: gain must be positive", source));
            if (!(tau_regen_s >= 0)) fail($sformatf("%s: tau_regen_s must not be negative", source));
            if (!(v_logic_v > 0)) fail($sformatf("%s: v_logic_v must be positive", source));
            if (!(memory_tau_s > 0)) fail($sformatf("%s: memory_tau_s must be positive", source));
            if (!(noise_sigma_v >= 0)) fail($sformatf("%s: noise_sigma_v must not be negative", source));
            for (int c = 0; c < TRIM_CODES; c++) begin
                if (!(duty[c] > 0 && duty[c] < 1)) fail($sformatf("%s: duty.%0d must lie in (0, 1)", source, c));
            end
        endfunction
    endclass
    /* verilator lint_on UNUSEDSIGNAL */

    // splitmix64 and Box-Muller gaussian
    class gaussian;
        bit [63:0] state;

        function new(bit [63:0] seed);
            state = seed;
        endfunction

        // splitmix64 step
        function bit [63:0] next();
            bit [63:0] z;
            state += 64'h9E37_79B9_7F4A_7C15;
            z = state;
            z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
            z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
            return z ^ (z >> 31);
        endfunction

        // in (0, 1] for the logarithm
        function real uniform();
            bit [63:0] word = next();
            return (real'(word >> 11) + 1.0) / 9007199254740992.0;
        endfunction

        // One value a pair of draws. Call arguments are evaluated right to left here,
        // so the two draws are taken in statements of their own.
        function real draw();
            real radius_draw = uniform();
            real angle_draw = uniform();
            return $sqrt(-2.0 * $ln(radius_draw)) * $cos(2.0 * PI * angle_draw);
        endfunction
    endclass

    // converter input, tone or ramp
    class input_signal;
        bit is_tone;
        real amplitude_v;
        real frequency_hz;
        real phase;
        real from_v;
        real to_v;
        real ramp_s;

        function void tone(real amplitude, real frequency, real start_phase);
            is_tone = 1;
            amplitude_v = amplitude;
            frequency_hz = frequency;
            phase = start_phase;
        endfunction

        function void ramp(real from, real to, real duration);
            is_tone = 0;
            from_v = from;
            to_v = to;
            ramp_s = duration;
        endfunction

        // ramp held at its ends outside the record
        function real at(real t);
            if (is_tone) return amplitude_v * $sin(2.0 * PI * frequency_hz * t + phase);
            if (t <= 0) return from_v;
            if (t >= ramp_s) return to_v;
            return from_v + (to_v - from_v) * t / ramp_s;
        endfunction
    endclass

    // track-and-hold and preamplifier settling
    class track_hold;
        parameters params;
        real held;

        function new(parameters conditions);
            params = conditions;
            held = 0;
        endfunction

        function real sample(input_signal x, real t_n);
            real t_s = t_n - (params.th_delay_s + params.th_delay_slope_s_per_v * x.at(t_n));
            held = (1 - params.share) * (params.th_gain * x.at(t_s) + params.th_pedestal_v) + params.share * held;
            return held;
        endfunction
    endclass

    // comparators and SR latches at one trim code
    class comparator_array;
        parameters params;
        gaussian source;
        bit noisy;
        bit [3:0] trim_code;
        bit decision[1:COMPARATORS];

        function new(parameters conditions, bit [3:0] code, bit noise_on, bit [63:0] seed);
            params = conditions;
            trim_code = code;
            noisy = noise_on;
            source = new(seed);
            for (int k = 1; k <= COMPARATORS; k++) decision[k] = 0;
        endfunction

        // threshold of comparator k
        function real theta(int k);
            return (k - 16) * params.lsb_v;
        endfunction

        // latches settled on a held value
        function void settle(real h);
            for (int k = 1; k <= COMPARATORS; k++) decision[k] = h > theta(k) + params.offset_v[k];
        endfunction

        // regeneration against evaluation time
        function bit resolves(real u, real t_eval);
            real t_dec;
            if (u == 0) return 0;
            t_dec = params.t_aperture_s + params.tau_regen_s * $ln(params.v_logic_v / (params.gain * (u < 0 ? -u : u)));
            if (t_dec < params.t_aperture_s) t_dec = params.t_aperture_s;
            return t_dec <= t_eval;
        endfunction

        // one strobe, bit k - 1 from comparator k
        function logic [COMPARATORS-1:0] strobe(real h);
            real t_reset = (1 - params.duty[trim_code]) * params.period_s;
            real t_eval = params.duty[trim_code] * params.period_s - params.eval_overhead_s;
            logic [COMPARATORS-1:0] thermometer;

            for (int k = 1; k <= COMPARATORS; k++) begin
                real memory = params.memory_v * $exp(-t_reset / params.memory_tau_s) * (decision[k] ? 1.0 : -1.0);
                real noise = noisy ? params.noise_sigma_v * source.draw() : 0.0;
                real u = h - theta(k) - params.offset_v[k] + memory + noise;

                // unresolved, SR latch holds
                if (resolves(u, t_eval)) decision[k] = u > 0;
                thermometer[k-1] = decision[k];
            end
            return thermometer;
        endfunction
    endclass

endpackage
