Lofter corr: the preamble correlator with lofter_osc on transistors, the trim extremes in one timeline
* Run by benches/corr_bench.py behind signoff's header and netlist (bench corr: the timeline tester_corr.inc at
* every corner; bench corr_events: tester_corr_events.inc at typical); it sets @TIMELINE@, @CODE_SLOW@ and
* @CODE_FAST@ (the corner's slowest and fastest trim codes within 800 kHz +-10%, from the search deck
* benches/corr_search.sp), @T_STOP@ and, for corr_events, E4's edge at the timeout (te4, in its include).
* Needs make rtl.
* lofter_osc (schematic) clocks the test logic (rtl/lofter_test.sv with lofter_corr, in d_cosim through
* benches/lofter_logic.inc, kit buffers on every bridge): the logic's osc_en and trim[3:0] drive the oscillator,
* its clk_osc goes back into the logic. wake is a carrier-free logic level from a kit buffer (not the analog
* receiver) whose intervals carry the stated edge error of 1.5 us (the wake line's budget, guarded on the burst
* bench): in a case of sign + each high run is 1.5 us long and each low run 1.5 us short, in a case of sign -
* the reverse. bias_ok and wake_clr come from kit buffers too; the tester writes the port (pre_en, trim) through
* 50 ohm, and a write frame between cases, with the oscillator stopped, changes the code.
* The timelines are written by benches/gen_corr.py; benches/post_corr.py reads the waveforms against them.
* corr: S1 the signature and S2 the signature with one chip of W inverted at the slowest code, sign + (high runs
* 1.5 us long, low runs 1.5 us short); then the fastest code written, S3 the signature and B a 1011 burst at the
* fastest code, sign - (high runs short, low runs long). The classifier ignores the level, so this pairing
* meets every class bound: on the slowest clock the short low runs test each class's lower bound (one chip: a
* short 0, 8.5 us, 6.1 clocks at 720 kHz against 4; two chips: 00, 13.3 against 12; three: 000, 20.5 against
* 20), and on the fastest clock the long low runs test each upper bound (0: 11.5 us, 10.1 clocks at 880 kHz
* against 11; 00: 21.5 us, 18.92 against 19, the tightest; 000: 31.5 us, 27.7 against 28).
* corr_events (fastest code, sign -): E1 pre_en written low, E2 bias_ok low and E5 rst_n low, each at chip 12 of
* a signature cut to 16 chips; E3 wake_clr held through a match; E4 a wake edge at the predicted timeout; S4 a
* clean signature after them.
* Each case ends 4 us after the latest timeout its clock allows, so the next starts with the oscillator stopped
* (post_corr checks it).
* One transient only: d_cosim's Icarus process runs once ("This VVP simulation has already run and can not be
* reused" on a second analysis), so the code search is a deck of its own (benches/corr_search.sp).
* Steps at most 20 ns and reltol 1e-4, as bench osc (the oscillator's RC ramps): the period at tt, code 9 read
* 1270.5 ns, within 0.2% from cycle to cycle; at reltol 3e-4 it moved by 3%, at trtol 28 (xtrtol) by 2.5%.
* xtrtol=7 keeps trtol at 7 with the XSPICE devices (ngspice lowers it to 1 for them).
.options reltol=1e-4 xtrtol=7
.param code_slow=@CODE_SLOW@
.param code_fast=@CODE_FAST@
* each code's bits, into the trim slots of the write frames of that code (the timeline's include)
.param ts0={code_slow-2*floor(code_slow/2)} ts1={floor(code_slow/2)-2*floor(code_slow/4)}
.param ts2={floor(code_slow/4)-2*floor(code_slow/8)} ts3={floor(code_slow/8)}
.param tf0={code_fast-2*floor(code_fast/2)} tf1={floor(code_fast/2)-2*floor(code_fast/4)}
.param tf2={floor(code_fast/4)-2*floor(code_fast/8)} tf3={floor(code_fast/8)}

.include lofter_logic.inc
.include @TIMELINE@

vdd vdd 0 {vdd}

* Tester pads (tclk, tcs_n, tsi, rst_n): bond pad, ESD diodes and probe needle, about 1 pF each (estimate).
cpad_rst_n rst_n 0 1p
cpad_tclk  tclk  0 1p
cpad_tcs_n tcs_n 0 1p
cpad_tsi   tsi   0 1p

* wake, bias_ok and wake_clr: logic levels from kit buffers (the comparator's and the bias's output stages, the
* host's pad), 5 fF of wire each.
xwk  wk_src   0 0 vdd vdd wake     sky130_fd_sc_hd__buf_1
xbo  bias_src 0 0 vdd vdd bias_ok  sky130_fd_sc_hd__buf_1
xclr clr_src  0 0 vdd vdd wake_clr sky130_fd_sc_hd__buf_1
cwk  wake     0 5f
cbo  bias_ok  0 5f
cclr wake_clr 0 5f

xlogic vdd 0 rst_n tclk tcs_n tsi wake bias_ok clk_osc wake_clr tso mux_en mux_sel0 mux_sel1 osc_en trim0 trim1
+ trim2 trim3 wake_valid lofter_logic

* The oscillator: osc_en and trim from the logic's output buffers through 5 fF of wire each; clk_osc into the
* logic's input buffer through 5 fF.
xosc vdd 0 osc_en trim0 trim1 trim2 trim3 clk_osc lofter_osc
cen  osc_en 0 5f
ct0  trim0 0 5f
ct1  trim1 0 5f
ct2  trim2 0 5f
ct3  trim3 0 5f
cclk clk_osc 0 5f

* wake_valid to the host's pad: about 50 fF of route into the pad driver's input (a kit buffer). tso, mux_en and
* mux_sel are not used here: 20 fF of wire each (their kit buffers in lofter_logic drive them).
cwv wake_valid 0 50f
xld_wv wake_valid 0 0 vdd vdd ld_wv sky130_fd_sc_hd__buf_1
ctso tso 0 20f
cmen mux_en 0 20f
cms0 mux_sel0 0 20f
cms1 mux_sel1 0 20f

.save v(vdd) v(rst_n) v(tcs_n) v(wake) v(bias_ok) v(wake_clr) v(clk_osc) v(osc_en) v(wake_valid) v(trim0)
+ v(trim1) v(trim2) v(trim3) v(xlogic.lg_osc_en) v(xlogic.lg_wake_valid) v(xlogic.lg_trim0) v(xlogic.lg_trim1)
+ v(xlogic.lg_trim2) v(xlogic.lg_trim3)

.tran 20n @T_STOP@ 0 20n

.control
run
set wr_singlescale
wrdata corr_run.txt v(vdd) v(rst_n) v(tcs_n) v(wake) v(bias_ok) v(wake_clr) v(clk_osc) v(osc_en) v(wake_valid) v(trim0) v(trim1) v(trim2) v(trim3) v(xlogic.lg_osc_en) v(xlogic.lg_wake_valid) v(xlogic.lg_trim0) v(xlogic.lg_trim1) v(xlogic.lg_trim2) v(xlogic.lg_trim3)
.endc
.end
