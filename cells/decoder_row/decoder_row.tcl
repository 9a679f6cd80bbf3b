# ==============================================================================
# decoder_row.tcl   Magic layout script of one decoder row
# ==============================================================================
# Run from the project root:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/decoder_row/decoder_row.tcl

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build layout decoder_row.gds]

snap internal
drc off
load decoder_row -silent

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the stack's centre line, y = 0 at the bottom edge)
# ------------------------------------------------------------------------------
# The CB and CG lines of the stack pass up on Metal3 over 1.475 < |x| < 10.515,
# so Metal3 is drawn only in the centre band and at the outer ends.
set cell_x       13.5     ;# half width
set cell_y       4.25

set vss_top      0.44
set vdd_bottom   3.75
set nwell_bottom 2.47

set y_ndrain     1.30     ;# NMOS source and drain taps
set y_ngate      1.72     ;# NMOS gate contacts, diffusion top at 1.50
set y_track      2.14     ;# Metal1 track along the row, Metal2 joins
set y_pgate      2.56     ;# PMOS gate contacts, diffusion bottom at 2.78
set y_pdrain     3.00     ;# PMOS source and drain taps

set pitch        0.51     ;# contact to contact along a device

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join $root cells paint.tcl]

proc via1 {x y {lower x} {upper y}} { cut via1 metal1 metal2 $x $y $lower $upper }
proc via2 {x y {lower x} {upper y}} { cut via2 metal2 metal3 $x $y $lower $upper }
proc via3 {x y {lower y} {upper x}} { cut via3 metal3 metal4 $x $y $lower $upper }
proc via4 {x y {lower y} {upper x}} { cut via4 metal4 metal5 $x $y $lower $upper }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Upright devices, gate contacts facing the channel between the rows: NMOS
# contacts on top, PMOS contacts below. Each finger keeps its own contact.
proc mos {name type w nf x} {
    global y_ngate y_pgate device
    set proto proto_${type}_[string map {. p} $w]_$nf
    if {![info exists device($proto)]} {
        set sides [expr {$type eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type $proto w $w l 0.13 nf $nf m 1 \
            viasrc 0 viadrn 0 viagate 0 {*}$sides
        set device($proto) [instance list celldef $proto]
        select cell $proto
        delete
    }
    # gate contact centre from the device origin
    set pad [expr {$w / 2.0 + 0.125}]
    set y [expr {$type eq "nmos" ? $y_ngate - $pad : $y_pgate + $pad}]
    getcell $device($proto) child 0 0 parent [um $x] [um $y]
    identify $name
}

# Contact column k and gate k of a device of nf fingers centred on x
proc column {x nf k} {
    global pitch
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc gate {x nf k} {
    global pitch
    return [expr {$x + ($k - $nf / 2.0 + 0.5) * $pitch}]
}

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------
proc to_vss {x} {
    global vss_top y_ndrain
    vwire metal1 $x $vss_top [expr {$y_ndrain + 0.08}] 0.16
}

proc to_vdd {x} {
    global vdd_bottom y_pdrain
    vwire metal1 $x [expr {$y_pdrain - 0.08}] $vdd_bottom 0.16
}

# Metal1 on a drain contact, for the minimum area. It keeps 0.185 um from the
# gate contact row.
proc tap {x type} {
    global y_ndrain y_pdrain
    if {$type eq "n"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y_ndrain - 0.16}] [expr {$x + 0.16}] [expr {$y_ndrain + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y_pdrain - 0.15}] [expr {$x + 0.16}] [expr {$y_pdrain + 0.14}]
    }
}

# NMOS drain up to the PMOS drain on Metal2
proc drain {x} {
    global y_ndrain y_pdrain
    tap $x n
    tap $x p
    via1 $x $y_ndrain
    via1 $x $y_pdrain
    vwire metal2 $x $y_ndrain $y_pdrain 0.21
}

# PMOS drain down to a Metal2 join at y
proc pdrain {x y} {
    global y_pdrain
    tap $x p
    via1 $x $y_pdrain
    vwire metal2 $x [expr {$y - 0.105}] $y_pdrain 0.21
}

# Gate contact rows of one input, from its gates out to where it is joined
proc bars {x1 x2 {rows {n p}}} {
    global y_ngate y_pgate
    foreach row $rows {
        set y [expr {$row eq "n" ? $y_ngate : $y_pgate}]
        hwire metal1 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] $y 0.21
    }
}

# Metal2 from y1 up to the PMOS gate row, with cuts onto both gate rows
proc landing {x {y1 ""}} {
    global y_ngate y_pgate
    if {$y1 eq ""} {
        set y1 $y_ngate
    }
    via1 $x $y_ngate x x
    via1 $x $y_pgate x x
    vwire metal2 $x $y1 $y_pgate 0.21
}

# Metal2 from the bottom edge onto the NMOS gate row
proc input {name x} {
    global y_ngate
    via1 $x $y_ngate x x
    vwire metal2 $x 0 $y_ngate 0.21
    tag $name metal2 $x 0.1 1
}

# Both gate rows tied on Metal1, across the track
proc gate_join {x} {
    global y_ngate y_pgate
    vwire metal1 $x [expr {$y_ngate - 0.105}] [expr {$y_pgate + 0.105}] 0.21
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
rect metal1 -$cell_x 0 $cell_x $vss_top
rect metal1 -$cell_x $vdd_bottom $cell_x $cell_y
rect nwell  -$cell_x $nwell_bottom $cell_x $cell_y
rect psubdiff [expr {-$cell_x + 0.25}] 0.07 [expr {$cell_x - 0.25}] 0.37
rect nsubdiff [expr {-$cell_x + 0.25}] 3.71 [expr {$cell_x - 0.25}] 4.01
for {set k -21} {$k <= 21} {incr k} {
    set x [expr {$k * 0.6}]
    rect psc [expr {$x - 0.08}] 0.14 [expr {$x + 0.08}] 0.30
    rect nsc [expr {$x - 0.08}] 3.78 [expr {$x + 0.08}] 3.94
}
tag VSS metal1 -12.9 0.22 1
tag VDD metal1 -12.9 4.0 1

# ------------------------------------------------------------------------------
# RSEL inverter, at the left end where Metal3 is free
# ------------------------------------------------------------------------------
set x_rsel -11.2
mos XRSEL_P pmos 0.6 2 $x_rsel
mos XRSEL_N nmos 0.3 2 $x_rsel

foreach k {0 2} {
    to_vss [column $x_rsel 2 $k]
    to_vdd [column $x_rsel 2 $k]
}
drain $x_rsel

set x_rsel_in -10.19
bars [gate $x_rsel 2 0] $x_rsel_in
landing $x_rsel_in

# RSEL up to Metal4 here and along the row to the centre line
via2 $x_rsel $y_track y y
vwire metal3 $x_rsel [expr {$y_track - 0.25}] [expr {$y_track + 0.25}] 0.3
via3 $x_rsel $y_track y x
hwire metal4 [expr {$x_rsel - 0.15}] 0.105 $y_track 0.21
vwire metal4 0 [expr {$y_track - 0.105}] $cell_y 0.21
tag RSEL metal4 0 [expr {$cell_y - 0.1}] 1

# ------------------------------------------------------------------------------
# Row select NAND3: A2 next to the output, A0 next to VSS
# ------------------------------------------------------------------------------
# NMOS columns: row_b, stack, stack, VSS. PMOS columns: row_b, VDD, row_b, VDD.
set x_sel -8.165
mos XSELECT_P pmos 0.3 3 $x_sel
mos XSELECT_N nmos 0.3 3 $x_sel

drain  [column $x_sel 3 0]
tap    [column $x_sel 3 1] n
tap    [column $x_sel 3 2] n
to_vss [column $x_sel 3 3]
to_vdd [column $x_sel 3 1]
to_vdd [column $x_sel 3 3]
pdrain [column $x_sel 3 2] $y_track
foreach k {0 1 2} { gate_join [gate $x_sel 3 $k] }

# address inputs
set x_a2 -9.43
bars [gate $x_sel 3 0] $x_a2 n
input A2 $x_a2
input A1 [gate $x_sel 3 1]
input A0 [gate $x_sel 3 2]

# row_b along the track, out to the RSEL and row inverters
set x_row_in -6.71
hwire metal2 $x_rsel_in $x_row_in $y_track 0.21

# ------------------------------------------------------------------------------
# Row inverter
# ------------------------------------------------------------------------------
set x_row -5.955
mos XROW_P pmos 0.6 1 $x_row
mos XROW_N nmos 0.3 1 $x_row

to_vss [column $x_row 1 0]
to_vdd [column $x_row 1 0]
drain  [column $x_row 1 1]
bars $x_row $x_row_in
landing $x_row_in

# row along the Metal1 track to both NAND2 gates
set x_row_out [column $x_row 1 1]
via1 $x_row_out $y_track x y
set x_wl_b_row 7.72
hwire metal1 [expr {$x_row_out - 0.15}] [expr {$x_wl_b_row + 0.105}] $y_track 0.21

# ------------------------------------------------------------------------------
# PRE_IN NAND2: EVAL next to the output, row next to VSS
# ------------------------------------------------------------------------------
# NMOS columns: pre_b, stack, VSS. PMOS columns: pre_b, VDD, pre_b.
set x_pre_b -4.11
mos XPRE_B_P pmos 0.3 2 $x_pre_b
mos XPRE_B_N nmos 0.3 2 $x_pre_b

drain  [column $x_pre_b 2 0]
tap    [column $x_pre_b 2 1] n
to_vss [column $x_pre_b 2 2]
to_vdd [column $x_pre_b 2 1]
pdrain [column $x_pre_b 2 2] $y_pgate

set x_eval -5.12
bars [gate $x_pre_b 2 0] $x_eval
landing $x_eval 0
tag EVAL metal2 $x_eval 0.1 1

set x_pre_b_row -3.10
bars [gate $x_pre_b 2 1] $x_pre_b_row
gate_join $x_pre_b_row

# pre_b across to the PRE_IN inverter
set x_pre_in -2.61
hwire metal2 [expr {[column $x_pre_b 2 0] - 0.105}] $x_pre_in $y_pgate 0.21

# ------------------------------------------------------------------------------
# PRE_IN inverter, NMOS under the first PMOS finger
# ------------------------------------------------------------------------------
set x_pre -1.6
mos XPRE_P pmos 0.5 2 $x_pre
mos XPRE_N nmos 0.5 1 [gate $x_pre 2 0]

to_vss [column $x_pre 2 0]
to_vdd [column $x_pre 2 0]
to_vdd [column $x_pre 2 2]
drain  $x_pre
bars [gate $x_pre 2 0] $x_pre_in n
bars [gate $x_pre 2 1] $x_pre_in p
landing $x_pre_in

# PRE_IN up on Metal3 on the centre line
hwire metal2 [expr {$x_pre - 0.105}] 0.15 $y_pgate 0.21
via2 0 $y_pgate x y
vwire metal3 0 $y_pgate $cell_y 0.21
tag PRE_IN metal3 0 [expr {$cell_y - 0.1}] 1

# ------------------------------------------------------------------------------
# WL inverter, 10 PMOS fingers over 5 NMOS fingers
# ------------------------------------------------------------------------------
# Fingers of 0.34 um give 3.4 and 1.7 um exactly and keep the rows at their
# 0.6 and 0.8 um heights. The NMOS columns stand under PMOS columns 2 to 7.
set x_wl 4.15
mos XWL_P pmos 0.34 10 $x_wl
mos XWL_N nmos 0.34 5 [expr {$x_wl - $pitch / 2.0}]

for {set k 0} {$k <= 10} {incr k} {
    set x [column $x_wl 10 $k]
    if {$k % 2 == 0} {
        to_vdd $x
        if {$k >= 2 && $k <= 6} {
            to_vss $x
        }
    } elseif {$k >= 3 && $k <= 7} {
        drain $x
    } else {
        pdrain $x $y_pgate
    }
}

set x_wl_in 7.20
bars [gate $x_wl 10 2] $x_wl_in n
bars [gate $x_wl 10 0] $x_wl_in p
landing $x_wl_in

# WL to the centre band, up to Metal5 and out as a pair at x = -1.0 and +1.0
hwire metal2 0.85 [expr {[column $x_wl 10 9] + 0.105}] $y_pgate 0.21
via2 1.0 $y_pgate x y
vwire metal3 1.0 [expr {$y_pgate - 0.25}] [expr {$y_pgate + 0.25}] 0.3
via3 1.0 $y_pgate y y
vwire metal4 1.0 [expr {$y_pgate - 0.25}] [expr {$y_pgate + 0.25}] 0.3
via4 1.0 $y_pgate y x
hwire metal5 -1.105 1.105 $y_pgate 0.21
foreach x {-1.0 1.0} {
    vwire metal5 $x [expr {$y_pgate - 0.105}] $cell_y 0.21
}
tag WL metal5 1.0 [expr {$cell_y - 0.1}] 1

# ------------------------------------------------------------------------------
# WL NAND2: WL_EN next to the output, row next to VSS
# ------------------------------------------------------------------------------
# Each PMOS is two fingers. NMOS columns: VSS, stack, wl_b. PMOS columns:
# wl_b, VDD, wl_b, VDD, wl_b.
set x_wl_b 9.24
mos XWL_B_P pmos 0.4 4 $x_wl_b
mos XWL_B_N nmos 0.8 2 [column $x_wl_b 4 1]

set x_wl_b_n [column $x_wl_b 4 1]
to_vss [column $x_wl_b 4 0]
tap    [column $x_wl_b 4 1] n
to_vdd [column $x_wl_b 4 1]
to_vdd [column $x_wl_b 4 3]
drain  [column $x_wl_b 4 2]
pdrain [column $x_wl_b 4 0] $y_pgate
pdrain [column $x_wl_b 4 4] $y_pgate

bars [gate $x_wl_b_n 2 0] $x_wl_b_row n
bars [gate $x_wl_b 4 1] $x_wl_b_row p
gate_join $x_wl_b_row

set x_wl_en 10.76
bars [gate $x_wl_b_n 2 1] $x_wl_en n
bars [gate $x_wl_b 4 2] $x_wl_en p

# WL_EN enters near the centre line and runs under the NMOS row
set x_wl_en_pin 1.6
set y_wl_en     0.64
landing $x_wl_en [expr {$y_wl_en - 0.105}]
hwire metal2 [expr {$x_wl_en_pin - 0.105}] [expr {$x_wl_en + 0.105}] $y_wl_en 0.21
vwire metal2 $x_wl_en_pin 0 [expr {$y_wl_en + 0.105}] 0.21
tag WL_EN metal2 $x_wl_en_pin 0.1 1

# wl_b back to the WL inverter
hwire metal2 $x_wl_in [expr {[column $x_wl_b 4 4] + 0.105}] $y_pgate 0.21

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "decoder_row: [drc list count total] Magic DRC errors"

file mkdir [file dirname $output]
gds write $output
quit -noprompt
