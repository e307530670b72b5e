* lofter_bias: constant-gm (beta-multiplier) bias of the Lofter receiver, with start-up, sourced bias currents,
* the detector gate bias vg_det and the bias_ok flag. Hand-written schematic, sky130A, 1.8 V devices.
* Figures below are from the schematic (benches startup and bias_loop, and device operating points at the four
* corners tt, ss_cold, ss_hot, ff_hot with the receivers' loads of benches/startup.sp).
*
* Ports
*   vdd vss   supply 1.62 to 1.98 V
*   ib_cg     9.0 uA sourced into lofter_front's gate-bias replica diode (nfet W 10 L 0.15, M1 scaled by 1/10)
*   ib_det    1.0 uA sourced into the detector sinks' diode (lofter_front)
*   ib_bb     2.0 uA sourced into lofter_bb's tail diode
*   ib_cmp    2.0 uA sourced into lofter_cmp's diode
*   ib_mux    1.0 uA sourced into lofter_mux's diode
*   vg_det    detector gate bias: V_lo (0.755 V at tt, the baseband pair's input common mode) plus Vgs of a replica
*             of the detector follower M3 (nfet W 10 L 1, bulk at vss, 0.69 V with its source at V_lo) at 1 uA:
*             1.445 V at tt, 1.41 to 1.48 V over the corners
*   bias_ok   logic high once the core is up and an RC (7.5 us) + Schmitt delay has passed: 15.0 us after the start
*             of a 10 us supply ramp at tt, 12.4 to 17.6 us over the corners
* The sourced currents are the core's current mirrored (8 um of PMOS width per uA), so they move with the corner
* as a constant-gm core's current does: -26% at ss_cold, -2% at ss_hot, +36% at ff_hot. That is what holds gm,
* and so 1/gm, in the receivers. They move 1.7 to 2.9% from 1.62 to 1.98 V. Mismatch: the core current's sigma
* is 5 to 8% (5 fixed-seed samples at each corner), set by the unit device's 0.6 um2 of gate.
*
* Core. Na is the unit device: nfet_01v8 W 4 L 0.15 at 3.5 uA, the same current density as the common-gate M1
* (80 um at 70 uA) and its replica (8 um at 7 uA). Nb is K = 16 units in parallel, with R (29 kohm) in its
* source. The loop holds gm(Na) R = 2.0 (2.01 to 2.04 over the corners): gm(Na) = 70 uS at tt, 59 to 61 uS at
* ss, 80 uS at ff_hot, so R's own corner (+-14%) is all that is left in M1's 1/gm. The unit runs in moderate
* inversion (gm/Id 20 /V), so K = 16 keeps the positive-feedback loop gain at -10.7 to -11.3 dB over the
* corners (bench bias_loop). A first cut with a 2 um unit at 1.75 uA and K = 8 gave -9 dB but a current sigma of
* 15% over mismatch; the 4 um unit and K = 16 halve it.
* Nca/Ncb (lvt, biased from branch A) hold Nb's drain at Na's drain voltage, so that Nb's DIBL does not move the
* core current with vdd (in a first cut without them it moved 13% from 1.62 to 1.98 V). The PMOS mirrors are
* pfet_01v8_lvt at L 4: pfet_01v8 needs about 1.2 V of Vsg at these densities, which does not fit at 1.62 V.
*
* Start-up. Mpw pulls k high while the core is off (its gate xa then sits at 0 V); k turns on Ms, which pulls
* the PMOS gate line pb down and forces current into both branches. Once the core runs, xa sits at 1.04 to
* 1.28 V, so Mpw (pfet_01v8, |Vth| near 1 V, L 16) is in weak inversion: 30 pA at tt, 19 nA (0.4% of the core
* current) at ff_hot; Mnd, a copy of Na's gate, holds k within a few mV of vss and Ms off. Should the core ever
* stop, xa falls and the start-up fires again: no latch, no state to lose. It starts the core within 6.8 to 9.0 us
* of a 10 us ramp's start at the four corners, and also after 1 us, 100 us and 1 ms ramps (ss_cold, ff_hot).
*
* Current at tt: core 6.85 uA (two branches), start-up 30 pA, bias_ok delay none (CMOS, no static path), vg_det
* branch 1.04 uA. The sourced outputs (12.95 uA) are counted in the receiving blocks.

.subckt lofter_bias vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok
* The loop closes here: Na's gate/drain node drives Nb's gates. It is a connection of this wrapper so that the
* bias_loop bench can open it (Middlebrook injection) on the very same circuit.
xi vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok na na lofter_bias_open
.ends lofter_bias

* lofter_bias with its feedback connection brought out: na (the unit diode's gate/drain, the loop's output)
* and ng (the gates of the K = 16 device, the loop's input). lofter_bias ties them together.
.subckt lofter_bias_open vdd vss ib_cg ib_det ib_bb ib_cmp ib_mux vg_det bias_ok na ng

*** core: PMOS mirror, lvt, 8 um of width per uA at L 4 (Vsg 0.60 V at tt; 0.34 V of Vsd left to Mpa at ss_cold)
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xpa xa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
* cascodes, lvt W 24 L 0.5 (Vgs 0.54 V at tt with the body effect): Nca's diode sets xa = Vgs(Na) + Vgs(Nca),
* so Ncb holds db at Vgs(Na) (0.628 against 0.627 V at tt) and Nb's Vds (0.53 V) does not follow vdd
xnca xa xa na vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncb pb xa db vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* unit device: M1's density, 0.875 uA per um at L 0.15 (3.42 uA at tt)
xna na na vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 16 units, written out one by one (each its own mismatch draw), arrayed around Na in layout
xnb1 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb5 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb6 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb7 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb8 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb9 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb10 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb11 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb12 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb13 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb14 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb15 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb16 db ng s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R = 29 kohm (4 x 7.3 kohm, res_high_po W 1.41): gm(Na) = 2.0 / R, core current 3.42 uA and ib_cg 7.0 uA at tt
xr1 s r1 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=30.5
* wire estimate: pb runs along the row of eight PMOS gates (their 2.5 pF, mostly Cgs to vdd, make pb follow vdd:
* a 50 mV supply step moves ib_cg by 2.3% for about 1 us and 0.3% after)
cwpb pb vss 15f

*** start-up
* Mpw: 0.38 to 1.07 uA while xa = 0; weak inversion (30 pA at tt, 19 nA at ff_hot) once xa is up
xpw k xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Mnd: on Na's gate, can sink 0.26 uA once the core runs, so k sits within 5 mV of vss against Mpw
xnd k na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* k starts high with the supply ramp, so the start-up fires as soon as the devices conduct
xck vdd k sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Ms: pulls pb down while k is high (6 to 10 uA of kick at L 4); leakage only once k is low
xms pb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wire estimate: xa runs from the core to Mpw
cwxa xa vss 3f

*** bias_ok: up = not k, then RC and a Schmitt trigger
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
* output inverter: drives a kit buf_1 input, the comparator's enable gate and about 20 fF of wire
xop bias_ok so vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon bias_ok so vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** vg_det: 1.1 uA branch, all of it into the replica: the detector gate networks and the mux's T-switch draw
* no DC current from vg_det (the designed imbalance is a current on det_out, in lofter_front). At ss_cold only
* 0.14 V is left across Mpv (vg_det 1.48 V at 1.62 V): it runs at the edge of saturation there, and the replica
* gets 0.61 uA against ib_det's 0.73 uA (Vgs about 5 mV low, common to both detector gates).
xpv vg_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=4 ad=2.55 as=2.55 pd=18.18 ps=18.18
* replica of the detector follower M3 (W 10 L 1, bulk at vss): det_out = vg_det - Vgs(M3) lands on nlo
xnrep vg_det vg_det nlo vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lower device: V_lo = 0.755 V at tt, 0.755 to 0.757 V over the corners, 0.749 to 0.757 V from 1.62 to 1.98 V:
* in strong inversion the constant-gm current's overdrive rises as mobility falls and cancels the threshold's drift
xnlo nlo nlo vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass, 2.1 pF: vg_det feeds the detector gate networks and the mux T-switch middle
xcvg vg_det vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

*** sourced outputs, lvt W/L = 8 um per uA at L 4, gates on pb
* ib_cg: 9 uA (72 um); the common-gate stage runs at 90 uA, where its input current at -43 dBm gives the
* detector 13 mV against the 10 mV threshold (70 uA gave 11 mV)
xpcg ib_cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpdet ib_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbb ib_bb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcmp ib_cmp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmux ib_mux pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lofter_bias_open
