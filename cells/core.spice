* Bootstrap core

.subckt core VIN VOUT TRK HLDB BGND LSO LSOB VDD VSS

* Buffer the 1.8 V phases on VDD
* Small gates keep the Miller kick on the clock generator's nets low.
* DIS and TRKH both follow TRK, so the turn-off starts before the level shifter lets go of CB.
xbd_p DIS TRK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbd_n DIS TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* TRKH rises only while EN is high, so the gate PMOS is neither kicked nor helped on before C3
* is charged. The pull-up pair is twice as wide, so TRKH still rises as fast as an inverter's.
* A static fight here instead drew enough current to lift TRK and HLDB over VDD at ff_hot.
xbt_pa TRKHP DIS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xbt_pb TRKH ENB TRKHP VDD sky130_fd_pr__pfet_g5v0d10v5 W=3.36 L=0.5 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xcthp TRKHP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 $ holds TRKHP against DIS while ENB is high
xbt_n TRKH DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbt_nb TRKH ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbg1_p BGN BGND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbg1_n BGN BGND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbg2_p BGH BGN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbg2_n BGH BGN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start the CB reset once the level shifter has flipped into hold
* RST is a NOR of HLDB and LSOB. Before the shifter resolves, LSOB sits at VPUMP and holds RST
* low, so no reset pulls CB down while C3 still holds the wrong-way charge of the operating point.
* The same LSOB turns the pull-up off, so neither that state nor a decayed latch draws current.
* When a stopped clock lets VPUMP decay until the latch lets go, LSOB rises slowly while the
* lift PMOS already joins CB to VIN, so RST must fall at a lower LSOB than the one at which
* LSOB pulls EN low and re-arms the reset.
xbr_pl RSTP LSOB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while LSOB is high, so the pull-down never fights it
xcrp RSTP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ holds RSTP, floating in track, against LSOB's rise to VPUMP
xbr_p RST HLDB RSTP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so LSOB takes RST low before it can pull EN low
xbr_n RST HLDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbr_nb RST LSOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins against the buffer from about 0.8 V of LSOB

* Sense a reset CB in hold
* EN follows CB while the reset runs and floats through track, so it holds what CB was when the
* reset ended. Once DLY has ended the reset, CB can no longer pull EN down: with the clock stopped
* and VPUMP decayed, the lift PMOS takes CB up to VIN, and a reset armed again would conduct from
* VIN to VSS.
* LSOB holds it low, with its pull-up off, until the shifter resolves, and it stays low until VPUMP can turn the lift PMOS off
* and the reset has charged C3 the right way up, because a kick with C3 short of its charge lifts
* PG over CT or pulls it below VSS.
xen_pl ENP LSOB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while LSOB holds EN low
xcep ENP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ holds ENP, floating in track, against LSOB's rise to VPUMP
xen_p EN BGN ENP VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to CB at about one threshold
xen_a EN BGH ENM VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, kicks ENM least when BGH falls
* The CB device sits at the bottom, so with the lift on and CB at VIN its channel stays at VSS,
* and the dump of ENM when EN falls kicks DLY rather than CB and the input.
xen_d ENM DLY ENS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the sense device, so the threshold barely moves
xen_b ENS CB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the threshold on CB
xen_c ENM LSOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats the EN pull-up only once LSOB has taken RST low
xcen EN VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ holds EN against the BGN and BGH edges, and slows its fall when a decayed latch re-arms it
xeb_p ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xeb_n ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Drive the turn-on capacitor
* TON falls only once LSOB is high, so the PG reset has let go before the kick.
* LSOB sits at the top of the stack: it turns off last at hold entry, so its kick lands on TON.
xton_pa TON TRKH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ the discharge waits for TON, so its rise sets when G falls
xton_pb TON LSOB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xton_nb TON LSOB TONM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xton_na TONM TRKH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcton TON VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 $ holds TON while the lift drags PG up and both drivers let go

* Drive the second half of the turn-on capacitor
* Both halves fall together at the start of track. At hold entry TON's half turns the gate PMOS
* off, and TON2's half follows only once LSOB has turned the PG reset on, so a C3 short of its
* charge at start-up is never overshot by a full kick.
* TON2B keeps TON2 low from the fall of TRKH to the fall of LSOB. Before the first track TON2
* stays high, so the shifter resolving into hold does not kick PG.
xt2_p TON2 LSOB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2_na TON2 LSOB T2M VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_nb T2M TRKH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2_nk T2M TON2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2i_p TON2B TON2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2i_n TON2B TON2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Keep TON2 at VDD before the shifter resolves, when nothing else drives it and C4b couples PG into it
xt2_k TON2 TON2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ loses to the pull-down stack at the start of track
* Hold the small nodes against the LSOB and TON2 edges
xct2b TON2B VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xct2m T2M VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* Boost capacitor, top plate on CT
xc3 CT CB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 $ grown from 27 um for the PG reset's well and the late precharge turn-off

* Precharge C3 to VDD in hold
* In the substrate, so CT may sag below VDD at start-up or at low input with no junction to
* forward-bias. LSO swings to VPUMP, which leaves it overdrive at ss_cold where BOOT left none.
* LSO falls about 1 ns after the lift starts, which costs C3 some charge at high input.
xpre VDD LSO CT VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so CT falls slowly at hold entry; at L = 4 the first reset at start-up pulled CT to VSS

* Lift CB to VIN in track
xlift_p CB LSO VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrowed from 6 um, less input kick into LSO
xlift_n CB LSOB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrowed with the PMOS, VPUMP gate drives it hard

* Time the CB reset
* DLY falls slowly from the start of hold and ends the reset, so no path from CB to VSS
* is left when a stopped clock lets VPUMP decay and the lift PMOS turn on. It is raised in
* track, not by a low RST: when the decayed latch lets go, LSOB takes RST down slowly, and a
* DLY raised on the way would re-arm the reset while RST still holds it on.
* DLY is held up while EN is low, so at start-up the reset lasts the whole hold and holds CB
* down while the precharge, still weak on a low VPUMP, charges C3.
xdl_p DLY BGH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl_x DLY EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, still four times the DLY pull-down
xdl_n DLY RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest bin, sets the reset length
xcdl DLY VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 $ DLY at 1 V near 450 ns into hold at ff_hot

* Reset CB to VSS early in hold
* LSO in the stack keeps VIN off ground until VPUMP can turn the lift PMOS off.
* CB and CT fall together while CB floats, so the stack and the precharge together must
* stay weak against CB's load for PG to follow CT through the PG reset.
xcbr_a CB LSO CBM VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate swings VPUMP, so small is enough and loads LSO least
xcbr_b CBM RST CBN VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the first reset at start-up turns C3 over no faster than the precharge holds CT up
xcbr_c CBN DLY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Hold CBM and CBN near VSS while LSO and RST fall at the start of track
xcbm CBM VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1
xcbn CBN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* Slow the fall of CB and CT at the start of hold
* CB is driven in track, so its load to ground costs no boost.
xccb CB VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 $ about 240 fF, five times CB's own load

* Gate PMOS, well on CT
xpg G PG CT CT sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Turn-on capacitor in two halves, and helper
xc4a PG TON sky130_fd_pr__cap_mim_m3_1 W=5.7 L=5.7 MF=1
xc4b PG TON2 sky130_fd_pr__cap_mim_m3_1 W=5.7 L=5.7 MF=1
xhelp PG TRKH CB VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Feedback NMOS, p-well on BODY
* A weak keeper, so the turn-off kick on PG holds until G has fallen.
xfb PG G CB BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset PG to CT while LSOB and G are low
* The G-gated device keeps a low VPUMP at start-up or at ss_cold from draining C3 through the
* reset while tracking. It sits on the PG side, so the node between them never floats above CT.
xpgr PGS LSOB CT CT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PG follows CT's fall within 0.1 V, and its well stays small
xpgs PG G PGS CT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tie PG to CT from power-up until the first reset has run
* TON's rise with VDD lifts PG through C4, while the precharge brings CT up only slowly and to
* a threshold under LSO. PGE, the inverse of EN, holds the tie on until EN rises in the first hold.
* PGE must rise slowly when a decayed latch lets EN fall, because its edge couples through CT
* and C3 into the input, which the lift PMOS then joins to CB. Its MIM to VDD lifts it with a
* supply ramp instead.
xpe_p PGE EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, PGE rises over about 400 ns
xpe_n PGE EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcpe PGE VDD sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 $ about ten times PGE's load to ground
xpge PG PGE CT VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on while CT is a threshold under PGE, off from the first hold

* Discharge G through a cascode on VDD
* TON in the stack holds the discharge until the kick has turned the gate PMOS off, so G is
* never pulled down against C3. DIS still ends it before TON falls at the start of track.
xgd_c G VDD GM VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd_s GM DIS GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd_t GN TON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcgn GN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 $ holds GN near VSS when TON falls after DIS at the start of track

* Sampling switch in deep n-well, VOUT on the inner diffusion
xsw VOUT G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=27 L=0.5 nf=2 ad=6.75 as=7.83 pd=28 ps=55.2

* Body tie to VIN, slow against the hold node
xbt BODY G VIN BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ground the body in hold
* LSO rises after G has fallen and about as CT starts to fall, so it grounds BODY before CB,
* pulled down with CT, can fall below it. BGH holds BODY once VPUMP decays with the clock stopped.
xbg BODY BGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbgl BODY LSO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
