`timescale 1ns/1ps
// lofter_corr: the preamble correlator (a mode, enabled by the test register's pre_en). It raises wake_valid
// only on the IP's own signature: the lead-in 1010, then the sync word W = 11100011010010110110011011 (26
// chips of 10 us, first chip first), then the carrier off. W holds a run of three ones and one of three zeros,
// Manchester code violations that no valid 50 kb/s Manchester payload holds, and a match needs 26 given chips
// plus the level change after them (2^-27 a chip position of random 100 kb/s OOK).
//
// Chips are recovered without a sampling phase: the interval between consecutive wake edges is counted in
// clk_osc clocks (800 kHz nominal, 8 clocks a chip, trimmed to within 10%: 0.72 to 0.88 clocks a us) and
// classed as one, two or three chips. With each wake interval within 1.5 us of its chip multiple the classes
// do not overlap: one chip 8.5 to 11.5 us -> 6 to 11 clocks, two chips 18.5 to 21.5 us -> 13 to 19, three
// chips 28.5 to 31.5 us -> 20 to 28. A count of 3 or less is a glitch (restart, the edge that ended it
// becomes the new reference); reaching 29 with no edge (33 to 40 us) is the end of a transmission (restart,
// and the start latch clears, which stops the oscillator). The count is the number of clk_osc rising edges
// between the synchronised detections of two consecutive wake edges: both pass the same synchroniser, so its
// delay cancels, and a detection moved by one clock through metastability stays within the floor or ceiling
// of the interval times the frequency that the bounds above already take.
//
// Clocking and crossings. Four clocks or asynchronous levels meet here:
// - wake (asynchronous, from the comparator) clocks the start latch `run`: its rising edge sets it while
//   pre_en and bias_ok are high, so the oscillator starts on the lead-in's first chip with no clock running.
//   The latch is cleared asynchronously by rst_n, by pre_en low (held clear while low) and by the timeout.
// - clk_osc (from lofter_osc) clocks the correlator. osc_en = (run | osc_on) & bias_ok starts and stops the
//   oscillator, which starts with a rising edge and stops only in its low phase (no runt pulse). The
//   correlator is held in asynchronous reset while osc_en is low and released by a two-flop reset
//   synchroniser after two clk_osc rising edges, so no flop leaves reset next to one of its clock edges and
//   a stop mid-signature (pre_en written low, bias_ok falling) leaves no half-filled shift register behind.
// - wake enters the clk_osc domain through a two-flop synchroniser (lofter_sync2). The edge detector is armed
//   only once the synchroniser and its previous-level flop hold samples taken after the release (three
//   clocks), so the level that wake already has at the release (it has just risen and started the
//   oscillator) is not taken for an edge. The lead-in gives the room: its first high chip (8.5 us at least)
//   outlasts the oscillator's start (2 us at most) and the release and arming (5 clocks, 6.9 us at most), so
//   its falling edge is the first reference.
// - The timeout clears the start latch asynchronously for half a clk_osc period: tmo_set rises on the rising
//   edge at which the count reaches its limit, tmo_ack copies it on the next falling edge, and the latch's
//   clear is tmo_set & !tmo_ack. That falling edge always comes: the oscillator stops only in its low phase,
//   so after osc_en falls in a high phase it completes it. Both flops are outside the correlator's reset
//   (rst_n only), so the stop that the timeout causes does not end its own pulse (no loop through reset pins,
//   no runt clear), and they return to 0 on the first two edges of the next start. A wake rising edge inside
//   the half period is lost (the oscillator stops, and the next edge starts it again); one after it sets the
//   latch, and the oscillator restarts or runs on while the reset synchroniser, which osc_en's fall has
//   cleared, releases the correlator afresh: either way a clean state. With osc_on high (the tester's trim
//   measurement) the clock runs on and the count holds at its limit, so the pulse is not repeated.
// - wake_valid is set on the clk_osc edge of a match and cleared asynchronously by the wake_clr level and by
//   rst_n. It is not in the correlator's reset: it holds after the oscillator stops, until the host clears
//   it. While wake_clr is high its clear holds it low, so a match then does not set it. wake_clr is the
//   host's level: its release meets a clk_osc edge only if it ends within a match's clock, which the host
//   does not do (it clears after reading the line, while the oscillator is stopped).
// - pre_en and osc_on are test-register bits (tclk domain), quasi-static: they change with the receiver idle.
//
// The parameters give the word, its length and the class bounds for benches that need another word; the
// product instance uses the defaults.
module lofter_corr #(
    parameter int              W_LEN   = 26,
    parameter logic [W_LEN-1:0] W      = 26'b11100011010010110110011011,  // W[W_LEN-1] is the first chip
    parameter int              C1_MIN  = 4,    // counts below are a glitch (restart)
    parameter int              C1_MAX  = 11,   // one chip: C1_MIN .. C1_MAX
    parameter int              C2_MAX  = 19,   // two chips: C1_MAX+1 .. C2_MAX
    parameter int              C3_MAX  = 28,   // three chips: C2_MAX+1 .. C3_MAX
    parameter int              TIMEOUT = 29    // reaching this count with no edge: restart and time out
) (
    input  logic rst_n,       // the test logic's asynchronous reset: clears everything, wake_valid too
    input  logic clk_osc,     // from lofter_osc
    input  logic wake,        // asynchronous, from the comparator
    input  logic pre_en,      // register bit (tclk domain, quasi-static)
    input  logic osc_on,      // register bit: the tester forces the oscillator on for its trim measurement
    input  logic bias_ok,     // asynchronous level from lofter_bias
    input  logic wake_clr,    // asynchronous level from the host: holds wake_valid low while high
    output logic osc_en,      // to lofter_osc
    output logic wake_valid   // to the host: a level
);
    localparam int CW = $clog2(TIMEOUT + 1);   // interval counter width
    localparam int NW = $clog2(W_LEN + 4);     // valid-chip count width (room for W_LEN + 3)

    //---------------------------------------------------------------------------------------------------------
    // Start latch (clocked by wake) and the oscillator's enable
    //---------------------------------------------------------------------------------------------------------
    logic run;
    logic tmo_set;    // rising clk_osc edge at which the count reaches TIMEOUT (see below)
    logic tmo_ack;    // tmo_set on the falling clk_osc edge after it
    logic timeout;    // half a clk_osc period from tmo_set's rise
    logic run_clr;

    assign timeout = tmo_set && !tmo_ack;
    assign run_clr = !rst_n || !pre_en || timeout;

    always_ff @(posedge wake or posedge run_clr) begin
        if (run_clr)
            run <= 1'b0;
        else if (pre_en && bias_ok)
            run <= 1'b1;
    end

    assign osc_en = (run || osc_on) && bias_ok;

    //---------------------------------------------------------------------------------------------------------
    // Reset synchroniser: the correlator is in reset while osc_en is low, released after two clk_osc edges
    //---------------------------------------------------------------------------------------------------------
    logic       core_arst_n;
    logic [1:0] rst_sync;
    logic       core_rst_n;

    assign core_arst_n = osc_en && rst_n;

    always_ff @(posedge clk_osc or negedge core_arst_n) begin
        if (!core_arst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign core_rst_n = rst_sync[1];

    //---------------------------------------------------------------------------------------------------------
    // wake into the clk_osc domain, and its edges
    //---------------------------------------------------------------------------------------------------------
    logic       wake_s;       // wake, synchronised
    logic       wake_prev;    // wake_s one clock before
    logic [1:0] arm;          // clocks since the release, saturating at 3: edges count from 3 on
    logic       edge_det;

    lofter_sync2 u_sync_wake (
        .clk   (clk_osc),
        .rst_n (core_rst_n),
        .d     (wake),
        .q     (wake_s)
    );

    assign edge_det = (arm == 2'd3) && (wake_s != wake_prev);

    //---------------------------------------------------------------------------------------------------------
    // Interval counter, classes, chip shift register, valid-chip count
    //---------------------------------------------------------------------------------------------------------
    logic [CW-1:0]    cnt;        // clk_osc edges since the reference edge (or the release, or the timeout)
    logic             have_ref;   // a reference edge has been seen since the release or the last restart
    logic [W_LEN-1:0] chips;      // the last chips, newest in bit 0
    logic [NW-1:0]    n_valid;    // chips shifted in since the last restart, saturating at W_LEN

    logic [1:0]       n_chips;    // class of the interval that the detected edge ends: 0 none/glitch, 1..3
    logic             glitch;
    logic             ended_lvl;  // level of the run that the detected edge ends
    logic [W_LEN-1:0] chips_next;
    logic [NW-1:0]    valid_sum;
    logic [NW-1:0]    n_valid_next;
    logic             match;

    assign ended_lvl = wake_prev;
    assign glitch    = cnt < CW'(C1_MIN);

    always_comb begin
        if (cnt < CW'(C1_MIN))
            n_chips = 2'd0;
        else if (cnt <= CW'(C1_MAX))
            n_chips = 2'd1;
        else if (cnt <= CW'(C2_MAX))
            n_chips = 2'd2;
        else if (cnt <= CW'(C3_MAX))
            n_chips = 2'd3;
        else
            n_chips = 2'd0;
    end

    // n_chips copies of the ended run's level shifted in (the class bounds keep n_chips below W_LEN)
    assign chips_next   = (chips << n_chips) | (ended_lvl ? ((W_LEN'(1) << n_chips) - W_LEN'(1)) : '0);
    assign valid_sum    = n_valid + NW'(n_chips);
    assign n_valid_next = (valid_sum > NW'(W_LEN)) ? NW'(W_LEN) : valid_sum;

    // A match: an edge that ends a classed run, with at least W_LEN valid chips and the last W_LEN equal to W.
    // (have_ref is set only while the count is below TIMEOUT, so every such count is a glitch or a class.)
    assign match = edge_det && have_ref && !glitch && n_valid_next == NW'(W_LEN) && chips_next == W;

    always_ff @(posedge clk_osc or negedge core_rst_n) begin
        if (!core_rst_n) begin
            wake_prev <= 1'b0;
            arm       <= 2'd0;
            cnt       <= '0;
            have_ref  <= 1'b0;
            chips     <= '0;
            n_valid   <= '0;
        end else begin
            wake_prev <= wake_s;
            if (arm != 2'd3)
                arm <= arm + 2'd1;
            if (edge_det) begin
                cnt <= CW'(1);
                if (!have_ref) begin
                    have_ref <= 1'b1;     // the first edge after the release or a restart: the reference only
                end else if (glitch) begin
                    n_valid  <= '0;       // a glitch: restart, this edge is the new reference
                end else begin
                    chips    <= chips_next;
                    n_valid  <= n_valid_next;
                end
            end else if (cnt == CW'(TIMEOUT - 1)) begin
                // The count reaches TIMEOUT with no edge: restart (the next edge is a reference); tmo_set
                // clears the start latch. The count holds at TIMEOUT.
                cnt      <= CW'(TIMEOUT);
                have_ref <= 1'b0;
                n_valid  <= '0;
            end else if (cnt != CW'(TIMEOUT)) begin
                cnt <= cnt + CW'(1);
            end
        end
    end

    // The timeout's pulse (outside the correlator's reset: see the clocking notes above).
    logic tmo_now;

    assign tmo_now = !edge_det && cnt == CW'(TIMEOUT - 1);

    always_ff @(posedge clk_osc or negedge rst_n) begin
        if (!rst_n)
            tmo_set <= 1'b0;
        else
            tmo_set <= tmo_now;
    end

    always_ff @(negedge clk_osc or negedge rst_n) begin
        if (!rst_n)
            tmo_ack <= 1'b0;
        else
            tmo_ack <= tmo_set;
    end

    //---------------------------------------------------------------------------------------------------------
    // wake_valid: set on a match, cleared asynchronously by wake_clr and rst_n, not by the correlator's reset
    //---------------------------------------------------------------------------------------------------------
    logic valid_clr;

    assign valid_clr = wake_clr || !rst_n;

    always_ff @(posedge clk_osc or posedge valid_clr) begin
        if (valid_clr)
            wake_valid <= 1'b0;
        else if (match)
            wake_valid <= 1'b1;
    end
endmodule
