# Level shifter layout
load shifter
source layout/draw.tcl

# Place a g5v0d10v5 MOS with one gate contact and return its terminals.
# The ring edge named by anchor is put at height edge, so each row lines up on
# its channel side. Neighbours share a ring side, so the generator's side contacts
# are left off and tie adds one where a source meets the ring.
proc device {name type x anchor edge w l gate} {
    set half [expr {$w / 2.0 + ($type eq "n" ? 0.955 : 0.98)}]
    set shift [expr {$type eq "n" ? 0.155 : 0.18}]
    set y [expr {$anchor eq "top" ? $edge - $half : $edge + $half}]
    set sign [expr {$gate eq "top" ? 1 : -1}]
    set contacts [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    place $name sky130_fd_pr__${type}fet_g5v0d10v5 $x $y w $w l $l nf 1 guard 1 glc 0 grc 0 {*}$contacts

    # The diffusion moves toward the end without a gate contact
    set center [expr {$y - $sign * $shift}]
    set offset [expr {$l / 2.0 + 0.145}]
    set side [expr {$l / 2.0 + 0.815}]
    set pad [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    return [dict create x $x y $center top [expr {$center + $w / 2.0}] bottom [expr {$center - $w / 2.0}] \
        left [expr {$x - $offset}] right [expr {$x + $offset}] gate [expr {$center + $sign * $pad}] \
        west [expr {$x - $side}] east [expr {$x + $side}] \
        north [expr {$y + $half - 0.145}] south [expr {$y - $half + 0.145}]]
}

proc at {terminals key} { return [dict get $terminals $key] }

# Via height on a strip, near the end facing the route
proc upper {terminals} { return [expr {[at $terminals top] - 0.2}] }
proc lower {terminals} { return [expr {[at $terminals bottom] + 0.2}] }

# Draw a minimum-width wire along one axis
proc segment {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
        [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# Drop a metal2 stub with a via1 at each end
proc stub {net x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    segment metal2 $x $y1 $x $y2
    lappend draw::stubs [list metal2 $net $x $y1 $y2]
}

# Run a metal3 strap along a row
proc strap {y x1 x2} { rect metal3 [expr {$x1 - 0.19}] [expr {$y - 0.19}] [expr {$x2 + 0.19}] [expr {$y + 0.19}] }

# Run a terminal along metal2 to a strap, ending at x2 if given
proc jog {net x y1 y2 {x2 ""}} {
    if {$x2 eq ""} { set x2 $x }
    via1 $x $y1
    segment metal2 $x $y1 $x $y2
    segment metal2 $x $y2 $x2 $y2
    via2 $x2 $y2
    lappend draw::stubs [list metal2 $net $x $y1 $y2]
}

# Stack a via1 and a via2 on a terminal under its strap
proc drop {x y} {
    via1 $x $y
    via2 $x $y
}

# Run a metal1 track across the channel
proc track {y x1 x2} { segment metal1 $x1 $y $x2 $y }

# Join a strip to its neighbour's strip or to a ring tie in metal1
proc bridge {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }

# Contact a tap ring side from metal1
proc tie {type x y} {
    square [expr {$type eq "n" ? "mvpsc" : "mvnsc"}] $x $y 0.085
    mcon $x $y
}

# Draw a narrow n-well guard with its tap, contacted only at the given points
proc guard {x1 x2 y contacts} {
    rect nwell $x1 $y $x2 [expr {$y + 1.0}]
    rect mvnsd [expr {$x1 + 0.33}] [expr {$y + 0.33}] [expr {$x2 - 0.33}] [expr {$y + 0.67}]
    foreach x $contacts {
        rect locali [expr {$x - 0.2}] [expr {$y + 0.33}] [expr {$x + 0.2}] [expr {$y + 0.67}]
        square mvnsc $x [expr {$y + 0.5}] 0.085
        mcon $x [expr {$y + 0.5}]
    }
    return [expr {$y + 0.5}]
}

# Label a port on a drawn shape
proc terminal {net layer x y} {
    box [um [expr {$x - 0.07}]] [um [expr {$y - 0.07}]] [um [expr {$x + 0.07}]] [um [expr {$y + 0.07}]]
    label $net c $layer
    port make
}

# Row heights: NMOS ring tops, latch PMOS ring bottoms, buffer PMOS ring tops
set nrow 0
set prow 3.76
set brow -6.5

# NMOS row, latch in the middle, 1.8 V buffers at the ends.
# The rings overlap by 0.02 um more than a shared side, which keeps the N-tip implants 0.7 um apart.
set trkn    [device xmtrkn   n -14.975 top $nrow 0.5  0.5 bottom]
set tdn     [device xmtdn    n -12.575 top $nrow 0.5  1   bottom]
set hdn     [device xmhdn    n  -9.925 top $nrow 0.5  1   bottom]
set down    [device xmdown   n  -7.525 top $nrow 1    0.5 bottom]
set casn    [device xmcasn   n  -5.375 top $nrow 1    0.5 bottom]
set lson    [device xmlson   n  -3.225 top $nrow 0.42 0.5 top]
set keep    [device xmkeep   n  -1.075 top $nrow 0.42 0.5 top]
set keepb   [device xmkeepb  n   1.075 top $nrow 0.42 0.5 top]
set lsobn   [device xmlsobn  n   3.225 top $nrow 0.42 0.5 top]
set casnb   [device xmcasnb  n   5.375 top $nrow 1    0.5 bottom]
set downb   [device xmdownb  n   7.525 top $nrow 1.5  0.5 bottom]
set enable  [device xmenable n   9.675 top $nrow 1.5  0.5 bottom]
set clamp   [device xmclamp  n  11.825 top $nrow 0.42 0.5 bottom]
set trkbn   [device xmtrkbn  n  13.975 top $nrow 0.5  0.5 bottom]

# Latch PMOS row, the VPUMP well in the middle and each cascode in its own well 2 um off.
# Each latch PMOS sits on the far side from its cascode, so the cross-coupling is carried
# by the cascode nodes and the latch nodes reach all their gates on their own side.
set casp    [device xmcasp    p -9.34 bottom $prow 0.42 0.5 top]
set lsop    [device xmlsop    p -4.26 bottom $prow 0.42 0.5 bottom]
set latchb  [device xmlatchb  p -2.13 bottom $prow 0.42 0.5 bottom]
set holdlso [device xmholdlso p  0    bottom $prow 2    0.5 top]
set latch   [device xmlatch   p  2.13 bottom $prow 0.42 0.5 bottom]
set lsobp   [device xmlsobp   p  4.26 bottom $prow 0.42 0.5 bottom]
set caspb   [device xmcaspb   p  9.34 bottom $prow 0.42 0.5 top]

# Buffer PMOS row on VDD below the drive channel
set trkp    [device xmtrkp  p -13.45  top $brow 0.5 3   top]
set tdp     [device xmtdp   p -10.07  top $brow 1 0.5 top]
set hdp     [device xmhdp   p  -7.94  top $brow 1 0.5 top]
set trkbp   [device xmtrkbp p  13.975 top $brow 1 0.5 top]

# Separate the NMOS and latch PMOS rows by an n-well guard on VDD.
# Its tap stays 0.76 um off the NMOS rings, and the latch PMOS wells 2 um off its well.
set vdd_left -15.75
set vdd_right 15.4
set guard_y [guard -16.3 15.95 0.43 [list $vdd_left $vdd_right]]

# Tie the NMOS sources to their ring sides
foreach {terminals strip side} [list $trkn right east $tdn right east $hdn right east \
        $lson right east $keep right east $keepb left west $lsobn left west $clamp left west $trkbn left west] {
    bridge [at $terminals $strip] [at $terminals $side] [at $terminals y]
}
set vss_ties [list [at $trkn east] [at $trkn y] [at $tdn east] [at $tdn y] [at $hdn east] [at $hdn y] \
    [at $lson east] [at $lson y] [at $keep east] [at $keep y] [at $lsobn west] [at $lsobn y] \
    [at $enable east] [at $clamp y] [at $trkbn west] [at $trkbn y]]
bridge [at $down left] [at $down west] [at $hdn y]
bridge [at $enable right] [at $enable east] [at $clamp y]
foreach {x y} $vss_ties {
    tie n $x $y
}

# Join the series pull-downs strip to strip
bridge [at $down right] [at $casn left] [at $casn y]
bridge [at $casnb right] [at $downb left] [at $casnb y]
bridge [at $downb right] [at $enable left] [at $enable y]

# Carry the clamp drain over the enable device to the enable node
set enable_node [at $downb east]
via1 [at $clamp right] [at $clamp y]
via1 $enable_node [at $enable y]
segment metal2 [at $clamp right] [at $clamp y] $enable_node [at $clamp y]
segment metal2 $enable_node [at $clamp y] $enable_node [at $enable y]
lappend draw::stubs [list metal2 enable_lsob_n $enable_node [at $enable y] [at $clamp y]]

# Feed VSS from a rail under the NMOS row
set vss_rail -3.55
rect metal1 [expr {[at $trkn east] - 0.16}] [expr {$vss_rail - 0.1}] [expr {[at $trkbn west] + 0.16}] [expr {$vss_rail + 0.1}]
foreach {x y} $vss_ties {
    segment metal1 $x $vss_rail $x $y
}

# Tie the PMOS sources to their rings: VPUMP, the cascodes' own wells, VDD
bridge [at $lsop left] [at $lsop west] [at $lsop y]
bridge [at $latchb right] [at $latchb east] [at $latchb y]
bridge [at $holdlso right] [at $latch left] [at $latch y]
bridge [at $lsobp right] [at $lsobp east] [at $lsobp y]
foreach x [list [at $lsop west] [at $latchb east] [at $latch west] [at $lsobp east]] {
    tie p $x [at $lsop y]
}
bridge [at $casp left] [at $casp west] [at $casp y]
tie p [at $casp west] [at $casp y]
bridge [at $caspb right] [at $caspb east] [at $caspb y]
tie p [at $caspb east] [at $caspb y]
bridge [at $trkp right] [at $tdp left] [at $tdp y]
bridge [at $hdp left] [at $hdp west] [at $hdp y]
bridge [at $trkbp left] [at $trkbp west] [at $trkbp y]
set vdd_ties [list [at $tdp west] [at $hdp west] [at $trkbp west]]
foreach x $vdd_ties {
    tie p $x [at $tdp y]
}

# Feed VPUMP from a rail on the hold keeper's ring, with a spur to each ring below it
set vpump_rail [at $holdlso north]
rect metal1 -4.4 [expr {$vpump_rail - 0.1}] 4.4 [expr {$vpump_rail + 0.1}]
foreach x {-0.6 0.6} {
    mcon $x $vpump_rail
}
foreach terminals [list $lsop $latch $latchb $lsobp] {
    set x [at $terminals x]
    mcon $x [at $terminals north]
    segment metal1 $x [at $terminals north] $x $vpump_rail
}

# Feed VDD from a rail on the buffer PMOS rings, up both sides to the guard and the cascode gates
# The TRK pull-up is narrower than its neighbours, so its ring drops to the rail in metal1
set vdd_rail [at $tdp south]
set vdd_top [expr {$prow + 2.87}]
rect metal1 [expr {$vdd_left - 0.16}] [expr {$vdd_rail - 0.1}] [expr {$vdd_right + 0.16}] [expr {$vdd_rail + 0.1}]
foreach terminals [list $tdp $hdp $trkbp] {
    mcon [at $terminals x] $vdd_rail
}
mcon [at $trkp x] [at $trkp south]
segment metal1 [at $trkp x] [at $trkp south] [at $trkp x] $vdd_rail
foreach x $vdd_ties {
    segment metal1 $x $vdd_rail $x [at $tdp y]
}
foreach x [list $vdd_left $vdd_right] {
    via1 $x $vdd_rail
    via1 $x $guard_y
    segment metal2 $x $vdd_rail $x $vdd_top
}
foreach {terminals edge} [list $casp $vdd_left $caspb $vdd_right] {
    set x [at $terminals x]
    via1 $x [at $terminals gate]
    segment metal2 $x [at $terminals gate] $x $vdd_top
    segment metal2 $x $vdd_top $edge $vdd_top
}

# Drive channel tracks under the VSS rail; VTAP runs between the two drives
set hold_track -4.0
set vtap_track -4.5
set track_track -5.0
set input_track -5.5
set inverted_track -6.0
track $hold_track [at $hdn left] [at $clamp x]
track $vtap_track -10.3 7.0
track $track_track [at $tdn left] [at $downb x]
track $input_track [at $trkn x] [at $trkp x]
track $inverted_track [at $trkn left] [at $tdp x]
track $inverted_track [at $enable x] [at $trkbn right]

# Hook the buffer and pull-down terminals to the drive tracks
stub TRK [at $trkn x] [at $trkn gate] $input_track
stub TRK [at $trkp x] [at $trkp gate] $input_track
stub trk_inv [at $trkn left] [lower $trkn] $inverted_track
via1 [at $trkp left] [upper $trkp]
segment metal2 [at $trkp left] [upper $trkp] [at $trkp left] $inverted_track
rect metal2 [at $trkn left] [expr {$inverted_track - 0.16}] [expr {[at $trkp left] + 0.07}] [expr {$inverted_track + 0.16}]
lappend draw::stubs [list metal2 trk_inv [at $trkp left] [upper $trkp] $inverted_track]
stub trk_inv [at $tdn x] [at $tdn gate] $inverted_track
stub trk_inv [at $tdp x] [at $tdp gate] $inverted_track
stub track_drive [at $tdn left] [lower $tdn] $track_track
stub track_drive [at $tdp right] [upper $tdp] $track_track
stub track_drive [at $hdn x] [at $hdn gate] $track_track
stub track_drive [at $hdp x] [at $hdp gate] $track_track
stub track_drive [at $downb x] [at $downb gate] $track_track
stub hold_drive [at $hdn left] [lower $hdn] $hold_track
stub hold_drive [at $hdp right] [upper $hdp] $hold_track
stub hold_drive [at $down x] [at $down gate] $hold_track
stub hold_drive [at $clamp x] [at $clamp gate] $hold_track
stub VTAP [at $casn x] [at $casn gate] $vtap_track
stub VTAP [at $casnb x] [at $casnb gate] $vtap_track
stub trkb_inv [at $enable x] [at $enable gate] $inverted_track
stub trkb_inv [at $trkbn right] [lower $trkbn] $inverted_track
stub trkb_inv [at $trkbp right] [upper $trkbp] $inverted_track
stub TRKB [at $trkbn x] [at $trkbn gate] [at $trkbp gate]

# Latch straps in metal3 inside the rows; only the keeper gates cross the centre
set lso_low [expr {[at $lson gate] - 0.015}]
set lsob_low [expr {[at $lson gate] - 0.715}]
set high [expr {[at $lsop gate] + 0.085}]
set up_lso [expr {$prow - 0.33}]
set up_lsob [at $casp south]
set keep_drop [expr {[at $keep x] + 0.175}]
set lsobn_drop [expr {[at $lsobn x] - 0.175}]
strap $lso_low [at $casn right] [at $keepb x]
strap $lsob_low $keep_drop [at $casnb left]
strap $high [at $casp right] [at $latchb x]
strap $high [at $latch x] [at $caspb left]

# Hook the latch nodes; one drop from a latch gate joins each pair of straps
drop [at $casn right] [upper $casn]
drop [at $lson x] [at $lson gate]
drop [at $keepb x] [at $keepb gate]
drop [at $lsop x] [at $lsop gate]
drop [at $casp right] [lower $casp]
jog lso_n [at $latchb x] [at $latchb gate] $lso_low
via2 [at $latchb x] [at $latchb gate]

# Take the keeper drain into the drop from the PMOS strap
via1 [at $keep left] [upper $keep]
segment metal2 [at $latchb x] $lso_low [at $latchb x] [upper $keep]
rect metal2 [expr {[at $latchb x] - 0.14}] [expr {[upper $keep] - 0.16}] [at $keep left] [expr {$lso_low + 0.19}]

jog lsob_n [at $casnb left] [upper $casnb] $lsob_low
jog lsob_n [at $keep x] [at $keep gate] $lsob_low $keep_drop
jog lsob_n [at $lsobn x] [at $lsobn gate] $lsob_low $lsobn_drop
drop [at $lsobp x] [at $lsobp gate]
drop [at $caspb left] [lower $caspb]
jog lsob_n [at $latch x] [at $latch gate] $lsob_low
via2 [at $latch x] [at $latch gate]
via1 [at $keepb right] [upper $keepb]
rect metal2 [at $keepb right] [expr {[upper $keepb] - 0.16}] [at $latch x] [expr {[upper $keepb] + 0.16}]

# Hook the cascode sources: each latch drain crosses to the far cascode's ring
stub up_lso_n [at $latch right] [lower $latch] $up_lso
track $up_lso [at $latch right] [expr {[at $casp x] + 0.84}]
segment metal1 [expr {[at $casp x] + 0.84}] $up_lso [expr {[at $casp x] + 0.84}] [at $casp south]
mcon [expr {[at $casp x] + 0.84}] [at $casp south]
stub up_lsob_n [at $latchb left] [lower $latchb] $up_lsob
track $up_lsob [at $latchb left] [expr {[at $caspb x] - 0.84}]
mcon [expr {[at $caspb x] - 0.84}] [at $caspb south]

# Run each output from its NMOS up through the channel to its PMOS, then over the top to the hold keeper
set lso_x [at $lsop right]
set lso_top [upper $holdlso]
via1 [at $lson left] [at $lson y]
via1 $lso_x [at $lsop y]
via1 [at $holdlso left] $lso_top
rect metal2 [expr {$lso_x - 0.07}] [expr {[at $lson y] - 0.16}] [at $lson left] [expr {[at $lson y] + 0.16}]
segment metal2 $lso_x [at $lson y] $lso_x $lso_top
segment metal2 $lso_x $lso_top [at $holdlso left] $lso_top
lappend draw::stubs [list metal2 LSO $lso_x [at $lson y] $lso_top]

set lsob_x [at $lsobp left]
set lsob_top [at $holdlso gate]
via1 [at $lsobn right] [at $lsobn y]
via1 $lsob_x [at $lsobp y]
via1 0 $lsob_top
rect metal2 [at $lsobn right] [expr {[at $lsobn y] - 0.16}] [expr {$lsob_x + 0.07}] [expr {[at $lsobn y] + 0.16}]
segment metal2 $lsob_x [at $lsobn y] $lsob_x $lsob_top
segment metal2 $lsob_x $lsob_top 0 $lsob_top
lappend draw::stubs [list metal2 LSOB $lsob_x [at $lsobn y] $lsob_top]

# Label the ports
terminal LSO metal2 -2.0 $lso_top
terminal LSOB metal2 2.0 $lsob_top
terminal VPUMP metal1 -3.0 $vpump_rail
terminal VTAP metal1 -9.0 $vtap_track
terminal TRK metal1 -14.2 $input_track
terminal TRKB metal2 [at $trkbn x] $input_track
terminal VDD metal1 0 $vdd_rail
terminal VSS metal1 0 $vss_rail
check_stubs

select clear
gds write build/layout/shifter.gds
quit -noprompt
