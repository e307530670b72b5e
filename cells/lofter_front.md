# lofter_front: bandwidth of the cascoded common-gate stage by zero-value time constants

Method ("Frequency response", chapter 4 of an analog CMOS course): with every other capacitor open, each
capacitor sees one resistance; the stage's f_-3dB is about 1 / (2 pi sum(R C)). In the cascoded common-gate
stage both gates (M1's vb1 and M2's vcas) sit at AC ground through their bypass capacitors, so every
capacitor hangs from one node to AC ground and there is no Miller term:

| node | capacitance (what it is) | resistance seen | time constant |
|---|---|---|---|
| rf_in | Cgs1 + Csb1 + wiring + pad route 20 fF + pad 200 fF | R_s (the match, about R_in) in parallel with 1/(gm1 + gmb1) | C_in (R_s / 2): resonated by the match |
| n1 | Cdb1 + Cgd1 + Cgs2 + Csb2 + wiring | the cascode's input resistance with its load (about 1.26 kohm at tt; 1/(gm2 + gmb2) alone was 586 ohm on the schematic) | about 120 ps at tt |
| cg_out | Cdb2 + Cgd2 + MPL's drain + wiring + C_c's bottom plate + C_c in series with M3's gate side | R_L in parallel with the PMOS source MPL's output resistance (the cascode's is far larger) | about 780 ps at tt: dominant |

R_L C_L carries the gain and sets the bandwidth; 1/gm and the match carry S11. At the carrier the load is
nearly 1/(w C_L), so cg_out's capacitance, not R_L, sets the gain there.

## Figures (extracted core)

The estimate is recomputed at every corner by benches/lna_ac.sp on the whole receiver, from node voltages
only, so that it runs unchanged on the extracted core: each node's resistance from its driving-point
admittance at 2 MHz (an AC current injected at rf_in, n1 or cg_out in turn, the capacitors open), and each
node's own capacitance at 200 MHz with the other two nodes held at AC ground by 1 uF. It is printed beside
f_-3dB from .ac of the transimpedance v(cg_out) / i_in (Norton drive, R_s = 500 ohm). Figures of the whole
CI run of commit 31a9256 (`make test`), lofter_front extracted:

| corner | tau rf_in (C, R) | tau n1 (C, R) | tau cg_out (C, R) | estimate | .ac f_-3dB | difference |
|---|---|---|---|---|---|---|
| tt | 87.3 ps (342.6 fF, 255 ohm) | 119.4 ps (95.0 fF, 1,257 ohm) | 784.5 ps (67.0 fF, 11,715 ohm) | 160.6 MHz | 191.8 MHz | 16.3% |
| ss_cold | 95.8 ps (351.1 fF, 273 ohm) | 123.9 ps (98.1 fF, 1,263 ohm) | 853.9 ps (68.9 fF, 12,392 ohm) | 148.2 MHz | 178.1 MHz | 16.8% |
| ss_hot | 95.1 ps (353.1 fF, 269 ohm) | 172.2 ps (100.5 fF, 1,714 ohm) | 913.4 ps (68.5 fF, 13,328 ohm) | 134.8 MHz | 161.2 MHz | 16.4% |
| ff_hot | 82.2 ps (333.6 fF, 246 ohm) | 120.8 ps (91.1 fF, 1,325 ohm) | 687.0 ps (65.3 fF, 10,528 ohm) | 178.8 MHz | 214.1 MHz | 16.5% |

The rf_in row includes the pad (200 fF) and the pad route (20 fF) of the bench; cg_out's 67 fF is about
four fifths of the time-constant sum at every corner.

The estimate sits below .ac at every corner (the sum of time constants leaves out the zeros and the
interaction between nodes, which the two-node-grounded capacitance counts only in part; their shares in the
gap were not separated). The former estimate, from the devices' operating-point
parameters by name, sat 6.5 to 16% above .ac on the schematic; it could not run on the extracted netlist,
whose devices are renamed. The own row cg_bandwidth_estimate holds the difference under 25% at every corner.
