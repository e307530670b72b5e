`timescale 1ns/1ps
// lofter_test_tb: self-checking bench of the test logic (lofter_test) with the receiver's real-number model
// (lofter_rx_model, every parameter at its default: the typical corner's block figures, noise off) driving
// wake, as in a production test: the tester's burst is the available power p_w at the RF port, the model's
// wake feeds the logic, and the tester reads the count over the test port.
//
// The tester's framing, as benches/gen_tester.py drives it on the transistor benches: tclk at 10 MHz, rising
// 25 ns and falling 75 ns into each 100 ns period (low at each period's start); a frame starts at a period's
// start with tcs_n falling and bit 15 on tsi, tsi moves to the next bit at each falling tclk, tcs_n rises
// (and tsi returns to 0) at the period start after the last rising edge, and the next frame starts a period
// later at the earliest. The tester reads tso at each rising tclk, MSB first.
//
// Every check is counted (checks). A failed one prints one line '# FAIL <what>: expected .., got ..' and adds
// to failures; an unknown (x or z) compared bit, a wait that passes its limit in tclk periods, or a frame in
// which the bench's own tclk did not make the edges it drove, is a failed check. The frame out {bias_ok,
// wake_sync, cnt_en, wake_valid_sync, count[11:0]} is checked one bit at a time. The run closes with
// 'failures = N', 'checks = M' and '# lofter_test_tb: end' (read by benches/logic_bench.py).
// Each state check reads mux_en, mux_sel, trim, osc_en and wake_valid, then two frames back to back (the first
// a tclk period after the frame before, the second 17 periods later, so a clear or a hold must be prompt and
// must last), and tso between frames.
//
// Checks, in order:
//   reset       outputs and frame out all 0 after rst_n, bias_ok low; then bias_ok high reads 1 in bit 15
//   mux         mux_en and mux_sel for each channel (0 det_out, 1 rep_out, 2 bb out, 3 force vgd), mux_en off
//   write/read  cnt_en written and read back, 1 and 0
//   no write    a short frame (15 rising edges), two long ones (17: a write in the first 16 bits, and in the
//               last 16), a read frame and both unused commands leave every register as it was; a write
//               with bits 13 to 4 set writes as one with them clear
//   bursts      counts of 1011 at -43 dBm (2), 1011 at -40 dBm (2), 1111 at -43 dBm (1), 10101 at -43 dBm (3),
//               with the model's own count of wake edges beside each
//   clear       the count clears when cnt_en rises, not on a write that keeps cnt_en high
//   cnt_en low  a burst with cnt_en low adds nothing and the count holds
//   bias_ok low the model holds wake low: a burst adds nothing
//   live reads  back-to-back read frames at 10 MHz through a counted 10101 burst at -40 dBm: wake_sync and the
//               count move, each frame's count within what the model's wake edges allow
//   saturation  4000, 4095 and 4100 wake edges read 4000, 4095 and 4095; cnt_en's rise clears it from full
//   trim        trim[3:0] follows the written codes 5, 10, 15, 0
//   osc_on      forces osc_en (and the bench's clk_osc) on while bias_ok is high
//   osc count   cnt_src 01: clk_osc's edges in the 2048-period window; 512 at each of four phases of a clock of
//               four tclk periods (a window one period off reads 511 or 513 at one of them), 163 to 164 at
//               800 kHz, 147 to 148 at 720 kHz, 180 to 181 at 880 kHz, each holding after the window
//   wake_valid  pre_en and cnt_src 10: the signature (lead-in 1010 and W) through the model at -40 dBm starts
//               the oscillator and raises wake_valid (output and frame bit 12), counted 1, then 2; wake_clr
//               clears it; a 1011 burst starts the oscillator and does not match; with pre_en written low the
//               signature starts nothing
//   reset again rst_n in use clears the registers (osc_on, pre_en and trim too) and the count
// Outside the wake_valid checks the correlator's mode is off (pre_en 0), and each state check also reads
// trim, osc_en (high only where osc_on forces it) and wake_valid. The bench's clk_osc follows lofter_osc's
// interface: its first edge rising osc_start_ns after osc_en rises, and it stops only in its low phase.
module lofter_test_tb;
    localparam int PERIOD_NS      = 100;     // tclk at 10 MHz, the port's highest rate
    localparam int RISE_NS        = 25;      // tclk rises a quarter period in ...
    localparam int FALL_NS        = 75;      // ... and falls three quarters in
    localparam int FRAME_BITS     = 16;
    localparam int BIT_NS         = 10000;   // 100 kb/s
    // A wake edge at t reaches the count by the third rising tclk after it (two synchroniser flops, then the
    // counter's edge detector): before t + 300 ns. wake_sync at a frame's start is wake as it was 175 ns before.
    localparam int SYNC_NS        = 300;
    localparam int FULL           = 4095;
    localparam int SETTLE_PERIODS = 20;      // wake low for 2 us: the burst is over and counted
    localparam int SETTLE_LIMIT   = 1000;    // tclk periods (100 us) allowed for the model's wake to return low
    localparam int LIVE_FRAMES    = 32;      // 32 frames of 1.7 us span the 50 us burst and its end
    // The whole run, in tclk periods: it takes about 21800 (2.2 ms, most of it the saturation's 4101 edges).
    localparam int MAX_PERIODS    = 80000;
    localparam int STOP_LIMIT     = 2000;    // tclk periods (200 us) allowed for the oscillator to stop
    localparam int WINDOW         = 2048;    // tclk periods of the clk_osc count

    logic       rst_n   = 1'b1;
    logic       tclk    = 1'b0;
    logic       tcs_n   = 1'b1;
    logic       tsi     = 1'b0;
    logic       bias_ok = 1'b0;
    real        p_w     = 0.0;
    logic       model_wake;
    // Bench-only switch for the saturation check (see there): wake from the bench in place of the model's.
    logic       wake_from_bench = 1'b0;
    logic       wake_bench      = 1'b0;
    wire        wake = wake_from_bench ? wake_bench : model_wake;
    logic       tso;
    logic       mux_en;
    logic [1:0] mux_sel;
    logic       clk_osc  = 1'b0;
    logic       wake_clr = 1'b0;
    logic       osc_en;
    logic [3:0] trim;
    logic       wake_valid;

    lofter_rx_model u_model (
        .p_w  (p_w),
        .en   (bias_ok),
        .wake (model_wake)
    );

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

    int checks   = 0;
    int failures = 0;

    // Registers as the frames written so far set them, and the count the checks expect.
    logic       exp_cnt_en = 1'b0;
    logic       exp_mux_en = 1'b0;
    logic [1:0] exp_sel    = 2'b00;
    logic [3:0] exp_trim   = 4'b0000;
    logic       exp_pre_en = 1'b0;
    logic       exp_osc_on = 1'b0;
    logic [1:0] exp_src    = 2'b00;
    logic       exp_valid  = 1'b0;    // wake_valid, and its synchronised copy in frame out bit 12
    int         exp_count  = 0;

    //---------------------------------------------------------------------------------------------------------
    // Checks and the run's end
    //---------------------------------------------------------------------------------------------------------
    function automatic void fail(input string what);
        failures++;
        $display("# FAIL %s", what);
    endfunction

    function automatic bit known(input logic b);
        return b === 1'b0 || b === 1'b1;
    endfunction

    function automatic void check_bit(input string what, input logic expected, input logic got);
        checks++;
        if (!known(got))
            fail($sformatf("%s: expected %b, got %b (unknown)", what, expected, got));
        else if (got !== expected)
            fail($sformatf("%s: expected %b, got %b", what, expected, got));
    endfunction

    function automatic void check_int(input string what, input int expected, input int got);
        checks++;
        if (got != expected)
            fail($sformatf("%s: expected %0d, got %0d", what, expected, got));
    endfunction

    function automatic void check_true(input string what, input bit ok, input string got);
        checks++;
        if (!ok)
            fail($sformatf("%s: got %s", what, got));
    endfunction

    function automatic void check_known(input string what, input logic got);
        checks++;
        if (!known(got))
            fail($sformatf("%s: expected 0 or 1, got %b (unknown)", what, got));
    endfunction

    task automatic finish_bench();
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("# lofter_test_tb: end");
        $finish;
    endtask

    //---------------------------------------------------------------------------------------------------------
    // tclk, the run's time-out, and the model's wake edges
    //---------------------------------------------------------------------------------------------------------
    int   periods = 0;
    logic clk_run = 1'b0;    // tclk runs from the period after this goes high; stopped it stays low
    event period_start;

    initial forever begin
        ->period_start;
        periods++;
        if (periods > MAX_PERIODS) begin
            checks++;
            fail($sformatf("time-out: the run passed %0d tclk periods", MAX_PERIODS));
            finish_bench();
        end
        #(RISE_NS) if (clk_run) tclk = 1'b1;
        #(FALL_NS - RISE_NS) tclk = 1'b0;
        #(PERIOD_NS - FALL_NS);
    end

    //---------------------------------------------------------------------------------------------------------
    // lofter_osc as its interface states it: clk_osc's first edge (rising) osc_start_ns after osc_en rises,
    // half periods of osc_half_ns, and a stop only in the low phase (a high phase in progress is completed)
    //---------------------------------------------------------------------------------------------------------
    real osc_half_ns  = 625.0;    // 800 kHz
    real osc_start_ns = 1000.0;
    int  osc_edges    = 0;        // clk_osc's rising edges so far

    initial forever begin
        wait (osc_en === 1'b1);
        #(osc_start_ns);
        while (osc_en === 1'b1) begin
            clk_osc = 1'b1;
            osc_edges++;
            #(osc_half_ns);
            clk_osc = 1'b0;
            #(osc_half_ns);
        end
    end

    int   model_edges   = 0;      // rising edges of the model's wake
    real  edge_at[$];             // their times, ns
    real  wake_moved_at = 0.0;    // the model's wake last changed, ns
    logic wake_was      = 1'b0;

    always @(model_wake) begin
        if (wake_was === 1'b0 && model_wake === 1'b1) begin
            model_edges++;
            edge_at.push_back($realtime);
        end
        wake_was      = model_wake;
        wake_moved_at = $realtime;
    end

    function automatic int edges_until(input real t);
        int n;
        n = 0;
        for (int i = 0; i < edge_at.size(); i++)
            if (edge_at[i] < t)
                n++;
        return n;
    endfunction

    //---------------------------------------------------------------------------------------------------------
    // Frames
    //---------------------------------------------------------------------------------------------------------
    int   frame_edges = 0;    // rising tclk edges with tcs_n low in the current frame
    real  cap_t;              // the last frame's start (tcs_n's fall, when the frame out is captured), ns
    logic cap_wake;           // the model's wake then
    real  cap_wake_age;       // and how long it had held that level, ns

    always @(posedge tclk)
        if (tcs_n === 1'b0)
            frame_edges++;

    // One frame of nbits rising edges; bit n (from 0) is bits[nbits - 1 - n]. word_out is tso at the first 16
    // rising edges (x where the frame is shorter).
    task automatic frame(input string what, input logic [31:0] bits, input int nbits, output logic [15:0] word_out);
        word_out = 'x;
        @(period_start);
        frame_edges  = 0;
        cap_t        = $realtime;
        cap_wake     = model_wake;
        cap_wake_age = $realtime - wake_moved_at;
        tcs_n        = 1'b0;
        tsi          = bits[nbits - 1];
        for (int n = 0; n < nbits; n++) begin
            #(RISE_NS);
            if (n < FRAME_BITS)
                word_out[FRAME_BITS - 1 - n] = tso;
            #(FALL_NS - RISE_NS);
            if (n + 1 < nbits)
                tsi = bits[nbits - 2 - n];
            #(PERIOD_NS - FALL_NS);
        end
        tcs_n = 1'b1;
        tsi   = 1'b0;
        // A guard on the bench's own drive (tclk running through the frame), counted only when it fires.
        if (frame_edges != nbits) begin
            checks++;
            fail($sformatf("%s: bench drive, %0d rising tclk edges in a frame of %0d", what, frame_edges, nbits));
        end
        #1;    // so the next frame starts a period later at the earliest
    endtask

    task automatic read_frame(input string what, output logic [15:0] word_out);
        frame({what, ", read frame 8000"}, 32'h8000, FRAME_BITS, word_out);
    endtask

    // A write frame; the expected registers follow it (the count clears when cnt_en rises).
    task automatic write_reg(input logic [15:0] word);
        logic [15:0] unused;
        frame($sformatf("write frame %h", word), {16'h0000, word}, FRAME_BITS, unused);
        if (word[3] && !exp_cnt_en)
            exp_count = 0;
        exp_cnt_en = word[3];
        exp_mux_en = word[2];
        exp_sel    = word[1:0];
        exp_trim   = word[7:4];
        exp_pre_en = word[8];
        exp_osc_on = word[9];
        exp_src    = word[11:10];
    endtask

    function automatic void check_count_bits(input string ctx, input logic [15:0] w, input int count);
        for (int i = 11; i >= 0; i--)
            check_bit($sformatf("%s: count[%0d] of a count of %0d (frame out %h)", ctx, i, count, w), count[i],
                      w[i]);
    endfunction

    function automatic void check_frame(input string ctx, input logic [15:0] w, input logic bias,
                                        input logic wake_s, input logic en, input int count);
        check_bit($sformatf("%s: bias_ok, frame out bit 15 (frame out %h)", ctx, w), bias, w[15]);
        check_bit($sformatf("%s: wake_sync, frame out bit 14 (frame out %h)", ctx, w), wake_s, w[14]);
        check_bit($sformatf("%s: cnt_en, frame out bit 13 (frame out %h)", ctx, w), en, w[13]);
        check_bit($sformatf("%s: wake_valid, frame out bit 12 (frame out %h)", ctx, w), exp_valid, w[12]);
        check_count_bits(ctx, w, count);
    endfunction

    // The outputs with the receiver idle: mux_en, mux_sel and trim as written, osc_en only where osc_on forces
    // the oscillator on (and bias_ok lets it), wake_valid as expected.
    function automatic void check_mux(input string ctx, input logic en, input logic [1:0] sel);
        check_bit({ctx, ": mux_en"}, en, mux_en);
        check_bit({ctx, ": mux_sel[0]"}, sel[0], mux_sel[0]);
        check_bit({ctx, ": mux_sel[1]"}, sel[1], mux_sel[1]);
        for (int i = 0; i < 4; i++)
            check_bit($sformatf("%s: trim[%0d]", ctx, i), exp_trim[i], trim[i]);
        check_bit({ctx, ": osc_en"}, exp_osc_on & bias_ok, osc_en);
        check_bit({ctx, ": wake_valid"}, exp_valid, wake_valid);
    endfunction

    // Outputs and the frame out against the expected registers, with the receiver idle (wake_sync 0): the
    // outputs at once, then two read frames back to back, the first captured a period after the frame before
    // (a write's clear or hold is seen by the next rising tclk) and the second 17 periods later (it has
    // stayed so); tso is 0 with tcs_n high after each 16-edge read.
    task automatic check_state(input string ctx);
        logic [15:0] w;
        check_mux(ctx, exp_mux_en, exp_sel);
        for (int r = 1; r <= 2; r++) begin
            string rctx;
            rctx = $sformatf("%s, read %0d", ctx, r);
            read_frame(rctx, w);
            check_frame(rctx, w, bias_ok, 1'b0, exp_cnt_en, exp_count);
            check_bit({rctx, ": tso between frames"}, 1'b0, tso);
        end
        check_mux({ctx, ", after the reads"}, exp_mux_en, exp_sel);
    endtask

    //---------------------------------------------------------------------------------------------------------
    // The tester's burst and the bench's own wake
    //---------------------------------------------------------------------------------------------------------
    // OOK at 100 kb/s: p_w = P for a 1 and 0 for a 0, 10 us a bit, P = 1 mW * 10^(dBm / 10); p_w = 0 after it.
    task automatic burst(input string bits, input int dbm);
        real p;
        p = 1.0e-3 * 10.0 ** (dbm / 10.0);
        for (int i = 0; i < bits.len(); i++) begin
            p_w = (bits[i] == "1") ? p : 0.0;
            #(BIT_NS);
        end
        p_w = 0.0;
    endtask

    // Wait until the model's wake has been low for SETTLE_PERIODS periods; past SETTLE_LIMIT it is a failure.
    task automatic settle(input string ctx);
        int low;
        int n;
        low = 0;
        n   = 0;
        while (low < SETTLE_PERIODS && n < SETTLE_LIMIT) begin
            @(period_start);
            n++;
            low = (model_wake === 1'b0) ? low + 1 : 0;
        end
        checks++;
        if (low < SETTLE_PERIODS)
            fail($sformatf("%s: time-out, the model's wake not back low within %0d tclk periods", ctx,
                           SETTLE_LIMIT));
    endtask

    // n wake pulses from the bench (wake_from_bench set): each 2 tclk periods high then 2 low, moving at period
    // starts, 25 ns from the rising tclk that samples it.
    task automatic wake_pulses(input int n);
        repeat (n) begin
            @(period_start) wake_bench = 1'b1;
            @(period_start);
            @(period_start) wake_bench = 1'b0;
            @(period_start);
        end
    endtask

    task automatic wait_periods(input int n);
        repeat (n) @(period_start);
    endtask

    // Wait for the oscillator to stop (osc_en low), at most STOP_LIMIT tclk periods.
    task automatic wait_stopped(input string ctx);
        int n;
        n = 0;
        while (osc_en !== 1'b0 && n < STOP_LIMIT) begin
            @(period_start);
            n++;
        end
        check_bit({ctx, ": osc_en low (the oscillator stopped)"}, 1'b0, osc_en);
    endtask

    // The count of a read frame against [lo, hi]; returns it (-1 if unknown).
    task automatic read_count(input string ctx, input int lo, input int hi, output int value);
        logic [15:0] w;
        bit          all_known;
        read_frame(ctx, w);
        all_known = 1'b1;
        for (int i = 0; i < 12; i++)
            if (!known(w[i]))
                all_known = 1'b0;
        value = all_known ? int'(w[11:0]) : -1;
        check_true($sformatf("%s: count %0d to %0d (frame out %h)", ctx, lo, hi, w),
                   all_known && value >= lo && value <= hi, $sformatf("%0d", value));
    endtask

    // The tester's trim measurement: clk_osc forced on (osc_on), the counter on clk_osc (cnt_src 01), cnt_en
    // raised; the count, read after the window, lies in [lo, hi] and holds; then osc_on off.
    task automatic osc_count(input string ctx, input real half_ns, input real start_ns, input int lo,
                             input int hi);
        int value;
        int again;
        osc_half_ns  = half_ns;
        osc_start_ns = start_ns;
        write_reg(16'h4600);
        wait_periods(40);
        check_state({ctx, ", osc_on and cnt_src 01 written, cnt_en low"});
        write_reg(16'h4608);
        wait_periods(WINDOW + 20);
        read_count({ctx, ", after the window"}, lo, hi, value);
        wait_periods(300);
        read_count({ctx, ", 300 periods later (the count holds)"}, value, value, again);
        exp_count = value;
        write_reg(16'h4000);
        wait_stopped({ctx, ", osc_on written low"});
        check_state({ctx, ", osc_on low, the count holds"});
    endtask

    // A signature through the model (lead-in 1010 and W) at -40 dBm, counted on wake_valid (cnt_src 10).
    localparam string SIGNATURE = "101011100011010010110110011011";

    task automatic signature_burst(input string ctx, input string bits, input bit runs, input bit hit);
        int e0;
        int o0;
        e0 = model_edges;
        o0 = osc_edges;
        burst(bits, -40);
        settle(ctx);
        wait_stopped(ctx);
        check_true({ctx, ": the oscillator ran"}, (osc_edges > o0) == runs,
                   $sformatf("%0d clk_osc edges", osc_edges - o0));
        if (hit) begin
            exp_valid = 1'b1;
            exp_count++;
        end
        check_state({ctx, ", after it"});
        if (hit) begin
            wake_clr = 1'b1;
            wait_periods(10);
            exp_valid = 1'b0;
            check_mux({ctx, ", wake_clr high"}, exp_mux_en, exp_sel);
            wake_clr = 1'b0;
            wait_periods(10);
            check_state({ctx, ", after wake_clr"});
        end
    endtask

    // A burst counted from a clear, in the production condition (mux_en 0): the model's edges and the count.
    task automatic counted_burst(input string bits, input int dbm, input int expected);
        string ctx;
        int    e0;
        ctx = $sformatf("%s at %0d dBm", bits, dbm);
        write_reg(16'h4000);
        write_reg(16'h4008);
        check_state({ctx, ", cnt_en raised before the burst"});
        e0 = model_edges;
        burst(bits, dbm);
        settle(ctx);
        check_int({ctx, ": rising edges of the model's wake"}, expected, model_edges - e0);
        exp_count = expected;
        check_state({ctx, ", count after the burst"});
    endtask

    //---------------------------------------------------------------------------------------------------------
    // The run
    //---------------------------------------------------------------------------------------------------------
    initial begin : run
        logic [15:0] w;
        int          e0;
        int          lo;
        int          hi;
        int          value;
        int          last;
        bit          all_known;
        bit          rising_ok;
        int          wake_hi_frames;
        int          wake_lo_frames;
        bit [3:0]    counts_seen;

        // Reset with tclk stopped, then the clock (the tester's order). rst_n starts high: an asynchronous
        // reset acts on its falling edge in simulation, so the reset proper starts at 50 ns.
        #50  rst_n = 1'b0;
        #950 rst_n = 1'b1;
        #1000 clk_run = 1'b1;
        wait_periods(2);
        check_state("after reset, bias_ok low");
        bias_ok = 1'b1;
        wait_periods(3);
        check_state("bias_ok high");

        // mux_en and mux_sel, each channel, then mux_en off.
        write_reg(16'h4004);
        check_state("write 4004: mux_en, channel 0 det_out");
        write_reg(16'h4005);
        check_state("write 4005: mux_en, channel 1 rep_out");
        write_reg(16'h4006);
        check_state("write 4006: mux_en, channel 2 bb out");
        write_reg(16'h4007);
        check_state("write 4007: mux_en, channel 3 force vgd");
        write_reg(16'h4000);
        check_state("write 4000: mux_en off");
        write_reg(16'h4003);
        check_state("write 4003: mux_en off, mux_sel 3 kept in its register");

        // cnt_en written and read back.
        write_reg(16'h400e);
        check_state("write 400e: cnt_en, mux_en, channel 2");
        write_reg(16'h4000);
        check_state("write 4000: cnt_en off");

        // Frames that write nothing, from a known state (mux_en, channel 2, cnt_en 0); each frame would set
        // cnt_en, clear mux_en and select channel 1 if it wrote.
        write_reg(16'h4006);
        check_state("write 4006 before the frames that write nothing");
        frame("short frame (15 edges) of write 4009", 32'h4009 >> 1, 15, w);
        check_state("after a short frame (15 edges) of write 4009");
        frame("long frame (17 edges), write 4009 then a 0", {15'h0, 16'h4009, 1'b0}, 17, w);
        check_state("after a long frame (17 edges), write 4009 then a 0");
        frame("long frame (17 edges), a 0 then write 4009", {16'h0, 16'h4009}, 17, w);
        check_state("after a long frame (17 edges), a 0 then write 4009");
        frame("read frame 8009", 32'h8009, FRAME_BITS, w);
        check_state("after a read frame 8009");
        frame("frame c009 (command 11)", 32'hc009, FRAME_BITS, w);
        check_state("after a frame c009 (command 11)");
        frame("frame 0009 (command 00)", 32'h0009, FRAME_BITS, w);
        check_state("after a frame 0009 (command 00)");
        write_reg(16'h4009);
        check_state("write 4009 after them: cnt_en, channel 1");
        write_reg(16'h7006);
        check_state("write 7006: bits 13 and 12 ignored, mux_en, channel 2");
        write_reg(16'h4000);
        check_state("write 4000");

        // Known bursts from the model, each counted from a clear.
        counted_burst("1011", -43, 2);
        counted_burst("1111", -43, 1);
        counted_burst("10101", -43, 3);
        counted_burst("1011", -40, 2);

        // The clear: not on a write that keeps cnt_en high; the count holds with cnt_en low, which stops
        // counting; it clears when cnt_en rises.
        write_reg(16'h4008);
        check_state("write 4008 with cnt_en already high: no clear");
        write_reg(16'h4000);
        check_state("write 4000: cnt_en low, the count holds");
        e0 = model_edges;
        burst("1011", -40);
        settle("1011 at -40 dBm with cnt_en low");
        check_int("1011 at -40 dBm with cnt_en low: rising edges of the model's wake", 2, model_edges - e0);
        check_state("1011 at -40 dBm with cnt_en low: no count");
        write_reg(16'h4008);
        check_state("write 4008: cnt_en rises, the count clears");

        // bias_ok low: the model holds wake low, so a burst adds nothing.
        bias_ok = 1'b0;
        wait_periods(3);
        e0 = model_edges;
        burst("1011", -40);
        settle("1011 at -40 dBm with bias_ok low");
        check_int("1011 at -40 dBm with bias_ok low: rising edges of the model's wake", 0, model_edges - e0);
        check_state("1011 at -40 dBm with bias_ok low: no count");
        bias_ok = 1'b1;
        wait_periods(3);
        check_state("bias_ok high again");

        // Read frames back to back at 10 MHz through a counted burst. A frame's count lies between the model's
        // edges more than SYNC_NS before its start and all those before it (bitwise where the two agree);
        // wake_sync equals the model's wake where that had held for more than SYNC_NS.
        write_reg(16'h4000);
        write_reg(16'h4008);
        check_state("cnt_en raised before the live reads");
        e0 = model_edges;
        last = 0;
        rising_ok = 1'b1;
        wake_hi_frames = 0;
        wake_lo_frames = 0;
        counts_seen = '0;
        fork
            burst("10101", -40);
            for (int k = 0; k < LIVE_FRAMES; k++) begin
                string ctx;
                string got;
                ctx = $sformatf("10101 at -40 dBm, live read %0d of %0d", k + 1, LIVE_FRAMES);
                read_frame(ctx, w);
                lo = edges_until(cap_t - SYNC_NS) - e0;
                hi = edges_until(cap_t + 1.0) - e0;
                check_bit($sformatf("%s: bias_ok, frame out bit 15 (frame out %h)", ctx, w), 1'b1, w[15]);
                check_bit($sformatf("%s: cnt_en, frame out bit 13 (frame out %h)", ctx, w), 1'b1, w[13]);
                check_bit($sformatf("%s: wake_valid, frame out bit 12 (frame out %h)", ctx, w), 1'b0, w[12]);
                if (cap_wake_age > SYNC_NS)
                    check_bit($sformatf("%s: wake_sync, frame out bit 14, model's wake held %0.0f ns (frame out %h)",
                                        ctx, cap_wake_age, w), cap_wake, w[14]);
                else
                    check_known($sformatf("%s: wake_sync, frame out bit 14 (frame out %h)", ctx, w), w[14]);
                if (w[14] === 1'b1)
                    wake_hi_frames++;
                if (w[14] === 1'b0)
                    wake_lo_frames++;
                if (lo == hi) begin
                    check_count_bits(ctx, w, lo);
                end else begin
                    for (int i = 11; i >= 0; i--)
                        check_known($sformatf("%s: count[%0d] (frame out %h)", ctx, i, w), w[i]);
                end
                all_known = 1'b1;
                for (int i = 0; i < 12; i++)
                    if (!known(w[i]))
                        all_known = 1'b0;
                value = all_known ? int'(w[11:0]) : -1;
                if (all_known)
                    got = $sformatf("%0d", value);
                else
                    got = "an unknown count";
                check_true($sformatf("%s: count within the model's edges, %0d to %0d", ctx, lo, hi),
                           all_known && value >= lo && value <= hi, got);
                if (all_known && value < last)
                    rising_ok = 1'b0;
                if (all_known) begin
                    if (value < 4)
                        counts_seen[value] = 1'b1;
                    last = value;
                end
            end
        join
        settle("10101 at -40 dBm, live reads");
        check_int("10101 at -40 dBm, live reads: rising edges of the model's wake", 3, model_edges - e0);
        check_true("10101 at -40 dBm, live reads: frames with wake_sync high, at least 3", wake_hi_frames >= 3,
                   $sformatf("%0d", wake_hi_frames));
        check_true("10101 at -40 dBm, live reads: frames with wake_sync low, at least 3", wake_lo_frames >= 3,
                   $sformatf("%0d", wake_lo_frames));
        check_true("10101 at -40 dBm, live reads: counts 0, 1, 2 and 3 each read", counts_seen == 4'b1111,
                   $sformatf("the set %b (bit n: count n read)", counts_seen));
        check_true("10101 at -40 dBm, live reads: count never falls from frame to frame", rising_ok,
                   "a fall");
        exp_count = 3;
        check_state("10101 at -40 dBm, count after the live reads");

        // Saturation. Through the model each wake edge needs a carrier pulse of about 1 us and about as long
        // again without (the baseband pole, 184 kHz, 0.87 us), and the model steps every 10 ns: 4100 edges would
        // be about 10 ms of simulated time and some 30 s of wall time for the model alone, half the bench's
        // budget. So for this check the bench drives wake itself: wake_from_bench (a bench signal; rtl/ is as it
        // is) puts wake_bench on lofter_test's wake in place of the model's, with p_w at 0.
        write_reg(16'h4000);
        write_reg(16'h4008);
        check_state("cnt_en raised before the saturation");
        wake_from_bench = 1'b1;
        wake_pulses(4000);
        exp_count = 4000;
        check_state("4000 wake edges");
        wake_pulses(FULL - 4000);
        exp_count = FULL;
        check_state("4095 wake edges: full");
        wake_pulses(5);
        exp_count = FULL;
        check_state("4100 wake edges: saturated at 4095");
        write_reg(16'h4000);
        check_state("write 4000 at full: cnt_en low, the count holds");
        write_reg(16'h4008);
        check_state("write 4008 at full: cnt_en rises, the count clears");
        wake_pulses(1);
        exp_count = 1;
        check_state("one wake edge after the clear from full");
        wake_from_bench = 1'b0;

        // The trim register's bits, one code at a time.
        write_reg(16'h4050);
        check_state("write 4050: trim 5");
        write_reg(16'h40a0);
        check_state("write 40a0: trim 10");
        write_reg(16'h40f0);
        check_state("write 40f0: trim 15");
        write_reg(16'h4000);
        check_state("write 4000: trim 0");

        // osc_on forces the oscillator on while bias_ok is high.
        write_reg(16'h4200);
        wait_periods(40);
        check_state("write 4200: osc_on, osc_en high");
        e0 = osc_edges;
        wait_periods(100);
        check_true("osc_on: clk_osc runs", osc_edges - e0 >= 7, $sformatf("%0d edges in 10 us", osc_edges - e0));
        bias_ok = 1'b0;
        wait_periods(3);
        check_state("osc_on with bias_ok low: osc_en low");
        bias_ok = 1'b1;
        wait_periods(3);
        write_reg(16'h4000);
        wait_stopped("osc_on written low");
        check_state("write 4000: osc_on off");

        // The clk_osc count's window. With a clock of exactly 4 tclk periods, 2048 periods hold 512 clk_osc
        // edges whatever the phase; a window one period long or short reads 511 or 513 at one phase in four,
        // so four phases (the start moved by a tclk period each) show it exact. Then the oscillator's nominal
        // and trim limits: 800 kHz -> 163.84, 720 kHz -> 147.46, 880 kHz -> 180.22 edges.
        for (int ph = 0; ph < 4; ph++)
            osc_count($sformatf("clk_osc count, 2.5 MHz clock, phase %0d", ph), 200.0, 1010.0 + 100.0 * ph, 512, 512);
        osc_count("clk_osc count, 800 kHz", 625.0, 1000.0, 163, 164);
        osc_count("clk_osc count, 720 kHz", 1.0e6 / 1440.0, 1000.0, 147, 148);
        osc_count("clk_osc count, 880 kHz", 1.0e6 / 1760.0, 1000.0, 180, 181);
        osc_half_ns  = 625.0;
        osc_start_ns = 1000.0;

        // pre_en and the wake_valid count (cnt_src 10): the signature through the model matches (wake_valid,
        // frame bit 12, count 1), wake_clr clears it, a second one counts 2, a 1011 burst starts the oscillator
        // and does not match, and with pre_en written low the signature starts nothing.
        write_reg(16'h4900);
        write_reg(16'h4908);
        check_state("write 4908: pre_en, cnt_src 10, cnt_en");
        signature_burst("signature, pre_en", SIGNATURE, 1'b1, 1'b1);
        signature_burst("second signature, pre_en", SIGNATURE, 1'b1, 1'b1);
        signature_burst("1011, pre_en", "1011", 1'b1, 1'b0);
        write_reg(16'h4808);
        check_state("write 4808: pre_en low, cnt_en kept (no clear)");
        signature_burst("signature, pre_en low", SIGNATURE, 1'b0, 1'b0);
        write_reg(16'h4000);
        check_state("write 4000 after the wake_valid count");

        // rst_n in use, tclk stopped around it: registers and count back to 0 (osc_on and pre_en too).
        write_reg(16'h43ff);
        wait_periods(40);
        check_state("write 43ff before rst_n in use: osc_on, pre_en, trim 15, cnt_en, mux_en, channel 3");
        clk_run = 1'b0;
        wait_periods(3);
        rst_n = 1'b0;
        wait_periods(5);
        exp_cnt_en = 1'b0;
        exp_mux_en = 1'b0;
        exp_sel    = 2'b00;
        exp_trim   = 4'b0000;
        exp_pre_en = 1'b0;
        exp_osc_on = 1'b0;
        exp_src    = 2'b00;
        exp_count  = 0;
        check_mux("rst_n low in use", exp_mux_en, exp_sel);
        rst_n = 1'b1;
        wait_periods(3);
        clk_run = 1'b1;
        wait_periods(3);
        check_state("after rst_n in use");

        finish_bench();
    end
endmodule
