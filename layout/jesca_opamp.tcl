# ------------------------------------------------------------------------------
# jesca_opamp.tcl   op-amp layout from the kit's device generators
# ------------------------------------------------------------------------------
# Every device row carries its own Metal2 buses across the diffusion, a Metal2
# gate line on the top gate contact row and a Metal2 line on the bottom side of
# the guard ring. All of them run left into a channel of Metal3 trunks, one per
# net, where the ports are labelled. Cc sits on the right, its Metal5 bottom
# plate on out.

drc off
snap internal
load jesca_opamp -silent
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] draw.tcl]

# Places a generator device with its lower left corner at x y and returns
# its centre and outline (the outline runs along the guard-ring centre).
proc device {type name x y w l nf {gate {}}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 {*}$gate
    select cell $name
    set b [box values]
    select clear
    return $b
}

# ---------------------------------------------------------------- net trunks
set nets {vss vdd tail trimp trimn inp inn vbp vbn vbo vcn vcp o1a o1 ma mb out om bm}
set index 0
foreach net $nets {
    set trunk($net) [expr {2.0 + 2.0 * $index}]
    incr index
}
set x0 [expr {$trunk(bm) + 6.0}]

# Every Metal2 line that must reach a trunk is kept as net, y, right end and
# width; the lines are drawn once all devices are placed.
set lines {}
proc line {net y xr width} {
    global lines
    lappend lines [list $net $y $xr $width]
}

# ---------------------------------------------------------------- device rows
# Offsets from the device centre, the same for every generator MOS: stripes
# sit at pitch l + 0.38, the gate contact row at w/2 + 0.22 and the guard
# ring at w/2 + 0.59 and half a pitch plus 0.51 beyond the outer stripes.

proc stripe_x {cx l nf i} {
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
}

proc bus_y {cy w buses net} {
    set n [llength $buses]
    set k [lsearch -exact $buses $net]
    if {$n == 1} { return $cy }
    set top [expr {$cy + $w / 2.0 - 0.6}]
    set span [expr {$w - 1.2}]
    return [expr {$top - $k * $span / ($n - 1)}]
}

# Vias from stripes to the buses; stripes whose net is not a bus stay open.
proc stripes {cx cy w l nf nets buses} {
    for {set i 0} {$i <= $nf} {incr i} {
        set net [lindex $nets $i]
        if {[lsearch -exact $buses $net] >= 0} {
            via1 [stripe_x $cx $l $nf $i] [bus_y $cy $w $buses $net]
        }
    }
}

# The generator puts Metal2 on the top (side 1) or bottom (side -1) gate
# contact row; this is the centre of that row.
proc gates {cy w side} {
    return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
}

# Via on the bottom side of the guard ring, at x, held clear of the gate
# contact row's Metal2.
proc ring {x cy w} {
    set ring [expr {$cy - $w / 2.0 - 0.59}]
    rect metal1 [expr {$x - 0.2}] [expr {$ring - 0.35}] [expr {$x + 0.2}] [expr {$ring + 0.08}]
    set y [expr {$ring - 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return $y
}

# Via on a side of the guard ring where a bus crosses it; bridged to the
# outer stripe when that stripe is on the same net.
proc ring_side {cx l nf side y bridge} {
    set x [expr {$cx + $side * ($nf / 2.0 * ($l + 0.38) + 0.51)}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via1 $x $y
    if {$bridge} {
        set xs [expr {$cx + $side * $nf / 2.0 * ($l + 0.38)}]
        rect metal1 [expr {min($x, $xs)}] [expr {$y - 0.2}] [expr {max($x, $xs)}] [expr {$y + 0.2}]
    }
}

# One row of devices of one gate net: list of {type name w l nf stripe-nets}.
# Returns the top of the row.
proc row {y devices buses gate ringnet} {
    global x0
    set x $x0
    set top $y
    set rings {}
    foreach d $devices {
        lassign $d type name w l nf nets
        set b [device $type $name $x $y $w $l $nf]
        lassign $b llx lly urx ury
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        stripes $cx $cy $w $l $nf $nets $buses
        set gy [gates $cy $w 1]
        set ry [ring $cx $cy $w]
        set x [expr {$urx + 2.5}]
        set top [expr {max($top, $ury)}]
        set right $urx
    }
    foreach net $buses {
        line $net [bus_y $cy $w $buses $net] $right 0.4
    }
    line $gate $gy $right 0.3
    line $ringnet $ry $right 0.3
    return $top
}

proc alternate {nf even odd} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $odd : $even}]
    }
    return $nets
}

# ---------------------------------------------------------------- output sink
# The sink M8 stands on its short triode row M9, and the gate line's diode M8r
# on M9r, a quarter of each at the same finger sizes, so vbo copies the sink's
# density. M8s feeds the diode from vbp. A row takes one finger width only.
set y 0.0
foreach device [list [list M9 15 0.13 8 om vss] [list M8 10 2 8 out om] \
                     [list M9r 15 0.13 2 bm vss] [list M8r 10 2 2 vbo bm]] {
    lassign $device name w l nf drain source
    set top [row $y [list [list sg13_lv_nmos $name $w $l $nf [alternate $nf $drain $source]]] \
        [list $drain $source] vbo vss]
    set y [expr {$top + 3.0}]
}

# ---------------------------------------------------------------- folding sinks
# M3a and M3b share one row of 40 fingers; the drain stripes take turns, so
# each side's fingers come in pairs: a b b a a b b ... a.
set sinks {}
for {set i 0} {$i <= 40} {incr i} {
    if {$i % 2} {
        lappend sinks vss
    } else {
        lappend sinks [expr {($i / 2) % 2 ? "trimn" : "trimp"}]
    }
}
set top [row $y [list [list sg13_lv_nmos M3 8 2 40 $sinks]] {trimp vss trimn} vbn vss]
set y [expr {$top + 3.0}]

# ---------------------------------------------------------------- current buffer
set top [row $y [list [list sg13_lv_nmos M4a 9 0.5 4 [alternate 4 o1a trimp]] \
                      [list sg13_lv_nmos M4b 9 0.5 4 [alternate 4 o1 trimn]]] \
    {o1a trimp o1 trimn} vcn vss]
set y [expr {$top + 5.0}]

# ---------------------------------------------------------------- mirror
# The cascodes sit next to the current buffer and the mirror above them, so
# that o1 and o1a stay short. Each cascode has its bulk on its source, so each
# gets a row and a well of its own.
set top [row $y [list [list sg13_lv_pmos M6a 12 0.5 4 [alternate 4 o1a ma]]] {o1a ma} vcp ma]
set y [expr {$top + 3.0}]
set top [row $y [list [list sg13_lv_pmos M6b 12 0.5 4 [alternate 4 o1 mb]]] {o1 mb} vcp mb]
set y [expr {$top + 3.0}]

# M5a and M5b interleaved in one device, a b b a.
set top [row $y [list [list sg13_lv_pmos M5 6 1 4 {ma vdd mb vdd ma}]] {vdd ma mb} o1a vdd]
set y [expr {$top + 3.0}]

# ---------------------------------------------------------------- second stage
set top [row $y [list [list sg13_lv_pmos M7 10.5 0.4 2 {out vdd out}]] {out vdd} o1 vdd]
set y [expr {$top + 3.0}]

# ---------------------------------------------------------------- tail and gate-line feed
set top [row $y [list [list sg13_lv_pmos M0 8 0.5 8 [alternate 8 tail vdd]] \
                      [list sg13_lv_pmos M8s 8 0.5 4 [alternate 4 vbo vdd]]] {vdd tail vbo} vbp vdd]
set y [expr {$top + 3.0}]

# ---------------------------------------------------------------- input pair
# Two rows of single 10 um fingers, cross-coupled (a for M1a, b for M1b) with
# a dummy at each end. The guard rings and wells sit on tail. M1a's gates leave
# over the top of the ring (inn), M1b's under the bottom (inp); the dummies have
# their gates tied to their sources.
proc pair_row {y units suffix} {
    global x0
    set buses {tail trimp trimn}
    set x $x0
    set k 0
    foreach unit $units {
        set gate [dict get {a {} b {} d {viagate 0}} $unit]
        set b [device sg13_lv_pmos M1${unit}_${suffix}$k $x $y 10 0.5 1 $gate]
        lassign $b llx lly urx ury
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        switch $unit {
            a { stripes $cx $cy 10 0.5 1 {trimp tail} $buses
                set yinn [expr {$cy + 5.0 + 1.39}]
                vline metal2 $cx [gates $cy 10 1] $yinn 0.3 }
            b { stripes $cx $cy 10 0.5 1 {trimn tail} $buses
                set yinp [expr {$cy - 5.0 - 1.39}]
                vline metal2 $cx [gates $cy 10 -1] $yinp 0.3 }
            d { stripes $cx $cy 10 0.5 1 {tail tail} $buses
                set xs [stripe_x $cx 0.5 1 1]
                rect metal1 [expr {$xs - 0.15}] [expr {$cy + 4.9}] [expr {$xs + 0.15}] [expr {$cy + 5.3}] }
        }
        set ty [bus_y $cy 10 $buses tail]
        ring_side $cx 0.5 1 -1 $ty [expr {$unit eq "d"}]
        ring_side $cx 0.5 1 1 $ty 1
        set x [expr {$urx + 2.5}]
        incr k
    }
    foreach net $buses {
        line $net [bus_y $cy 10 $buses $net] $urx 0.4
    }
    line inn $yinn $urx 0.3
    line inp $yinp $urx 0.3
    return $ury
}
set top [pair_row $y {d a b a b a b d} r]
set y [expr {$top + 3.0}]
set top [pair_row $y {d b a b a b a d} s]
set y [expr {$top + 3.0}]

# ---------------------------------------------------------------- gate-leakage cancel
# M1c's stripes, well and ring all sit on vss, so its gate on inn is held in
# accumulation and draws the input pair's gate current back out of x. At
# L 0.13 um the stripe pitch is too tight for vias side by side, so the stripes
# take turns between two vss buses.
set b [device sg13_lv_pmos M1c $x0 $y 20 0.13 4]
lassign $b llx lly urx ury
set cx [expr {($llx + $urx) / 2.0}]
set cy [expr {($lly + $ury) / 2.0}]
set upper [expr {$cy + 5.0}]
set lower [expr {$cy - 5.0}]
for {set i 0} {$i <= 4} {incr i} {
    via1 [stripe_x $cx 0.13 4 $i] [expr {$i % 2 ? $lower : $upper}]
}
line vss $upper $urx 0.4
line vss $lower $urx 0.4
line inn [gates $cy 20 1] $urx 0.3
line vss [ring $cx $cy 20] $urx 0.3
set top $ury

# ---------------------------------------------------------------- compensation
# Cc is two equal halves left of the trunks, because the generator draws
# no MIM over 30 um a side. The bottom plate (Metal5) is out; the top plate
# is brought down through TopMetal1 and TopVia1 to a Metal5 island on trimn.
# Both leave on Metal4 for their trunks.
box -40um 112um -40um 112um
magic::gencell sg13g2::cap_cmim Cca w 22 l 22
select cell Cca
lassign [box values] cllx clly curx cury
select clear
set ccx [expr {($cllx + $curx) / 2.0}]
set ccy [expr {($clly + $cury) / 2.0}]

set xo [expr {$curx + 2.0}]
hline metal5 [expr {$curx - 1.0}] $xo $ccy 2.0
via4 $xo $ccy
hline metal4 $xo $trunk(out) $ccy 0.6
via3 $trunk(out) $ccy
lappend lines [list out $ccy $trunk(out) 0]

set yi [expr {$clly - 4.0}]
vline metal6 $ccx $ccy [expr {$yi - 1.0}] 2.0
rect metal5 [expr {$ccx - 1.5}] [expr {$yi - 1.5}] [expr {$ccx + 1.5}] [expr {$yi + 1.5}]
rect via5 [expr {$ccx - 0.5}] [expr {$yi - 0.5}] [expr {$ccx + 0.5}] [expr {$yi + 0.5}]
via4 [expr {$ccx + 1.0}] $yi
hline metal4 [expr {$ccx + 1.0}] $trunk(trimn) $yi 0.6
via3 $trunk(trimn) $yi
lappend lines [list trimn $yi $trunk(trimn) 0]

# The second half of Cc sits left of the first; Metal5 joins the bottom
# plates and TopMetal1 the top plates.
box [expr {$cllx - 28.0}]um ${clly}um [expr {$cllx - 28.0}]um ${clly}um
magic::gencell sg13g2::cap_cmim Ccb w 22 l 22
select cell Ccb
lassign [box values] bllx blly burx bury
select clear
hline metal5 [expr {$burx - 1.0}] [expr {$cllx + 1.0}] $ccy 2.0
hline metal6 [expr {($bllx + $burx) / 2.0}] $ccx $ccy 2.0

# ---------------------------------------------------------------- lines and trunks
# Each trunk spans its own lines; a port's trunk runs 1.5 um on for its label.
set ports {vdd vss inp inn out trimp trimn vbp vbn vcp vcn}
foreach l $lines {
    lassign $l net y xr width
    if {$width > 0} {
        hline metal2 [expr {$trunk($net) - 0.2}] $xr $y $width
        via2 $trunk($net) $y
    }
    if {![info exists low($net)]} {
        set low($net) $y
        set high($net) $y
    }
    set low($net) [expr {min($low($net), $y)}]
    set high($net) [expr {max($high($net), $y)}]
}
foreach net $nets {
    set width [expr {$net eq "vdd" || $net eq "vss" ? 1.0 : 0.6}]
    set end [expr {$high($net) + ([lsearch -exact $ports $net] >= 0 ? 1.5 : 0.5)}]
    vline metal3 $trunk($net) [expr {$low($net) - 0.5}] $end $width
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set x $trunk($net)
    set y [expr {$high($net) + 1.0}]
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net n metal3
    port make $index
    incr index
}

# ---------------------------------------------------------------- output
select top cell
save jesca_opamp
gds write jesca_opamp.gds
quit -noprompt
