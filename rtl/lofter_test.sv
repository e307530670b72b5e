`timescale 1ns/1ps
// lofter_test: the test logic of the Lofter receiver.
// Serial test port (tclk, tcs_n, tsi -> tso) that selects the analog test mux (mux_en, mux_sel), sets the
// oscillator's trim and the correlator's mode, and runs a gated 12-bit counter. tclk runs up to 10 MHz, only
// while testing. mux_sel: 0 det_out, 1 rep_out, 2 baseband out, 3 force vgd.
// The preamble correlator (lofter_corr) sits beside the port: with pre_en written 1 it starts lofter_osc
// (osc_en) on wake's rising edge and raises wake_valid on the IP's signature, until the host's wake_clr.
// With pre_en 0 (after rst_n) the oscillator stays off (unless osc_on forces it for the trim measurement)
// and the correlator in reset.
// Counter sources (cnt_src, written with cnt_en low or in the same frame as cnt_en's rise):
//   00, 11  wake's rising edges, while cnt_en is high
//   01      clk_osc's rising edges during exactly 2048 tclk periods from the first rising tclk that sees
//           cnt_en high (the tester's trim measurement: f = count x f_tclk / 2048, 163.84 at 800 kHz and a
//           10 MHz tclk); the count then holds until cnt_en is written low and high again
//   10      wake_valid's rising edges, while cnt_en is high
// Each source passes its own two-flop synchroniser in the tclk domain. clk_osc (880 kHz at most) holds each
// level for 568 ns or more, over five tclk periods at 10 MHz, so every edge is seen; a tclk of 1.76 MHz or
// more is needed for that source.
// Frame out: {bias_ok, wake, cnt_en, wake_valid, count[11:0]}, where bias_ok, wake and wake_valid pass
// two-flop synchronisers in the tclk domain and cnt_en is the written register. Framing: lofter_test_port.
// rst_n (asynchronous assert) clears every flop: registers, count, shift registers, synchronisers, the
// frame token and the bit pointer that selects tso, the correlator and wake_valid, so every output is 0
// during and after reset. rst_n is released while tclk and tcs_n are still (the tester's order: reset, then
// clock), so no flop of the port leaves reset next to one of its clock edges; the correlator's flops leave
// it with the oscillator stopped (osc_en is 0 until a register write), and its reset synchroniser
// releases them on clk_osc.
module lofter_test (
    input  logic       rst_n,
    input  logic       tclk,
    input  logic       tcs_n,
    input  logic       tsi,
    input  logic       wake,
    input  logic       bias_ok,
    input  logic       clk_osc,
    input  logic       wake_clr,
    output logic       tso,
    output logic       mux_en,
    output logic [1:0] mux_sel,
    output logic       osc_en,
    output logic [3:0] trim,
    output logic       wake_valid
);
    localparam logic [1:0]  SRC_OSC   = 2'b01;
    localparam logic [1:0]  SRC_VALID = 2'b10;
    localparam logic [11:0] WINDOW    = 12'd2048;   // tclk periods of the clk_osc count

    logic        wake_sync;
    logic        bias_ok_sync;
    logic        clk_osc_sync;
    logic        valid_sync;
    logic        cnt_en;
    logic        pre_en;
    logic        osc_on;
    logic [1:0]  cnt_src;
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

    lofter_sync2 u_sync_clk_osc (
        .clk   (tclk),
        .rst_n (rst_n),
        .d     (clk_osc),
        .q     (clk_osc_sync)
    );

    lofter_sync2 u_sync_valid (
        .clk   (tclk),
        .rst_n (rst_n),
        .d     (wake_valid),
        .q     (valid_sync)
    );

    // The counted level, and the clk_osc count's window. The window opens at the first rising tclk that sees
    // cnt_en high (the counter clears there) and stays open for the 2048 rising edges after it, on which the
    // counter counts; cnt_gate then falls and the count holds. For the other sources cnt_gate is cnt_en.
    logic        src_level;
    logic        en_q;
    logic        win_start;
    logic [11:0] win_left;
    logic        cnt_gate;

    always_comb begin
        case (cnt_src)
            SRC_OSC:   src_level = clk_osc_sync;
            SRC_VALID: src_level = valid_sync;
            default:   src_level = wake_sync;
        endcase
    end

    assign win_start = cnt_en && !en_q;

    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            en_q     <= 1'b0;
            win_left <= '0;
        end else begin
            en_q <= cnt_en;
            if (win_start)
                win_left <= WINDOW;
            else if (win_left != '0)
                win_left <= win_left - 12'd1;
        end
    end

    assign cnt_gate = (cnt_src == SRC_OSC) ? cnt_en && (win_start || win_left != '0) : cnt_en;

    lofter_wake_counter u_counter (
        .clk       (tclk),
        .rst_n     (rst_n),
        .wake_sync (src_level),
        .cnt_en    (cnt_gate),
        .count     (count)
    );

    lofter_test_port u_port (
        .rst_n     (rst_n),
        .tclk      (tclk),
        .tcs_n     (tcs_n),
        .tsi       (tsi),
        .frame_out ({bias_ok_sync, wake_sync, cnt_en, valid_sync, count}),
        .tso       (tso),
        .cnt_en    (cnt_en),
        .mux_en    (mux_en),
        .mux_sel   (mux_sel),
        .trim      (trim),
        .pre_en    (pre_en),
        .osc_on    (osc_on),
        .cnt_src   (cnt_src)
    );

    lofter_corr u_corr (
        .rst_n      (rst_n),
        .clk_osc    (clk_osc),
        .wake       (wake),
        .pre_en     (pre_en),
        .osc_on     (osc_on),
        .bias_ok    (bias_ok),
        .wake_clr   (wake_clr),
        .osc_en     (osc_en),
        .wake_valid (wake_valid)
    );
endmodule
