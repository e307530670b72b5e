`timescale 1ns/1ps
// lofter_reset_tb: reset test of the test logic (lofter_test) in Icarus. Every input stays at a legal level
// (tcs_n high, tsi 0, no frame; wake, bias_ok, clk_osc and wake_clr 0 or 1), rst_n is held low, then released,
// and each output (tso, mux_en, mux_sel[0], mux_sel[1], osc_en, trim[0] to trim[3], wake_valid) is looked at
// on its own for x or z: during reset with tclk stopped and with tclk running, after the release with tclk
// stopped, then with tclk running, all before any frame. While tclk runs, wake, bias_ok, clk_osc and wake_clr
// move too (clk_osc at half tclk's rate, as if the oscillator ran: the correlator's clock and its synchroniser).
// Outputs are compared bit by bit with === (not $isunknown on a concatenation, which Icarus 13 misreads).
// The run closes with 'unknown_outputs = N' (outputs seen unknown at least once, 0 to 10),
// 'reset_checks = M' (single-output looks) and '# lofter_reset_tb: end' (read by benches/logic_bench.py).
//
// rst_n starts high and falls at 20 ns: in simulation an asynchronous reset acts on rst_n's falling edge, so
// the outputs are looked at from that edge on. tclk, when it runs, has the tester's timing (10 MHz, rising
// 25 ns and falling 75 ns into each 100 ns period); rst_n rises at a period's start with tclk stopped, the
// tester's order (reset, then clock).
module lofter_reset_tb;
    localparam int PERIOD_NS = 100;
    localparam int RISE_NS   = 25;
    localparam int FALL_NS   = 75;
    localparam int N_OUT     = 10;

    logic       rst_n   = 1'b1;
    logic       tclk    = 1'b0;
    logic       tcs_n   = 1'b1;
    logic       tsi     = 1'b0;
    logic       wake    = 1'b0;
    logic       bias_ok = 1'b0;
    logic       clk_osc  = 1'b0;
    logic       wake_clr = 1'b0;
    logic       tso;
    logic       mux_en;
    logic [1:0] mux_sel;
    logic       osc_en;
    logic [3:0] trim;
    logic       wake_valid;

    lofter_test dut (
        .rst_n   (rst_n),
        .tclk    (tclk),
        .tcs_n   (tcs_n),
        .tsi     (tsi),
        .wake    (wake),
        .bias_ok    (bias_ok),
        .clk_osc    (clk_osc),
        .wake_clr   (wake_clr),
        .tso        (tso),
        .mux_en     (mux_en),
        .mux_sel    (mux_sel),
        .osc_en     (osc_en),
        .trim       (trim),
        .wake_valid (wake_valid)
    );

    int reset_checks = 0;
    bit seen_unknown [N_OUT];

    function automatic void look_one(input int k, input string name, input logic v, input string when);
        reset_checks++;
        if (v !== 1'b0 && v !== 1'b1) begin
            if (!seen_unknown[k])
                $display("# unknown output: %s is %b %s (t = %0t ps)", name, v, when, $time);
            seen_unknown[k] = 1'b1;
        end
    endfunction

    function automatic void look(input string when);
        look_one(0, "tso", tso, when);
        look_one(1, "mux_en", mux_en, when);
        look_one(2, "mux_sel[0]", mux_sel[0], when);
        look_one(3, "mux_sel[1]", mux_sel[1], when);
        look_one(4, "osc_en", osc_en, when);
        look_one(5, "trim[0]", trim[0], when);
        look_one(6, "trim[1]", trim[1], when);
        look_one(7, "trim[2]", trim[2], when);
        look_one(8, "trim[3]", trim[3], when);
        look_one(9, "wake_valid", wake_valid, when);
    endfunction

    // n tclk periods from a period's start, outputs looked at 1 ns after each edge and at the period's end.
    // wake, bias_ok, clk_osc and wake_clr move (legal levels) at period starts, 25 ns from tclk's edges.
    task automatic clocked(input int n, input string when);
        for (int i = 0; i < n; i++) begin
            wake     = i[1];
            bias_ok  = i[2];
            clk_osc  = i[0];
            wake_clr = i[3];
            #(RISE_NS) tclk = 1'b1;
            #1 look({when, ", after a rising tclk"});
            #(FALL_NS - RISE_NS - 1) tclk = 1'b0;
            #1 look({when, ", after a falling tclk"});
            #(PERIOD_NS - FALL_NS - 1) look({when, ", at a period's end"});
        end
    endtask

    // n periods with tclk stopped, outputs looked at every 50 ns.
    task automatic still(input int n, input string when);
        for (int i = 0; i < 2 * n; i++)
            #(PERIOD_NS / 2) look(when);
    endtask

    initial begin
        int unknown_outputs;
        #20 rst_n = 1'b0;
        #1 look("as rst_n falls, tclk stopped");
        #(PERIOD_NS - 21);
        still(5, "in reset, tclk stopped");
        clocked(20, "in reset, tclk running");
        still(5, "in reset, tclk stopped again");
        rst_n = 1'b1;
        #1 look("as rst_n rises, tclk stopped");
        #(PERIOD_NS - 1);
        still(5, "after reset, tclk stopped");
        clocked(40, "after reset, tclk running, tcs_n high");
        still(5, "after reset, tclk stopped again");
        unknown_outputs = 0;
        for (int k = 0; k < N_OUT; k++)
            if (seen_unknown[k])
                unknown_outputs++;
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_checks = %0d", reset_checks);
        $display("# lofter_reset_tb: end");
        $finish;
    end
endmodule
