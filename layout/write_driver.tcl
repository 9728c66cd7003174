# Write driver layout, eight gate columns between a VSS rail and a VDD rail

# Columns, left to right: D inverter, WEN inverter, the ONE NOR (two columns), the
# ZERO NOR (two columns), the WBLB driver and the WBL driver. Each column has its NMOS
# on the bottom row and its PMOS on the top row on one straight gate, so the gate
# contact sits in the channel between the rows. Nets cross on Metal2 tracks there.

load write_driver
box 0um 0um 0um 0um

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# cell grid
set pitch 1.2
set width 9.9
set height 7.9
set nmos_bottom 0.7
set pmos_bottom 5.0
proc column {index} { return [expr {0.75 + 1.2 * $index}] }

# devices, placed by their generated bounding box (the PMOS box includes its n-well)
proc fet {kind name w index} {
    global nmos_bottom pmos_bottom
    set x [column $index]
    if {$kind eq "n"} {
        set x0 [expr {$x - 0.405}]
        set y0 [expr {$nmos_bottom - 0.18}]
    } else {
        set x0 [expr {$x - 0.715}]
        set y0 [expr {$pmos_bottom - 0.31}]
    }
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::sg13_lv_${kind}mos $name w $w l 0.13 nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

set nmos_width {0.3 1.0 0.5 0.5 0.5 0.5 3.0 3.0}
set pmos_width {0.6 1.0 2.0 2.0 2.0 2.0 1.5 1.5}
set nmos_name {MIN2 MIN1 MAN1 MAN2 MBN1 MBN2 MDN1 MDN2}
set pmos_name {MIP2 MIP1 MAP1 MAP2 MBP1 MBP2 MDP1 MDP2}
for {set i 0} {$i < 8} {incr i} {
    fet n [lindex $nmos_name $i] [lindex $nmos_width $i] $i
    fet p [lindex $pmos_name $i] [lindex $pmos_width $i] $i
}

# source and drain strips of a device: left or right of the gate, metal1
proc strip_x {index side} {
    set x [column $index]
    if {$side eq "left"} {
        return [list [expr {$x - 0.385}] [expr {$x - 0.125}]]
    }
    return [list [expr {$x + 0.125}] [expr {$x + 0.385}]]
}

proc nmos_top {index} {
    global nmos_bottom nmos_width
    return [expr {$nmos_bottom + [lindex $nmos_width $index]}]
}

proc pmos_top {index} {
    global pmos_bottom pmos_width
    return [expr {$pmos_bottom + [lindex $pmos_width $index]}]
}

# rails with their substrate and well taps
rect nwell 0 [expr {$pmos_bottom - 0.31}] $width $height
rect psd 0.15 0.07 [expr {$width - 0.15}] 0.37
rect psc 0.25 0.14 [expr {$width - 0.25}] 0.30
rect metal1 0 0 $width 0.44
rect nsd 0.25 7.35 [expr {$width - 0.25}] 7.65
rect nsc 0.35 7.42 [expr {$width - 0.35}] 7.58
rect metal1 0 7.28 $width 7.72

# sources to the rails
foreach {index side} {0 left 1 left 2 left 3 right 4 left 5 right 6 left 7 left} {
    lassign [strip_x $index $side] x1 x2
    rect metal1 $x1 0.3 $x2 [expr {$nmos_bottom + 0.2}]
}
foreach {index side} {0 left 1 left 2 left 4 left 6 left 7 left} {
    lassign [strip_x $index $side] x1 x2
    rect metal1 $x1 [expr {[pmos_top $index] - 0.2}] $x2 7.4
}

# gates: one poly line from NMOS to PMOS, contact pad to the left in the channel
proc gate {index y} {
    global nmos_bottom pmos_bottom
    set x [column $index]
    rect poly [expr {$x - 0.065}] [expr {[nmos_top $index] + 0.1}] [expr {$x + 0.065}] [expr {$pmos_bottom - 0.1}]
    rect poly [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x + 0.065}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.38}] [expr {$y - 0.08}] [expr {$x - 0.22}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.45}] [expr {$y - 0.15}] [expr {$x - 0.15}] [expr {$y + 0.15}]
    return [expr {$x - 0.3}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

# channel tracks
set y_d 1.75
set y_wenb 2.3
set y_db 2.85
set y_wen 3.4
set y_one 4.0
set y_zero 4.55

set gate_d0 [gate 0 $y_d]
set gate_wen [gate 1 $y_wen]
set gate_wenb2 [gate 2 $y_wenb]
set gate_db [gate 3 $y_db]
set gate_wenb4 [gate 4 $y_wenb]
set gate_d5 [gate 5 $y_d]
set gate_one [gate 6 $y_one]
set gate_zero [gate 7 $y_zero]

# inverter and driver outputs: NMOS drain straight up to PMOS drain
foreach index {0 1 6 7} {
    lassign [strip_x $index right] x1 x2
    rect metal1 $x1 [expr {$nmos_bottom + 0.07}] $x2 [expr {$pmos_bottom + 0.2}]
}
set drain_db [expr {[column 0] + 0.255}]
set drain_wenb [expr {[column 1] + 0.255}]
set drain_wblb [expr {[column 6] + 0.255}]
set drain_wbl [expr {[column 7] + 0.255}]

# NOR pull-downs share their output between the two columns, the PMOS stacks join there too
foreach {left right} {2 3 4 5} {
    set x1 [lindex [strip_x $left right] 0]
    set x2 [lindex [strip_x $right left] 1]
    rect metal1 $x1 [expr {$nmos_bottom + 0.07}] $x2 [expr {$nmos_bottom + 0.43}]
    rect metal1 $x1 [expr {$pmos_bottom + 0.5}] $x2 [expr {$pmos_bottom + 1.5}]
}

# NOR outputs: pull-down node up, stack output down, both to their track
lassign [strip_x 2 right] x1 x2
rect metal1 $x1 [expr {$nmos_bottom + 0.2}] $x2 [expr {$y_one + 0.15}]
set one_down [expr {$x1 + 0.13}]
lassign [strip_x 3 right] x1 x2
rect metal1 $x1 [expr {$y_one - 0.15}] $x2 [expr {$pmos_bottom + 0.2}]
set one_up [expr {$x1 + 0.13}]
lassign [strip_x 4 right] x1 x2
rect metal1 $x1 [expr {$nmos_bottom + 0.2}] $x2 [expr {$y_zero + 0.15}]
set zero_down [expr {$x1 + 0.13}]
lassign [strip_x 5 right] x1 x2
rect metal1 $x1 [expr {$y_zero - 0.15}] $x2 [expr {$pmos_bottom + 0.2}]
set zero_up [expr {$x1 + 0.13}]

# Metal2 tracks and their vias
track $y_d $gate_d0 $gate_d5
via $gate_d0 $y_d
via $gate_d5 $y_d

track $y_wenb $drain_wenb $gate_wenb4
via $drain_wenb $y_wenb
via $gate_wenb2 $y_wenb
via $gate_wenb4 $y_wenb

track $y_db $drain_db $gate_db
via $drain_db $y_db
via $gate_db $y_db

track $y_one $one_down $gate_one
via $one_down $y_one
via $one_up $y_one
via $gate_one $y_one

track $y_zero $zero_down $gate_zero
via $zero_down $y_zero
via $zero_up $y_zero
via $gate_zero $y_zero

# bitline outputs leave on Metal2 at the top edge, toward the array
set y_out [expr {$pmos_bottom + 0.75}]
foreach x [list $drain_wblb $drain_wbl] {
    via $x $y_out
    rect metal2 [expr {$x - 0.15}] [expr {$y_out - 0.15}] [expr {$x + 0.15}] $height
}

# ports
pin D metal1 [expr {$gate_d0 - 0.13}] [expr {$y_d + 0.13}]
pin WEN metal1 [expr {$gate_wen - 0.13}] [expr {$y_wen + 0.13}]
pin WBL metal2 $drain_wbl [expr {$height - 0.2}]
pin WBLB metal2 $drain_wblb [expr {$height - 0.2}]
pin VDD metal1 0.1 7.5
pin VSS metal1 0.1 0.22

select top cell
drc check
drc catchup
puts "drc errors: [drc list count total]"

save write_driver
gds write write_driver
quit -noprompt
