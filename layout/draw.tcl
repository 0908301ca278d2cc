# PAINTING
# Coordinates are microns on the 5 nm grid.

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Vias from metal level "from" up to "to" in one box. The kit's procedures add each via's
# metal surround (the lower metal grows east and west, the upper one north and south), and
# they read the box in internal units.
proc vias {from to x1 y1 x2 y2} {
    set units [units]
    for {set level $from} {$level < $to} {incr level} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        units internal
        if {$level == 1} {
            sg13g2::via1_draw horz
        } else {
            sg13g2::via${level}_draw
        }
        units {*}$units
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES
# A MOS device is one generated cell of fingers in rows, inside its own guard ring. The
# generator centres it on its origin, and the dictionary returned holds what the wiring needs.
# Finger pitch and row pitch follow the kit's rules in sg13g2::ruleset: a contact centre sits
# gate_to_diffcont from the gate, and rows are the poly extent plus poly spacing apart.
proc mos {kind size {extra {}}} {
    dict with size {}
    set finger_width [expr {double($w) / $fingers}]
    if {$fingers % $rows != 0} {
        error "$kind: $fingers fingers do not fill $rows rows"
    }
    set per_row [expr {$fingers / $rows}]
    set cell [magic::gencell_makecell sg13g2::$kind w $finger_width l $l nf $per_row m $rows \
        guard 1 full_metal 1 conn_gates 1 topc 1 botc 1 viagate 100 viasrc 0 viadrn 0 doports 0 {*}$extra]

    set rules $sg13g2::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set poly_height [expr {$finger_width + 2 * ([dict get $rules gate_to_polycont] \
        + [dict get $rules poly_surround] + [dict get $rules contact_size] / 2.0)}]
    set row_pitch [expr {$poly_height + [dict get $rules poly_spacing] + 0.02}]
    set core_height [expr {($rows - 1) * $row_pitch + $poly_height}]
    set ring_y [expr {$core_height / 2.0 + [dict get $rules diff_gate_space] \
        + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set ring_x [expr {$per_row * $pitch / 2.0 + [dict get $rules diff_spacing] \
        + 2 * [dict get $rules diff_surround] + [dict get $rules contact_size]}]
    lassign [cell_box $cell] x1 y1 x2 y2
    return [dict create cell $cell per_row $per_row rows $rows finger_width $finger_width \
        pitch $pitch row_pitch $row_pitch ring_x $ring_x ring_y $ring_y \
        half_width [expr {max(-$x1, $x2)}] half_height [expr {max(-$y1, $y2)}]]
}

# A device of one finger keeps the generator's own vias: metal2 over both contact columns and a
# metal2 pad on each gate contact.
proc mos_single {kind size {extra {}}} {
    dict with size {}
    if {$fingers != 1} {
        error "$kind: mos_single draws one finger"
    }
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 guard 1 full_metal 1 \
        conn_gates 0 topc 1 botc 1 viagate 100 viasrc 100 viadrn 100 doports 0 {*}$extra]

    set rules $sg13g2::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set gate_y [expr {$w / 2.0 + [dict get $rules gate_to_polycont]}]
    set poly_height [expr {$w + 2 * ([dict get $rules gate_to_polycont] \
        + [dict get $rules poly_surround] + [dict get $rules contact_size] / 2.0)}]
    set ring_y [expr {$poly_height / 2.0 + [dict get $rules diff_gate_space] \
        + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set ring_x [expr {$pitch / 2.0 + [dict get $rules diff_spacing] \
        + 2 * [dict get $rules diff_surround] + [dict get $rules contact_size]}]

    # Half height of the metal2 on a contact column. The generator shortens the via by 0.21 um
    # on gates under 0.42 um, to keep it clear of the gate pads.
    set contact_height [expr {$w - 2 * [dict get $rules diff_surround]}]
    set via_height [expr {$l < 0.42 && $w >= 0.58 ? $contact_height - 0.22 : $contact_height - 0.01}]
    set column_half [expr {max($via_height, [dict get $rules via_size]) / 2.0 + 0.045}]
    lassign [cell_box $cell] x1 y1 x2 y2
    return [dict create cell $cell per_row 1 rows 1 finger_width $w pitch $pitch gate_y $gate_y \
        ring_x $ring_x ring_y $ring_y column_half $column_half \
        half_width [expr {max(-$x1, $x2)}] half_height [expr {max(-$y1, $y2)}]]
}

# The terminal_y of a resistor is the centre of the generator's contact rows from its middle.
proc resistor {kind size} {
    dict with size {}
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l m 1 nx 1 bar 0 guard 0 doports 0]
    lassign [cell_box $cell] x1 y1 x2 y2
    return [dict create cell $cell half_width [expr {max(-$x1, $x2)}] half_height [expr {max(-$y1, $y2)}] \
        terminal_y [snap [expr {$l / 2.0 + 0.24}]]]
}

proc cell_box {cell} {
    set here [cellname list self]
    load $cell
    select top cell
    set found [box values]
    select clear
    load $here
    return [lmap value $found {expr {$value}}]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# DEVICE WIRING
# Every row gets two metal2 straps: the drain strap over the upper half of the fingers, on the
# inner contact columns, and the source strap over the lower half, on the outer ones, so that
# the drain has the smaller junction. Spines are metal3 slots {x1 x2} running over the device.

proc rows_of {device y} {
    dict with device {}
    set centres {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend centres [expr {$y + ($row - ($rows - 1) / 2.0) * $row_pitch}]
    }
    return $centres
}

proc strap_span {device} {
    set reach [expr {[dict get $device finger_width] / 2.0 - 0.3}]
    if {$reach < 0.6} {
        error "fingers of [dict get $device finger_width] um are too narrow for straps"
    }
    return [list 0.3 $reach]
}

# The generator's metal2 gate bar is narrower between its vias than on them, and at the hv
# PMOS pitch the notches are under the metal2 spacing (M2.b), so the bar is painted over whole.
proc straps {device x y} {
    dict with device {}
    lassign [strap_span $device] near far
    set gate_offset [expr {$finger_width / 2.0 + [dict get $sg13g2::ruleset gate_to_polycont]}]
    set left [expr {$x - $per_row * $pitch / 2.0}]
    foreach centre [rows_of $device $y] {
        for {set column 0} {$column <= $per_row} {incr column} {
            set strip [expr {$left + $column * $pitch}]
            set side [expr {$column % 2 ? 1 : -1}]
            vias 1 2 [expr {$strip - 0.1}] [expr {$centre + $side * $near}] \
                [expr {$strip + 0.1}] [expr {$centre + $side * $far}]
        }
        foreach side {1 -1} {
            rect m2 [expr {$left - 0.1}] [expr {$centre + $side * ($near - 0.045)}] \
                [expr {$left + $per_row * $pitch + 0.1}] [expr {$centre + $side * ($far + 0.045)}]
            set bar [expr {$centre + $side * $gate_offset}]
            rect m2 $left [expr {$bar - 0.145}] [expr {$left + $per_row * $pitch}] [expr {$bar + 0.145}]
        }
    }
}

proc inside_straps {device x slot} {
    dict with device {}
    lassign $slot x1 x2
    set reach [expr {$per_row * $pitch / 2.0}]
    if {$x1 < $x - $reach || $x2 > $x + $reach} {
        error "slot $slot is not over every finger of [dict get $device cell]"
    }
}

# Vias from the drain ("drain") or source ("source") straps of every row up to a spine.
proc tap {device x y terminal slot} {
    inside_straps $device $x $slot
    lassign $slot x1 x2
    lassign [strap_span $device] near far
    set side [expr {$terminal eq "drain" ? 1 : -1}]
    foreach centre [rows_of $device $y] {
        vias 2 3 [expr {$x1 + 0.05}] [expr {$centre + $side * ($near + 0.05)}] \
            [expr {$x2 - 0.05}] [expr {$centre + $side * ($far - 0.05)}]
    }
}

# Vias from both gate bars of every row up to a spine.
proc gate_tap {device x y slot} {
    inside_straps $device $x $slot
    lassign $slot x1 x2
    set offset [expr {[dict get $device finger_width] / 2.0 + [dict get $sg13g2::ruleset gate_to_polycont]}]
    foreach centre [rows_of $device $y] {
        foreach side {1 -1} {
            set bar [expr {$centre + $side * $offset}]
            vias 2 3 [expr {$x1 + 0.05}] [expr {$bar - 0.1}] [expr {$x2 - 0.05}] [expr {$bar + 0.1}]
        }
    }
}

# The guard ring's metal1 is only a contact wide, so a via needs a tab of metal1 pushed out
# from the ring. The tab keeps the via's metal2 clear of the gate bar inside the ring, and it
# stays under 1 um long so that the widened ring needs only the plain spacing to that bar (M1.e).
proc ring_tap {device x y slot} {
    lassign $slot x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {$middle - 0.45}]
    set x2 [expr {$middle + 0.45}]
    set ring [dict get $device ring_y]
    foreach side {1 -1} {
        set edge [expr {$y + $side * $ring}]
        rect m1 $x1 [expr {min($edge - $side * 0.08, $edge + $side * 0.55)}] \
            $x2 [expr {max($edge - $side * 0.08, $edge + $side * 0.55)}]
        vias 1 3 [expr {$x1 + 0.1}] [expr {min($edge + $side * 0.3, $edge + $side * 0.5)}] \
            [expr {$x2 - 0.1}] [expr {max($edge + $side * 0.3, $edge + $side * 0.5)}]
    }
}

proc ring_reach {device y} {
    set ring [dict get $device ring_y]
    return [list [expr {$y - $ring - 0.55}] [expr {$y + $ring + 0.55}]]
}

proc strap_reach {device y terminal} {
    lassign [strap_span $device] near far
    set centres [rows_of $device $y]
    if {$terminal eq "drain"} {
        return [list [expr {[lindex $centres 0] + $near}] [expr {[lindex $centres end] + $far}]]
    }
    return [list [expr {[lindex $centres 0] - $far}] [expr {[lindex $centres end] - $near}]]
}

proc gate_reach {device y} {
    set offset [expr {[dict get $device finger_width] / 2.0 + [dict get $sg13g2::ruleset gate_to_polycont] + 0.145}]
    set centres [rows_of $device $y]
    return [list [expr {[lindex $centres 0] - $offset}] [expr {[lindex $centres end] + $offset}]]
}

# ROUTING

proc spine {slot y1 y2} {
    lassign $slot x1 x2
    rect m3 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

proc band_vias {slot band} {
    lassign $slot x1 x2
    lassign $band y1 y2
    vias 3 4 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
