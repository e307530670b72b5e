`timescale 1ns/1ps
// lofter_test_cosim: lofter_test with one input vector and one output vector, for ngspice's d_cosim
// (simulation "ivlng"). The Icarus shim maps the d_cosim pins to each vector MSB first: the first pin of
// the instance's input list is pins_in[5], the last pins_in[0]; likewise for the outputs.
//   pins_in  [5] rst_n  [4] tclk  [3] tcs_n  [2] tsi  [1] wake  [0] bias_ok
//   pins_out [3] tso    [2] mux_en  [1] mux_sel[1]  [0] mux_sel[0]
// So the d_cosim instance lists [rst_n tclk tcs_n tsi wake bias_ok] [tso mux_en mux_sel1 mux_sel0].
module lofter_test_cosim (
    input  wire [5:0] pins_in,
    output wire [3:0] pins_out
);
    logic       tso;
    logic       mux_en;
    logic [1:0] mux_sel;

    lofter_test u_test (
        .rst_n   (pins_in[5]),
        .tclk    (pins_in[4]),
        .tcs_n   (pins_in[3]),
        .tsi     (pins_in[2]),
        .wake    (pins_in[1]),
        .bias_ok (pins_in[0]),
        .tso     (tso),
        .mux_en  (mux_en),
        .mux_sel (mux_sel)
    );

    assign pins_out = {tso, mux_en, mux_sel};
endmodule
