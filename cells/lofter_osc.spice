* lofter_osc: trimmed, startable RC relaxation oscillator, 800 kHz nominal, for the preamble correlator's clock
* (hand-written schematic, sky130A, 1.8 V devices).
*
* Ports
*   vdd vss        supply 1.62 to 1.98 V
*   osc_en         from a kit buffer: high runs, low stops at the end of the running high phase, then idles
*   trim0..trim3   trim code 0..15 (trim0 the LSB) from the test register, each from a kit buffer; the frequency
*                  rises with the code; typical is nearest 800 kHz at code 9
*   clk_osc        full-swing clock into a kit buffer (sky130_fd_sc_hd__buf_1) through a short wire
*
* Topology. C (1 pF MIM) is charged and discharged through the timing resistor R (res_high_po) from the driver
* drv, a CMOS inverter that follows the clock phase ph. One comparator compares vc with a tap of a resistor
* divider across the supply, 0.6 vdd while ph is high (charging) and 0.4 vdd while ph is low: the comparator's
* reference input is switched between the two taps by ph. Every level is a fixed share of the same vdd, so
* each half period is R C ln(0.6 / 0.4), whatever the supply:
*     f = 1 / (2 R C ln 1.5 + t_d)
* where t_d (about a fifth of the period at typical) is the comparator's delay twice plus the time to undo the
* overshoot that the delay leaves on vc. The comparator runs on a constant-gm (beta multiplier) current,
* n U_T ln K / R_s, which is free of the supply and rises with temperature, so t_d hardly moves with the supply
* and shrinks a little when hot, against R's own +0.05%/K (res_high_po body). From the tester's condition
* (1.8 V, 27 C) to the corners' own, the frequency at the trimmed code moved -0.4% (ff, 1.98 V, 85 C), -2.0%
* (ss, 1.62 V, 85 C) and -2.1% (ss, 1.62 V, -20 C) (bench osc, nominal runs); a first cut biased by
* (vdd - Vgs) / R moved -4.2% at ss, 1.62 V, 85 C (scratch run). Figures are from the schematic (benches/osc.sp
* through signoff, and scratch runs of the same cell) unless a line says otherwise.
*
* Trim: R = four binary segments (1, 2, 4, 8 units of about 55 kohm), each shorted by a transmission gate when its
* bit is 1, then R_fix; so the frequency rises with the code and is monotonic. At the corners' own conditions
* (bench osc): typical 571 to 1071 kHz from code 0 to 15 (steps of 3.1% at code 0 to 6.0% at code 15), slow
* hot 447 to 842 kHz, slow cold 455 to 840 kHz, fast hot 736 to 1400 kHz. The range is wider than the kit's
* R C corners alone ask: mismatch moved code 15 by -8.5% in one of 40 slow cold samples of a first cut (bias
* mirrors W 2 L 2; it ran out of range there).
*
* Start, stop, idle. run = osc_en or ph. While run is low every branch is cut: the divider's and the bias's top
* switches are off, the comparator's load gates are held at vdd, its output at vss, ph and clk_osc low, vc
* discharged through R into drv (low). When osc_en rises the bias core gets a one-shot kick, vc (below the low
* tap) turns the comparator's output high and clk_osc rises 0.09 to 0.37 us later; the first high phase is long
* (vc starts from 0 V). When osc_en falls while ph is high, run holds until the comparator ends that high phase
* in full; then ph falls, run falls and everything stops with clk_osc low. When osc_en falls while ph is low,
* the block stops at once in that low phase. So clk_osc gives no short pulse (an osc_en edge that meets the
* comparator's own decision within a few ns is the one window left, as at any asynchronous clock gate).
* Supply current running 1.2 to 2.0 uA at the corners (2.0 at fast, hot); idle 1.6 to 6 nA, 257 nA at fast, hot
* (leakage).
.subckt lofter_osc vdd vss osc_en trim0 trim1 trim2 trim3 clk_osc

*** run = osc_en or ph (NOR then inverter). L 0.35: these switch only at start and stop, and the longer channel
*** cuts their leakage (at ff, 85 C a minimum-length gate leaks about 37 nA)
xnr1 nr1 osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2 runb ph nr1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3 runb osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnr4 runb ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xir1 run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xir2 run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** Bias: beta multiplier in weak inversion, I_b = n U_T ln(4) / R_s, about 0.1 uA at 27 C (PTAT over R_s).
*** In weak inversion a mirror's offset moves I_b R_s (39 mV at -20 C) directly: with W 2 L 2 mirrors one sample
*** of ten at slow cold gave 43 nA against 92 nA; at W 4 L 4 (and L 4 units) ten samples gave 76 to 96 nA
* PMOS mirror, lvt (Vsg about 0.45 V leaves room at 1.62 V)
xpa ng pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Na: one unit W 4 L 4 (weak inversion at 0.1 uA); Nb: four units (K = 4), each its own mismatch draw
xna1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb1 pb ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb2 pb ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb3 pb ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb4 pb ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_s about 466 kohm: 0.1 uA a branch (the budget: 3 uA at ff, 85 C, where this current is 15% up)
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=467
* off state: pb at vdd, ng at vss (no current); L 1 so that their leakage (off while running) stays far below
* the 0.1 uA branch current at ff, 85 C
xupb pb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdng ng runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one-shot kick at start: xk1/xk2 pull pb down while run is high and rdb has not yet fallen (rdb falls through
* the weak L 8 device into its 0.06 pF MIM: some ns of kick; the core's zero-current state is left at once)
xkp rdb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn rdb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkc rdb vss sky130_fd_pr__cap_mim_m3_2 w=5 l=5
xk1 pb run kk vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 kk rdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** Threshold divider: five equal units of 1.2 Mohm (res_high_po W 0.35 L 1205), 2 + 1 + 2, so th = 0.6 and
*** tl = 0.4 of the switched top dt, whatever the resistor corner; 0.3 uA at 1.8 V
xpd dt runb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 dt dd1 vss sky130_fd_pr__res_high_po w=0.35 l=1205
xd2 dd1 th vss sky130_fd_pr__res_high_po w=0.35 l=1205
xd3 th tl vss sky130_fd_pr__res_high_po w=0.35 l=1205
xd4 tl dd4 vss sky130_fd_pr__res_high_po w=0.35 l=1205
xd5 dd4 vss vss sky130_fd_pr__res_high_po w=0.35 l=1205
* reference select: ref = th while ph is high, tl while ph is low (minimum gates: little charge into the taps)
xsh1 th ph ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsh2 th phb ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsl1 tl phb ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl2 tl ph ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

*** Comparator: nfet lvt pair (inputs 0.4 to 0.6 vdd: 0.65 V at 1.62 V still leaves the tail 0.2 V), PMOS
*** diode loads with a cross-coupled pair 1.2 times as wide (a little positive feedback: a clean decision on a
*** 0.5 V/us ramp, hysteresis about nU_T ln 1.2, 6 mV, small against the 0.36 V between the taps)
* tail: two bias units, 2 I_b (0.2 uA at 27 C)
xmt1 tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 d1 vc tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 ref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm6 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* output: M8 (2 x M4) sources into out while vc is below ref; M7 (1 x M3) into the M9 diode and M10 (2 x M9)
* sinks from out while vc is above. Only M7's branch carries current once out has settled (I_t, low phase)
xm7 n9 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 n9 n9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 out n9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off state: loads' gates at vdd, out and n9 at vss; L 1 for low leakage into the loads while running
xu1 d1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xu2 d2 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo9 n9 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoo out runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** out -> phb -> ph. xi1 at L 0.5: out's edges take 10 to 20 ns, and the longer gate holds the crowbar
*** current of that edge down (at L 0.15 the next gates drew 0.4 uA more at ff, 85 C)
xi1p phb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n phb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p ph phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n ph phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* driver of R: on-resistance a few kohm against 1 to 2 Mohm
xi3p drv phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n drv phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* clk_osc driver: a buf_1 input (about 2.5 fF) and 5 fF of wire, edges well under 1 ns
xi4p clk_osc phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4n clk_osc phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** trim bits inverted for the transmission gates' PMOS (static: L 0.35 for leakage)
xt0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

*** Timing resistor: the trim segments first (LSB at drv), then R_fix 0.90 Mohm to vc. res_high_po W 0.35,
*** 995 ohm per um plus 0.96 kohm of heads. Next to drv the segments' nodes stay within about 0.3 vdd of a
*** rail, where one device of each gate is fully on (a few kohm) at every corner; at vc's 0.4 to 0.6 vdd, where
*** the segments sat first, the gates all but opened at 1.62 V, slow, cold (trimmed frequency 9% low there).
*** A segment's weight in the period per ohm falls by about 7% from the first (next to drv) to the last (next
*** to R_fix), the same at every corner; the lengths make up for it (fitted weights 1 : 2.000 : 4.001 : 7.96,
*** 54.7 ns a unit at typical)
xs0 drv b0 vss sky130_fd_pr__res_high_po w=0.35 l=55.1
xg0n drv trim0 b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0p drv tb0 b0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 b0 b1 vss sky130_fd_pr__res_high_po w=0.35 l=111.7
xg1n b0 trim1 b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p b0 tb1 b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=231.2
xg2n b1 trim2 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p b1 tb2 b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=481.8
xg3n b2 trim3 b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p b2 tb3 b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf b3 vc vss sky130_fd_pr__res_high_po w=0.35 l=905
* timing capacitor: MIM (metal4 bottom plate, on vss), 22 x 22 um, 0.98 pF at typical
xc vc vss sky130_fd_pr__cap_mim_m3_2 w=22 l=22

* wire estimates: vc and ref run from the resistor field and the switches to the pair; ph and phb to the
* reference switches and the driver
cwvc vc vss 3f
cwref ref vss 2f
cwph ph vss 2f
cwphb phb vss 2f
.ends lofter_osc
