# ==============================================================================
# row_gate.tcl   Magic layout script of the row gate
# ==============================================================================
# Run from the project root:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/row_gate/row_gate.tcl

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build layout row_gate.gds]

snap internal
drc off
load row_gate -silent

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 on the stack's centre line, y = 0 at the bottom edge)
# ------------------------------------------------------------------------------
# Offsets are taken from the strip centre, positive toward the centre line.
set pitch        1.2      ;# strip to strip, as in the cell
set first_strip  1.95
set cell_x       13.5     ;# half width
set cell_y       8.83

set track_offset  -0.06   ;# C and CG Metal3 track, as in the cell
set yb_offset     -0.11   ;# NAND output lane, on the outer gate contacts of the 0.4 um devices
set device_offset  0.31   ;# outer gate contacts of the 0.3 um devices under the track
set lane_offset    0.72   ;# inner Metal1 lane of CG
set strap_x        11.5   ;# supply straps past the last strip

set y_nb         1.0
set y_na         2.03
set y_nout       3.315    ;# middle contact of the two output NMOS fingers
set y_pout       5.26     ;# middle contact of the two output PMOS fingers
set y_pa         6.64
set y_pb         7.67
set y_ctap       4.29     ;# C onto Metal3, between the output stages

set vss_top      0.44
set vdd_bottom   8.29
set nwell_bottom 4.29
set psd_bottom   4.42     ;# pSD band over the PMOS
set psd_top      8.25

# contact rows of each device
set y_vss_out    $y_nout
set y_c_lower    [expr {$y_nout - 0.51}]
set y_vdd_out    $y_pout
set y_vdd_pa     [expr {$y_pa - 0.255}]
set y_c_upper    [expr {$y_pout + 0.54}]
set y_yb_upper   [expr {($y_pa + $y_pb) / 2.0}]

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join $root cells paint.tcl]

proc via1 {x y {lower y} {upper x}} { cut via1 metal1 metal2 $x $y $lower $upper }
proc via2 {x y {lower y} {upper y}} { cut via2 metal2 metal3 $x $y $lower $upper }
proc via3 {x y {lower y} {upper y}} { cut via3 metal3 metal4 $x $y $lower $upper }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One gate contact per finger, no vias, so the script wires every terminal.
# The output devices are two fingers of 0.4 um each: one finger of 0.8 um
# would put its gate contact into the next strip's lane.
set options {m 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0}

foreach {kind type w nf} {
    n30   sg13_lv_nmos 0.30 1
    n40   sg13_lv_nmos 0.40 2
    p30   sg13_lv_pmos 0.30 1
    p40   sg13_lv_pmos 0.40 2
} {
    box 0 0 0 0
    magic::gencell sg13g2::$type proto_$kind w $w l 0.13 nf $nf {*}$options
    set device($kind) [instance list celldef proto_$kind]
    select cell proto_$kind
    delete
}

# Channel centre of each generated cell in its own coordinates (um); the
# generator moves it off the origin when it drops the second gate contact.
set gate_offset -0.095

# Rotated so that source and drain face up and down the strip. "east" puts the
# gate contacts at +x, "west" at -x.
proc place {name kind x y side} {
    global device gate_offset
    set orient [expr {$side eq "east" ? "90" : "270"}]
    getcell $device($kind) $orient child 0 [um $gate_offset] parent [um $x] [um $y]
    identify $name
}

# ------------------------------------------------------------------------------
# AND gate column
# ------------------------------------------------------------------------------
# side is +1 for a left strip and -1 for its mirror image on the right. From
# the bottom: NAND pull-down (B then A), output NMOS, output PMOS, NAND
# pull-ups (A then B). The CG track ends at the A pull-down and the C track
# starts at the output NMOS, so CG climbs to the A pull-up on an inner Metal1
# lane past the output stage.
proc column {name x side c cg} {
    global track_offset device_offset lane_offset yb_offset cell_y
    global y_nb y_na y_nout y_pout y_pa y_pb y_ctap vss_top vdd_bottom
    global y_vss_out y_vdd_out y_vdd_pa y_c_lower y_c_upper y_yb_upper
    set inner [expr {$side > 0 ? "east" : "west"}]
    set outer [expr {$side > 0 ? "west" : "east"}]
    set track_x  [expr {$x + $side * $track_offset}]
    set device_x [expr {$x + $side * $device_offset}]
    set lane_x   [expr {$x + $side * $lane_offset}]
    set yb_x     [expr {$x + $side * $yb_offset}]
    set gate_x   [expr {$device_x + $side * 0.37}]

    place ${name}_MNB  n30 $device_x $y_nb   $inner
    place ${name}_MNA  n30 $device_x $y_na   $inner
    place ${name}_MNO  n40 $device_x $y_nout $outer
    place ${name}_MPO  p40 $device_x $y_pout $outer
    place ${name}_MPA  p30 $device_x $y_pa   $inner
    place ${name}_MPB  p30 $device_x $y_pb   $outer

    # pull-down stack
    vwire metal1 $device_x $vss_top [expr {$y_nb - 0.255}] 0.16
    vwire metal1 $device_x [expr {$y_nb + 0.255}] [expr {$y_na - 0.255}] 0.16

    # RSEL from its track to the B gates
    pad metal1 $gate_x $y_nb 0.21 0.43
    via1 $gate_x $y_nb
    pad metal1 $track_x $y_pb 0.21 0.43
    via1 $track_x $y_pb

    # CG: track to the A pull-down, lane up to the A pull-up
    vwire metal3 $track_x 0 [expr {$y_na + 0.15}] 0.21
    pad metal1 $gate_x $y_na 0.21 0.43
    via1 $gate_x $y_na y y
    hwire metal2 $track_x $gate_x $y_na 0.3
    via2 $track_x $y_na
    vwire metal1 $lane_x $y_na $y_pa 0.16
    tag $cg metal3 $track_x 0.1 1

    # NAND output, along the outer side to the output gates and the pull-ups
    set y_low [expr {$y_na + 0.255}]
    hwire metal1 $device_x $yb_x $y_low 0.16
    vwire metal1 $yb_x [expr {$y_low - 0.08}] [expr {$y_yb_upper + 0.08}] 0.16
    vwire metal1 $device_x [expr {$y_pa + 0.255}] [expr {$y_pb - 0.255}] 0.16
    hwire metal1 $device_x $yb_x $y_yb_upper 0.16

    # supply taps onto the Metal2 rails
    rect metal1 [expr {$device_x - $side * 0.13}] [expr {$y_vss_out - 0.175}] \
        [expr {$device_x + $side * 0.15}] [expr {$y_vss_out + 0.175}]
    via1 $device_x $y_vss_out
    rect metal1 [expr {$device_x - $side * 0.13}] [expr {$y_vdd_out - 0.175}] \
        [expr {$device_x + $side * 0.15}] [expr {$y_vdd_out + 0.175}]
    via1 $device_x $y_vdd_out
    # kept 0.18 um clear of the contact above
    rect metal1 [expr {$device_x - 0.11}] [expr {$y_vdd_pa - 0.21}] \
        [expr {$device_x + 0.11}] [expr {$y_vdd_pa + 0.2}]
    via1 $device_x $y_vdd_pa
    vwire metal1 $device_x [expr {$y_pb + 0.255}] $vdd_bottom 0.16

    # output: upper NMOS drain and lower PMOS drain joined across the well
    # edge, the other two drains onto the C track, which starts at the lower
    # NMOS drain. Both outer drain pads are grown to the Metal1 minimum area.
    vwire metal1 $device_x [expr {$y_nout + 0.51}] [expr {$y_pout - 0.51}] 0.16
    rect metal1 [expr {$device_x - $side * 0.13}] [expr {$y_c_lower - 0.175}] \
        [expr {$device_x + $side * 0.15}] [expr {$y_c_lower + 0.15}]
    rect metal1 [expr {$device_x - 0.13}] [expr {$y_pout + 0.38}] \
        [expr {$device_x + 0.13}] [expr {$y_pout + 0.73}]
    foreach y [list $y_c_lower $y_ctap $y_c_upper] {
        via1 $device_x $y y y
        hwire metal2 $track_x $device_x $y 0.3
        via2 $track_x $y
    }
    vwire metal3 $track_x [expr {$y_c_lower - 0.15}] $cell_y 0.21
    tag $c metal3 $track_x [expr {$cell_y - 0.1}] 1
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
rect metal1 -$cell_x 0 $cell_x $vss_top
rect metal1 -$cell_x $vdd_bottom $cell_x $cell_y
rect nwell  -$cell_x $nwell_bottom $cell_x $cell_y
rect psubdiff [expr {-$cell_x + 0.25}] 0.07 [expr {$cell_x - 0.25}] 0.37
rect nsubdiff [expr {-$cell_x + 0.25}] [expr {$cell_y - 0.54}] \
    [expr {$cell_x - 0.25}] [expr {$cell_y - 0.24}]
for {set k -21} {$k <= 21} {incr k} {
    set x [expr {$k * 0.6}]
    rect psc [expr {$x - 0.08}] 0.14 [expr {$x + 0.08}] 0.30
    rect nsc [expr {$x - 0.08}] [expr {$cell_y - 0.47}] [expr {$x + 0.08}] [expr {$cell_y - 0.31}]
}
# One pSD band over every PMOS. Each device cell writes its own pSD, and their
# union in the top cell left small holes between the strips (pSD.l).
box [um -$cell_x] [um $psd_bottom] [um $cell_x] [um $psd_top]
property MASKHINTS_PSD [box values]

tag VSS metal1 0 0.22 1
tag VDD metal1 0 [expr {$cell_y - 0.27}] 1

# ------------------------------------------------------------------------------
# Gate columns
# ------------------------------------------------------------------------------
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first_strip + $i * $pitch}]
    column XL$i [expr {-$x}] 1  C$i CG$i
    column XR$i $x          -1  C[expr {8 + $i}] CG[expr {8 + $i}]
}

# ------------------------------------------------------------------------------
# Metal2 tracks across the leaf
# ------------------------------------------------------------------------------
set track_end [expr {$strap_x + 0.15}]
foreach y [list $y_nb $y_pb $y_vss_out $y_vdd_out $y_vdd_pa] {
    hwire metal2 -$track_end $track_end $y 0.21
}

# Supply straps from the rails to the Metal2 rails, at both ends and either
# side of the centre line
foreach x [list -$strap_x -0.6 0.6 $strap_x] {
    vwire metal1 $x $vss_top [expr {$y_vss_out + 0.15}] 0.3
    via1 $x $y_vss_out y x
    vwire metal1 $x [expr {$y_vdd_out - 0.15}] $vdd_bottom 0.3
    via1 $x $y_vdd_out y x
    via1 $x $y_vdd_pa y x
}

# RSEL: Metal4 up from the decoder row on the centre line, then Metal3 to the
# upper track
vwire metal4 0 0 [expr {$y_nb + 0.15}] 0.21
via3 0 $y_nb
vwire metal3 0 [expr {$y_nb - 0.15}] [expr {$y_pb + 0.15}] 0.21
via2 0 $y_nb y x
via2 0 $y_pb y x
tag RSEL metal4 0 0.1 1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "row_gate: [drc list count total] Magic DRC errors"

file mkdir [file dirname $output]
gds write $output
quit -noprompt
