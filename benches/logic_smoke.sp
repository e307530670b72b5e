Lofter logic smoke: the test logic through its d_cosim bridge, written, counting three wake pulses, read
* Needs the compiled logic: make rtl. Run: signoff sim signoff/lofter.toml logic_smoke --corner tt
* Tester (benches/tester_smoke.inc): rst_n low until 1.0 us; tclk 10 MHz from 1.9 to 8.0 us; write frame
* 0x400e at 2.0 us (cnt_en 1, mux_en 1, mux_sel 2); read frame at 6.0 us. Three wake pulses at 4.0, 4.5
* and 5.0 us, so the read frame should return {bias_ok 1, wake 0, cnt_en 1, 0, count 3} = 0xa003.
* Figures (benches/post_logic_smoke.py): count, mux_en_ok, mux_sel_ok, unknown_outputs. Each output is
* written both at the port and at the logic's side of its buffer (xlogic.lg_*), where the bridge shows an
* unknown from the logic as vdd/2; the buffer's gain can carry that level to a rail at the port.

.include lofter_logic.inc
.include tester_smoke.inc

vdd vdd 0 {vdd}

xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok 0 0 tso mux_en mux_sel0 mux_sel1 osc_en trim0 trim1 trim2
+ trim3 wake_valid lofter_logic

* Tester pads: bond pad, ESD diodes and probe needle, about 1 pF each (estimate).
cpad_rst_n rst_n 0 1p
cpad_tclk  tclk  0 1p
cpad_tcs_n tcs_n 0 1p
cpad_tsi   tsi   0 1p

* wake: three 200 ns pulses with 2 ns edges through 1 kohm, a stand-in for lofter_cmp's output inverter.
vwake wake_src 0 pwl(0 0 4u 0 4.002u {vdd} 4.2u {vdd} 4.202u 0 4.5u 0 4.502u {vdd} 4.7u {vdd} 4.702u 0
+ 5u 0 5.002u {vdd} 5.2u {vdd} 5.202u 0)
rwake wake_src wake 1k
* bias_ok: rises at 1.5 us, after reset, through 1 kohm (lofter_bias's output stage stand-in).
vbias_ok bias_ok_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
rbias_ok bias_ok_src bias_ok 1k

* Loads. tso runs to the chip's output pad: about 50 fF of route (estimate) into the pad driver's input,
* stood in for by a kit buffer. mux_en and mux_sel drive lofter_mux's control inputs: about 20 fF of route
* (estimate) into a small gate each, stood in for by a kit buffer.
ctso_wire tso 0 50f
xld_tso tso 0 0 vdd vdd ld_tso sky130_fd_sc_hd__buf_1
cld_tso ld_tso 0 2f
cmux_en_wire mux_en 0 20f
xld_mux_en mux_en 0 0 vdd vdd ld_mux_en sky130_fd_sc_hd__buf_1
cld_mux_en ld_mux_en 0 2f
cmux_sel0_wire mux_sel0 0 20f
xld_mux_sel0 mux_sel0 0 0 vdd vdd ld_mux_sel0 sky130_fd_sc_hd__buf_1
cld_mux_sel0 ld_mux_sel0 0 2f
cmux_sel1_wire mux_sel1 0 20f
xld_mux_sel1 mux_sel1 0 0 vdd vdd ld_mux_sel1 sky130_fd_sc_hd__buf_1
cld_mux_sel1 ld_mux_sel1 0 2f

* 2 ns steps at most, so a level between the rails shows for what it lasts.
.tran 0.1n 8u 0 2n

.control
run
wrdata logic_smoke.txt v(vdd) v(rst_n) v(tclk) v(tcs_n) v(tsi) v(tso) v(mux_en) v(mux_sel0) v(mux_sel1)
+ v(xlogic.lg_tso) v(xlogic.lg_mux_en) v(xlogic.lg_mux_sel0) v(xlogic.lg_mux_sel1)
.endc
.end
