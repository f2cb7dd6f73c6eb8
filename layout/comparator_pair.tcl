# Comparator pair layout

# Draws comparator_pair in batch Magic from the device list of
# circuits/comparator.spice, two channels u and s. Devices stand in rows.
# Every terminal reaches a Metal3 track in the channel next to its row on a
# Metal2 stub: drains and sources go up, gates and bottom ends go down. Nets
# that meet in more than one channel, and the ports, join on a Metal4 spine
# near their stubs. The unknown channel fills the left half of each row and
# the sense channel mirrors it in the right half, wiring included. The
# stage-1 pairs and the trim unit pairs of both channels are split into
# single fingers and interleaved in a common-centroid order, with dummy
# fingers at the ends of each array.
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator_pair.tcl

set root [pwd]
set out_dir $root/build/layout
file mkdir $out_dir

# Pitches and limits, um
set track_pitch 0.6
set spine_pitch 0.6
set device_gap 0.4
# Gap between the fingers of the matched arrays, wider to cut their coupling
set matched_gap 1.0
set row_width 360.0

# Snap to the 5 nm grid
proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Paint one rectangle
proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Via from Metal(n) to Metal(n+1) centred on x y
# Each metal runs as a 0.2 um wire, vertical (v) or horizontal (h), or
# square (s), and gets the via's endcap along its length only, so no pad
# leaves a notch beside a wire.
proc paint_via {cut lower upper x y {lower_run v} {upper_run v}} {
    foreach {layer run} [list $lower $lower_run $upper $upper_run] {
        switch $run {
            v {set hx 0.1; set hy 0.145}
            h {set hx 0.145; set hy 0.1}
            s {set hx 0.2; set hy 0.2}
        }
        # Keep Metal1 as wide as a contact's strap
        if {$layer eq "metal1" && $run eq "v"} {set hx 0.13}
        paint_box $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    paint_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Read the comparator's devices
proc read_devices {path} {
    set devices {}
    set inside 0
    set fh [open $path]
    foreach line [split [read $fh] "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string match ".subckt comparator *" $line]} {
            set inside 1
            set ports [lrange $line 2 end]
            continue
        }
        if {[string match ".ends*" $line]} {set inside 0}
        if {!$inside || ![string match x* $line]} {continue}
        set words [split [regsub -all {\s+} $line " "] " "]
        set params [dict create ng 1]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
                dict set params $key $value
            } elseif {[string match "sg13_*" $word] || $word in {rppd rhigh cap_cmim}} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        lappend devices [list [lindex $words 0] $model $nets $params]
    }
    close $fh
    return [list $ports $devices]
}

lassign [read_devices $root/circuits/comparator.spice] comparator_ports devices

# Pair nets of each channel
set pair_ports {u_in_p u_in_n s_in_p s_in_n u ub u_clean s sb s_clean
    tu5 tu4 tu3 tu2 tu1 tu0 ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss}
set channel_ports(u) {u_in_p u_in_n u ub u_clean tu5 tu4 tu3 tu2 tu1 tu0 test nbias pbias vdd vss}
set channel_ports(s) {s_in_p s_in_n s sb s_clean ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss}

proc pair_net {channel net} {
    global comparator_ports channel_ports
    set index [lsearch -exact $comparator_ports $net]
    if {$index >= 0} {return [lindex $channel_ports($channel) $index]}
    return ${channel}_$net
}

# Units to place
# A unit is one generated device: {kind model w l nf nets} where nets lists the
# drains and sources left to right, then the gates, for a MOS; the top and
# bottom ends for a resistor; the top and bottom plates for a capacitor.
proc mos_unit {model w l nf drain gate source} {
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [expr {$i % 2 == 0 ? $drain : $source}]
    }
    set gates [lrepeat $nf $gate]
    return [list mos $model $w $l $nf [concat $sd $gates]]
}

proc device_unit {channel device} {
    lassign $device name model nets params
    set pair_nets {}
    foreach net $nets {lappend pair_nets [pair_net $channel $net]}
    set w [dict get $params w]
    set l [dict get $params l]
    set ng [dict get $params ng]
    switch -glob $model {
        sg13_* {
            lassign $pair_nets drain gate source
            return [mos_unit $model [expr {double($w) / $ng}] $l $ng $drain $gate $source]
        }
        cap_cmim {return [list cap $model $w $l 1 [lrange $pair_nets 0 1]]}
        default {return [list res $model $w $l 1 [lrange $pair_nets 0 1]]}
    }
}

# Group the devices
array set by_name {}
foreach device $devices {set by_name([lindex $device 0]) $device}

proc finger_unit {channel name} {
    global by_name
    lassign $by_name($name) name model nets params
    lassign $nets drain gate source
    return [mos_unit $model 0.15 [dict get $params l] 1 \
        [pair_net $channel $drain] [pair_net $channel $gate] [pair_net $channel $source]]
}

proc dummy_unit {l} {
    return [mos_unit sg13_lv_nmos 0.15 $l 1 vss vss vss]
}

# Stage-1 array
# Each block ABCDDCBA holds two fingers of every side of both channels
# around its own centre, so a gradient along the row moves all four alike.
set stage1 [list [dummy_unit 0.5] [dummy_unit 0.5]]
for {set block 0} {$block < 16} {incr block} {
    foreach {channel side} {u p u n s p s n s n s p u n u p} {
        lappend stage1 [finger_unit $channel xs1_$side]
    }
}
lappend stage1 [dummy_unit 0.5] [dummy_unit 0.5]

# Trim array
# Each bit from 2 up is split into blocks ABCDDCBA placed in mirror order
# about the centre of one of two rows, so every bit's centroid is the
# array's centre line. Bit 1's single block, and bit 0 with the half-step
# cell, sit at the centres themselves.
proc trim_block {bit} {
    set block {}
    foreach {channel side} {u p u n s p s n s n s p u n u p} {
        lappend block [finger_unit $channel xu${bit}_$side]
    }
    return $block
}
set centre_a {}
foreach {channel name} {u xu0_p s xhalf_p u xhalf_p s xu0_p s xu0_n u xhalf_n s xhalf_n u xu0_n} {
    lappend centre_a [finger_unit $channel $name]
}
proc trim_row {bits centre} {
    set side {}
    foreach bit $bits {set side [concat $side [trim_block $bit]]}
    return [concat [list [dummy_unit 1] [dummy_unit 1]] $side $centre [lreverse $side] \
        [list [dummy_unit 1] [dummy_unit 1]]]
}
set trim_a [trim_row {5 4 5 3 5 4 5 2} $centre_a]
set trim_b [trim_row {5 4 5 3 5 4 5} [trim_block 1]]

# Other devices by channel
# Split a device of more than 16 fingers into parallel pieces, so the rows
# stay short.
proc pieces {unit} {
    lassign $unit kind model w l nf nets
    if {$kind ne "mos" || $nf <= 16} {return [list $unit]}
    lassign $nets drain source
    set gate [lindex $nets end]
    set result {}
    for {set left $nf} {$left > 0} {incr left -16} {
        lappend result [mos_unit $model $w $l [expr {min($left, 16)}] $drain $gate $source]
    }
    return $result
}
foreach group {tails nmos pmos passives} {
    foreach channel {u s} {set group_units($group,$channel) {}}
}
foreach device $devices {
    set name [lindex $device 0]
    set model [lindex $device 1]
    if {[regexp {^x(s1|u[0-5]|half)_[pn]$} $name]} {continue}
    if {[regexp {^x(s1|u[0-5]|half)_t(ail)?$|^xref_dio$} $name]} {
        set group tails
    } elseif {$model eq "sg13_lv_nmos"} {
        set group nmos
    } elseif {$model eq "sg13_lv_pmos"} {
        set group pmos
    } else {
        set group passives
    }
    foreach channel {u s} {
        set group_units($group,$channel) [concat $group_units($group,$channel) \
            [pieces [device_unit $channel $device]]]
    }
}

# Start the cell
drc off
snap internal
cellname rename (UNNAMED) comparator_pair
load comparator_pair

# Generate each size once, aside, and keep its cell and width
array set cell_of {}
array set width_of {}
proc generate {unit} {
    global cell_of width_of
    lassign $unit kind model w l nf
    set key [list $model $w $l $nf]
    if {[info exists cell_of($key)]} {return $key}
    box -2000um -2000um -2000um -2000um
    switch $kind {
        mos {
            magic::gencell sg13g2::$model aside w $w l $l nf $nf m 1 \
                topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0
        }
        res {
            magic::gencell sg13g2::$model aside w $w l $l m 1 nx 1 bar 0
        }
        cap {
            magic::gencell sg13g2::$model aside w $w l $l
        }
    }
    select cell aside
    set cell_of($key) [lindex [cellname list self] 0]
    lassign [box values] x1 y1 x2 y2
    set width_of($key) [expr {$x2 - $x1}]
    delete
    return $key
}

# Unit geometry
# A MOS's drains and sources stand at first + i * pitch from its left edge,
# by the generator's rules.
proc mos_pitch {w l} {
    return [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
}
proc unit_width {unit} {
    global width_of
    set key [generate $unit]
    if {[lindex $unit 0] eq "cap"} {
        # Leave room for the top plate's via stack
        return [expr {$width_of($key) + 3.5}]
    }
    return $width_of($key)
}

# Terminals of a unit placed at x, each {net x direction}
proc unit_terminals {unit x} {
    lassign $unit kind model w l nf nets
    set terminals {}
    switch $kind {
        mos {
            set pitch [mos_pitch $w $l]
            set first [expr {$x + 0.15 + ($model eq "sg13_lv_pmos" ? 0.31 : 0)}]
            for {set i 0} {$i <= $nf} {incr i} {
                lappend terminals [list [lindex $nets $i] [expr {$first + $i * $pitch}] up]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend terminals [list [lindex $nets [expr {$nf + 1 + $i}]] \
                    [expr {$first + ($i + 0.5) * $pitch}] down]
            }
        }
        res {
            set cx [expr {$x + [unit_width $unit] / 2.0}]
            lappend terminals [list [lindex $nets 0] $cx up] [list [lindex $nets 1] $cx down]
        }
        cap {
            lappend terminals [list [lindex $nets 0] [expr {$x + [unit_width $unit] - 2.1}] up] \
                [list [lindex $nets 1] [expr {$x + 0.3}] down]
        }
    }
    return $terminals
}

# Rows
# Each group fills rows whose left half holds the unknown channel and whose
# right half holds the sense channel in mirror order, so the two channels see
# alike wiring.
proc chunks {units limit} {
    global device_gap
    set result {}
    set chunk {}
    set width 0
    foreach unit $units {
        set next [expr {[unit_width $unit] + $device_gap}]
        if {$width + $next > $limit && [llength $chunk] > 0} {
            lappend result $chunk
            set chunk {}
            set width 0
        }
        lappend chunk $unit
        set width [expr {$width + $next}]
    }
    if {[llength $chunk] > 0} {lappend result $chunk}
    return $result
}
proc mirrored_rows {group type} {
    global group_units row_width
    set u_chunks [chunks $group_units($group,u) [expr {$row_width / 2.0}]]
    set s_chunks [chunks $group_units($group,s) [expr {$row_width / 2.0}]]
    set rows {}
    foreach u_chunk $u_chunks s_chunk $s_chunks {
        lappend rows [list $type [concat $u_chunk [lreverse $s_chunk]] 1]
    }
    return $rows
}
set rows [concat [mirrored_rows passives nmos] [mirrored_rows pmos pmos] [mirrored_rows nmos nmos] \
    [list [list nmos $stage1 0] [list nmos $trim_a 0] [list nmos $trim_b 0]] [mirrored_rows tails nmos]]
set row_count [llength $rows]

# Centre every row on one axis, so each row's halves mirror about it
set row_left 2.0
set widest 0
for {set r 0} {$r < $row_count} {incr r} {
    set gap [expr {[lindex $rows $r 2] ? $device_gap : $matched_gap}]
    set row_gap($r) $gap
    set width [expr {-$gap}]
    foreach unit [lindex $rows $r 1] {set width [expr {$width + [unit_width $unit] + $gap}]}
    set row_width_of($r) $width
    set widest [expr {max($widest, $width)}]
}
set axis [expr {round(($row_left + $widest / 2.0) * 100.0) / 100.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set row_start($r) [on_grid [expr {$axis - $row_width_of($r) / 2.0}]]
}

# Stubs of every row, each {net x zone}
# Zone 2r lies below row r and takes its down stubs, zone 2r+1 above it
# takes its up stubs and the tap's. Zones 2r+1 and 2r+2 share one channel.
set stubs {}
set cap_columns {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] type units mirrored
    set x $row_start($r)
    foreach unit $units {
        foreach terminal [unit_terminals $unit $x] {
            lassign $terminal net tx direction
            lappend stubs [list $net $tx [expr {$direction eq "up" ? 2 * $r + 1 : 2 * $r}]]
        }
        if {[lindex $unit 0] eq "cap"} {
            foreach column [unit_terminals $unit $x] {lappend cap_columns [list [lindex $column 1] $r]}
        }
        set x [expr {$x + [unit_width $unit] + $row_gap($r)}]
    }
    lappend stubs [list [expr {$type eq "pmos" ? "vdd" : "vss"}] [expr {$row_start($r) - 1.0}] [expr {2 * $r + 1}]]
}

# Stage-1 inputs and outputs, whose wiring sets the comparator's delay
# and the channels' phase
proc critical {net} {
    return [regexp {^[us]_(o1[pn]|in_[pn])$} $net]
}

# Order of the stage-1 outputs in a matched row's zone, so both channels
# lie at the same mean distance from the row. Alternate rows swap the
# channels, so each channel's outputs are neighbours in some rows.
proc critical_order {net zone} {
    set order [expr {($zone / 2) % 2 ? {s_o1n u_o1n u_o1p s_o1p s_in_p u_in_p u_in_n s_in_n}
        : {u_o1n s_o1n s_o1p u_o1p u_in_p s_in_p s_in_n u_in_n}}]
    return [lsearch -exact $order $net]
}

# The same net of the other channel, or "" for a shared net
proc partner {net} {
    if {[regexp {^(u|s)(_.*|b|)$} $net -> channel rest]} {
        return [expr {$channel eq "u" ? "s" : "u"}]$rest
    }
    if {[regexp {^t(u|s)([0-5])$} $net -> channel bit]} {
        return t[expr {$channel eq "u" ? "s" : "u"}]$bit
    }
    return ""
}
proc side {net} {
    if {[partner $net] eq ""} {return shared}
    return [expr {[string match u* $net] || [string match tu* $net] ? "u" : "s"}]
}

# Spines
# A net in two zones or more, or a port, gets a Metal4 spine in the free
# column nearest the median of its stubs.
array set net_xs {}
array set net_zones {}
foreach stub $stubs {
    lassign $stub net x zone
    lappend net_xs($net) $x
    lappend net_zones($net) $zone
}
foreach net $pair_ports {
    if {![info exists net_xs($net)]} {error "port $net has no device"}
}

# Keep a free column beside every spine, and four beside a stage-1 net's
# spine, because parallel spines couple the late stages back into stage 1.
array set column_use {}
proc column_free {column radius low high} {
    global column_use
    foreach used [array names column_use] {
        foreach span $column_use($used) {
            lassign $span a b reach
            if {abs($used - $column) <= max($radius, $reach) && $a <= $high && $low <= $b} {return 0}
        }
    }
    return 1
}
# Keep the capacitors' via stacks clear
foreach entry $cap_columns {
    lassign $entry x r
    set column [expr {int(round($x / $spine_pitch))}]
    lappend column_use($column) [list [expr {2 * $r + 0.5}] [expr {2 * $r + 0.5}] 1]
}
array set spine_x {}
array set spine_span {}
proc spine_column {net start} {
    global net_zones column_use spine_x spine_span spine_pitch
    set zones [lsort -integer -unique $net_zones($net)]
    set low [lindex $zones 0]
    set high [lindex $zones end]
    if {$low == $high} {incr high}
    set radius [expr {[critical $net] ? 4 : 1}]
    for {set step 0} {$step < 4000} {incr step} {
        set column [expr {$start + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$column >= 1 && [column_free $column $radius $low $high]} {break}
    }
    lappend column_use($column) [list $low $high $radius]
    set spine_x($net) [expr {$column * $spine_pitch}]
    set spine_span($net) [list $low $high]
}
# Place the unknown channel's spines and mirror each into the sense channel
set spined {}
foreach net [array names net_xs] {
    set zones [lsort -integer -unique $net_zones($net)]
    if {[llength $zones] > 1 || $net in $pair_ports} {lappend spined $net}
}
foreach order {u shared} {
    foreach net [lsort $spined] {
        if {[side $net] ne $order} {continue}
        set xs [lsort -real $net_xs($net)]
        set median [lindex $xs [expr {[llength $xs] / 2}]]
        if {$order eq "u"} {
            # Keep the unknown channel's spines in its own half
            set median [expr {min($median, $axis - 4.0)}]
        }
        spine_column $net [expr {int(round($median / $spine_pitch))}]
        if {$order eq "u" && [partner $net] in $spined} {
            set mirror [expr {2.0 * $axis - $spine_x($net)}]
            spine_column [partner $net] [expr {int(round($mirror / $spine_pitch))}]
        }
    }
}
foreach net [lsort $spined] {
    if {![info exists spine_x($net)]} {
        set xs [lsort -real $net_xs($net)]
        spine_column $net [expr {int(round([lindex $xs [expr {[llength $xs] / 2}]] / $spine_pitch))}]
    }
}

# Tracks
# Pack each zone's nets onto tracks, left edge first, with 0.5 um between
# the pieces that share a track. The stage-1 nets come first, nearest the
# row, with two free tracks on either side, because their wiring
# capacitance sets the comparator's delay and a swinging neighbour would
# feed the late stages back into stage 1. Vss shields were tried and added
# 170 fF each. In a mirrored row's zone a sense net shares its partner's
# track.
array set track_index {}
array set track_extent {}
array set zone_tracks {}
array set zone_net_xs {}
foreach stub $stubs {
    lassign $stub net x zone
    lappend zone_net_xs($zone,$net) $x
}
for {set zone 0} {$zone < 2 * $row_count} {incr zone} {
    set pieces {}
    foreach key [array names zone_net_xs $zone,*] {
        set net [lindex [split $key ,] 1]
        set xs $zone_net_xs($key)
        if {[info exists spine_x($net)]} {lappend xs $spine_x($net)}
        set xs [lsort -real $xs]
        set low [expr {[lindex $xs 0] - 0.2}]
        set high [expr {max([lindex $xs end] + 0.2, $low + 1.0)}]
        lappend pieces [list [expr {[critical $net] ? 0 : 1}] $low $high $net [critical_order $net $zone]]
    }
    set ends {}
    # In a mirrored row's zone a sense net takes its partner's track
    set mirrored [lindex $rows [expr {$zone / 2}] 2]
    array unset extent_of
    foreach piece $pieces {set extent_of([lindex $piece 3]) [lrange $piece 1 2]}
    array unset taken
    foreach piece [lsort -integer -index 0 [lsort -integer -index 4 [lsort -real -index 1 $pieces]]] {
        lassign $piece rank low high net
        if {[info exists taken($net)]} {continue}
        set partner_net [partner $net]
        set pair [expr {$mirrored && [info exists extent_of($partner_net)]}]
        if {$pair} {
            # Share a track only where the two pieces stay apart
            lassign $extent_of($partner_net) a b
            if {!($high + 0.5 < $a || $b + 0.5 < $low)} {set pair 0}
        }
        set index -1
        if {$rank == 0} {
            set spacers 2
            if {[llength $ends] == 0} {
                for {set k 0} {$k < $spacers} {incr k} {lappend ends 1e9}
            }
            set index [llength $ends]
            lappend ends 1e9
            for {set k 0} {$k < $spacers} {incr k} {lappend ends 1e9}
        } else {
            if {$pair} {
                lassign $extent_of($partner_net) a b
                set reach [expr {max($high, $b)}]
                set start [expr {min($low, $a)}]
            } else {
                set reach $high
                set start $low
            }
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 0.5 < $start} {set index $t; break}
            }
            if {$index < 0} {
                set index [llength $ends]
                lappend ends $reach
            } else {
                lset ends $index $reach
            }
        }
        foreach member [expr {$pair ? [list $net $partner_net] : [list $net]}] {
            set track_index($zone,$member) $index
            set track_extent($zone,$member) $extent_of($member)
            set taken($member) 1
        }
    }
    set zone_tracks($zone) [llength $ends]
}

# Number a down zone from the top, so its first tracks lie next to its row
proc track_number {zone index} {
    global zone_tracks
    if {$zone % 2 == 0} {return [expr {$zone_tracks($zone) - 1 - $index}]}
    return $index
}

# Place one unit with its lower left at x y
# Returns its upper right corner and its terminals, each {net x y direction}
# at the centre of its via pad.
set unit_count 0
proc place_unit {unit x y} {
    global unit_count cell_of width_of
    lassign $unit kind model w l nf nets
    set key [generate $unit]
    set name u[incr unit_count]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell_of($key)
    identify $name
    select cell $name
    # Align the bounding box, which getcell may not put at the box
    lassign [box values] x1 y1 x2 y2
    set dx [on_grid [expr {$x - $x1}]]
    set dy [on_grid [expr {$y - $y1}]]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [on_grid [expr {abs($dx)}]]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [on_grid [expr {abs($dy)}]]um}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    if {abs($x1 - $x) > 0.01 || abs($x2 - $x1 - $width_of($key)) > 0.01} {
        error "unit $name ($key) stands at $x1 to $x2, not at $x"
    }
    set terminals {}
    switch $kind {
        mos {
            set pmos [expr {$model eq "sg13_lv_pmos"}]
            set gate_top [expr {$y2 - ($pmos ? 0.31 : 0.18)}]
            set middle [expr {$gate_top - $w / 2.0}]
            set gate_contact [expr {$y1 + 0.15}]
            set pad_up [expr {$y2 + 0.45}]
            set pad_down [expr {$y1 - 0.4}]
            foreach terminal [unit_terminals $unit $x1] {
                lassign $terminal net tx direction
                if {$direction eq "up"} {
                    paint_box metal1 [expr {$tx - 0.13}] [expr {$middle - 0.08}] [expr {$tx + 0.13}] $pad_up
                    paint_via via1 metal1 metal2 $tx $pad_up
                    lappend terminals [list $net $tx $pad_up up]
                } else {
                    paint_box metal1 [expr {$tx - 0.13}] $pad_down [expr {$tx + 0.13}] $gate_contact
                    paint_via via1 metal1 metal2 $tx $pad_down
                    lappend terminals [list $net $tx $pad_down down]
                }
            }
        }
        res {
            lassign [unit_terminals $unit $x1] top bottom
            lappend terminals [concat [lrange $top 0 1] [expr {$y2 - 0.93}] up]
            lappend terminals [concat [lrange $bottom 0 1] [expr {$y1 + 0.93}] down]
        }
        cap {
            # Top plate to the right through TopVia1, bottom plate at the left edge
            set cx [expr {($x1 + $x2) / 2.0}]
            set cy [expr {($y1 + $y2) / 2.0}]
            set half [expr {$w / 2.0}]
            lassign [unit_terminals $unit $x1] top bottom
            set tx [lindex $top 1]
            set bx [lindex $bottom 1]
            paint_box metal6 [expr {$cx - $half + 0.2}] [expr {$cy - 0.82}] [expr {$tx + 0.82}] [expr {$cy + 0.82}]
            paint_box metal5 [expr {$tx - 0.45}] [expr {$cy - 0.45}] [expr {$tx + 0.45}] [expr {$cy + 0.45}]
            paint_box via5 [expr {$tx - 0.31}] [expr {$cy - 0.31}] [expr {$tx + 0.31}] [expr {$cy + 0.31}]
            foreach sx [list $tx $bx] {
                paint_via via4 metal4 metal5 $sx $cy s s
                paint_via via3 metal3 metal4 $sx $cy s s
                paint_via via2 metal2 metal3 $sx $cy s s
            }
            lappend terminals [list [lindex $top 0] $tx $cy up]
            lappend terminals [list [lindex $bottom 0] $bx $cy down]
            set x2 [expr {$x1 + [unit_width $unit]}]
        }
    }
    return [list $x2 $y2 $terminals]
}

# Tracks of a zone from y up, and the top of the zone
array set zone_base {}
proc zone_top {zone y} {
    global zone_base zone_tracks track_pitch
    set zone_base($zone) $y
    return [expr {$y + $zone_tracks($zone) * $track_pitch}]
}
proc track_y {zone net} {
    global track_index
    return [index_y $zone $track_index($zone,$net)]
}
proc index_y {zone index} {
    global zone_base track_pitch
    return [expr {$zone_base($zone) + [track_number $zone $index] * $track_pitch}]
}

# Rows, bottom up
set pads {}
set y [zone_top 0 0.5]
set right_edge 0
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] type units mirrored
    set y0 [expr {$y + 0.5}]
    set x $row_start($r)
    set top $y0
    foreach unit $units {
        lassign [place_unit $unit $x $y0] x2 y2 terminals
        foreach terminal $terminals {
            lassign $terminal net tx ty direction
            lappend pads [list $net $tx $ty [expr {$direction eq "up" ? 2 * $r + 1 : 2 * $r}]]
        }
        set x [expr {$x2 + $row_gap($r)}]
        set top [expr {max($top, $y2)}]
    }
    set right_edge [expr {max($right_edge, $x)}]

    # Tap strip above the devices
    set tap [expr {$top + 1.0}]
    set tap_x [expr {$row_start($r) - 1.0}]
    if {$type eq "pmos"} {
        # Reach below the devices' own wells, so their lower edges leave no notch.
        paint_box nwell [expr {$row_start($r) - 1.7}] [expr {$y0 - 0.4}] [expr {$x + 0.5}] [expr {$tap + 0.45}]
        set diffusion nsd
        set contact nsc
        set tap_net vdd
    } else {
        set diffusion psd
        set contact psc
        set tap_net vss
    }
    paint_box $diffusion [expr {$row_start($r) - 1.3}] [expr {$tap - 0.15}] [expr {$x + 0.1}] [expr {$tap + 0.15}]
    paint_box metal1 [expr {$row_start($r) - 1.3}] [expr {$tap - 0.14}] [expr {$x + 0.1}] [expr {$tap + 0.14}]
    paint_box $contact [expr {$row_start($r) - 1.23}] [expr {$tap - 0.08}] [expr {$x + 0.03}] [expr {$tap + 0.08}]
    paint_via via1 metal1 metal2 $tap_x $tap
    lappend pads [list $tap_net $tap_x $tap [expr {2 * $r + 1}]]

    # Channel above: this row's up zone, then the next row's down zone
    set y [zone_top [expr {2 * $r + 1}] [expr {$tap + 1.0}]]
    if {$r + 1 < $row_count} {
        set y [zone_top [expr {2 * $r + 2}] $y]
    }
}
set top_edge $y

# Stubs on Metal2 from each pad to its track
foreach pad $pads {
    lassign $pad net x ty zone
    set yt [track_y $zone $net]
    paint_box metal2 [expr {$x - 0.1}] [expr {min($ty, $yt) - 0.1}] [expr {$x + 0.1}] [expr {max($ty, $yt) + 0.1}]
    paint_via via2 metal2 metal3 $x $yt v h
}

# Tracks on Metal3, and spines on Metal4
array set spine_low {}
array set spine_high {}
foreach key [array names track_index] {
    lassign [split $key ,] zone net
    set yt [track_y $zone $net]
    lassign $track_extent($key) x1 x2
    paint_box metal3 $x1 [expr {$yt - 0.1}] $x2 [expr {$yt + 0.1}]
    if {[info exists spine_x($net)]} {
        paint_via via3 metal3 metal4 $spine_x($net) $yt h v
        if {![info exists spine_low($net)] || $yt < $spine_low($net)} {set spine_low($net) $yt}
        if {![info exists spine_high($net)] || $yt > $spine_high($net)} {set spine_high($net) $yt}
    }
}
foreach net [array names spine_x] {
    set sx $spine_x($net)
    set high [expr {max($spine_high($net), $spine_low($net) + 0.8)}]
    paint_box metal4 [expr {$sx - 0.1}] [expr {$spine_low($net) - 0.1}] [expr {$sx + 0.1}] [expr {$high + 0.1}]
}

# Port labels on the spines
set index 0
foreach net $pair_ports {
    set sx $spine_x($net)
    set sy $spine_low($net)
    box [on_grid [expr {$sx - 0.1}]]um [on_grid [expr {$sy - 0.1}]]um [on_grid [expr {$sx + 0.1}]]um [on_grid [expr {$sy + 0.1}]]um
    label $net c metal4
    port make [incr index]
}

# Write the layout
select top cell
puts "comparator_pair: $row_count rows, $unit_count devices, [array size spine_x] spines, [on_grid $right_edge] x [on_grid $top_edge] um"
# Save from the output folder, because a path in save renames the cell
cd $out_dir
writeall force
gds write comparator_pair_magic
quit -noprompt
