signature: the whole receiver with lofter_osc and the correlator, the Manchester preamble signature at {prf_dbm} dBm
* A recorded run outside CI (make signature; design notes, Manchester preamble correlator): the signature on
* transistors end to end, carrier included, where CI's correlator bench drives a carrier-free wake.
* The burst benches' body (burst_body.inc: supply, receiver, lofter_osc, test logic in d_cosim with kit buffers
* on its bridges, tester and host loads) with the signature's envelope in place of the four-bit burst.
* Tester (tester_signature.inc, generated): rst_n low until 12 us; one write frame at 20 us, pre_en = 1 and the
* trim field from .param trim, the code that the tester's trim gives at the corner's process (bench osc:
* 9 typical, 14 slow); then tclk stopped.
* Signature from tb = 25 us, chips of 10 us: lead-in 1010, then W = 11100011010010110110011011, then the carrier
* off. The correlator must raise wake_valid once, a few clocks after the last falling edge of wake.
.include ../cells/lofter_rx.spice
.include board.inc
.include lofter_logic.inc
.param trim={trim}
.include tester_signature.inc
.param tb=25u tbit=10u tedge=20n
* Envelope: the carrier switched with 20 ns edges at the chips' boundaries (rises at chips 0 2 4 10 13 16 18 21
* 25 28, falls at 1 3 7 12 14 17 20 23 27 30).
venv env 0 pwl(
+ 0 0 {tb} 0 {tb+tedge} 1 {tb+1*tbit} 1 {tb+1*tbit+tedge} 0
+ {tb+2*tbit} 0 {tb+2*tbit+tedge} 1 {tb+3*tbit} 1 {tb+3*tbit+tedge} 0 {tb+4*tbit} 0
+ {tb+4*tbit+tedge} 1 {tb+7*tbit} 1 {tb+7*tbit+tedge} 0 {tb+10*tbit} 0 {tb+10*tbit+tedge} 1
+ {tb+12*tbit} 1 {tb+12*tbit+tedge} 0 {tb+13*tbit} 0 {tb+13*tbit+tedge} 1 {tb+14*tbit} 1
+ {tb+14*tbit+tedge} 0 {tb+16*tbit} 0 {tb+16*tbit+tedge} 1 {tb+17*tbit} 1 {tb+17*tbit+tedge} 0
+ {tb+18*tbit} 0 {tb+18*tbit+tedge} 1 {tb+20*tbit} 1 {tb+20*tbit+tedge} 0 {tb+21*tbit} 0
+ {tb+21*tbit+tedge} 1 {tb+23*tbit} 1 {tb+23*tbit+tedge} 0 {tb+25*tbit} 0 {tb+25*tbit+tedge} 1
+ {tb+27*tbit} 1 {tb+27*tbit+tedge} 0 {tb+28*tbit} 0 {tb+28*tbit+tedge} 1 {tb+30*tbit} 1
+ {tb+30*tbit+tedge} 0 )
.include rf_carrier.inc
.include burst_body.inc
* Solver: as burst.sp (reltol 1e-5, trtol 28 through xtrtol; device bypass at -40 and -43 dBm, within 0.65% of
* the deck without it on the detector swing, burst.sp's comment).
* KLU as the linear solver, as burst.sp.
.options reltol=1e-5 xtrtol=28 klu
.csparam pdbm_run={pdbm}
.save v(wake) v(vdd) v(env) v(wake_valid) v(osc_en) v(clk_osc)
.control
if pdbm_run > -45
  option bypass=1
end
tran 10n 340u
linearize v(vdd) v(wake) v(env) v(wake_valid) v(osc_en)
wrdata signature.txt v(vdd) v(wake) v(env) v(wake_valid) v(osc_en)
.endc
.end
