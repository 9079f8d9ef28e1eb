# Drawing helpers for the sampler's layouts

snap internal
namespace eval draw {
    variable trunks [dict create]
    variable hooks [dict create]
    variable pitch 0.8
    variable stubs {}
    variable pins {}
}

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with enclosures that pass both DRC decks
proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3 $x $y 0.16
}

proc mcon {x y} {
    square metal1 $x $y 0.16
    square mcon $x $y 0.085
}

# Place a kit device centred on (x, y)
proc place {name model x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$args
    set bounds [box values]
    set dx [expr {[um $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[um $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    select cell $name
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
    select clear
}

# Place a g5v0d10v5 MOS with its tap ring and return its terminals.
# W is the schematic's total width. Terminals face the channel on side n or s:
# strips are the source and drain met1 strips from left to right, gates the
# gate contact centres on that side, ring a point on the tap ring near its corner.
proc mos {name type x y w l nf side} {
    set finger [expr {double($w) / $nf}]
    place $name sky130_fd_pr__${type}fet_g5v0d10v5 $x $y w $finger l $l nf $nf guard 1
    set pitch [expr {$l + 0.29}]
    set sign [expr {$side eq "n" ? 1 : -1}]
    set gate_offset [expr {$type eq "n" ? 0.275 : 0.32}]
    set ring_y [expr {$finger / 2 + ($type eq "n" ? 1.05 : 1.095) - 0.085}]
    set ring_x [expr {($nf * $l + ($nf + 1) * 0.29) / 2 + 0.61 - 0.085}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
    }
    set gate_half [expr {max(0.23, $l / 2 - 0.02)}]
    set gate_y [expr {$y + $sign * ($finger / 2 + $gate_offset)}]
    if {$nf > 1} {
        rect metal1 [expr {[lindex $gates 0] - $gate_half}] [expr {$gate_y - 0.115}] \
            [expr {[lindex $gates end] + $gate_half}] [expr {$gate_y + 0.115}]
    }
    set ring [list [expr {$x - $ring_x + 0.2}] [expr {$y + $sign * $ring_y}]]
    mcon {*}$ring
    return [dict create strips $strips strip_y [expr {$y + $sign * ($finger / 2 - 0.2)}] \
        gates $gates gate_y $gate_y ring $ring]
}

# Route a net: a met3 trunk at a fixed height in the channel, met2 stubs from its terminals
proc trunk {net y} {
    dict set draw::trunks $net $y
}

proc hook {net x y} {
    if {![dict exists $draw::trunks $net]} { error "net $net has no trunk" }
    set level [dict get $draw::trunks $net]
    via1 $x $y
    rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] $level
    via2 $x $level
    dict lappend draw::hooks $net $x
    lappend draw::stubs [list metal2 $net $x $y $level]
}

# Reach a trunk from a met4 plate or strip above the channel
proc drop {net x y} {
    set level [dict get $draw::trunks $net]
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
    via3 $x $level
    dict lappend draw::hooks $net $x
    lappend draw::stubs [list metal4 $net $x $y $level]
}

# Stop on two stubs of different nets that would touch: a stub and the pads at its
# ends need 0.35 um in met2 and 0.65 um in met4 between centres
proc check_stubs {} {
    set clearance [dict create metal2 0.35 metal4 0.65]
    set count [llength $draw::stubs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $draw::stubs $i] layer net x y1 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $draw::stubs $j] other_layer other_net other_x other_y1 other_y2
            if {$layer ne $other_layer || $net eq $other_net} continue
            if {abs($x - $other_x) >= [dict get $clearance $layer]} continue
            if {max($y1, $y2) + 0.2 < min($other_y1, $other_y2) || max($other_y1, $other_y2) + 0.2 < min($y1, $y2)} continue
            error "$layer stubs of $net at x $x and $other_net at x $other_x would touch"
        }
    }
}

proc draw_trunks {} {
    check_stubs
    dict for {net xs} $draw::hooks {
        set level [dict get $draw::trunks $net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $left + 1.0)}]
        rect metal3 $left [expr {$level - 0.22}] $right [expr {$level + 0.22}]
        if {$net in $draw::pins} {
            box [um $left] [um [expr {$level - 0.22}]] [um [expr {$left + 0.4}]] [um [expr {$level + 0.22}]]
            label $net c metal3
            port make
        }
    }
    foreach net $draw::pins {
        if {![dict exists $draw::hooks $net]} { error "port $net has nothing on its trunk" }
    }
}

# Label a port at its trunk's left end, without lengthening the trunk
proc pin {net} {
    if {![dict exists $draw::trunks $net]} { error "port $net has no trunk" }
    lappend draw::pins $net
}

# Draw a 5 V deep n-well over the box with its n-well ring and tap, and return
# a contact point on the tap's bottom and top sides, near the left corner
proc deep_nwell {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mvdeep_nwell_draw
    set bottom [list [expr {$x1 + 0.6}] [expr {$y1 - 0.03}]]
    set top [list [expr {$x1 + 0.6}] [expr {$y2 + 0.03}]]
    mcon {*}$bottom
    mcon {*}$top
    return [dict create bottom $bottom top $top]
}

# Place a MIM capacitor centred on (x, y) and return the points where a drop
# leaves its top plate and its bottom-plate strip, on the side facing the channel
proc mim {name x y w l side} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    set sign [expr {$side eq "n" ? 1 : -1}]
    return [dict create top [list [expr {$x - 0.73}] [expr {$y + $sign * ($l / 2.0 - 0.3)}]] \
        bottom [list [expr {$x + $w / 2.0 + 0.67}] [expr {$y + $sign * ($l / 2.0)}]]]
}

# Join the n-wells of neighbouring PMOS on one net, which would otherwise sit closer than the HV well spacing
proc join_wells {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# Draw an n-well guard stripe with its n+ tap across the channel, and return its contact point
proc guard_stripe {x1 x2 y} {
    rect nwell $x1 $y $x2 [expr {$y + 1.7}]
    rect mvnsd [expr {$x1 + 0.45}] [expr {$y + 0.55}] [expr {$x2 - 0.45}] [expr {$y + 1.15}]
    rect locali [expr {$x1 + 0.45}] [expr {$y + 0.55}] [expr {$x2 - 0.45}] [expr {$y + 1.15}]
    rect mvnsc [expr {$x1 + 0.6}] [expr {$y + 0.765}] [expr {$x2 - 0.6}] [expr {$y + 0.935}]
    set point [list [expr {$x1 + 0.9}] [expr {$y + 0.85}]]
    mcon {*}$point
    return $point
}
