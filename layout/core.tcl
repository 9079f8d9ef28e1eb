# Bootstrap core layout
load core
source layout/draw.tcl

# Channel trunks
set level 2.5
foreach net {VSS TRK HLDB BGND BGN BGH DIS RSTP RST DLY ENP EN ENM ENS ENB PGE TRKHP TONM TON2 T2M TON2B CBN CBM TRKH TON LSOB LSO
             VIN VOUT BODY GN GM G PGS PG CB CT VDD} {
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

# Input buffers of the 1.8 V phases, NMOS
# They sit apart at the left end, so no switching net runs beside the trunks of TRK, HLDB and BGND,
# whose drivers in the clock generator are weak.
device xbd_n    n -112  0.42 0.5  1 DIS  TRK  VSS VSS
device xbr_n    n -108.5 0.42 0.5 1 RST  HLDB VSS VSS
device xbg1_n   n -105  0.42 0.5  1 BGN  BGND VSS VSS

# Phase buffers, the CB sense and the TON stack, NMOS
device xbt_n    n -77   0.84 0.5  1 TRKH DIS  VSS VSS
device xbt_nb   n -73.5 0.84 0.5  1 TRKH ENB  VSS VSS
device xeb_n    n -70   0.42 0.5  1 ENB  EN   VSS VSS
device xen_a    n -66.5 0.42 0.5  1 EN   BGH  ENM VSS
device xen_b    n -63   2    0.5  1 ENS  CB   VSS VSS
device xen_c    n -58.75 0.42 1   1 ENM  LSOB VSS VSS
device xen_d    n -53   2    0.5  1 ENM  DLY  ENS VSS
device xbr_nb   n -49.25 2    0.5  1 RST  LSOB VSS VSS
device xbg2_n   n -45.5 0.42 0.5  1 BGH  BGN  VSS VSS
device xton_nb  n -42   1.5  0.5  1 TON  LSOB TONM VSS
device xton_na  n -38.5 1.5  0.5  1 TONM TRKH VSS VSS
device xt2_na   n -84   1    0.5  1 TON2 LSOB T2M VSS
device xt2_nb   n -87.5 1    0.5  1 T2M  TRKH VSS VSS
device xt2_nk   n -91   0.42 0.5  1 T2M  TON2B VSS VSS
device xt2i_n   n -94.5 0.42 0.5  1 TON2B TON2 VSS VSS

# Timed CB reset, NMOS
device xdl_n    n -17   0.42 20   1 DLY  RST  VSS VSS
device xcbr_c   n  -2.5 1.5  1    1 CBN  DLY  VSS VSS
device xcbr_b   n   1   0.42 1    1 CBM  RST  CBN VSS
device xcbr_a   n   4.5 1    1    1 CB   LSO  CBM VSS

# Lift, helper, gate discharge and body ground, NMOS on the substrate
device xlift_n  n   8   2    0.5  1 CB   LSOB VIN VSS
device xhelp    n  11.5 1    0.5  1 PG   TRKH CB  VSS
device xbg      n  15   1    0.5  1 BODY BGH  VSS VSS
device xgd_s    n  18.5 4    0.5  1 GM   DIS  GN  VSS
device xgd_c    n  22   4    0.5  1 G    VDD  GM  VSS
device xgd_t    n  25.5 4    0.5  1 GN   TON  VSS VSS

# Precharge, second body ground and PG tie, NMOS on the substrate
device xpre     n  31   0.42 2    1 VDD  LSO  CT  VSS
device xbgl     n  37.5 1    0.5  1 BODY LSO  VSS VSS
device xpge     n  34.5 0.42 0.5  1 PG   PGE  CT  VSS
device xpe_n    n  41.5 0.42 0.5  1 PGE  EN   VSS VSS

# Switch, body tie and feedback NMOS in one deep n-well on BODY
device xfb      n  49   0.42 1    1 PG   G    CB   BODY
device xsw      n  53   27   0.5  2 VOUT G    VIN  BODY
device xbt      n  66   0.42 16   1 BODY G    VIN  BODY
set well [deep_nwell 44.6 -18.9 77.9 3.0]
hook BODY {*}[dict get $well top]

# Input buffers of the 1.8 V phases, PMOS on VDD
# Each stands right above its NMOS, which keeps the input trunks short and lightly loaded.
device xbd_p    p -112   0.84 0.5 1 DIS  TRK  VDD  VDD
device xbr_p    p -108.5 0.42 1   1 RST  HLDB RSTP VDD
device xbg1_p   p -105   0.84 0.5 1 BGN  BGND VDD  VDD
device xbr_pl   p -101.5 0.42 0.5 1 RSTP LSOB VDD  VDD
join_wells -113.2 [expr {$channel_top + 0.61}] -100.3 [expr {$channel_top + 5.3}]

# Phase buffers, the CB sense and the TON drivers, PMOS on VDD
device xbt_pa   p -75.25 3.36 0.5 1 TRKHP DIS VDD  VDD
device xbt_pb   p -71.75 3.36 0.5 1 TRKH ENB  TRKHP VDD
device xeb_p    p -68.25 0.84 0.5 1 ENB  EN   VDD  VDD
device xbg2_p   p -54.25 0.84 0.5 1 BGH  BGN  VDD  VDD
device xton_pa  p -50.75 4.5  0.5 1 TON  TRKH VDD  VDD
device xton_pb  p -47.25 1.5  0.5 1 TON  LSOB VDD  VDD
device xdl_p    p -43.75 0.84 0.5 1 DLY  BGH  VDD  VDD
device xen_p    p -36.6  0.42 2   1 EN   BGN  ENP  VDD
device xen_pl   p -78.75 0.42 0.5 1 ENP  LSOB VDD  VDD
device xdl_x    p -61.25 0.42 2   1 DLY  EN   VDD  VDD
device xt2_p    p -82.25 0.84 0.5 1 TON2 LSOB VDD  VDD
device xt2i_p   p -85.75 0.84 0.5 1 TON2B TON2 VDD VDD
device xt2_k    p -89.25 0.84 0.5 1 TON2 TON2B VDD VDD
join_wells -91 [expr {$channel_top + 0.61}] -34.1 [expr {$channel_top + 7.2}]

# Slow gate driver of the PG tie, PMOS on VDD
device xpe_p    p -15    0.42 8   1 PGE  EN   VDD  VDD

# Lift PMOS, well on VIN
device xlift_p  p   9.75 4    0.5 1 CB   LSO  VIN VIN

# Gate PMOS and PG reset, wells on CT
device xpg      p  40   6    0.5 1 G    PG   CT  CT
device xpgr     p  43.5 2    0.5 1 PGS  LSOB CT  CT
device xpgs     p  47   2    0.5 1 PG   G    PGS CT
join_wells 38.5 [expr {$channel_top + 0.61}] 48.5 [expr {$channel_top + 9.6}]

# Separate the rows by an n-well guard stripe on VDD
hook VDD {*}[guard_stripe -116 80 [expr {$channel_top - 12}]]

# Capacitors above the PMOS row, each plate dropped to its trunk in met4
set base [expr {$channel_top + 11}]
proc capacitor {name x w top bottom} {
    set plates [mim $name $x [expr {$::base + $w / 2.0 + 0.2}] $w $w s]
    drop $top {*}[dict get $plates top]
    drop $bottom {*}[dict get $plates bottom]
}
capacitor xc3  45   30   CT  CB
capacitor xc4a 66   5.7 PG  TON
capacitor xc4b 76.5 5.7 PG  TON2
capacitor xccb 20   11   CB  VSS
capacitor xcdl -5   15.5 DLY VSS
capacitor xcbm -20   4   CBM VSS
capacitor xcbn -28   4   CBN VSS
capacitor xcen -38   8   EN  VSS
capacitor xcgn -48   3   GN  VSS
capacitor xct2b -55  2   TON2B VSS
capacitor xct2m -61  2   T2M VSS
capacitor xcton -69  6   TON VSS
capacitor xcthp -77  2   TRKHP VSS
capacitor xcrp -83.5 3   RSTP VSS
capacitor xcep -90.5 3   ENP VSS
capacitor xcpe -100  8   PGE VDD

# Label the ports
foreach net {VIN VOUT TRK HLDB BGND LSO LSOB VDD VSS} {
    pin $net
}
draw_trunks

select clear
gds write build/layout/core.gds
quit -noprompt
