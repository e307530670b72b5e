* lofter_mux: analog test mux onto the atest pad (hand-written schematic).
*
* sel = {sel1, sel0}: 0 reads a0 (det_out), 1 reads a1 (rep_out), 2 reads a2 (bb out), 3 forces f (vgd) from
* com. en low: com released (every output switch and the T-switch off), the follower unpowered, the T-switch
* middle held at vg_det; with sel 0 or 3 the follower's gate stays on a0 (an input switch carries no current).
*
* Read path: one PMOS source follower (bulk on its source) shared by the three read channels; each channel's
* node reaches the follower's gate through its own input switch, and the follower reaches com through a PMOS
* output switch (its output sits at 1.1 to 1.7 V, where a PMOS conducts and an NMOS would not). Every read
* passes the same device at the same current, so its Vsg cancels in the differences that the tester reads.
* The follower draws its 1 uA only while en is high.
* Kicks: a0 and a1 hang on 1 pF behind about 36 kohm, so charge pushed onto them shows as a spike of Q / 1 pF
* that decays in 36 ns: a 0.1 mV limit allows 0.1 fC at once, or about 3 nA for longer. The charge comes when
* the follower powers up or down (its output moves 0.5 V, and its gate-to-bulk charge with it), when its gate
* meets a new input (the gate holds the last channel's level), when an output switch first meets com (which may
* have drained to 0 V through the tester's 10 Mohm), and from the switches' own overlap charge. Each is made
* slow: the follower's current follows a slow enable (ens) and its output carries 1 pF, so it powers up over
* about 8 us; each switch turns on over about 11 us (det_out's and rep_out's input switches 25 to 40 us) and
* off over about 1 us (1 to 3 us); a switch that opens is open before the next one closes. Code 0's input switch does not wait for en, so the gate rests on a0 through
* reset and idle (sel 0) and meets no step when the mux is first enabled; it rests there in code 3 too.
* Force channel: T-switch f - mid - com of two transmission gates; while it is off, a third gate ties mid to
* vg_det, so f (which idles within a few mV of vg_det) sees no leakage across the open switch.
* Current: ib_mux's 1 uA diode with en low. With en high also the 1 uA reference, the 1 uA follower and the
* 25 nA enable branch; the follower powers up 25 to 60 us after en rises and down 20 to 50 us after it falls.
.subckt lofter_mux vdd vss ib_mux vg_det en sel0 sel1 a0 a1 a2 f com

*** Bias.
* ib_mux's own diode; its gate voltage also starves the slow gate drivers below.
xmb ib_mux ib_mux vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Reference: xmnr mirrors ib_mux (1 uA) into the PMOS diode pb, whose gate the follower's current source shares,
* through the switch xmne. Its gate ens is the slow enable, moved by about 25 nA both ways (a W 0.42 L 16
* device on ib_mux, 1/38 of the diode's W/L; L 20 is avoided, since the kit's nfet_01v8 bin at W 0.42 L 20
* fails to converge at ss with no drain voltage) onto 1.9 pF: with en high a PMOS mirror of that current
* charges it, with en low a starved sink takes it down, at 0.012 to 0.018 V/us. With ens low the mirror and
* its copy carry only leakage: the follower is unpowered. The charging branch draws only while en is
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

*** Read path: one follower shared by the three read channels, behind input switches. A read of a difference
*** (det_out - rep_out: code 0, then code 1) passes both nodes through the same device at the same current, so
*** its Vsg cancels; a follower of its own on each channel left two devices' mismatch in the difference
*** (pfet_01v8_lvt 4 um2: sigma about 7.7 mV between channels, 1.6 to 10.3 mV over 5 samples at tt).
* Follower: pfet_01v8_lvt W 4 L 1 at 1 uA: Vsg about 0.51 V at tt and 0.68 V at ss_cold (a 0.75 V input
* leaves the current source 0.19 V at 1.62 V); bulk on its source, so no body effect; gds about 2% of gm.
* A small gate keeps the charge that powering up or a change of input moves through it to a few fC.
* Current source: pfet_01v8 W 8 L 4 in weak inversion; it keeps its output resistance with 0.19 V across it
* (the low-Vt device lost it there, and the read's gain error at ss_cold doubled).
xcs fo pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xf vss fin fo fo sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 pF on the follower output: while the source's current is still at the nA level, fo can only rise as fast
* as that current charges it, so the gate's charge moves over several us.
xcf fo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Input switches: pfet_01v8_lvt at the least size (W 0.42 L 0.35), gate low to pass (Vsg about 0.76 V at
* det_out and rep_out). They carry no DC current, only the follower gate's charge (about 5 fF of it, the source
* following) when a channel's input differs from the last one: 0.5 V at most (bb out against det_out), under
* 3 fC, spread over the select's slow fall. Least size keeps their own channel and overlap charge small.
xin0 a0 gi0 fin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin1 a1 gi1 fin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin2 a2 g2 fin vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bb out idles near its low rail (0.28 to 0.42 V), under the PMOS's |Vt|: its input switch is a transmission
* gate, with an nfet_01v8_lvt W 0.42 L 0.15 on g2n = not g2 (PMOS alone left the gate 0.13 V above a2 at
* ss_cold). g2n rises as slowly as g2 falls: its pull-up is starved to the enable branch's 25 nA (a W 0.42 L 4
* copy of the eup diode, so it cannot rise while en is low) onto 0.2 pF. From a plain inverter it rose in
* nanoseconds once g2 crossed its threshold and threw the follower's gate from rep_out's level to bb out's
* (0.5 V in 0.1 us), which the open switch xin1's drain capacitance coupled onto rep_out: 0.13 mV at tt.
xin2n a2 g2n fin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2in g2n g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2ip g2n g2 g2nu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xg2is g2nu eup vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcg2n g2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

*** Output switches: pfet_01v8_lvt W 2 L 0.35 from the shared follower to com, one on each read code's gate
*** (a few kohm at 1.1 to 1.7 V; against the tester's 10 Mohm that drops under 1 mV, and the same switch
*** width carries every read, so the drop cancels in a difference).
xs0 fo g0 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 fo g1 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 fo g2 com vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Read gates gK = nand(en, sel == K), low to pass: output switch K.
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
* Input-switch gates gi0 and gi1 (det_out's and rep_out's channels) are slower than the others, for the kick
* on those nodes while their switch is on:
* - pull-up: four W 0.42 L 20 PMOS in series, held on, between the logic PMOS and the gate node. While the
*   gate rises from 0 V to the switch's turn-off (about 0.3 V) the switch's gate capacitance (about 1.3 fF)
*   pushes C dV/dt through its channel onto det_out or rep_out: one L 20 device raised the gate at 2 V/us at
*   ff_hot, 2.6 nA, a 0.066 mV kick; four in series take a quarter of that. Behind the logic, the long
*   devices' channel charges from vdd, not from the gate.
* - 0.45 pF, not 0.2 pF: the switches close over 25 to 40 us, spreading the follower gate's charge (up to
*   0.5 V of step when the gate comes back from bb out's level) over 2.3 times as long; with 0.2 pF that
*   gave 0.1 mV at ss_cold.
* gi0 = not((s1b and s0b) or (sel1 and sel0)): det_out's input switch, on for codes 0 and 3 and without en.
* With sel 0 the follower's gate rests on det_out through reset and idle. In code 3 (force) it rests there
* too: the follower's gate must never float while the follower is powered, since its bulk is on its source
* and a floating gate rides up with it (left floating in code 3, it ran from 0.76 V to 1.59 V in 40 us, the
* follower's output reached vdd, and the three output switches, lvt with their gates at vdd, leaked 7 nA
* into com, which the T-switch carried into vgd: the tester's read of vgd came out 4.8 mV high at tt). Held
* on bb out instead, the gate met det_out after the force with a 0.5 V step while the output switch lifted
* com: a 0.11 mV kick at tt. Held on det_out, the step comes at code 3's start, with the output switch open.
xgi0p1 gi0v s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0p2 gi0v s0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0p3 gi0u sel1 gi0v vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0p4 gi0u sel0 gi0v vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0pr1 gi0r1 vss gi0u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0pr2 gi0r2 vss gi0r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0pr3 gi0r3 vss gi0r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0pr4 gi0 vss gi0r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0n1 gi0 s1b gi0a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0n2 gi0a s0b gi0d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0n3 gi0 sel1 gi0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0n4 gi0c sel0 gi0d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi0st gi0d ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgi0 gi0 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* gi1 = nand(en, s1b, sel0)
xgi1p1 gi1u en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1p2 gi1u s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1p3 gi1u sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1pr1 gi1r1 vss gi1u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1pr2 gi1r2 vss gi1r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1pr3 gi1r3 vss gi1r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1pr4 gi1 vss gi1r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1n1 gi1 en gi1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1n2 gi1a s1b gi1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1n3 gi1b sel0 gi1c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgi1st gi1c ib_mux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgi1 gi1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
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

*** T-switch. Series gates: PMOS W 20 L 0.35 (f side pfet_01v8_lvt, about 0.4 kohm with Vsg 1.4 V; com side
*** pfet_01v8, below: vgd idles at 1.41 to 1.48 V, where the PMOS carries the force) with a small nfet_01v8
*** W 1 L 0.15 beside each. vgd sits behind
*** about 0.7 Mohm (R_f and vg_det), so forcing it 50 mV off idle moves about 70 nA: f follows com within
*** 0.05 mV. The com-side NMOS was nfet_01v8_lvt W 8: with com drained to 0 V it leaked about 4 nA at ff_hot
*** from mid, which the shunt draws from vg_det, so det_out and rep_out moved 0.5 mV when the read follower
*** lifted com (the regular-Vt device leaks a small fraction of that). For the same reason the com-side PMOS
*** is pfet_01v8, not lvt: off, its gate is only 0.26 V above mid at 1.62 V, and the lvt device's leakage to a
*** drained com moved det_out and rep_out 0.35 mV at ff, 1.62 V, 85 C (a crossing). On, with Vsg about 1.4 V,
*** it is about 1 kohm: the force still reaches f within 0.1 mV.
xt1p f gfb mid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1n f gf mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p mid gfb com vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2n mid gf com vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Shunt: mid to vg_det whenever the force channel is off (small: vg_det is a bias node).
xt3p mid gf vg_det vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n mid gfb vg_det vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** Wire estimates: com runs from the three switches and the T-switch to the pad; the follower outputs and
*** the select lines cross the cell.
cwcom com vss 10f
cwfo fo vss 3f
cwfin fin vss 3f
cwpb pb vss 3f
cwens ens vss 3f
.ends lofter_mux
