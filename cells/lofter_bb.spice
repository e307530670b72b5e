* lofter_bb: baseband differential pair with a current-mirror load (hand-written schematic).
*
* inp = det_out, inn = rep_out (common mode 0.7 to 0.85 V). The NMOS pair drives a long-L PMOS mirror; ref is the
* mirror's diode node, out the other drain, so out rises when inp > inn and, by symmetry, out = ref at inp = inn.
* Output resistance: res_high_po R_o from out to ref in parallel with the drains. R_o carries no current at
* balance (out = ref), so it adds no offset; a differential current i = gm (v_inp - v_inn) splits half through R_o
* and half through the mirror, so the gain is gm R_o / 2 in parallel with ro_n || ro_p. R_o sets about three
* quarters of the output conductance, which keeps the pole off the bias current (ib_bb moves about 20% over
* corners; 20% on ib_bb moves the pole about 5%); ro_n || ro_p (about 4 Mohm at 3 uA) is the rest.
* Output pole: a MIM cap on out, referred to vdd like ref (which hangs from vdd through the diode), so a supply
* step moves out and ref alike and gives the comparator no differential step.
* Current at tt: ib_bb 2 uA in its diode + a 6 uA tail (5.7 uA with the tail's 0.16 V) = 7.7 uA (budget 10 uA).
.subckt lofter_bb vdd vss ib_bb inp inn out ref

* Bias: ib_bb's own diode, and a 3x tail. W/L = 4 keeps both in weak inversion, so the tail needs little
* voltage: at ss_cold with a 0.7 V common mode it has 80 mV and still gives 5.4 uA (the gain drops 0.2 dB);
* L = 4 for output resistance (common-mode rejection).
xmb ib_bb ib_bb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the tail: three units like the diode, drawn as three devices (each its own mismatch draw)
xmt1 tail ib_bb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt2 tail ib_bb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt3 tail ib_bb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input pair: 160 um2 of gate each, sigma(dVt) = 4.75 mV um / sqrt(160 um2) = 0.38 mV for the pair (kit
* constant). W/L = 10 at 3 uA each: moderate inversion, gm about 62 uS at tt. Explicit devices, no m=.
xm1 ref inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 out inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Mirror load: pfet_01v8_lvt, each side two W 16 L 12 devices in series (L = 24, 384 um2). In strong inversion
* the load's mismatch referred to the input is sigma(dVt_p) gm_p / gm_n = (15.4 mV um / sqrt(384 um2))
* (15 uS / 62 uS) = 0.19 mV. The low-Vt device keeps ref at 0.6 V at ss_cold (1.62 V): the regular pfet_01v8
* needs about 1.2 V of Vsg here and would leave the pair no headroom.
xm3a ref ref m3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b m3 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4a out ref m4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4b m4 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output resistance: res_high_po 0.35 um wide (the narrow stripe's width bias runs against the sheet corner and
* narrows the RC spread), about 3.5 Mohm, so gm R_o / 2 || ro gives 37.6 dB at tt and 36.3 dB at ff_hot
* (ff_hot is lowest: R_o is low there and gm falls with temperature).
* Body on vdd (the resistor sits on an n-well tied to vdd), like the MIM cap's bottom plate.
xro out ref vdd sky130_fd_pr__res_high_po w=0.35 l=3500

* Output pole: 0.58 pF MIM (17 um square) from out to vdd, with the comparator's input and the test mux's
* follower gate: 200 kHz at tt, 158 kHz at ss_hot and 235 kHz at ff_hot. R_o and the MIM cap move together
* (high at ss, low at ff), so the pole spreads by 1.5 over corners against the 1.67 of the 150 to 250 kHz
* window; the cap centres it. Top plate on out, bottom plate on vdd.
xco out vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* Wire estimates: out and ref run across the block to the resistor, the cap and the comparator.
cwo out vss 5f
cwr ref vss 5f
cwt tail vss 2f
.ends lofter_bb
