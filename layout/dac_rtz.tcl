# dac_rtz from the kit's device generators, written to build/layout/dac_rtz.gds

drc off
units microns
set out build/layout
file mkdir $out
cellname create dac_rtz
load dac_rtz

source layout/paint.tcl

# Row placement
# Row A hangs below the routing channel and row B stands above it. Each device keeps room
# on its left for its own risers.

set gap 1.5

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
    return [list $dx $dy [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Routing channel
# Each net has a metal4 track in the lower channel (risers from row A) and in the upper one
# (risers from row B), and a metal3 link right of every riser joins the two. A riser is a
# straight metal3 strip from a terminal to its track. Local nets of neighbouring devices
# share a track level, each on its own stretch.

set risers {}

proc riser {net x y from} {
    lappend ::risers [list $net $::side [grid $x] $y $from]
}

set sources {ps1 ps2 ps3 ps4 ps9 ps5 ps6 ps7 ps8}
set sinks {ns1 ns2 ns3 ns4 ns9 ns5 ns6 ns7 ns8}
set lower [list vss vdda vbp_filtered pc pc9 $sources pd pd9 vbpc ibdac vbpcd vbn vbnc \
    {spd spb spw spwd} vbn_filtered vbnc_filtered release_p release_n]
set upper [list vss vdda vbn_filtered nc nc9 $sinks vbnc_filtered nd nd9 vgp vgn vcm pd pd9 \
    gp gn gz gt gtz dp dn dz test_mode dpb dnb dzb tmb rst_n rst_b {snd snwd snw} \
    release_p release_n vbn vbnc vbpc]
set ports {vgp vgn dp dn dz test_mode rst_n ibdac vcm vdda vss}

proc track_width {net} {
    return [expr {$net in {vss vdda} ? 2.0 : 0.5}]
}

set y 4.0
foreach level $lower {
    set width [track_width [lindex $level 0]]
    foreach net $level {set track(up,$net) [expr {$y + $width / 2.0}]}
    set y [expr {$y + $width + 0.45}]
}
set y [expr {$y + 2.0}]
foreach level $upper {
    set width [track_width [lindex $level 0]]
    foreach net $level {set track(down,$net) [expr {$y + $width / 2.0}]}
    set y [expr {$y + $width + 0.45}]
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
    foreach net [concat {*}$::lower] {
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
    set stretches [dict create]
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        set level $::track($side,$net)
        set half [expr {[track_width $net] / 2.0}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {[dict exists $stretches $level]} {
            foreach other [dict get $stretches $level] {
                lassign $other net2 left2 right2
                if {$left < $right2 + 0.3 && $left2 < $right + 0.3} {
                    error "tracks of $net and $net2 overlap"
                }
            }
        }
        dict lappend stretches $level [list $net $left $right]
        rect m4 $left [expr {$level - $half}] $right [expr {$level + $half}]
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
    foreach {side levels} [list up $::lower down $::upper] {
        foreach net [concat {*}$levels] {
            if {![dict exists $spans "$side,$net"]} {error "track of $net running $side is unused"}
        }
    }
}

# Multi-finger transistors
# The pattern alternates column nets and finger gates, {c0 g0 c1 g1 ... cN}. A column named
# "." is left open, which makes a series chain of the fingers on either side. A finger whose
# gate and columns share one net is a dummy, tied at its outer column. A second gate net takes
# the bottom contacts. Gates shorter than 0.26 um get alternate top and bottom contacts from
# the generator, so one gate net is then strapped on both sides. Returns the x of the body
# riser.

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
    foreach net $columns {if {$net ni [concat $column_nets .]} {lappend column_nets $net}}
    set nets $column_nets
    foreach net $gate_nets {if {$net ni $nets} {lappend nets $net}}

    lassign [place $name [expr {0.9 + [llength $nets]}] 0 $gen w $w l $l nf $fingers viagb 100] \
        cx cy left
    set start [expr {$cx - $fingers * $pitch / 2.0}]
    set top [expr {$cy + $w / 2.0}]
    set bottom [expr {$cy - $w / 2.0}]
    foreach net $nets {
        set rise($net) [expr {$left - 0.6 - [lsearch $nets $net]}]
    }

    # source and drain bars
    # A finger too narrow for two bars takes both at its centre, the right one led out to a
    # riser beyond the guard ring.
    set count [llength $column_nets]
    set narrow [expr {$w < 2.5 && $count > 1}]
    if {$narrow && [lsearch -all -not $columns .] ne [list 0 $fingers]} {
        error "$name: narrow fingers can be reached at the outer columns only"
    }
    set step [expr {$count > 1 && !$narrow ? ($w - 1.6) / ($count - 1) : 0}]
    foreach net $column_nets {
        set level($net) [expr {$step > 0 ? $top - 0.8 - [lsearch $column_nets $net] * $step : $cy}]
        set reach($net) $start
    }
    for {set j 0} {$j <= $fingers} {incr j} {
        set net [lindex $columns $j]
        if {$net eq "."} continue
        set x [expr {$start + $j * $pitch}]
        via via1 $x $level($net)
        set reach($net) $x
    }
    set body_x [expr {$start + $fingers * $pitch + 0.35}]
    foreach net $column_nets {
        if {$narrow && $net eq [lindex $columns end]} {
            set x [expr {$body_x + 0.9}]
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
    # Gates under 0.5 um get contact pads too small for metal1 alone, so a single gate net
    # takes both ends of every finger that has them.
    set bars [dict create]
    for {set k 0} {$k < $fingers} {incr k} {
        if {$k in $dummies} continue
        set net [lindex $gates $k]
        if {$alternate && $fingers > 1} {
            set sides [expr {$k % 2 == 1}]
        } elseif {$l < 0.5 && [llength $gate_nets] == 1} {
            set sides {1 0}
        } else {
            set sides [expr {$net eq [lindex $gate_nets 0]}]
        }
        foreach on_top $sides {
            set y [expr {$on_top ? $top + 0.32 : $bottom - 0.32}]
            set x [expr {$start + ($k + 0.5) * $pitch}]
            via via1 $x $y
            dict set bars [list $net $y] $x
        }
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

    riser $body $body_x [expr {$bottom - $ring}] m1
    return $body_x
}

# Straight poly resistor
# The near end faces the channel. The far end is joined to the guard ring on metal1 when it
# is vss, else carried on metal2 to a riser at far_x.
proc resistor {name gen l near far {far_x {}}} {
    set wide [string match *1p41 $gen]
    set half [expr {$wide ? 0.655 : 0.125}]
    set ring [expr {$wide ? 1.27 : 0.74}]
    lassign [place $name 0 0 $gen l $l nx 1 viagr 100] cx cy
    set end [expr {$l / 2.0 + 0.9975}]
    set toward [expr {$::side eq "up" ? 1 : -1}]
    set far_y [expr {$cy - $toward * $end}]
    riser $near $cx [expr {$cy + $toward * $end}] m1
    if {$far eq "vss"} {
        rect m1 [expr {$cx + $half - 0.1}] [expr {$far_y - 0.2}] [expr {$cx + $ring}] [expr {$far_y + 0.2}]
    } else {
        via via1 $cx $far_y
        rect m2 [expr {min($far_x, $cx) - 0.185}] [expr {$far_y - 0.16}] \
            [expr {max($far_x, $cx) + 0.185}] [expr {$far_y + 0.16}]
        riser $far $far_x $far_y m2
    }
    riser vss [expr {$cx + $ring}] $cy m1
}

# Folded res_high_po_0p35, both ends at the bottom
# Magic measures legs * l less 4.16 plus 0.13 a bend, so l is set from the schematic's length.
proc snake {name length legs a b} {
    if {$legs % 2} {error "$name: an odd number of legs puts the ends on opposite sides"}
    set l [expr {round(($length + 4.16 - 0.13 * ($legs - 1)) / $legs * 100) / 100.0}]
    lassign [place $name 0 0 sky130::sky130_fd_pr__res_high_po_0p35 l $l nx $legs snake 1 viagb 100] cx cy
    set first [expr {$cx - ($legs - 1) / 2.0 * 0.83}]
    set last [expr {$cx + ($legs - 1) / 2.0 * 0.83}]
    set y [expr {$cy - $l / 2.0 + 1.08}]
    riser $a $first $y li
    riser $b $last $y li
    riser vss [expr {$last + 0.74}] [expr {$cy - $l / 2.0 - 0.565}] m1
}

# DAC units
# Every unit has its degeneration resistor on its right, in one orientation. A PMOS unit sits
# in its own n-well on its source, so its resistor's inner end joins the well riser.

proc source_unit {name gate drain source} {
    set body_x [fet xm$name sky130::sky130_fd_pr__pfet_01v8_lvt 120 8 [list $drain $gate $source] $source]
    if {$source eq "vdda"} {
        resistor xr$name sky130::sky130_fd_pr__res_high_po_0p35 37.63 vss vss
    } else {
        resistor xr$name sky130::sky130_fd_pr__res_high_po_0p35 37.63 vdda $source $body_x
    }
}

proc sink_unit {name gate drain source} {
    fet xm$name sky130::sky130_fd_pr__nfet_01v8 64 16 [list $drain $gate $source] vss
    resistor xr$name sky130::sky130_fd_pr__res_high_po_0p35 24.76 $source vss
}

# MIM columns of 30 um units, plates joined along the edge that faces the channel
# Each column is one generator array, which joins its own plates. The via3 of the top-plate
# riser sits 1.5 um beyond the bus, because unrelated metal3 must keep 1.34 um from capm.
proc mims {name columns rows top bottom} {
    set height [expr {$rows * 31.6}]
    set toward [expr {$::side eq "up" ? 1 : -1}]
    set xs {}
    for {set i 0} {$i < $columns} {incr i} {
        lassign [place $name$i 0 4.0 sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny $rows] cx cy
        set edge [expr {$cy + $toward * $height / 2.0}]
        rect m4 [expr {$cx - 0.99}] [expr {$edge - $toward * 0.3}] [expr {$cx - 0.47}] [expr {$edge + $toward * 3.6}]
        rect m3 [expr {$cx + 14.8}] [expr {$edge - $toward * 1.0}] [expr {$cx + 15.8}] [expr {$edge + $toward * 1.9}]
        lappend xs $cx
    }
    set left [expr {[lindex $xs 0] - 1.5}]
    set right [expr {[lindex $xs end] + 15.8}]
    rect m3 $left [expr {$edge + $toward * 0.9}] $right [expr {$edge + $toward * 1.9}]
    rect m4 $left [expr {$edge + $toward * 2.6}] $right [expr {$edge + $toward * 3.6}]
    riser $bottom [expr {$left + 0.5}] [expr {$edge + $toward * 1.4}] m3
    riser $top [expr {$left + 1.7}] [expr {$edge + $toward * 3.1}] m4
}

# Row A: source units, PMOS bias and the gate filters

set side up
set row_line $row_a_top
set cursor 0
set pfet_lvt sky130::sky130_fd_pr__pfet_01v8_lvt
set pfet sky130::sky130_fd_pr__pfet_01v8
set nfet sky130::sky130_fd_pr__nfet_01v8

# eight source units about the test unit, a dummy at each end
source_unit ps_dummy_left vdda vdda vdda
foreach k {1 2 3 4} {source_unit ps$k vbp_filtered pc ps$k}
source_unit ps9 vbp_filtered pc9 ps9
foreach k {5 6 7 8} {source_unit ps$k vbp_filtered pc ps$k}
source_unit ps_dummy_right vdda vdda vdda

# cascodes
fet xmpc9 $pfet_lvt 8 1 {pd9 vbpc pc9} vdda
set pattern {pc}
foreach k {1 2 3 4} {lappend pattern vbpc pd vbpc pc}
fet xmpc $pfet_lvt 8 1 $pattern vdda

# bias diode and its cascode, eight fingers each
# The wide diodes are drawn in pairs of fingers, each pair in its own guard ring, so that no
# diffusion lies 15 um or more from a tap.
foreach k {1 2 3 4} {set body_x [fet xmpd$k $pfet_lvt 120 8 {spd ibdac vbpcd ibdac spd} spd]}
resistor xrpd sky130::sky130_fd_pr__res_high_po_1p41 19.64 vdda spd $body_x
set pattern {vbpcd}
foreach k {1 2 3 4} {lappend pattern vbpc ibdac vbpc vbpcd}
fet xmpdc $pfet_lvt 8 1 $pattern vdda

# NMOS bias copy, then the cascode-bias sources
foreach k {1 2 3 4} {set body_x [fet xmpb$k $pfet_lvt 120 8 {spb ibdac vbn ibdac spb} spb]}
resistor xrpb sky130::sky130_fd_pr__res_high_po_1p41 19.64 vdda spb $body_x
set body_x [fet xmpw $pfet_lvt 120 8 {spw ibdac vbnc ibdac spw} spw]
resistor xrpw sky130::sky130_fd_pr__res_high_po_1p41 76.7 vdda spw $body_x
fet xmpwd $pfet_lvt 8 4 {spwd vbpc vbpc} spwd
snake xrpwd 300 8 vdda spwd

# gate filters, each pseudo-resistor and bypass in the well of its unfiltered node
fet xmfp sky130::sky130_fd_pr__pfet_01v8 0.42 8 {vbp_filtered ibdac ibdac} ibdac
fet xmfn sky130::sky130_fd_pr__pfet_01v8 0.42 8 {vbn_filtered vbn vbn} vbn
fet xmbn $pfet_lvt 10 0.35 {vbn release_p vbn_filtered release_p vbn} vbn
fet xmfc sky130::sky130_fd_pr__pfet_01v8 0.42 8 {vbnc_filtered vbnc vbnc} vbnc
fet xmbc $pfet_lvt 2 0.5 {vbnc release_p vbnc_filtered} vbnc

# XMBP in an isolated p-well on ibdac
# The deep n-well keeps 4.5 um from every other n-well, and its ring is tied to vdda.
set cursor [expr {$cursor + 3.0}]
fet xmbp sky130::sky130_fd_pr__nfet_01v8_lvt 1 0.15 {ibdac release_n vbp_filtered} ibdac
select cell xmbp
lassign [box values] x1 y1 x2 y2
select clear
box values [grid [expr {$x1 - 1.6}]] [grid [expr {$y1 - 1.6}]] [grid [expr {$x2 + 1.6}]] [grid [expr {$y2 + 1.6}]]
units internal
sky130::deep_nwell_draw
units microns
riser vdda [expr {$x2 + 1.4}] [expr {$y2 + 1.63}] li
set cursor [expr {$x2 + 6.0}]

mims xcfp 4 4 vbp_filtered vdda
mims xcfn 6 4 vbn_filtered vss
mims xcfc 1 4 vbnc_filtered vss

# Row B: sink units, switches, NMOS bias, switch drivers and reset release

set side down
set row_line $row_b_bottom
set cursor 0

# eight sink units about the test unit, a dummy at each end
sink_unit ns_dummy_left vss vss vss
foreach k {1 2 3 4} {sink_unit ns$k vbn_filtered nc ns$k}
sink_unit ns9 vbn_filtered nc9 ns9
foreach k {5 6 7 8} {sink_unit ns$k vbn_filtered nc ns$k}
sink_unit ns_dummy_right vss vss vss

# cascodes and switches
fet xmnc9 $nfet 16 1 {nd9 vbnc_filtered nc9} vss
set pattern {nc}
foreach k {1 2 3 4} {lappend pattern vbnc_filtered nd vbnc_filtered nc}
fet xmnc $nfet 16 1 $pattern vss
fet xmsnp $nfet 4 0.15 {vgp gp nd gp vgp} vss
fet xmsnn $nfet 4 0.15 {vgn gn nd gn vgn} vss
fet xmsnz $nfet 4 0.15 {vcm gz nd gz vcm} vss
fet xmsnt9 $nfet 1 0.15 {nd9 gt vgn} vss
fet xmsnz9 $nfet 1 0.15 {nd9 gtz vcm} vss
fet xmspp $nfet 4 0.15 {pd gp vgn gp pd} vss
fet xmspn $nfet 4 0.15 {pd gn vgp gn pd} vss
fet xmspz $nfet 4 0.15 {pd gz vcm gz pd} vss
fet xmspt9 $nfet 1 0.15 {pd9 gt vgp} vss
fet xmspz9 $nfet 1 0.15 {pd9 gtz vcm} vss

# NMOS bias diode, single fingers for the same reason, and the weak cascode-bias devices
foreach k {1 2 3 4 5 6 7 8} {fet xmnd$k $nfet 64 16 {snd vbn vbn} vss}
resistor xrnd sky130::sky130_fd_pr__res_high_po_1p41 12.69 snd vss
fet xmnwd $nfet 13.44 8 {snwd vbnc vbnc} vss
resistor xrnwd sky130::sky130_fd_pr__res_high_po_1p41 52 snwd vss
fet xmnw $nfet 16 16 {snw vbn_filtered vbpc} vss
snake xrnw 99 4 snw vss

# switch drivers
foreach {input middle output} {dp dpb gp dn dnb gn dz dzb gz test_mode tmb gt} {
    fet xmi1p_$output $pfet 1 0.15 [list vdda $input $middle] vdda
    fet xmi1n_$output $nfet 0.5 0.15 [list vss $input $middle] vss
    fet xmi2p_$output $pfet 2 0.15 [list vdda $middle $output] vdda
    fet xmi2n_$output $nfet 0.42 0.5 [list vss $middle $output] vss
}
fet xmi1p_gtz $pfet 2 0.15 {vdda gt gtz} vdda
fet xmi1n_gtz $nfet 0.42 0.5 {vss gt gtz} vss

# slow reset release, an RC for each bypass gate
fet xmip_rst $pfet 1 0.15 {vdda rst_n rst_b} vdda
fet xmin_rst $nfet 0.5 0.15 {vss rst_n rst_b} vss
snake xrrp 950 16 rst_n release_p
snake xrrn 950 16 rst_b release_n
mims xcrp 1 2 release_p vss
mims xcrn 1 2 release_n vdda

channel

select top cell
puts "dac_rtz bounding box: [box values]"
gds write $out/dac_rtz.gds
quit -noprompt

# Design notes
# - Single fingers under 0.5 um long get a gate contact at both ends from the generator, each
#   pad below the metal1 minimum area (met1.6). Both ends now take a via and a bar.
# - The wide diodes first came as one eight-finger device each. Their inner fingers lay 30 um
#   from the guard ring, past the 15 um latch-up limit (LU.2, LU.3), so they are now pairs of
#   fingers (PMOS) or single fingers (NMOS), each in its own ring.
# - The kit's deep_nwell_draw reads the box in internal units and refused a box set in microns
#   as narrower than 3 um. It is called with internal units.
# - A snake of three legs put one end at the top, where its riser left a bare li pad (li.6).
#   Snakes take an even number of legs.
# - With XMBP narrowed to W = 1, its vbp_filtered lead-out beyond the guard ring met the deep
#   n-well ring's vdda riser, and the middle of the ring's top side met the ibdac riser. The vdda
#   riser now leaves the top side 1.4 um right of the device.
