# integrator1 from the kit's device generators, written to build/layout/integrator1.gds

drc off
units microns
set out build/layout
file mkdir $out
cellname create integrator1
load integrator1

source layout/paint.tcl

# Row placement
# Row A hangs below the routing channel and row B stands above it. Each device keeps room
# on its left for its own risers.

set row_top 0
set gap 3.0

# place an instance at the row cursor; returns its origin and bounding box
proc place {name reserve lift gen args} {
    put $name 0 0 $gen {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$::cursor + $reserve - $x1}]]
    if {$::side eq "up"} {
        set dy [grid [expr {$::row_line - $lift - $y2}]]
    } else {
        set dy [grid [expr {$::row_line + $lift - $y1}]]
    }
    move e $dx
    move n $dy
    select clear
    set ::cursor [expr {$x2 + $dx + $::gap}]
    set ::row_top [expr {max($::row_top, $y2 + $dy)}]
    return [list $dx $dy [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Routing channel
# Each net has a metal4 track in the lower channel (risers from row A) and in the upper one
# (risers from row B and Ci), and a metal3 link right of every riser joins the two. A riser
# is a straight metal3 strip from a terminal to its track, so metal2 bars and metal4 tracks
# cross it freely, and risers from above and below never meet.

set risers {}

proc riser {net x y from} {
    lappend ::risers [list $net $::side [grid $x] $y $from]
}

# tracks from the bottom of each channel
set lower {vss vdda vgp vgn rsp_end rsn_end tail d1n d1p cm1 t2 outp outn ibota vbn}
set upper {vss vdda inp inn rref_a rref_b rsp_end rsn_end test_mode test_mode_b vcm vmid ibota
           tail vbn d1n d1p cm1 zp zn outp outn cms cmfb cmx ctail vgp vgn fbn fbp}
set ports {inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda vss}

proc track_width {net} {
    return [expr {$net in {vss vdda} ? 2.0 : 0.7}]
}

set y 4.0
foreach net $lower {
    set track(up,$net) [expr {$y + [track_width $net] / 2.0}]
    set y [expr {$y + [track_width $net] + 0.7}]
}
set y [expr {$y + 2.0}]
foreach net $upper {
    set track(down,$net) [expr {$y + [track_width $net] / 2.0}]
    set y [expr {$y + [track_width $net] + 0.7}]
}
set row_a_top 0.0
set row_b_bottom [expr {$y + 3.0}]

proc channel {} {
    # group the starts of each riser
    set starts [dict create]
    foreach item $::risers {
        lassign $item net side x y from
        if {![info exists ::track($side,$net)]} {
            error "$net has no track for risers running $side"
        }
        dict lappend starts [list $net $side $x] [list $y $from]
    }

    set spans [dict create]
    set strips {}
    dict for {key points} $starts {
        lassign $key net side x
        set level $::track($side,$net)
        set ends [list $level]
        foreach point $points {
            lassign $point y from
            lappend ends $y
            stack $x $y $from m3
        }
        set bottom [tcl::mathfunc::min {*}$ends]
        set top [tcl::mathfunc::max {*}$ends]
        rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $top
        via via3 $x $level
        lappend strips [list $net $x $bottom $top]
        dict lappend spans "$side,$net" $x
    }

    # two risers of different nets must not meet
    foreach one $strips {
        foreach other $strips {
            lassign $one net x bottom top
            lassign $other net2 x2 bottom2 top2
            if {$net ne $net2 && abs($x - $x2) < 0.7 && $bottom < $top2 + 0.3 && $bottom2 < $top + 0.3} {
                error "risers of $net and $net2 meet near x = $x"
            }
        }
    }

    # links between the two tracks of a net, right of every riser
    set right [tcl::mathfunc::max {*}[lmap strip $strips {lindex $strip 1}]]
    set link [expr {$right + 3.0}]
    foreach net $::lower {
        if {[dict exists $spans "up,$net"] && [dict exists $spans "down,$net"]} {
            rect m3 [expr {$link - 0.2}] $::track(up,$net) [expr {$link + 0.2}] $::track(down,$net)
            via via3 $link $::track(up,$net)
            via via3 $link $::track(down,$net)
            dict lappend spans "up,$net" $link
            dict lappend spans "down,$net" $link
            set link [expr {$link + 1.2}]
        }
    }

    # tracks, with the port labels at their left ends
    set labelled {}
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        set level $::track($side,$net)
        set half [expr {[track_width $net] / 2.0}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        rect m4 $left [expr {$level - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$level + $half}]
        if {$net in $::ports && $net ni $labelled} {
            lappend labelled $net
            box values [grid [expr {$left + 0.2}]] [grid [expr {$level - 0.1}]] [grid [expr {$left + 0.4}]] [grid [expr {$level + 0.1}]]
            label $net c m4
            port make
        }
    }
    foreach net $::ports {
        if {$net ni $labelled} {error "port $net has no track"}
    }
}

# Multi-finger transistors
# The pattern alternates column nets and finger gates, {c0 g0 c1 g1 ... cN}. A finger whose
# gate and columns share one net is a dummy, tied at its outer column. A second gate net takes
# the bottom contacts. Gates shorter than 0.26 um get alternate top and bottom contacts from
# the generator, so one gate net is then strapped on both sides.

proc fet {name gen w l pattern body} {
    set fingers [expr {([llength $pattern] - 1) / 2}]
    # finger pitch and guard-ring offset of the kit's generator
    set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set alternate [expr {$l < 0.26}]
    set ring [expr {[string match *pfet* $gen] ? 0.83 : 0.785}]

    set columns {}
    set gates {}
    foreach {column gate} [lrange $pattern 0 end-1] {
        lappend columns $column
        lappend gates $gate
    }
    lappend columns [lindex $pattern end]

    set dummies {}
    set gate_nets {}
    for {set k 0} {$k < $fingers} {incr k} {
        set gate [lindex $gates $k]
        if {$gate eq [lindex $columns $k] && $gate eq [lindex $columns [expr {$k + 1}]]} {
            lappend dummies $k
        } elseif {$gate ni $gate_nets} {
            lappend gate_nets $gate
        }
    }
    set column_nets {}
    foreach net $columns {if {$net ni $column_nets} {lappend column_nets $net}}
    set nets $column_nets
    foreach net $gate_nets {if {$net ni $nets} {lappend nets $net}}

    lassign [place $name [expr {0.9 + [llength $nets]}] 0 $gen w $w l $l nf $fingers viagb 100] \
        cx cy left - right
    set start [expr {$cx - $fingers * $pitch / 2.0}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    foreach net $nets {
        set rise($net) [expr {$left - 0.6 - [lsearch $nets $net]}]
    }

    # source and drain bars
    # A finger too narrow for two bars takes both at its middle, the right column's bar
    # running out to a riser on the right.
    set count [llength $column_nets]
    set narrow [expr {$w < 2.4 && $count > 1}]
    if {$narrow && ($fingers > 1 || $count > 2)} {
        error "$name: a narrow device takes one finger"
    }
    set step [expr {$count > 1 && !$narrow ? ($w - 1.6) / ($count - 1) : 0}]
    foreach net $column_nets {
        set level($net) [expr {$count > 1 ? $top - 0.8 - [lsearch $column_nets $net] * $step : $cy}]
        if {$narrow} {set level($net) $cy}
        set reach($net) $start
    }
    for {set j 0} {$j <= $fingers} {incr j} {
        set net [lindex $columns $j]
        set x [expr {$start + $j * $pitch}]
        via via1 $x $level($net)
        set reach($net) $x
    }
    foreach net $column_nets {
        if {$narrow && $net eq [lindex $columns end]} {
            set x [expr {$right + 0.8}]
            rect m2 [expr {$reach($net) - 0.13}] [expr {$cy - 0.16}] [expr {$x + 0.185}] [expr {$cy + 0.16}]
            riser $net $x $cy m2
            continue
        }
        rect m2 [expr {$rise($net) - 0.185}] [expr {$level($net) - 0.16}] \
            [expr {$reach($net) + 0.13}] [expr {$level($net) + 0.16}]
        riser $net $rise($net) $level($net) m2
    }

    # gates
    if {[llength $gate_nets] > 2 || ([llength $gate_nets] > 1 && $alternate)} {
        error "$name: gate nets $gate_nets cannot be strapped"
    }
    set bars [dict create]
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k in $dummies} continue
        set net [lindex $gates $k]
        if {$alternate} {
            set on_top [expr {$k % 2 == 1}]
        } else {
            set on_top [expr {$net eq [lindex $gate_nets 0]}]
        }
        set y [expr {$on_top ? $top + 0.32 : $bottom - 0.32}]
        set x [expr {$start + ($k + 0.5) * $pitch}]
        via via1 $x $y
        dict set bars [list $net $y] $x
    }
    # A lone short finger gets a gate contact on both sides; the idle one needs metal1 area.
    if {$alternate && $fingers == 1} {
        set x [expr {$start + 0.5 * $pitch}]
        rect m1 [expr {$x - 0.145}] [expr {$top + 0.205}] [expr {$x + 0.145}] [expr {$top + 0.65}]
    }
    dict for {key x} $bars {
        lassign $key net y
        rect m2 [expr {$rise($net) - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        riser $net $rise($net) $y m2
    }

    # dummy gates tied to their outer columns
    foreach k $dummies {
        if {$k == 0} {
            set x $start
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.3}] [expr {$x + 0.6}] [expr {$top + 0.39}]
        } elseif {$k == $fingers - 1} {
            set x [expr {$start + $fingers * $pitch}]
            rect m1 [expr {$x - 0.6}] [expr {$top - 0.3}] [expr {$x + 0.115}] [expr {$top + 0.39}]
        } else {
            error "$name: dummy finger $k is not at an end"
        }
    }

    riser $body [expr {$start + $fingers * $pitch + 0.35}] [expr {$bottom - $ring}] m1
}

# Poly resistor array
# One generator array, so every unit has the same orientation and end contacts. Bottom ends
# named in local are joined under the array.

proc resistors {name l tops bottoms local} {
    set units [llength $tops]
    set lift [expr {[llength $local] > 0 ? 2.0 + [llength $local] : 0}]
    lassign [place $name 0 $lift sky130::sky130_fd_pr__res_high_po_1p41 l $l nx $units viagl 100] cx cy
    set end [expr {$l / 2.0 + 0.9975}]
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$cx + ($i - ($units - 1) / 2.0) * 1.89}]
        riser [lindex $tops $i] [expr {$x - 0.4}] [expr {$cy + $end}] m1
        set net [lindex $bottoms $i]
        if {$net in $local} {
            set y [expr {$cy - $l / 2.0 - 3.6 - [lsearch $local $net]}]
            rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$cy - $end}]
            via via1 $x $y
            lappend joined($net) $x
        } else {
            riser $net [expr {$x + 0.4}] [expr {$cy - $end}] m1
        }
    }
    foreach net $local {
        set y [expr {$cy - $l / 2.0 - 3.6 - [lsearch $local $net]}]
        rect m2 [expr {[tcl::mathfunc::min {*}$joined($net)] - 0.13}] [expr {$y - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$joined($net)] + 0.13}] [expr {$y + 0.16}]
    }
    set x [expr {$cx - ($units + 1) / 2.0 * 1.89 + 0.62}]
    riser vss $x [expr {$cy - $l / 2.0}] m1
}

# Folded res_high_po_0p35, both ends at the bottom
# Magic measures legs * l less 4.16 plus 0.13 a bend, so l is set from the schematic's length.
proc snake {name length legs a b} {
    set l [expr {round(($length + 4.16 - 0.13 * ($legs - 1)) / $legs * 100) / 100.0}]
    lassign [place $name 0 0 sky130::sky130_fd_pr__res_high_po_0p35 l $l nx $legs snake 1 viagb 100] cx cy
    set first [expr {$cx - ($legs - 1) / 2.0 * 0.83}]
    set last [expr {$cx + ($legs - 1) / 2.0 * 0.83}]
    set y [expr {$cy - $l / 2.0 + 1.08}]
    riser $a $first $y li
    riser $b $last $y li
    riser vss [expr {$last + 0.74}] [expr {$cy - $l / 2.0 - 0.565}] m1
}

# MIM unit, top plate out through a metal4 stub
# The via3 sits 1.8 um below the plate, because unrelated metal3 must keep 1.34 um from capm.
proc mim {name size top bottom} {
    lassign [place $name 0 0 sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size] cx cy
    set edge [expr {$cy - $size / 2.0}]
    set x [expr {$cx - $size / 4.0}]
    rect m4 [expr {$x - 0.3}] [expr {$edge - 2.0}] [expr {$x + 0.3}] [expr {$edge + 0.6}]
    riser $top $x [expr {$edge - 1.8}] m4
    riser $bottom [expr {$cx + $size / 4.0}] [expr {$edge - 0.1}] m3
}

# Row A: OTA1 devices that carry the signal

set side up
set row_line $row_a_top
set cursor 0

# first-stage loads, two fingers to a drain in ABBAAB order (A = XM3 on d1n, B = XM4 on d1p)
set pattern {vss}
foreach unit {A B B A A B} {
    set drain [expr {$unit eq "A" ? "d1n" : "d1p"}]
    lappend pattern cm1 $drain cm1 vss
}
fet xm34 sky130::sky130_fd_pr__nfet_01v8 25 20 $pattern vss

# input pair, 24 fingers a side in ABBA pairs between dummies (A = XM1 on vgp, B = XM2 on vgn)
set pattern {tail tail tail}
foreach unit {A B B A A B B A A B B A A B B A A B B A A B B A} {
    if {$unit eq "A"} {lappend pattern vgp d1n vgp tail} else {lappend pattern vgn d1p vgn tail}
}
lappend pattern tail tail
fet xm12 sky130::sky130_fd_pr__pfet_01v8_lvt 10 2 $pattern vdda

# second-stage pair on the shared tail t2, laid out as the input pair
set pattern {t2 t2 t2}
foreach unit {A B B A A B B A A B B A A B B A A B B A A B B A} {
    if {$unit eq "A"} {lappend pattern d1n outp d1n t2} else {lappend pattern d1p outn d1p t2}
}
lappend pattern t2 t2
fet xm56 sky130::sky130_fd_pr__nfet_01v8_lvt 10 2 $pattern vss

# second-stage tail
set pattern {vss}
for {set k 0} {$k < 32} {incr k} {lappend pattern vbn t2 vbn vss}
fet xm16 sky130::sky130_fd_pr__nfet_01v8 10 1 $pattern vss

# bleeds across the series switches, at the end of row A for want of room in row B
snake xrbp 1004 40 rsp_end vgp
snake xrbn 1004 40 rsn_end vgn
set row_a_right $cursor

# Row B: resistors, small capacitors, bias and common-mode devices

set side down
set row_line $row_b_bottom
set cursor 4.0

# Rs (P1 P2 on inp, N1 N2 on inn) and Rref (R1 R2) with a dummy at each end
resistors rs 33.53 {vss inp inn rref_a rref_a rsn_end rsp_end vss} {vss rsp rsn rref_b rref_b rsn rsp vss} {rsp rsn}

# series switches in ABBA order, XMSP (A) and XMSN (B) two fingers a unit
# The two switches share no source or drain, so the row is three diffusions on one gate track.
fet xmsp1 sky130::sky130_fd_pr__nfet_01v8 10 0.15 {vgp test_mode_b rsp_end test_mode_b vgp} vss
fet xmsn sky130::sky130_fd_pr__nfet_01v8 10 0.15 \
    {vgn test_mode_b rsn_end test_mode_b vgn test_mode_b rsn_end test_mode_b vgn} vss
fet xmsp2 sky130::sky130_fd_pr__nfet_01v8 10 0.15 {vgp test_mode_b rsp_end test_mode_b vgp} vss

# test-mode ties of the Rs ends (XMTP, XMTN) and keepers of the virtual grounds (XMKP, XMKN)
fet xmt sky130::sky130_fd_pr__nfet_01v8 4 0.15 {rsp_end test_mode vcm test_mode rsn_end} vss
fet xmkp sky130::sky130_fd_pr__nfet_01v8 0.42 1 {vgp test_mode vcm} vss
fet xmkn sky130::sky130_fd_pr__nfet_01v8 0.42 1 {vgn test_mode vcm} vss

# switch gate inverter
fet xmip sky130::sky130_fd_pr__pfet_01v8 1 0.15 {vdda test_mode test_mode_b} vdda
fet xmin sky130::sky130_fd_pr__nfet_01v8 0.5 0.15 {vss test_mode test_mode_b} vss

snake xrl1 1004 20 d1n cm1
snake xrl2 1004 20 d1p cm1
snake xrcm1 602.1 12 outp cms
snake xrcm2 602.1 12 outn cms
resistors xrz 7.07 {outp outn} {zp zn} {}

mim xcl1 14 d1n cm1
mim xcl2 14 d1p cm1
mim xcc1a 25.41 zp d1n
mim xcc1b 25.41 zp d1n
mim xcc2a 25.41 zn d1p
mim xcc2b 25.41 zn d1p
mim xccm1 14 outp cms
mim xccm2 14 outn cms

# bias mirror from ibota: XM14 (one finger), XMB (four) and XMT (eight)
set pattern {vbn ibota vdda}
foreach unit {T B T T B T} {
    if {$unit eq "T"} {lappend pattern ibota tail ibota vdda} else {lappend pattern ibota ibota ibota vdda}
}
fet xmbias sky130::sky130_fd_pr__pfet_01v8_lvt 10 2 $pattern vdda

set pattern {vdda}
foreach unit {A B B A A B} {
    if {$unit eq "A"} {lappend pattern cmfb outp cmfb vdda} else {lappend pattern cmfb outn cmfb vdda}
}
fet xm78c sky130::sky130_fd_pr__pfet_01v8_lvt 8.885 1 $pattern vdda
fet xm1112 sky130::sky130_fd_pr__pfet_01v8_lvt 8 1 {vdda cmfb cmfb cmfb vdda cmx cmx cmx vdda} vdda
fet xm910 sky130::sky130_fd_pr__nfet_01v8_lvt 10 1 {ctail vmid cmfb vmid ctail cms cmx cms ctail} vss
fet xm13 sky130::sky130_fd_pr__nfet_01v8 16 1 {vss vbn ctail vbn vss vbn ctail vbn vss} vss
fet xm15 sky130::sky130_fd_pr__nfet_01v8 8 1 {vss vbn vbn vbn vss} vss

# second-stage top sources
set pattern {vdda}
foreach unit {A B B A A B B A A B B A} {
    if {$unit eq "A"} {lappend pattern ibota outp ibota vdda} else {lappend pattern ibota outn ibota vdda}
}
fet xm78 sky130::sky130_fd_pr__pfet_01v8_lvt 11.11 2 $pattern vdda
set row_b_right $cursor
puts "row A ends at $row_a_right, row B at $row_b_right"

# Ci arrays
# Sixteen columns of seven 30 um units, A (XCI1, vgp to fbn) and B (XCI2, vgn to fbp),
# interleaved ABBA so that both sides share one centroid, between two dummy columns on vss.
# The top plates go to the virtual grounds, the high-impedance side, and the bottom plates'
# larger parasitic to the substrate hangs on the OTA outputs, which drive it.
# Every unit is drawn with a contact strip of 2% (ccov) under its top-plate metal4. Magic
# counts metal4 over metal3 through capm, which in silicon is screened by the top plate
# itself: 79 fF a unit across the plates at full coverage, 5.5 fF at 2%.

set rows 7
set pitch 34.0
set height [expr {$rows * 31.6}]
set ci_bottom [expr {$row_top + 12.0}]
set cy [expr {$ci_bottom + $height / 2.0}]
set ci_left 0.0
set columns {D A B B A A B B A A B B A A B B A D}
set ci_right [expr {$ci_left + ([llength $columns] - 1) * $pitch + 31.86}]
set upper_edge [expr {$cy + $height / 2.0}]
set lower_edge [expr {$cy - $height / 2.0}]

# virtual-ground risers between row B and the right dummy
set vgp_x [expr {$ci_right - $pitch - 8.0}]
set vgn_x [expr {$vgp_x + 1.5}]
if {$row_b_right > $vgp_x - 2.0} {error "row B reaches the virtual-ground risers"}

# metal3 jump under a metal4 strap
proc jump {x from to} {
    via via3 $x $from
    rect m3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $to
    via via3 $x $to
}

set i 0
foreach column $columns {
    set cx [expr {$ci_left + 15.93 + $i * $pitch}]
    put ci$i $cx $cy sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny $rows ccov 2
    switch $column {
        A {
            rect m4 [expr {$cx + 15.41}] [expr {$upper_edge - 0.3}] [expr {$cx + 15.93}] [expr {$upper_edge + 3.6}]
            rect m4 [expr {$cx - 0.99}] [expr {$lower_edge - 3.6}] [expr {$cx - 0.47}] [expr {$lower_edge + 0.3}]
            lappend a_columns $cx
        }
        B {
            rect m4 [expr {$cx + 15.41}] [expr {$upper_edge - 0.3}] [expr {$cx + 15.93}] [expr {$upper_edge + 1.6}]
            jump [expr {$cx + 15.67}] [expr {$upper_edge + 1.4}] [expr {$upper_edge + 6.1}]
            rect m4 [expr {$cx - 0.99}] [expr {$lower_edge - 1.4}] [expr {$cx - 0.47}] [expr {$lower_edge + 0.3}]
            jump [expr {$cx - 0.73}] [expr {$lower_edge - 1.4}] [expr {$lower_edge - 6.5}]
            lappend b_columns $cx
        }
        D {
            # both plates tied under the column
            rect m4 [expr {$cx - 0.99}] [expr {$lower_edge - 1.3}] [expr {$cx - 0.47}] [expr {$lower_edge + 0.3}]
            rect m4 [expr {$cx + 15.41}] [expr {$lower_edge - 1.3}] [expr {$cx + 15.93}] [expr {$lower_edge + 0.3}]
            set edge [expr {$i == 0 ? $ci_left - 5.0 : $ci_right + 5.0}]
            rect m4 [expr {min($edge, $cx - 0.99)}] [expr {$lower_edge - 1.3}] \
                [expr {max($edge, $cx + 15.93)}] [expr {$lower_edge - 0.3}]
            riser vss $edge [expr {$lower_edge - 0.8}] m4
        }
    }
    incr i
}

# Each side's two plates join along opposite edges: bottom plates along the top edge, fbn
# and then fbp beyond it, top plates along the bottom edge, vgp and then vgn. The bottom plates
# drop at the sides, fbn on the right and fbp on the left so that both straps are about as
# long, and the top plates right of row B, so the virtual grounds run beside no bottom plate.
rect m4 [expr {[lindex $a_columns 0] + 15.41}] [expr {$upper_edge + 2.6}] [expr {$ci_right + 2.5}] [expr {$upper_edge + 3.6}]
riser fbn [expr {$ci_right + 2.0}] [expr {$upper_edge + 3.1}] m4
rect m4 [expr {$ci_left - 2.5}] [expr {$upper_edge + 5.6}] [expr {[lindex $b_columns end] + 15.93}] [expr {$upper_edge + 6.6}]
riser fbp [expr {$ci_left - 2.0}] [expr {$upper_edge + 6.1}] m4

rect m4 [expr {[lindex $a_columns 0] - 0.99}] [expr {$lower_edge - 3.6}] [expr {$vgp_x + 0.5}] [expr {$lower_edge - 2.6}]
riser vgp $vgp_x [expr {$lower_edge - 3.1}] m4
rect m4 [expr {[lindex $b_columns 0] - 0.99}] [expr {$lower_edge - 7.0}] [expr {$vgn_x + 0.5}] [expr {$lower_edge - 6.0}]
riser vgn $vgn_x [expr {$lower_edge - 6.5}] m4

channel

select top cell
puts "integrator1 bounding box: [box values]"
gds write $out/integrator1.gds
quit -noprompt

# Design notes
# - A via1 contact that lost 5 nm to rounding came out with no cut. LVS still matched because
#   other columns carried the net, and DRC found the bare pads. Via centres are now snapped.
# - The first MIM risers put their via3 1.2 um from the plate, under capm.11's 1.34 um.
# - Magic found 4.49 pF from vgp to fbn besides the Ci model on the drawing of commit 970b00a,
#   which put a1 4.2% low in the extracted loop. Magic places capm after metal4 in its plane
#   order when it extracts, so it counts each unit's top-plate metal4 over the bottom-plate
#   metal3 as if capm were not between them: 79.0 fF a unit at the generator's full contact
#   coverage (one unit extracted alone), 4.44 pF over the 56 units. The other 52 fF came from
#   the vgp riser and strap running beside the fbn riser and strap. In silicon the top plate
#   screens that metal4, so the units now have a 2% contact strip (5.5 fF a unit), and the
#   virtual grounds leave the array along the edge away from the bottom plates' straps. On
#   commit bc9b38a Magic finds 318 fF from vgp to fbn, 316 fF of it inside the units, and
#   2 fF from vgp to fbp (27 fF before). The dc bench at tt then fitted a1_dac = 0.23687 on
#   that extraction against 0.23794 on the schematics at vicm = 0.6, 0.45% low.
# - Both outer columns were A columns facing the open substrate, so fbn had 821 fF to vss
#   against 801 fF on fbp. With a dummy column on vss at each end it is 898 against 889 fF
#   on commit bc9b38a. The outer A columns face a vss dummy where every B column faces an
#   active column, and the straps differ in length, so a few femtofarads remain.
# - The lone short fingers of the switch-gate inverter have an idle gate contact on the far
#   side, whose metal1 alone failed met1.6 (0.067 um2). It gets a pad, kept 0.2 um from the
#   source and drain metal after a first pad failed met1.2.
# - The crossed-legs fault patch stopped applying once the second Rs units' tops moved to the
#   series switches. It now swaps rsp_end and rsn_end and still fails LVS.
