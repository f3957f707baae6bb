# Paint, contact and placement helpers of the cell scripts

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# cut: lower and upper metal, contact half size, pad half width and height
# The via1 pads reach 0.03 past the contact in y, because Magic wants that much more metal
# in one direction and the generator's finger stripes are narrower than the contact.
array set cuts {
    mcon {li m1 0.085 0.145 0.145}
    via1 {m1 m2 0.13 0.13 0.16}
    via2 {m2 m3 0.185 0.185 0.185}
    via3 {m3 m4 0.19 0.19 0.19}
}

proc via {cut x y} {
    lassign $::cuts($cut) lower upper half pad_x pad_y
    # A contact that loses 5 nm to rounding gets no cut, so the centre is snapped first.
    set x [grid $x]
    set y [grid $y]
    foreach layer [list $lower $upper] {
        if {$layer eq "li"} {
            rect li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $pad_x}] [expr {$y - $pad_y}] [expr {$x + $pad_x}] [expr {$y + $pad_y}]
        }
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y from to} {
    set metals {li m1 m2 m3 m4}
    set between {mcon via1 via2 via3}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first > $last} {lassign [list $first $last] last first}
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $between $level] $x $y
    }
}

# Placement
# Generated devices are cached by their parameters, so repeated units share one cell.

set cursor 0
set generated {}

proc generate {gen args} {
    set key [concat $gen $args]
    if {![dict exists $::generated $key]} {
        units internal
        dict set ::generated $key [magic::gencell_makecell $gen {*}$args]
        units microns
    }
    return [dict get $::generated $key]
}

proc put {name x y gen args} {
    box values 0 0 0 0
    getcell [generate $gen {*}$args] child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
}
