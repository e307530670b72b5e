* lofter_front: cascoded common-gate input stage and square-law envelope detector with its matched replica.
* Hand-written schematic. W and L in um (the kit's scale). The cell is drawn (layout/lofter_front.tcl): its
* wiring now comes from extraction, and the wire-estimate capacitors are gone. Sizing reasons beside each
* device; the stage's zero-value time-constant
* estimate is in cells/lofter_front.md and is recomputed from the operating point by benches/lna_ac.sp.
* Detector-output figures in the comments below come from front-end runs at one fixed setting (12.5 ps step,
* reltol 1e-3), which read high (design notes, front end, item 2): they compare choices by their ratio.
*
* ports: vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out
*   rf_in   source of the common-gate M1; its DC return is the match's shunt coil (off core)
*   ib_cg   9 uA sourced by lofter_bias (constant-gm core) into the gate-bias replica stack
*   ib_det  1 uA sourced by lofter_bias into the detector sink diode
*   vg_det  detector gate bias from lofter_bias (replica of M3's Vgs above the output level)
*   vgd     M3's node between R_f and R_g (test-mux force channel)
.subckt lofter_front vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out

*** Common-gate stage: R_in = 1/(gm1 + gmb1), about 490 ohm at 90 uA (near weak inversion); no Miller
*** capacitance since both gates sit at AC ground; the cascode M2 isolates R_L from M1's drain.
* M1: 10 fingers of 10 um at L 0.15 (least Cgs for the gm): 0.9 uA/um, the bias core's unit density, so the
*     constant-gm core holds its gm; gm/Id about 21 /V at 90 uA. Its current, not its width, sets R_in here
*     (12 fingers at 70 uA gave only 4% more gm); 90 uA rather than 70 raised the detector output at -43 dBm
*     from 11 to 13 mV (the input current into R_in grows as 1/sqrt(R_in)).
XM1 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=111.2 ps=130.6
* M2: cascode, lvt for headroom at 1.62 V (its source sits at vb1, so M1 has Vds = Vgs as its replica).
*     12 um in 2 fingers around a shared drain: its drain capacitance is part of cg_out's load (20 um gave
*     9% less detector output at -43 dBm).
XM2 cg_out vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=6.6 ps=13.2
* Load: R_L with a PMOS current source MPL beside it. At the carrier cg_out's load is R_L in parallel with
* C_L (about 52 fF, most of it the detector's gate behind C_c): w C_L R_L was 1.2 with R_L alone (8.5 kohm),
* whose 0.75 V drop at 90 uA the headroom fixes. MPL carries about 40 uA of M1's current, so R_L can be
* 16 kohm for the same drop, and |Z| at the carrier rises by a tenth: 14.4 against 12.9 mV of detector output
* at -43 dBm, tt (reltol 1e-4). cg_out sits at 1.04 V at tt, 0.82 V at ss_hot (M2 keeps 0.21 V), 1.08 V at
* ss_cold and 1.00 V at ff_hot. R_L 10 kohm alone gave 5% more at tt but left M2 0.07 V at ss_hot (triode).
* R_L: 33 um at w 0.69 (about 16 kohm)
XRL vdd cg_out vss sky130_fd_pr__res_high_po w=0.69 l=33
* MPL: lvt W 6 L 0.35 in two fingers around a shared drain (its drain adds about 2 fF to cg_out; W 8 with
*      R_L 22 kohm gave 3% more output but doubles the DC sensitivity of cg_out to the current ratio).
*      Its gate pbl comes from the diode MPD, referred to vdd, so its current holds on a supply step.
XMPL cg_out pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=3.6 ps=7.2
* MPD: lvt W 0.42 L 1 diode at about 0.36 uA (MPL / MPD about 110): the least current that sets the gate
XMPD pbl pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MND / MNC: the diode's current from M1's gate bias, so MPL's current follows the constant-gm current
*      (MPL carries 0.46 of M1's current at tt, 0.41 to 0.52 over the corners)
XMND npd vb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC pbl vcas npd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CPB: 0.2 pF from pbl to vdd holds MPL's gate at AC ground against the carrier on its drain
XCPB pbl vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*** Gate bias: replica stack M1/10 under M2/10, fed by ib_cg = 9 uA, so M1 carries 90 uA with Vds = Vgs
*** exactly as its replica (mirror ratio 10 by width, same L, same drain voltage).
XMR1 vb1d vb1d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2 ib_cg ib_cg vb1d vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
* ib_cg enters the top of the stack (node ib_cg is the upper diode).
* RC filters keep the replica's noise and any RF off the two gates: 10 kohm with 1.8 pF and 0.8 pF
* (18 ns and 8 ns: far below the 10 us supply ramp, far above 2.3 ns of the carrier).
XRB1 vb1d vb1 vss sky130_fd_pr__res_high_po w=0.35 l=10
XCB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB2 ib_cg vcas vss sky130_fd_pr__res_high_po w=0.35 l=10
XCB2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

*** Detector: source followers biased in weak inversion (bulk at vss); with the source held by C_h the average source
*** rises by dV = U_T ln I0(a / n U_T) for a gate swing a. The replica M4 sees the same bias, the same
*** supply coupling (its C_c to cg_rep, a copy of cg_out's supply path, below), and no RF.
* C_c: 0.29 pF, over 7 times the gate side (about 40 fF with M3's Cgg, R_g's end and wiring): 0.88 divider.
* 0.58 pF gave 3% more detector output but needs R_g under 75 kohm for the 50 ns rule below, which cost
* more than it gained (12.8 mV at 100 kohm, 12.2 mV at 75 kohm, against 12.4 mV here, -43 dBm, tt).
* Bottom plate (c1) on cg_out / cg_rep.
XCC3 g3 cg_out sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCC4 g4 cg_rep sky130_fd_pr__cap_mim_m3_1 w=12 l=12
*** M4's C_c hangs from cg_rep, a copy of cg_out's supply path, so that a supply step reaches both detector
*** gates alike. cg_out does not follow vdd: the common-gate current moves with the supply (ib_cg rises 1.5%
*** for +50 mV at ss_hot, 0.7% at tt, DC), and with M4's C_c to vdd a 50 mV step moved the detector difference
*** 5.6 mV at ss_hot and 8.3 mV at ss_cold (bench step, R_L alone). The copy: M1 and M2 scaled down, on M1's
*** and M2's gates, under R_C; about 1.8 uA (the narrow MC1 carries 60% of M1's density). R_C was set by the
*** step at the four corners, not by the DC drop: worst excursion 4.1 mV at 150 um, 2.7 mV at 200, 2.9 at
*** 258, 5.2 at 400, 6.4 at 486 (with the PMOS load). A low-pass of cg_out itself (100 kohm into C_c4) gave
*** 1.9 mV at ss_hot but loaded cg_out and cost 9% of the detector output. R_C with C_c4 in series with M4's
*** gate: about 10 ns, far below the gate networks' 0.22 us.
* MC1: one 3.3 um finger at L 0.15 on vb1; MC2: the cascode at the least lvt width, on vcas
XMC1 nc1 vb1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.96 as=0.96 pd=7.18 ps=7.18
XMC2 cg_rep vcas nc1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* R_C: about 230 kohm (0.35 um wide, like R_g)
XRC vdd cg_rep vss sky130_fd_pr__res_high_po w=0.35 l=230
* R_g 100 kohm: far above |Z(C_c)| = 1.3 kohm at 434 MHz. 0.35 um wide, 290 squares. The gate's return to
* vg_det is R_g + R_f (656 kohm): with C_c + C_gate about 0.33 pF, 0.22 us, the same on both sides, so a
* supply slope that reaches both gates alike leaves no difference.
XRG3 g3 vgd vss sky130_fd_pr__res_high_po w=0.35 l=101
XRG4 g4 vgr vss sky130_fd_pr__res_high_po w=0.35 l=101
* R_f, identical on both sides, to vg_det: R_a 56 kohm and R_b 500 kohm in series (no DC current flows).
* vg_det is soft (about 140 kohm, a diode stack in lofter_bias): with R_f = 556 kohm a force on vgd pulls
* vg_det, and so the replica's gate, by only a fifth of its step (56 kohm alone let the test mux's force
* channel move det_out - rep_out by a fifth of the gate step).
XRA3 vg_det m3 vss sky130_fd_pr__res_high_po w=0.35 l=56.5
XRB3 m3 vgd vss sky130_fd_pr__res_high_po w=0.35 l=500
XRA4 vg_det m4 vss sky130_fd_pr__res_high_po w=0.35 l=56.5
XRB4 m4 vgr vss sky130_fd_pr__res_high_po w=0.35 l=500
* M3 / M4: nfet_01v8 W 20 L 0.5 (10 um2) at 1 uA, weak inversion. The area sets the offset: sigma 1.47 mV
* of source offset at ss_cold (40 fixed-seed samples of a scratch pair bench; W 10 L 1 1.40, W 5 L 2 1.39,
* W 30 L 0.33 1.55, W 40 L 0.25 1.61, lvt W 10 L 1 1.74). The shape sets the detector output: the wider pair
* runs deeper in weak inversion with less gate capacitance (Cgg 35 against 41 fF), which is most of cg_out's
* load: 12.9 against 11.5 mV at -43 dBm, tt (W 5 L 2 8.6, W 30 L 0.33 12.6, W 40 L 0.25 11.6 mV).
XM3 vdd g3 det_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 vdd g4 rep_out vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Sinks 1 uA each, mirrored 1:1 from the ib_det diode: W 4 L 20 (80 um2, overdrive about 0.19 V):
* sigma(dI/I) about 0.6%, 0.2 mV at the output.
XMSD ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 det_out ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 rep_out ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Designed imbalance X, flat over temperature: R_e 2.2 Mohm from det_out to vss adds det_out / R_e, about
* 0.34 uA, to M3's current alone, so det_out idles X = k ln(1 + I_e / I_sink) below rep_out (k about
* n U_T in the followers' weak inversion). det_out sits on vg_det's V_lo (flat over the corners), so I_e
* holds still while the constant-gm sink current falls at cold and the slow corner: the ratio grows as U_T
* shrinks, and X holds over the corners. A sink ratio alone (PTAT) fell to 9.3 mV at ss_cold, an I_x R offset
* on the gate (the constant-gm current's I/gm) to 7.5 mV. Length: with the W 20 L 0.5 pair (deeper in weak
* inversion, smaller k) 2,500 um gave a threshold of 9.57 mV at tt on the extracted core, 0.07 mV above the
* typical row's floor; 2,370 um gives 9.99 mV (bench quiet, tt). 0.35 um wide, about 6,800 squares.
XRE det_out vss vss sky130_fd_pr__res_high_po w=0.35 l=2370
* C_h 0.97 pF: holds the source against the carrier (36 kohm x 1 pF = 36 ns, far above 2.3 ns) while the
* baseband pole (about 200 kHz) still sets the bandwidth.
XCH3 det_out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCH4 rep_out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

*** The rf_in route from the pad ring lies outside the cell: lofter_rx carries it.
.ends lofter_front
