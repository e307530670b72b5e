op_audit: saturation margin Vds - Vdsat of the receiver's devices after start-up, input terminated
* The receiver as in bench step: the port terminated in 50 ohm through the L-match, a 10 us supply ramp
* through 0.5 ohm with 1 nF of board decoupling, the test-mux controls low (as the test logic holds them after
* reset), the tester's load on atest and wake. No carrier: at 35 and at 40 us (start-up ends by about 20 us,
* bias_startup) each listed device's drain-source voltage and saturation voltage are read from the kit's
* model inside its wrapper subcircuit (the BSIM4 instance m<wrapper>.<model> below xdut), in the
* device's own polarity (a PMOS reads Vsd and |Vdsat|), into op_audit.txt: one line
* "time path vds vdsat" each. benches/post_op_audit.py gives each device's Vds - Vdsat at 40 us and their
* least, and checks that each held still from 35 to 40 us (settled).
*
* Why the schematic: the receiver's rows run lofter_front on its extracted netlist, capacitance only
* (signoff/lofter.toml), whose devices signoff renumbers, so a device path exists only on the schematic; this
* bench runs in signoff/lofter-op.toml, where every block is its schematic. The extraction adds capacitors
* only, which carry no current at DC, and LVS holds its devices to the schematic's (signoff/lofter-front.toml),
* so the operating point here is the extracted receiver's. The multi-finger devices are written in the
* schematic as their fingers, as the extraction gives them (M1 as ten devices of w 10, M2, MPL, M3 and M4 as
* two each): the kit's model scales its corner shift of Vt by each instance's own width, and one nf device
* read 15 to 19 mV off its extracted fingers at cg_out at the slow and fast corners. With the fingers written
* out, the schematic agreed with the extraction within 0.2 mV at the four corners (a scratch copy, no
* mismatch, 40 us).
* Mismatch: signoff draws each kit instance's Vt from its area, so a sample here has the same spread as one
* of the extracted receiver, though not the same draw (the extraction splits fingers and orders devices
* otherwise).
*
* The device list: one word each, the path below xdut to the kit's BSIM4 instance. Add a device by adding
* its word; the figure's name comes from the block and the device (sat_margin_<block>_<device>_mv).
.include ../cells/lofter_rx.spice
.include board.inc
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 0.5
csup vdd 0 1n
Rterm port 0 50
xmatch port rf_in 0 lofter_match
xdut vdd 0 rf_in wake atest bias_ok 0 0 0 lofter_rx
Ratest atest 0 10meg
Catest atest 0 10p
Rwake wake 0 1meg
Cwake wake 0 10p
* Step: at most 200 ns (tran's fourth argument; without it the print step, 20 ns, bounds it): the figures are
* DC levels once start-up is over. Two samples at ss_cold read every margin the same to its printed 0.01 mV at
* 20 and 200 ns, in half the processor time (scratch runs of `signoff sim signoff/lofter-op.toml op_audit
* --corner ss_cold --samples 2`).
.save v(vdd) v(bias_ok) v(wake)
.control
set devices = ( xfront.xm1_1.msky130_fd_pr__nfet_01v8 xfront.xm1_2.msky130_fd_pr__nfet_01v8 xfront.xm1_3.msky130_fd_pr__nfet_01v8 xfront.xm1_4.msky130_fd_pr__nfet_01v8 xfront.xm1_5.msky130_fd_pr__nfet_01v8 xfront.xm1_6.msky130_fd_pr__nfet_01v8 xfront.xm1_7.msky130_fd_pr__nfet_01v8 xfront.xm1_8.msky130_fd_pr__nfet_01v8 xfront.xm1_9.msky130_fd_pr__nfet_01v8 xfront.xm1_10.msky130_fd_pr__nfet_01v8
+ xfront.xm2_1.msky130_fd_pr__nfet_01v8_lvt xfront.xm2_2.msky130_fd_pr__nfet_01v8_lvt
+ xfront.xmpl_1.msky130_fd_pr__pfet_01v8_lvt xfront.xmpl_2.msky130_fd_pr__pfet_01v8_lvt
+ xfront.xm3a.msky130_fd_pr__nfet_01v8 xfront.xm3b.msky130_fd_pr__nfet_01v8
+ xfront.xm4a.msky130_fd_pr__nfet_01v8 xfront.xm4b.msky130_fd_pr__nfet_01v8
+ xfront.xms3.msky130_fd_pr__nfet_01v8 xfront.xms4.msky130_fd_pr__nfet_01v8
+ xfront.xmqa.msky130_fd_pr__nfet_01v8 xfront.xmqb.msky130_fd_pr__nfet_01v8
+ xfront.xmnd.msky130_fd_pr__nfet_01v8 xfront.xmpo.msky130_fd_pr__pfet_01v8_lvt
+ xbb.xmt1.msky130_fd_pr__nfet_01v8 xbb.xmt2.msky130_fd_pr__nfet_01v8 xbb.xmt3.msky130_fd_pr__nfet_01v8 )
stop when time > 35u
tran 20n 40u 0 200n
echo "* time path vds vdsat" > op_audit.txt
let n = length(time) - 1
let t = time[n]
let vs = v(vdd)[n]
let ok = v(bias_ok)[n]
echo "supply $&t vdd $&vs bias_ok $&ok" >> op_audit.txt
foreach d $devices
  let vds = @m.xdut.{$d}[vds]
  let vdsat = @m.xdut.{$d}[vdsat]
  echo "$&t $d $&vds $&vdsat" >> op_audit.txt
end
delete all
resume
let n = length(time) - 1
let t = time[n]
let vs = v(vdd)[n]
let ok = v(bias_ok)[n]
echo "supply $&t vdd $&vs bias_ok $&ok" >> op_audit.txt
foreach d $devices
  let vds = @m.xdut.{$d}[vds]
  let vdsat = @m.xdut.{$d}[vdsat]
  echo "$&t $d $&vds $&vdsat" >> op_audit.txt
end
.endc
.end
