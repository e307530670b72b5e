`timescale 1ns/1ps
// lofter_rx_model_tb: the model bench's runs of the real-number model (benches/model_bench.py, signoff bench
// "model"), which passes every parameter with iverilog -P: the model's own, from its block runs at the
// bench's corner, and the run's.
//
// MODE 0, ramp: p_w is off up to T0_US, then rises in dBm at SLOPE_DB_PER_US from P0_DBM. The run prints the
//   level at wake's first rising edge (threshold_dbm) and ends there; with no edge by STOP_US it prints
//   '# no wake edge' and no figure.
// MODE 1, bits: IDLE_US off, then NBITS bits of a 9-bit maximal-length sequence (x^9 + x^5 + 1, all ones at
//   the start) at BIT_US each, the carrier on at P_BIT_DBM for a 1 and off for a 0. wake is sampled SAMPLE_US
//   into each bit, as the burst bench samples it, and compared with the bit sent. Every rising edge of wake
//   from the first bit's start is counted too, in total and within each bit, since a sample once a bit
//   cannot see extra edges (chatter near the threshold), which the test counter counts. The run prints
//   bits, ones, bit_errors, wake_edges (rising edges of wake), sent_rises (rising edges of the bits sent,
//   0 then 1, the idle counting as 0: what wake_edges would be with no error) and edges_per_bit_max (the
//   most rising edges of wake within one bit).
// p_w changes 5 ns after the model's 10 ns steps, so every step sees a settled input. en (bias_ok) is high.
module lofter_rx_model_tb #(
    parameter integer MODE            = 0,
    parameter real    T0_US           = 5.0,
    parameter real    P0_DBM          = -46.0,
    parameter real    SLOPE_DB_PER_US = 0.5,
    parameter real    STOP_US         = 20.0,
    parameter real    IDLE_US         = 20.0,
    parameter integer NBITS           = 1000,
    parameter real    BIT_US          = 10.0,
    parameter real    SAMPLE_US       = 8.0,
    parameter real    P_BIT_DBM       = -43.0,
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
    parameter integer SEED     = 1
);
    real  p_w = 0.0;
    logic wake;

    lofter_rx_model #(
        .G(G), .DET_LNI0(DET_LNI0), .K(K), .N_SLOPE(N_SLOPE), .UT(UT), .X0(X0), .A(A), .FP(FP), .VOS(VOS),
        .VOUT_HI(VOUT_HI), .VOUT_LO(VOUT_LO), .TRIP_UP(TRIP_UP), .TRIP_DN(TRIP_DN), .EN_NOISE(EN_NOISE),
        .SEED(SEED)
    ) dut (
        .p_w  (p_w),
        .en   (1'b1),
        .wake (wake)
    );

    function automatic real watts(input real dbm);
        watts = 1.0e-3 * (10.0 ** (dbm / 10.0));
    endfunction

    real    p_dbm;
    integer k, bit_errors, ones;
    logic [8:0] lfsr;
    logic       b;
    logic       b_last = 1'b0;

    // wake's rising edges in the bit run: in total and in the bit under way
    logic   counting = 1'b0;
    integer wake_edges = 0, bit_edges = 0, edges_per_bit_max = 0, sent_rises = 0;
    always @(posedge wake)
        if (counting) begin
            wake_edges = wake_edges + 1;
            bit_edges = bit_edges + 1;
        end

    initial begin
        if (MODE == 0) begin
            #(T0_US * 1000.0 - 5.0);
            while ($realtime < STOP_US * 1000.0 && wake !== 1'b1) begin
                #10.0;
                p_dbm = P0_DBM + SLOPE_DB_PER_US * ($realtime / 1000.0 - T0_US);
                p_w = watts(p_dbm);
            end
            if (wake === 1'b1) begin
                // the level that the model's step at the edge saw: set 5 ns before it
                $display("threshold_dbm = %.4f", p_dbm - SLOPE_DB_PER_US * 0.010);
                $display("edge_us = %.4f", $realtime / 1000.0 - 5.0e-3);
            end else
                $display("# no wake edge");
        end else begin
            bit_errors = 0;
            ones = 0;
            lfsr = 9'h1ff;
            #(IDLE_US * 1000.0 - 5.0);
            counting = 1'b1;
            for (k = 0; k < NBITS; k = k + 1) begin
                b = lfsr[8];
                lfsr = {lfsr[7:0], lfsr[8] ^ lfsr[4]};
                p_w = b ? watts(P_BIT_DBM) : 0.0;
                ones = ones + b;
                if (b && !b_last)
                    sent_rises = sent_rises + 1;
                b_last = b;
                #(SAMPLE_US * 1000.0);
                if (wake !== b)
                    bit_errors = bit_errors + 1;
                #((BIT_US - SAMPLE_US) * 1000.0);
                if (bit_edges > edges_per_bit_max)
                    edges_per_bit_max = bit_edges;
                bit_edges = 0;
            end
            counting = 1'b0;
            $display("bits = %0d", NBITS);
            $display("ones = %0d", ones);
            $display("bit_errors = %0d", bit_errors);
            $display("wake_edges = %0d", wake_edges);
            $display("sent_rises = %0d", sent_rises);
            $display("edges_per_bit_max = %0d", edges_per_bit_max);
        end
        $display("# lofter_rx_model_tb: end");
        $finish;
    end
endmodule
