`timescale 1ns/1ps
// lofter_test_port: the serial test port. 16-bit frames, MSB first, while tcs_n is low;
// tsi is sampled on the rising tclk, tso changes on the falling tclk.
//
// Frame in:  [15:14] command (2'b01 write, 2'b10 read, others do nothing), [13:12] ignored,
//            [11:10] cnt_src, [9] osc_on, [8] pre_en, [7:4] trim, [3] cnt_en, [2] mux_en, [1:0] mux_sel.
//   Every register is 0 after rst_n: the correlator's mode off (pre_en), the oscillator not forced on
//   (osc_on), the counter on wake's edges (cnt_src), trim code 0.
//   A write takes effect when tcs_n rises after exactly 16 rising tclk edges. A short frame (fewer than
//   16 edges, none included) or a long one (more than 16) writes nothing and leaves every register as it
//   was. A read writes nothing; it is the frame in which the tester reads tso.
// Frame out: frame_out is captured when tcs_n falls and shifted out on tso in every frame, MSB first:
//   bit 15 is on tso from tcs_n's fall (before the first rising tclk), bit 15-k after the k-th falling
//   tclk, and tso is 0 after the 16th falling edge, so between frames, and in reset. After a frame with no
//   tclk edge at all, tso keeps bit 15 until the next frame's first falling edge.
//
// Clocking. Four edges clock the port: the rising tclk (shift in), the falling tclk (bit pointer of the
// frame out), the falling tcs_n (capture of the frame out, and frame_tog, which steps at each frame's
// start) and the rising tcs_n (write register). None of them reads a flop that moves near its own edge,
// given the tester's framing: tcs_n falls and rises with tclk low, a quarter tclk period (25 ns at 10 MHz)
// or more from its edges, the usual timing of a serial port with the clock idle low and data sampled on
// the rising edge. The tclk sides know a new frame has begun when frame_tog differs from the copy they
// took at their last edge, so no flop needs tcs_n as a reset: rst_n is the only asynchronous reset, and
// it clears every flop.
module lofter_test_port (
    input  logic        rst_n,
    input  logic        tclk,
    input  logic        tcs_n,
    input  logic        tsi,
    input  logic [15:0] frame_out,
    output logic        tso,
    output logic        cnt_en,
    output logic        mux_en,
    output logic [1:0]  mux_sel,
    output logic [3:0]  trim,
    output logic        pre_en,
    output logic        osc_on,
    output logic [1:0]  cnt_src
);
    localparam logic [1:0] CMD_WRITE  = 2'b01;
    localparam logic [4:0] FRAME_BITS = 5'd16;

    logic        frame_tog;  // steps when tcs_n falls: a new frame for the tclk sides
    logic [15:0] frame_q;    // frame out, captured when tcs_n falls

    logic        seen_in;    // frame_tog as of the last rising tclk in a frame
    logic [4:0]  bits_in;    // rising tclk edges in the current frame, saturating at 16
    logic [15:0] shift_in;   // the last 16 bits in, MSB first
    logic        frame_ok;   // the current frame has had exactly 16 rising edges

    logic        seen_out;   // frame_tog as of the last falling tclk in a frame
    logic [4:0]  bits_out;   // falling tclk edges in the current frame, saturating at 16

    logic        new_in;
    logic        new_out;
    logic [4:0]  bits_in_before;

    assign new_in  = frame_tog != seen_in;
    assign new_out = frame_tog != seen_out;
    assign bits_in_before = new_in ? 5'd0 : bits_in;

    // Start of a frame: capture the frame out and step the frame token. After a frame with no rising tclk
    // the token is still ahead of seen_in, and it stays so: the next frame is then new to both tclk sides,
    // however many empty frames came between.
    always_ff @(negedge tcs_n or negedge rst_n) begin
        if (!rst_n) begin
            frame_tog <= 1'b0;
            frame_q   <= '0;
        end else begin
            if (frame_tog == seen_in)
                frame_tog <= ~frame_tog;
            frame_q <= frame_out;
        end
    end

    // Frame in, on the rising tclk while tcs_n is low.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            seen_in  <= 1'b0;
            bits_in  <= '0;
            shift_in <= '0;
            frame_ok <= 1'b0;
        end else if (!tcs_n) begin
            seen_in  <= frame_tog;
            if (bits_in_before != FRAME_BITS)
                bits_in <= bits_in_before + 5'd1;
            else
                bits_in <= FRAME_BITS;
            shift_in <= {shift_in[14:0], tsi};
            frame_ok <= bits_in_before == FRAME_BITS - 5'd1;
        end
    end

    // Write register, when tcs_n rises after a complete write frame. A frame with no rising tclk leaves
    // seen_in behind frame_tog, so it writes nothing either.
    always_ff @(posedge tcs_n or negedge rst_n) begin
        if (!rst_n) begin
            cnt_en  <= 1'b0;
            mux_en  <= 1'b0;
            mux_sel <= 2'b00;
            trim    <= 4'b0000;
            pre_en  <= 1'b0;
            osc_on  <= 1'b0;
            cnt_src <= 2'b00;
        end else if (frame_ok && !new_in && shift_in[15:14] == CMD_WRITE) begin
            cnt_en  <= shift_in[3];
            mux_en  <= shift_in[2];
            mux_sel <= shift_in[1:0];
            trim    <= shift_in[7:4];
            pre_en  <= shift_in[8];
            osc_on  <= shift_in[9];
            cnt_src <= shift_in[11:10];
        end
    end

    // Frame out: the bit pointer moves on the falling tclk while tcs_n is low.
    always_ff @(negedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            seen_out <= 1'b0;
            bits_out <= FRAME_BITS;
        end else if (!tcs_n) begin
            seen_out <= frame_tog;
            if (new_out)
                bits_out <= 5'd1;
            else if (bits_out != FRAME_BITS)
                bits_out <= bits_out + 5'd1;
        end
    end

    // Bit 15 from tcs_n's fall until the first falling tclk, then bit 15-k after the k-th falling edge.
    assign tso = new_out ? frame_q[15] : (bits_out[4] ? 1'b0 : frame_q[~bits_out[3:0]]);
endmodule
