# DEVICE SIZES
# Total width and length in um, fingers, and the rows that the fingers are folded into. A row
# must be at least 8.8 um of fingers wide, for the four spine slots over it.
set size(mn1)     {w 80  l 0.45 fingers 16 rows 1}
set size(mn2)     {w 200 l 0.45 fingers 40 rows 2}
set size(mp2)     {w 400 l 0.40 fingers 80 rows 5}
set size(mp1)     {w 260 l 0.40 fingers 52 rows 4}
set size(clamp_x) {w 160 l 0.40 fingers 32 rows 2}
set size(clamp_y) {w 120 l 0.45 fingers 24 rows 2}
set size(damping) {w 20 l 7.1}
set segments 8

# FLOORPLAN
set gap 3.0                 ;# between guard rings, wells included
set margin 1.5              ;# to the segment's edges
set slot_width 1.6
set slot_gap 0.8
set bus_height 2.0
set supply_height 3.0
set link_height 1.2
set link_offset 1.5         ;# links and clamp gate buses sit this far from the clamp's centre
set rail_height 3.0         ;# metal5 joined-drain rail
set resistor_gap 4.0        ;# from the segments to the damping bars, and bars to OUT

# GENERATED DEVICES
load stack_segment -force
foreach name {mn1 mn2 mp2 mp1} kind {sg13_hv_nmos sg13_hv_nmos sg13_hv_pmos sg13_hv_pmos} {
    set device($name) [mos $kind $size($name)]
}
set device(clamp_x) [mos sg13_hv_pmos $size(clamp_x)]
set device(clamp_y) [mos sg13_hv_nmos $size(clamp_y)]
load stack_segment

# SEGMENT PLACEMENT
# Main column from the top: mp1, mp2, mn2, mn1. Clamp column to its right, each clamp centred
# on the gap between the two devices whose mid node it holds.
set main_half 0
foreach name {mp1 mp2 mn2 mn1} {
    set main_half [expr {max($main_half, [dict get $device($name) half_width])}]
}
set clamp_half [expr {max([dict get $device(clamp_x) half_width], [dict get $device(clamp_y) half_width])}]
set main_x [snap [expr {$margin + $main_half}]]
set clamp_x [snap [expr {$main_x + $main_half + $gap + $clamp_half}]]
set width [snap [expr {$clamp_x + $clamp_half + $margin}]]

set y 0.0
foreach name {mn1 mn2 mp2 mp1} {
    set half [dict get $device($name) half_height]
    set centre($name) [expr {$y + $half}]
    set y [expr {$y + 2 * $half + $gap}]
}
set centre(clamp_x) [expr {($centre(mn1) + [dict get $device(mn1) half_height] \
    + $centre(mn2) - [dict get $device(mn2) half_height]) / 2.0}]
set centre(clamp_y) [expr {($centre(mp2) + [dict get $device(mp2) half_height] \
    + $centre(mp1) - [dict get $device(mp1) half_height]) / 2.0}]

set bottom 1e9
set top -1e9
foreach name [array names device] {
    set half [dict get $device($name) half_height]
    set bottom [expr {min($bottom, $centre($name) - $half)}]
    set top [expr {max($top, $centre($name) + $half)}]
}
set shift [expr {$rail_height + 0.5 + $margin - $bottom}]
foreach name [array names centre] {
    set centre($name) [snap [expr {$centre($name) + $shift}]]
}
set height [snap [expr {$top + $shift + $margin}]]
foreach name {mp1 mp2 mn2 mn1} {
    place [dict get $device($name) cell] $name $main_x $centre($name)
}
place [dict get $device(clamp_x) cell] clamp_x $clamp_x $centre(clamp_x)
place [dict get $device(clamp_y) cell] clamp_y $clamp_x $centre(clamp_y)

# SLOTS
# Metal3 spines over each column. Over the main devices they carry gate, supply, mid node and
# drain, and over the clamps mid node, VMID, gate and the y clamp's ring.
proc slots {centre names} {
    global slot_width slot_gap
    set count [llength $names]
    set left [expr {$centre - ($count * $slot_width + ($count - 1) * $slot_gap) / 2.0}]
    set found {}
    foreach name $names {
        dict set found $name [list $left [expr {$left + $slot_width}]]
        set left [expr {$left + $slot_width + $slot_gap}]
    }
    return $found
}
set main_slot [slots $main_x {gate supply mid drain}]
set clamp_slot [slots $clamp_x {mid vmid gate ring}]
proc main {name} { global main_slot; return [dict get $main_slot $name] }
proc clamp {name} { global clamp_slot; return [dict get $clamp_slot $name] }

# STRAPS AND TAPS
foreach name {mp1 mp2 mn2 mn1} {
    straps $device($name) $main_x $centre($name)
    gate_tap $device($name) $main_x $centre($name) [main gate]
    ring_tap $device($name) $main_x $centre($name) [main supply]
}
foreach name {clamp_x clamp_y} {
    straps $device($name) $clamp_x $centre($name)
    gate_tap $device($name) $clamp_x $centre($name) [clamp gate]
}
ring_tap $device(clamp_x) $clamp_x $centre(clamp_x) [clamp vmid]
ring_tap $device(clamp_y) $clamp_x $centre(clamp_y) [clamp ring]

tap $device(mp1) $main_x $centre(mp1) source [main supply]
tap $device(mp1) $main_x $centre(mp1) drain [main mid]
tap $device(mp2) $main_x $centre(mp2) source [main mid]
tap $device(mp2) $main_x $centre(mp2) drain [main drain]
tap $device(mn2) $main_x $centre(mn2) drain [main drain]
tap $device(mn2) $main_x $centre(mn2) source [main mid]
tap $device(mn1) $main_x $centre(mn1) drain [main mid]
tap $device(mn1) $main_x $centre(mn1) source [main supply]
tap $device(clamp_y) $clamp_x $centre(clamp_y) drain [clamp mid]
tap $device(clamp_y) $clamp_x $centre(clamp_y) source [clamp vmid]
tap $device(clamp_x) $clamp_x $centre(clamp_x) drain [clamp mid]
tap $device(clamp_x) $clamp_x $centre(clamp_x) source [clamp vmid]

# HORIZONTAL BANDS
# Metal4 buses run the whole width, so abutted segments share them. Links join a clamp's mid
# node to the main column's.
proc band {y half} { return [list [expr {$y - $half}] [expr {$y + $half}]] }
set bus(vddh) [band $centre(mp1) [expr {$supply_height / 2.0}]]
set bus(vbp)  [band $centre(mp2) [expr {$bus_height / 2.0}]]
set bus(cy)   [band [expr {$centre(clamp_y) - $link_offset}] [expr {$bus_height / 2.0}]]
set bus(vmid) [band [expr {($centre(mp2) - [dict get $device(mp2) half_height] \
    + $centre(mn2) + [dict get $device(mn2) half_height]) / 2.0}] [expr {$bus_height / 2.0}]]
set bus(vbn)  [band $centre(mn2) [expr {$bus_height / 2.0}]]
set bus(cx)   [band [expr {$centre(clamp_x) - $link_offset}] [expr {$bus_height / 2.0}]]
set bus(vss)  [band $centre(mn1) [expr {$supply_height / 2.0}]]
set link(y)   [band [expr {$centre(clamp_y) + $link_offset + 0.4}] [expr {$link_height / 2.0}]]
set link(x)   [band [expr {$centre(clamp_x) + $link_offset + 0.4}] [expr {$link_height / 2.0}]]

set bands {}
foreach name [array names bus] { lappend bands [list $bus($name) $name] }
foreach name [array names link] { lappend bands [list $link($name) "$name link"] }
set bands [lsort -real -index {0 0} $bands]
foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
    if {[lindex $upper 0 0] - [lindex $lower 0 1] < 0.6} {
        error "metal4 bands [lindex $lower 1] and [lindex $upper 1] overlap; change the floorplan"
    }
}
foreach name [array names bus] {
    rect m4 0 [lindex $bus($name) 0] $width [lindex $bus($name) 1]
}
foreach name {x y} {
    rect m4 [lindex [main mid] 0] [lindex $link($name) 0] [lindex [clamp mid] 1] [lindex $link($name) 1]
    band_vias [main mid] $link($name)
    band_vias [clamp mid] $link($name)
}

# SPINES
proc span {args} {
    set values [concat {*}$args]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
spine [main gate] [lindex [gate_reach $device(mp1) $centre(mp1)] 0] $height
spine [main gate] {*}[gate_reach $device(mp2) $centre(mp2)]
spine [main gate] {*}[gate_reach $device(mn2) $centre(mn2)]
spine [main gate] 0 [lindex [gate_reach $device(mn1) $centre(mn1)] 1]
spine [main supply] {*}[span [ring_reach $device(mp2) $centre(mp2)] [ring_reach $device(mp1) $centre(mp1)]]
spine [main supply] {*}[span [ring_reach $device(mn1) $centre(mn1)] [ring_reach $device(mn2) $centre(mn2)]]
spine [main mid] {*}[span [strap_reach $device(mp1) $centre(mp1) drain] [strap_reach $device(mp2) $centre(mp2) source] $link(y)]
spine [main mid] {*}[span [strap_reach $device(mn2) $centre(mn2) source] [strap_reach $device(mn1) $centre(mn1) drain] $link(x)]
spine [main drain] 0 [lindex [strap_reach $device(mp2) $centre(mp2) drain] 1]
spine [clamp gate] {*}[span [gate_reach $device(clamp_y) $centre(clamp_y)] $bus(cy)]
spine [clamp gate] {*}[span [gate_reach $device(clamp_x) $centre(clamp_x)] $bus(cx)]
spine [clamp mid] {*}[span [strap_reach $device(clamp_y) $centre(clamp_y) drain] $link(y)]
spine [clamp mid] {*}[span [strap_reach $device(clamp_x) $centre(clamp_x) drain] $link(x)]
spine [clamp vmid] {*}[span [strap_reach $device(clamp_y) $centre(clamp_y) source] \
    [ring_reach $device(clamp_x) $centre(clamp_x)] $bus(vmid)]
spine [clamp ring] {*}[span [ring_reach $device(clamp_y) $centre(clamp_y)] $bus(vss)]

band_vias [main gate] $bus(vbp)
band_vias [main gate] $bus(vbn)
band_vias [main supply] $bus(vddh)
band_vias [main supply] $bus(vss)
band_vias [clamp gate] $bus(cy)
band_vias [clamp gate] $bus(cx)
band_vias [clamp vmid] $bus(vmid)
band_vias [clamp ring] $bus(vss)

# JOINED-DRAIN RAIL
# Metal5 along the bottom edge, the whole width, so that abutted segments join their drains with
# equal wiring. It lies below every device and so below every metal4 band.
set rail [list 0.5 [expr {0.5 + $rail_height}]]
rect m5 0 [lindex $rail 0] $width [lindex $rail 1]
lassign [main drain] x1 x2
vias 3 5 [expr {$x1 + 0.05}] [expr {[lindex $rail 0] + 0.05}] [expr {$x2 - 0.05}] [expr {[lindex $rail 1] - 0.05}]

# SEGMENT PINS
proc edge_pins {left} {
    global bus
    foreach name {vddh vbp cy vmid vbn cx vss} {
        pin $name m4 $left [lindex $bus($name) 0] [expr {$left + 1.0}] [lindex $bus($name) 1]
    }
}
edge_pins 0
lassign [main gate] x1 x2
pin gp m3 $x1 [expr {$height - 0.5}] $x2 $height
pin gn m3 $x1 0 $x2 0.5
pin drain m5 0 [lindex $rail 0] 1.0 [lindex $rail 1]
puts "stack_segment: [format %.2f $width] um x [format %.2f $height] um"
gds write build/layout/stack_segment.gds

# OUTPUT STACK
# Segments abut in a row. Below each one sits its damping bar, drain rail above it and OUT
# below, so every segment reaches the bar row through the same wiring.
load output_stack -force
set damping [resistor rppd $size(damping)]
load output_stack
set bar_half_width [dict get $damping half_width]
set bar_half_height [dict get $damping half_height]
set bar_y [snap [expr {-$resistor_gap - $bar_half_height}]]
set out_bus [list [expr {$bar_y - $bar_half_height - $resistor_gap - $bus_height}] \
    [expr {$bar_y - $bar_half_height - $resistor_gap}]]
set stack_bottom [expr {[lindex $out_bus 0] - 1.0}]
set terminal_y [dict get $damping terminal_y]

for {set index 0} {$index < $segments} {incr index} {
    set x0 [expr {$index * $width}]
    place stack_segment segment$index $x0 0
    set bar_x [snap [expr {$x0 + [lindex [main drain] 0] + $bar_half_width}]]
    if {$bar_x - $bar_half_width < $x0 + [lindex [main gate] 1] + 1.0} {
        error "damping bar overlaps the gn line"
    }
    place [dict get $damping cell] damping$index $bar_x $bar_y

    # rail down to the upper terminal, lower terminal to OUT
    set x1 [expr {$bar_x - $bar_half_width + 0.5}]
    set x2 [expr {$bar_x + $bar_half_width - 0.5}]
    set upper [expr {$bar_y + $terminal_y}]
    set lower [expr {$bar_y - $terminal_y}]
    vias 2 5 $x1 [expr {$upper - 0.1}] $x2 [expr {$upper + 0.1}]
    vias 2 5 $x1 [expr {$lower - 0.1}] $x2 [expr {$lower + 0.1}]
    rect m5 $x1 [expr {$upper - 0.3}] $x2 [lindex $rail 1]
    rect m5 $x1 [lindex $out_bus 0] $x2 [expr {$lower + 0.3}]

    # gn straight down past the bars
    lassign [main gate] g1 g2
    spine [list [expr {$x0 + $g1}] [expr {$x0 + $g2}]] $stack_bottom 0
    pin gn$index m3 [expr {$x0 + $g1}] $stack_bottom [expr {$x0 + $g2}] [expr {$stack_bottom + 0.5}]
    pin gp$index m3 [expr {$x0 + $g1}] [expr {$height - 0.5}] [expr {$x0 + $g2}] $height
}
set stack_width [expr {$segments * $width}]
rect m5 0 [lindex $out_bus 0] $stack_width [lindex $out_bus 1]
edge_pins 0
pin out m5 [expr {$stack_width - 1.0}] [lindex $out_bus 0] $stack_width [lindex $out_bus 1]
puts "output_stack: [format %.2f $stack_width] um x [format %.2f [expr {$height - $stack_bottom}]] um"
gds write build/layout/output_stack.gds
