* lofter_bb: baseband differential pair with a current-mirror load (hand-written schematic).
*
* inp = det_out, inn = rep_out (common mode 0.7 to 0.85 V). The NMOS pair drives a long-L PMOS mirror; ref is the
* mirror's diode node, out the other drain, so out rises when inp > inn and, by symmetry, out = ref at inp = inn.
* Output resistance: res_high_po R_o from out to ref in parallel with the drains. R_o carries no current at
* balance (out = ref), so it adds no offset; a differential current i = gm (v_inp - v_inn) splits half through R_o
* and half through the mirror, so the gain is gm R_o / 2 in parallel with ro_n || ro_p. R_o sets about three
* quarters of the output conductance, which keeps the pole off the bias current (ib_bb from lofter_bias moves
* -26% to +36% over the corners; 20% on ib_bb moves the pole about 5%); ro_n || ro_p (about 4 Mohm at 3 uA) is
* the rest.
* Output pole: a PMOS gate capacitor on out, referred to vdd like ref (which hangs from vdd through the diode), so
* a supply step moves out and ref alike and gives the comparator no differential step.
* Figures: bench bb_ac (lofter_bias, lofter_front with its input terminated, lofter_cmp and the test mux around
* the block), schematic; "crossings" are the four crossing corners of crossings/lofter-crossings.toml.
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

* Input pair: 320 um2 of gate a side, sigma(dVt) = 4.75 mV um / sqrt(320 um2) = 0.27 mV for the pair (kit
* constant; 0.38 mV with the former W 40 L 4, 160 um2). W/L = 10 at 3 uA each, as before: moderate inversion,
* gm about 62 uS at tt. Each side is two W 28.3 L 5.66 devices, drawn as a cross-coupled quad (1a 2a / 2b 1b)
* so that a gradient across the pair cancels. Explicit devices, no m=.
xm1a ref inp tail vss sky130_fd_pr__nfet_01v8 w=28.3 l=5.66 ad=8.21 as=8.21 pd=57.18 ps=57.18
xm2a out inn tail vss sky130_fd_pr__nfet_01v8 w=28.3 l=5.66 ad=8.21 as=8.21 pd=57.18 ps=57.18
xm2b out inn tail vss sky130_fd_pr__nfet_01v8 w=28.3 l=5.66 ad=8.21 as=8.21 pd=57.18 ps=57.18
xm1b ref inp tail vss sky130_fd_pr__nfet_01v8 w=28.3 l=5.66 ad=8.21 as=8.21 pd=57.18 ps=57.18

* Mirror load: pfet_01v8_lvt, each side two W 16 L 12 devices in series (L = 24, 384 um2). In strong inversion
* the load's mismatch referred to the input is sigma(dVt_p) gm_p / gm_n = (15.4 mV um / sqrt(384 um2))
* (15 uS / 62 uS) = 0.19 mV. The low-Vt device keeps ref at 0.6 V at ss_cold (1.62 V): the regular pfet_01v8
* needs about 1.2 V of Vsg here and would leave the pair no headroom.
xm3a ref ref m3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3b m3 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4a out ref m4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4b m4 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=12 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Output resistance: res_high_po 0.35 um wide (the narrow stripe's width bias runs against the sheet corner and
* narrows the RC spread), about 3.5 Mohm, so gm R_o / 2 || ro gives 37.7 dB at tt, 37.0 to 38.2 dB over the
* corners (36.8 to 37.7 dB at the crossings with the former L 4 pair; lowest at ss_cold, where ib_bb is 25% low).
* Body on vdd (the resistor sits on an n-well tied to vdd), like the output capacitor's.
xro out ref vdd sky130_fd_pr__res_high_po w=0.35 l=3500

* Output pole: a pfet_01v8_lvt gate (W 10.7 L 8, about 0.56 pF in inversion: its Vsg is the mirror's, above
* threshold at every corner) from out to vdd, with the comparator's input and the test mux's follower gate:
* 188 kHz at tt, 163 to 206 kHz over the corners (158 to 233 kHz at the crossings with the former pair and
* W 11.5). The pair at L 5.66 adds drain capacitance and r_o on out: with W 11.5 the pole read 177 kHz at tt
* and 153 kHz at ss_hot; W 10.7 gives the slowest corner its former 163 kHz back. A 0.58 pF MIM cap (17 um
* square) moved with the kit's cap corner in the same direction as R_o (both high at ss, both low at ff and at
* the ss cold resistors-low crossing), so the pole spread 1.59 times over the corners (156 to 249 kHz with
* lofter_bias's currents) and 1.83 times with the crossings (152 to 279 kHz), wider than the 1.67 of the 150
* to 250 kHz window. The gate oxide's capacitance moves about 4% over process, against R_o at ss. Near vdd (out
* high, wake on) the device leaves inversion and its capacitance falls: that shapes only the large-signal edge
* above the trip, not the pole at balance. Gate on out; source, drain and n-well on vdd.
xco vdd out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.7 l=8 ad=3.1 as=3.1 pd=21.98 ps=21.98

* Wire estimates: out and ref run across the block to the resistor, the cap and the comparator.
cwo out vss 5f
cwr ref vss 5f
cwt tail vss 2f
.ends lofter_bb
