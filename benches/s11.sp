s11: input reflection at 433.92 MHz through the L-match, the whole receiver biased by its own lofter_bias
* A 50 ohm port with an AC EMF of 2 V: S11 = (Z - 50)/(Z + 50) = 2 v(port)/E - 1 = v(port) - 1.
* The match and pad are the board's (board.inc), designed once at typical; S11 moves with the corner as
* the common-gate stage's input moves (1/(gm + gmb), held by the constant-gm bias).
.include ../cells/lofter_rx.spice
.include board.inc
vdd vdd 0 {vdd}
Vgen emf 0 dc 0 ac 2
Rport emf port 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
.control
ac lin 23 380e6 490e6
wrdata s11.txt v(port)
.endc
.end
