`timescale 1ns/1ps
// lofter_test: the test logic of the Lofter receiver.
// Serial test port (tclk, tcs_n, tsi -> tso) that selects the analog test mux (mux_en, mux_sel) and runs a
// gated 12-bit counter of wake's rising edges. tclk runs up to 10 MHz, only while testing.
// mux_sel: 0 det_out, 1 rep_out, 2 baseband out, 3 force vgd.
// Frame out: {bias_ok, wake, cnt_en, 1'b0, count[11:0]}, where bias_ok and wake pass two-flop
// synchronisers in the tclk domain and cnt_en is the written register. Framing: lofter_test_port.
// rst_n (asynchronous assert) clears every flop: registers, count, shift registers, synchronisers, the
// frame token and the bit pointer that selects tso, so every output is 0 during and after reset. rst_n is
// released while tclk and tcs_n are still (the tester's order: reset, then clock), so no flop leaves reset
// next to one of its clock edges.
module lofter_test (
    input  logic       rst_n,
    input  logic       tclk,
    input  logic       tcs_n,
    input  logic       tsi,
    input  logic       wake,
    input  logic       bias_ok,
    output logic       tso,
    output logic       mux_en,
    output logic [1:0] mux_sel
);
    logic        wake_sync;
    logic        bias_ok_sync;
    logic        cnt_en;
    logic [11:0] count;

    lofter_sync2 u_sync_wake (
        .clk   (tclk),
        .rst_n (rst_n),
        .d     (wake),
        .q     (wake_sync)
    );

    lofter_sync2 u_sync_bias_ok (
        .clk   (tclk),
        .rst_n (rst_n),
        .d     (bias_ok),
        .q     (bias_ok_sync)
    );

    lofter_wake_counter u_counter (
        .clk       (tclk),
        .rst_n     (rst_n),
        .wake_sync (wake_sync),
        .cnt_en    (cnt_en),
        .count     (count)
    );

    lofter_test_port u_port (
        .rst_n     (rst_n),
        .tclk      (tclk),
        .tcs_n     (tcs_n),
        .tsi       (tsi),
        .frame_out ({bias_ok_sync, wake_sync, cnt_en, 1'b0, count}),
        .tso       (tso),
        .cnt_en    (cnt_en),
        .mux_en    (mux_en),
        .mux_sel   (mux_sel)
    );
endmodule
