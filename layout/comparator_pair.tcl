# Comparator pair layout

# Draws one comparator as a cell of its own and places it twice, the sense
# channel as the mirror image of the unknown channel, so both channels carry
# the same wiring. Devices stand in rows. A row has its gate tracks below the
# devices and its drain and source tracks above, on Metal2, and every net
# leaves a row on a Metal3 riser at a column chosen below.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator_pair.tcl

set out_dir [pwd]/build/layout
file mkdir $out_dir
drc off
snap internal

# Painting
proc on_grid {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
# Cut between two metals, each pad long along its own wire: v, h or s
proc via {cut lower upper x y {lower_run v} {upper_run h}} {
    foreach {layer run} [list $lower $lower_run $upper $upper_run] {
        switch $run {v {set hx 0.1; set hy 0.145} h {set hx 0.145; set hy 0.1} s {set hx 0.2; set hy 0.2}}
        if {$layer eq "metal1" && $run eq "v"} {set hx 0.13}
        rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Kit devices
# Generate each size once and place it with its lower left corner at x y.
array set made {}
set placed 0
proc shift {dx dy} {
    if {abs($dx) > 0.001} {move [expr {$dx > 0 ? "e" : "w"}] [on_grid [expr {abs($dx)}]]um}
    if {abs($dy) > 0.001} {move [expr {$dy > 0 ? "n" : "s"}] [on_grid [expr {abs($dy)}]]um}
}
proc device {key x y {flip 0}} {
    global made placed
    if {![info exists made($key)]} {
        box -3000um -3000um -3000um -3000um
        eval magic::gencell sg13g2::[lindex $key 0] aside [lrange $key 1 end]
        select cell aside
        set made($key) [lindex [cellname list self] 0]
        delete
    }
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $made($key)
    set name d[incr placed]
    identify $name
    select cell $name
    if {$flip} {upsidedown}
    lassign [box values] x1 y1 x2 y2
    shift [expr {$x - $x1}] [expr {$y - $y1}]
    select cell $name
    return [concat [box values] $name]
}

# Rows
# A row sets the height of its gate and drain-source tracks, each a list of
# slots from the devices outwards, and a slot holds nets whose spans are apart.
# Given the gates and height of an upper row, the row is a pair: the upper
# row stands upside down over the drain-source tracks, which both rows share,
# and its gate tracks lie above it. Where the two rows' contacts do not stand
# one over the other with the same net, every track that the lower row
# reaches must lie below every track that the upper row reaches, so their
# stubs never overlap; a net of both rows may then take a second track of
# the upper row's own, written ^net.
proc row {stack type gate_slots sd_slots height {upper_gate_slots {}} {upper_height 0}} {
    global stack_y row_y row_stack row_type gate_y upper_gate_y sd_y upper_sd_y spans device_y device_top upper_y level
    set row_stack $stack
    set row_y $stack_y($stack)
    array unset gate_y
    array unset upper_gate_y
    array unset sd_y
    array unset upper_sd_y
    array unset spans
    set row_type $type
    set level lower
    set y [expr {$row_y + 0.5}]
    foreach slot [lreverse $gate_slots] {
        foreach net $slot {set gate_y($net) $y}
        set y [expr {$y + 0.5}]
    }
    set device_y [expr {$y + 0.3}]
    set device_top [expr {$device_y + $height}]
    set y [expr {$device_top + 0.5}]
    foreach slot $sd_slots {
        foreach net $slot {
            if {[string index $net 0] eq "^"} {
                set upper_sd_y([string range $net 1 end]) $y
            } else {
                set sd_y($net) $y
            }
        }
        set y [expr {$y + 0.5}]
    }
    if {$upper_height > 0} {
        set upper_y $y
        set y [expr {$upper_y + $upper_height + 0.8}]
        foreach slot $upper_gate_slots {
            foreach net $slot {set upper_gate_y($net) $y}
            set y [expr {$y + 0.5}]
        }
    }
    set row_y $y
}
proc upper {x list} {
    global level
    set level upper
    set x [place $x $list]
    set level lower
    return $x
}

# One MOS of nf fingers at x, sources at both ends
proc mos {model w l nf x drain gate source} {
    global device_y upper_y gate_y upper_gate_y sd_y upper_sd_y spans level
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set first [expr {$x + ($model eq "pmos" ? 0.46 : 0.15)}]
    set flip [expr {$level eq "upper"}]
    lassign [device [list sg13_lv_$model w $w l $l nf $nf m 1 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 guard 0 conn_gates 0] $x [expr {$flip ? $upper_y : $device_y}] $flip] x1 y1 x2 y2 name
    set contact [expr {$flip ? $y2 - 0.37 - $w / 2.0 : $y1 + 0.37 + $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        set sx [expr {$first + $i * $pitch}]
        if {$flip && [info exists upper_sd_y($net)]} {
            set y $upper_sd_y($net)
            lappend spans(upper_sd,$net) $sx
        } else {
            set y $sd_y($net)
            lappend spans(sd,$net) $sx
        }
        rect metal1 [expr {$sx - 0.13}] [expr {min($contact, $y)}] [expr {$sx + 0.13}] [expr {max($contact, $y)}]
        via via1 metal1 metal2 $sx $y
    }
    # Gate bar beyond the gate contacts, then out to the gate track
    set gx [expr {$first + $pitch / 2.0}]
    set last [expr {$gx + ($nf - 1) * $pitch + 0.13}]
    if {$flip} {
        rect metal1 [expr {$gx - 0.13}] [expr {$y2 - 0.1}] $last [expr {$y2 + 0.13}]
        rect metal1 [expr {$gx - 0.13}] [expr {$y2 + 0.13}] [expr {$gx + 0.13}] $upper_gate_y($gate)
        via via1 metal1 metal2 $gx $upper_gate_y($gate)
        lappend spans(upper,$gate) $gx
    } else {
        rect metal1 [expr {$gx - 0.13}] [expr {$y1 - 0.13}] $last [expr {$y1 + 0.1}]
        rect metal1 [expr {$gx - 0.13}] $gate_y($gate) [expr {$gx + 0.13}] [expr {$y1 - 0.13}]
        via via1 metal1 metal2 $gx $gate_y($gate)
        lappend spans(gate,$gate) $gx
    }
    return [expr {$model eq "pmos" ? $x2 - 0.3 : $x2 + 0.45}]
}

# Devices side by side from x, each {model w l nf drain gate source}
proc place {x list} {
    foreach unit $list {
        lassign $unit model w l nf drain gate source
        set x [mos $model $w $l $nf $x $drain $gate $source]
    }
    return $x
}

# Risers
# Each net leaves its rows on Metal3 columns given here; a row's track
# reaches the nearest column of its net and a via drops onto it.
array set riser_x {}
array set riser_ys {}
proc column {net args} {
    global riser_x
    foreach x $args {lappend riser_x($net) $x}
}
# Rows of the left stack take columns left of 44.3, the right stack's right of it
proc nearest {net x} {
    global riser_x row_stack
    set best ""
    foreach rx $riser_x($net) {
        if {$row_stack eq "left" && $rx > 44.3 || $row_stack eq "right" && $rx < 44.3} {continue}
        if {$best eq "" || abs($rx - $x) < abs($best - $x)} {set best $rx}
    }
    if {$best eq ""} {error "no column of $net for the $row_stack stack"}
    return $best
}
proc finish_row {tap_net} {
    global spans gate_y upper_gate_y sd_y upper_sd_y riser_x riser_ys row_type row_y device_y row_stack stack_y
    set slots {}
    set left 1e9
    set right -1e9
    foreach key [lsort [array names spans]] {
        lassign [split $key ,] kind net
        switch $kind {
            gate {set y $gate_y($net)}
            upper {set y $upper_gate_y($net)}
            sd {set y $sd_y($net)}
            upper_sd {set y $upper_sd_y($net)}
        }
        set xs [lsort -real $spans($key)]
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        if {[info exists riser_x($net)]} {
            set rx [nearest $net $middle]
            lappend xs $rx
            via via2 metal2 metal3 $rx $y h v
            lappend riser_ys($net,$rx) $y
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        # Keep a short track at Metal2's least area
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
        box [on_grid $x1]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x1 + 0.2}]]um [on_grid [expr {$y + 0.1}]]um
        label $net c metal2
        foreach {other a b name} $slots {
            if {abs($other - $y) < 0.01 && $x1 < $b + 0.3 && $a < $x2 + 0.3} {error "tracks of $name ($a to $b) and $net ($x1 to $x2) meet at y $y"}
        }
        lappend slots $y $x1 $x2 $net
        set left [expr {min($left, $x1)}]
        set right [expr {max($right, $x2)}]
    }
    # Tap strip above the tracks, joined to the tap net's column
    set rx [nearest $tap_net $left]
    set x1 [expr {min($left, $rx - 0.5)}]
    set x2 [expr {max($right, $rx + 0.5)}]
    set tap [expr {$row_y + 0.3}]
    if {$row_type eq "pmos"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$device_y - 0.4}] [expr {$x2 + 0.6}] [expr {$tap + 0.6}]
        set implant nsd
        set contact nsc
    } else {
        set implant psd
        set contact psc
    }
    rect $implant $x1 [expr {$tap - 0.15}] $x2 [expr {$tap + 0.15}]
    rect $contact [expr {$x1 + 0.07}] [expr {$tap - 0.08}] [expr {$x2 - 0.07}] [expr {$tap + 0.08}]
    rect metal1 $x1 [expr {$tap - 0.14}] $x2 [expr {$tap + 0.14}]
    foreach cx $riser_x($tap_net) {
        if {$cx < $x1 + 0.3 || $cx > $x2 - 0.3} {continue}
        via via1 metal1 metal2 $cx $tap h s
        via via2 metal2 metal3 $cx $tap s v
        lappend riser_ys($tap_net,$cx) $tap
    }
    set row_y [expr {$tap + ($row_type eq "pmos" ? 1.3 : 0.6)}]
    set stack_y($row_stack) $row_y
}
proc risers {} {
    global riser_ys
    set drawn {}
    foreach key [lsort [array names riser_ys]] {
        lassign [split $key ,] net x
        set ys [lsort -real $riser_ys($key)]
        set y1 [expr {[lindex $ys 0] - 0.145}]
        set y2 [expr {[lindex $ys end] + 0.145}]
        rect metal3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        foreach {other a b c} $drawn {
            if {abs($a - $x) < 0.45 && $y1 < $c + 0.3 && $b < $y2 + 0.3} {error "columns of $other ($a) and $net ($x) meet"}
        }
        lappend drawn $net $x $y1 $y2
    }
}

# Resistor centred on x, its top head at top
# Returns the bottom head's height. Both heads carry Metal2.
proc resistor {model w l x top} {
    set y [expr {$top - $l / 2.0 - 0.24}]
    lassign [device [list $model w $w l $l m 1 nx 1 bar 0] $x $y] x1 y1 x2 y2 name
    shift [expr {$x - ($x1 + $x2) / 2.0}] [expr {$y - ($y1 + $y2) / 2.0}]
    select clear
    return [expr {$y - $l / 2.0 - 0.24}]
}

# Extra points on Metal3 columns, and Metal4 straps between columns
proc reach {net x y} {
    global riser_ys
    lappend riser_ys($net,$x) $y
}
proc strap {net y args} {
    set xs [lsort -real $args]
    rect metal4 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.1}]
    foreach x $xs {
        via via3 metal3 metal4 $x $y v h
        reach $net $x $y
    }
}
# Metal2 at x y up or down to a height on Metal3, and on to Metal4 there
proc lift {net x y to {metal4 1}} {
    via via2 metal2 metal3 $x $y s v
    rect metal3 [expr {$x - 0.1}] [expr {min($y, $to) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $to) + 0.145}]
    if {$metal4} {via via3 metal3 metal4 $x $to v h}
}
proc wire4 {x1 y1 x2 y2} {
    rect metal4 [expr {min($x1, $x2) - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {max($y1, $y2) + 0.1}]
}

# Comparator
load comparator
set stack_y(full) 0.0

# Columns
column vss 0.4 46.5
column vdd 0.4 89.8
column step_hi 1.0 87.4
column step_lo 1.6
column in_p 58.0
column in_n 58.6
column su4 14.35
column s1 62.5
column su5 30.0
column su2 36.0
column su3 44.0
column o1n 44.5
column o1p 45.5
column test_b 60.0
column su1 47.0
column su0 52.0
column half_t 56.5
column step_base 80.0
column tail_ref 86.5
# Four columns for each bit over its switch group
for {set bit 5} {$bit >= 0} {incr bit -1} {
    set x [expr {4.8 + 6.5 * (5 - $bit)}]
    column g${bit}p [expr {$x + 0.8}]
    column g${bit}n [expr {$x + 2.3}]
    column t$bit [expr {$x + 3.8}]
    column bit${bit}_b [expr {$x + 5.3}]
    set group($bit) $x
}
column test 88.0
column pbias 88.6
column nbias 89.2

# Tail rows
# Eight-finger units of the stage-1 tail (S) and the trim tails (5, 4, 3),
# each pair of rows alike, so the same nets stand one over the other, and
# the reference diode (R) beside the small bits in the sixth row. Each pair
# of rows shares its drain and source tracks.
set R {nmos 2.25 3 7 tail_ref tail_ref vss}
proc tails {pattern} {
    set list {}
    foreach unit $pattern {
        lappend list [list nmos 2.25 3 8 [expr {$unit eq "S" ? "s1" : "su$unit"}] tail_ref vss]
    }
    return $list
}
row full nmos {tail_ref} {vss s1 su5} 2.81 {tail_ref} 2.81
place 4.5 [tails {S 5 S}]
upper 4.5 [tails {S 5 S}]
finish_row vss
row full nmos {tail_ref} {vss s1 su4} 2.81 {tail_ref} 2.81
place 4.5 [tails {S 4 S}]
upper 4.5 [tails {S 4 S}]
finish_row vss
row full nmos {tail_ref} {su5 su3 vss ^vss tail_ref su2 su1 su0 half_t} 2.81 {tail_ref} 2.81
place 4.5 [tails {5 3 5}]
upper 4.5 [list $R {nmos 2.25 3 4 su2 tail_ref vss} {nmos 2.25 3 2 su1 tail_ref vss} \
    {nmos 2.25 3 1 su0 tail_ref vss} {nmos 2.25 3 1 half_t tail_ref vss} $R]
finish_row vss

# Stage-1 array
# Two-finger units of the input pair (A B) and eight-finger units of bit 5
# (C D) stand in CDDC and ABBA in the first two rows, four-finger units of
# bit 4 (E F) and two-finger units of bit 3 (G H) in EFFE and GHHG in the
# next two, and the small bits, the half-step cell (P Q W) and the last
# reference unit in the fifth. Each pair of rows is drawn alike, so it
# shares one track of each output, with sources' tracks between them. Bit 5
# stands on the side of its columns, so its gate tracks stay clear of the
# inputs', and another bit's slot lies between the two inputs' tracks.
# Sources sit at both ends of a unit, so each drain serves two fingers.
array set array_unit {
    A {nmos 0.6 0.5 2 o1n in_p s1}   B {nmos 0.6 0.5 2 o1p in_n s1}
    C {nmos 0.15 1 8 o1n g5p su5}    D {nmos 0.15 1 8 o1p g5n su5}
    E {nmos 0.15 1 4 o1n g4p su4}    F {nmos 0.15 1 4 o1p g4n su4}
    G {nmos 0.15 1 2 o1n g3p su3}    H {nmos 0.15 1 2 o1p g3n su3}
    I {nmos 0.15 1 2 o1n g2p su2}    J {nmos 0.15 1 2 o1p g2n su2}
    K {nmos 0.15 1 1 o1n g1p su1}    L {nmos 0.15 1 1 o1p g1n su1}
    M {nmos 0.15 1 1 o1n g0p su0}    N {nmos 0.15 1 1 o1p g0n su0}
    P {nmos 0.15 1 1 o1n step_hi shalf}  Q {nmos 0.15 1 1 o1p step_lo shalf}
    W {nmos 0.5 0.13 1 shalf test_b half_t}
}
set array_unit(R) $R
proc unit_list {pattern} {
    global array_unit
    set list {}
    foreach unit [split $pattern ""] {lappend list $array_unit($unit)}
    return $list
}
row full nmos {in_p g5p in_n g5n} {o1n {} s1 su5 {} o1p} 1.16 {in_p g5p in_n g5n} 1.16
place 4.5 [unit_list CDDCABBA]
upper 4.5 [unit_list CDDCABBA]
finish_row vss
row full nmos {g4p g4n g3p g3n} {o1n {} su4 su3 {} o1p} 0.71 {g4p g4n g3p g3n} 0.71
place 4.5 [unit_list EFFEGHHG]
upper 4.5 [unit_list EFFEGHHG]
finish_row vss
row full nmos {{g2p g0p} {g2n g0n} g1p g1n {step_hi test_b} {step_lo tail_ref}} \
    {vss su2 su1 su0 shalf half_t tail_ref {} o1n {} {} o1p} 2.81
place 4.5 [unit_list IJJIKLLKMNPQWR]
finish_row vss
set array_top $stack_y(full)

# Switch rows
# Each bit's steering switches and inverter stand in a group of their own,
# the n switches under the p switches, with the bit's four columns.
set stack_y(left) $stack_y(full)
set stack_y(right) $stack_y(full)
set bits {5 4 3 2 1 0}
proc each {pattern} {
    global bits
    set list {}
    foreach bit $bits {lappend list [string map [list % $bit] $pattern]}
    return $list
}
row left nmos [list [each t%] [each bit%_b]] \
    [list vss step_hi step_lo [each g%p] [each g%n] [each bit%_b]] 0.86
foreach bit $bits {
    place $group($bit) [list \
        [list nmos 0.3 0.13 1 g${bit}p t$bit step_hi] [list nmos 0.3 0.13 1 g${bit}p bit${bit}_b step_lo] \
        [list nmos 0.3 0.13 1 g${bit}n bit${bit}_b step_hi] [list nmos 0.3 0.13 1 g${bit}n t$bit step_lo] \
        [list nmos 0.15 0.13 1 bit${bit}_b t$bit vss]]
}
finish_row vss
row left pmos [list [each t%] [each bit%_b]] \
    [list vdd step_hi step_lo [each g%p] [each g%n] [each bit%_b]] 0.98
foreach bit $bits {
    place $group($bit) [list \
        [list pmos 0.3 0.13 1 g${bit}p bit${bit}_b step_hi] [list pmos 0.3 0.13 1 g${bit}p t$bit step_lo] \
        [list pmos 0.3 0.13 1 g${bit}n t$bit step_hi] [list pmos 0.3 0.13 1 g${bit}n bit${bit}_b step_lo] \
        [list pmos 0.3 0.13 1 bit${bit}_b t$bit vdd]]
}
finish_row vdd

# Stage rows
# Stages 2 to 6 from the left, each with its tail under its pair, and the
# step reference's sink at the end.
for {set k 2} {$k <= 6} {incr k} {
    set stage($k) [expr {47.0 + 6.3 * ($k - 2)}]
    column s$k [expr {$stage($k) + 3.0}]
    column o${k}n [expr {$stage($k) + 4.0}]
    column o${k}p [expr {$stage($k) + 5.0}]
}
row right nmos {nbias} {vss {s2 s3 s4 s5 s6 step_base}} 2.96
for {set k 2} {$k <= 6} {incr k} {
    place [expr {$stage($k) + 0.25}] [list [list nmos 2.4 1 4 s$k nbias vss]]
}
place 78.75 {{nmos 2 1 2 step_base nbias vss}}
finish_row vss
row right nmos {o1n o1p o2n o2p o3n o3p o4n o4p o5n o5p} \
    {{s2 s3 s4 s5 s6} {o2n o3n o4n o5n o6n} {o2p o3p o4p o5p o6p}} 2.06
for {set k 2} {$k <= 6} {incr k} {
    set j [expr {$k - 1}]
    place [expr {$stage($k) + 0.5}] [list [list nmos 1.5 0.5 1 o${k}p o${j}n s$k] [list nmos 1.5 0.5 1 o${k}n o${j}p s$k]]
}
finish_row vss

# Clean copy, with the test inverter
column ha 47.6
column hb 48.3
column hm 53.0
column hout 53.7
column clean_m 54.4
column clean 55.1
row right nmos {{o2n hm} {o2p hout} nbias clean_m test} {vss hs {ha hm clean_m} {hb hout} clean test_b} 1.56
place 47.0 {
    {nmos 1 0.5 1 ha o2n hs} {nmos 1 0.5 1 hb o2p hs} {nmos 0.4 1 1 hs nbias vss}
    {nmos 0.5 0.5 1 hm hm vss} {nmos 0.5 0.5 1 hout hm vss}
    {nmos 0.15 0.5 1 clean_m hout vss} {nmos 0.5 0.13 1 clean clean_m vss} {nmos 0.15 0.13 1 test_b test vss}
}
finish_row vss
row right pmos {{ha pbias} {hb test} hout clean_m} {vdd {ha hm} {hb clean} hout clean_m test_b} 2.48
place 47.0 {
    {pmos 1 0.5 1 ha ha vdd} {pmos 1 0.5 1 hb hb vdd} {pmos 1.8 0.5 1 ha hb vdd} {pmos 1.8 0.5 1 hb ha vdd}
    {pmos 1 0.5 1 hm ha vdd} {pmos 1 0.5 1 hout hb vdd} {pmos 0.15 1.25 1 hm pbias vdd} {pmos 0.15 1.25 1 hout pbias vdd}
    {pmos 0.3 0.5 1 clean_m hout vdd} {pmos 1 0.13 1 clean clean_m vdd} {pmos 0.3 0.13 1 test_b test vdd}
}
finish_row vdd

# Rail converters and output inverters
column yp_m 47.6
column yp_d 49.2
column yp_n 54.4
column yp 56.0
column yn_m 63.9
column yn_d 65.5
column yn_n 70.7
column yn 72.3
column out 80.3
column out_m 81.2
column outb 82.6
column outb_m 83.7
row right nmos {o6p o6n nbias {yp_n yn_n} yp yn {out_m outb_m}} \
    {vss {yp_s yn_s} {yp_m yn_m} {yp_d yn_d} {yp_n yn_n} {yp yn} {out_m outb_m} {out outb}} 2.56
foreach {side plus minus} {p o6p o6n n o6n o6p} {
    place [expr {$side eq "p" ? 47.0 : 63.29}] [list \
        [list nmos 1 0.5 1 y${side}_m $plus y${side}_s] [list nmos 1 0.5 1 y${side}_d $minus y${side}_s] \
        [list nmos 2 1 2 y${side}_s nbias vss] [list nmos 1 0.5 1 y${side}_n y${side}_n vss] \
        [list nmos 1 0.5 1 y$side y${side}_n vss] [list nmos 0.4 2 1 y${side}_m nbias vss] \
        [list nmos 0.4 2 1 y${side}_d nbias vss]]
}
place 79.58 {
    {nmos 0.5 0.13 1 out_m yp vss} {nmos 1 0.13 1 out out_m vss}
    {nmos 0.5 0.13 1 outb_m yn vss} {nmos 1 0.13 1 outb outb_m vss}
}
finish_row vss
row right pmos {{yp_m yn_d} {yp_d yp} yn_m yn out_m outb_m pbias} \
    {vdd {yp_m yp_d} {yp_n out_m} {yp out} yn_m yn yn_d yn_n outb_m outb step_hi tail_ref} 3.68
foreach side {p n} {
    place [expr {$side eq "p" ? 47.0 : 53.0}] [list \
        [list pmos 2 0.5 1 y${side}_m y${side}_m vdd] [list pmos 2 0.5 1 y$side y${side}_m vdd] \
        [list pmos 2 0.5 1 y${side}_d y${side}_d vdd] [list pmos 2 0.5 1 y${side}_n y${side}_d vdd]]
}
place 59.0 {
    {pmos 1 0.13 1 out_m yp vdd} {pmos 2 0.13 1 out out_m vdd}
    {pmos 1 0.13 1 outb_m yn vdd} {pmos 2 0.13 1 outb outb_m vdd}
    {pmos 3 1 4 step_hi pbias vdd} {pmos 3 1 4 tail_ref pbias vdd}
}
finish_row vdd

# Resistor bank
# Load resistors stand over their stages' rows with their lower heads in
# line, and the step reference at the left. Each resistor's head carries
# Metal2 from the kit's cell.
set bank [expr {$stack_y(left) + 2.0}]
proc bottom {model w l x} {
    global bank
    resistor $model $w $l $x [expr {$bank + $l + 0.48}]
    return [expr {$bank + $l + 0.48}]
}
set vdd_line [expr {$bank + 49.48}]
set step_top [bottom rppd 1 13.1 1.6]
set base_top [bottom rppd 1 30.5 4.7]
set sink_top [bottom rhigh 0.5 29 7.55]
set bias_top [bottom rhigh 0.5 29 10.15]
set i 0
foreach k {6 5 4 3 2} {
    foreach side {n p} {
        set x [expr {12.75 + 2.6 * $i}]
        bottom rppd 0.5 49 $x
        set head($k$side) $x
        incr i
    }
}
set s1n_top [bottom rppd 1 38 38.95]
set s1p_top [bottom rppd 1 38 42.05]

# Step reference
via via2 metal2 metal3 1.6 $bank s v
reach step_lo 1.6 $bank
rect metal2 1.6 [expr {$base_top - 0.15}] 4.7 [expr {$base_top + 0.15}]
via via2 metal2 metal3 1.6 $base_top s v
reach step_lo 1.6 $base_top
rect metal2 1.0 [expr {$step_top - 0.15}] 1.6 [expr {$step_top + 0.15}]
via via2 metal2 metal3 1.0 $step_top s v
reach step_hi 1.0 $step_top
rect metal2 4.7 [expr {$bank - 0.15}] 10.15 [expr {$bank + 0.15}]
lift step_base 6.1 $bank [expr {$bank - 1.0}]
strap step_base [expr {$bank - 1.0}] 80.0
wire4 6.1 [expr {$bank - 1.0}] 80.0 [expr {$bank - 1.0}]

# Supplies over the bank
rect metal2 0.4 [expr {$vdd_line - 0.15}] 42.05 [expr {$vdd_line + 0.15}]
via via2 metal2 metal3 0.4 $vdd_line s v
reach vdd 0.4 $vdd_line
foreach {x y} [list 10.15 $bias_top 38.95 $s1n_top 42.05 $s1p_top] {
    lift vdd $x $y $vdd_line 0
    via via2 metal2 metal3 $x $vdd_line s v
}
strap vdd [expr {$vdd_line + 1.5}] 0.4 89.8
strap step_hi [expr {$vdd_line + 2.5}] 1.0 87.4
lift vss 7.55 $sink_top [expr {$vdd_line + 3.5}]
strap vss [expr {$vdd_line + 3.5}] 46.5
wire4 7.55 [expr {$vdd_line + 3.5}] 46.5 [expr {$vdd_line + 3.5}]

# Stage outputs to their loads
# Each lower head rises to a Metal4 line of its own over the bank, which
# reaches the output's column over the stage rows.
set i 0
foreach k {2 3 4 5 6} {
    foreach side {n p} {
        set y [expr {$bank + 1.0 + 0.6 * $i}]
        lift o$k$side $head($k$side) $bank $y
        strap o$k$side $y [nearest o$k$side 100]
        wire4 $head($k$side) $y [nearest o$k$side 100] $y
        incr i
    }
}
# Stage 1 outputs join their columns on Metal2
lift o1n 38.95 $bank [expr {$bank - 0.7}] 0
via via2 metal2 metal3 38.95 [expr {$bank - 0.7}] s v
rect metal2 38.95 [expr {$bank - 0.8}] 44.5 [expr {$bank - 0.6}]
via via2 metal2 metal3 44.5 [expr {$bank - 0.7}] h v
reach o1n 44.5 [expr {$bank - 0.7}]
rect metal2 42.05 [expr {$bank - 0.1}] 45.5 [expr {$bank + 0.1}]
via via2 metal2 metal3 45.5 $bank h v
reach o1p 45.5 $bank

# Clean pair's capacitors over the bank
# Top plates through TopMetal1 to Metal4, bottom plates to the vdd strap.
set cap_y [expr {$bank + 18.0}]
foreach {x net drop_to column side} [list 3.0 ha 2.0 47.6 -1 22.5 hb 1.0 48.3 1] {
    lassign [device {cap_cmim w 16 l 16} $x [expr {$cap_y - 8.6}]] x1 y1 x2 y2
    select clear
    # Take the first top plate out to the left, away from the second capacitor
    if {$side < 0} {
        set top_x [expr {$x1 - 1.4}]
        rect metal6 [expr {$top_x - 0.82}] [expr {$cap_y - 0.82}] [expr {$x1 + 16.4}] [expr {$cap_y + 0.82}]
    } else {
        set top_x [expr {$x1 + 18.6}]
        rect metal6 [expr {$x1 + 0.8}] [expr {$cap_y - 0.82}] [expr {$top_x + 0.82}] [expr {$cap_y + 0.82}]
    }
    rect metal5 [expr {$top_x - 0.45}] [expr {$cap_y - 0.45}] [expr {$top_x + 0.45}] [expr {$cap_y + 0.45}]
    rect via5 [expr {$top_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$top_x + 0.31}] [expr {$cap_y + 0.31}]
    via via4 metal4 metal5 $top_x $cap_y s s
    set y [expr {$cap_y - $drop_to}]
    wire4 $top_x $cap_y $top_x $y
    wire4 $top_x $y $column $y
    via via3 metal3 metal4 $column $y v h
    reach $net $column $y
    set bottom_x [expr {$x1 + 0.3}]
    via via4 metal4 metal5 $bottom_x $cap_y s s
    wire4 $bottom_x $cap_y $bottom_x [expr {$vdd_line + 1.5}]
}

# Shared pins reach down to the pair's straps under the switch rows
set shared_y [expr {$array_top - 2.0}]
set i 0
foreach {net x} {vss 46.5 vdd 89.8 test 88.0 pbias 88.6 nbias 89.2} {
    reach $net $x [expr {$shared_y - $i}]
    incr i
}
risers

# Pins of the comparator, each a column and a height on it
proc pin {net x} {
    global riser_ys
    return [list $x [lindex [lsort -real $riser_ys($net,$x)] 0]]
}
set pins [dict create in_p [pin in_p 58.0] in_n [pin in_n 58.6] out [pin out 80.3] \
    outb [pin outb 82.6] clean [pin clean 55.1]]
foreach bit $bits {dict set pins t$bit [pin t$bit [expr {$group($bit) + 3.8}]]}
select top cell
lassign [box values] cell_left cell_bottom cell_right cell_top

# Pair
# The sense channel is the unknown channel's mirror image, 2 um apart.
load comparator_pair
box 0um 0um 0um 0um
getcell comparator
identify xu
# Put the unknown channel at the cell's own coordinates
select cell xu
lassign [box values] x1 y1 x2 y2
shift [expr {$cell_left - $x1}] [expr {$cell_bottom - $y1}]
box 400um 0um 400um 0um
getcell comparator
identify xs
select cell xs
sideways
lassign [box values] x1 y1 x2 y2
set mirror_left [expr {$cell_right + 2.0}]
shift [expr {$mirror_left - $x1}] [expr {$cell_bottom - $y1}]
select clear
proc mirrored {x} {
    global mirror_left cell_right
    return [expr {$mirror_left + $cell_right - $x}]
}

set index 0
proc pin_label {name x y layer} {
    global index
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make [incr index]
}
foreach {channel net} {u in_p u in_n s in_p s in_n} {
    lassign [dict get $pins $net] x y
    pin_label ${channel}_$net [expr {$channel eq "u" ? $x : [mirrored $x]}] $y metal3
}
foreach channel {u s} {
    foreach {net name} [list out $channel outb ${channel}b clean ${channel}_clean] {
        lassign [dict get $pins $net] x y
        pin_label $name [expr {$channel eq "u" ? $x : [mirrored $x]}] $y metal3
    }
}
foreach channel {u s} {
    foreach bit $bits {
        lassign [dict get $pins t$bit] x y
        pin_label t$channel$bit [expr {$channel eq "u" ? $x : [mirrored $x]}] $y metal3
    }
}
set i 0
foreach {net x} {vss 46.5 vdd 89.8 test 88.0 pbias 88.6 nbias 89.2} {
    set y [expr {$shared_y - $i}]
    incr i
    rect metal4 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {[mirrored $x] + 0.145}] [expr {$y + 0.1}]
    foreach sx [list $x [mirrored $x]] {via via3 metal3 metal4 $sx $y v h}
    set ports($net) [list $x $y]
}
foreach net {test nbias pbias vdd vss} {
    lassign $ports($net) x y
    pin_label $net [expr {$x + 1.0}] $y metal4
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "comparator_pair: %d devices, %.1f x %.1f um, %.0f um2" $placed [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
# Save from the output folder, because a path in save renames the cell
cd $out_dir
writeall force
gds write comparator_pair_magic
quit -noprompt
