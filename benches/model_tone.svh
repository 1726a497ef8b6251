// Gain of the REELF model at one tone, for a testbench that holds the model as dut with real
// inp, inn, outp and outn, and localparams STEP_NS, AMPLITUDE and PI.
// Each tone settles for 10 us and two periods, then a least-squares fit of a sine, a cosine and
// an offset over three periods gives its amplitude.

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

task automatic tone(input real freq, output real gain_db);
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
    gain_db = 20.0 * $log10(fit(s_cc, s_ss, s_cs, s_c, s_s, s_1, s_yc, s_ys, s_y) / AMPLITUDE);
endtask
