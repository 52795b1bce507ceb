// Cutoff trim register of Semlina: five flip-flops whose outputs drive the macro's trim
// pins trim0..trim4 (trim[0] is the LSB, code 16 is mid-range). The tester presents a code on
// data and holds trim_we high for one rising clock edge to load it, and the register holds
// it while trim_we is low. The reset is asynchronous and active low because the trim lines
// feed the analog DAC, which must see code 16 from power-up on, before any clock runs.
`timescale 1ns / 1ps

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [4:0] data,
    output logic [4:0] trim
);

    localparam logic [4:0] MID_CODE = 5'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= MID_CODE;
        else if (trim_we)
            trim <= data;
    end

endmodule
