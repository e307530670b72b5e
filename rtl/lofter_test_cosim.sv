`timescale 1ns/1ps
// lofter_test_cosim: lofter_test with one input vector and one output vector, for ngspice's d_cosim
// (simulation "ivlng"). The Icarus shim maps the d_cosim pins to each vector MSB first: the first pin of
// the instance's input list is pins_in[7], the last pins_in[0]; likewise for the outputs.
//   pins_in  [7] rst_n  [6] tclk  [5] tcs_n  [4] tsi  [3] wake  [2] bias_ok  [1] clk_osc  [0] wake_clr
//   pins_out [9] tso    [8] mux_en  [7] mux_sel[1]  [6] mux_sel[0]  [5] osc_en  [4] trim[3]  [3] trim[2]
//            [2] trim[1]  [1] trim[0]  [0] wake_valid
// So the d_cosim instance lists [rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr]
// [tso mux_en mux_sel1 mux_sel0 osc_en trim3 trim2 trim1 trim0 wake_valid].
module lofter_test_cosim (
    input  wire [7:0] pins_in,
    output wire [9:0] pins_out
);
    logic       tso;
    logic       mux_en;
    logic [1:0] mux_sel;
    logic       osc_en;
    logic [3:0] trim;
    logic       wake_valid;

    lofter_test u_test (
        .rst_n      (pins_in[7]),
        .tclk       (pins_in[6]),
        .tcs_n      (pins_in[5]),
        .tsi        (pins_in[4]),
        .wake       (pins_in[3]),
        .bias_ok    (pins_in[2]),
        .clk_osc    (pins_in[1]),
        .wake_clr   (pins_in[0]),
        .tso        (tso),
        .mux_en     (mux_en),
        .mux_sel    (mux_sel),
        .osc_en     (osc_en),
        .trim       (trim),
        .wake_valid (wake_valid)
    );

    assign pins_out = {tso, mux_en, mux_sel, osc_en, trim, wake_valid};
endmodule
