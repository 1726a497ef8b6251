// Tone-by-tone gain of the REELF model at one code and range
//
// Plusargs: +freqs=FILE (one frequency in Hz a line), +code=N, +rng=N, +reelf_params=FILE.
// Each tone settles for 10 us and two periods, then a least-squares fit of a sine, a cosine and
// an offset over three periods gives its amplitude. Prints "tone FREQ GAIN_DB" for each.

`timescale 1ns / 1fs

module model_response;

    localparam real STEP_NS = 10.0;
    localparam real AMPLITUDE = 0.1;
    localparam real PI = 3.14159265358979323846;

    real inp, inn, outp, outn;
    logic [4:0] code;
    logic rng;

    reelf_model #(.STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .code(code), .rng(rng), .outp(outp), .outn(outn)
    );

    function automatic real det3(real a, real b, real c, real d, real e, real f, real g, real h, real i);
        return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g);
    endfunction

    // Least-squares amplitude of y = p cos + q sin + r, by Cramer's rule on the normal equations
    function automatic real fit(real s_cc, real s_ss, real s_cs, real s_c, real s_s, real s_1,
                                real s_yc, real s_ys, real s_y);
        real base, p, q;
        base = det3(s_cc, s_cs, s_c, s_cs, s_ss, s_s, s_c, s_s, s_1);
        p = det3(s_yc, s_cs, s_c, s_ys, s_ss, s_s, s_y, s_s, s_1) / base;
        q = det3(s_cc, s_yc, s_c, s_cs, s_ys, s_s, s_c, s_y, s_1) / base;
        return $sqrt(p * p + q * q);
    endfunction

    task automatic tone(real freq);
        real w, start, settle, stop, t, y, c, s;
        real s_cc, s_ss, s_cs, s_c, s_s, s_1, s_yc, s_ys, s_y;
        w = 2.0 * PI * freq;
        start = $realtime * 1e-9;
        settle = start + 10e-6 + 2.0 / freq;
        stop = settle + 3.0 / freq;
        s_cc = 0.0;
        s_ss = 0.0;
        s_cs = 0.0;
        s_c = 0.0;
        s_s = 0.0;
        s_1 = 0.0;
        s_yc = 0.0;
        s_ys = 0.0;
        s_y = 0.0;

        // inputs are set half a step ahead of the model's next sample; outputs are read half a
        // step after the model's last one, so no two processes race
        while (1) begin
            t = $realtime * 1e-9 + 0.5 * STEP_NS * 1e-9;
            inp = 0.5 * AMPLITUDE * $sin(w * t);
            inn = -inp;
            #(0.5 * STEP_NS);
            t = $realtime * 1e-9 - 0.5 * STEP_NS * 1e-9;
            if (t >= stop) break;
            if (t >= settle) begin
                y = outp - outn;
                c = $cos(w * t);
                s = $sin(w * t);
                s_cc += c * c;
                s_ss += s * s;
                s_cs += c * s;
                s_c += c;
                s_s += s;
                s_1 += 1.0;
                s_yc += y * c;
                s_ys += y * s;
                s_y += y;
            end
            #(0.5 * STEP_NS);
        end
        $display("tone %.9e %.9f", freq,
                 20.0 * $log10(fit(s_cc, s_ss, s_cs, s_c, s_s, s_1, s_yc, s_ys, s_y) / AMPLITUDE));
    endtask

    initial begin
        string freqs;
        int fd, code_value, rng_value, count;
        real freq;
        if (!$value$plusargs("freqs=%s", freqs)) $fatal(1, "model_response: no +freqs=FILE");
        if (!$value$plusargs("code=%d", code_value)) $fatal(1, "model_response: no +code=N");
        if (!$value$plusargs("rng=%d", rng_value)) $fatal(1, "model_response: no +rng=N");
        code = code_value;
        rng = rng_value;
        inp = 0.0;
        inn = 0.0;
        fd = $fopen(freqs, "r");
        if (fd == 0) $fatal(1, "model_response: cannot open %s", freqs);

        // start between the model's steps
        #(0.5 * STEP_NS);
        count = 0;
        while ($fscanf(fd, " %g", freq) == 1) begin
            tone(freq);
            count++;
        end
        $fclose(fd);
        if (count == 0) $fatal(1, "model_response: %s holds no frequency", freqs);
        $display("tones %0d", count);
        $finish;
    end

endmodule
