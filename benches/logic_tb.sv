// REELF trim register around the real-number model
//
// Resets the register, loads every code on both ranges in turn and checks each reaches the
// register's outputs and the model, that load low holds, and that the model's gain at a tone
// just above the cutoff rises with every code step. Plusarg +reelf_params=FILE. Prints the
// failures of each part and their total.

`timescale 1ns / 1fs

module logic_tb;

    localparam real STEP_NS = 10.0;
    localparam real AMPLITUDE = 0.1;
    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_NS = 100.0;
    localparam real TRIM_STEP = 1.037;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic load = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic rng_in = 1'b0;
    logic [4:0] code;
    logic rng;
    real inp = 0.0, inn = 0.0, outp, outn;

    int reset_failures = 0;
    int load_failures = 0;
    int hold_failures = 0;
    int cutoff_failures = 0;
    int checks = 0;

    reelf_trim register (
        .clk(clk), .rst_n(rst_n), .load(load), .code_in(code_in), .rng_in(rng_in),
        .code(code), .rng(rng)
    );

    reelf_model #(.STEP_NS(STEP_NS)) dut (
        .inp(inp), .inn(inn), .code(code), .rng(rng), .outp(outp), .outn(outn)
    );

    `include "model_tone.svh"

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Inputs change on the falling edge, so the rising edge that takes them sees them settled
    task automatic load_code(input logic [4:0] value, input logic range);
        @(negedge clk);
        code_in = value;
        rng_in = range;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        code_in = ~value;
        rng_in = ~range;
    endtask

    // The register's outputs, and the model's own copy after its next step
    task automatic expect_code(input logic [4:0] value, input logic range, inout int failures, input string what);
        checks++;
        if (($isunknown(code) || $isunknown(rng)) || code !== value || rng !== range) begin
            failures++;
            $display("FAIL %s: register gives code %b rng %b, expected %b %b", what, code, rng, value, range);
        end
        #(2.0 * STEP_NS);
        checks++;
        if (dut.code_now !== value || dut.rng_now !== range || !dut.valid) begin
            failures++;
            $display("FAIL %s: model holds code %b rng %b, expected %b %b", what, dut.code_now, dut.rng_now, value, range);
        end
    endtask

    initial begin
        real target, probe, below, above;

        // reset from power-up, before any clock edge: every output known and at its default
        #1.0;
        rst_n = 1'b0;
        #1.0;
        checks++;
        if (($isunknown(code) || $isunknown(rng))) begin
            reset_failures++;
            $display("FAIL reset: outputs unknown (code %b rng %b)", code, rng);
        end
        expect_code(5'd16, 1'b0, reset_failures, "reset");
        #(3.0 * CLOCK_NS);
        rst_n = 1'b1;
        #(CLOCK_NS);
        expect_code(5'd16, 1'b0, reset_failures, "after reset release");

        // load low holds whatever the inputs do
        @(negedge clk);
        code_in = 5'd3;
        rng_in = 1'b1;
        repeat (4) @(negedge clk);
        expect_code(5'd16, 1'b0, hold_failures, "hold");

        // every code on both ranges reaches the model, and each step raises the cutoff
        for (int range = 0; range < 2; range++) begin
            target = (range == 0) ? 1.0e6 : 0.5e6;
            for (int value = 0; value < 32; value++) begin
                load_code(value, range);
                expect_code(value, range, load_failures, $sformatf("load code %0d range %0d", value, range));
                if (value == 31) continue;

                // gain at 1.15 times the nominal cutoff of this code, here and one code up
                probe = 1.15 * target * TRIM_STEP ** (value - 16);
                tone(probe, below);
                load_code(value + 1, range);
                expect_code(value + 1, range, load_failures, $sformatf("load code %0d range %0d", value + 1, range));
                tone(probe, above);
                checks++;
                if (!(above > below)) begin
                    cutoff_failures++;
                    $display("FAIL cutoff: range %0d, code %0d to %0d, gain at %.4g Hz %.3f to %.3f dB",
                             range, value, value + 1, probe, below, above);
                end
            end
        end

        $display("checks = %0d", checks);
        $display("reset_failures = %0d", reset_failures);
        $display("load_failures = %0d", load_failures);
        $display("hold_failures = %0d", hold_failures);
        $display("cutoff_failures = %0d", cutoff_failures);
        $display("failures = %0d", reset_failures + load_failures + hold_failures + cutoff_failures);
        $finish;
    end

endmodule
