* lofter_front: cascoded common-gate input stage and square-law envelope detector with its matched replica.
* Hand-written schematic. W and L in um (the kit's scale). Wire capacitors are estimates of a compact layout
* (dropped once the cell is drawn). Sizing reasons beside each device; the stage's zero-value time-constant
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
* R_L: 8.5 kohm load; I R_L about 0.75 V leaves cg_out near 1.05 V at 1.8 V and 1.0 V at 1.62 V, slow
*      (where the constant-gm current is 26% lower; M2 keeps 0.35 V). 26 squares at w 0.69. With C_L about 66 fF, R_L C_L about 560 ps dominates, and
*      at the carrier the load is nearly 1/(w C_L): C_L, not R_L, sets the gain there (9.5 kohm gained 5%).
XRL vdd cg_out vss sky130_fd_pr__res_high_po w=0.69 l=17.6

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
*** supply coupling (C_c to vdd, which cg_out follows), and no RF.
* C_c: 0.29 pF, over 6 times the gate side (about 46 fF with M3's Cgg, R_g's end and wiring): 0.86 divider.
* 0.58 pF gave 3% more detector output but needs R_g under 75 kohm for the 50 ns rule below, which cost
* more than it gained (12.8 mV at 100 kohm, 12.2 mV at 75 kohm, against 12.4 mV here, -43 dBm, tt).
* Bottom plate (c1) on cg_out / vdd.
XCC3 g3 cg_out sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCC4 g4 vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* R_g 100 kohm: R_g (C_c + C_gate) about 34 ns, under the 50 ns that leaves no offset from a supply slope;
* far above |Z(C_c)| = 1.3 kohm at 434 MHz. 0.35 um wide, 290 squares.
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
* M3 / M4: nfet_01v8 W 10 L 1 (10 um2) at 1 uA, weak inversion. The kit's mismatch gives sigma 1.35 mV of
* source offset at this size (40 fixed-seed samples, schematic); lvt W 10 L 1 gave 1.74 mV and W 5 L 1 3.6 mV,
* so the pair is not made smaller for its gate capacitance, which is most of cg_out's load.
XM3 vdd g3 det_out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 vdd g4 rep_out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Sinks 1 uA each, mirrored 1:1 from the ib_det diode: W 4 L 20 (80 um2, overdrive about 0.19 V):
* sigma(dI/I) about 0.6%, 0.2 mV at the output.
XMSD ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 det_out ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 rep_out ib_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Designed imbalance X, flat over temperature: R_e 2.3 Mohm from det_out to vss adds det_out / R_e, about
* 0.32 uA, to M3's current alone, so det_out idles X = k ln(1 + I_e / I_sink) below rep_out (k about
* n U_T in the followers' moderate inversion). det_out sits on vg_det's V_lo (flat over the corners), so I_e
* holds still while the constant-gm sink current falls at cold and the slow corner: the ratio grows as U_T
* shrinks, and X stays 9.8 to 10.8 mV over the four corners (10.15 mV at tt). A sink ratio alone (PTAT)
* fell to 9.3 mV at ss_cold, an I_x R offset on the gate (the constant-gm current's I/gm) to 7.5 mV.
* 0.35 um wide, 7,140 squares (a meander of about 40 x 40 um); about 45 fF of it sits on det_out.
XRE det_out vss vss sky130_fd_pr__res_high_po w=0.35 l=2500
* C_h 0.97 pF: holds the source against the carrier (36 kohm x 1 pF = 36 ns, far above 2.3 ns) while the
* baseband pole (about 200 kHz) still sets the bandwidth.
XCH3 det_out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCH4 rep_out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

*** Wire estimates (fF): rf_in route from the pad ring 20, n1 local 5, cg_out to the detector 6, gates 3,
*** outputs to the baseband 5, C_c's bottom plate to substrate (144 um2 of metal 3) 6.
Cw_rf rf_in vss 20f
Cw_n1 n1 vss 5f
Cw_cg cg_out vss 6f
Cw_bp3 cg_out vss 6f
Cw_bp4 vdd vss 6f
Cw_g3 g3 vss 3f
Cw_g4 g4 vss 3f
Cw_d det_out vss 5f
Cw_r rep_out vss 5f
.ends lofter_front
