`timescale 1ns/1ps
// lofter_rx_model: real-number model of the Lofter receiver, from the 50 ohm RF port to wake.
//
//   port       V_p = sqrt(2 R0 P)                      peak port voltage of the available power P into R0
//   front end  a   = G V_p                             detector gate swing (match, common-gate stage, C_c)
//   detector   dV  = K a^2                             square law              (DET_LNI0 = 0)
//              dV  = UT ln I0(a / (N_SLOPE UT))        weak-inversion follower (DET_LNI0 = 1)
//              v_d = X0 + dV                           det_out - rep_out; X0 is the designed idle imbalance
//   baseband   v_o' = A (v_d + v_n) + VOS,  clipped to VOUT_LO .. VOUT_HI
//              dv_o/dt = 2 pi FP (v_o' - v_o)          one pole; v_o = out - ref
//   comparator wake rises when v_o > TRIP_UP, falls when v_o < TRIP_DN, and is held low while en is low
//   noise      v_n: white Gaussian at the baseband input, EN_NOISE V/sqrt(Hz), drawn every DT from SEED
//
// p_w is the carrier's envelope: the model has no carrier, so it steps at DT (10 ns: 90 steps per baseband
// time constant) and takes the detector's output as settled at each step. The detector's own time constant
// (C_h U_T / I_det, tens of ns) is left out: the baseband pole sets the bandwidth.
// Every default below is a figure of the model bench's block runs at typical (1.8 V, 27 C; benches/
// model_bench.py, signoff bench "model", run of `signoff sim signoff/lofter.toml model --corner tt` on
// 2026-12-25, lofter_front extracted, the other blocks on their schematics); the bench itself passes the
// figures of its own run to every model run it makes. A and VOS are the tangent of the baseband's DC transfer
// where out - ref meets TRIP_UP, so the static threshold is exact there.
module lofter_rx_model #(
    parameter real    R0       = 50.0,       // ohm, the port's reference
    parameter real    G        = 24.45,      // V/V, detector gate swing over the peak port voltage
    parameter integer DET_LNI0 = 1,          // detector law: 1 the ln I0 form, 0 the square law
    parameter real    K        = 4.234,      // 1/V, square-law coefficient (the fit's, kept for DET_LNI0 = 0)
    parameter real    N_SLOPE  = 1.394,      // slope factor of the ln I0 form
    parameter real    UT       = 25.86e-3,   // V, kT/q at the corner's temperature
    parameter real    X0       = -9.569e-3,  // V, det_out - rep_out with no carrier
    parameter real    A        = 75.97,      // V/V, baseband gain (tangent at the rising trip)
    parameter real    FP       = 184.0e3,    // Hz, baseband pole (.ac)
    parameter real    VOS      = -6.9e-6,    // V, the tangent's out - ref at det_out = rep_out
    parameter real    VOUT_HI  = 0.753,      // V, highest out - ref
    parameter real    VOUT_LO  = -0.692,     // V, lowest out - ref
    parameter real    TRIP_UP  = 19.71e-3,   // V, comparator's rising trip, out - ref
    parameter real    TRIP_DN  = -20.08e-3,  // V, comparator's falling trip, out - ref
    parameter real    EN_NOISE = 0.0,        // V/sqrt(Hz), input-referred white noise at the baseband (off;
                                             // the bench's bit run sets its .noise estimate, 284 nV/sqrt(Hz))
    parameter integer SEED     = 1,          // seed of the noise sequence
    parameter real    DT       = 10.0e-9     // s, time step
) (
    input  real  p_w,    // available power at the RF port, W (the carrier's envelope; 0 is off)
    input  logic en,     // bias_ok: the comparator is enabled
    output logic wake
);
    localparam real PI = 3.141592653589793;
    // One pole stepped at DT: v_o moves by the fraction ALPHA of its distance to v_o' each step (exact for a
    // target held over the step).
    localparam real ALPHA = 1.0 - $exp(-2.0 * PI * FP * DT);
    // Noise: white density EN_NOISE held over DT is a sample of sigma EN_NOISE / sqrt(2 DT) (its power over
    // the band up to 1 / (2 DT) equals EN_NOISE^2 / (2 DT)); the pole then shapes it.
    localparam real SIGMA_N = EN_NOISE / $sqrt(2.0 * DT);
    localparam integer NSCALE = 1000000;       // $dist_normal is integer: draw in millionths of sigma

    real    a;      // detector gate swing, V peak
    real    dv;     // detector output change, V
    real    v_d;    // det_out - rep_out, V
    real    v_n;    // baseband input noise, V
    real    v_t;    // baseband output target, V
    real    v_o;    // baseband out - ref, V
    integer seed;

    // ln I0(x) by its power series, summed until a term adds less than 1e-12 of the sum (x is a few units here).
    function automatic real ln_i0(input real x);
        real term, sum;
        integer k;
        begin
            term = 1.0;
            sum = 1.0;
            k = 1;
            while (term > 1.0e-12 * sum && k < 200) begin
                term = term * (x / 2.0) * (x / 2.0) / (k * k);
                sum = sum + term;
                k = k + 1;
            end
            ln_i0 = $ln(sum);
        end
    endfunction

    // (if-else, not ?: : Icarus 13 crashes on a ?: between two real function calls)
    function automatic real detector(input real swing);
        if (DET_LNI0 != 0)
            detector = UT * ln_i0(swing / (N_SLOPE * UT));
        else
            detector = K * swing * swing;
    endfunction

    function automatic real clip(input real v);
        clip = v > VOUT_HI ? VOUT_HI : (v < VOUT_LO ? VOUT_LO : v);
    endfunction

    initial begin
        seed = SEED;
        v_o  = clip(A * X0 + VOS);   // idle: no carrier, settled
        wake = 1'b0;
    end

    // The detector's output depends on p_w alone: it is worked out again only when p_w has changed since the
    // last step (the series of ln_i0 is most of a step's time, and p_w holds over many steps).
    real  p_seen;
    logic seen = 1'b0;

    always #(DT * 1.0e9) begin
        if (!seen || p_w != p_seen) begin
            seen   = 1'b1;
            p_seen = p_w;
            a   = G * $sqrt(2.0 * R0 * (p_w > 0.0 ? p_w : 0.0));
            if (a > 0.0)
                dv = detector(a);
            else
                dv = 0.0;
            v_d = X0 + dv;
        end
        if (EN_NOISE > 0.0)
            v_n = SIGMA_N * $dist_normal(seed, 0, NSCALE) / NSCALE;
        else
            v_n = 0.0;
        v_t = clip(A * (v_d + v_n) + VOS);
        v_o = v_o + ALPHA * (v_t - v_o);
        if (en !== 1'b1)
            wake = 1'b0;
        else if (!wake && v_o > TRIP_UP)
            wake = 1'b1;
        else if (wake && v_o < TRIP_DN)
            wake = 1'b0;
    end
endmodule
