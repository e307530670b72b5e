* lofter_mux: analog test mux onto the atest pad (hand-written schematic).
*
* sel = {sel1, sel0}: 0 reads a0 (det_out), 1 reads a1 (rep_out), 2 reads a2 (bb out), 3 forces f (vgd) from
* com. en low: every channel off, the followers unpowered, the T-switch middle held at vg_det, com floating.
*
* Read channels: each node drives only the gate of its own PMOS source follower (bulk on its source, so the
* follower's Vsg is the same on every channel and cancels in the differences that the tester reads). The
* followers draw their 1 uA each only while en is high. Each follower reaches com through a PMOS pass switch
* (the follower outputs sit at 1.1 to 1.7 V, where the PMOS conducts and an NMOS would not).
* Kicks: a0 and a1 hang on 1 pF behind about 36 kohm, so charge pushed through a follower's gate shows as a
* spike of Q / 1 pF that decays in 36 ns: a 0.1 mV limit allows 0.1 fC at once, or about 3 nA for longer.
* The charge comes when a follower powers up or down (its output moves 0.5 V, and its gate-to-bulk charge
* with it), when its pass switch first meets com (which may have drained to 0 V through the tester's
* 10 Mohm), and from the switches' own overlap charge. Each is made slow: the followers' current follows a
* slow enable (ens) and each follower output carries 1 pF, so a follower powers up over about 8 us; each pass
* switch turns on over about 11 us and off over about 1 us; a switch that opens is open before the next one
* closes.
* Force channel: T-switch f - mid - com of two transmission gates; while it is off, a third gate ties mid to
* vg_det, so f (which idles within a few mV of vg_det) sees no leakage across the open switch.
* Current: ib_mux's 1 uA diode with en low. With en high also the 1 uA reference, 3 x 1 uA followers and the
* 25 nA enable branch; the followers power up 25 to 60 us after en rises and down 20 to 50 us after it falls.
.subckt lofter_mux vdd vss ib_mux vg_det en sel0 sel1 a0 a1 a2 f com

*** Bias.
* ib_mux's own diode; its gate voltage also starves the slow gate drivers below.
xmb ib_mux ib_mux vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reference: xmnr mirrors ib_mux (1 uA) into the PMOS diode pb, whose gate the three follower sources share,
* through the switch xmne. Its gate ens is the slow enable, moved by about 25 nA both ways (a W 0.42 L 16
* device on ib_mux, 1/38 of the diode's W/L; L 20 is avoided, since the kit's nfet_01v8 bin at W 0.42 L 20
* fails to converge at ss with no drain voltage) onto 1.9 pF: with en high a PMOS mirror of that current
* charges it, with en low a starved sink takes it down, at 0.012 to 0.018 V/us. With ens low the mirror and
* its copies carry only leakage: the followers are unpowered. The charging branch draws only while en is
* high.
xmnr nr ib_mux vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne pb ens nr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeut eun ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeus eup en eun vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeud eup eup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeum ens eup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeds ens enb ensd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xedt ensd ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcens ens vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* Clamp: two NMOS diodes hold ens at 1.0 to 1.25 V (the charge current then flows in them), enough for xmne
* to pass the full 1 uA at every corner, and near enough to its threshold that the current goes within 20 to
* 50 us of en falling.
xecl1 ens ens ecl vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xecl2 ecl ecl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* enb = not en.
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*** Read followers: pfet_01v8_lvt W 4 L 1 at 1 uA: Vsg about 0.51 V at tt and 0.68 V at ss_cold (a 0.75 V
*** input leaves the current source 0.19 V at 1.62 V); gds about 2% of gm. A small gate keeps the charge that
*** powering up moves through it (gate to bulk, with the bulk on the source) to a few fC. 4 um2: sigma(dVsg)
*** about 7.7 mV between two channels, which a read of a difference carries in silicon.
*** Current sources: pfet_01v8 W 8 L 4 in weak inversion; they keep their output resistance with 0.19 V
*** across them (the low-Vt device lost it there, and the read's gain error at ss_cold doubled).
xcs0 fo0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf0 vss a0 fo0 fo0 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs1 fo1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf1 vss a1 fo1 fo1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs2 fo2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf2 vss a2 fo2 fo2 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF on each follower output: while the sources' current is still at the nA level, fo can only rise as fast
* as that current charges it, so the gate's charge moves over several us (and an unselected follower powers
* up as slowly as the selected one, which com loads).
xcf0 fo0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf1 fo1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf2 fo2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

*** Read pass switches: pfet_01v8_lvt W 2 L 0.35, gate low to pass (a few kohm at 1.1 to 1.7 V; against the
*** tester's 10 Mohm that drops under 1 mV, alike on every channel, so it cancels in a difference).
xs0 fo0 g0 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 fo1 g1 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 fo2 g2 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Decode. s0b = not sel0, s1b = not sel1.
xi0n s0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p s0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n s1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p s1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Slow gates. Each select gate is a NAND3 onto 0.2 pF of MIM with both edges slow: its pull-down is
* starved to about 25 nA by a W 0.42 L 16 device on ib_mux, so it falls over 11 to 12 us (90 to 10%) and
* its switch turns on gradually; its pull-ups reach vdd through one W 0.42 L 20 PMOS held on (gate at vss),
* so it rises in 0.5 to 1.2 us and its switch turns off. The logic devices are minimum size and the long
* devices' gates never move, so the select edges couple little charge onto the gate nodes. Neither edge
* throws a switch's overlap charge onto a follower or onto f at once, and a switch that opens is open before
* the next one closes.
* Read gates gK = nand(en, sel == K), low to pass.
* g0 = nand(en, s1b, s0b)
xg0pr g0u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p1 g0 en g0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p2 g0 s1b g0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0p3 g0 s0b g0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n1 g0 en g0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n2 g0a s1b g0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n3 g0b s0b g0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0st g0c ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg0 g0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* g1 = nand(en, s1b, sel0)
xg1pr g1u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p1 g1 en g1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p2 g1 s1b g1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1p3 g1 sel0 g1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n1 g1 en g1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n2 g1a s1b g1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n3 g1b sel0 g1c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1st g1c ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* g2 = nand(en, sel1, s0b)
xg2pr g2u vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p1 g2 en g2u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p2 g2 sel1 g2u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2p3 g2 s0b g2u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n1 g2 en g2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n2 g2a sel1 g2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n3 g2b s0b g2c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2st g2c ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Force: gfb = nand(en, sel1, sel0) (low while forcing), gf = not gfb.
xgfpr gfbu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfp1 gfb en gfbu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfp2 gfb sel1 gfbu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfp3 gfb sel0 gfbu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfn1 gfb en gfba vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfn2 gfba sel1 gfbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfn3 gfbb sel0 gfbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgfst gfbc ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgf gfb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xgin gf gfb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgip gf gfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*** T-switch. Series gates: pfet_01v8_lvt W 20 L 0.35 with nfet_01v8_lvt W 8 L 0.15, 0.17 to 0.4 kohm each
*** at 1.1 to 1.4 V: with f fed by 56 to 140 kohm from vg_det, forcing 30 mV off its idle value moves 0.2 to
*** 0.5 uA through them, so f follows com within 0.5 mV.
xt1p f gfb mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1n f gf mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2p mid gfb com vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2n mid gf com vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Shunt: mid to vg_det whenever the force channel is off (small: vg_det is a bias node).
xt3p mid gf vg_det vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n mid gfb vg_det vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** Wire estimates: com runs from the three switches and the T-switch to the pad; the follower outputs and
*** the select lines cross the cell.
cwcom com vss 10f
cwf0 fo0 vss 3f
cwf1 fo1 vss 3f
cwf2 fo2 vss 3f
cwpb pb vss 3f
cwens ens vss 3f
.ends lofter_mux
