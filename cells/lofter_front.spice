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
* (written as its ten fingers, as the layout draws them: the kit sets each instance's corner shift of Vt
* from its own width, so one nf=10 device and its extracted fingers differed by 15 to 19 mV at cg_out at the
* slow and fast corners)
XM1_1 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_2 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_3 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_4 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_5 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_6 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_7 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_8 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_9 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
XM1_10 n1 vb1 rf_in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.74 pd=11.12 ps=13.06
* M2: cascode, lvt for headroom at 1.62 V (its source sits at vb1, so M1 has Vds = Vgs as its replica).
*     12 um in 2 fingers around a shared drain: its drain capacitance is part of cg_out's load (20 um gave
*     9% less detector output at -43 dBm).
XM2_1 cg_out vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=0.87 as=1.74 pd=3.3 ps=6.6
XM2_2 cg_out vcas n1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=0.87 as=1.74 pd=3.3 ps=6.6
* Load: R_L with a PMOS current source MPL beside it. At the carrier cg_out's load is R_L in parallel with
* C_L (about 52 fF, most of it the detector's gate behind C_c): w C_L R_L was 1.2 with R_L alone (8.5 kohm),
* whose 0.75 V drop at 90 uA the headroom fixes. MPL carries the rest of M1's current, so R_L can be 16 kohm
* for a smaller drop, and |Z| at the carrier rises by a tenth: 14.4 against 12.9 mV of detector output at
* -43 dBm, tt (reltol 1e-4). R_L 10 kohm alone gave 5% more at tt but left M2 0.07 V at ss_hot (triode).
* cg_out's DC level is held by a servo (below) V_D below vdd (0.44 to 0.75 V over the corners, so that M2
* keeps Vds about 0.38 V at ss_hot, 0.20 V without it). Without the servo R_L carried the current
* errors of M1 (its replica MR1 is a tenth of it) and of MPL (a 110:1 mirror off minimum devices): cg_out
* spread with a sigma of about 0.1 V over mismatch at 1.62 V and M2 reached triode in one sample of twenty.
* R_L: two halves of 16.5 um at w 0.69 (about 8 kohm each) in series; their middle rlm is the servo's sense
* point, where the carrier is half of cg_out's, so that the sense network loads cg_out a quarter as much as on
* cg_out itself.
XRLA vdd rlm vss sky130_fd_pr__res_high_po w=0.69 l=16.5
XRLB rlm cg_out vss sky130_fd_pr__res_high_po w=0.69 l=16.5
* MPL: lvt W 6 L 0.35 in two fingers around a shared drain (its drain adds about 2 fF to cg_out; W 8 with
*      R_L 22 kohm gave 3% more output). Its gate pbl is the servo's output, held at AC ground by C_pb.
XMPL_1 cg_out pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=1.8 ps=3.6
XMPL_2 cg_out pbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.435 as=0.87 pd=1.8 ps=3.6
* CPB: 1.8 pF (the generator's largest MIM, 30 um square) from pbl to vdd: MPL's gate at AC ground against
* the carrier on its drain, and the servo's dominant pole (below)
XCPB pbl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

*** Servo of cg_out's DC level: a five-transistor amplifier compares cs, 0.8 of rlm through a divider, with
*** cref = 0.8 vdd less a drop set by a current, and drives MPL's gate pbl. If cg_out falls (M1 strong), cs
*** falls, pbl falls, MPL gives more current and cg_out comes back. It holds R_L's drop at V_D (below):
*** cg_out = vdd - V_D. Loop gain 38 to 44 dB over the corners (bench servo_loop, schematic): M1's and MPL's
*** current errors reach cg_out divided by 80 or more, the amplifier's offset times 2.5. Dominant pole: pbl's
*** 1.8 pF against the amplifier's output resistance; unity gain at 1.2 to 2.8 MHz with 74 to 80 degrees of
*** phase margin, below the sense node's pole (about 18 MHz) and far below the carrier.
*** cg_out thus follows vdd on a supply step at every frequency: above the loop's bandwidth because R_L
*** hangs from vdd and MPL's gate is tied to vdd by C_pb, below it because the target is vdd less a fixed
*** drop; so M4's C_c hangs from vdd, and a step reaches both detector gates alike whatever the corner or the
*** crossing of passives and transistors. M1's current steps (ib_cg moves with the supply) are held off
*** cg_out by the loop gain, and vb1's filter (R_b1) slows them to within the loop's bandwidth.
* Sense: R_s 250 kohm from rlm to cs, R_d 1 Mohm from cs to vss (1.2 uA at 1.8 V): cs = 0.8 rlm puts the
* pair's input common mode near 0.66 vdd, low enough that the pair keeps Vds with pbl at 0.9 V (ss_cold). The
* divider's 0.2 Mohm with the pair's gate and R_s's own capacitance is the loop's second pole and takes the
* carrier left at rlm down by about 30 dB.
XRS rlm cs vss sky130_fd_pr__res_high_po w=0.35 l=269
XRD cs vss vss sky130_fd_pr__res_high_po w=0.35 l=1075
* Pair: nfet W 4 L 2 (8 um2; offset sigma about 1.5 mV, 4 mV at cg_out), moderate inversion at 0.7 uA a
* side.
* MQA (cs) drains into the mirror's diode MPE, MQB (cref) into pbl: pbl rises when cs rises.
XMQA pe cs qt vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQB pbl cref qt vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Mirror: lvt W 2 L 4 (8 um2; its offset referred to the pair's input is about gm_p / gm_n of its own)
XMPE pe pe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO pbl pe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MND: the pair's tail from M1's gate bias, about 1.4 uA (W 4 at L 0.15, M1's density). It sets how fast pbl
* slews onto C_pb: on a slow supply ramp at ss_cold M1's current arrives only near 1.45 V (ib_cg's headroom),
* with MPL still off; at 0.7 uA the loop took about 4 us to catch cg_out, which moved 0.2 V over it, and C_c
* carried that onto g3 as bias_ok rose: a wake pulse at 1.48 V (bench ramp). At 1.4 uA the detector
* difference stays 7.6 mV or more below the trip while bias_ok is high, at every corner.
XMND qt vb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reference: a divider of res_high_po at 0.8 vdd (0.7 and 2.8 Mohm, 0.5 uA at 1.8 V) that MNR pulls down by
* its current through the divider's 0.56 Mohm. MNR is 7/16 of a detector sink (W 1.75 L 20 on ib_det,
* 0.44 uA, 35 um2: sigma of its current about 1%), so the drop is set by the bias core's current times a
* resistor: V_D = 2.5 I_r 0.56 Mohm, 0.58 V at tt, 0.44 V at ss_cold, 0.63 V at ss_hot, 0.75 V at ff_hot. At
* W 2 (V_D 0.73 V at ss_hot) M2 kept 41 mV of saturation margin in the worst of 40 samples at ss_hot (cg_out
* spreads with the core's current, sigma about 35 mV). The drop tracks M1's current (also the core's, times
* ten) over the corners: MPL carries about the same share of M1's
* current at every corner. (MNR on vb1 at M1's L 0.15, cascoded, spread too far over mismatch: cref fell by
* 0.37 V in one of ten samples at ss_hot and the loop left MPL off, cg_out at 0.30 V.)
XRT vdd cref vss sky130_fd_pr__res_high_po w=0.35 l=755
XRBT cref vss vss sky130_fd_pr__res_high_po w=0.35 l=3020
XMNR cref ib_det vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=20 ad=0.51 as=0.51 pd=4.08 ps=4.08
* C_t and C_b (4 : 1, as R_b : R_t) keep cref at 0.8 of a supply step at every frequency.
XCT vdd cref sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCBT cref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

*** Gate bias: replica stack M1/10 under M2/10, fed by ib_cg = 9 uA, so M1 carries 90 uA with Vds = Vgs
*** exactly as its replica (mirror ratio 10 by width, same L, same drain voltage).
XMR1 vb1d vb1d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2 ib_cg ib_cg vb1d vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
* ib_cg enters the top of the stack (node ib_cg is the upper diode).
* RC filters keep the replica's noise and any RF off the two gates: R_b1 about 0.5 Mohm with 1.8 pF on vb1
* (0.9 us: a 50 mV supply step moves ib_cg by about 2% for about 1 us, and at 10 kohm (18 ns) M1's current
* followed it faster than the servo: the detector difference moved 6.5 mV at ss_cold, 1.9 to 2.5 mV with
* 0.3 to 0.5 Mohm, bench step), 10 kohm with 0.8 pF on vcas (8 ns); all far below the 10 us supply ramp
* and far above 2.3 ns of the carrier.
XRB1 vb1d vb1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XCB1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRB2 ib_cg vcas vss sky130_fd_pr__res_high_po w=0.35 l=10
XCB2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

*** Detector: source followers biased in weak inversion (bulk at vss); with the source held by C_h the average source
*** rises by dV = U_T ln I0(a / n U_T) for a gate swing a. The replica M4 sees the same bias, the same
*** supply coupling (its C_c to vdd, which cg_out follows, above), and no RF.
* C_c: 0.29 pF, over 7 times the gate side (about 40 fF with M3's Cgg, R_g's end and wiring): 0.88 divider.
* 0.58 pF gave 3% more detector output but needs R_g under 75 kohm for the 50 ns rule below, which cost
* more than it gained (12.8 mV at 100 kohm, 12.2 mV at 75 kohm, against 12.4 mV here, -43 dBm, tt).
* Bottom plate (c1) on cg_out / vdd.
XCC3 g3 cg_out sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCC4 g4 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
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
XM3A vdd g3 det_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3B vdd g3 det_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4A vdd g4 rep_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4B vdd g4 rep_out vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
