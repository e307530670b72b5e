# lofter_front: layout of the receiver's front end (cells/lofter_front.spice), drawn from the kit's device
# generators and routed with straight wires. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lofter_front.tcl
# It writes build/layout/lofter_front.gds and lofter_front.mag (with the generated device cells beside them).
#
# Floorplan (x to the right): one row of devices with their tops on y = 0. In its middle the RF island:
# M1, the cascode M2, the PMOS load MPL and R_L's lower half, then C_c3 (bottom plate towards them), R_g3,
# the detector pair as D A B B A D (A = M3, B = M4, dummies D), R_g4 and C_c4 (bottom plate, on vdd, away
# from the pair): C_c3 and C_c4, R_g3 and R_g4 stand as mirror images about the pair. The quiet blocks sit on
# both sides: to the left the bias replica and its RC filters, the servo of cg_out's level (its tail, pair,
# reference sink and mirror), its sense resistor R_s and R_L's upper half (their shared end rlm runs to R_L's
# lower half on a channel track); to the right the sinks, R_a, R_b, R_e and the servo's long resistors (R_d
# and the reference divider). The carrier's nets (rf_in, n1, cg_out, g3, g4) run on short metal3 straps just
# above the devices, each only as long as its own pins; above them a channel of horizontal metal3 tracks for
# the quiet nets, one a net; above that a row of MIM capacitors (C_b1, C_b2, C_pb, the reference's C_t and
# C_b, C_h3, C_h4).
# Each device terminal rises on a straight metal2 wire to its net's strap or track (via1, via2); each
# capacitor plate comes down on a straight metal4 wire (via3). Poly resistors are the generator's meanders
# (snake), which Magic extracts as one device of the full length; they are turned so that both ends face up.


# ---- Device sizes (um), as in cells/lofter_front.spice ---------------------------------------------------
set M1_w 10;    set M1_l 0.15; set M1_nf 10   ;# common gate: 10 fingers of 10 um
set M2_w 6;     set M2_l 0.15; set M2_nf 2    ;# cascode (lvt): 2 fingers of 6 um round a shared drain
set MPL_w 3;    set MPL_l 0.35; set MPL_nf 2  ;# PMOS load beside R_L (lvt): 2 fingers of 3 um, shared drain
set MQ_w 4;     set MQ_l 2                    ;# servo pair MQA, MQB
set MPE_w 2;    set MPE_l 4                   ;# servo mirror MPE, MPO (lvt)
set MND_w 4;    set MND_l 0.15                ;# servo tail from vb1
set MNR_w 1.75; set MNR_l 20                  ;# reference current, 7/16 of a detector sink
set MR1_w 10;   set MR1_l 0.15                ;# replica of M1 / 10
set MR2_w 1.2;  set MR2_l 0.15                ;# replica of M2 / 10 (lvt)
set MD_w 10;    set MD_l 0.5                  ;# detector M3 and replica M4: two halves of W 20 each
set MS_w 4;     set MS_l 20                   ;# sinks MSD, MS3, MS4
set RL_l 16.5;  set RL_w 0.69                 ;# each half of R_L
set R_w 0.35                                  ;# every other poly resistor
# Long resistors: total length and number of meander legs (even, so that both ends lie on one side).
set RB1_l 500;  set RB1_n 10
set RB2_l 10;   set RB2_n 2
set RS_l 269;   set RS_n 6
set RD_l 1075;  set RD_n 22
set RT_l 755;   set RT_n 16
set RBT_l 3020; set RBT_n 64
set RG_l 101;   set RG_n 2
set RA_l 56.5;  set RA_n 2
set RB_l 500;   set RB_n 10
set RE_l 2370;  set RE_n 50
# MIM capacitors (w = l, um)
set CB1_s 30; set CB2_s 20; set CPB_s 30; set CC_s 12; set CH_s 22; set CT_s 30; set CBT_s 15

# ---- Drawing rules used by the routes (um) ----------------------------------------------------------------
set gap 1.5        ;# between neighbouring device cells
set ggap 3.0       ;# between device groups
set tgap 0.8       ;# inside the RF island, where no n-well lies between
set stub_w 0.2     ;# metal2 rise
set cstub_w 0.4    ;# metal4 drop from a capacitor
set trk_w 0.4      ;# metal3 track of a quiet net
set rf_w 0.3       ;# metal3 strap of a carrier net: the least width
set y_rf1 0.6      ;# first strap level above the device row: rf_in, cg_out, g3
set y_rf2 1.5      ;# second: n1, g4 (which overlap the first level's nets in x)
set trk_pitch 0.9
set chan_y0 3.2    ;# first quiet track, 1.4 um clear of the straps
set cap_gap 3.0    ;# channel to capacitor row, and between capacitors
set cap_strip 1.46 ;# a MIM's bottom-plate strip beyond the generator's bounding box (its via3 side)
set cap_drop -0.95 ;# top of an island MIM: its capm 1.34 um clear of the unrelated metal3 straps (capm.11)

# ---- Set-up ----------------------------------------------------------------------------------------------
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
cellname rename (UNNAMED) lofter_front
load lofter_front

proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
    paint $layer
}
# Contacts: Magic's contact box with the metal around it (directional surround on the y sides).
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Rectangles of a generated cell, by layer, in um (the cell's .mag, magscale 1 2).
proc magrects {cellname} {
    set d [dict create]
    set layer ""
    set f [open $cellname.mag]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend d $layer [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]
        }
    }
    close $f
    return $d
}

# Place a generated device with its cell's left edge at x and its top edge at ytop (or its bottom edge, for
# the capacitors of the capacitor row, while capbot is 1). orient 0 or 180. Returns the width.
set placed [dict create]
set capbot 0
proc dev {name type orient x ytop args} {
    global placed
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set g [instance list celldef $name]
    select cell $name
    delete
    # The cell's own bounding box, by placing it once at the origin.
    box 0 0 0 0
    getcell $g $orient child 0 0 parent 0 0
    set bb [box values]
    delete
    set bx0 [expr {[lindex $bb 0]/200.0}]; set by0 [expr {[lindex $bb 1]/200.0}]
    set bx1 [expr {[lindex $bb 2]/200.0}]; set by1 [expr {[lindex $bb 3]/200.0}]
    set ox [g5 [expr {$x - $bx0}]]
    if {[string match *cap_mim* $type] && $::capbot} {
        set oy [g5 [expr {$ytop - $by0}]]
    } else {
        set oy [g5 [expr {$ytop - $by1}]]
    }
    box 0 0 0 0
    getcell $g $orient child 0 0 parent ${ox}um ${oy}um
    identify $name
    dict set placed $name [list $g $orient $ox $oy]
    return [expr {$bx1 - $bx0}]
}

# Local point of a placed device to the top cell.
proc xf {name x y} {
    global placed
    lassign [dict get $placed $name] g orient ox oy
    if {$orient == 180} { return [list [expr {$ox - $x}] [expr {$oy - $y}]] }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}
proc xfrect {name r} {
    lassign $r x0 y0 x1 y1
    lassign [xf $name $x0 $y0] a b
    lassign [xf $name $x1 $y1] c d
    return [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]]
}

# Pins: net, x, y, and how the wire leaves: "up" on metal2 from a via1, "down" on metal4.
set pins {}
proc pin {net x y how} { global pins; lappend pins [list $net [g5 $x] [g5 $y] $how] }

# A MOS device (orient 0). nets: one net a diffusion stripe, left to right; gate: the gate's net; body: the
# guard ring's net (vss for an nfet's ring in the substrate, vdd for a pfet's n-well ring). gvia: left (the
# gate contacts joined on metal1 bars, the via up at the left end of the top bar) or mid (one finger: the
# via straight on its gate contact, so that the gate rises between the stripes); tie 0 leaves the ring to a
# neighbour whose ring it shares.
proc mos {name nets gate {body vss} {gvia left} {tie 1}} {
    global placed
    set d [magrects [lindex [dict get $placed $name] 0]]
    set dc [expr {[dict exists $d ndiffc] ? "ndiffc" : "pdiffc"}]
    set stripes [lsort -real -index 0 [lmap r [dict get $d $dc] {
        lassign [xfrect $name $r] x0 y0 x1 y1; list [expr {($x0+$x1)/2}] $y0 $y1 }]]
    if {[llength $stripes] != [llength $nets]} { error "$name: [llength $stripes] stripes for [llength $nets] nets" }
    foreach s $stripes net $nets {
        lassign $s x y0 y1
        if {$y1 - $y0 >= 0.6} { set y [expr {$y1 - 0.2}] } else { set y [expr {($y0 + $y1)/2}] }
        via1 $x $y
        pin $net $x $y up
    }
    set tops {}; set bots {}
    foreach r [dict get $d polycont] {
        set a [xfrect $name $r]
        set cy [expr {([lindex $a 1] + [lindex $a 3])/2}]
        set oy [lindex [dict get $placed $name] 3]
        if {$cy > $oy} { lappend tops $a } else { lappend bots $a }
    }
    if {$gvia eq "mid"} {
        if {[llength $tops] != 1 || $bots ne {}} { error "$name: gvia mid needs one gate contact" }
        lassign [lindex $tops 0] x0 y0 x1 y1
        set x [expr {($x0 + $x1)/2}]; set y [expr {($y0 + $y1)/2}]
        via1 $x $y
        pin $gate $x $y up
    } else {
        # Gate contacts: join the top ones (and the bottom ones, where the generator alternates) on metal1
        # bars, joined at the left, with the via up at the left end of the top bar.
        set xl [expr {[lindex $stripes 0 0] - 0.45}]
        set ybar {}
        foreach set [list $tops $bots] {
            if {$set eq {}} { lappend ybar {}; continue }
            set y0 [lindex $set 0 1]; set y1 [lindex $set 0 3]
            set xr [tcl::mathfunc::max {*}[lmap a $set {lindex $a 2}]]
            rect m1 [expr {$xl - 0.13}] [expr {$y0 - 0.03}] [expr {$xr + 0.06}] [expr {$y1 + 0.03}]
            lappend ybar [expr {($y0 + $y1)/2}]
        }
        lassign $ybar yt yb
        if {$yb ne {}} { rect m1 [expr {$xl - 0.13}] $yb [expr {$xl + 0.13}] $yt }
        via1 $xl $yt
        pin $gate $xl $yt up
    }
    if {$tie} { ringtie $name $d $body }
}

# Guard ring to its net: the ring's side that carries metal1 (viagr 100; the outermost metal1 of the cell),
# with the via near its top.
proc ringtie {name d {net vss}} {
    set rs [lmap r [concat [dict get $d metal1] [dict get $d viali]] { xfrect $name $r }]
    set far [tcl::mathfunc::max {*}[lmap a $rs {lindex $a 2}]]
    set near [tcl::mathfunc::min {*}[lmap a $rs {lindex $a 0}]]
    lassign [dict get $::placed $name] g orient
    set side [expr {$orient == 180 ? $near : $far}]
    set ys {}; set xs {}
    foreach a $rs {
        if {($orient == 180 && [lindex $a 0] < $side + 0.3) || ($orient != 180 && [lindex $a 2] > $side - 0.3)} {
            lappend ys [lindex $a 1] [lindex $a 3]; lappend xs [lindex $a 0] [lindex $a 2]
        }
    }
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2}]
    set y [expr {[tcl::mathfunc::max {*}$ys] - 0.3}]
    via1 $x $y
    pin $net $x $y up
}

# A poly resistor (orient 180: both ends face the channel). Ends left to right: n1, n2.
proc res {name n1 n2} {
    global placed
    set d [magrects [lindex [dict get $placed $name] 0]]
    set ends [lsort -real -index 0 [lmap r [dict get $d xpolycontact] { xfrect $name $r }]]
    if {[llength $ends] != 2} { error "$name: [llength $ends] contacts" }
    foreach a $ends net [list $n1 $n2] {
        lassign $a x0 y0 x1 y1
        set x [expr {($x0 + $x1)/2}]
        set hw [expr {max(0.13, ($x1 - $x0)/2 - 0.05)}]
        rect viali [expr {$x0 + 0.08}] [expr {$y0 + 0.085}] [expr {$x1 - 0.08}] [expr {$y1 - 0.085}]
        rect m1 [expr {$x - $hw}] [expr {$y0 + 0.025}] [expr {$x + $hw}] [expr {$y1 - 0.025}]
        set y [expr {$y1 - 0.25}]
        via1 $x $y
        pin $net $x $y up
    }
    ringtie $name $d
}

# A MIM capacitor: top plate (first terminal) and bottom plate, each down on metal4. In the capacitor row
# (above the channel) both leave from the plates' lower ends; a capacitor of the RF island hangs below its
# straps, so both leave from the upper ends, the top plate at its side that faces the pair (side l or r).
proc cap {name top bot {side {}}} {
    global placed
    set d [magrects [lindex [dict get $placed $name] 0]]
    lassign [xfrect $name [lindex [dict get $d mimcapcontact] 0]] x0 y0 x1 y1
    if {$side eq {}} {
        pin $top [expr {($x0 + $x1)/2}] [expr {$y0 + 0.5}] down
    } else {
        set x [expr {$side eq "r" ? $x1 - 0.2 : $x0 + 0.2}]
        pin $top $x [expr {$y1 - 0.2}] down
    }
    lassign [xfrect $name [lindex [dict get $d via3] 0]] x0 y0 x1 y1
    if {$side eq {}} {
        pin $bot [expr {($x0 + $x1)/2}] [expr {$y0 + 0.2}] down
    } else {
        pin $bot [expr {($x0 + $x1)/2}] [expr {$y1 - 0.2}] down
    }
}

# ---- Device row ------------------------------------------------------------------------------------------
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set mosopt {topc 1 botc 0 viagr 100}
set rp35 sky130_fd_pr__res_high_po_0p35
set rp69 sky130_fd_pr__res_high_po_0p69
set resopt {snake 1 viagr 100}
# Magic extracts a 0.35 um meander as its legs less 2.08 um at each end, plus 0.13 um at each bend, and the
# two-leg 0.69 um R_L as its legs plus 0.99 um (extracted against these settings): each leg is set so that the
# extracted length is the schematic's.
proc leg {l n} { return [expr {round(100.0 * ($l + 4.16 - 0.13 * ($n - 1)) / $n) / 100.0}] }
proc leg69 {l} { return [expr {round(100.0 * ($l - 0.99) / 2) / 100.0}] }

set x 0.0
proc step {w {g {}}} { global x gap; if {$g eq {}} { set g $gap }; set x [expr {$x + $w + $g}] }

# Quiet, left: gate-bias replica and its RC filters, then MPL's gate bias (its diode in an n-well apart)
step [dev XMR1 $nfet 0 $x 0 w $MR1_w l $MR1_l nf 1 {*}$mosopt]
step [dev XMR2 $nlvt 0 $x 0 w $MR2_w l $MR2_l nf 1 {*}$mosopt]
step [dev XRB1 $rp35 180 $x 0 w $R_w l [leg $RB1_l $RB1_n] nx $RB1_n {*}$resopt]
step [dev XRB2 $rp35 180 $x 0 w $R_w l [leg $RB2_l $RB2_n] nx $RB2_n {*}$resopt] $ggap
# The servo of cg_out's level: its tail, pair and reference sink, then its mirror (n-well apart), then R_s,
# and R_L's upper half, whose shared end rlm runs to R_L's lower half in the island on a channel track.
step [dev XMND $nfet 0 $x 0 w $MND_w l $MND_l nf 1 {*}$mosopt]
step [dev XMQA $nfet 0 $x 0 w $MQ_w l $MQ_l nf 1 {*}$mosopt]
step [dev XMQB $nfet 0 $x 0 w $MQ_w l $MQ_l nf 1 {*}$mosopt]
step [dev XMNR $nfet 0 $x 0 w $MNR_w l $MNR_l nf 1 {*}$mosopt] $ggap
step [dev XMPE $plvt 0 $x 0 w $MPE_w l $MPE_l nf 1 {*}$mosopt]
step [dev XMPO $plvt 0 $x 0 w $MPE_w l $MPE_l nf 1 {*}$mosopt] $ggap
step [dev XRS $rp35 180 $x 0 w $R_w l [leg $RS_l $RS_n] nx $RS_n {*}$resopt]
step [dev XRLA $rp69 180 $x 0 w $RL_w l [leg69 $RL_l] nx 2 {*}$resopt] $ggap
# RF island. Common gate M1 beside its cascode M2 (n1 spans the two), then cg_out's devices: M2's drain,
# MPL's drain and R_L's lower end, then C_c3 turned so that its bottom plate (cg_out) faces them.
step [dev XM1 $nfet 0 $x 0 w $M1_w l $M1_l nf $M1_nf {*}$mosopt] $tgap
step [dev XM2 $nlvt 0 $x 0 w $M2_w l $M2_l nf $M2_nf {*}$mosopt]
step [dev XMPL $plvt 0 $x 0 w $MPL_w l $MPL_l nf $MPL_nf {*}$mosopt]
step [dev XRLB $rp69 180 $x 0 w $RL_w l [leg69 $RL_l] nx 2 {*}$resopt] $tgap
set x [expr {$x + $cap_strip}]
step [dev XCC3 sky130_fd_pr__cap_mim_m3_1 180 $x $cap_drop w $CC_s l $CC_s] $tgap
# g3's R_g, the detector pair in common centroid with a dummy at each end (gates on vss), R_g4, and C_c4 with
# its bottom plate away from the pair: C_c4, R_g4 mirror C_c3, R_g3 about the pair's middle.
step [dev XRG3 $rp35 180 $x 0 w $R_w l [leg $RG_l $RG_n] nx $RG_n {*}$resopt] $tgap
foreach n {XMDL XM3A XM4A XM4B XM3B} {
    step [dev $n $nfet 0 $x 0 w $MD_w l $MD_l nf 1 {*}$mosopt] 0
}
step [dev XMDR $nfet 0 $x 0 w $MD_w l $MD_l nf 1 {*}$mosopt] $tgap
step [dev XRG4 $rp35 180 $x 0 w $R_w l [leg $RG_l $RG_n] nx $RG_n {*}$resopt] $tgap
step [expr {[dev XCC4 sky130_fd_pr__cap_mim_m3_1 0 $x $cap_drop w $CC_s l $CC_s] + $cap_strip}] $tgap
step 0 $ggap
# Quiet, right: the sinks (M3's, the diode, M4's), R_a and R_b in matched pairs, R_e
set xsink $x
foreach n {XMS3 XMSD XMS4} {
    step [dev $n $nfet 0 $x 0 w $MS_w l $MS_l nf 1 {*}$mosopt]
}
step 0 $ggap
step [dev XRA3 $rp35 180 $x 0 w $R_w l [leg $RA_l $RA_n] nx $RA_n {*}$resopt]
step [dev XRA4 $rp35 180 $x 0 w $R_w l [leg $RA_l $RA_n] nx $RA_n {*}$resopt]
step [dev XRB3 $rp35 180 $x 0 w $R_w l [leg $RB_l $RB_n] nx $RB_n {*}$resopt]
step [dev XRB4 $rp35 180 $x 0 w $R_w l [leg $RB_l $RB_n] nx $RB_n {*}$resopt] $ggap
step [dev XRE $rp35 180 $x 0 w $R_w l [leg $RE_l $RE_n] nx $RE_n {*}$resopt] $ggap
# The servo's long resistors: R_d (cs to vss), the reference divider R_t and R_b
step [dev XRD $rp35 180 $x 0 w $R_w l [leg $RD_l $RD_n] nx $RD_n {*}$resopt]
step [dev XRT $rp35 180 $x 0 w $R_w l [leg $RT_l $RT_n] nx $RT_n {*}$resopt]
step [dev XRBT $rp35 180 $x 0 w $R_w l [leg $RBT_l $RBT_n] nx $RBT_n {*}$resopt] 0
set row_w $x

# The generated cells, written once so that their terminals can be read.
select top cell
writeall force

mos XMR1 {vb1d vss} vb1d
mos XMR2 {ib_cg vb1d} ib_cg
res XRB1 vb1d vb1
res XRB2 ib_cg vcas
mos XMND {qt vss} vb1
mos XMQA {pe qt} cs
mos XMQB {pbl qt} cref
mos XMNR {cref vss} ib_det
mos XMPE {pe vdd} pe vdd
mos XMPO {pbl vdd} pe vdd
res XRS rlm cs
# M1: sources (rf_in) at both ends and every other stripe, drains (n1) between; M2: drain in the middle
set m1nets {}
for {set i 0} {$i <= $M1_nf} {incr i} { lappend m1nets [expr {$i % 2 ? "n1" : "rf_in"}] }
mos XM1 $m1nets vb1
set m2nets {}
for {set i 0} {$i <= $M2_nf} {incr i} { lappend m2nets [expr {$i % 2 ? "cg_out" : "n1"}] }
mos XM2 $m2nets vcas
mos XMPL [lmap n $m2nets {expr {$n eq "n1" ? "vdd" : "cg_out"}}] pbl vdd
res XRLB rlm cg_out
res XRLA vdd rlm
cap XCC3 g3 cg_out r
res XRG3 g3 vgd
# The pair's guard rings abut into one ring, tied at the dummies (whose gate bars may touch it: both vss)
mos XMDL {vss vss} vss
mos XM3A {vdd det_out} g3 vss mid 0
mos XM4A {vdd rep_out} g4 vss mid 0
mos XM4B {vdd rep_out} g4 vss mid 0
mos XM3B {vdd det_out} g3 vss mid 0
mos XMDR {vss vss} vss
res XRG4 vgr g4
cap XCC4 g4 vdd l
mos XMS3 {det_out vss} ib_det
mos XMSD {ib_det vss} ib_det
mos XMS4 {rep_out vss} ib_det
res XRA3 vg_det m3
res XRA4 vg_det m4
res XRB3 m3 vgd
res XRB4 m4 vgr
res XRE det_out vss
res XRD cs vss
res XRT vdd cref
res XRBT cref vss

# ---- Straps and channel. The carrier's nets run on the two strap levels, each only across its own pins (g3
# from C_c3's top plate over R_g3's end to the two M3 halves; g4 from the M4 halves over R_g4's end to C_c4;
# cg_out from M2's drain over MPL's and R_L's to C_c3's bottom plate): with them on channel tracks across the
# cell g3 carried 17 fF and the extracted detector swing was half the schematic's. No ground runs beside
# them. The quiet nets follow in the channel, one metal3 track a net, the short ones nearest the straps. -------
set ports {vdd vss rf_in ib_cg ib_det vg_det vgd det_out rep_out}
set rfnets [dict create rf_in $y_rf1 cg_out $y_rf1 g3 $y_rf1 n1 $y_rf2 g4 $y_rf2]
set nets {rlm vb1d qt pe ib_cg cs pbl vcas vb1 cref vgd vgr vg_det m3 m4 ib_det det_out rep_out vdd vss}
set ytrk $rfnets
set k 0
foreach n $nets { dict set ytrk $n [g5 [expr {$chan_y0 + $k * $trk_pitch}]]; incr k }
set chan_top [expr {$chan_y0 + ($k - 1) * $trk_pitch + $trk_w / 2}]
set nets [concat [dict keys $rfnets] $nets]
foreach p $pins { set n [lindex $p 0]; if {[lsearch -exact $nets $n] < 0} { error "net $n has no track" } }

# ---- Capacitor row above the channel: C_b1, C_b2, C_pb over the bias blocks on the left; C_h3, C_h4 from
# the sinks on ----------------------------------------------------------------------------------------------
set ycap [expr {$chan_top + $cap_gap}]
set capbot 1
set xc 0.0
foreach {n s} [list XCB1 $CB1_s XCB2 $CB2_s XCPB $CPB_s XCT $CT_s XCBT $CBT_s] {
    set xc [expr {$xc + [dev $n sky130_fd_pr__cap_mim_m3_1 0 $xc $ycap w $s l $s] + $cap_strip + $cap_gap}]
}
set xc [expr {max($xc, $xsink)}]
foreach {n s} [list XCH3 $CH_s XCH4 $CH_s] {
    set xc [expr {$xc + [dev $n sky130_fd_pr__cap_mim_m3_1 0 $xc $ycap w $s l $s] + $cap_strip + $cap_gap}]
}
select top cell
writeall force
cap XCB1 vb1 vss
cap XCB2 vcas vss
cap XCPB pbl vdd
cap XCT vdd cref
cap XCBT cref vss
cap XCH3 det_out vss
cap XCH4 rep_out vss

# ---- Wires ---------------------------------------------------------------------------------------------------
set span [dict create]
foreach p $pins {
    lassign $p net x y how
    set yt [dict get $ytrk $net]
    set w [expr {[dict exists $rfnets $net] ? $rf_w : ($how eq "up" ? $stub_w : $cstub_w)}]
    if {$how eq "up"} {
        rect m2 [expr {$x - $stub_w/2}] $y [expr {$x + $stub_w/2}] $yt
        via2 $x $yt
    } else {
        rect m4 [expr {$x - $w/2}] [expr {min($y, $yt)}] [expr {$x + $w/2}] [expr {max($y, $yt)}]
        via3 $x $yt
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
foreach net $nets {
    lassign [dict get $span $net] a b
    set yt [dict get $ytrk $net]
    set w [expr {[dict exists $rfnets $net] ? $rf_w : $trk_w}]
    rect m3 [expr {$a - 0.4}] [expr {$yt - $w/2}] [expr {$b + 0.4}] [expr {$yt + $w/2}]
}
# The straps that share a level must not meet.
foreach lv [list $y_rf1 $y_rf2] {
    set on [lsort -real -index 1 [lmap n [dict keys $rfnets] { if {[dict get $rfnets $n] != $lv} continue; list $n {*}[dict get $span $n] }]]
    for {set i 1} {$i < [llength $on]} {incr i} {
        if {[lindex $on $i 1] - [lindex $on [expr {$i-1}] 2] < 1.2} { error "straps [lindex $on [expr {$i-1}] 0] and [lindex $on $i 0] meet" }
    }
}

# ---- Ports: labelled on their tracks' left ends, in the schematic's order ------------------------------------
set i 1
foreach net $ports {
    lassign [dict get $span $net] a b
    set yt [dict get $ytrk $net]
    box [g5 [expr {$a - 0.35}]]um [g5 [expr {$yt - 0.15}]]um [g5 [expr {$a - 0.05}]]um [g5 [expr {$yt + 0.15}]]um
    label $net c m3
    port make $i
    incr i
}

select top cell
writeall force
gds write lofter_front.gds
puts "lofter_front: [join [lmap v [box values] {expr {$v/200.0}}] { }] um"
quit -noprompt
