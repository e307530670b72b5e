# lofter_front: bandwidth of the cascoded common-gate stage by zero-value time constants

Method ("Frequency response", chapter 4 of an analog CMOS course): with every other capacitor open, each
capacitor sees one resistance; the stage's f_-3dB is about 1 / (2 pi sum(R C)). In the cascoded common-gate
stage both gates (M1's vb1 and M2's vcas) sit at AC ground through their bypass capacitors, so every
capacitor hangs from one node to AC ground and there is no Miller term:

| node | capacitance (what it is) | resistance seen | time constant |
|---|---|---|---|
| rf_in | Cgs1 + Csb1 + wiring 20 fF + pad 200 fF | R_s (the match, about R_in) in parallel with 1/(gm1 + gmb1) | C_in (R_s / 2): resonated by the match |
| n1 | Cdb1 + Cgd1 + Cgs2 + Csb2 + wiring 5 fF | 1/(gm2 + gmb2) (M1's r_o is far larger) | about 27 ps |
| cg_out | Cdb2 + Cgd2 + wiring 6 fF + C_c's bottom plate 6 fF + C_c in series with M3's gate side | R_L (the cascode's output resistance is far larger) | about 470 ps: dominant |

R_L C_L carries the gain and sets the bandwidth; 1/gm and the match carry S11. At the carrier the load is
nearly 1/(w C_L), so cg_out's capacitance, not R_L, sets the gain there.

## Figures (schematic)

The estimate is recomputed at every corner by benches/lna_ac.sp from the operating point of the whole
receiver (each capacitor from the device's operating-point values and the netlist's wire capacitors, each
resistance from gm, gmb and the load's drop over its current) and printed beside f_-3dB from .ac of the
transimpedance v(cg_out) / i_in (Norton drive, R_s = 500 ohm). Figures of the whole CI run (`make test`) on
the commit that added this file:

| corner | tau rf_in | tau n1 | tau cg_out | sum | zero-value estimate | .ac f_-3dB | difference |
|---|---|---|---|---|---|---|---|
| tt | 71.7 ps (294.9 fF, 243 ohm) | 26.5 ps (45.3 fF, 586 ohm) | 471.3 ps (53.5 fF, 8815 ohm) | 569.5 ps | 279.4 MHz | 261.0 MHz | 7.1% |
| ss_cold | | | | | 246.7 MHz | 231.6 MHz | 6.5% |
| ss_hot | | | | | 235.1 MHz | 202.5 MHz | 16.1% |
| ff_hot | | | | | 319.9 MHz | 299.6 MHz | 6.8% |

The estimate sits above .ac at every corner. The sum leaves out, among others, the detector's gate network
behind C_c (R_g and R_f) and the cascode's drain-to-source coupling; their shares in the gap were not
separated. The own row cg_bandwidth_estimate holds the difference under 25% at every corner.
