`timescale 1ns/1ps
// lofter_wake_counter: 12-bit count of the rising edges of a synchronised level, gated by cnt_en. wake_sync is
// wake, clk_osc or wake_valid, as lofter_test's cnt_src selects.
// - an edge is a 0 -> 1 step of wake_sync between two rising clk edges (so the level must stay high and low
//   for one clk period each to be seen: 100 ns at 10 MHz, against 10 us bits and 568 ns clk_osc phases);
// - each edge adds one while cnt_en is high; the count saturates at 4095 and never wraps;
// - the count clears at the first rising clk edge that sees cnt_en high after it was low
//   (an edge in that same cycle is not counted: the clear wins);
// - with cnt_en low the count holds, so it can be read after counting stops.
// cnt_en comes from the test port's register (through lofter_test's window for clk_osc), written when tcs_n
// rises; the port's framing keeps that a quarter clk period (25 ns at 10 MHz) or more from the next edge.
module lofter_wake_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake_sync,
    input  logic        cnt_en,
    output logic [11:0] count
);
    localparam logic [11:0] FULL = 12'hfff;

    logic wake_q;
    logic cnt_en_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_q   <= 1'b0;
            cnt_en_q <= 1'b0;
            count    <= '0;
        end else begin
            wake_q   <= wake_sync;
            cnt_en_q <= cnt_en;
            if (cnt_en && !cnt_en_q)
                count <= '0;
            else if (cnt_en && wake_sync && !wake_q && count != FULL)
                count <= count + 12'd1;
        end
    end
endmodule
