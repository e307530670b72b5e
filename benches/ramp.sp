ramp: bias_ok and wake on a slow supply ramp, input terminated
* Rows supply_ok_level (ramp.vdd_at_ok_v) and ramp_wake (ramp.wake_edges). A 200 us supply ramp from 0 to
* {vdd}, held to 240 us, then a 100 us ramp down to 1.2 V (below the operating range, where bias_ok must fall).
* bias_ok must wait for the supply to enter its operating range (lofter_bias's supply detector), and wake must
* not move. The test-mux controls sit low, as the test logic holds them in reset; no test logic is needed.
* The post script benches/post_ramp.py makes the figures from ramp.txt.
.include ../cells/lofter_rx.spice
.include board.inc
* Board supply through 2 ohm with 1 nF of decoupling, as in the start-up bench.
vsup sup 0 pwl(0 0 200u {vdd} 240u {vdd} 340u 1.2)
rsup sup vdd 2
cdec vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
* bias_ok also runs to the test logic: a kit buffer as its input, and 20 fF of wire
xb bias_ok 0 0 vdd vdd bok_buf sky130_fd_sc_hd__buf_1
cwok bias_ok 0 20f
.save v(vdd) v(bias_ok) v(wake)
.tran 100n 340u 0 100n
.control
run
wrdata ramp.txt v(vdd) v(bias_ok) v(wake)
.endc
.end
