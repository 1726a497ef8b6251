// REELF trim register
//
// Holds the cutoff code and the range that drive the filter's code and rng pins. Reset is
// asynchronous and gives the default code 16 on the 1 MHz range; a rising clock edge with load
// high takes code_in and rng_in, and the register holds otherwise.

module reelf_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       rng_in,
    output logic [4:0] code,
    output logic       rng
);

    localparam logic [4:0] DEFAULT_CODE = 5'd16;
    localparam logic       DEFAULT_RNG  = 1'b0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= DEFAULT_CODE;
            rng  <= DEFAULT_RNG;
        end else if (load) begin
            code <= code_in;
            rng  <= rng_in;
        end
    end

endmodule
