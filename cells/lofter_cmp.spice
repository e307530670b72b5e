* lofter_cmp: continuous-time comparator with hysteresis and the wake driver (hand-written schematic).
*
* inp = bb out, inn = bb ref (0.6 to 1.2 V over corners). out (the wake line) is high when inp is above inn by
* more than half the hysteresis, and is held low while en (bias_ok) is low.
*
* Hysteresis by current steering in a source-degenerated pair: PMOS pair M1/M2, each source fed by its own
* 1 uA source, with R_s between the sources. A third current I_h is steered into one source or the other by the
* output state. The pair balances (i1 = i2, which the NMOS mirror M3/M4 detects) when the current through R_s is
* I_h/2, so the trip sits at inp - inn = +R_s I_h/2 while out is low and -R_s I_h/2 while out is high:
* hysteresis = R_s I_h, whatever the pair's gm. Each pair device has its bulk on its own source (own n-well) so
* that no body effect scales the source difference. R_s I_h is an I R product like the baseband gain
* (gm R_o / 2 with gm about I / n U_T), so the hysteresis referred to the detector output moves only with
* n U_T over corners: 0.45 to 0.64 mV at the four corners and 0.45 to 0.65 mV at the crossings,
* against 0.3 to 1 mV (bench cmp_hyst: lofter_bias, lofter_front with its input terminated and lofter_bb around
* the block, schematic).
* Static current at tt: ib_cmp 2 uA in its diode + 1 uA PMOS reference + 2 x 1 uA pair + 0.5 uA I_h, about
* 5.4 uA with wake low; the second stage's 1 uA source adds about 1 uA while wake is high (budget 10 uA).
.subckt lofter_cmp vdd vss ib_cmp inp inn en out

* Bias: ib_cmp's own diode; half of it mirrored into the PMOS reference diode mpr (1 uA).
xmb ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnr pr ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS sources: lvt, W/L = 2 (weak inversion) so they hold their current with 0.2 V across them (ss_cold: the
* pair's sources sit near 1.35 V on a 1.62 V supply).
xmpr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1 s1 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 s2 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* I_h = 0.5 uA (half-width copy), steered by two PMOS switches: into s1 while comp is low (trip above inn),
* into s2 while comp is high (trip below inn).
xmh h pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh1 s1 comp h vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2 s2 x h vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R_s: about 74 kohm of res_high_po; hysteresis R_s I_h about 40 mV at tt, 0.53 mV at the detector over the
* baseband gain of about 76.
xrs s1 s2 vdd sky130_fd_pr__res_high_po w=0.35 l=74

* Input pair: pfet_01v8_lvt W 4 L 2 (8 um2), bulk on own source. sigma(dVt) of the pair 15.4 mV um /
* sqrt(8 um2) = 5.4 mV, which is 0.07 mV at the detector over the baseband gain. Small gates keep the load on
* bb out low. M1 (inp) drains into the mirror diode, so its gate sees no Miller gain.
xm1 d1 inp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 inn s2 s2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS mirror load, L = 8 for gain at d2 (32 um2 each: sigma(dVt) 0.84 mV, about 2 mV at the comparator input
* through the degenerated pair, 0.03 mV at the detector).
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage: common source on d2 against a 1 uA PMOS source; m5 is m4's W/L scaled to 1 uA over 1.25 uA so
* that d2 = d1 at its switching point. x is low when inp is above the trip.
xm5 x d2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=8 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm6 x pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* comp = not x: the comparator's state, which also drives the steering switch mh1.
xi1n comp x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p comp x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Enable: y = nand(comp, en); out = not y, so out is low whenever en is low.
xn1 y comp n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 y comp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 y en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wake driver: 10 pF || 1 Mohm on the pad plus a buf_1 input; W 2 / 4 gives 10-90% edges of 46 ns (rise) and
* 23 ns (fall) at ss_cold.
xo1 out y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire estimates: the state nets x and comp run back to the steering switches beside the pair.
cwx x vss 2f
cwc comp vss 2f
.ends lofter_cmp
