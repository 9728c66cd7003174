# Sense amplifier layout, 22 gate columns between a VSS rail and a VDD rail

load sense_amp
box 0um 0um 0um 0um

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x y {port 0}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port > 0} { port make $port }
}

# grid
set pitch 1.3
proc column {index} { global pitch; return [expr {0.9 + $pitch * $index}] }
set width [expr {[column 21] + 0.9}]
set height 9.3
set nmos_bottom 0.75
set pmos_top 8.0

# channel lines on Metal2, bottom up: two common lines, then SA and SAB between three EN
# lines at a wider pitch, which keeps the latch nodes light
array set line {
    0 3.1   1 3.54
    en1 3.98   sa 4.53   en2 5.08   sab 5.63   en3 6.18
}
proc line {name} { global line; return $line($name) }

# devices: diffusion bottom-aligned on the NMOS row, top-aligned on the PMOS row
proc nfet {name index w l} {
    global nmos_bottom
    set x [expr {[column $index] - $l / 2.0 - 0.34}]
    box [um $x] [um [expr {$nmos_bottom - 0.18}]] [um $x] [um [expr {$nmos_bottom - 0.18}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

proc pfet {name index w l} {
    global pmos_top
    set x [expr {[column $index] - $l / 2.0 - 0.65}]
    box [um $x] [um [expr {$pmos_top - $w - 0.31}]] [um $x] [um [expr {$pmos_top - $w - 0.31}]]
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

# Columns 4 to 13 carry everything on SA and SAB, mirrored about the middle with SA and
# SAB swapped, because a fraction of a femtofarad more on one latch node moves the offset
# by millivolts. The latch pairs are common-centroid (1 2 2 1) with a dummy at each end.
# column, NMOS name w l, PMOS name w l ("-" leaves the place empty)
set devices {
    0  MGN1   1.0 0.13   MGP1  0.3 0.13
    1  MGN2   2.0 0.13   MGP3  0.3 0.5
    2  MFN    0.6 0.13   MFP   2.4 0.13
    3  MTAIL  2.0 0.13   MGP2  0.3 0.13
    4  MIN1   0.8 0.13   MIP1  2.0 0.13
    5  -      0   0      MISO1 0.6 0.13
    6  DN1    1.2 0.2    DP1   0.8 0.13
    7  MLN1A  1.2 0.2    MLP1A 0.8 0.13
    8  MLN2A  1.2 0.2    MLP2A 0.8 0.13
    9  MLN2B  1.2 0.2    MLP2B 0.8 0.13
    10 MLN1B  1.2 0.2    MLP1B 0.8 0.13
    11 DN2    1.2 0.2    DP2   0.8 0.13
    12 -      0   0      MISO2 0.6 0.13
    13 MIN2   0.8 0.13   MIP2  2.0 0.13
    14 MHN1   0.6 0.13   MHP1  0.5 0.13
    15 MHN2   0.3 0.13   MHP2  0.5 0.13
    16 MHN3A  1.8 0.13   MHP3  0.5 0.13
    17 MHN4   0.3 0.13   MHP4  0.5 0.13
    18 MHN3B  1.8 0.13   -     0   0
    19 MON    0.8 0.13   MOP   2.4 0.13
    20 MONZ1  1.5 0.13   MOPZ  2.4 0.13
    21 MONZ2  1.5 0.13   -     0   0
}
foreach {index nname nw nl pname pw pl} $devices {
    if {$nname ne "-"} {
        nfet $nname $index $nw $nl
        set nwidth($index) $nw
        set nlength($index) $nl
    }
    if {$pname ne "-"} {
        pfet $pname $index $pw $pl
        set pwidth($index) $pw
        set plength($index) $pl
    }
}

# source and drain strips: centre x of the left or right strip of a finger
proc strip {index side row} {
    global nlength plength
    set l [expr {$row eq "n" ? $nlength($index) : $plength($index)}]
    set offset [expr {$l / 2.0 + 0.19}]
    return [expr {[column $index] + ($side eq "l" ? -$offset : $offset)}]
}

# supplies: rails on the cell edges with their taps, nwell over the PMOS row
rect metal1 0 0 $width 0.44
rect psd 0.15 0.07 [expr {$width - 0.15}] 0.37
rect psc 0.25 0.14 [expr {$width - 0.25}] 0.30
rect metal1 0 [expr {$height - 0.65}] $width [expr {$height - 0.25}]
rect nsd 0.25 [expr {$height - 0.6}] [expr {$width - 0.25}] [expr {$height - 0.3}]
rect nsc 0.35 [expr {$height - 0.53}] [expr {$width - 0.35}] [expr {$height - 0.37}]
rect nwell 0 [expr {$pmos_top - 2.4 - 0.31}] $width $height

# strips to the rails
proc to_vss {index side} {
    global nmos_bottom
    set x [strip $index $side n]
    rect metal1 [expr {$x - 0.13}] 0.2 [expr {$x + 0.13}] [expr {$nmos_bottom + 0.2}]
}
proc to_vdd {index side} {
    global pmos_top height
    set x [strip $index $side p]
    rect metal1 [expr {$x - 0.13}] [expr {$pmos_top - 0.2}] [expr {$x + 0.13}] [expr {$height - 0.45}]
}
foreach {index side} {1 r 2 l 3 l 4 l 6 l 6 r 11 l 11 r 13 r 14 l 15 r 16 l 17 r 18 l 19 r 20 l 21 r} {
    to_vss $index $side
}
foreach {index side} {1 r 2 l 3 l 4 l 6 l 6 r 7 l 8 r 9 l 10 r 11 l 11 r 13 r 14 l 16 l 20 r} {
    to_vdd $index $side
}

# facing strips of neighbouring columns joined on Metal1: GX and GP in column 0, HOLD and
# HX1 in column 14, HOLDB and HX2 in column 16, OPX between MOP and MOPZ
proc bridge {left row} {
    global nmos_bottom pmos_top nlength plength
    set right [expr {$left + 1}]
    if {$row eq "n"} {
        set x1 [expr {[column $left] + $nlength($left) / 2.0 + 0.06}]
        set x2 [expr {[column $right] - $nlength($right) / 2.0 - 0.06}]
        rect metal1 $x1 [expr {$nmos_bottom + 0.07}] $x2 [expr {$nmos_bottom + 0.27}]
    } else {
        set x1 [expr {[column $left] + $plength($left) / 2.0 + 0.06}]
        set x2 [expr {[column $right] - $plength($right) / 2.0 - 0.06}]
        rect metal1 $x1 [expr {$pmos_top - 0.27}] $x2 [expr {$pmos_top - 0.07}]
    }
}
foreach left {0 14 16} {
    bridge $left n
    bridge $left p
}
bridge 19 p

# gates: poly from the finger into the channel, contact pad on the net's line
proc pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc npoly {index y} {
    global nmos_bottom nwidth nlength
    set x [column $index]
    set half [expr {$nlength($index) / 2.0}]
    rect poly [expr {$x - $half}] [expr {$nmos_bottom + $nwidth($index)}] [expr {$x + $half}] $y
}
proc ppoly {index y} {
    global pmos_top pwidth plength
    set x [column $index]
    set half [expr {$plength($index) / 2.0}]
    rect poly [expr {$x - $half}] [expr {$pmos_top - $pwidth($index)}] [expr {$x + $half}] $y
}
proc contact {index y} {
    pad [column $index] $y
    via1 [column $index] $y
}

# shared gates, then the split columns, NMOS alone and PMOS alone
foreach {index name} {0 0 2 1 4 sa 7 sab 8 sa 9 sa 10 sab 13 sab 14 1 15 sa
                      16 0 17 en1 19 sa 20 1} {
    set y [line $name]
    npoly $index $y
    ppoly $index $y
    contact $index $y
}
foreach {index nname pname} {3 0 en2} {
    npoly $index [line $nname]
    contact $index [line $nname]
    ppoly $index [line $pname]
    contact $index [line $pname]
}
# MGP3's gate goes to VSS through MGN2's source strip, on a Metal3 line
npoly 1 [line en2]
contact 1 [line en2]
ppoly 1 [line en3]
contact 1 [line en3]
rect metal2 [expr {[column 1] - 0.3}] [expr {[line en3] - 0.11}] [expr {[strip 1 r n] + 0.15}] [expr {[line en3] + 0.11}]
foreach {index name} {18 0 21 1} {
    npoly $index [line $name]
    contact $index [line $name]
}
foreach {index name} {5 0 12 0} {
    ppoly $index [line $name]
    contact $index [line $name]
}

# dummy fingers: gate, source and drain on the rail, gate contact just off the diffusion
proc dummy {index row} {
    global nmos_bottom pmos_top nwidth pwidth
    set x [column $index]
    set xl [strip $index l $row]
    if {$row eq "n"} {
        set y [expr {$nmos_bottom + $nwidth($index) + 0.35}]
        npoly $index $y
        rect metal1 [expr {$xl - 0.13}] [expr {$nmos_bottom + $nwidth($index) - 0.2}] [expr {$xl + 0.13}] [expr {$y + 0.15}]
    } else {
        set y [expr {$pmos_top - $pwidth($index) - 0.35}]
        ppoly $index $y
        rect metal1 [expr {$xl - 0.13}] [expr {$y - 0.15}] [expr {$xl + 0.13}] [expr {$pmos_top - $pwidth($index) + 0.2}]
    }
    pad $x $y
    rect metal1 $xl [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}
foreach index {6 11} {
    dummy $index n
    dummy $index p
}

# TAIL on Metal2 across the NMOS row, below the drain stacks
set y_tail [expr {$nmos_bottom + 0.2}]
rect metal2 [expr {[strip 3 r n] - 0.2}] [expr {$y_tail - 0.11}] [expr {[strip 10 r n] + 0.2}] [expr {$y_tail + 0.11}]
foreach {index side} {3 r 7 l 8 r 9 l 10 r} {
    set x [strip $index $side n]
    rect metal1 [expr {$x - 0.13}] [expr {$y_tail - 0.18}] [expr {$x + 0.13}] [expr {$y_tail + 0.18}]
    via1 $x $y_tail
}

# drain stacks: Via1 and Via2 on the strip, Metal3 from there to the net's line. The
# Metal2 piece of a stack reaches away from its row, to keep clear of TAIL.
proc stack {x y row} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    via1 $x $y
    if {$row eq "n"} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.44}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.44}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
    via2 $x $y
}
proc nstack_y {index} {
    global nmos_bottom nwidth
    set w $nwidth($index)
    return [expr {$nmos_bottom + ($w >= 1.2 ? 0.85 : $w - 0.13)}]
}
proc pstack_y {index} {
    global pmos_top pwidth
    set w $pwidth($index)
    return [expr {$pmos_top - ($w >= 1.2 ? 0.85 : $w - 0.13)}]
}
proc m3 {x y1 y2} {
    rect metal3 [expr {$x - 0.12}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.12}] [expr {max($y1, $y2) + 0.15}]
}
# NMOS drain up to a line, PMOS drain down to a line, or both through it
proc to_line {row index side name} {
    set x [strip $index $side $row]
    set y [${row}stack_y $index]
    stack $x $y $row
    m3 $x $y [line $name]
    via2 $x [line $name]
}
proc nup {index side name} { to_line n $index $side $name }
proc pdown {index side name} { to_line p $index $side $name }
proc both {index side name} {
    set x [strip $index $side n]
    set yn [nstack_y $index]
    set yp [pstack_y $index]
    stack $x $yn n
    stack $x $yp p
    m3 $x $yn $yp
    via2 $x [line $name]
}

# each latch drain strip has the other node's strip on one side and its own gate on the
# other (columns 7 to 10)
both 0 l 1
nup 1 r en3
pdown 3 r 1
both 2 r 0
both 4 r 1
pdown 5 r sa
both 7 r sa
both 8 l sab
both 9 r sab
both 10 l sa
pdown 12 l sab
# the SAB line from MISO2 runs on down to the SA line, as SA's from MISO1 passes SAB
m3 [strip 12 l p] [line sab] [line sa]
both 13 l 0
nup 14 r en1
pdown 15 r en1
nup 16 r sa
pdown 17 r sa
nup 18 r sa
both 19 l en2
nup 20 r en2
nup 21 l en2

# the three EN lines joined in the dummy columns
foreach index {6 11} {
    set x [column $index]
    m3 $x [line en1] [line en3]
    foreach name {en1 en2 en3} {
        via2 $x [line $name]
    }
}

# bitlines leave on Metal3 through the top edge, toward the array
foreach {index side} {5 l 12 r} {
    set x [strip $index $side p]
    set y [pstack_y $index]
    stack $x $y p
    m3 $x $y [expr {$height - 0.15}]
}

# channel lines on Metal2; the latch stack spans the same columns for SA, SAB and EN
proc track {name x1 x2} {
    set y [line $name]
    rect metal2 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
}
set x_left [expr {[column 4] - 0.2}]
set x_right [expr {[column 13] + 0.2}]
track 0 [expr {[column 0] - 0.5}] [expr {[column 0] + 0.5}]
track 0 [expr {[strip 2 r n] - 0.2}] [expr {[column 12] + 0.2}]
track 0 [expr {[strip 13 l n] - 0.2}] [expr {[column 18] + 0.2}]
track 1 [expr {[strip 0 l n] - 0.2}] [expr {[strip 3 r p] + 0.2}]
track 1 [expr {[strip 4 r n] - 0.2}] [expr {[column 21] + 0.2}]
foreach name {en1 sa sab en3} {
    track $name $x_left $x_right
}
track en2 [expr {[column 1] - 0.2}] $x_right
track en1 [expr {[strip 14 r n] - 0.2}] [expr {[column 17] + 0.2}]
track sa [expr {[column 15] - 0.2}] [expr {[column 20] + 0.2}]
track en2 [expr {[strip 19 l n] - 0.2}] [expr {[strip 21 l n] + 0.2}]

# ports, in the schematic's order, and the probed inner nets
pin BL metal3 [strip 5 l p] [expr {$height - 0.25}] 1
pin BLB metal3 [strip 12 r p] [expr {$height - 0.25}] 2
pin SAE metal2 [expr {[column 0] - 0.35}] [line 0] 3
pin EN metal2 [expr {[column 1] + 0.4}] [line en2] 4
pin RD metal2 [column 20] [line en2] 5
pin VDD metal1 0.4 [expr {$height - 0.45}] 6
pin VSS metal1 0.4 0.22 7
pin SA metal2 [column 6] [line sa]
pin SAB metal2 [column 11] [line sab]
pin FIRE metal2 [column 6] [line 0]
pin HOLD metal2 [column 16] [line en1]
pin HOLDB metal2 [column 16] [line sa]

select top cell
drc check
drc catchup
puts "drc errors: [drc list count total]"
puts "size: [format %.2f $width] by $height um"

save sense_amp
gds write sense_amp
quit -noprompt
