# ==============================================================================
# read_buffer.tcl   Magic layout script of the column read buffer
# ==============================================================================
# Run from the project root:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/read_buffer/read_buffer.tcl

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build layout read_buffer.gds]

snap internal
drc off
load read_buffer -silent

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the edge facing the array, y = 0 at the bottom edge)
# ------------------------------------------------------------------------------
set cell_y       7.2
set y_bl         3.0      ;# BL and BLB arrive on Metal4
set y_blb        4.2

set vss_top      0.48
set vdd_bottom   6.64
set nwell_bottom 3.6
set y_n_track    0.78     ;# sch_n and dum_n, under the NMOS row
set y_p_track    6.34     ;# sch_p and dum_p, over the PMOS row
set n_floor      1.3      ;# NMOS channels start here
set p_ceiling    6.1      ;# PMOS channels end here

# Metal3 tracks across the middle of the cell. The input stage outputs run
# halfway between BL and BLB, so that neither line passes over one.
set y_oe3        2.5
set y_resp3      3.0
set y_out3       3.6
set y_oeb3       4.2
set y_keep3      4.4

# Columns. The dummy stage on BLB is the mirror image of the input stage on
# BL about axis_x, where BLPRE_B runs.
set axis_x       5.5
set u_pre        0.55     ;# from axis_x
set u_spine      0.805
set u_sch1       1.6
set u_sch2       2.7
set u_fb         4.25
set oe_x         11.7
set out_x        12.8
set enable_x     13.85
set keep_x       16.35
set forward_x    18.85
set cell_x       20.05

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join $root cells paint.tcl]

# Metal2 always runs along y here, Metal3 and Metal4 along x
proc via1 {x y {dir y}} { cut via1 metal1 metal2 $x $y $dir y }
proc via2 {x y} { cut via2 metal2 metal3 $x $y y x }
proc via3 {x y} { cut via3 metal3 metal4 $x $y x x }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Gate contact toward the middle of the cell: on top of the NMOS, under the
# PMOS. No vias, so the script wires every terminal itself.
foreach {kind type w l} {
    pre     sg13_lv_pmos 0.30 0.13
    sch_p   sg13_lv_pmos 0.80 0.13
    fb_p    sg13_lv_pmos 0.15 1.00
    inv_p   sg13_lv_pmos 0.30 0.13
    out_p   sg13_lv_pmos 1.00 0.13
    keep_p  sg13_lv_pmos 0.15 1.00
    sch_n   sg13_lv_nmos 0.15 0.13
    fb_n    sg13_lv_nmos 0.15 1.00
    inv_n   sg13_lv_nmos 0.15 0.13
    out_n   sg13_lv_nmos 0.50 0.13
    keep_n  sg13_lv_nmos 0.15 1.00
} {
    set top [expr {$type eq "sg13_lv_nmos"}]
    box 0 0 0 0
    magic::gencell sg13g2::$type proto_$kind w $w l $l nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {1 - $top}]
    set device($kind) [instance list celldef proto_$kind]
    select cell proto_$kind
    delete

    # contact and gate positions from the generator's own labels
    load $device($kind)
    select top cell
    findlabel D
    set drain [box values]
    findlabel G
    set gate [box values]
    load read_buffer
    set contact_dx($kind) [expr {abs([lindex $drain 0])}]
    set centre_dy($kind)  [lindex $drain 1]
    set gate_dy($kind)    [expr {[lindex $gate 1] - [lindex $drain 1]}]
    set strip_dy($kind)   [expr {max(0.08, $w / 2.0 - 0.07)}]
    set gate_dx($kind)    [expr {$l > 0.3 ? $l / 2.0 - 0.02 : 0.13}]
    set channel_y($kind)  [expr {$top ? $n_floor + $w / 2.0 : $p_ceiling - $w / 2.0}]
}

# Channel centre at x on its row
proc place {name kind x} {
    global device centre_dy channel_y at
    getcell $device($kind) 0 child 0 [um $centre_dy($kind)] parent [um $x] [um $channel_y($kind)]
    identify $name
    set at($name) [list $kind $x]
}

proc node {name side} {
    global at contact_dx channel_y gate_dy
    lassign $at($name) kind x
    set y $channel_y($kind)
    switch $side {
        left  { return [list [expr {$x - $contact_dx($kind)}] $y] }
        right { return [list [expr {$x + $contact_dx($kind)}] $y] }
        gate  { return [list $x [expr {$y + $gate_dy($kind)}]] }
    }
}

proc node_x {name side} { return [lindex [node $name $side] 0] }
proc node_y {name side} { return [lindex [node $name $side] 1] }

# Contact strip of a source or drain carried on to y along its own column
proc drop {name side y} {
    global at strip_dy channel_y
    lassign [node $name $side] x centre
    set kind [lindex $at($name) 0]
    set edge [expr {$y < $centre ? $centre - $strip_dy($kind) : $centre + $strip_dy($kind)}]
    set end  [expr {$y < $centre ? $y - 0.08 : $y + 0.08}]
    vwire metal1 $x $edge $end 0.26
}

# Metal1 from one contact strip to the next along a row, as tall as the
# shorter strip, so that no notch is left between them
proc jumper {from from_side to to_side} {
    global at strip_dy
    lassign [node $from $from_side] x1 y
    set x2 [node_x $to $to_side]
    set half [expr {min($strip_dy([lindex $at($from) 0]), $strip_dy([lindex $at($to) 0]))}]
    set x1 [expr {$x1 + ($x2 > $x1 ? -0.13 : 0.13)}]
    set x2 [expr {$x2 + ($x2 > $x1 ? 0.13 : -0.13)}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Via onto a contact strip or gate pad, returning its height. A strip or pad
# of 0.16 um takes a pad along x, grown 0.1 um away from the device to meet
# the Metal1 area rule. shift moves a via on a contact away from the gate,
# where the gate pad of a long device comes too near the pad.
proc tap_via {name side {shift 0}} {
    global at strip_dy gate_dy gate_dx
    lassign [node $name $side] x y
    set kind [lindex $at($name) 0]
    set pmos [expr {$gate_dy($kind) < 0}]
    if {$side eq "gate"} {
        set away [expr {$pmos ? -1 : 1}]
        set small [expr {$gate_dx($kind) < 0.2}]
    } else {
        set away [expr {$pmos ? 1 : -1}]
        set small [expr {$strip_dy($kind) < 0.15}]
        set y [expr {$y + $away * $shift}]
    }
    if {$small} {
        via1 $x $y x
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + $away * 0.205}]
    } else {
        via1 $x $y y
    }
    return $y
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
rect metal1 0 0 $cell_x $vss_top
rect metal1 0 $vdd_bottom $cell_x $cell_y
rect nwell  0 $nwell_bottom $cell_x $cell_y
rect psubdiff 0.25 0.105 [expr {$cell_x - 0.25}] 0.405
rect nsubdiff 0.25 6.64  [expr {$cell_x - 0.25}] 6.94
for {set x 0.4} {$x < $cell_x - 0.3} {set x [expr {$x + 0.6}]} {
    rect psc [expr {$x - 0.08}] 0.175 [expr {$x + 0.08}] 0.335
    rect nsc [expr {$x - 0.08}] 6.71  [expr {$x + 0.08}] 6.87
}
tag VSS metal1 0.3 0.24 1
tag VDD metal1 0.3 6.92 1

# ------------------------------------------------------------------------------
# Input stage on BL and its dummy on BLB
# ------------------------------------------------------------------------------
# side is +1 for the stage on BL (right of the axis) and -1 for the dummy.
# Each stage is the mirror image of the other, wire for wire.
proc stage {prefix side} {
    global axis_x u_pre u_spine u_sch1 u_sch2 u_fb y_n_track y_p_track
    global vss_top vdd_bottom y_out3
    set outer [expr {$side > 0 ? "right" : "left"}]
    set inner [expr {$side > 0 ? "left" : "right"}]
    foreach u {pre spine sch1 sch2 fb} {
        set x_$u [expr {$axis_x + $side * [set u_$u]}]
    }

    place ${prefix}_PRE pre   $x_pre
    place ${prefix}_P1  sch_p $x_sch1
    place ${prefix}_P2  sch_p $x_sch2
    place ${prefix}_PFB fb_p  $x_fb
    place ${prefix}_N1  sch_n $x_sch1
    place ${prefix}_N2  sch_n $x_sch2
    place ${prefix}_NFB fb_n  $x_fb

    # supplies
    drop ${prefix}_PRE $inner $vdd_bottom
    drop ${prefix}_P1  $inner $vdd_bottom
    drop ${prefix}_N1  $inner $vss_top

    # input: pre-charge drain and the four gates on one spine
    tap_via ${prefix}_PRE $outer
    vwire metal2 $x_spine [node_y ${prefix}_N1 gate] [node_y ${prefix}_PRE $outer] 0.21
    foreach row {P N} {
        set y [node_y ${prefix}_${row}1 gate]
        hwire metal1 $x_spine $x_sch2 $y 0.16
        via1 $x_spine $y x
    }

    # middle nodes of the two stacks, shared with the feedback devices
    jumper ${prefix}_P1 $outer ${prefix}_P2 $inner
    jumper ${prefix}_N1 $outer ${prefix}_N2 $inner
    set mid_x [expr {($x_sch1 + $x_sch2) / 2.0}]
    vwire metal1 $mid_x [node_y ${prefix}_P1 $outer] $y_p_track 0.16
    vwire metal1 $mid_x $y_n_track [node_y ${prefix}_N1 $outer] 0.16
    hwire metal1 [expr {$mid_x - $side * 0.08}] [expr {[node_x ${prefix}_PFB $inner] + $side * 0.13}] $y_p_track 0.16
    hwire metal1 [expr {$mid_x - $side * 0.08}] [expr {[node_x ${prefix}_NFB $outer] + $side * 0.13}] $y_n_track 0.16
    drop ${prefix}_PFB $inner $y_p_track
    drop ${prefix}_NFB $outer $y_n_track

    # output: both drains on one Metal2 line, on to Metal3
    set out_x [expr {([node_x ${prefix}_P2 $outer] + [node_x ${prefix}_N2 $outer]) / 2.0}]
    tap_via ${prefix}_P2 $outer
    tap_via ${prefix}_N2 $outer
    vwire metal2 $out_x [node_y ${prefix}_N2 $outer] [node_y ${prefix}_P2 $outer] 0.26
    via2 $out_x $y_out3

    # feedback gates
    tap_via ${prefix}_PFB gate
    tap_via ${prefix}_NFB gate
    vwire metal2 $x_fb [node_y ${prefix}_NFB gate] [node_y ${prefix}_PFB gate] 0.21
    via2 $x_fb $y_out3
    hwire metal3 [expr {$out_x - $side * 0.15}] [expr {$x_fb + $side * 0.15}] $y_out3 0.21

    # feedback supplies cross the cell on Metal2: the PMOS to VSS, the NMOS to VDD
    set vss_x [node_x ${prefix}_PFB $outer]
    set y [tap_via ${prefix}_PFB $outer 0.06]
    vwire metal2 $vss_x 0.24 $y 0.21
    via1 $vss_x 0.24
    set vdd_x [node_x ${prefix}_NFB $inner]
    set y [tap_via ${prefix}_NFB $inner 0.06]
    vwire metal2 $vdd_x $y 6.92 0.21
    via1 $vdd_x 6.92

    return $x_spine
}

set spine_bl  [stage XSCH  1]
set spine_blb [stage XDUM -1]

# BLPRE_B on the axis, joined to both pre-charge gates
set y [node_y XSCH_PRE gate]
hwire metal1 [node_x XDUM_PRE gate] [node_x XSCH_PRE gate] $y 0.16
via1 $axis_x $y x
vwire metal2 $axis_x 0 $cell_y 0.21
tag BLPRE_B metal2 $axis_x 0.2 1

# BL and BLB: equal Metal4 lines, each dropping to its own spine
set line_end [expr {$spine_bl + 0.15}]
foreach {name spine y} [list BL $spine_bl $y_bl BLB $spine_blb $y_blb] {
    via2 $spine $y
    vwire metal3 $spine [expr {$y - 0.35}] [expr {$y + 0.35}] 0.21
    via3 $spine $y
    hwire metal4 0 $line_end $y 0.21
    tag $name metal4 0.1 $y 1
}

# ------------------------------------------------------------------------------
# Output enable
# ------------------------------------------------------------------------------
place XOE_P inv_p $oe_x
place XOE_N inv_n $oe_x
drop XOE_P left $vdd_bottom
drop XOE_N left $vss_top

# OE on its own Metal2 line, left of the inverter
set oe_line [expr {$oe_x - 0.6}]
foreach name {XOE_P XOE_N} {
    set y [node_y $name gate]
    hwire metal1 $oe_line $oe_x $y 0.16
    via1 $oe_line $y x
}
vwire metal2 $oe_line 0 $cell_y 0.21
tag OE metal2 $oe_line 0.2 1

set oeb_x [expr {([node_x XOE_P right] + [node_x XOE_N right]) / 2.0}]
tap_via XOE_P right
tap_via XOE_N right
vwire metal2 $oeb_x [node_y XOE_N right] [node_y XOE_P right] 0.26

# ------------------------------------------------------------------------------
# Tristate output
# ------------------------------------------------------------------------------
place XOUT_P  out_p $out_x
place XEN_P   out_p $enable_x
place XOUT_N  out_n $out_x
place XEN_N   out_n $enable_x
drop XOUT_P left $vdd_bottom
drop XOUT_N left $vss_top
jumper XOUT_P right XEN_P left
jumper XOUT_N right XEN_N left

# bl_b from the input stage
tap_via XOUT_P gate
tap_via XOUT_N gate
vwire metal2 $out_x [node_y XOUT_N gate] [node_y XOUT_P gate] 0.21
via2 $out_x $y_out3
hwire metal3 [expr {$axis_x + $u_fb}] [expr {$out_x + 0.15}] $y_out3 0.21

# OE to the NMOS enable gate, oe_b to the PMOS one
tap_via XEN_N gate
vwire metal2 $enable_x [node_y XEN_N gate] [expr {$y_oe3 + 0.15}] 0.21
via2 $enable_x $y_oe3
via2 $oe_line $y_oe3
hwire metal3 [expr {$oe_line - 0.15}] [expr {$enable_x + 0.15}] $y_oe3 0.21

tap_via XEN_P gate
vwire metal2 $enable_x [expr {$y_oeb3 - 0.15}] [node_y XEN_P gate] 0.21
via2 $enable_x $y_oeb3
via2 $oeb_x $y_oeb3
hwire metal3 [expr {$oeb_x - 0.15}] [expr {$enable_x + 0.15}] $y_oeb3 0.21

# ------------------------------------------------------------------------------
# Bus keeper
# ------------------------------------------------------------------------------
place XKEEP_P keep_p $keep_x
place XKEEP_N keep_n $keep_x
place XFWD_P  inv_p  $forward_x
place XFWD_N  inv_n  $forward_x
drop XKEEP_P right $vdd_bottom
drop XKEEP_N right $vss_top
drop XFWD_P  left  $vdd_bottom
drop XFWD_N  left  $vss_top

# RESP: enable drains to the keeper drains, up to Metal3 and out to the edge.
# The narrow keepers sit at the outer edge of their rows, so each bar runs at
# the keeper's height, over the end of the enable strip and clear of the
# keeper's gate pad.
foreach {enable keeper} {XEN_P XKEEP_P XEN_N XKEEP_N} {
    set y [node_y $keeper left]
    rect metal1 [expr {[node_x $enable right] - 0.13}] [expr {$y - 0.08}] \
        [expr {[node_x $keeper left] + 0.13}] [expr {$y + 0.08}]
}
set resp_x [expr {$enable_x + 0.7}]
via1 $resp_x [node_y XKEEP_P left]
via1 $resp_x [node_y XKEEP_N left]
vwire metal2 $resp_x [node_y XKEEP_N left] [node_y XKEEP_P left] 0.21
via2 $resp_x $y_resp3
hwire metal3 [expr {$resp_x - 0.15}] $cell_x $y_resp3 0.21
tag RESP metal3 [expr {$cell_x - 0.1}] $y_resp3 1

# forward inverter input
tap_via XFWD_P gate
tap_via XFWD_N gate
vwire metal2 $forward_x [node_y XFWD_N gate] [node_y XFWD_P gate] 0.21
via2 $forward_x $y_resp3

# keep_b: forward inverter drains to the keeper gates
set keep_b_x [expr {$forward_x + 0.8}]
foreach name {XFWD_P XFWD_N} {
    hwire metal1 [node_x $name right] $keep_b_x [node_y $name right] 0.16
    via1 $keep_b_x [node_y $name right] x
}
vwire metal2 $keep_b_x [node_y XFWD_N right] [node_y XFWD_P right] 0.21
via2 $keep_b_x $y_keep3
tap_via XKEEP_P gate
tap_via XKEEP_N gate
vwire metal2 $keep_x [node_y XKEEP_N gate] [node_y XKEEP_P gate] 0.21
via2 $keep_x $y_keep3
hwire metal3 [expr {$keep_x - 0.15}] [expr {$keep_b_x + 0.15}] $y_keep3 0.21

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "read_buffer: [drc list count total] Magic DRC errors"

file mkdir [file dirname $output]
gds write $output
quit -noprompt
