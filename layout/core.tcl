# Bootstrap core layout
load core
source layout/draw.tcl

# Channel trunks
set level 2.5
foreach net {VSS TRK HLDB BGND BGN BGH DIS RST DLY TONM CBN CBM TRKH TON LSOB LSO BOOT
             VIN VOUT BODY GM G PG CB CT VDD} {
    trunk $net $level
    set level [expr {$level + $draw::pitch}]
}
set channel_top $level

# Place each device and hook its drain, gate, source and tap ring
# NMOS hang below the channel with their ring tops at y = 0, and PMOS stand on it
# with their ring bottoms aligned, so joined wells leave no notch.
proc device {name type x w l nf drain gate source body} {
    set finger [expr {double($w) / $nf}]
    if {$type eq "n"} {
        set terminals [mos $name n $x [expr {-$finger / 2 - 1.05}] $w $l $nf n]
    } else {
        set terminals [mos $name p $x [expr {$::channel_top + 1.0 + $finger / 2 + 1.095}] $w $l $nf s]
    }
    # The drain takes the inner strips, so a two-finger switch has VOUT on its shared diffusion
    set index 0
    foreach strip [dict get $terminals strips] {
        hook [expr {$index % 2 ? $drain : $source}] $strip [dict get $terminals strip_y]
        incr index
    }
    hook $gate [lindex [dict get $terminals gates] 0] [dict get $terminals gate_y]
    hook $body {*}[dict get $terminals ring]
}

# Phase buffers and the timed CB reset, NMOS
device xbd_n    n -52.5 0.42 0.5  1 DIS  TRK  VSS VSS
device xbt_n    n -49   0.84 0.5  1 TRKH DIS  VSS VSS
device xbr_n    n -45.5 0.42 0.5  1 RST  HLDB VSS VSS
device xbg1_n   n -42   0.42 0.5  1 BGN  BGND VSS VSS
device xbg2_n   n -38.5 0.42 0.5  1 BGH  BGN  VSS VSS
device xton_na  n -35   1.5  0.5  1 TON  TRKH TONM VSS
device xton_nb  n -31.5 1.5  0.5  1 TONM LSOB VSS VSS
device xdl_n    n -17   0.42 20   1 DLY  RST  VSS VSS
device xcbr_c   n  -2.5 1.5  1    1 CBN  DLY  VSS VSS
device xcbr_b   n   1   1.5  1    1 CBM  RST  CBN VSS
device xcbr_a   n   4.5 1    1    1 CB   LSO  CBM VSS

# Lift, helper, gate discharge and body ground, NMOS on the substrate
device xlift_n  n   8   2    0.5  1 CB   LSOB VIN VSS
device xhelp    n  11.5 1    0.5  1 PG   TRKH CB  VSS
device xbg      n  15   1    0.5  1 BODY BGH  VSS VSS
device xgd_s    n  18.5 4    0.5  1 GM   DIS  VSS VSS
device xgd_c    n  22   4    0.5  1 G    VDD  GM  VSS

# Precharge NMOS in its own deep n-well, p-well on VDD
device xpre     n  33   1    1    1 VDD  BOOT CT  VDD
set well [deep_nwell 28.6 -6.1 37.4 3.0]
hook VDD {*}[dict get $well top]

# Switch, body tie and feedback NMOS in one deep n-well on BODY
device xfb      n  49   0.42 1    1 PG   G    CB   BODY
device xsw      n  53   27   0.5  2 VOUT G    VIN  BODY
device xbt      n  66   0.42 16   1 BODY G    VIN  BODY
set well [deep_nwell 44.6 -18.9 77.9 3.0]
hook BODY {*}[dict get $well top]

# Phase buffers and the timed CB reset, PMOS on VDD
device xbd_p    p -50.75 0.84 0.5 1 DIS  TRK  VDD VDD
device xbt_p    p -47.25 1.68 0.5 1 TRKH DIS  VDD VDD
device xbr_p    p -43.75 0.84 0.5 1 RST  HLDB VDD VDD
device xbg1_p   p -40.25 0.84 0.5 1 BGN  BGND VDD VDD
device xbg2_p   p -36.75 0.84 0.5 1 BGH  BGN  VDD VDD
device xton_pa  p -33.25 1.5  0.5 1 TON  TRKH VDD VDD
device xton_pb  p -29.75 1.5  0.5 1 TON  LSOB VDD VDD
device xdl_p    p -26.25 0.84 0.5 1 DLY  RST  VDD VDD
join_wells -52.5 [expr {$channel_top + 0.61}] -24.5 [expr {$channel_top + 5.3}]

# Lift PMOS, well on VIN
device xlift_p  p   9.75 4    0.5 1 CB   LSO  VIN VIN

# Gate PMOS and PG reset, wells on CT
device xpg      p  40   6    0.5 1 G    PG   CT  CT
device xpgr     p  43.5 3    0.5 1 PG   LSOB CT  CT
join_wells 38.5 [expr {$channel_top + 0.61}] 45 [expr {$channel_top + 9.6}]

# Separate the rows by an n-well guard stripe on VDD
hook VDD {*}[guard_stripe -56 80 [expr {$channel_top - 12}]]

# Capacitors above the PMOS row, each plate dropped to its trunk in met4
set base [expr {$channel_top + 11}]
proc capacitor {name x w top bottom} {
    set plates [mim $name $x [expr {$::base + $w / 2.0 + 0.2}] $w $w s]
    drop $top {*}[dict get $plates top]
    drop $bottom {*}[dict get $plates bottom]
}
capacitor xc3  45   27   CT  CB
capacitor xc4  70    8   PG  TON
capacitor xccb 20   11   CB  VSS
capacitor xcdl -5   15.5 DLY VSS
capacitor xcbm -20   4   CBM VSS
capacitor xcbn -28   4   CBN VSS

# Label the ports
foreach net {VIN VOUT TRK HLDB BGND LSO LSOB BOOT VDD VSS} {
    pin $net
}
draw_trunks

select clear
gds write build/layout/core.gds
quit -noprompt
