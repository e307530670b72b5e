`timescale 1ns/1ps
// lofter_sync2: two-flop synchroniser of one asynchronous level into the clk domain.
// The first flop may go metastable; the second gives it a full clock period to resolve
// (100 ns at the 10 MHz tclk, against well under a nanosecond of resolution time in the kit's flops).
// rst_n clears both flops asynchronously, so q is 0 from reset until two rising clk edges after d rises.
module lofter_sync2 (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            q    <= 1'b0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end
endmodule
