* The bench's OOK carrier generator and the 50 ohm port (board side, off the IP): hand-written.
* Needs .param vemf (the generator's EMF amplitude) and a node env, the envelope (0 off, 1 on) that switches
* the carrier: rf_source.inc (four bits) or the signature bench's own.
.param fc=433.92e6 r0=50
Brf rf_emf 0 v={vemf}*v(env)*sin(6.283185307179586*fc*time)
Rport rf_emf port {r0}
