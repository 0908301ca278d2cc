# DEVICE SIZES
# Total width and length in um, and the fingers drawn. Devices of two fingers in the schematic
# are drawn with four (xsup, xngd, xp5), because a strapped device needs three spine slots over
# its fingers.
set size(xkin) {w 2   l 0.45 fingers 1}
set size(xkip) {w 4   l 0.40 fingers 1}
set size(xkfn) {w 1.5 l 0.45 fingers 1}
set size(xkfp) {w 3   l 0.40 fingers 1}
set size(xkcn) {w 3   l 2    fingers 1}
set size(xkcp) {w 3   l 2    fingers 1}
set size(xsan) {w 2   l 0.45 fingers 1}
set size(xsap) {w 1   l 1    fingers 1}
set size(xsbn) {w 0.6 l 0.45 fingers 1}
set size(xsbp) {w 0.6 l 0.40 fingers 1}
set size(xsrn) {w 1   l 0.45 fingers 1}
set size(xsro) {w 1   l 0.45 fingers 1}
set size(xsup) {w 16  l 0.40 fingers 4}
set size(xpgn) {w 36  l 0.45 fingers 4}
set size(xpgp) {w 70  l 0.40 fingers 8}
set size(xngn) {w 50  l 0.45 fingers 6}
set size(xnge) {w 240 l 0.40 fingers 30}
set size(xngp) {w 66  l 0.40 fingers 8}
set size(xngq) {w 66  l 0.40 fingers 8}
set size(xngd) {w 10  l 0.45 fingers 4}
set size(xp4)  {w 160 l 0.40 fingers 20}
set size(xp5)  {w 20  l 0.40 fingers 4}
set size(xn4)  {w 120 l 0.45 fingers 16}
set size(xcyn) {w 40  l 0.45 fingers 6}
set size(xcyp) {w 40  l 0.40 fingers 6}
set size(xcb)  {w 30 l 30 columns 2 rows 2}
set size(divider) {w 0.5 l 185 bars 10}    ;# each half, cut into bars in series
set size(xrd)  {w 1 l 2}

# CONNECTIONS
# drain gate source, as in cells/high_shifter.sp
set pins(xkin) {xk x vmid}
set pins(xkip) {xk x vddh}
set pins(xkfn) {x xk vmid}
set pins(xkfp) {x xk vddh}
set pins(xkcn) {vmid xk vmid}
set pins(xkcp) {vddh xk vddh}
set pins(xsan) {st sd vmid}
set pins(xsap) {st sd vddh}
set pins(xsbn) {sd st vmid}
set pins(xsbp) {sd st vddh}
set pins(xsrn) {sd x sr}
set pins(xsro) {sr x vmid}
set pins(xsup) {x st vddh}
set pins(xpgn) {pg x vmid}
set pins(xpgp) {pg x vddh}
set pins(xngn) {ng x vmid}
set pins(xnge) {ne sd vddh}
set pins(xngp) {nr x ne}
set pins(xngq) {ng xd nr}
set pins(xngd) {ng xd vmid}
set pins(xp4)  {gp pg vddh}
set pins(xp5)  {gp ng vddh}
set pins(xn4)  {gp ng vmid}
set pins(xcyn) {cy pg vmid}
set pins(xcyp) {cy pg vddh}

# FLOORPLAN
# Two rows with abutted guard rings, the keeper's inverters first and one above the other.
set pmos_row {xkip xkfp xkcp xsap xsbp xsup xpgp xcyp xp4 xp5 xngq xngp xnge}
set nmos_row {xkin xkfn xkcn xsan xsbn xsrn xsro xpgn xcyn xn4 xngn xngd}

# Metal4 tracks: gates of the PMOS row above it, their drains and sources below it, those of
# the NMOS row above the NMOS row and its gates below.
set group(gate_p)  {x xd sd st pg ng xk}
set group(sd_p)    {vddh x xk st sd pg ne nr ng gp cy}
set group(sd_n)    {vmid x xk st sd sr pg ng gp cy vss}
set group(gate_n)  {x xk sd st xd ng pg}
set risers {x xk st sd pg ng xd gp cy}

set track_pitch 1.0
set track_height 0.6
set slot_width 0.6
set slot_gap 0.4
set clearance 1.0           ;# from a row's wells to its first track
set bar_pitch 1.6           ;# divider bars
set gap 3.0

# GENERATED DEVICES
# Each ring but the first in a row has no contacts on its left side, which lies on its left
# neighbour's right side: Magic cuts contacts cell by cell, and two sets on one ring would
# break the contact spacing.
load high_shifter -force
foreach row {pmos_row nmos_row} kind {sg13_hv_pmos sg13_hv_nmos} {
    set extra {}
    foreach name [set $row] {
        if {[dict get $size($name) fingers] == 1} {
            set device($name) [mos_single $kind $size($name) $extra]
        } else {
            set device($name) [mos $kind [dict merge $size($name) {rows 1}] $extra]
        }
        set extra {glc 0}
    }
}
dict with size(divider) {
    set bar [resistor rhigh [list w $w l [expr {double($l) / $bars}]]]
}
set xrd [resistor rppd $size(xrd)]
dict with size(xcb) {
    set capacitor [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx $columns ny $rows doports 0]
}
set capacitor_box [cell_box $capacitor]
load high_shifter

# ROW AND TRACK HEIGHTS
proc row_half {names} {
    global device
    set half 0
    foreach name $names { set half [expr {max($half, [dict get $device($name) half_height])}] }
    return $half
}
set pmos_half [row_half $pmos_row]
set nmos_half [row_half $nmos_row]
set y 0.0
foreach net [lreverse $group(gate_n)] {
    set track(gate_n,$net) $y
    set y [expr {$y + $track_pitch}]
}
set nmos_y [snap [expr {$y - $track_pitch + $track_height / 2.0 + $clearance + $nmos_half}]]
set y [expr {$nmos_y + $nmos_half + $clearance + $track_height / 2.0}]
foreach net [lreverse $group(sd_n)] {
    set track(sd_n,$net) $y
    set y [expr {$y + $track_pitch}]
}
foreach net [lreverse $group(sd_p)] {
    set track(sd_p,$net) $y
    set y [expr {$y + $track_pitch}]
}
set pmos_y [snap [expr {$y - $track_pitch + $track_height / 2.0 + $clearance + $pmos_half}]]
set y [expr {$pmos_y + $pmos_half + $clearance + $track_height / 2.0}]
foreach net $group(gate_p) {
    set track(gate_p,$net) $y
    set y [expr {$y + $track_pitch}]
}
set top [expr {$y - $track_pitch + $track_height / 2.0 + 1.0}]

# ROWS
# Neighbours share the guard-ring edge between them.
set rows_left [expr {[lindex $capacitor_box 2] - [lindex $capacitor_box 0] + $gap + 4.0}]
proc lay_row {names y} {
    global device centre rows_left
    set x $rows_left
    set previous 0
    foreach name $names {
        set x [snap [expr {$x + $previous + [dict get $device($name) ring_x]}]]
        set centre($name) [list $x $y]
        place [dict get $device($name) cell] $name $x $y
        set previous [dict get $device($name) ring_x]
    }
    return [expr {$x + $previous}]
}
set pmos_right [lay_row $pmos_row $pmos_y]
set nmos_right [lay_row $nmos_row $nmos_y]
set rows_right [expr {max($pmos_right, $nmos_right)}]

# One n-well over the PMOS row, since the wells of rings of unequal height leave notches
# narrower than the well spacing (NW.b).
rect nwell [expr {$rows_left - 0.8}] [expr {$pmos_y - $pmos_half}] [expr {$pmos_right + 0.8}] [expr {$pmos_y + $pmos_half}]

# DEVICE WIRING
# A strapped device takes three metal3 slots over its fingers (gate, source, drain). A device
# of one finger brings its contact columns and gate pad out through the ring on metal2, gate on
# the far side from the tracks of its drain and source.
proc track_y {group net} {
    global track
    if {![info exists track($group,$net)]} {
        error "no $group track for $net"
    }
    return $track($group,$net)
}

proc to_track {slot from group net} {
    global track_height track_reach
    set y [track_y $group $net]
    lappend track_reach($group,$net) {*}$slot
    spine $slot $from [expr {$y + ($from > $y ? -1 : 1) * $track_height / 2.0}]
    band_vias $slot [list [expr {$y - $track_height / 2.0}] [expr {$y + $track_height / 2.0}]]
}

proc wire_device {name gate_group strap_group} {
    global device centre pins slot_width slot_gap
    set found $device($name)
    lassign $centre($name) x y
    lassign $pins($name) drain gate source
    set away [expr {$gate_group eq "gate_p" ? 1 : -1}]
    if {[dict get $found per_row] == 1} {
        # Past the end of its contact column, a column's metal2 moves 0.1 um out to clear the
        # gate pad beside it. The idle gate pad grows outward to the metal2 area rule (M2.d).
        set half [expr {[dict get $found pitch] / 2.0}]
        set ring [dict get $found ring_y]
        set exit_gate [expr {$y + $away * ($ring + 0.6)}]
        set exit_strap [expr {$y - $away * ($ring + 0.6)}]
        set pad [expr {$y + $away * [dict get $found gate_y]}]
        set idle [expr {$y - $away * [dict get $found gate_y]}]
        rect m2 [expr {$x - 0.13}] [expr {$idle - $away * 0.145}] [expr {$x + 0.13}] [expr {$idle - $away * 0.5}]
        rect m2 [expr {$x - 0.1}] [expr {min($pad, $exit_gate)}] [expr {$x + 0.1}] [expr {max($pad, $exit_gate)}]
        vias 2 3 [expr {$x - 0.1}] [expr {$exit_gate - 0.1}] [expr {$x + 0.1}] [expr {$exit_gate + 0.1}]
        to_track [list [expr {$x - 0.15}] [expr {$x + 0.15}]] $exit_gate $gate_group $gate
        foreach side {-1 1} net [list $drain $source] {
            set column [expr {$x + $side * $half}]
            set outer [expr {$column + $side * 0.2}]
            set middle [expr {$column + $side * 0.1}]
            rect m2 [expr {min($column - $side * 0.1, $outer)}] [expr {$y - [dict get $found column_half]}] \
                [expr {max($column - $side * 0.1, $outer)}] [expr {$y + [dict get $found column_half]}]
            rect m2 [expr {min($column, $outer)}] [expr {min($y, $exit_strap)}] \
                [expr {max($column, $outer)}] [expr {max($y, $exit_strap)}]
            vias 2 3 [expr {$middle - 0.1}] [expr {$exit_strap - 0.1}] [expr {$middle + 0.1}] [expr {$exit_strap + 0.1}]
            to_track [list [expr {$middle - 0.15}] [expr {$middle + 0.15}]] $exit_strap $strap_group $net
        }
        return
    }
    straps $found $x $y
    set left [expr {$x - (3 * $slot_width + 2 * $slot_gap) / 2.0}]
    foreach role {gate source drain} {
        set slot($role) [list $left [expr {$left + $slot_width}]]
        set left [expr {$left + $slot_width + $slot_gap}]
    }
    gate_tap $found $x $y $slot(gate)
    tap $found $x $y source $slot(source)
    tap $found $x $y drain $slot(drain)
    lassign [gate_reach $found $y] low high
    to_track $slot(gate) [expr {$away > 0 ? $low : $high}] $gate_group $gate
    foreach role {source drain} net [list $source $drain] {
        lassign [strap_reach $found $y $role] low high
        to_track $slot($role) [expr {$away > 0 ? $high : $low}] $strap_group $net
    }
}

foreach name $pmos_row { wire_device $name gate_p sd_p }
foreach name $nmos_row { wire_device $name gate_n sd_n }

# RING TIES
# The abutted rings of a row are one piece of metal1, tied at the row's left end.
proc ring_tie {first group net} {
    global device centre
    lassign $centre($first) x y
    set edge [expr {$x - [dict get $device($first) ring_x]}]
    rect m1 [expr {$edge - 1.6}] [expr {$y - 0.3}] [expr {$edge + 0.08}] [expr {$y + 0.3}]
    vias 1 3 [expr {$edge - 1.4}] [expr {$y - 0.2}] [expr {$edge - 0.6}] [expr {$y + 0.2}]
    to_track [list [expr {$edge - 1.45}] [expr {$edge - 0.55}]] $y $group $net
}
ring_tie [lindex $pmos_row 0] sd_p vddh
ring_tie [lindex $nmos_row 0] sd_n vss

# RISERS
# Nets with tracks in more than one group meet on metal3 risers right of the rows.
set riser_x [expr {$rows_right + 2.0}]
foreach net $risers {
    set ys {}
    foreach name [array names track *,$net] { lappend ys $track($name) }
    set slot [list $riser_x [expr {$riser_x + $slot_width}]]
    spine $slot [expr {[tcl::mathfunc::min {*}$ys] - $track_height / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $track_height / 2.0}]
    foreach y $ys { band_vias $slot [list [expr {$y - $track_height / 2.0}] [expr {$y + $track_height / 2.0}]] }
    foreach name [array names track *,$net] { lappend track_reach($name) {*}$slot }
    set riser($net) $slot
    set riser_x [expr {$riser_x + $slot_width + $slot_gap}]
}
set passives_left [expr {$riser_x + $gap}]

# DIVIDER
# The two halves alternate bar by bar, so that their ratio tracks along the block. Bars of one
# half join at alternate ends, the upper half's links nearer the bars than the lower half's.
dict with size(divider) {}
set bar_half [dict get $bar half_height]
set bar_end [dict get $bar terminal_y]
set divider_y [snap [expr {[track_y sd_p vddh] + 3.0 + $bar_half + 2.0}]]
for {set index 0} {$index < 2 * $bars} {incr index} {
    set bar_x($index) [snap [expr {$passives_left + $index * $bar_pitch}]]
    place [dict get $bar cell] bar$index $bar_x($index) $divider_y
}
proc bar_index {half number} { return [expr {2 * $number + ($half eq "lower")}] }
foreach half {upper lower} level {0.8 1.6} {
    for {set number 0} {$number < $bars - 1} {incr number} {
        set side [expr {$number % 2 ? -1 : 1}]
        set end [expr {$divider_y + $side * $bar_end}]
        set reach [expr {$end + $side * $level}]
        set first $bar_x([bar_index $half $number])
        set second $bar_x([bar_index $half [expr {$number + 1}]])
        foreach column [list $first $second] {
            rect m2 [expr {$column - 0.18}] [expr {min($end, $reach)}] [expr {$column + 0.18}] [expr {max($end, $reach)}]
            vias 2 3 [expr {$column - 0.1}] [expr {$reach - 0.1}] [expr {$column + 0.1}] [expr {$reach + 0.1}]
        }
        rect m3 [expr {$first - 0.15}] [expr {$reach - 0.2}] [expr {$second + 0.15}] [expr {$reach + 0.2}]
    }
}

# Both halves end at the bottom when there is an even number of bars.
if {$bars % 2} {
    error "the divider needs an even number of bars a half"
}
set low_end [expr {$divider_y - $bar_end}]
# The terminal's own metal2 is under the metal2 area rule (M2.d) without a link, so it grows.
foreach index [list 0 1 [expr {2 * $bars - 2}] [expr {2 * $bars - 1}]] net {vddh x x vmid} tracks {sd_p sd_p sd_p sd_n} {
    set column $bar_x($index)
    rect m2 [expr {$column - 0.18}] [expr {$low_end - 0.4}] [expr {$column + 0.18}] [expr {$low_end + 0.185}]
    vias 2 3 [expr {$column - 0.1}] [expr {$low_end - 0.1}] [expr {$column + 0.1}] [expr {$low_end + 0.1}]
    to_track [list [expr {$column - 0.15}] [expr {$column + 0.15}]] $low_end $tracks $net
}
set passives_right [expr {$bar_x([expr {2 * $bars - 1}]) + 2.0}]

# DEAD-TIME RESISTOR
# Upper end on x, lower end on xd, both down to the NMOS gate tracks.
set rd_x [snap [expr {$passives_right + 1.0}]]
set rd_y [snap [expr {$nmos_y}]]
place [dict get $xrd cell] xrd $rd_x $rd_y
set rd_end [dict get $xrd terminal_y]
set upper [expr {$rd_y + $rd_end}]
set lower [expr {$rd_y - $rd_end}]
vias 2 3 [expr {$rd_x - 0.1}] [expr {$lower - 0.1}] [expr {$rd_x + 0.1}] [expr {$lower + 0.1}]
to_track [list [expr {$rd_x - 0.15}] [expr {$rd_x + 0.15}]] $lower gate_n xd
set jog [expr {$rd_x + [dict get $xrd half_width] + 1.0}]
rect m2 $rd_x [expr {$upper - 0.145}] [expr {$jog + 0.1}] [expr {$upper + 0.145}]
vias 2 3 [expr {$jog - 0.1}] [expr {$upper - 0.1}] [expr {$jog + 0.1}] [expr {$upper + 0.1}]
to_track [list [expr {$jog - 0.15}] [expr {$jog + 0.15}]] $upper gate_n x
set right [expr {$jog + 2.0}]

# COUPLING CAPACITOR
# Bottom plates (metal5) on sp, top plates (TopMetal1) on x, each column's plates joined.
lassign $capacitor_box cx1 cy1 cx2 cy2
set cap_x [snap [expr {2.0 - $cx1}]]
set cap_y [snap [expr {($top + [track_y gate_n [lindex $group(gate_n) end]]) / 2.0}]]
place $capacitor xcb $cap_x $cap_y
set plate_top [expr {$cap_y + $cy2}]
set plate_bottom [expr {$cap_y + $cy1}]
set plate_left [expr {$cap_x + $cx1}]
set plate_right [expr {$cap_x + $cx2}]
rect m5 $plate_left [expr {$plate_bottom + 0.7}] $plate_right [expr {$plate_bottom + 0.7 + 2.0}]
rect m6 $plate_left [expr {$plate_top - 0.8 - 2.0}] $plate_right [expr {$plate_top - 0.8}]

set x_y [track_y sd_p x]
set tab_right [expr {$plate_right + 4.0}]
rect m6 [expr {$plate_right - 2.0}] [expr {$x_y - 1.0}] $tab_right [expr {$x_y + 1.0}]
rect m5 [expr {$tab_right - 2.0}] [expr {$x_y - 1.0}] $tab_right [expr {$x_y + 1.0}]
box values [um [expr {$tab_right - 1.6}]] [um [expr {$x_y - 0.4}]] [um [expr {$tab_right - 0.4}]] [um [expr {$x_y + 0.4}]]
set units [units]
units internal
sg13g2::via5_draw
units {*}$units
vias 4 5 [expr {$tab_right - 1.8}] [expr {$x_y - 0.2}] [expr {$tab_right - 0.2}] [expr {$x_y + 0.2}]

# TRACKS AND PINS
# Each track runs only between its outermost vias, which keeps the coupling between tracks
# low. Pinned tracks run on to the right edge.
lappend track_reach(sd_p,x) [expr {$tab_right - 2.0}]
foreach net {gp cy vddh vmid vss} {
    set side_group [expr {$net in {vmid vss} ? "sd_n" : "sd_p"}]
    lappend track_reach($side_group,$net) $right
    set y [track_y $side_group $net]
    pin $net m4 [expr {$right - 1.0}] [expr {$y - $track_height / 2.0}] $right [expr {$y + $track_height / 2.0}]
}
foreach name [array names track] {
    set y $track($name)
    rect m4 [tcl::mathfunc::min {*}$track_reach($name)] [expr {$y - $track_height / 2.0}] \
        [tcl::mathfunc::max {*}$track_reach($name)] [expr {$y + $track_height / 2.0}]
}
pin sp m5 $plate_left [expr {$plate_bottom + 0.7}] [expr {$plate_left + 2.0}] [expr {$plate_bottom + 2.7}]
puts "high_shifter: [format %.2f [expr {$right}]] um x [format %.2f [expr {max($top, $plate_top) - min(0, $plate_bottom)}]] um"
gds write build/layout/high_shifter.gds
