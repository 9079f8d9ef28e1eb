* clkgen two-phase clock generator

.subckt clkgen CLK TRK TRKB HLD HLDB BGND PCK PCKB VDD VSS

* filter the clock input
* The first stage has a single input, so its switches turn off before the other
* side conducts and lift their drains by Ron*Cgd*dV/dt (near 20 ps at ss_cold).
* A 40 ns input time constant keeps that within 0.4 mV of the rail at ff_hot and sets
* most of the aperture delay. At 60 ns the sampling instant trailed CLK by 113 ns at ss_cold.
XRIN CLK c0 VSS sky130_fd_pr__res_high_po_0p35 l=400 $ about 370 kohm
XCIN c0 VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ about 100 fF
cwire_c0 c0 VSS 2f

* split the clock into p1 and n1
* Every MIM has its bottom plate on VSS, so its plate parasitic is shorted out.
XP1S p1s c0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L, Ron*Cgd grows as L squared
XP1C p1 VSS p1s VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds p1s a threshold off VSS while the switch is off
XR1A p1 BGND VSS sky130_fd_pr__res_high_po_0p35 l=150 $ limits the crowbar to about 10 uA
XR1B BGND n1 VSS sky130_fd_pr__res_high_po_0p35 l=20 $ keeps BGND near 10 percent of VDD while both sides conduct
XN1C n1 VDD n1s VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1s a threshold off VDD while the switch is off
XN1S n1s c0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L
XCP1 p1 VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 $ absorbs the cascode channel charge at turn-on
XCN1 n1 VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ absorbs the cascode channel charge at turn-on
cwire_p1s p1s VSS 1f
cwire_n1s n1s VSS 1f
cwire_p1 p1 VSS 2f
cwire_n1 n1 VSS 2f
XCBG BGND VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ 72 fF holds BGND, high through 140 kohm in hold, against the core's RST edge, which lifted it 9 mV over VDD at ff_hot
cwire_bgnd BGND VSS 2f

* copy p1 and n1 to the hold-side outputs
* HLD and PCK are delayed so that at ss_cold, where the first stage turns both
* sides over at nearly the same input level, they still fall before TRKB.
XRTB p1 TRKB VSS sky130_fd_pr__res_high_po_0p35 l=150 $ about 3 ns into 20 fF
XRH n1 HLD VSS sky130_fd_pr__res_high_po_0p35 l=250 $ about 5 ns into 20 fF
XRPK n1 PCK VSS sky130_fd_pr__res_high_po_0p35 l=100 $ matches HLD into 50 fF
cwire_trkb TRKB VSS 2f
cwire_hld HLD VSS 2f
cwire_pck PCK VSS 2f

* drive TRK and HLDB
* n1 falls before p1 and rises after it, so each switch here turns off only
* while the other side already draws current through XR2, and the IR drop
* keeps its drain inside the rails.
XP2S p2s n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L
XP2C HLDB VSS p2s VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, HLDB load absorbs its charge
XR2 HLDB TRK VSS sky130_fd_pr__res_high_po_0p35 l=150 $ about 140 kohm, sets the late TRK and HLDB edges
XN2C TRK VDD n2s VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, TRK load absorbs its charge
XN2S n2s p1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum L
* Hold HLDB low through hold directly, not only through XR2 and TRK's pull-down.
* Through 140 kohm the core's RST inverter, flipped by LSOB as the shifter resolves at
* start-up, kicked HLDB up by 0.12 V and lifted n1, p1 and BGND 9 mV over VDD at ff_hot.
XNHB HLDB n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRPKB HLDB PCKB VSS sky130_fd_pr__res_high_po_0p35 l=20 $ isolates the 50 fF PCKB load
cwire_p2s p2s VSS 1f
cwire_n2s n2s VSS 1f
cwire_hldb HLDB VSS 2f
cwire_trk TRK VSS 2f
cwire_pckb PCKB VSS 2f

* hold the hold-side outputs low until G has fallen
* At ss_cold the first stage turns both sides over at nearly the same CLK level, so
* n1 rises as TRK falls, while the core still needs about 10 ns to discharge G.
* The clamps conduct only from TRK's fall until a delayed copy of TRK has fallen.
* Clamping before TRK falls loads p1 through the resistor string and delayed TRK by
* 15 ns at ss_cold. The delay is buffered, since an RC on TRK itself slowed it too.
XPD1 trkn TRK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 trkn TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTD trkn trkr VSS sky130_fd_pr__res_high_po_0p35 l=300 $ about 280 kohm
XCTD trkr VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ about 72 fF, 20 ns at tt
XPD2 trkd trkr VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 trkd trkr VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCH HLD trkd hldc VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCHW hldc trkn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCP PCK trkd pckc VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCPW pckc trkn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCG BGND trkd bgndc VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCGW bgndc trkn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTN trkn VSS sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 $ absorbs the Miller kick of TRK's rise, 0.5 mV over VDD without it
cwire_trkn trkn VSS 1f
cwire_trkr trkr VSS 2f
XCTDD trkd VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ holds trkd on VDD against the kick of TRK's fall, which lifted it 0.6 mV at ff_hot
cwire_trkd trkd VSS 2f
cwire_hldc hldc VSS 0.5f
cwire_pckc pckc VSS 0.5f
cwire_bgndc bgndc VSS 0.5f

.ends clkgen
