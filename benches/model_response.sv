// Tone-by-tone gain of the REELF model at one code and range
//
// Plusargs: +freqs=FILE (one frequency in Hz a line), +code=N, +rng=N, +reelf_params=FILE.
// Prints "tone FREQ GAIN_DB" for each.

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

    `include "model_tone.svh"

    initial begin
        string freqs;
        int fd, code_value, rng_value, count;
        real freq, gain;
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
            tone(freq, gain);
            $display("tone %.9e %.9f", freq, gain);
            count++;
        end
        $fclose(fd);
        if (count == 0) $fatal(1, "model_response: %s holds no frequency", freqs);
        $display("tones %0d", count);
        $finish;
    end

endmodule
