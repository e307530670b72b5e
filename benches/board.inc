* The board and the tester around the receiver (bench parts, off the IP): hand-written.
* lofter_match: 50 ohm port to rf_in through the L-match, designed at typical from the input admittance of
* lofter_front with its pad (Y = 2.03 mS + j 0.95 mS at 433.92 MHz, schematic): series C 2.63 pF from the
* port, shunt coil 50.2 nH at the pad with its loss for Q 30 at the carrier (4.6 ohm in series), and the
* pad with its ESD diodes and bond wire, estimated at 200 fF. The coil is the common-gate stage's DC return.
.subckt lofter_match port pad vss
Cser port pad 2.63p
Lsh pad lsr 50.2n
Rsh lsr vss 4.56
Cpad pad vss 200f
.ends lofter_match
