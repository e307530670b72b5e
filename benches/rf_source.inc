* The bench's OOK signal generator and the 50 ohm port (board side, off the IP): hand-written.
* Needs .param vemf (the generator's EMF amplitude), tb (burst start), and the bits b0..b3 (0 or 1).
.param tbit=10u tedge=20n
* Envelope: each bit's carrier switched with 20 ns edges (a real OOK modulator), bits from tb.
venv env 0 pwl(0 0 {tb} 0
+ {tb+tedge} {b0} {tb+tbit} {b0} {tb+tbit+tedge} {b1} {tb+2*tbit} {b1} {tb+2*tbit+tedge} {b2}
+ {tb+3*tbit} {b2} {tb+3*tbit+tedge} {b3} {tb+4*tbit} {b3} {tb+4*tbit+tedge} 0)
.include rf_carrier.inc
