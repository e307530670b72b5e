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
*   vg_det    detector gate bias: V_lo (0.767 V at tt, the baseband pair's input common mode) plus Vgs of a replica
*             of the detector follower M3 (nfet W 20 L 0.5, bulk at vss) at 1 uA: 1.425 V at tt, 1.375 to
*             1.475 V over the corners (1.365 to 1.508 V at the crossings)
*   bias_ok   logic high once (1) the core is up and an RC (7.5 us) + Schmitt delay has passed and (2) the supply
*             is above the supply detector's trip: it rises with vdd at 1.47 V at tt (1.46 to 1.50 V over the
*             corners, 1.45 to 1.54 V at the crossings, sigma 18 to 20 mV over mismatch) and falls again 59 to
*             71 mV lower. On a 10 us ramp the RC comes last: 14.9 us after the ramp's start at tt, 12.4 to
*             17.6 us over the corners. On a slow ramp the supply comes last: bias_ok rises inside the ramp, at
*             the trip, below the 1.62 V operating range (200 us ramp, bench ramp).
* The sourced currents are the core's current mirrored (8 um of PMOS width per uA), so they move with the corner
* as a constant-gm core's current does: -26% at ss_cold, -2% at ss_hot, +36% at ff_hot. That is what holds gm,
* and so 1/gm, in the receivers. They move 1.7 to 2.9% from 1.62 to 1.98 V. Mismatch: the core current's sigma
* is 5 to 8% (5 fixed-seed samples at each corner), set by the unit device's 0.6 um2 of gate.
*
* Core. Na is the unit device: nfet_01v8 W 4 L 0.15 at 3.42 uA (0.86 uA per um), the current density of the
* common-gate M1 (100 um at 90 uA) and of its replica (10 um at ib_cg, 8.8 uA). Nb is K = 16 units in
* parallel, with R (29 kohm) in its source. The loop holds gm(Na) R = 2.0 (2.01 to 2.04 over the corners):
* gm(Na) = 70 uS at tt, 59 to 61 uS at ss, 80 uS at ff_hot, so R's own corner (+-14%) is all that is left in
* M1's 1/gm. The unit runs in moderate inversion (gm/Id 20 /V), so K = 16 keeps the positive-feedback loop gain
* at -10.7 to -11.3 dB over the corners (bench bias_loop). A first cut with a 2 um unit at 1.75 uA and K = 8
* gave -9 dB but a current sigma of 15% over mismatch; the 4 um unit and K = 16 halve it.
* Nca/Ncb (lvt, biased from branch A) hold Nb's drain at Na's drain voltage, so that Nb's DIBL does not move the
* core current with vdd (in a first cut without them it moved 13% from 1.62 to 1.98 V). The PMOS mirrors are
* pfet_01v8_lvt at L 4: pfet_01v8 needs about 1.2 V of Vsg at these densities, which does not fit at 1.62 V.
*
* Start-up. Mpw pulls k high while the core is off (its gate xa then sits at 0 V); k turns on Ms, which pulls
* the PMOS gate line pb down and forces current into both branches. Once the core runs, xa sits at 1.04 to
* 1.31 V, so Mpw (pfet_01v8, |Vth| near 1 V, two L 16 devices in series) is in weak inversion: 16 pA at tt,
* 9.3 nA (0.20% of the core current) at ff_hot, 0.37% at ff, 1.98 V, 85 C with resistors high (the core
* current low and Mpw's leakage high); a single L 16 device gave 0.40% and 0.75% there. Mnd, a copy of Na's
* gate, holds k within a few mV of vss and Ms off. Should the core ever stop, xa falls and the start-up fires
* again: no latch, no state to lose. It starts the core within 6.8 to 8.9 us of a 10 us ramp's start at the
* four corners (7.0 to 9.1 us at the crossings), and on the 200 us ramp.
*
* Supply detector. A divider of res_high_po (ratio exact over corners) puts dv = 0.546 vdd against Vgs of Msd at
* the 0.15 uA (nominal) that Psd mirrors from the core: Msd runs at the current density of the vg_det branch's
* lower device (strong inversion, where the constant-gm current's overdrive cancels the threshold's drift), so its
* Vgs, and the trip, hardly move with process or temperature (1.46 to 1.50 V over the corners); the resistor
* corner moves the core current, hence the trip, by 0.08 V between resistors low and high. Once the supply is up,
* Mph shorts 0.15 Mohm (3.4% of the divider): 59 to 71 mV of hysteresis, so a 50 mV step does not toggle it. The trip
* lies 0.12 V (about 7 sigma) below 1.62 V at ss_hot, 0.075 V (3.8 sigma) at the worst crossing (ss, cold,
* resistors low), and at or above 1.45 V, where the core, the sourced currents and vg_det's branch run and the
* receiver, enabled there on a slow ramp, makes no wake edge (bench ramp).
*
* Current at tt: core 6.85 uA (two branches), start-up 16 pA, bias_ok delay none (CMOS, no static path), vg_det
* branch 1.05 uA, supply detector 0.62 uA (divider 0.42 uA, Psd 0.20 uA). The sourced outputs (14.7 uA) are
* counted in the receiving blocks.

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
* unit device: M1's density, 0.86 uA per um at L 0.15 (3.42 uA at tt)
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
* R = 29 kohm (4 x 7.3 kohm, res_high_po W 1.41): gm(Na) = 2.0 / R, core current 3.42 uA and ib_cg 8.8 uA at tt
xr1 s r1 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=30.5
xr4 r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=30.5
* wire estimate: pb runs along the row of eight PMOS gates (their 2.5 pF, mostly Cgs to vdd, make pb follow vdd:
* a 50 mV supply step moves ib_cg by 2.3% for about 1 us and 0.3% after)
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
* current comparator: Msd (gate dv) sinks against Psd (0.15 uA nominal, 8 um per uA like the outputs; 0.20 uA
* once q sits low). q falls when Msd's Vgs at Psd's current is reached: dv = 0.80 V, vdd = 1.47 V at tt.
* Msd W 0.42 L 15 has the vg_det branch's lower device's current density (5.4 uA per W/L). Psd's mismatch and the
* core current's sigma give 18 to 20 mV of sigma at the trip (10 fixed-seed samples, ss_hot and the ss cold
* resistors-low crossing)
xpsd q pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=4 ad=0.35 as=0.35 pd=3.0 ps=3.0
xnsd q dv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q high: supply low. Two inverters: qb at L 4 (q moves slowly on a slow ramp: the crowbar current stays under
* 0.6 uA at its crossing, 200 us ramp, tt, ss_cold, ff_hot), then lo
xq1p qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2p lo qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xq2n lo qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*** vg_det: 1.05 uA branch at tt, all of it into the replica: the detector gate networks and the mux's T-switch
* draw no DC current from vg_det (the designed imbalance is a current on det_out, in lofter_front). Mpv keeps
* 0.145 V at ss_cold (vg_det 1.475 V at 1.62 V; Vdsat 0.10 V) and 0.112 V at the ss cold resistors-low crossing
* (vg_det 1.508 V; Vdsat 0.116 V): at the edge of saturation there, where the replica gets 0.92 uA against
* ib_det's 0.99 uA (Vgs about 2 mV low, common to both detector gates). With the earlier W 10 L 1 replica
* (vg_det 38 mV higher) Mpv kept only 0.09 V there and the replica got 0.85 uA.
xpv vg_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=4 ad=2.55 as=2.55 pd=18.18 ps=18.18
* replica of the detector follower M3 (W 20 L 0.5, bulk at vss): det_out = vg_det - Vgs(M3) lands on nlo
xnrep vg_det vg_det nlo vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* lower device: V_lo = 0.767 V at tt, 0.767 to 0.771 V over the corners (0.761 to 0.793 V at the crossings,
* highest with resistors low): in strong inversion the constant-gm current's overdrive rises as mobility falls
* and cancels the threshold's drift
xnlo nlo nlo vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass, 2.1 pF: vg_det feeds the detector gate networks and the mux T-switch middle
xcvg vg_det vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

*** sourced outputs, lvt W/L = 8 um per uA at L 4, gates on pb
* ib_cg: 8.8 uA at tt (72 um); the common-gate stage runs at 10 times it (about 90 uA): with the former
* W 10 L 1 detector pair its input current at -43 dBm gave 13 mV of detector output against 11 mV at 70 uA
* (front-end runs at reltol 1e-3, which read high; the ratio is what chose it)
xpcg ib_cg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpdet ib_det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpbb ib_bb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcmp ib_cmp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmux ib_mux pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lofter_bias_open
