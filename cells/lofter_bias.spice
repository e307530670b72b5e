* lofter_bias: constant-gm (beta-multiplier) bias of the Lofter receiver, with start-up, sourced bias currents,
* the detector gate bias vg_det and the bias_ok flag. Hand-written schematic, sky130A, 1.8 V devices.
* Figures below are from the schematic (benches startup, ramp and bias_loop, and device operating points at the
* four corners tt, ss_cold, ss_hot, ff_hot with the receiver's loads as in benches/startup.sp; "crossings" are
* the four crossing corners of crossings/lofter-crossings.toml, run outside CI).
*
* Ports
*   vdd vss   supply 1.62 to 1.98 V
*   ib_cg     8.8 uA at tt sourced into lofter_front's gate-bias replica stack (M1 and M2 scaled by 1/10)
*   ib_det    1.0 uA sourced into the detector sinks' diode (lofter_front)
*   ib_bb     2.0 uA sourced into lofter_bb's tail diode
*   ib_cmp    2.0 uA sourced into lofter_cmp's diode
*   ib_mux    1.0 uA sourced into lofter_mux's diode
*   vg_det    detector gate bias: V_lo (0.769 V at tt, the baseband pair's input common mode) plus Vgs of a replica
*             of the detector follower M3 (nfet W 20 L 0.5, bulk at vss) at 1 uA: 1.428 V at tt, 1.379 to
*             1.482 V over the corners (operating points; 1.365 to 1.508 V at the crossings, former sizing)
*   bias_ok   logic high once (1) the core is up and an RC (7.5 us) + Schmitt delay has passed and (2) the supply
*             is above the supply detector's trip: it rises with vdd at 1.47 V at tt (1.47 to 1.50 V over the
*             corners, bench ramp; 1.45 to 1.54 V at the crossings and sigma 18 to 20 mV over mismatch with the
*             former sizing) and falls again 66 to 68 mV lower. On a 10 us ramp the RC comes last: 15.8 us
*             after the ramp's start at tt, 13.0 to 18.7 us over the corners (bench startup). On a slow ramp the
*             supply comes last: bias_ok rises inside the ramp, at the trip, below the 1.62 V operating range
*             (200 us ramp, bench ramp). The delay runs only when the bias core starts from off: after a dip
*             below the trip that leaves the core running, bias_ok rises again at the trip with no delay.
* The sourced currents are the core's current mirrored (16 um of PMOS width per uA at L 8), so they move with
* the corner as a constant-gm core's current does: -25% at ss_cold, -2% at ss_hot, +37% at ff_hot (bench
* startup). That is what holds gm, and so 1/gm, in the receivers. They moved 1.7 to 2.9% from 1.62 to 1.98 V
* (former sizing). Mismatch: the core current's sigma is 3.2% at tt and 3.9% at ss_cold (40 fixed-seed
* samples, bench startup), set by Na's 2.4 um2 of gate (four units), Nb's 64 units and the mirror's 448 um2 a
* side; with one 0.6 um2 unit for Na and the mirror at L 4 it was 6.8% and 8.4% (same samples). At ss_cold
* that is 0.30 mV of the wake threshold's sigma (0.64 mV before), through ib_det.
*
* Core. The unit device is nfet_01v8 W 4 L 0.15, the device of the common-gate M1. Na is four units, two in
* parallel over two in parallel (the W/L of one unit, four times its gate), at 3.43 uA (0.86 uA per um of
* width), the current density of M1 (100 um at 90 uA) and of its replica (10 um at ib_cg, 8.8 uA). Nb is K =
* 16 such groups (64 units), with R (29.5 kohm) in its source. The loop holds gm(Na) R = 2.15 at tt, 2.07 to
* 2.21 over the corners (gm of the diode-connected Na from a replica at +-0.5 mV; the former single unit gave
* 2.15, 2.04 to 2.23 by the same measure): gm(Na) = 73 uS at tt, 63 uS at ss_cold, 62 uS at ss_hot, 84 uS at
* ff_hot, so R's own corner (+-14%) is all that is left in M1's 1/gm. Na runs in moderate inversion (gm/Id
* 21 /V at tt, as the single unit did), so K = 16 keeps the positive-feedback loop gain at -10.7 to -10.9 dB
* over the corners (bench bias_loop). A first cut with a 2 um unit at 1.75 uA and K = 8 gave -9 dB but a
* current sigma of 15% over mismatch; one 4 um unit and K = 16 halved it, and four units a branch halve it again.
* The units are stacked two high rather than drawn as one W 8 L 0.3 device: at L 0.3 the core current fell
* 23% from tt to ss_cold, against the 26% of the single L 0.15 unit that M1's own density asks for (operating
* points); the stack of L 0.15 units follows the single unit's current to 1.5% at every corner.
* Nca/Ncb (lvt, biased from branch A) hold Nb's drain at Na's drain voltage, so that Nb's DIBL does not move the
* core current with vdd (in a first cut without them it moved 13% from 1.62 to 1.98 V). The PMOS mirrors are
* pfet_01v8_lvt at L 8: pfet_01v8 needs about 1.2 V of Vsg at these densities, which does not fit at 1.62 V.
* Every device on pb is at L 8 and twice its former width (the core's pair and ib_det's source for their
* mismatch): a sourced output left at L 4 beside the L 8 diode reads 13 to 15% high (ib_cg 10.05 against
* 8.88 uA at tt, operating point), so all of them moved to L 8 at the same W/L, which also halves the sigma
* of each output's own ratio.
*
* Start-up. Mpw pulls k high while the core is off (its gate xa then sits at 0 V); k turns on Ms, which pulls
* the PMOS gate line pb down and forces current into both branches. Once the core runs, xa sits at 1.08 to
* 1.31 V, so Mpw (pfet_01v8, |Vth| near 1 V, two L 16 devices in series) is in weak inversion: 9 pA at tt,
* 6.3 nA (0.13% of the core current) at ff_hot (bench startup), 0.26% at ff, 1.98 V, 85 C with resistors
* high (crossing x_ff_hot_rchigh: the core current low and Mpw's leakage high); a single L 16 device gave
* 0.40% and 0.75% at ff_hot and there, with the former sizing. Mnd, a copy of Na's gate, holds k within a few
* mV of vss and Ms off. Should the core ever stop, xa falls and the start-up fires again: no latch, no state to
* lose. It starts the core within 7.7 to 9.4 us of a 10 us ramp's start at the four corners (bench startup;
* 6.8 to 8.9 us with the L 4 mirrors, whose pb line carried a quarter of today's gate), 7.6 to 9.7 us at the
* crossings (bias_ok 13.4 to 17.4 us there), and on the 200 us ramp.
*
* Supply detector. A divider of res_high_po (ratio exact over corners) puts dv = 0.546 vdd against Vgs of Msd at
* the 0.17 uA (nominal) that Psd mirrors from the core: Msd runs at the current density of the vg_det branch's
* lower device (strong inversion, where the constant-gm current's overdrive cancels the threshold's drift), so its
* Vgs, and the trip, hardly move with process or temperature (1.47 to 1.50 V over the corners); the resistor
* corner moves the core current, hence the trip, by 0.08 V between resistors low and high. Once the supply is up,
* Mph shorts 0.15 Mohm (3.4% of the divider): 66 to 68 mV of hysteresis (59 to 71 mV at the crossings, former
* sizing), so a 50 mV step does not toggle it. The trip lies 0.12 V (about 7 sigma) below 1.62 V at ss_hot,
* 0.075 V (3.8 sigma) at the worst crossing (ss, cold, resistors low; former sizing), and at or above 1.45 V,
* where the core, the sourced currents and vg_det's branch run and the receiver, enabled there on a slow ramp,
* makes no wake edge (bench ramp).
*
* Current at tt: core 6.85 uA (two branches), start-up 9 pA, bias_ok delay none (CMOS, no static path), vg_det
* branch 1.07 uA, supply detector 0.62 uA (divider 0.42 uA, Psd 0.20 uA). The sourced outputs (14.7 uA) are
* counted in the receiving blocks.

.subckt lofter_bias vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok
* The loop closes here: Na's gate/drain node drives Nb's gates. It is a connection of this wrapper so that the
* bias_loop bench can open it (Middlebrook injection) on the very same circuit.
xi vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok na na lofter_bias_open
.ends lofter_bias

* lofter_bias with its feedback connection brought out: na (Na's gate/drain, the loop's output) and ng (the
* gates of Nb's 64 units, the loop's input). lofter_bias ties them together.
.subckt lofter_bias_open vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok na ng

*** core: PMOS mirror, lvt, 16 um of width per uA at L 8 (Vsg 0.60 V at tt; 0.31 V of Vsd left to Mpa at ss_cold,
* Vdsat 0.10 V). Four times the former W 28 L 4 (448 um2 a side): the pair's mismatch sets the core current's
* branch ratio
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=8 ad=16.24 as=16.24 pd=112.58 ps=112.58
xpa xa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=8 ad=16.24 as=16.24 pd=112.58 ps=112.58
* cascodes, lvt W 24 L 0.5 (Vgs 0.54 V at tt with the body effect): Nca's diode sets xa = Vgs(Na) + Vgs(Nca),
* so Ncb holds db at Vgs(Na) (0.650 against 0.650 V at tt) and Nb's Vds (0.55 V) does not follow vdd
xnca xa xa na vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncb pb xa db vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Na: four units, two in parallel (xna1, xna2, which carry the branch's current) over two in parallel (xna3,
* xna4); the W/L of one unit, so M1's density, 0.86 uA per um at L 0.15 (3.43 uA at tt), at four times the gate
xna1 na na nam vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2 na na nam vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna3 nam na vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna4 nam na vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Nb: K = 16 groups of four, the same stack: 32 upper units (xnb1 to xnb32) over 32 lower (xnb33 to xnb64),
* written out one by one (each its own mismatch draw) and arrayed around Na's four units in layout
xnb1 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb5 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb6 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb7 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb8 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb9 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb10 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb11 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb12 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb13 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb14 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb15 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb16 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb17 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb18 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb19 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb20 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb21 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb22 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb23 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb24 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb25 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb26 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb27 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb28 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb29 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb30 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb31 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb32 db ng nbm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb33 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb34 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb35 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb36 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb37 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb38 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb39 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb40 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb41 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb42 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb43 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb44 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb45 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb46 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb47 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb48 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb49 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb50 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb51 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb52 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb53 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb54 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb55 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb56 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb57 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb58 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb59 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb60 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb61 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb62 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb63 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb64 nbm ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R = 29.5 kohm (4 x 7.37 kohm, res_high_po W 1.41): gm(Na) = 2.15 / R, core current 3.43 uA, ib_det 0.983 uA
* and ib_cg 8.76 uA at tt (the stack needed 1% more R than the single unit for the same ib_det)
xr1 s r1 vss sky130_fd_pr__res_high_po w=1.41 l=30.8
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=30.8
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=30.8
xr4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=30.8
* wire estimate: pb runs along the row of nine PMOS gates (about 10 pF at L 8, four times the 2.5 pF at L 4,
* mostly Cgs to vdd, make pb follow vdd: det_out - rep_out moves 2.0 to 3.1 mV on a 50 mV supply step over the
* corners, bench step, against 1.9 to 3.3 mV with the L 4 mirrors)
cwpb pb vss 15f

*** start-up
* Mpw: two L 16 devices in series (halves the leakage once the core runs; the kick starts the core as fast as
* one L 16 did); weak inversion (16 pA at tt, 9.3 nA at ff_hot) once xa is up
xpw1 kw xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpw2 k xa kw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Mnd: on Na's gate, can sink 0.26 uA once the core runs, so k sits within 5 mV of vss against Mpw
xnd k na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* k starts high with the supply ramp, so the start-up fires as soon as the devices conduct
xck vdd k sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Ms: pulls pb down while k is high (6 to 10 uA of kick at L 4); leakage only once k is low
xms pb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimate: xa runs from the core to Mpw
cwxa xa vss 3f

*** bias_ok: up = not k, then RC and a Schmitt trigger, then gated by the supply detector
xbup bu k vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbun bu k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RC: 760 kohm (4 x 190 kohm, res_high_po W 0.35) and 9.8 pF (mim 70 x 70): tau = 7.5 us at tt, thousands of
* times the gates' own time constants (about 1 ns). bu follows vdd from the core's start (about 7 us into the
* ramp); c reaches the Schmitt's rising threshold 5 us after the ramp's end at tt. The window is 10 to 20 us at
* every corner, and tau moves from 6.1 us (ff_hot) to 9.5 us (ss_hot) with R and C: 7.5 us centers the window
xrd1 bu d1 vss sky130_fd_pr__res_high_po w=0.35 l=190
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=190
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=190
xrd4 d3 c vss sky130_fd_pr__res_high_po w=0.35 l=190
xcd c vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* Schmitt trigger (six devices, inverting): Mn3 / Mp3 feed back onto the stacks' middle nodes, so a slow c gives
* one clean edge. Rising threshold 0.64 to 0.66 vdd, falling 0.37 to 0.42 vdd over the corners. L 4 holds the
* crowbar current of the slow crossing to 10 uA at most (18 to 84 uA at L 0.5), once, at start-up
xp1 pm c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 so c pm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp3 vss so pm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 so c nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 nm c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3 vdd so nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output NOR: bias_ok = not (so or lo), so bias_ok waits for the RC and for the supply detector. Drives a kit
* buf_1 input, the comparator's enable gate and about 20 fF of wire
xop1 no so vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xop2 bias_ok lo no vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
xon1 bias_ok so vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon2 bias_ok lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** supply detector: lo is high while vdd is below the trip (about 0.6 uA at tt)
* divider, about 4.4 Mohm (0.42 uA at 1.8 V): top 2.0 Mohm, of which the 0.15 Mohm segment xrs1 is shorted by
* Mph once the supply is up; bottom 2.4 Mohm. Same width throughout, so the ratio holds over corners
xrs1 vdd t1 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrs2 t1 dv vss sky130_fd_pr__res_high_po w=0.35 l=1847
xrs3 dv vss vss sky130_fd_pr__res_high_po w=0.35 l=2400
xph t1 lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* current comparator: Msd (gate dv) sinks against Psd (W 2.7 L 8: 0.17 uA nominal at 16 um per uA; 0.20 uA
* once q sits low). q falls when Msd's Vgs at Psd's current is reached: dv = 0.80 V, vdd = 1.47 V at tt.
* At L 8 Psd gains less current from its Vsd near the trip than the former W 1.2 L 4 did: at W 2.4 (0.15 uA
* nominal) it gave 173 against 195 nA there and the trip fell 28 mV (1.44 V at tt, 200 us ramp); W 2.7 gives
* the trip back (1.465 V at tt).
* Msd W 0.42 L 15 has the vg_det branch's lower device's current density (5.4 uA per W/L). Psd's mismatch and the
* core current's sigma gave 18 to 20 mV of sigma at the trip with the former W 1.2 L 4 Psd (10 fixed-seed
* samples, ss_hot and the ss cold resistors-low crossing)
xpsd q pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=8 ad=0.78 as=0.78 pd=5.98 ps=5.98
xnsd q dv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q high: supply low. Two inverters: qb at L 4 (q moves slowly on a slow ramp: the crowbar current stays under
* 0.6 uA at its crossing, 200 us ramp, tt, ss_cold, ff_hot), then lo
xq1p qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p lo qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n lo qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** vg_det: 1.07 uA branch at tt, all of it into the replica: the detector gate networks and the mux's T-switch
* draw no DC current from vg_det (the designed imbalance is a current on det_out, in lofter_front). Mpv (W 17.6
* L 8, the W/L of the former W 8.8 L 4) keeps 0.138 V at ss_cold (vg_det 1.482 V at 1.62 V; Vdsat 0.10 V) and
* kept 0.112 V at the ss cold resistors-low crossing with the former sizing (vg_det 1.508 V; Vdsat 0.116 V): at
* the edge of saturation there, where the replica got 0.92 uA against ib_det's 0.99 uA (Vgs about 2 mV low,
* common to both detector gates). With the earlier W 10 L 1 replica (vg_det 38 mV higher) Mpv kept only 0.09 V
* there and the replica got 0.85 uA.
xpv vg_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=8 ad=5.1 as=5.1 pd=35.78 ps=35.78
* replica of the detector follower M3 (W 20 L 0.5, bulk at vss): det_out = vg_det - Vgs(M3) lands on nlo. Two
* W 10 halves, as M3 is drawn and written (the kit sets each instance's corner shift of Vt from its width)
xnrep1 vg_det vg_det nlo vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrep2 vg_det vg_det nlo vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lower device: V_lo = 0.769 V at tt, 0.769 to 0.775 V over the corners (0.761 to 0.793 V at the crossings,
* highest with resistors low, former sizing): in strong inversion the constant-gm current's overdrive rises as
* mobility falls and cancels the threshold's drift
xnlo nlo nlo vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass, 2.1 pF: vg_det feeds the detector gate networks and the mux T-switch middle
xcvg vg_det vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

*** sourced outputs, lvt W/L = 16 um per uA at L 8, gates on pb: the diode's L, so each output holds its ratio
* to the core over the corners; at four times the former L 4 area, each output's own mismatch is halved
* ib_cg: 8.8 uA at tt (143.4 um, 0.4% under 16 um per uA: at L 8 this output read 0.4% high against ib_det,
* 0.3 uA more supply current at tt, bench idd); the common-gate stage runs at 10 times it (about 90 uA): with
* the former W 10 L 1 detector pair its input current at -43 dBm gave 13 mV of detector output against 11 mV
* at 70 uA (front-end runs at reltol 1e-3, which read high; the ratio is what chose it)
xpcg ib_cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=143.4 l=8 ad=41.59 as=41.59 pd=287.38 ps=287.38
* ib_det: the detector sinks' current; the threshold X = k ln(1 + I_e / I_sink) (lofter_front) moves by
* k I_e / (I_e + I_sink), about 7.6 mV, per unit of ln ib_det at ss_cold: its source at four times the former
* W 8 L 4 halves its share of the threshold's sigma (0.2 to 0.1 mV, kit constant)
xpdet ib_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpbb ib_bb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcmp ib_cmp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpmux ib_mux pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends lofter_bias_open
