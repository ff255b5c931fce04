// Testbench that drives the LNA model with tones and writes its output current.
module lna_model_tb;

    // One 3 MHz window is 32768 samples, so every tone on the 3 MHz grid lands on a DFT bin.
    localparam real STEP_S = 1.0 / (3.0e6 * 32768.0);
    localparam real SOURCE_OHM = 50.0;

    logic clk = 0;
    logic noise_en = 0;
    real  vs = 0.0;
    real  id;

    lna_model #(.STEP_S(STEP_S)) dut (.clk, .noise_en, .vs, .id);

    // A tone is given by its frequency in Hz and its available power in dBm
    function automatic real amplitude(real dbm);
        return $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * (10.0 ** (dbm / 10.0)));
    endfunction

    initial begin
        string out;
        real   tone1_hz, tone1_dbm, tone2_hz, tone2_dbm, a1, a2, t;
        int    samples, skip, noise, fd;

        // PLUSARGS
        if (!$value$plusargs("out=%s", out)) $fatal(1, "lna_model_tb: +out=FILE missing");
        if (!$value$plusargs("samples=%d", samples) || samples <= 0) $fatal(1, "lna_model_tb: +samples=N missing");
        skip = 1024;
        void'($value$plusargs("skip=%d", skip));
        noise = 0;
        void'($value$plusargs("noise=%d", noise));
        a1 = 0.0;
        a2 = 0.0;
        tone1_hz = 0.0;
        tone2_hz = 0.0;
        if ($value$plusargs("tone1_hz=%f", tone1_hz)) begin
            if (!$value$plusargs("tone1_dbm=%f", tone1_dbm)) $fatal(1, "lna_model_tb: +tone1_dbm missing");
            a1 = amplitude(tone1_dbm);
        end
        if ($value$plusargs("tone2_hz=%f", tone2_hz)) begin
            if (!$value$plusargs("tone2_dbm=%f", tone2_dbm)) $fatal(1, "lna_model_tb: +tone2_dbm missing");
            a2 = amplitude(tone2_dbm);
        end
        noise_en = (noise != 0);

        // RUN
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "lna_model_tb: cannot write %s", out);
        $fwrite(fd, "time vs id\n");
        for (int n = 0; n < skip + samples; n++) begin
            t = n * STEP_S;
            vs = a1 * $sin(2.0 * 3.141592653589793 * tone1_hz * t) + a2 * $sin(2.0 * 3.141592653589793 * tone2_hz * t);
            #1 clk = 1;
            #1 clk = 0;
            if (n >= skip) $fwrite(fd, "%.9e %.12e %.12e\n", t, vs, id);
        end
        $fclose(fd);
        $finish;
    end

endmodule
