`timescale 1ns/1ps
// lofter_osc_model: behavioural model of the correlator's oscillator lofter_osc, for the model bench's runs of
// the correlator (model/lofter_pre_model_tb.sv). It models the block's interface as the part 5 design gives it,
// not its transistors:
//
//   frequency  f = F_NOM (1 + TRIM_ERR)        800 kHz nominal, TRIM_ERR the error left after trimming
//   start      the first edge is rising, START_MIN_NS to START_MAX_NS after osc_en rises (drawn uniformly
//              from SEED at each start; the block's bound is 2 us)
//   stop       osc_en low stops it only in its low phase: a high phase under way is finished, and no rising
//              edge follows once osc_en has fallen; a new rise of osc_en starts it again with a new delay
module lofter_osc_model #(
    parameter real    F_NOM        = 800.0e3,   // Hz
    parameter real    TRIM_ERR     = 0.0,       // fractional frequency error after trimming
    parameter real    START_MIN_NS = 100.0,
    parameter real    START_MAX_NS = 2000.0,
    parameter integer SEED         = 1
) (
    input  logic osc_en,
    output logic clk_osc
);
    localparam real HALF_NS = 0.5e9 / (F_NOM * (1.0 + TRIM_ERR));

    integer seed = SEED;
    logic   fell = 1'b0;    // osc_en has fallen since the last rising edge of clk_osc
    real    start_ns;

    initial clk_osc = 1'b0;

    always @(negedge osc_en)
        fell = 1'b1;

    always @(posedge osc_en) begin
        while (osc_en === 1'b1) begin
            start_ns = START_MIN_NS + (START_MAX_NS - START_MIN_NS) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
            #(start_ns);
            fell = 1'b0;
            while (osc_en === 1'b1 && !fell) begin
                clk_osc = 1'b1;
                #(HALF_NS);
                clk_osc = 1'b0;
                #(HALF_NS);
            end
            // stopped in its low phase; osc_en may already be high again (fell and rose within the phase)
        end
    end
endmodule
