* Two-stage charge pump

.subckt pump PCK PCKB VTAP VPUMP BOOT VDD VSS

* Buffer PCK
* Both phases come from PCK alone, so overlapping PCK and PCKB edges cannot
* set the two chains against each other in the alignment latches. PCKB is
* left unused. A Schmitt trigger here tripped so late on the slow falling
* PCK at ss_cold that BOOT fell after TRK rose.
XN1A ck1b PCK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the load on PCK near 7 fF
XP1A ck1b PCK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips early on the falling PCK, so BOOT falls before TRK rises
XN1B ckb1b ck1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1B ckb1b ck1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_ck1b ck1b VSS 2f
cwire_ckb1b ckb1b VSS 2f

* Buffer phase A
* Stages taper by about four, with PMOS four times the NMOS so that rise and fall match.
XN2A ck2 ck1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A ck2 ck1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XN3A ck3b ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XP3A ck3b ck2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
cwire_ck2 ck2 VSS 4f
cwire_ck3b ck3b VSS 10f

* Buffer phase B
XN2B ckb2 ckb1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B ckb2 ckb1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XN3B ckb3b ckb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XP3B ckb3b ckb2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
cwire_ckb2 ckb2 VSS 4f
cwire_ckb3b ckb3b VSS 10f

* Align the two phases
* Cross-coupled inverters at a quarter to a half of the chain strength pull
* the two chains through their edges together, which the cross-coupled
* stages need: a gap lets VTAP flow back through a stage 1 PMOS, and an
* overlap lets a flying node flow back into VDD.
XNL1 ck2 ckb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 ck2 ckb2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNL2 ckb2 ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL2 ckb2 ck2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNL3 ck3b ckb3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPL3 ck3b ckb3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XNL4 ckb3b ck3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPL4 ckb3b ck3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Drive plates in phase with PCK
* plate_p waits for act, so at the first edge flyp falls only after flyq has risen.
XNDA plate_a ck3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.6 ns edges at ff_hot, 0.7 to 1.1 ns at ss_cold, so the wells keep up
XPDA plate_a ck3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNDP plate_p ck3b ndp VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the plain driver, as two are in series
XNDP2 ndp act VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPDP plate_p ck3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDP2 plate_p act VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds plate_p high until act rises
cwire_ndp ndp VSS 1f
XCNDP ndp VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF, as XCPDB for XNDP2

* Drive plates in phase with PCKB
* plate_b waits for act, so at the first edge flyb rises only after BOOT has
* fallen and turned its well selector on.
XNDB plate_b ckb3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNDB2 plate_b actb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds plate_b low until act rises
XPDB plate_b ckb3b pdb VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice XPDA, as two are in series
XPDB2 pdb actb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNDQ plate_q ckb3b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches plate_p's series pair
XPDQ plate_q ckb3b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_pdb pdb VSS 1f
XCPDB pdb VDD sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF takes XPDB2's channel charge when a release turns it off in hold, where pdb floats

* Mark the first track
* act is low from power-up to the first track and high from then on, until a
* long stop releases it. Until arm rises, some microseconds after the first
* track, it is held by its capacitor alone, and from then on by a keeper. The
* set device takes its source from ckb2 and the keeper waits for arm, so
* neither can hold act up at the operating point.
XMACP act ck2 ckb2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ splits the first edge by about 40 ns at ss_cold and 8 ns at ff_hot
XMACN act actb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loses to the set device
XMAIP actb act VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ actb gates about 60 um of the start-up logic
XMAIN actb act VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCACT act VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ 128 fF sets the split
XMAK1 akp actb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the release wins at once
XMAK2 act armb akp VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_act act VSS 2f
cwire_actb actb VSS 2f
cwire_akp akp VSS 1f
XCAKP akp VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF, as both keeper gates rise together on a release and would lift akp over VDD

* Release act once VTAP has decayed
* In a long stop VTAP decays, and act is taken back to its power-up state, so
* the ties return every pump node to VDD and the next clock starts the pump
* afresh. dn snaps up, so act leaves VDD only for the few nanoseconds of the
* release.
XMRL1 act dn rel VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRL2 rel arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_rel rel VSS 1f

* Mark VTAP a threshold over VDD
* up follows VTAP once the pump has lifted it, and is held at 0 V until the
* first track. Below VDD plus a threshold XMUP is off, and the wide reset's
* leakage takes up down. dn is up's inverse on VTAP, and once arm is set it
* pulls up down through XMUD, so up and dn snap over. Their crossing current
* comes from VTAP and not from VDD.
XMUP up VDD VTAP nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUPN up actb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times XMUP's width, so its leakage holds up at 0 V while VTAP is under VDD
XCUP up VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 $ 32 fF keeps actb's fall from kicking up below VSS
XMDP dn up VTAP nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, for a small crossing current
XMDN dn up VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUD up dn upd VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUA upd arm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off through start-up, when dn is high and up must rise
cwire_up up VSS 2f
cwire_dn dn VSS 2f
cwire_upd upd VSS 1f

* Arm the keeper and the release after start-up
* tm charges from the first track on, so arm rises about 14 us (ff_hot) to
* 51 us (ss_cold) later, once VTAP is up at every corner, and falls with actb.
* A stop before then releases act as soon as arm rises, and at the operating
* point arm and dn are both high, so act can only sit at 0 V there.
XMTC1 tm1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ five in series pass about 80 nA at ff_hot and 20 nA at ss_cold
XMTC2 tm2 VSS tm1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTC3 tm3 VSS tm2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTC4 tm4 VSS tm3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTC5 tms VSS tm4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTS tm actb tms VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a short switch at the foot, so the long channels stay on and their charge never moves
XMTR tm actb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTM tm VSS sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1 $ 1.35 pF
XMBP armb tm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, as tm crosses slowly
XMBN armb tm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP arm armb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN arm armb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_tms tms VSS 1f
cwire_tm1 tm1 VSS 1f
cwire_tm2 tm2 VSS 1f
cwire_tm3 tm3 VSS 1f
cwire_tm4 tm4 VSS 1f
cwire_tm tm VSS 2f
cwire_arm arm VSS 2f
cwire_armb armb VSS 2f

* Gate-drive plates for stage 2
* Each gate plate takes an early edge from its own chain (ck2, ckb2) and a late
* edge from a main plate, so a transfer switch opens before its flying node
* moves and closes only after the node has settled. gpq waits for plate_p, so
* at the split first edge flyq stays high, and keeps flyp's p-well selector
* on, until flyp has fallen.
XPNP1 nor_p ck2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPNP2 plate_gnp plate_p nor_p VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNNP1 plate_gnp ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNP2 plate_gnp plate_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAP1 plate_gpp ck2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAP2 plate_gpp plate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAP1 plate_gpp plate_p nand_p VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAP2 nand_p ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNQ0 nor_q0 rel2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ gnq holds no charge before the first track and need not fall then, so it first rises at the first hold
XPNQ1 nor_q ckb2 nor_q0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPNQ2 plate_gnq plate_q nor_q VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNNQ1 plate_gnq ckb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall, so hn's clamp holds gnq on VTAP on a restart
XNNQ2 plate_gnq plate_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNQ3 plate_gnq rel2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so a release lowers plate_gnq slowly against gnq's tie
XNNS1 plate_gnq rel3 nns VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds plate_gnq low through a supply ramp, as XNKK1 holds kick
XNNS2 nns ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_nns nns VSS 1f
XPAQ1 plate_gpq ckb2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPAQ2 plate_gpq plate_pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAQ1 plate_gpq plate_pb nand_q VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ waits for flyp's fall, also at the split first edge
XNAQ2 nand_q ckb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPPB plate_pb plate_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPB plate_pb plate_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPB plate_pb VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ holds plate_pb under VDD when plate_gpq rises through the NAND's gates
cwire_nor_p nor_p VSS 1f
cwire_nor_q nor_q VSS 1f
cwire_nor_q0 nor_q0 VSS 1f
cwire_nand_p nand_p VSS 1f
cwire_nand_q nand_q VSS 1f
cwire_plate_pb plate_pb VSS 1f

* Stage 1 doubler
* Transfer devices are kept small to limit reversion at the edges. The NMOS
* sit in the substrate, where no well can be left above them.
XC1A BOOT plate_a sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 $ 3.2 pF, for VTAP's drop under the drawn shifter's load and the start-up time
XC1B flyb plate_b sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1
cwire_plate_a plate_a VSS 64f
cwire_plate_b plate_b VSS 64f
XMN1A VDD flyb BOOT VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body on VSS, so near threshold at fs and ss 1.62 V -40 C, where 2 um settled VTAP only after 18 us
XMN1B VDD BOOT flyb VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1A VTAP flyb BOOT nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 2 um stalled at sf 1.62 V -40 C, where the PMOS threshold nears VDD
XMP1B VTAP BOOT flyb nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cwire_boot BOOT VSS 5f
cwire_flyb flyb VSS 5f

* Hold the stage 1 n-well on the highest node
* Nothing pulls the well down, so through start-up it keeps the highest level
* reached and a rising node meets it from below. A tie to VTAP let it fall
* back between edges.
XMW1A nwell1 flyb BOOT nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ follows the first edge, when VTAP is still low
XMW1B nwell1 BOOT flyb nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwire_nwell1 nwell1 VSS 20f
XCW1 nwell1 VDD sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF holds the well within 0.1 V of VDD while BOOT first falls, and lifts it with VDD

* Tie the idle stage 1 to VDD
* run is an inverter of actb on nwell1, so it is 0 V while act is low and
* follows nwell1, the highest stage 1 node, while act is high. The ties hold
* BOOT, flyb, VTAP and nwell1 on VDD while the pump is idle, and are off from
* the first track until act is released, so they can be strong enough to
* follow a fast supply ramp. A run that followed VTAP through a PMOS gated by
* VDD had no pull-down, and a supply ramp left it near 0.76 V with the ties
* half on.
XMRUN run actb nwell1 nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRDN run actb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage from nwell1 in a stopped clock
XCRUN run VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ keeps the ties' gate kicks off run
XMTIE BOOT run VDD nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.2 us into C1 after a fast ramp
XMTIB flyb run VDD nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flyb must reach VDD by the end of a 1 us ramp, since BOOT's fall joins it to the well
XMTIT VTAP run VDD nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTIW nwell1 run VDD nwell1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the well leads its nodes up a 1 us ramp
cwire_run run VSS 2f

* Hold VPUMP a threshold under VDD in a stopped clock
XSUP VDD VDD VPUMP VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold VTAP
XCTAP VTAP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 $ 1 pF against the stage 2 and cascode edges
cwire_vtap VTAP VSS 5f

* Stage 2 ratio pump
* C2 drives the flying node and CF holds it, so the node swings
* k = C2 / (C2 + CF + parasitics), about 0.92, of VDD.
XC2P flyp plate_p sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 MF=1
XC2Q flyq plate_q sky130_fd_pr__cap_mim_m3_1 W=30.5 L=30.5 MF=1
XCFP flyp VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ 0.13 pF sets k near 0.92, for 4.2 V at ff 1.62 V 85 C with 5.45 V at 1.98 V still in reach
XCFQ flyq VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
cwire_plate_p plate_p VSS 38f
cwire_plate_q plate_q VSS 38f
XMN2P VTAP gnp flyp pw2 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2Q VTAP gnq flyq pw2 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P VPUMP gpp flyp nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ shares the shifter's track-edge draw with the flying node
XMP2Q VPUMP gpq flyq nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cwire_flyp flyp VSS 5f
cwire_flyq flyq VSS 5f

* Hold the stage 2 n-well over VTAP by 0.95 VDD
* wp and wq sit on VTAP and rise by 0.95 VDD in turn, one gate ahead of the
* flying nodes, so the well is over every node in it, whatever VPUMP has
* reached. Well selectors on the flying nodes or on gpp conducted both ways
* and dragged the well under a rising node while VPUMP lagged VTAP. No device
* sees the well's 5.6 V at ff_hot across two terminals, since the lowest
* terminal in the well, gpp, is VPUMP less 0.92 VDD.
XPWP1 plate_wp ckb2 npwp VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice XPWQ, as two are in series
XPWP2 npwp rel2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wp holds no charge before the first track, so it rises only from the first hold on
XNWP1 plate_wp ckb2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNWP2 plate_wp rel2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, as XNNQ3
XNWS1 plate_wp rel3 nws VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds plate_wp low through a supply ramp, as XNKK1 holds kick
XNWS2 nws ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_nws nws VSS 1f
XPWQ plate_wq ck2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNWQ plate_wq ck2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCWP wp plate_wp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 $ 510 fF against the kick capacitor and the well, so the well follows VTAP through start-up
XCWQ wq plate_wq sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1
cwire_plate_wp plate_wp VSS 10f
cwire_plate_wq plate_wq VSS 10f
cwire_npwp npwp VSS 1f
XMRWP VTAP wq wp pw2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage, so the well outlasts VPUMP in a stopped clock
XMRWQ VTAP wp wq pw2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWP nwell2 wq wp nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWQ nwell2 wp wq nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_wp wp VSS 3f
cwire_wq wq VSS 3f
cwire_nwell2 nwell2 VSS 20f

* Kick the well up at the first edge
* At the first edge wp still sits on VDD, so wq's selector conducts only a
* threshold into wq's rise. kick rises with the first fall of PCK and stays
* high from then on, so it lifts the well once, ahead of wq, flyq and gpp.
XPK1 kick ckb1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ three times wq's driver, so the well leads wq; from PCK's slow edge it lifted the well after wq
XPK2 kick actb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds kick on VDD against the well's steps
XNK1 kick ckb1b nk VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, as its gate's fall would kick nk below VSS past the weak path under it
XNK2 nk rel2 nkl VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNKL nkl VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on and long, so a release lowers kick slowly; a long switch here kicked nk below VSS
cwire_nkl nkl VSS 1f
XNKK1 kick rel3 nkk VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds kick low against XCK through a 1 us supply ramp; on a release rel3 rises only once the weak path has lowered kick
XNKK2 nkk ckb1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_nkk nkk VSS 1f
XCK nwell2 kick sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 $ 390 fF against 70 fF lifts the well by 0.85 VDD
cwire_kick kick VSS 8f
cwire_nk nk VSS 1f

* Release stage 2 in order
* kick2 is kick's logic with a capacitor of its own and a slow pull-down, and
* run2's pull-down takes its source from it, so run2 lets go with the kick and
* falls slowly when act is released. The ties of the well, wp, wq and the
* p-well also wait for nw2, which falls only once kick2b, a slow inverse of
* kick2, has risen. So on a release every other node in the well is tied down
* first. Only then does rel2 rise, slowly, and lower kick, plate_wp and
* plate_gnq through weak pull-downs against ties that hold the well, wp and
* gnq. rel3 comes last and turns on their strong holds, which keep them low
* through a supply ramp.
XPK3 kick2 ckb1b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts kick2 about as fast as XPK1 lifts the kick, so the ties let go with the kick
XPK4 kick2 actb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK3 kick2 ckb1b nk2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK4 nk2 actb nk3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK5 nk3 VDD nk4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ five always on, so kick2 falls at about 1 V/us at ff_hot
XNK6 nk4 VDD nk5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK7 nk5 VDD nk6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK8 nk6 VDD nk7 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK9 nk7 VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCK2 kick2 VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 $ 100 fF
XKIP kick2b kick2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the other ties act first
XKIN kick2b kick2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, so the well's tie lets go within a few nanoseconds of the kick
XCKB kick2b VDD sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ 128 fF, which also carries kick2b up a supply ramp
XMW2P nw2 kick2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2K nw2 kick2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRLP rel2 nw2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the plates fall slowly
XRLN rel2 nw2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRL rel2 VDD sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 $ 510 fF, which also carries rel2 up a supply ramp
XRBP rel2b rel2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN rel2b rel2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so VPUMP's strong tie and rel3 come on a few microseconds after rel2
XCRB rel2b VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 $ 510 fF, which also holds rel2b low through a supply ramp
cwire_rel2b rel2b VSS 2f
XR3P rel3 rel2b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3N rel3 rel2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCR3 rel3 VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF, which carries rel3 up a supply ramp
cwire_rel3 rel3 VSS 1f
cwire_kick2 kick2 VSS 2f
cwire_kick2b kick2b VSS 2f
cwire_nk2 nk2 VSS 1f
XNKS1 kick2 kick2b nks VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a keeper in hold, as for kick, against the junctions that lift kick2 up a supply ramp
XNKS2 nks ckb1b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_nks nks VSS 1f
cwire_nk3 nk3 VSS 1f
cwire_nk4 nk4 VSS 1f
cwire_nk5 nk5 VSS 1f
cwire_nk6 nk6 VSS 1f
cwire_nk7 nk7 VSS 1f
cwire_nw2 nw2 VSS 1f
cwire_rel2 rel2 VSS 2f

* Hold the stage 2 p-well under its lowest node
* The cross-coupled selectors keep the well on the lower flying node. Selectors
* gated by VTAP only caught a node a threshold under VTAP, and once the well was
* that low they pulled the gate nodes down to it, so they are gone. A diode from
* VTAP that charged the well held it on its nodes at the operating point. The
* kit's pw2dn diode stalled ngspice here, so the well's junction to its deep
* n-well, which is on VTAP, is a wire load.
XMC2P flyp flyq pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 um let pw2 trail a falling node by 0.3 V early in start-up; wider drags pw2 over VTAP with the rising node
XMC2Q flyq flyp pw2 pw2 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_pw2 pw2 VTAP 12f
XDDN2 VSS VTAP sky130_fd_pr__model__parasitic__diode_ps2dn area=150 perim=50

* Stage 2 NMOS gate drive
* 170 fF against about 20 fF of gate gives the switch gates 0.9 VDD above VTAP.
XCGNP gnp plate_gnp sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1
XCGNQ gnq plate_gnq sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1
cwire_plate_gnp plate_gnp VSS 3.2f
cwire_plate_gnq plate_gnq VSS 3.2f
XMGNP VTAP gnq gnp pw2 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNQ VTAP hn gnq pw2 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds gnq on VTAP against its plate edge
cwire_gnp gnp VSS 3f
cwire_gnq gnq VSS 3f

* Catch gnq with an early edge
* gnq sits high through hold, so after an idle spell it holds no charge and
* its first fall would take it far below VTAP. hn rises with ckb2, one gate
* ahead of the fall, and turns on the clamp that holds gnq on VTAP.
XCHN hn ckb2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ 130 fF against about 10 fF of gate
XMHN VTAP gnq hn pw2 sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it loses the race at the rising edge
cwire_hn hn VSS 2f

* Stage 2 PMOS gate drive
* 390 fF against about 35 fF holds the switch gates 0.92 VDD below VPUMP.
XCGPP gpp plate_gpp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCGPQ gpq plate_gpq sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
cwire_plate_gpp plate_gpp VSS 7.8f
cwire_plate_gpq plate_gpq VSS 7.8f
XMGPP VPUMP hp gpp nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPQ VPUMP gpp gpq nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_gpp gpp VSS 3f
cwire_gpq gpq VSS 3f

* Release gpp with an early edge
* gpp sits low through hold and keeps its level while VPUMP decays in a
* stopped clock, so its first rise overshoots VPUMP. hp falls with ck2, one
* gate ahead of the rise, and turns on gpp's restore until gpp has settled.
XCHP hp ck2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ 130 fF against about 8 fF of gate
XMHP VPUMP gpp hp nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it loses the race at the falling edge
XCHV hp VPUMP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ hp follows part of VPUMP's droop in track, so it lands under the well in hold
cwire_hp hp VSS 2f

* Tie the idle stage 2 to VDD
* Until the first edge every stage 2 node is tied to VDD, directly or through
* VTAP, VPUMP and flyq, which is where the first edge expects it. After a
* supply ramp these nodes are otherwise held only by capacitors and junctions.
* run2 follows nwell2 from the first edge on, so every tie is off however far
* VPUMP lags through start-up. Its pull-down sits in a p-well of its own on
* its source, which follows kick2, so it lets go with the kick and sees about
* 3.5 V at ff_hot.
* From the idle state hn falls 0.12 to 0.26 V under VDD at the first edges
* (ff_hot and ss_cold), so its tie sits in hn's own n-well and leaves hn no
* junction in nwell2, over which it rose on a restart.
XMR2S run2s VDD nwell2 nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off while the well idles on VDD, so no current flows
XMR2D run2 run2 run2s nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twenty times the W/L of the ties on nwell2, wp and wq, the nodes at the well's level, so each passes a twentieth of the current still charging run2
XMR2N run2 VDD r2m r2m sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, since what it leaks drains the well through the diode in a stopped clock
XMR2L r2m VDD kick2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on and long, so on a release the well drains slowly through run2's pair and the nodes in it are tied down under it; kept off run2, whose rise at the first edge its gate would slow
cwire_r2m r2m VSS 1f
cwire_run2 run2 VSS 5f
cwire_run2s run2s VSS 1f
cwire_r2m_pw r2m VDD 2f $ the pull-down's p-well against its deep n-well on VDD
XMTW2 nwell2 run2 wtx nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the least load of any tie, so the well leads every node up a 1 us ramp
XMTWE wtx nw2 VDD nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the well's tie off on a release until every node in the well is tied down
cwire_wtx wtx VSS 1f
XMTVP VPUMP run2 vtx nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTVE vtx rel2b VDD nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enables the strong tie through a supply ramp, and on a release only once the weak one has lifted VPUMP
XMTVW VPUMP run2 VDD nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts VPUMP by its threshold over about a microsecond on a release, against the shifter's outputs, which would kick the input
cwire_vtx vtx VSS 1f
XMTGPP gpp run2 VPUMP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGPQ gpq run2 VPUMP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTHP hp run2 VPUMP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTFP flyp run2 VTAP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFQ flyq run2 VTAP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTGNP gnp run2 VTAP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGNQ gnq run2 VTAP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTHN hn run2 VDD hn sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTWP wp run2 wqx nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTWQ wq run2 wqx nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTQE wqx nw2 VTAP nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wp and wq wait with the well, whose selectors join it to them; wide, so it adds little to their ties up a supply ramp
cwire_wqx wqx VSS 1f
XMTPW pw2 run2 pwx nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ from flyq, the slowest node up a ramp, so the p-well stays under every node
XMTPE pwx nw2 flyq nwell2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ waits with the well, since on a release flyq starts over flyp and the selectors must hold the p-well on flyp
cwire_pwx pwx VSS 1f

* Output reservoir
* 4 pF holds the drawn shifter's hold-edge draw, which lands while both stage 2
* switches are open, near 0.1 V. 6 pF left VPUMP near VTAP for a microsecond
* after the first edge, while the shifter still loads it below 2.8 V, and the
* stage 2 p-well then trailed a falling node by 0.39 V at ff_hot.
XCRES VPUMP VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1
cwire_vpump VPUMP VSS 5f

.ends pump
