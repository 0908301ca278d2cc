# DEVICE SIZES
# From cells/high_shifter.sp: total width and length in um, with the fingers drawn and the rows
# they fold into. A device without fingers is drawn as one finger.
set size(xkin) {w 2    l 0.45}
set size(xkip) {w 4    l 0.40}
set size(xkfn) {w 1.5  l 0.45}
set size(xkfp) {w 3    l 0.40}
set size(xkcn) {w 3    l 2}
set size(xkcp) {w 3    l 2}
set size(xsan) {w 2    l 1}
set size(xsap) {w 4    l 0.5}
set size(xsbn) {w 4    l 0.5}
set size(xsbp) {w 1    l 2}
set size(xsrn) {w 6    l 0.5}
set size(xsro) {w 6    l 0.5}
set size(xsup) {w 200  l 0.40 fingers 40 rows 2}
set size(xgps) {w 20   l 0.40 fingers 4}
set size(xsen) {w 20   l 0.45 fingers 4}
set size(xsep) {w 2    l 0.40}
set size(xpge) {w 1000 l 0.40 fingers 200 rows 5}
set size(xpgs) {w 4    l 0.45}
set size(xngs) {w 4    l 0.45}
set size(xcns) {w 4    l 0.45}
set size(xpgp) {w 350  l 0.40 fingers 70 rows 2}
set size(xpgn) {w 120  l 0.45 fingers 24 rows 2}
set size(xngn) {w 60   l 0.45 fingers 12 rows 2}
set size(xcnn) {w 60   l 0.45 fingers 12 rows 2}
set size(xp4)  {w 150  l 0.40 fingers 30 rows 2}
set size(xp5)  {w 40   l 0.40 fingers 8}
set size(xn4)  {w 300  l 0.45 fingers 60 rows 2}
set size(xrtop) {w 0.5 l 185 bars 10}
set size(xrbot) {w 0.5 l 185 bars 10}
set size(xrst) {w 0.5  l 0.5}
set size(xrn)  {w 10   l 9}
set size(xrc)  {w 10   l 6}
set size(xrg)  {w 10   l 3.5}
set size(xcb)  {w 30   l 45 columns 2 rows 2}
set size(xcsa) {w 6    l 6}
set size(xcsd) {w 6    l 6}
set size(xcst) {w 20   l 20}
set size(xcgd) {w 4    l 4}

# CONNECTIONS
# Each terminal is a net and the side, up or down, towards which it leaves for its channel.
# MOS: drain, gate, source. A one-finger device's drain and source leave opposite its gate.
# Resistors: upper end, lower end. Capacitors: top plate, bottom plate. The divider is xrtop
# from vddh to x and xrbot from x to vmid, drawn together.
set pins(xkin) {xk down x up vmid down}
set pins(xkip) {xk up x down vddh up}
set pins(xkfn) {x up xk down vmid up}
set pins(xkfp) {x down xk up vddh down}
set pins(xkcn) {vmid up xk down vmid up}
set pins(xkcp) {vddh down xk up vddh down}
set pins(xsan) {sa down sd up vmid down}
set pins(xsap) {sa up sd down vddh up}
set pins(xsbn) {sd down sa up vmid down}
set pins(xsbp) {sd up sa down vddh up}
set pins(xsrn) {sd down x up sr down}
set pins(xsro) {sr down x up vmid down}
set pins(xsup) {x down st up vddh up}
set pins(xgps) {gp down st up vddh up}
set pins(xsen) {se down sa up vmid down}
set pins(xsep) {se up sa down vddh up}
set pins(xpge) {pe down se down vddh down}
set pins(xpgs) {pg up se down vmid up}
set pins(xngs) {ng up se down vmid up}
set pins(xcns) {cn up se down vmid up}
set pins(xpgp) {pg down x down pe up}
set pins(xpgn) {pg up x up vmid down}
set pins(xngn) {ng up x up vmid down}
set pins(xcnn) {cn up x up vmid down}
set pins(xp4)  {gp down pg down vddh up}
set pins(xp5)  {gp down ng down vddh up}
set pins(xn4)  {gd up ng up vmid down}
set pins(xrtop) {vddh down x down}
set pins(xrbot) {x down vmid down}
set pins(xrst) {sa down st down}
set pins(xrn)  {ng up pg up}
set pins(xrc)  {cn up pg up}
set pins(xrg)  {gp up gd up}
set pins(xcsa) {sa down vmid down}
set pins(xcsd) {vddh down sd down}
set pins(xcst) {st down vmid down}
set pins(xcgd) {gd down vddh down}

set nmos {xkin xkfn xkcn xsan xsbn xsrn xsro xsen xpgs xngs xcns xpgn xngn xcnn xn4}
set pmos {xkip xkfp xkcp xsap xsbp xsup xgps xsep xpge xpgp xp4 xp5}
set ports {sp gp pg cn st vmid vddh vss}

# FLOORPLAN
# Rows from the top. Neighbouring MOS devices share the guard-ring edge between them, and each
# run of them ties its ring to the net given. The coupling capacitor stands left of the rows.
set rows {
    {xrtop xrst xcsd xcsa xcst xpge}
    {xkcp xkfp xkip xsup xpgp xp4 xp5 xgps xsap xsbp xsep xcgd}
    {xkcn xkfn xkin xsrn xsro xpgs xpgn xcns xcnn xngs xngn xrc xrn xn4 xrg xsen xsan xsbn}
}
set ties {{vddh down} {vddh up} {vss down}}

set track_pitch 1.0
set track_height 0.6
set track_gap 0.8           ;# between tracks on one line
set slot_width 0.6
set slot_gap 0.4
set riser_width 0.6
set riser_pitch 1.2
set clearance 1.0           ;# from a row to its nearest track
set gap 3.0                 ;# between guard rings of separate runs, wells included
set bar_pitch 1.6           ;# divider bars

# GENERATED DEVICES
# Each device but the first of a run is drawn without contacts on the left side of its ring,
# which lies on its neighbour's right side: Magic cuts contacts cell by cell, and two sets on
# one ring edge break the contact spacing.
load high_shifter -force

proc is_mos {name} {
    global nmos pmos
    return [expr {$name in $nmos || $name in $pmos}]
}

foreach row $rows {
    set previous {}
    foreach name $row {
        if {[is_mos $name]} {
            set kind [expr {$name in $nmos ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            set extra [expr {[is_mos $previous] ? {glc 0} : {}}]
            set given [dict merge {fingers 1 rows 1} $size($name)]
            if {[dict get $given fingers] == 1} {
                set item($name) [mos_single $kind $given $extra]
                dict set item($name) type single
            } else {
                set item($name) [mos $kind $given $extra]
                dict set item($name) type strapped
            }
        } elseif {$name eq "xrtop"} {
            if {$size(xrtop) ne $size(xrbot)} {
                error "the divider's halves must be equal to interdigitate"
            }
            dict with size(xrtop) {
                set bar [resistor rhigh [list w $w l [expr {double($l) / $bars}]]]
            }
            set bars [dict get $size(xrtop) bars]
            if {$bars % 2} {
                error "the divider needs an even number of bars a half, so that both halves end at the bottom"
            }
            set item($name) [dict create type divider bar $bar bars $bars \
                half_width [expr {(2 * $bars - 1) * $bar_pitch / 2.0 + 0.5}] \
                half_height [expr {[dict get $bar half_height] + 2.0}]]
        } elseif {[string match xr* $name]} {
            set kind [expr {[dict get $size($name) w] < 1 ? "rhigh" : "rppd"}]
            set item($name) [resistor $kind $size($name)]
            dict set item($name) type resistor
            if {$kind eq "rhigh"} {
                dict set item($name) half_width 1.3
            }
        } else {
            dict with size($name) {
                set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 doports 0]
            }
            lassign [cell_box $cell] x1 y1 x2 y2
            # Tabs below the plate carry both terminals down.
            set item($name) [dict create type capacitor cell $cell half_width [expr {max(-$x1, $x2)}] \
                plate [expr {max(-$y1, $y2)}] half_height [expr {max(-$y1, $y2) + 2.6}]]
        }
        set previous $name
    }
}
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w [dict get $size(xcb) w] l [dict get $size(xcb) l] \
    nx [dict get $size(xcb) columns] ny [dict get $size(xcb) rows] doports 0]
set capacitor_box [cell_box $capacitor]
load high_shifter

# COLUMNS
lassign $capacitor_box cx1 cy1 cx2 cy2
set cap_x [snap [expr {-$cx1}]]
set plate_right [expr {$cap_x + $cx2}]
set rows_left [snap [expr {$plate_right + 4.0}]]

set right 0
foreach row $rows {
    set x $rows_left
    set previous {}
    foreach name $row {
        set this $item($name)
        if {$previous eq {}} {
            set x [expr {$x + [dict get $this half_width]}]
        } elseif {[is_mos $previous] && [is_mos $name]} {
            set x [expr {$x + [dict get $item($previous) ring_x] + [dict get $this ring_x]}]
        } else {
            set x [expr {$x + [dict get $item($previous) half_width] + $gap + [dict get $this half_width]}]
        }
        set x [snap $x]
        set centre_x($name) $x
        set previous $name
    }
    set right [expr {max($right, $x + [dict get $item($previous) half_width])}]
}

# TERMINALS
# Each terminal leaves its item on a metal3 slot {x1 x2}, starting "from" um above or below the
# item's centre, towards the channel above (up) or below (down) its row.
proc slot_at {middle} { return [list [expr {$middle - 0.15}] [expr {$middle + 0.15}]] }

set terminals {}
proc terminal {row name net side slot from} {
    global terminals
    set channel [expr {$side eq "up" ? $row : $row + 1}]
    set part [expr {$side eq "up" ? "lower" : "upper"}]
    lappend terminals [dict create row $row owner $name net $net side $side slot $slot from $from \
        key "$channel $part"]
}

set row_index 0
foreach row $rows {
    set previous {}
    foreach name $row {
        set this $item($name)
        set x $centre_x($name)
        set found [dict get $this type]
        if {$found in {strapped single}} {
            lassign $pins($name) drain drain_side gate gate_side source source_side
            if {![is_mos $previous]} {
                lassign [lindex $ties $row_index] net side
                set edge [expr {$x - [dict get $this ring_x]}]
                terminal $row_index $name $net $side [list [expr {$edge - 1.45}] [expr {$edge - 0.55}]] 0
                dict set item($name) tie [list $net $side]
            }
        }
        switch $found {
            strapped {
                set left [expr {$x - (3 * $slot_width + 2 * $slot_gap) / 2.0}]
                set spines {}
                foreach role {gate source drain} {
                    dict set spines $role [list $left [expr {$left + $slot_width}]]
                    set left [expr {$left + $slot_width + $slot_gap}]
                }
                lassign [gate_reach $this 0] low high
                terminal $row_index $name $gate $gate_side [dict get $spines gate] [expr {$gate_side eq "up" ? $low : $high}]
                foreach role {source drain} net [list $source $drain] side [list $source_side $drain_side] {
                    lassign [strap_reach $this 0 $role] low high
                    terminal $row_index $name $net $side [dict get $spines $role] [expr {$side eq "up" ? $low : $high}]
                }
                dict set item($name) spines $spines
            }
            single {
                if {$drain_side ne $source_side || $drain_side eq $gate_side} {
                    error "$name: a one-finger device's drain and source leave opposite its gate"
                }
                set away [expr {$gate_side eq "up" ? 1 : -1}]
                set exit [expr {[dict get $this ring_y] + 0.6}]
                set half [expr {[dict get $this pitch] / 2.0}]
                terminal $row_index $name $gate $gate_side [slot_at $x] [expr {$away * $exit}]
                terminal $row_index $name $drain $drain_side [slot_at [expr {$x - $half - 0.1}]] [expr {-$away * $exit}]
                terminal $row_index $name $source $source_side [slot_at [expr {$x + $half + 0.1}]] [expr {-$away * $exit}]
            }
            resistor {
                lassign $pins($name) upper upper_side lower lower_side
                set end [dict get $this terminal_y]
                if {[dict get $this half_width] > 2} {
                    # Ends leaving to one side take columns apart, so the far end passes over the near one.
                    set shift [expr {$upper_side eq $lower_side ? 2.5 : 0}]
                    set columns [list [expr {$x - $shift}] [expr {$x + $shift}]]
                } else {
                    # A narrow bar's upper end steps aside on metal2 before it leaves downward.
                    set columns [list [expr {$x + ($upper_side eq "down" ? 1.0 : 0)}] $x]
                }
                dict set item($name) columns $columns
                terminal $row_index $name $upper $upper_side [slot_at [lindex $columns 0]] $end
                terminal $row_index $name $lower $lower_side [slot_at [lindex $columns 1]] [expr {-$end}]
            }
            capacitor {
                lassign $pins($name) top top_side bottom bottom_side
                if {$top_side ne "down" || $bottom_side ne "down"} {
                    error "$name: capacitor tabs are drawn below the plates only"
                }
                set tab [expr {-[dict get $this plate] - 1.6}]
                set half [dict get $this half_width]
                if {2 * $half - 4.2 < 0.21} {
                    error "$name: the tabs of both plates meet on metal5 under a capacitor this narrow"
                }
                terminal $row_index $name $top down [slot_at [expr {$x + $half - 1.8}]] $tab
                terminal $row_index $name $bottom down [slot_at [expr {$x - $half + 1.2}]] $tab
            }
            divider {
                # The ends of both halves lie at the bottom: the upper half's first and last bars
                # (vddh, x), then the lower half's (x, vmid).
                set bars [dict get $this bars]
                set first [expr {$x - (2 * $bars - 1) * $bar_pitch / 2.0}]
                set end [expr {-[dict get $this bar terminal_y]}]
                lassign $pins(xrtop) top_net - top_x -
                lassign $pins(xrbot) bottom_x - bottom_net -
                foreach index [list 0 [expr {2 * $bars - 2}] 1 [expr {2 * $bars - 1}]] \
                    net [list $top_net $top_x $bottom_x $bottom_net] {
                    terminal $row_index $name $net down [slot_at [snap [expr {$first + $index * $bar_pitch}]]] $end
                }
                dict set item($name) first $first
            }
        }
        set previous $name
    }
    incr row_index
}

# RISERS
# A net with tracks in more than one channel, or on both sides of one, joins them on one metal5
# riser near the middle of its terminals. Channel parts are ordered from the top, and risers
# whose spans meet keep 0.6 um apart. The x riser is wider, to take the TopVia1 from the
# capacitor's top plate.
proc part_order {key} {
    lassign $key channel part
    return [expr {2 * $channel + ($part eq "lower")}]
}
foreach terminal $terminals {
    dict with terminal {
        lappend span($net,$key) {*}$slot
        if {![info exists keys($net)] || $key ni $keys($net)} {
            lappend keys($net) $key
        }
    }
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

set placed {}
set order {x}
foreach net [lsort [array names keys]] {
    if {$net ne "x" && [llength $keys($net)] > 1} { lappend order $net }
}
foreach net $order {
    set width [expr {$net eq "x" ? 1.2 : $riser_width}]
    set parts [lmap key $keys($net) {part_order $key}]
    set reach [list [tcl::mathfunc::min {*}$parts] [tcl::mathfunc::max {*}$parts]]
    set ends {}
    foreach key $keys($net) {
        lappend ends [tcl::mathfunc::min {*}$span($net,$key)] [tcl::mathfunc::max {*}$span($net,$key)]
    }
    set wanted [snap [expr {[median $ends] - $width / 2.0}]]
    for {set step 0} {1} {incr step} {
        set position [snap [expr {$wanted + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $riser_pitch}]]
        if {$position < $rows_left} { continue }
        set free 1
        foreach other $placed {
            lassign $other other_x other_width other_reach
            if {$other_x < $position + $width + 0.6 && $position < $other_x + $other_width + 0.6 \
                && [lindex $other_reach 0] <= [lindex $reach 1] && [lindex $reach 0] <= [lindex $other_reach 1]} {
                set free 0
                break
            }
        }
        if {$free} { break }
    }
    lappend placed [list $position $width $reach]
    set riser($net) [list $position [expr {$position + $width}]]
    foreach key $keys($net) {
        lappend span($net,$key) {*}$riser($net)
    }
}

# TRACKS
# Metal4, packed onto lines: each line of a channel part holds tracks that do not overlap. The
# lines of the upper part are counted down from the row above, those of the lower part up from
# the row below.
foreach name [array names span] {
    lassign [split $name ,] net key
    set interval($key,$net) [list [tcl::mathfunc::min {*}$span($name)] [tcl::mathfunc::max {*}$span($name)]]
    lappend members($key) $net
}
foreach key [array names members] {
    set lines {}
    foreach net [lsort -command [list apply {{key a b} {
        upvar #0 interval interval
        return [expr {[lindex $interval($key,$a) 0] < [lindex $interval($key,$b) 0] ? -1 : 1}]
    }} $key] $members($key)] {
        lassign $interval($key,$net) low high
        set line 0
        while {$line < [llength $lines] && [lindex $lines $line] + $track_gap > $low} { incr line }
        if {$line == [llength $lines]} { lappend lines $high } else { lset lines $line $high }
        set level($key,$net) $line
    }
    set line_count($key) [llength $lines]
}
proc line_total {key} {
    global line_count
    return [expr {[info exists line_count($key)] ? $line_count($key) : 0}]
}

# ROW HEIGHTS
set row_count [llength $rows]
for {set row 0} {$row < $row_count} {incr row} {
    set row_half($row) 0
    foreach name [lindex $rows $row] {
        set row_half($row) [expr {max($row_half($row), [dict get $item($name) half_height])}]
    }
}
set y 0.0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set count [expr {[line_total "$channel upper"] + [line_total "$channel lower"]}]
    set channel_top($channel) $y
    if {$count} {
        set y [expr {$y - 2 * $clearance - ($count - 1) * $track_pitch - $track_height}]
    }
    set channel_bottom($channel) $y
    if {$channel < $row_count} {
        set row_y($channel) [snap [expr {$y - $row_half($channel)}]]
        set y [expr {$y - 2 * $row_half($channel)}]
    }
}
set block_bottom [expr {$y - 1.0}]
proc track_y {key net} {
    global level channel_top channel_bottom clearance track_pitch track_height
    lassign $key channel part
    if {$part eq "upper"} {
        return [snap [expr {$channel_top($channel) - $clearance - $track_height / 2.0 - $level($key,$net) * $track_pitch}]]
    }
    return [snap [expr {$channel_bottom($channel) + $clearance + $track_height / 2.0 + $level($key,$net) * $track_pitch}]]
}

# PLACEMENT
for {set row 0} {$row < $row_count} {incr row} {
    foreach name [lindex $rows $row] {
        set this $item($name)
        if {[dict get $this type] eq "divider"} {
            set bar [dict get $this bar]
            for {set index 0} {$index < 2 * [dict get $this bars]} {incr index} {
                place [dict get $bar cell] bar$index [snap [expr {[dict get $this first] + $index * $bar_pitch}]] $row_y($row)
            }
        } else {
            place [dict get $this cell] $name $centre_x($name) $row_y($row)
        }
    }
}

# One n-well over each run of PMOS devices, since the wells of rings of unequal height leave
# notches narrower than the well spacing (NW.b).
for {set row 0} {$row < $row_count} {incr row} {
    set run {}
    foreach name [concat [lindex $rows $row] {{}}] {
        if {$name in $pmos} {
            lappend run $name
            continue
        }
        if {[llength $run] > 1} {
            set height 0
            foreach member $run { set height [expr {max($height, [dict get $item($member) half_height])}] }
            set first [lindex $run 0]
            set last [lindex $run end]
            rect nwell [expr {$centre_x($first) - [dict get $item($first) ring_x] - 0.8}] [expr {$row_y($row) - $height}] \
                [expr {$centre_x($last) + [dict get $item($last) ring_x] + 0.8}] [expr {$row_y($row) + $height}]
        }
        set run {}
    }
}

# LOCAL WIRING
proc draw_item {name row} {
    global item centre_x row_y pins bar_pitch
    set this $item($name)
    set x $centre_x($name)
    set y $row_y($row)
    if {[dict exists $this tie]} {
        # The abutted rings of a run are one piece of metal1, tied at the run's left end.
        set edge [expr {$x - [dict get $this ring_x]}]
        rect m1 [expr {$edge - 1.6}] [expr {$y - 0.3}] [expr {$edge + 0.08}] [expr {$y + 0.3}]
        vias 1 3 [expr {$edge - 1.4}] [expr {$y - 0.2}] [expr {$edge - 0.6}] [expr {$y + 0.2}]
    }
    switch [dict get $this type] {
        strapped {
            set spines [dict get $this spines]
            straps $this $x $y
            gate_tap $this $x $y [dict get $spines gate]
            tap $this $x $y source [dict get $spines source]
            tap $this $x $y drain [dict get $spines drain]
        }
        single {
            # Past the end of its contact column, a column's metal2 moves 0.1 um out to clear the
            # gate pad beside it. The idle gate pad grows outward to the metal2 area rule (M2.d).
            set away [expr {[lindex $pins($name) 3] eq "up" ? 1 : -1}]
            set half [expr {[dict get $this pitch] / 2.0}]
            set ring [dict get $this ring_y]
            set exit_gate [expr {$y + $away * ($ring + 0.6)}]
            set exit_strap [expr {$y - $away * ($ring + 0.6)}]
            set pad [expr {$y + $away * [dict get $this gate_y]}]
            set idle [expr {$y - $away * [dict get $this gate_y]}]
            rect m2 [expr {$x - 0.13}] [expr {$idle - $away * 0.145}] [expr {$x + 0.13}] [expr {$idle - $away * 0.5}]
            rect m2 [expr {$x - 0.1}] [expr {min($pad, $exit_gate)}] [expr {$x + 0.1}] [expr {max($pad, $exit_gate)}]
            vias 2 3 [expr {$x - 0.1}] [expr {$exit_gate - 0.1}] [expr {$x + 0.1}] [expr {$exit_gate + 0.1}]
            foreach side {-1 1} {
                set column [expr {$x + $side * $half}]
                set outer [expr {$column + $side * 0.2}]
                set middle [expr {$column + $side * 0.1}]
                rect m2 [expr {min($column - $side * 0.1, $outer)}] [expr {$y - [dict get $this column_half]}] \
                    [expr {max($column - $side * 0.1, $outer)}] [expr {$y + [dict get $this column_half]}]
                rect m2 [expr {min($column, $outer)}] [expr {min($y, $exit_strap)}] \
                    [expr {max($column, $outer)}] [expr {max($y, $exit_strap)}]
                vias 2 3 [expr {$middle - 0.1}] [expr {$exit_strap - 0.1}] [expr {$middle + 0.1}] [expr {$exit_strap + 0.1}]
            }
        }
        resistor {
            set end [dict get $this terminal_y]
            lassign [dict get $this columns] upper lower
            if {[dict get $this half_width] > 2} {
                vias 2 3 [expr {$upper - 0.1}] [expr {$y + $end - 0.1}] [expr {$upper + 0.1}] [expr {$y + $end + 0.1}]
                vias 2 3 [expr {$lower - 0.1}] [expr {$y - $end - 0.1}] [expr {$lower + 0.1}] [expr {$y - $end + 0.1}]
            } else {
                # The narrow bar's own metal2 is under the area rule (M2.d), so it grows.
                rect m2 [expr {$x - 0.18}] [expr {$y - $end - 0.4}] [expr {$x + 0.18}] [expr {$y - $end + 0.185}]
                rect m2 [expr {$x - 0.18}] [expr {$y + $end - 0.145}] [expr {$upper + 0.1}] [expr {$y + $end + 0.145}]
                vias 2 3 [expr {$upper - 0.1}] [expr {$y + $end - 0.1}] [expr {$upper + 0.1}] [expr {$y + $end + 0.1}]
                vias 2 3 [expr {$lower - 0.1}] [expr {$y - $end - 0.1}] [expr {$lower + 0.1}] [expr {$y - $end + 0.1}]
            }
        }
        capacitor {
            # Bottom plate: a metal5 tab down on the left. Top plate: a TopMetal1 tab down on the
            # right onto a metal5 pad clear of the bottom plate.
            set plate [dict get $this plate]
            set half [dict get $this half_width]
            set tab [expr {$y - $plate - 1.6}]
            set left [expr {$x - $half + 1.2}]
            rect m5 [expr {$left - 0.4}] [expr {$tab - 0.4}] [expr {$left + 0.4}] [expr {$y - $plate + 0.6}]
            stack $left $tab
            set pad [expr {$x + $half - 1.8}]
            rect m6 [expr {$pad - 1.0}] [expr {$tab - 1.0}] [expr {$pad + 1.0}] [expr {$y - $plate + 1.6}]
            rect m5 [expr {$pad - 0.8}] [expr {$tab - 0.8}] [expr {$pad + 0.8}] [expr {$tab + 0.8}]
            via_top [expr {$pad - 0.4}] [expr {$tab - 0.4}] [expr {$pad + 0.4}] [expr {$tab + 0.4}]
            stack $pad $tab
        }
        divider {
            # The two halves alternate bar by bar, so that their ratio tracks along the block. Bars
            # of one half join at alternate ends, the upper half's links nearer the bars.
            set bar [dict get $this bar]
            set bars [dict get $this bars]
            set first [dict get $this first]
            set end_y [dict get $bar terminal_y]
            foreach part {upper lower} level {0.8 1.6} {
                for {set number 0} {$number < $bars - 1} {incr number} {
                    set side [expr {$number % 2 ? -1 : 1}]
                    set end [expr {$y + $side * $end_y}]
                    set reach [expr {$end + $side * $level}]
                    set one [snap [expr {$first + (2 * $number + ($part eq "lower")) * $bar_pitch}]]
                    set two [snap [expr {$one + 2 * $bar_pitch}]]
                    foreach column [list $one $two] {
                        rect m2 [expr {$column - 0.18}] [expr {min($end, $reach)}] [expr {$column + 0.18}] [expr {max($end, $reach)}]
                        vias 2 3 [expr {$column - 0.1}] [expr {$reach - 0.1}] [expr {$column + 0.1}] [expr {$reach + 0.1}]
                    }
                    rect m3 [expr {$one - 0.15}] [expr {$reach - 0.2}] [expr {$two + 0.15}] [expr {$reach + 0.2}]
                }
            }
            # The ends' own metal2 is under the metal2 area rule (M2.d) without a link, so it grows.
            set low [expr {$y - $end_y}]
            foreach index [list 0 1 [expr {2 * $bars - 2}] [expr {2 * $bars - 1}]] {
                set column [snap [expr {$first + $index * $bar_pitch}]]
                rect m2 [expr {$column - 0.18}] [expr {$low - 0.4}] [expr {$column + 0.18}] [expr {$low + 0.185}]
                vias 2 3 [expr {$column - 0.1}] [expr {$low - 0.1}] [expr {$column + 0.1}] [expr {$low + 0.1}]
            }
        }
    }
}

# Via3 and via4 stacked, with metal4 grown to its area rule (M4.d).
proc stack {x y} {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    vias 3 5 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# TopVia1 from metal5 to TopMetal1, in internal units like the other kit via procedures.
proc via_top {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    set units [units]
    units internal
    sg13g2::via5_draw
    units {*}$units
}

for {set row 0} {$row < $row_count} {incr row} {
    foreach name [lindex $rows $row] { draw_item $name $row }
}

# DROPS AND TRACKS
foreach terminal $terminals {
    dict with terminal {
        set track [track_y $key $net]
        set start [expr {$row_y($row) + $from}]
        spine $slot $start [expr {$track + ($start > $track ? -1 : 1) * $track_height / 2.0}]
        band_vias $slot [list [expr {$track - $track_height / 2.0}] [expr {$track + $track_height / 2.0}]]
    }
}
foreach name [array names interval] {
    lassign [split $name ,] key net
    set y [track_y $key $net]
    rect m4 {*}[lindex $interval($name) 0] [expr {$y - $track_height / 2.0}] \
        [lindex $interval($name) 1] [expr {$y + $track_height / 2.0}]
}
foreach net [array names riser] {
    set ys [lmap key $keys($net) {track_y $key $net}]
    lassign $riser($net) x1 x2
    set riser_reach($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    rect m5 $x1 [expr {[lindex $riser_reach($net) 0] - $track_height / 2.0}] $x2 [expr {[lindex $riser_reach($net) 1] + $track_height / 2.0}]
    foreach y $ys {
        vias 4 5 [expr {$x1 + 0.05}] [expr {$y - $track_height / 2.0 + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $track_height / 2.0 - 0.05}]
    }
}

# COUPLING CAPACITOR
# Bottom plates (metal5) on sp, joined along the lower edge; top plates (TopMetal1) on x, joined
# along the upper edge. A TopMetal1 tab from the right column's lower plate runs over the rows
# to the x riser.
set rows_top 0.0
set cap_y [snap [expr {($rows_top + $block_bottom) / 2.0}]]
place $capacitor xcb $cap_x $cap_y
set plate_top [expr {$cap_y + $cy2}]
set plate_bottom [expr {$cap_y + $cy1}]
set plate_left [expr {$cap_x + $cx1}]
rect m5 $plate_left [expr {$plate_bottom + 0.7}] $plate_right [expr {$plate_bottom + 2.7}]
rect m6 $plate_left [expr {$plate_top - 2.8}] $plate_right [expr {$plate_top - 0.8}]

lassign $riser_reach(x) x_low x_high
set tab_y [snap [expr {min(max(($x_low + $x_high) / 2.0, $plate_bottom + 4.0), $cap_y - 4.0)}]]
if {$tab_y < $x_low || $tab_y > $x_high} {
    error "the x riser does not reach the capacitor's lower plates"
}
lassign $riser(x) x1 x2
rect m6 [expr {$plate_right - 2.0}] [expr {$tab_y - 1.0}] [expr {$x2 + 0.2}] [expr {$tab_y + 1.0}]
via_top [expr {$x1 + 0.2}] [expr {$tab_y - 0.4}] [expr {$x2 - 0.2}] [expr {$tab_y + 0.4}]

# PORTS
# Each port is labelled on its first track, at the track's right end, and sp on the bottom plates.
foreach net $ports {
    if {$net eq "sp"} {
        pin sp m5 $plate_left [expr {$plate_bottom + 0.7}] [expr {$plate_left + 2.0}] [expr {$plate_bottom + 2.7}]
        continue
    }
    set key [lindex [lsort -command {apply {{a b} { expr {[part_order $a] - [part_order $b]} }}} $keys($net)] 0]
    set y [track_y $key $net]
    set end [lindex $interval($key,$net) 1]
    pin $net m4 [expr {$end - 0.6}] [expr {$y - $track_height / 2.0}] $end [expr {$y + $track_height / 2.0}]
}

set width [expr {$right + 1.0}]
set height [expr {max($rows_top, $plate_top) - min($block_bottom, $plate_bottom)}]
puts "high_shifter: [format %.2f $width] um x [format %.2f $height] um"
gds write build/layout/high_shifter.gds
