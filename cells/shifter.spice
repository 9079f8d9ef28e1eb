* shifter level shifter

.subckt shifter TRK TRKB LSO LSOB VTAP VPUMP VDD VSS

* buffer the 1.8 V clocks
* A long pull-up holds the hold-entry flip until the core has discharged G.
* Flipped sooner, the lift lets go of CB during the turn-off kick, and at
* start-up, while VPUMP is below VIN, CB then rises 0.55 V over VIN at ff_hot.
XMTRKP trk_inv TRK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow rise, fast fall; halved once the drawn latch flipped faster
XMTRKN trk_inv TRK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trip point near VDD/2
XMTRKBP trkb_inv TRKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load as TRK
XMTRKBN trkb_inv TRKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* derive both latch drives from TRK
* The two drives are complementary and both follow TRK, so the latch flips on TRK's edges.
* Driving the two sides from TRK and TRKB would turn both pull-downs on during the clock non-overlap.
* The drive NMOS are long to slow the falling edges. While VTAP is still low at start-up the
* cascodes are off, and a fast turn-off dumps enough channel charge to forward-bias the pull-down drain.
XMTDP track_drive trk_inv VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
XMTDN track_drive trk_inv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to slow the falling edge
XMHDP hold_drive track_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHDN hold_drive track_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long to slow the falling edge

* pull lso_n down in hold
XMDOWN down_lso_n hold_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the cascoded pull-up at ff

* pull lsob_n down in track, only while TRKB is low
XMDOWNB down_lsob_n track_drive enable_lsob_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wider to match the single pull-down
XMENABLE enable_lsob_n trkb_inv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sits at the bottom, so TRK's edges do not kick trkb_inv

* clamp the enable node in hold
* Without it the node floats and TRKB's rise kicks it about 0.2 V below ground.
XMCLAMP enable_lsob_n hold_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds charge

* cascode the pull-downs
XMCASN lso_n VTAP down_lso_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its overlap to VTAP steadies the pull-down drain
XMCASNB lsob_n VTAP down_lsob_n VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode the pull-ups
XMCASP lso_n VDD up_lso_n up_lso_n sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the fight current
XMCASPB lsob_n VDD up_lsob_n up_lsob_n sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-couple the latch on VPUMP
XMLATCH up_lso_n lsob_n VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate swings the full VPUMP
XMLATCHB up_lsob_n lso_n VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the low latch node
* The keepers absorb the gate kick of the pull-downs, which would otherwise push a latch node
* below ground and put more than 5.5 V across the PMOS gates at ff.
XMKEEP lso_n lsob_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, regenerative
XMKEEPB lsob_n lso_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the outputs
* Buffering keeps the 20 fF load off the latch nodes, which cuts the latch crowbar charge.
XMLSOP LSO lso_n VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum that settles 20 fF in time at ss
XMLSON LSO lso_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLSOBP LSOB lsob_n VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLSOBN LSOB lsob_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold LSO at VPUMP in hold
* LSOB falls only after LSO has risen, and rises before lso_n turns the LSO
* pull-down on, so this keeper never fights the output NMOS.
XMHOLDLSO LSO LSOB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds LSO within about 70 mV of VPUMP when an input step kicks the lift PMOS

.ends shifter
