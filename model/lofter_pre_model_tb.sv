`timescale 1ns/1ps
// lofter_pre_model_tb: the real-number receiver model's wake into the preamble correlator (rtl/lofter_corr.sv),
// run by the model bench (benches/model_bench.py, signoff bench "model"), which passes every parameter with
// iverilog -P: the model's own, from its block runs at the bench's corner, and the run's.
//
// One model (model/lofter_rx_model.sv) drives wake into three correlators of the product word, each with its own
// oscillator model (model/lofter_osc_model.sv) at a trimmed error of TRIM_SLOW, 0 and TRIM_FAST: every record
// meets the slowest, the nominal and the fastest clock. pre_en and bias_ok are high, osc_on is low. After each
// rise of a correlator's wake_valid the bench raises its wake_clr 1 us later for 1 us (two matches lie a chip
// apart at least), so every match is a rise. In MODE 1 a fourth correlator, on the nominal clock, holds the
// short word: the last SHORT_LEN chips of the product word (the model bench's rate check); in the other modes
// its pre_en is low.
// A chip lasts CHIP_US; the carrier is on at the mode's level for a 1 and off for a 0, and changes 5 ns before
// a step of the model (its steps fall on multiples of DT, which divides CHIP_US). The run starts with IDLE_US
// off.
//
// MODE 0, signatures: NSIG times the lead-in 1010 and the word, 30 chips at P_SIG_DBM, then SIG_IDLE_US off
//   (the correlators time out 33 to 40 us after the last edge and their oscillators stop). A rise of wake_valid
//   from the word's last chip's end to DET_WIN_US after it is the signature's detection; any other rise (a
//   second one in the window, or one outside every window) is extra. Prints sig_sent, sig_detected_{slow,nom,
//   fast}, sig_extra_{slow,nom,fast}, and osc_on_at_start (signatures that began with an oscillator still
//   running: then SIG_IDLE_US was too short).
// MODE 1, random OOK: NBURST bursts of BURST_CHIPS chips, each 1 or 0 with probability 1/2 (DATA_SEED), at
//   P_TRAFFIC_DBM, each burst followed by GAP_CHIPS chips off.
// MODE 2, Manchester: NBURST packets of BURST_CHIPS / 2 random bits (DATA_SEED) at P_TRAFFIC_DBM, a 1 sent as
//   the chips 10 and a 0 as 01, each packet followed by GAP_CHIPS chips off.
//   Modes 1 and 2 print chip_positions (the chips of the bursts or packets), false_alarms_{slow,nom,fast} (every
//   rise of the product word's wake_valid), short_windows (places where the short word was sent and the next
//   chip differs from its last) and short_matches (rises of the short correlator's wake_valid).
// Every mode prints interval_err_us, the largest distance of an interval between consecutive wake edges (of
// half a chip to 3.5 chips) from its whole number of chips, and glitches, the intervals under half a chip; the
// model's edges fall on its steps, so the first is known to within DT. The run ends with
// '# lofter_pre_model_tb: end'.
module lofter_pre_model_tb #(
    parameter integer MODE          = 0,
    parameter real    CHIP_US       = 10.0,
    parameter real    IDLE_US       = 20.0,
    parameter integer NSIG          = 1000,
    parameter real    P_SIG_DBM     = -43.0,
    parameter real    SIG_IDLE_US   = 70.0,
    parameter real    DET_WIN_US    = 20.0,
    parameter integer NBURST        = 10,
    parameter integer BURST_CHIPS   = 1000,
    parameter integer GAP_CHIPS     = 6,
    parameter real    P_TRAFFIC_DBM = -40.0,
    parameter integer DATA_SEED     = 1,
    parameter real    TRIM_SLOW     = -0.10,
    parameter real    TRIM_FAST     = 0.10,
    parameter integer OSC_SEED      = 1,
    parameter integer SHORT_LEN     = 8,
    // the model's parameters, defaults as lofter_rx_model's (the bench passes its own run's)
    parameter real    G        = 24.45,
    parameter integer DET_LNI0 = 1,
    parameter real    K        = 4.234,
    parameter real    N_SLOPE  = 1.394,
    parameter real    UT       = 25.86e-3,
    parameter real    X0       = -9.569e-3,
    parameter real    A        = 75.97,
    parameter real    FP       = 184.0e3,
    parameter real    VOS      = -6.9e-6,
    parameter real    VOUT_HI  = 0.753,
    parameter real    VOUT_LO  = -0.692,
    parameter real    TRIP_UP  = 19.71e-3,
    parameter real    TRIP_DN  = -20.08e-3,
    parameter real    EN_NOISE = 0.0,
    parameter integer SEED     = 1,
    parameter real    DT       = 10.0e-9
);
    // The product word, first chip in the top bit (as lofter_corr's default), and the lead-in.
    localparam integer     W_LEN  = 26;
    localparam [W_LEN-1:0] W_FULL = 26'b11100011010010110110011011;
    localparam [3:0]       LEAD   = 4'b1010;
    localparam [SHORT_LEN-1:0] W_SHORT = W_FULL[SHORT_LEN-1:0];

    localparam real CHIP_NS = CHIP_US * 1000.0;

    real  p_w = 0.0;
    logic wake;
    logic rst_n = 1'b1;   // pulsed low at the start (an edge: the correlators' resets are asynchronous)

    lofter_rx_model #(
        .G(G), .DET_LNI0(DET_LNI0), .K(K), .N_SLOPE(N_SLOPE), .UT(UT), .X0(X0), .A(A), .FP(FP), .VOS(VOS),
        .VOUT_HI(VOUT_HI), .VOUT_LO(VOUT_LO), .TRIP_UP(TRIP_UP), .TRIP_DN(TRIP_DN), .EN_NOISE(EN_NOISE),
        .SEED(SEED), .DT(DT)
    ) rx (
        .p_w  (p_w),
        .en   (1'b1),
        .wake (wake)
    );

    // Chains 0, 1, 2: the product word on the slow, nominal and fast clock. Chain 3: the short word, nominal.
    logic [3:0] osc_en, clk_osc, wake_valid;
    logic [3:0] wake_clr = 4'b0000;
    integer     rises [0:3];
    integer     detected [0:3];
    integer     extra [0:3];
    logic [3:0] got_this = 4'b0000;   // the signature under way has been detected by the chain
    logic       window = 1'b0;        // a signature's detection window is open

    genvar i;
    generate
        for (i = 0; i < 3; i = i + 1) begin : chain
            lofter_osc_model #(
                .TRIM_ERR(i == 0 ? TRIM_SLOW : (i == 1 ? 0.0 : TRIM_FAST)), .SEED(OSC_SEED + i)
            ) osc (
                .osc_en  (osc_en[i]),
                .clk_osc (clk_osc[i])
            );
            lofter_corr corr (
                .rst_n      (rst_n),
                .clk_osc    (clk_osc[i]),
                .wake       (wake),
                .pre_en     (1'b1),
                .osc_on     (1'b0),
                .bias_ok    (1'b1),
                .wake_clr   (wake_clr[i]),
                .osc_en     (osc_en[i]),
                .wake_valid (wake_valid[i])
            );
        end
    endgenerate

    lofter_osc_model #(.TRIM_ERR(0.0), .SEED(OSC_SEED + 3)) short_osc (
        .osc_en  (osc_en[3]),
        .clk_osc (clk_osc[3])
    );
    lofter_corr #(.W_LEN(SHORT_LEN), .W(W_SHORT)) short_corr (
        .rst_n      (rst_n),
        .clk_osc    (clk_osc[3]),
        .wake       (wake),
        .pre_en     (MODE == 1),
        .osc_on     (1'b0),
        .bias_ok    (1'b1),
        .wake_clr   (wake_clr[3]),
        .osc_en     (osc_en[3]),
        .wake_valid (wake_valid[3])
    );

    // Each rise of wake_valid: counted (in a signature's window, the first is its detection), then cleared.
    generate
        for (i = 0; i < 4; i = i + 1) begin : count
            initial begin
                rises[i] = 0;
                detected[i] = 0;
                extra[i] = 0;
            end
            always @(posedge wake_valid[i]) begin
                rises[i] = rises[i] + 1;
                if (window && !got_this[i]) begin
                    detected[i] = detected[i] + 1;
                    got_this[i] = 1'b1;
                end else
                    extra[i] = extra[i] + 1;
                #1000.0 wake_clr[i] = 1'b1;
                #1000.0 wake_clr[i] = 1'b0;
            end
        end
    endgenerate

    // Intervals between consecutive wake edges (either way) of up to 3.5 chips, the runs that the correlator
    // classes: the largest distance of one from its nearest whole number of chips, over those of half a chip
    // or more, and the count of those shorter (glitches). The correlator's classes hold for errors of 1.5 us.
    real    edge_last = -1.0e9, ivl, ivl_err, ivl_err_max = 0.0;
    integer glitches = 0;
    logic   chips_on = 1'b0;   // from the first chip (wake's own start-up at time 0 is no edge)
    always @(wake) if (chips_on) begin
        ivl = $realtime - edge_last;
        edge_last = $realtime;
        if (ivl < 0.5 * CHIP_NS)
            glitches = glitches + 1;
        else if (ivl < 3.5 * CHIP_NS) begin
            ivl_err = ivl - CHIP_NS * $floor(ivl / CHIP_NS + 0.5);
            if (ivl_err < 0.0)
                ivl_err = -ivl_err;
            if (ivl_err > ivl_err_max)
                ivl_err_max = ivl_err;
        end
    end

    function automatic real watts(input real dbm);
        watts = 1.0e-3 * (10.0 ** (dbm / 10.0));
    endfunction

    // The chips sent, newest in bit 0 (the idle counts as 0s), and the short word's windows among them.
    logic [SHORT_LEN:0] sent = '0;
    integer short_windows = 0;
    integer chip_positions = 0;

    task automatic chip(input logic c, input real p_on);
        begin
            p_w = c ? p_on : 0.0;
            chips_on = 1'b1;
            sent = {sent[SHORT_LEN-1:0], c};
            if (sent[SHORT_LEN:1] == W_SHORT && sent[0] != W_SHORT[0])
                short_windows = short_windows + 1;
            #(CHIP_NS);
        end
    endtask

    integer k, j, data_seed, osc_on_at_start;
    logic   b;
    real    p_on;

    initial begin
        data_seed = DATA_SEED;
        osc_on_at_start = 0;
        #1.0 rst_n = 1'b0;
        #100.0 rst_n = 1'b1;
        #(IDLE_US * 1000.0 - 101.0 - 5.0);
        if (MODE == 0) begin
            p_on = watts(P_SIG_DBM);
            for (k = 0; k < NSIG; k = k + 1) begin
                if (osc_en[2:0] !== 3'b000)
                    osc_on_at_start = osc_on_at_start + 1;
                got_this = 4'b0000;
                for (j = 3; j >= 0; j = j - 1)
                    chip(LEAD[j], p_on);
                for (j = W_LEN - 1; j >= 0; j = j - 1)
                    chip(W_FULL[j], p_on);
                p_w = 0.0;
                window = 1'b1;
                #(DET_WIN_US * 1000.0);
                window = 1'b0;
                #((SIG_IDLE_US - DET_WIN_US) * 1000.0);
            end
            $display("sig_sent = %0d", NSIG);
            $display("sig_detected_slow = %0d", detected[0]);
            $display("sig_detected_nom = %0d", detected[1]);
            $display("sig_detected_fast = %0d", detected[2]);
            $display("sig_extra_slow = %0d", extra[0]);
            $display("sig_extra_nom = %0d", extra[1]);
            $display("sig_extra_fast = %0d", extra[2]);
            $display("osc_on_at_start = %0d", osc_on_at_start);
            $display("interval_err_us = %.4f", ivl_err_max / 1000.0);
            $display("glitches = %0d", glitches);
        end else begin
            p_on = watts(P_TRAFFIC_DBM);
            for (k = 0; k < NBURST; k = k + 1) begin
                if (MODE == 1) begin
                    for (j = 0; j < BURST_CHIPS; j = j + 1)
                        chip($random(data_seed) & 1, p_on);
                end else begin
                    for (j = 0; j < BURST_CHIPS / 2; j = j + 1) begin
                        b = $random(data_seed) & 1;
                        chip(b, p_on);
                        chip(!b, p_on);
                    end
                end
                chip_positions = chip_positions + (MODE == 1 ? BURST_CHIPS : 2 * (BURST_CHIPS / 2));
                for (j = 0; j < GAP_CHIPS; j = j + 1)
                    chip(1'b0, p_on);
            end
            // the last matches' clears, and the oscillators' timeouts
            #(50.0 * 1000.0);
            $display("chip_positions = %0d", chip_positions);
            $display("false_alarms_slow = %0d", rises[0]);
            $display("false_alarms_nom = %0d", rises[1]);
            $display("false_alarms_fast = %0d", rises[2]);
            $display("short_windows = %0d", short_windows);
            $display("short_matches = %0d", rises[3]);
            $display("interval_err_us = %.4f", ivl_err_max / 1000.0);
            $display("glitches = %0d", glitches);
        end
        $display("# lofter_pre_model_tb: end");
        $finish;
    end
endmodule
