# ==============================================================================
# chal_driver.tcl   Magic layout script of the challenge driver
# ==============================================================================
# Run from the project root:
#   PDK=ihp-sg13g2 magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/chal_driver/chal_driver.tcl

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build layout chal_driver.gds]

snap internal
drc off
load chal_driver -silent

# ------------------------------------------------------------------------------
# Floorplan (um, x = 0 at the left edge, y = 0 at the bottom edge)
# ------------------------------------------------------------------------------
set cell_x       13.5
set cell_y       3.76

set vss_top      0.44
set vdd_bottom   3.26
set nwell_bottom 1.97

set y_cen        0.22     ;# CEN line, over the VSS rail
set y_ndrain     0.80     ;# NMOS source and drain taps
set y_ngate      1.22     ;# NMOS gate contacts, diffusion top at 1.00
set y_out        1.64     ;# output joins
set y_pgate      2.06     ;# PMOS gate contacts, diffusion bottom at 2.28
set y_pdrain     2.50     ;# PMOS source and drain taps

set pitch        0.51     ;# contact to contact along a device

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
source [file join $root cells paint.tcl]

proc via1 {x y {lower x} {upper y}} { cut via1 metal1 metal2 $x $y $lower $upper }
proc via2 {x y {lower x} {upper y}} { cut via2 metal2 metal3 $x $y $lower $upper }

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Upright devices, gate contacts facing the channel between the rows: NMOS
# contacts on top, PMOS contacts below. Each finger keeps its own contact, so
# NAND inputs on one device stay apart.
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
    set pad [expr {$w < 0.3 ? 0.235 : $w / 2.0 + 0.125}]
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

# PMOS drain down to the track on its gate row
proc pdrain {x} {
    global y_pgate y_pdrain
    tap $x p
    via1 $x $y_pdrain
    vwire metal2 $x $y_pgate $y_pdrain 0.21
}

proc gate_join {x} {
    global y_ngate y_pgate
    vwire metal1 $x $y_ngate $y_pgate 0.21
}

# Metal3 down to a gate contact row. The Metal2 between the cuts is 0.5 um
# long, for its minimum area.
proc landing {x y} {
    via1 $x $y x x
    via2 $x $y x y
    vwire metal2 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
}

# ------------------------------------------------------------------------------
# Rails, wells and taps
# ------------------------------------------------------------------------------
rect metal1 0 0 $cell_x $vss_top
rect metal1 0 $vdd_bottom $cell_x $cell_y
rect nwell  0 $nwell_bottom $cell_x $cell_y
rect psubdiff 0.25 0.07 [expr {$cell_x - 0.25}] 0.37
rect nsubdiff 0.25 3.22 [expr {$cell_x - 0.25}] 3.52
for {set k 0} {$k <= 21} {incr k} {
    set x [expr {0.45 + $k * 0.6}]
    rect psc [expr {$x - 0.08}] 0.14 [expr {$x + 0.08}] 0.30
    rect nsc [expr {$x - 0.08}] 3.29 [expr {$x + 0.08}] 3.45
}
tag VSS metal1 0.3 0.22 1
tag VDD metal1 0.3 3.51 1

# CEN across the whole width, so that neighbours join by abutment
hwire metal2 0 $cell_x $y_cen 0.21
tag CEN metal2 12.8 $y_cen 1

# ------------------------------------------------------------------------------
# CG output stage, 3 fingers (drain, source, drain, source)
# ------------------------------------------------------------------------------
set x_cg 1.265
mos XMP_C pmos 0.6 3 $x_cg
mos XMN_C nmos 0.3 3 $x_cg

foreach k {0 2} { drain [column $x_cg 3 $k] }
foreach k {1 3} {
    to_vss [column $x_cg 3 $k]
    to_vdd [column $x_cg 3 $k]
}
foreach k {0 1 2} { gate_join [gate $x_cg 3 $k] }
hwire metal1 [expr {[gate $x_cg 3 0] - 0.13}] [expr {[gate $x_cg 3 2] + 0.13}] $y_ngate 0.21

# input from the NAND on the right, on the PMOS gate row
set x_cn 2.53
hwire metal1 [expr {[gate $x_cg 3 0] - 0.13}] $x_cn $y_pgate 0.21
via1 $x_cn $y_pgate x x

# output up to the top edge
set x_cg_out [column $x_cg 3 1]
hwire metal2 [expr {[column $x_cg 3 0] - 0.105}] [expr {[column $x_cg 3 2] + 0.105}] $y_out 0.21
via2 $x_cg_out $y_out x y
vwire metal3 $x_cg_out $y_out $cell_y 0.21
tag CG metal3 $x_cg_out [expr {$cell_y - 0.1}] 1

# ------------------------------------------------------------------------------
# CG NAND: CEN on gate 0, CH on gate 1 next to the output
# ------------------------------------------------------------------------------
# NMOS columns: VSS, stack, cn. PMOS columns: cn, VDD, cn.
set x_na 3.41
mos XM_NA_P pmos 0.3 2 $x_na
mos XM_NA_N nmos 0.3 2 $x_na

to_vss [column $x_na 2 0]
to_vdd [column $x_na 2 1]
tap    [column $x_na 2 1] n
drain  [column $x_na 2 2]
pdrain [column $x_na 2 0]
hwire metal2 [expr {$x_cn - 0.15}] [expr {[column $x_na 2 2] + 0.105}] $y_pgate 0.21
gate_join [gate $x_na 2 0]
gate_join [gate $x_na 2 1]

# CEN up from its line
set x_cen_a [gate $x_na 2 0]
via2 $x_cen_a $y_cen x y
vwire metal3 $x_cen_a $y_cen $y_ngate 0.21
landing $x_cen_a $y_ngate

# ------------------------------------------------------------------------------
# CH input and its inverter
# ------------------------------------------------------------------------------
set x_in 4.775
mos XMP_IN pmos 0.3  1 $x_in
mos XMN_IN nmos 0.15 1 $x_in

# The 0.15 um NMOS has its contacts 0.57 um apart. Its taps are drawn at the
# PMOS columns, inside the wider contact metal.
to_vss [expr {$x_in - 0.285}]
to_vdd [column $x_in 1 0]
drain  [column $x_in 1 1]
gate_join $x_in

# CH from the bottom edge to the NAND gate and the inverter gate
set x_ch 4.42
hwire metal1 [expr {[gate $x_na 2 1] - 0.13}] [expr {$x_in + 0.13}] $y_ngate 0.21
vwire metal3 $x_ch 0 $y_ngate 0.21
landing $x_ch $y_ngate
tag CH metal3 $x_ch 0.1 1

# ------------------------------------------------------------------------------
# CB NAND: chb on gate 0 next to the output, CEN on gate 1
# ------------------------------------------------------------------------------
# NMOS columns: cbn, stack, VSS. PMOS columns: cbn, VDD, cbn.
set x_nc 6.36
mos XM_NC_P pmos 0.3 2 $x_nc
mos XM_NC_N nmos 0.3 2 $x_nc

drain  [column $x_nc 2 0]
to_vdd [column $x_nc 2 1]
to_vss [column $x_nc 2 2]
tap    [column $x_nc 2 1] n
pdrain [column $x_nc 2 2]
gate_join [gate $x_nc 2 0]
gate_join [gate $x_nc 2 1]

# chb across from the inverter drain
set x_chb 5.30
hwire metal2 [column $x_in 1 1] $x_chb $y_ngate 0.21
via1 $x_chb $y_ngate x x
hwire metal1 [expr {$x_chb - 0.15}] [expr {[gate $x_nc 2 0] + 0.13}] $y_ngate 0.21

set x_cen_c [gate $x_nc 2 1]
via2 $x_cen_c $y_cen x y
vwire metal3 $x_cen_c $y_cen $y_ngate 0.21
landing $x_cen_c $y_ngate

# ------------------------------------------------------------------------------
# CB output stage, 8 fingers (sources on the even columns)
# ------------------------------------------------------------------------------
set x_cb 9.91
mos XMP_CB pmos 0.6 8 $x_cb
mos XMN_CB nmos 0.3 8 $x_cb

for {set k 0} {$k <= 8} {incr k} {
    set x [column $x_cb 8 $k]
    if {$k % 2} {
        drain $x
    } else {
        to_vss $x
        to_vdd $x
    }
}
for {set k 0} {$k < 8} {incr k} { gate_join [gate $x_cb 8 $k] }
hwire metal1 [expr {[gate $x_cb 8 0] - 0.13}] [expr {[gate $x_cb 8 7] + 0.13}] $y_ngate 0.21

# input from the NAND on the left, on the PMOS gate row
set x_cbn 7.37
hwire metal2 [column $x_nc 2 0] [expr {$x_cbn + 0.15}] $y_pgate 0.21
via1 $x_cbn $y_pgate x x
hwire metal1 [expr {$x_cbn - 0.15}] [expr {[gate $x_cb 8 7] + 0.13}] $y_pgate 0.21

# Output up to the top edge at 12.5 um. The climb to the CB bus then runs
# clear of the CB and CG feed-throughs that come down from the stacks, in
# even and odd drivers alike.
set x_cb_out 12.5
hwire metal2 [expr {[column $x_cb 8 1] - 0.105}] [expr {$x_cb_out + 0.15}] $y_out 0.21
via2 $x_cb_out $y_out x y
vwire metal3 $x_cb_out $y_out $cell_y 0.21
tag CB metal3 $x_cb_out [expr {$cell_y - 0.1}] 1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "chal_driver: [drc list count total] Magic DRC errors"

file mkdir [file dirname $output]
gds write $output
quit -noprompt
