# ==============================================================================
# puf_cell.tcl   Magic layout script of the PUF cell
# ==============================================================================
# Run from the project root:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/puf_cell/puf_cell.tcl

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build layout puf_cell.gds]

snap internal
drc off
load puf_cell -silent

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the centre line, y = 0 at the bottom edge)
# ------------------------------------------------------------------------------
set pitch        1.2      ;# strip to strip
set first_strip  1.95     ;# L0 and R0 from the centre line
set centre_x     0.62     ;# pre-charge and access devices
set jog_x        1.1      ;# where each cross link turns onto the far track
set rise_x       1.55     ;# where each IN track climbs to the PMOS gates
set cell_x       13.5     ;# half width
set cell_y       7.2

set y_footer     1.0
set y_inv_n      2.1
set y_switch_n   3.2
set y_switch_p   4.8
set y_inv_p      5.9
set y_access     2.8

set y_pre        1.0      ;# PRE track, on the footer gates
set y_vg         1.55
set y_out        3.7      ;# OUT track: Q on the left, QB on the right
set y_in         5.9      ;# IN track: QB on the left, Q on the right
set y_in_low     2.1      ;# lower IN track, on the inverter NMOS gates
set y_cross      5.225    ;# IN track row at the centre crossing
set y_link_q     5.015
set y_link_qb    5.435
set y_bitline    2.08

set vss_top      0.44
set vdd_bottom   6.55
set vdd_top      6.95
set nwell_bottom 4.0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join $root cells paint.tcl]

# Each cut's upper metal runs across its lower one.
proc across {dir} {
    return [expr {$dir eq "y" ? "x" : "y"}]
}

proc via1 {x y {dir y}} { cut via1 metal1 metal2 $x $y $dir [across $dir] }
proc via2 {x y {dir x}} { cut via2 metal2 metal3 $x $y $dir [across $dir] }
proc via3 {x y {dir y}} { cut via3 metal3 metal4 $x $y $dir [across $dir] }
proc via4 {x y {dir x}} { cut via4 metal4 metal5 $x $y $dir [across $dir] }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One gate contact only, no vias, so the script wires every terminal itself.
set options {nf 1 m 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}

foreach {kind type w l} {
    nmos    sg13_lv_nmos 0.15 0.13
    pmos    sg13_lv_pmos 0.15 0.13
    footer  sg13_lv_nmos 0.30 0.13
    access  sg13_lv_nmos 0.15 1.0
} {
    box 0 0 0 0
    magic::gencell sg13g2::$type proto_$kind w $w l $l {*}$options
    set device($kind) [instance list celldef proto_$kind]
    select cell proto_$kind
    delete
}

# Gate centre of each generated cell in its own coordinates (um). The
# generator moves the gate off the origin when it drops one gate contact.
set gate_offset(nmos)   -0.135
set gate_offset(pmos)   -0.135
set gate_offset(footer) -0.095
set gate_offset(access) -0.100

# Rotated so that source and drain face up and down the strip. "east" puts the
# gate contact at +x, "west" at -x.
proc place {name kind x y side} {
    global device gate_offset
    set orient [expr {$side eq "east" ? "90" : "270"}]
    getcell $device($kind) $orient child 0 [um $gate_offset($kind)] parent [um $x] [um $y]
    identify $name
}

# Gate centre to gate contact centre
set gate_step 0.37

# ------------------------------------------------------------------------------
# Inverter column
# ------------------------------------------------------------------------------
# side is +1 for a left strip and -1 for its mirror image on the right. The
# inverter gates face the outer side, the challenge gates face the centre.
proc column {name x side in out c cb} {
    global y_footer y_inv_n y_switch_n y_switch_p y_inv_p y_vg y_out y_in y_in_low y_pre
    global vss_top vdd_bottom cell_y gate_step
    set inner [expr {$side > 0 ? "east" : "west"}]
    set outer [expr {$side > 0 ? "west" : "east"}]
    set in_x  [expr {$x - $side * $gate_step}]
    set g_x   [expr {$x + $side * $gate_step}]
    set c_x   [expr {$x - $side * 0.06}]

    place ${name}_MPI pmos   $x $y_inv_p    $outer
    place ${name}_MPS pmos   $x $y_switch_p $inner
    place ${name}_MNS nmos   $x $y_switch_n $inner
    place ${name}_MNI nmos   $x $y_inv_n    $outer
    place ${name}_MF  footer $x $y_footer   $inner

    # stack
    vwire metal1 $x [expr {$y_inv_p + 0.155}] $vdd_bottom 0.16
    vwire metal1 $x [expr {$y_switch_p + 0.155}] [expr {$y_inv_p - 0.155}] 0.16
    vwire metal1 $x [expr {$y_switch_n + 0.155}] [expr {$y_switch_p - 0.155}] 0.16
    vwire metal1 $x [expr {$y_inv_n + 0.155}] [expr {$y_switch_n - 0.155}] 0.16
    vwire metal1 $x [expr {$y_footer + 0.125}] [expr {$y_inv_n - 0.155}] 0.16
    vwire metal1 $x $vss_top [expr {$y_footer - 0.125}] 0.16

    # input gates and cross-coupled tracks
    # The input has no Metal1 wire along the strip, so that the far node runs
    # nowhere beside the output stack. Each gate takes its own IN track.
    foreach y [list $y_in $y_in_low] {
        rect metal1 [expr {$in_x - 0.105}] [expr {$y - 0.215}] [expr {$in_x + 0.105}] [expr {$y + 0.215}]
        via1 $in_x $y
    }
    via1 $x $y_out
    via1 $x $y_vg

    # footer gate
    rect metal1 [expr {$g_x - 0.105}] [expr {$y_pre - 0.215}] [expr {$g_x + 0.105}] [expr {$y_pre + 0.215}]
    via1 $g_x $y_pre

    # challenge lines
    vwire metal3 $c_x  0 $cell_y 0.21
    vwire metal3 $g_x  0 $cell_y 0.21
    rect metal1 [expr {$g_x - 0.105}] [expr {$y_switch_n - 0.215}] [expr {$g_x + 0.105}] [expr {$y_switch_n + 0.215}]
    via1 $g_x $y_switch_n
    hwire metal2 [expr {$g_x + $side * 0.15}] [expr {$c_x - $side * 0.15}] $y_switch_n 0.21
    via2 $c_x $y_switch_n
    rect metal1 [expr {$g_x - 0.105}] [expr {$y_switch_p - 0.215}] [expr {$g_x + 0.105}] [expr {$y_switch_p + 0.215}]
    via1 $g_x $y_switch_p
    hwire metal2 [expr {$g_x + $side * 0.105}] [expr {$g_x - $side * 0.595}] $y_switch_p 0.21
    via2 $g_x $y_switch_p

    tag $c  metal3 $c_x 0.1 1
    tag $cb metal3 $g_x 0.1 1
}

# ------------------------------------------------------------------------------
# Dummy column
# ------------------------------------------------------------------------------
# Every PMOS terminal on VDD and every NMOS terminal on VSS, through one sheet
# of Metal1 over each half of the strip.
proc dummy {name x side} {
    global y_footer y_inv_n y_switch_n y_switch_p y_inv_p vss_top vdd_bottom
    set inner [expr {$side > 0 ? "east" : "west"}]
    set outer [expr {$side > 0 ? "west" : "east"}]

    place ${name}_MPI pmos   $x $y_inv_p    $outer
    place ${name}_MPS pmos   $x $y_switch_p $inner
    place ${name}_MNS nmos   $x $y_switch_n $inner
    place ${name}_MNI nmos   $x $y_inv_n    $outer
    place ${name}_MF  footer $x $y_footer   $inner

    rect metal1 [expr {$x - 0.475}] [expr {$y_switch_p - 0.415}] [expr {$x + 0.475}] $vdd_bottom
    rect metal1 [expr {$x - 0.475}] $vss_top [expr {$x + 0.475}] [expr {$y_switch_n + 0.415}]
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
rect metal1 -$cell_x 0 $cell_x $vss_top
rect metal1 -$cell_x $vdd_bottom $cell_x $vdd_top
rect nwell  -$cell_x $nwell_bottom $cell_x $cell_y
rect psubdiff [expr {-$cell_x + 0.25}] 0.07 [expr {$cell_x - 0.25}] 0.37
rect nsubdiff [expr {-$cell_x + 0.25}] 6.6  [expr {$cell_x - 0.25}] 6.9
for {set k -21} {$k <= 21} {incr k} {
    set x [expr {$k * 0.6}]
    rect psc [expr {$x - 0.08}] 0.14 [expr {$x + 0.08}] 0.30
    rect nsc [expr {$x - 0.08}] 6.67 [expr {$x + 0.08}] 6.83
}
tag VSS metal1 0.3 0.22 1
tag VDD metal1 0.3 6.75 1

# ------------------------------------------------------------------------------
# Inverter and dummy strips
# ------------------------------------------------------------------------------
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first_strip + $i * $pitch}]
    column XL$i [expr {-$x}] 1  QB Q C$i CB$i
    column XR$i $x          -1  Q QB C[expr {8 + $i}] CB[expr {8 + $i}]
}
for {set i 0} {$i < 2} {incr i} {
    set x [expr {$first_strip + (9 - $i) * $pitch}]
    dummy XDL$i [expr {-$x}] 1
    dummy XDR$i $x          -1
}

# Shared tracks from L7 to R7
set end_x [expr {$first_strip + 7 * $pitch}]
hwire metal2 [expr {-$end_x - 0.15}] [expr {$end_x + 0.15}] $y_pre
hwire metal2 [expr {-$end_x - 0.15}] [expr {$end_x + 0.15}] $y_vg
tag VG metal2 [expr {-$end_x + 0.6}] $y_vg

# ------------------------------------------------------------------------------
# Centre strip
# ------------------------------------------------------------------------------
place XMPQ   pmos   [expr {-$centre_x}] $y_inv_p  east
place XMPQB  pmos   $centre_x           $y_inv_p  west
place XMAQ   access [expr {-$centre_x}] $y_access east
place XMAQB  access $centre_x           $y_access west

foreach side {-1 1} {
    set x [expr {$side * $centre_x}]

    # pre-charge source to VDD, node jumper down to the access device
    vwire metal1 $x [expr {$y_inv_p + 0.155}] $vdd_bottom 0.16
    vwire metal1 $x [expr {$y_access + 0.59}] [expr {$y_inv_p - 0.155}] 0.16
    via1 $x $y_out

    # bit line, out to the bottom edge on Metal3
    set bl_x [expr {$side * 1.0}]
    hwire metal1 $x $bl_x $y_bitline 0.16
    via1 $bl_x $y_bitline
    hwire metal2 [expr {$bl_x - 0.35}] [expr {$bl_x + 0.35}] $y_bitline 0.21
    via2 $bl_x $y_bitline
    vwire metal3 $bl_x 0 [expr {$y_bitline + 0.15}] 0.21
    tag [expr {$side < 0 ? "BL" : "BLB"}] metal3 $bl_x 0.1 1
}

# Node tracks, swapped at the centre line. Each node keeps its own side's OUT
# track and crosses to the far IN track on its own link row, then turns onto
# the crossing row with a jog of the same length as the other node's. Each IN
# track then climbs to the PMOS gate row at rise_x.
hwire metal2 [expr {-$end_x - 0.15}] [expr {-$centre_x + 0.15}] $y_out
hwire metal2 [expr {$centre_x - 0.15}] [expr {$end_x + 0.15}] $y_out
set riser_x [expr {$end_x + 0.85}]
foreach side {-1 1} {
    hwire metal2 [expr {$side * ($jog_x - 0.1)}] [expr {$side * ($rise_x + 0.1)}] $y_cross
    vwire metal2 [expr {$side * $rise_x}] [expr {$y_cross - 0.1}] [expr {$y_in + 0.1}]
    hwire metal2 [expr {$side * ($rise_x - 0.1)}] [expr {$side * ($riser_x + 0.15)}] $y_in
}

# Lower IN tracks, tied to the IN tracks past the last strip on Metal3
set inner_in [expr {$first_strip + 0.37 - 0.15}]
hwire metal2 [expr {-$riser_x - 0.15}] [expr {-$inner_in}] $y_in_low
hwire metal2 $inner_in [expr {$riser_x + 0.15}] $y_in_low
foreach side {-1 1} {
    set x [expr {$side * $riser_x}]

    # as wide as the via pads past the last strip, to avoid a notch
    set last_x [expr {$side * ($end_x + 0.37)}]
    hwire metal2 $last_x $x $y_in 0.21
    hwire metal2 $last_x $x $y_in_low 0.21
    via2 $x $y_in_low
    via2 $x $y_in
    vwire metal3 $x [expr {$y_in_low - 0.15}] [expr {$y_in + 0.15}] 0.21
}

via1 [expr {-$centre_x}] $y_link_q
vwire metal1 [expr {-$centre_x}] [expr {$y_out - 0.15}] [expr {$y_link_q + 0.15}] 0.21
hwire metal2 [expr {-$centre_x - 0.15}] [expr {$jog_x + 0.1}] $y_link_q
vwire metal2 $jog_x [expr {min($y_link_q, $y_cross) - 0.1}] [expr {max($y_link_q, $y_cross) + 0.1}]

via1 $centre_x $y_link_qb
vwire metal1 $centre_x [expr {$y_out - 0.15}] [expr {$y_link_qb + 0.15}] 0.21
hwire metal2 [expr {-$jog_x - 0.1}] [expr {$centre_x + 0.15}] $y_link_qb
vwire metal2 [expr {-$jog_x}] [expr {min($y_link_qb, $y_cross) - 0.1}] [expr {max($y_link_qb, $y_cross) + 0.1}]

tag Q  metal2 [expr {-$end_x + 0.6}] $y_out
tag QB metal2 [expr {$end_x - 0.6}] $y_out

# Word line between the access gates
hwire metal1 [expr {-$centre_x + 0.225}] [expr {$centre_x - 0.225}] $y_access 0.16
tag WL metal1 0 $y_access 1

# PRE: one Metal5 line on the centre line, down to the footer track and up to
# the pre-charge gates
proc pre_stack {y} {
    # Metal2 up to the Metal5 line at y, with its Metal3 and Metal4 landings
    via2 0 $y
    vwire metal3 0 [expr {$y - 0.35}] [expr {$y + 0.35}] 0.21
    via3 0 $y
    hwire metal4 -0.35 0.35 $y 0.21
    via4 0 $y
}

hwire metal1 [expr {-$centre_x + 0.29}] [expr {$centre_x - 0.29}] $y_inv_p 0.3
via1 0 $y_inv_p x
hwire metal2 -0.35 0.35 $y_inv_p 0.21
pre_stack $y_inv_p
pre_stack $y_pre

# The gate stack above sits nearer the QB link than the Q link. A copy of it
# below the Q link puts the difference back on Q. The copy is raised 0.02 um
# above the mirror image of the stack, because the via1 and Metal1 of the gate
# stack have no copy and left PRE-to-QB 12 aF high in the extraction.
set y_balance [expr {$y_link_q + $y_link_qb - $y_inv_p + 0.02}]
hwire metal2 -0.35 0.35 $y_balance 0.21
pre_stack $y_balance

vwire metal5 0 0 [expr {$y_inv_p + 0.15}] 0.21
tag PRE metal5 0 0.2 1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "puf_cell: [drc list count total] Magic DRC errors"

file mkdir [file dirname $output]
gds write $output
quit -noprompt
