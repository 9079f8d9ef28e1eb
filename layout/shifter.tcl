# Level shifter layout
load shifter
source layout/draw.tcl

# Channel trunks, NMOS-only nets lowest and PMOS-only nets highest
set level 3.0
foreach net {down_lso_n down_lsob_n enable_lsob_n TRK TRKB trk_inv trkb_inv track_drive hold_drive
             VTAP lso_n lsob_n LSO LSOB up_lso_n up_lsob_n} {
    trunk $net $level
    set level [expr {$level + $draw::pitch}]
}

# Supply rails outside the rows, so the supplies add no stub to the channel
trunk VSS -3.0
trunk VDD 21.5
trunk VPUMP 22.3

# Place each device and hook its drain, gate, source and tap ring
# NMOS sit below the channel and PMOS above it, each PMOS midway between two NMOS in x,
# so no stub of one row meets a stub of the other. The latch, cascode, keeper and output
# pairs are mirrored about x = 0.
proc device {name type x w l drain gate source body} {
    if {$type eq "n"} {
        set terminals [mos $name n $x 0 $w $l 1 n]
    } else {
        set terminals [mos $name p $x 18.2 $w $l 1 s]
    }
    lassign [dict get $terminals strips] left right
    hook $drain $left [dict get $terminals strip_y]
    hook $source $right [dict get $terminals strip_y]
    hook $gate [lindex [dict get $terminals gates] 0] [dict get $terminals gate_y]
    hook $body {*}[dict get $terminals ring]
}

# NMOS row
device xmkeep    n  -1.75 0.42 0.5 lso_n         lsob_n      VSS           VSS
device xmkeepb   n   1.75 0.42 0.5 lsob_n        lso_n       VSS           VSS
device xmcasn    n  -5.25 1    0.5 lso_n         VTAP        down_lso_n    VSS
device xmcasnb   n   5.25 1    0.5 lsob_n        VTAP        down_lsob_n   VSS
device xmdown    n  -8.75 1    0.5 down_lso_n    hold_drive  VSS           VSS
device xmdownb   n   8.75 1.5  0.5 down_lsob_n   track_drive enable_lsob_n VSS
device xmlson    n -12.25 0.42 0.5 LSO           lso_n       VSS           VSS
device xmlsobn   n  12.25 0.42 0.5 LSOB          lsob_n      VSS           VSS
device xmtrkn    n -15.75 0.5  0.5 trk_inv       TRK         VSS           VSS
device xmtdn     n -19.5  0.5  1   track_drive   trk_inv     VSS           VSS
device xmhdn     n -23.5  0.5  1   hold_drive    track_drive VSS           VSS
device xmenable  n  15.75 1.5  0.5 enable_lsob_n trkb_inv    VSS           VSS
device xmclamp   n  19.25 0.42 0.5 enable_lsob_n hold_drive  VSS           VSS
device xmtrkbn   n  22.75 0.5  0.5 trkb_inv      TRKB        VSS           VSS

# PMOS row, wells on VPUMP in the middle, the cascodes' own wells, then VDD
device xmholdlso p   0    2    0.5 LSO           LSOB        VPUMP         VPUMP
device xmlatch   p  -3.5  0.42 0.5 up_lso_n      lsob_n      VPUMP         VPUMP
device xmlatchb  p   3.5  0.42 0.5 up_lsob_n     lso_n       VPUMP         VPUMP
device xmlsop    p  -7    0.42 0.5 LSO           lso_n       VPUMP         VPUMP
device xmlsobp   p   7    0.42 0.5 LSOB          lsob_n      VPUMP         VPUMP
device xmcasp    p -14    0.42 0.5 lso_n         VDD         up_lso_n      up_lso_n
device xmcaspb   p  14    0.42 0.5 lsob_n        VDD         up_lsob_n     up_lsob_n
device xmtrkp    p -28    1    3   trk_inv       TRK         VDD           VDD
device xmtdp     p -32.5  1    0.5 track_drive   trk_inv     VDD           VDD
device xmhdp     p -36    1    0.5 hold_drive    track_drive VDD           VDD
device xmtrkbp   p  28    1    0.5 trkb_inv      TRKB        VDD           VDD

# Separate the rows by an n-well guard stripe on VDD
hook VDD {*}[guard_stripe -39.5 29.5 8.2]

# Join the wells on VPUMP and on VDD
join_wells -8.5 16.4 8.5 20.0
join_wells -37.5 16.1 -25.3 20.3

# Label the ports
foreach net {TRK TRKB LSO LSOB VTAP VPUMP VDD VSS} {
    pin $net
}
draw_trunks

select clear
gds write build/layout/shifter.gds
quit -noprompt
