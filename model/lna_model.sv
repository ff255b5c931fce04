// Real-number model of the noise-cancelling receive LNA for chip simulations, not for synthesis.
module lna_model #(
    parameter string PARAMETERS = "lna_model.txt",  // overridden by +lna_model_parameters=FILE
    parameter real   STEP_S     = 10.0e-12          // time between rising edges of clk
) (
    input  logic clk,
    input  logic noise_en,
    input  real  vs,   // open-circuit voltage of the 50 ohm source, V
    output real  id    // differential output current, (i(outp) - i(outn))/2, A
);

    // FITTED PARAMETERS
    real g1;      // S, transconductance below the pole
    real pole;    // Hz
    real g2;      // A/V^2
    real g3;      // A/V^3
    real en;      // V/sqrt(Hz), input-referred, the source itself silent

    // i_d = g1 H(f) v + g2 v^2 + g3 v^3, v = vs + vn, H = 1/(1 + j f/pole)
    real  v_last, h_last;
    real  a, b;
    real  sigma;
    logic [63:0] state;

    // PARAMETER FILE
    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r")) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    // A decimal number with an optional exponent, and nothing else
    function automatic bit is_number(string text);
        int n = 0;
        int digits = 0;
        if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
        while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
        if (n < text.len() && text[n] == ".") begin
            n++;
            while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
        end
        if (digits == 0) return 0;
        if (n < text.len() && (text[n] == "e" || text[n] == "E")) begin
            n++;
            digits = 0;
            if (n < text.len() && (text[n] == "+" || text[n] == "-")) n++;
            while (n < text.len() && text[n] >= "0" && text[n] <= "9") begin n++; digits++; end
            if (digits == 0) return 0;
        end
        return n == text.len();
    endfunction

    // Every line is a comment (#) or "name = value"; anything else stops the simulation, because a
    // model that runs on a half-read file gives plausible wrong figures.
    initial begin
        string file, line, name, text;
        real   value;
        int    fd, equals, seed;
        bit    seen_g1, seen_pole, seen_g2, seen_g3, seen_en;

        file = PARAMETERS;
        void'($value$plusargs("lna_model_parameters=%s", file));
        seed = 1;
        void'($value$plusargs("lna_model_seed=%d", seed));

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "lna_model: cannot open %s", file);
        while ($fgets(line, fd) > 0) begin
            line = trim(line);
            if (line.len() == 0 || line[0] == "#") continue;
            equals = -1;
            for (int n = line.len() - 1; n >= 0; n--) if (line[n] == "=") equals = n;
            if (equals <= 0) $fatal(1, "lna_model: %s: not a 'name = value' line: %s", file, line);
            name = trim(line.substr(0, equals - 1));
            text = trim(line.substr(equals + 1, line.len() - 1));
            if (!is_number(text)) $fatal(1, "lna_model: %s: %s is not a number: %s", file, name, text);
            value = text.atoreal();
            if (value > 1.0e30 || value < -1.0e30) $fatal(1, "lna_model: %s: %s is out of range", file, name);
            case (name)
                "g1_s":             begin g1 = value;   if (seen_g1)   $fatal(1, "lna_model: g1_s twice");             seen_g1 = 1;   end
                "pole_hz":          begin pole = value; if (seen_pole) $fatal(1, "lna_model: pole_hz twice");          seen_pole = 1; end
                "g2_a_per_v2":      begin g2 = value;   if (seen_g2)   $fatal(1, "lna_model: g2_a_per_v2 twice");      seen_g2 = 1;   end
                "g3_a_per_v3":      begin g3 = value;   if (seen_g3)   $fatal(1, "lna_model: g3_a_per_v3 twice");      seen_g3 = 1;   end
                "noise_v_per_rthz": begin en = value;   if (seen_en)   $fatal(1, "lna_model: noise_v_per_rthz twice"); seen_en = 1;   end
                default: $fatal(1, "lna_model: %s: unknown parameter %s", file, name);
            endcase
        end
        $fclose(fd);
        if (!(seen_g1 && seen_pole && seen_g2 && seen_g3 && seen_en))
            $fatal(1, "lna_model: %s lacks a parameter", file);
        if (g1 <= 0.0 || pole <= 0.0 || en < 0.0)
            $fatal(1, "lna_model: %s: g1_s and pole_hz must be positive, noise_v_per_rthz not negative", file);

        // Bilinear one-pole section, unity gain at DC
        a = (1.0 - 3.141592653589793 * pole * STEP_S) / (1.0 + 3.141592653589793 * pole * STEP_S);
        b = 3.141592653589793 * pole * STEP_S / (1.0 + 3.141592653589793 * pole * STEP_S);

        // White noise of one-sided density en^2 up to half the sample rate
        sigma = en * $sqrt(0.5 / STEP_S);
        state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
        if (state == 0) state = 64'h1;
        v_last = 0.0;
        h_last = 0.0;
        id = 0.0;
    end

    // NOISE
    // xorshift64* for uniform numbers, Box-Muller for the normal one
    function automatic real uniform(inout logic [63:0] s);
        s = s ^ (s >> 12);
        s = s ^ (s << 25);
        s = s ^ (s >> 27);
        return (real'((s * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal(inout logic [63:0] s);
        real u1, u2;
        u1 = uniform(s);
        u2 = uniform(s);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // SAMPLE
    always @(posedge clk) begin : sample
        real v, h;
        logic [63:0] s;

        s = state;
        v = vs;
        if (noise_en) v = v + sigma * normal(s);
        h = a * h_last + b * (v + v_last);

        id     <= g1 * h + g2 * v * v + g3 * v * v * v;
        state  <= s;
        v_last <= v;
        h_last <= h;
    end

endmodule
