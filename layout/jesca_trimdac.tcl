# ------------------------------------------------------------------------------
# jesca_trimdac.tcl   trim DAC layout from the kit's device generators
# ------------------------------------------------------------------------------
# The mirror units share one PMOS array of nine generator rows, each row one
# device with two fingers a slot and its own Metal2 buses. Below the array sit
# the steering switches and the code inverters, one generator device each,
# which leave on Metal2 stubs to Metal3 lines. Every line runs left into a
# channel of Metal4 trunks, one per net, where the ports are labelled.

# ---------------------------------------------------------------- unit device
# Finger of a mirror unit in um; a unit is two such fingers (w 16u ng 2 in the
# schematic). The bus pitch in a row shrinks with the finger width.
set unit_width  8
set unit_length 10

drc off
snap internal
load jesca_trimdac -silent
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] draw.tcl]

# A minimum cut with the generator's own enclosures: the lower metal is grown
# 0.05 across and the upper 0.045 along, as on its source contacts.
proc cut {layer lower upper x y} {
    set x [grid $x]; set y [grid $y]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Places a generator device with its lower left corner at x y and returns
# its outline, wells included.
proc device {type name x y w l nf args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 {*}$args
    select cell $name
    set b [box values]
    select clear
    return $b
}

# ---------------------------------------------------------------- net trunks
set nets {vss vdd idac tail0 tail1 tail2 tail3 tail4 tail5
          half1_tail half1_mid half0_tail half0_mid trimp trimn
          code0 code1 code2 code3 code4 code5 half1 half0
          code0_b code1_b code2_b code3_b code4_b code5_b half1_b half0_b}
set index 0
foreach net $nets {
    set trunk($net) [expr {2.0 + 1.6 * $index}]
    incr index
}
set x0 [expr {$trunk(half0_b) + 5.0}]

# Every line that must reach a trunk is kept as net, y, right end, width and
# layer; the lines are drawn once all devices are placed.
set lines {}
proc line {net y xr width layer} {
    global lines
    lappend lines [list $net $y $xr $width $layer]
}

# ---------------------------------------------------------------- mirror array
# Offsets from the device centre for the wide units: stripes sit at pitch
# l + 0.38, the gate contact row at w/2 + 0.22 and the guard ring at w/2 + 0.59.

proc stripe_x {cx l nf i} {
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc bus_y {cy w buses net} {
    set n [llength $buses]
    set k [lsearch -exact $buses $net]
    if {$n == 1} { return $cy }
    set top [expr {$cy + $w / 2.0 - 0.6}]
    set span [expr {$w - 1.2}]
    if {$span / ($n - 1) < 0.61} {
        error "$n Metal2 buses do not fit a finger of $w um"
    }
    return [expr {$top - $k * $span / ($n - 1)}]
}

# Via on the bottom side of the guard ring, held clear of the gate contact
# row's Metal2.
proc ring {x cy w} {
    set ring [expr {$cy - $w / 2.0 - 0.59}]
    rect metal1 [expr {$x - 0.2}] [expr {$ring - 0.35}] [expr {$x + 0.2}] [expr {$ring + 0.08}]
    set y [expr {$ring - 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $y
}

# One array row: a device of two fingers a slot, sources on vdd. A slot holds
# a unit's drain net, vdd for a dummy, or half1 or half0 for the first slot of
# a half unit, which takes two slots: the upper device's two fingers outside
# (MH1, MH3), the lower device's inside (MH2, MH4). Dummies sit only at the row
# ends. LVS drops a dummy only with its gate on vdd too, so the fingers' gates
# are left apart: the units' top gate contacts are joined on Metal2 and leave
# on Metal3 over the left dummies, and the dummies' bottom gate contacts drop
# onto the vdd ring line. A row of dummies alone keeps the generator's joined
# gates, on vdd.
proc array_row {y slots} {
    global x0 unit_width unit_length
    set w $unit_width
    set l $unit_length
    set nf [expr {2 * [llength $slots]}]
    set stripes [lrepeat [expr {$nf + 1}] vdd]
    set units {}
    set k 0
    foreach slot $slots {
        if {$slot in {half1 half0}} {
            lset stripes [expr {2 * $k + 1}] ${slot}_mid
            lset stripes [expr {2 * $k + 2}] ${slot}_tail
            lset stripes [expr {2 * $k + 3}] ${slot}_mid
        } elseif {$slot ne "" && [lindex $stripes [expr {2 * $k + 1}]] eq "vdd"} {
            lset stripes [expr {2 * $k + 1}] $slot
        }
        if {$slot ne "vdd"} { lappend units $k }
        incr k
    }
    set buses [lsort -unique $stripes]
    set name U[format %d [expr {round($y)}]]
    set joined [expr {[llength $units] == 0}]
    lassign [device sg13_lv_pmos $name $x0 $y $w $l $nf viasrc 0 viadrn 0 conn_gates $joined] \
        llx lly urx ury
    set cx [expr {($llx + $urx) / 2.0}]
    set cy [expr {($lly + $ury) / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [stripe_x $cx $l $nf $i] [bus_y $cy $w $buses [lindex $stripes $i]]
    }
    foreach net $buses {
        line $net [bus_y $cy $w $buses $net] $urx 0.4 metal2
    }
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    set ry [ring $cx $cy $w]
    line vdd $ry $urx 0.3 metal2
    if {$joined} {
        line vdd $gy $urx 0.3 metal2
        return $ury
    }

    # finger j lies between stripes j and j + 1
    set first [expr {[stripe_x $cx $l $nf [expr {2 * [lindex $units 0]}]] + 0.3}]
    set last [expr {[stripe_x $cx $l $nf [expr {2 * [lindex $units end] + 2}]] - 0.3}]
    hline metal2 $first $last $gy 0.29
    set xa [expr {$first + 1.0}]
    via2 $xa $gy
    line idac $gy $xa 0.3 metal3
    for {set k 0} {$k < [llength $slots]} {incr k} {
        if {[lindex $slots $k] ne "vdd"} continue
        foreach j [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
            set xf [expr {[stripe_x $cx $l $nf $j] + ($l + 0.38) / 2.0}]
            vline metal2 $xf [expr {$cy - $w / 2.0 - 0.22}] $ry 1.0
        }
    }
    return $ury
}

# ---------------------------------------------------------------- small devices
# One finger each, gate contacts at both ends and no metal on the guard ring
# but over its contacts. Source and drain rise through a cut onto Metal2 stubs
# that run down to their Metal3 lines; the top gate contact leaves on Metal1
# across the uncontacted top of the ring and climbs on a Metal2 stub. The ring
# contacts along the bottom share one Metal1 strip.
proc small_row {ybase devices} {
    global x0
    set x $x0
    set stubs {}
    set top $ybase
    foreach d $devices {
        lassign $d type name w l gate source drain
        lassign [device $type $name $x $ybase $w $l 1 viasrc 0 viadrn 0 viagate 0 gtc 0 full_metal 0] \
            llx lly urx ury
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        # Contact stripes sit l/2 + 0.19 from the centre, 0.03 further out on
        # an NMOS narrower than 0.3 um, whose diffusion is necked at the gate.
        set half [expr {max($w, 0.3) / 2.0}]
        set offset [expr {$l / 2.0 + 0.19 + ($type eq "sg13_lv_nmos" && $w < 0.3 ? 0.03 : 0.0)}]
        set bar [expr {$cy - $half - 0.59}]

        # source and drain pads, grown to the least Metal1 area clear of the ring
        foreach side {-1 1} net [list $source $drain] {
            set sx [expr {$cx + $side * $offset}]
            set outer [expr {$sx + $side * 0.25}]
            set inner [expr {$cx + $side * 0.09}]
            rect metal1 [expr {min($outer, $inner)}] [expr {$cy - 0.11}] [expr {max($outer, $inner)}] [expr {$cy + 0.11}]
            cut via1 metal1 metal2 $sx $cy
            lappend stubs [list $net below $sx $cy]
        }

        set gy [expr {$cy + $half + 0.22}]
        set gb [expr {$cy - $half - 0.22}]
        # bottom gate contact, grown to the least Metal1 area
        rect metal1 [expr {$cx - 0.25}] [expr {$gb - 0.11}] [expr {$cx + 0.25}] [expr {$gb + 0.08}]
        set gv [expr {$cy + $half + 0.59 + 0.15 + 0.45}]
        vline metal1 $cx [expr {$gy - 0.08}] $gv 0.2
        cut via1 metal1 metal2 $cx $gv
        lappend stubs [list $gate above $cx $gv]

        set top [expr {max($top, $gv)}]
        set x [expr {$urx + 0.2}]
    }
    hline metal1 [expr {$x0 - 1.0}] [expr {$x - 0.2}] $bar 0.16
    return [list $bar $top $stubs]
}

# Levels of the Metal3 lines: one a net, above the gates and below the ring
# strip; each stub ends on its own net's level.
proc small_lines {bar top stubs} {
    set above {}
    set below {}
    foreach s $stubs {
        lassign $s net side
        if {$side eq "above"} {
            if {[lsearch -exact $above $net] < 0} { lappend above $net }
        } elseif {[lsearch -exact $below $net] < 0} {
            lappend below $net
        }
    }
    foreach s $stubs {
        lassign $s net side x y
        if {$side eq "above"} {
            set level [expr {$top + 0.8 + 0.7 * [lsearch -exact $above $net]}]
        } else {
            set level [expr {$bar - 0.8 - 0.7 * [lsearch -exact $below $net]}]
        }
        vline metal2 $x $y [expr {$level + ($level > $y ? 0.145 : -0.145)}] 0.2
        rect via2 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
        if {![info exists right($net,$level)] || $right($net,$level) < $x} {
            set right($net,$level) $x
        }
    }
    foreach key [array names right] {
        lassign [split $key ,] net level
        line $net $level [expr {$right($key) + 0.15}] 0.3 metal3
    }
    return [list [expr {$bar - 0.8 - 0.7 * [llength $below]}] [expr {$top + 0.8 + 0.7 * [llength $above]}]]
}

# ---------------------------------------------------------------- code inverters
set inverters_n {}
set inverters_p {}
foreach in {code0 code1 code2 code3 code4 code5 half1 half0} \
        suffix {0 1 2 3 4 5 H1 H0} {
    lappend inverters_n [list sg13_lv_nmos MIN$suffix 0.15 0.13 $in vss ${in}_b]
    lappend inverters_p [list sg13_lv_pmos MIP$suffix 0.3 0.13 $in vdd ${in}_b]
}

# A row's base sits clear of the lines above the row below it and of its own
# lines underneath; the ring strip is 0.46 above the base.
proc base {high devices} {
    set nets {}
    foreach d $devices {
        lassign $d type name w l gate source drain
        lappend nets $source $drain
    }
    return [expr {$high + 0.6 + 0.7 * [llength [lsort -unique $nets]]}]
}

set y 6.0
lassign [small_row $y $inverters_n] bar top stubs
lassign [small_lines $bar $top $stubs] low high
set tie_vss $bar

set y [base $high $inverters_p]
lassign [small_row $y $inverters_p] bar top stubs
lassign [small_lines $bar $top $stubs] low high
set tie_vdd_p $bar

# ---------------------------------------------------------------- steering switches
set switches {}
foreach bit {0 1 2 3 4 5} width {0.3 0.3 0.3 0.3 0.6 1.2} {
    lappend switches [list sg13_lv_pmos MSP$bit $width 0.5 code${bit}_b tail$bit trimp]
    lappend switches [list sg13_lv_pmos MSN$bit $width 0.5 code$bit tail$bit trimn]
}
foreach half {1 0} {
    lappend switches [list sg13_lv_pmos MSPH$half 0.3 0.5 half${half}_b half${half}_tail trimp]
    lappend switches [list sg13_lv_pmos MSNH$half 0.3 0.5 half$half half${half}_tail trimn]
}

set y [base $high $switches]
lassign [small_row $y $switches] bar top stubs
lassign [small_lines $bar $top $stubs] low high
set tie_vdd_s $bar

# ---------------------------------------------------------------- unit placement
# Seven rows of eleven slots. Bit 0 takes the centre with bit 1 on either side.
# The two half units sit above and below these, one the mirror of the other
# through the centre, and two opposite corners are dummies. The other slots
# pair through the centre, and the pairs go, nearest the centre first, to
# whichever of the diode and bits 2 to 5 lags most behind its share, so each
# spreads evenly outwards.
set rows 7
set columns 11
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set slot($r,$c) ""
    }
}
foreach {r c net} {3 5 tail0  3 4 tail1  3 6 tail1  2 4 half1  2 5 hold  4 5 half0  4 6 hold
                   0 0 vdd  6 10 vdd} {
    set slot($r,$c) $net
}

set pairs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        if {$slot($r,$c) ne "" || $r * $columns + $c > $mr * $columns + $mc} continue
        set distance [expr {hypot($r - 3, ($c - 5) * 1.7)}]
        lappend pairs [list $distance $r $c $mr $mc]
    }
}
set pairs [lsort -real -index 0 $pairs]

set shares {idac 4 tail2 2 tail3 4 tail4 8 tail5 16}
set total 34
dict for {net count} $shares { set given($net) 0 }
set done 0
foreach pair $pairs {
    lassign $pair distance r c mr mc
    set best ""
    set lag -1e9
    dict for {net count} $shares {
        if {$given($net) >= $count} continue
        set behind [expr {$count * ($done + 1.0) / $total - $given($net)}]
        if {$behind > $lag} { set lag $behind; set best $net }
    }
    incr given($best)
    incr done
    set slot($r,$c) $best
    set slot($mr,$mc) $best
}

# ---------------------------------------------------------------- array rows
# A dummy row above and below, and a dummy slot at each end of every row.
set y [expr {$high + 3.0}]
set dummies [lrepeat [expr {$columns + 2}] vdd]
set top [array_row $y $dummies]
set y [expr {$top + 3.0}]
for {set r 0} {$r < $rows} {incr r} {
    set slots vdd
    for {set c 0} {$c < $columns} {incr c} {
        lappend slots [expr {$slot($r,$c) eq "hold" ? "" : $slot($r,$c)}]
    }
    lappend slots vdd
    set top [array_row $y $slots]
    set y [expr {$top + 3.0}]
}
set top [array_row $y $dummies]

# ---------------------------------------------------------------- lines and trunks
# Each trunk spans its own lines; a port's trunk runs 1.5 um on for its label.
# Metal2 lines climb to the trunk through a Via2 and Via3 stack, Metal3 lines
# through a Via3.
set ports {vdd vss code5 code4 code3 code2 code1 code0 half1 half0 idac trimp trimn}
foreach l $lines {
    lassign $l net y xr width layer
    hline $layer [expr {$trunk($net) - 0.2}] $xr $y $width
    if {$layer eq "metal2"} { via2 $trunk($net) $y }
    via3 $trunk($net) $y
    if {![info exists first($net)]} {
        set first($net) $y
        set last($net) $y
    }
    set first($net) [expr {min($first($net), $y)}]
    set last($net) [expr {max($last($net), $y)}]
}

# ring strips of the small rows
foreach {net y} [list vss $tie_vss vdd $tie_vdd_p vdd $tie_vdd_s] {
    hline metal1 $trunk($net) $x0 $y 0.16
    via1 $trunk($net) $y
    via2 $trunk($net) $y
    via3 $trunk($net) $y
    set first($net) [expr {min($first($net), $y)}]
}

foreach net $nets {
    set width [expr {$net eq "vdd" || $net eq "vss" ? 1.0 : 0.6}]
    set end [expr {$last($net) + ([lsearch -exact $ports $net] >= 0 ? 1.5 : 0.5)}]
    vline metal4 $trunk($net) [expr {$first($net) - 0.5}] $end $width
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set x $trunk($net)
    set y [expr {$last($net) + 1.0}]
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net n metal4
    port make $index
    incr index
}

# ---------------------------------------------------------------- output
select top cell
save jesca_trimdac
gds write jesca_trimdac.gds
quit -noprompt
