step: no wake on a 50 mV supply step after start-up, input terminated
* 10 us supply ramp; after start-up the supply steps up by 50 mV at 40 us and back down at 60 us, each with a
* 100 ns edge (a regulator's load step), through 0.5 ohm with 1 nF of board decoupling. The test-mux controls
* sit low, as the test logic holds them after reset. wake_edges counts wake transitions from 30 to 80 us.
.include ../cells/lofter_rx.spice
.include board.inc
vsup vsup 0 pwl(0 0 10u {vdd} 40u {vdd} 40.1u {vdd+0.05} 60u {vdd+0.05} 60.1u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
.save v(wake) v(vdd) v(bias_ok) v(xdut.det_out) v(xdut.rep_out)
.control
tran 20n 80u
let dd = v(xdut.det_out) - v(xdut.rep_out)
linearize v(vdd) v(wake) v(bias_ok) dd
wrdata step.txt v(vdd) v(wake) v(bias_ok) dd
.endc
.end
