Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Every figure comes from a schematic simulation, and each entry names the run that made it. Runs named "with a stand-in pump" were made outside CI with ideal sources in place of the pump, before the pump's first cut was ready, so they only located the fault.

Body tie too fast
-----------------

The switch body's tie to VIN (an NMOS of 0.42 um by 8 um gated by G) charged BODY with a time constant of about 10 ns (a core-only testbench at tt with ideal phase sources, outside CI), against the 20 ns (five times the hold node's) that keeps BODY below VOUT on a rising step. The tie was lengthened to 16 um.

CB released before the gate PMOS turned off
--------------------------------------------

The core first took its discharge and turn-on drives from TRKB, whose edges from the clock generator last 25 to 44 ns, while the level shifter flips on TRK. At the end of track the lift gate let go of CB before the gate PMOS was off, so the discharge of G pulled CT and the floating CB down together and drained C3. Both drives now follow TRK through the core's own inverters, so the turn-off starts before the shifter flips.

PG forward-biased into the CT well
----------------------------------

A strong bottom-plate reset (two NMOS of 3 um) pulled CB and CT down by 3 V in about a nanosecond at the start of hold. PG, held by the 120 fF turn-on capacitor, could not follow through the PG reset PMOS, and its drain junction in the CT well conducted at 0.95 V (stress testbench at tt with a stand-in pump). The reset devices are now 1 um by 1 um, so that by hand estimate CT falls over about 10 ns, and the PG reset PMOS is 2 um wide. The next run of the same testbench no longer showed this junction as the worst.

Reset stack node kicked below VSS
---------------------------------

The node between the two bottom-plate reset NMOS floats in track, and LSO's fall by VPUMP at the start of track coupled it to -0.49 V, forward-biasing the reset NMOS's source junction (stress testbench at tt with a stand-in pump). A 35 fF kit MIM capacitor from that node to VSS was added, which by hand estimate holds the kick near 0.15 V. The CI stress run at ff_hot reports only the worst junction, which is now in the pump at 1.029 V, so this node's own figure after the fix has not been read.

Control-section comparison read as a redirection
------------------------------------------------

The THD bench masked G with ``v(hld) > 0.5*v(vdd)`` in its control section, where ngspice takes ``>`` as an output redirection, so the measure of G in hold found no vector. The bench uses the ``gt`` operator.

Whole-circuit transient stalled
-------------------------------

With the pump's first cut in place, a 21 us testbench had not finished after 15 minutes. Two causes were found by shortening the run until it finished. The kit's pw2dn diode model, placed where a p-well and its deep n-well sit on the same node or on the pump's stage-2 well, stalled the time step, so the shorted diodes were removed and the stage-2 deep n-well was tied to VTAP with its p-well. The trapezoidal method then still stalled while the level shifter's latch resolved during pump start-up, and gear integration (set for every testbench in `signoff/sampler.toml`) runs the 149 us THD testbench in about a minute and a half.

Lift gate kick reaching the held sample
---------------------------------------

With the real pump in place, THD at tt fell to -59.2 dB, with sample errors scattered between -16 and +29 mV. The level shifter flipped the lift gate about 1 ns after the core began to discharge G, and the gate kick of the lift devices reached VIN through the 1 kohm source while the switch was still on. Lengthening the pull-up of the shifter's TRK input inverter to 3 um delays the hold-entry flip, and THD at tt is -66.7 dB (thd testbench, schematic). A 8 um pull-up made it worse (-61.3 dB), so the interaction between the switch's turn-off and the lift's release is not yet understood, and the remaining scatter of a few millivolts comes from it.

Correction: every figure in this note was read at ngspice's default reltol of 1e-3, and the scatter was mostly integration error, not a circuit effect (see "THD read from unconverged transients" below). The 3 um pull-up was therefore chosen against an unconverged figure.

Pump start-up forward bias
--------------------------

At the first clock edges the pump's flying nodes fell below their VDD or VTAP p-wells and outran their n-wells, forward-biasing junctions by up to 1.03 V at ff 85 C and 1.28 V at ff -40 C, and VTAP went to about -1 V in the first microsecond. At the operating point VTAP and VPUMP sat near 0 V, every node whose plate is high at idle held no charge, and the stage 2 p-well on VTAP clamped VTAP down as those nodes fell. The pump now starts VTAP and VPUMP from VDD through two NMOS, holds VTAP on a 1 pF reservoir, places the stage 1 NMOS in the substrate and keeps the stage 2 p-well under its lowest node with selectors. At ff_hot the worst pump junction fell to 0.571 V at start-up and 0.367 V after a 3 ms stop (pump_startup testbench, schematic). At ss_cold the stage 1 flying nodes idled at 0.54 V, so BOOT fell to -0.85 V at the first edge and forward-biased its own junction to the substrate, and at ff -40 C it fell to -0.67 V.

Correction: the third round fixed stage 1 and the restart, but not stage 2 at start-up (see the notes from "Stage 1 idles below VDD" on). The pump_startup testbench (extracted core and shifter, schematic pump, reltol 1e-4) now gives the pump's worst junction at start-up as 0.451 V at ff_hot, ff -40 C and tt and 0.542 V at ss_cold, all in stage 2, and on restart 0.293, 0.278, 0.254 and 0.196 V.

Correction: the fourth round holds the stage 2 n-well on its own pair (see "Stage 2 n-well dragged under a rising node"). The pump's worst junction at start-up is now 0.277 V at ff_hot (stage 1), 0.239 V at tt, 0.306 V at ss_cold and 0.329 V at ff -40 C, and on restart 0.226, 0.126, 0.154 and 0.143 V (pump_startup testbench, extracted core and shifter, schematic pump, reltol 1e-4). The two cold figures still miss, see "Stage 2 n-well at the operating point" and "Stage 2 p-well while VPUMP stalls".

Wells that follow their nodes
-----------------------------

A switched p-well gated by the opposite flying node connected the well to a high node whenever the two plates overlapped, and a switched n-well gated the same way discharged the well into a falling node whenever the plates left a gap. The first pump clocks left PCK and PCKB about 1 ns apart, which did both (pump_startup testbench at ff_hot, schematic). A non-overlapping clock was tried next, and in the gap VTAP flowed back through the stage 1 PMOS into the falling node, so cross-coupled stages need aligned edges. Both chains now come from PCK alone and are pulled together by the alignment latches. A p-well meant to sit a threshold under its rail crept up to the rail from the kicks of its rising nodes, because nothing pulls it down, so the selectors gated by the rail leave a dead zone of about a threshold.

Schmitt trigger delayed BOOT
----------------------------

A Schmitt trigger on PCK, added so that the alignment latches could not sit mid-swing on a slow PCK edge, tripped only when the falling PCK reached about 0.1 V at ss_cold. BOOT then fell about 10 ns after TRK rose, the precharge NMOS was still on while CB lifted, and the boost ratio fell to 0.69 and the gate drive to 1.12 V (vgs testbench at ss_cold, schematic). The first stage is a plain inverter again, and both phases still come from PCK alone.

pw2dn diode stalls a switched p-well
------------------------------------

With the kit's pw2dn diode on each switched p-well, the pump_startup testbench stopped at 1.033 us with "Timestep too small ... vdd#branch" at ff_hot. Replacing the diodes by 5 to 12 fF wire loads let the same run finish, so each p-well's junction to its deep n-well is a wire load.

LSO lifted above VPUMP by an input step
---------------------------------------

At ff_hot a full-scale input step at the track edge couples through the lift PMOS's gate into LSO, which the shifter's minimum output PMOS (0.42 um) holds only weakly, and 5.626 V appears across the LSO output NMOS (stress testbench, schematic). Two attempts were run outside CI on the stress testbench at ff_hot and the pump testbench at ss_cold. With output PMOS of 1.5 um and NMOS of 1 um the stress fell to 5.469 V, but the extra crowbar charge pulled VPUMP's minimum at ss_cold to 4.1996 V, under the 4.2 V limit, and THD at tt to -64.9 dB. With 1 um and 0.6 um the stress was 5.456 V, and the pump run at ss_cold did not finish in 13 minutes, so that attempt is unverified. The committed shifter keeps the minimum buffers, and stress_hv stands in `signoff/pending`. The fix is a keeper PMOS of 2 um from VPUMP to LSO, gated by LSOB. LSOB falls only after LSO has risen and rises before the LSO pull-down turns on, so the keeper never fights the output NMOS. It holds LSO within 67 mV of VPUMP during full-scale steps, against 335 mV before, and the shifter's worst 5 V device falls to 5.348 V (stress testbench and shifter_output testbench at ff_hot, schematic, reltol 1e-4 after start-up).

Output pull-downs from the 1.8 V side
-------------------------------------

An attempt drove the shifter's output pull-downs from the 1.8 V side with a replica-sensed break-before-make. Below about 3 V of VPUMP both latch nodes sit low and both output PMOS conduct, so the pull-downs and the replica drew static current from VPUMP, and VPUMP stuck at 0.6 to 1.2 V (shifter_output testbench, schematic). Anything that conducts from VPUMP must be gated by the latch nodes, and the attempt was dropped.

Break-before-make gap on LSO
----------------------------

A break-before-make output left LSO floating at the start of track, when LSOB's rise lifts CB through the lift NMOS, and LSO rose 0.45 V over VPUMP. The extra gate load also raised the shifter's charge to 0.24 and 0.27 pC per edge at ff_hot (shifter_output testbench, schematic). The keeper above replaced it.

TRK pull-up and the hold-entry sequence
---------------------------------------

On converged runs the 3 um pull-up of the shifter's TRK input inverter is not needed for THD (a 0.5 um pull-up gave -79.7 dB at tt against -78.3 dB, thd testbench at reltol 1e-4 after start-up, schematic). It is needed for the sequence. With 0.5 um, LSO rises while the core is still discharging G, the lift lets go of CB during the turn-off kick, and at start-up CB rises 0.552 V above VIN at ff_hot, forward-biasing the lift PMOS's drain junction (stress testbench, schematic). With 3 um that junction reads 0.277 V, so the 3 um pull-up stays, for this reason.

THD read from unconverged transients
------------------------------------

The first cut's THD figures came from decks at ngspice's default reltol of 1e-3. The same thd deck at tt, run outside CI from the first cut's netlist with reltol 1e-3 through the 20 us start-up and a tighter reltol after it (the pump's start-up stalled a tight run from time zero), gave -66.7 dB at 1e-3, -78.3 dB at 1e-4 and -78.6 dB at 1e-5 (schematic). Between 1e-4 and 1e-5 the held samples moved by 0.23 mV at most and 0.11 mV on average, and the aperture delay read from the samples moved by less than 0.1 ns. The cause is the default tolerance, which leaves millivolts of error in a held sample. The settle testbench at ss_cold, on the revised core's schematic with the same loose start-up, gave 0.062 mV at 1e-3, 1e-4 and 1e-5. The fix is a tolerance in the sign-off configuration's spice options, chosen by a run at ten times tighter, and every choice made against the old figures is revisited.

The check was repeated on commit 340fca1 (extracted core and shifter, runs outside CI, each from t = 0). The thd testbench at tt gave -83.58 dB at reltol 1e-4 and -84.25 dB at 1e-5, 0.66 dB apart, with an aperture delay of 44.07 and 44.16 ns; the 128 held samples moved by 0.124 mV at most and 0.057 mV rms. The settle testbench at ss_cold gave 0.275 mV at both tolerances. The sign-off tolerance of 1e-4 therefore stands for both figures.

Input loaded with the clock stopped
-----------------------------------

The bottom-plate reset conducted through all of hold, so when a stopped clock let VPUMP decay, the lift PMOS and the reset conducted together, and the held-off input drew 40.2 uA at its peak near 12 ms (leak testbench extended to 40 ms at ff_hot, first-cut core, schematic, reltol 1e-3). A slow-falling node DLY now gates a third NMOS at the bottom of the reset stack, so the reset ends about 450 ns into hold at ff_hot and no path to VSS is left. The peak input current with the clock stopped is 11.0 nA in the same run and 8.7 nA on the extracted core at reltol 1e-4 (leak testbench, ff_hot).

PG forward-biased into the CT well at hold entry
------------------------------------------------

The note "PG forward-biased into the CT well" above called this fixed, but the stress figures only showed the pump's junction. BOOT turned on a 4 um precharge NMOS while CB was nearly floating, so CT and CB fell at about 1.5 V/ns and PG rose 0.64 V above CT at every high-input hold entry at ff_hot (stress testbench, schematic). A 1 um by 1 um precharge, a 240 fF MIM from CB to VSS and a 3 um PG reset bring it to 0.073 V. At start-up, while VPUMP is still below VIN, the same junction still reaches 0.882 V (stress testbench, extracted core and shifter), and junction_forward stays open.

Two long NMOS in series stalled ngspice
---------------------------------------

Two 0.42 by 20 um NMOS in series as the CB reset's delay stopped the ss_cold vgs run before 1.5 us, though ff_hot ran. One 0.42 by 20 um device with a larger MIM runs normally.

Drawn shifter loads the pump
----------------------------

The drawn level shifter routes every net on a met3 trunk across one channel, and its extraction puts about 15 fF on each latch node and 6 fF on LSO and LSOB, against 1 to 2 fF estimated. Its charge from VPUMP per hold edge rose from 0.15 pC to 0.33 pC at ss_cold, and VPUMP's minimum at ss_cold fell below 4.2 V (pump testbench, extracted shifter, reltol 1e-4). Four attempts were run, none enough: the first layout gave 4.065 V; supply rails outside the channel and ports labelled at their trunks' ends gave 4.082 V; stage 2 capacitors of 1.5 times the area gave 4.098 V; a reservoir of twice the area on top of that gave 4.061 V and a start-up of 21.4 us. Stage 1 capacitors of 45 by 45 um gave 4.102 V. With VPUMP near 4.1 V, LSOB no longer holds the PG reset PMOS off when CT passes about 5 V, and mismatch sample 6 of the vgs testbench at ss_cold lost its gate drive above 1.6 V of input (vgs_min_v -0.44 V). The fix still open is a shifter drawn with short local latch wiring, or a pump with more output.

The shifter has since been redrawn with local latch wiring (see the three notes that follow). Its extraction puts 4.6 fF on lso_n and 4.8 fF on lsob_n, and VPUMP's minimum at ss_cold is 4.201 V, with 4.202 V at reltol 1e-5 (pump testbench, extracted core and shifter). The charge per hold edge is 0.198 pC at ss_cold and 0.256 pC at ff_hot (shifter_output testbench, extracted core and shifter, reltol 1e-4). All eight mismatch samples of the vgs testbench at ss_cold now keep between 1.433 and 1.435 V of gate drive.

The hold-edge draw lands while both stage 2 switches are open, after gpq has risen early and before gpp has fallen late, so the reservoir carries it alone (0.11 V at ss_cold with 2.2 pF, design deck). The third round raised k from 0.76 to 0.85 (CF of 12 by 12 um), the reservoir to 4 pF, the stage 2 PMOS to 10 um with 390 fF gate capacitors, and C1 to 3.2 pF. VPUMP's minimum at ss_cold is 4.240 V, 10 mV under the project's 4.25 V target, with 5.268 V at ff_hot and 5.283 V at ff -40 C at most, and start-up in 13.4 us at ss_cold (pump testbench, extracted shifter, reltol 1e-4). All 8 mismatch samples of the vgs testbench at ss_cold now keep at least 1.414 V. The larger swing also raised the core's worst 5 V device to 5.409 V at ff_hot (stress testbench). Stage 2's larger output worsened its start-up crossings (see "Stage 2 crossings during start-up").

Stage 1 idles below VDD
-----------------------

At the operating point nothing in the pump is above VDD, and at ss_cold the junction and gmin currents left BOOT and flyb at 0.54 to 0.77 V, so BOOT fell below VSS at the first edge. Weak PMOS ties from VDD to BOOT, flyb and VTAP, gated by run, now hold them on VDD until VTAP passes VDD by a threshold. run follows VTAP through a PMOS gated by VDD and is near 0 V before. BOOT then falls to about 0 V, and no stage 1 junction at the first edge is among the pump's worst at any corner (pump_startup testbench, design decks and the final runs named above).

Stage 1 well selectors dead at the first edge
---------------------------------------------

At the first edge BOOT, flyb and nwell1 start from one level. A cross-coupled selector conducts only once the two flying nodes are a threshold apart, so the rising node leads its well by about half a threshold plus the lag of the edge. With the plate drivers made 2.4 times weaker, flyb still rose 0.50 V over nwell1 at ff_hot (design deck of the pump_startup testbench), so slower edges alone cannot fix it. The first edge is now split. plate_b and plate_p wait for act, which is low from power-up to the first track, so BOOT has fallen and turned on flyb's selector before flyb rises. In steady state the edges stay aligned. The wells also keep their highest level now, since a tie of nwell1 to VTAP, and of nwell2 to VPUMP, let each well fall back between edges during start-up.

Split edge pulled the well under the ties
-----------------------------------------

In the split, flyb's selector joined nwell1 to flyb while flyb was still at its idle level, and at ss_cold that pulled the well 0.46 to 0.56 V under the ties' VDD terminals (design decks). flyb and VTAP are now tied to VDD as well, with VTAP's tie in place of the NMOS diode from VDD, so every terminal in the well sits at VDD before the first edge. A 100 fF MIM on the well holds it while BOOT first falls.

Start-up latch set at the operating point
-----------------------------------------

act was first a latch set by a PMOS from VDD and held by a keeper gated by VPUMP. At ff_hot the operating point came out with act at 0.92 to 1.16 V, so the first edge was not split (design decks). The leakage of the set PMOS at 85 C and the keeper, whose gate sits at VDD less a threshold there, both held act up. The set PMOS now takes its source from ckb2 and the keeper its gate from run, and both are at 0 V at the operating point, so act can only come up by clocking.

Early-gated p-well selectors
----------------------------

NMOS from flyp and flyq to pw2 gated by flyb and BOOT, meant to catch stage 2's first fall, turned on at each start-up hold entry while flyq was still high and pulled pw2 0.4 to 0.47 V over VTAP at ss_cold (design deck). Letting gpq fall early at the first edge, so that nwell2 follows flyq, emptied flyq into VPUMP before flyp fell and left flyp's selector without drive. Both were dropped.

Stage 2 crossings during start-up
---------------------------------

This is not fixed. During start-up VPUMP lags VTAP, so before each edge the high flying node (near VPUMP) sits at or under the low one (near VTAP), and every crossing starts with no separation between the two. The cross-coupled selectors then stay off while the rising node passes nwell2 or the falling node passes pw2, as at the first edge of stage 1. flyq rose 0.451 V over nwell2 at 2.03 us at ff_hot (pump_startup and stress testbenches), and at the split first edge flyp fell 0.45 V under pw2 at tt and ff -40 C and 0.542 V at ss_cold, because flyq has shared its charge with VPUMP before flyp falls. A fix needs wells that do not take their drive from the other flying node, for example a p-well held a threshold under VTAP by a real bias, with the selectors gated by VTAP, and an n-well held over VPUMP in the same way.

Correction: the n-well half is fixed by the pair of the next note, and the split first edge by letting gpq fall only after plate_p has fallen, so flyq stays high and keeps flyp's selector on until flyp is down. The p-well still takes its drive from the other flying node, and the attempts to give it a bias are in "Selectors on a bias over VTAP".

hp lands above the stage 2 n-well
---------------------------------

hp is restored to VPUMP in hold and floats in track, while VPUMP droops at the shifter's track-edge draw. At each hold entry hp returned 0.30 to 0.34 V over nwell2 at ff_hot (design decks). The larger reservoir and an 18 fF MIM from hp to VPUMP, through which hp follows part of the droop, give 0.293 V on restart at ff_hot (pump_startup testbench).

Correction: with the n-well on its own pair hp lands well under it, and the pump's worst junction on restart at ff_hot is 0.226 V, gnq under the p-well (pump_startup testbench, fourth round).

Stage 2 n-well dragged under a rising node
------------------------------------------

The selectors that tied the stage 2 n-well to gpp (XMW2G, gated by hp) and to a flying node while its output switch was on (XMW2P and XMW2Q, gated by gpp and gpq) conduct both ways. Early in start-up gpp sat below VPUMP, so at 2.026 us at ff_hot they pulled the well from 2.65 V down to 2.42 V just as flyq began to rise, and flyq rose 0.49 V over it (pump_startup testbench, ff_hot). In steady state gpp fell before flyp had reached its top and dipped the well by 0.2 V at every hold entry, which put hp 0.30 V over it. The well is now charged by its own pair, wp and wq, two 510 fF capacitors on VTAP that rise by 0.95 VDD in turn one gate ahead of the flying nodes, through cross-coupled PMOS selectors. The well then sits at VTAP plus 0.95 VDD, over every node in it whatever VPUMP has reached, and no selector on a flying node or a gate node is left. A weak tie from VPUMP to the well, meant for a stopped clock, drained the pair, so the pair's restores are long instead and the well outlasts VPUMP in a 3 ms stop. At ff_hot the well reaches 5.6 V, which no device sees across two terminals, since the lowest terminal in it, gpp, is VPUMP less 0.92 VDD.

First edge of the well pair
---------------------------

At the first edge wp has never been lifted, so wq's selector, gated by wp, conducts only a threshold into wq's rise, and wq rose 0.94 V over the well at ff_hot (pump_startup testbench). kick, a NAND of ckb1b and actb, rises once at the first fall of PCK and stays high, and lifts the well through 390 fF ahead of wq, flyq and gpp. wp and gnq hold no charge before the first track, so their plates are held low until act and they first move at the first hold, since a first fall would take them far under VTAP. A kick taken from PCK itself, or with a 72 fF load, rose after wq and left wq 0.33 and 0.65 V over the well. gnq's first fall had also drawn 0.3 pC from VTAP through hn's clamp, and VTAP's 0.2 V dip left gnq 0.31 V under the p-well at ff_hot.

Stage 1 stalled at sf 1.62 V -40 C
----------------------------------

At sf the g5v0d10v5 PMOS threshold rises by 0.1 V, to about 1.2 V at -40 C, while the stage 1 PMOS see only the flying node's swing, which sagged under stage 2's start-up draw. Stage 1 delivered a few microamps, VTAP settled at 1.8 V and VPUMP at 2.3 V, where the level shifter still loads it (pump_startup testbench at sf_low). The stage 1 PMOS are now 6 um wide, and the substrate NMOS, near their threshold at fs and ss 1.62 V -40 C, 4 um. VPUMP's trough at sf_low is 4.306 V, settled in 13.4 us (pump testbench through benches/crossings.toml).

Selectors on a bias over VTAP
-----------------------------

Selectors gated by VTAP catch a falling node only a threshold under VTAP, and once the p-well followed flyq to 0.24 V at ss_cold they connected gnq to it, so gnq fell to 0.65 V and its plate to -0.64 V (pump_startup testbench, ss_cold). They were removed. Three attempts gave the p-well selectors a gate vsel a threshold over VTAP from a diode to VTAP, so that a node is caught as it passes VTAP and the well is lifted no further than VTAP. Fed from the n-well through a 20 um long PMOS, the feed drained the well under VPUMP in a stopped clock (0.35 V at ff_hot), and selectors on hn and the gate nodes drained those by their bias current, leaving hn 0.33 V under the well. Fed from wq in track, vsel reached VTAP plus a threshold only after 20 us at ss_cold. Fed from hn, hn lost its charge and landed 0.37 V under the well. All three were dropped, and the well keeps its 3 um cross-coupled selectors.

Faster rising plates dragged the p-well
---------------------------------------

A rising flying node that leads the falling one gives the falling node's selector its drive, but its own selector, gated by the still high falling node, drags the p-well up with it. With the stage 2 plate PMOS doubled to 12 um, hn, gnq and wp landed up to 0.41 V under the well at every edge at ff_hot (pump_startup testbench), so the plates were kept at 6 um.

Stage 2 n-well at the operating point
-------------------------------------

At -40 C every stage 2 well and flying node is left to gmin at the operating point, so each takes the mean of the nodes on its junctions. Five junctions of the n-well sit on VPUMP, which XSUP holds a threshold under VDD, so the well comes out under the flying nodes by 0.252 V at ss_cold and 0.262 V at ff -40 C at t = 0. ckb1b's fall then couples through kick's driver and pulls the well 0.05 V lower just before kick rises, and flyq reads 0.306 V over it at ss_cold (pump_startup testbench). This is not fixed. A tie that is on at the operating point must be gated by a node that is also over the well after start-up, and a follower of the well would put 5.6 V across its pull-down. Removing the VTAP-gated selectors on the flying nodes took the operating point from 0.274 to 0.252 V.

Stage 2 p-well while VPUMP stalls
---------------------------------

Below about 2.8 V VPUMP still feeds the level shifter's crowbar, and while VPUMP is within a threshold of VTAP the cross-coupled p-well selectors see no separation when a node falls. With a 6 pF reservoir VPUMP stayed near VTAP for a microsecond after the first edge, and flyp fell 0.385 V under the p-well at ff_hot, also in the stress testbench, so the reservoir is back at 4 pF. At ff -40 C VPUMP still stalls near 2.5 V for two microseconds, and at 3.027 us flyp falls 0.329 V under the well (pump_startup testbench through benches/crossings.toml). This is not fixed.

Output for the low supply
-------------------------

The fourth round raises k to about 0.92 (CF of 8 by 8 um), which lifts VPUMP's trough to 4.229 V at ff 1.62 V 85 C, 4.260 V at fs 1.62 V -40 C, 4.262 V at ss -40 C with R and C low and 4.341 V at ss_cold (pump testbench, extracted core and shifter). Only the first misses the project's 4.25 V target, by 21 mV. VPUMP peaks at 5.362 V at ff_hot (pump testbench) and 5.358 V at ff -40 C in the first 21 us (pump_startup testbench). At ff 1.62 V 85 C a 6 pF reservoir cut the ripple from 0.15 to 0.11 V and gave 4.234 V with k near 0.91, but it stalled the start-up, see the note above.

TRK over VDD at reltol 1e-4
---------------------------

With the third-round pump the stress testbench at ff_hot read 1.981 V on the clock generator's TRK cascode, with TRK 1.3 mV over VDD at 2.09 us, early in start-up while VTAP rose through 1.8 to 1.9 V. The same deck run to 3 us at reltol 1e-5 never takes TRK over VDD (0.0 mV at most), so the figure is integration error at 1e-4 and not a circuit effect. The row has no margin at 1.98 V, so it misses on such errors.

Gate left high in hold at ss_cold
---------------------------------

With the drawn core and shifter and the new pump, G stays at up to 2.6 V during hold at ss_cold, BGND rises 4.5 ns before G has fallen through VDD/2, and the aperture delay reaches 102.5 ns (thd and clkgen testbenches in the CI run named in the README, extracted core and shifter). The same rows were met on the first cut's schematic. The cause has not been found yet; the low VPUMP at ss_cold (see "Drawn shifter loads the pump") is the first suspect, since LSOB then cannot hold the PG reset PMOS off. The rows stand in signoff/pending.

N-tip implants between shared rings
-----------------------------------

The first compact NMOS row placed neighbours 2.13 um apart, so that their tap rings shared one side. The N-tip implants around the diffusions were then 0.68 um apart, and DRC failed hvntm.2 (0.7 um) between every pair. The NMOS are now 2.15 um apart (2.4 and 2.65 um next to the 1 um long devices). The ring sides overlap by 0.02 um more than a shared side and still merge.

Latch nodes coupled across the centre
-------------------------------------

The first redraw reached the cross-coupled gates of the latch PMOS and of the keepers with tracks that crossed the centre of the channel. Its extraction put 5.84 fF on lso_n, 1.17 fF of it to lsob_n, and the charge per hold edge was 0.210 pC at ss_cold and 0.272 pC at ff_hot (shifter_output testbench, extracted core and shifter). Magic couples parallel wires up to 8 um apart, so tracks a micron apart still added several tenths of a femtofarad each. Each latch PMOS now sits on the far side from its cascode, so the crossing is carried by the cascode nodes and each latch node reaches its gates on its own side. The latch nodes run on metal3 straps inside the rows, and the guard is 1 um wide. Each latch node now carries 4.6 to 4.8 fF, 0.58 fF of it to the other, and each cascode node 3.8 to 3.9 fF.

Hold-edge charge at ff_hot
--------------------------

With the latch nodes at 4.6 and 4.8 fF the shifter takes 0.256 pC from VPUMP per hold edge at ff_hot, against 0.2 pC (shifter_output testbench, extracted core and shifter, reltol 1e-4). About 1.8 fF of each latch node lies inside the kit's generated devices, since each 5 V gate contact carries about 0.3 fF. The two drawn layouts (5.84 and 4.59 fF on lso_n) extrapolate to about 0.18 pC with no wiring at all, so layout cannot meet the row at ff_hot. The row stays in signoff/pending until the circuit or the pump changes.

With the core's precharge and second body ground on LSO, the charge is 0.357 pC at ff_hot. A 0 V source placed in LSO between the shifter and the core (shifter_output testbench at ff_hot, extracted core and shifter, commit 340fca1, outside CI) shows that 0.215 pC of it goes into the core's LSO load, about 41 fF at 5.2 V: the gates of the lift PMOS, the precharge, the body ground and the CB reset, and 21 fF of wiring, 3.4 fF of which lies beside the LSOB trunk and swings the other way. The shifter's own nodes and crowbar take the other 0.142 pC. The row cannot be met in the shifter alone with this core.

Hold phase raised before the gate fell at ss_cold
-------------------------------------------------

The cause of "Gate left high in hold at ss_cold" above was the clock generator, not the pump. At ss_cold its first stage turns both sides over at nearly the same CLK level, so HLD, PCK and BGND began to rise 40 ns before TRK fell and crossed VDD/2 about 7 ns after it, while the core needed another 9 ns to pull G down (thd testbench at ss_cold with the core's nodes saved, extracted core and shifter, reltol 1e-4). BOOT then rose early, and the precharge NMOS pulled CT, and G with it, down while the switch was still on. A first fix clamped the three outputs by a delayed copy of TRK taken through an RC on TRK itself, and the RC's load slowed TRK's fall by 17 ns at ss_cold. Clamps that conducted through the whole track loaded p1 through the resistor string and slowed TRK by 15 ns. The clamps now conduct only from TRK's fall until a buffered, 20 ns delayed copy of TRK has fallen. At ss_cold G's highest level in hold fell from 2.605 V to 4 mV (thd testbench at ss_cold, extracted core and shifter), and with the shorter input RC of the next note BGND waits 28.6 ns after G at ss_cold, 20.7 ns at tt and 18.3 ns at ff_hot (clkgen testbench).

Aperture delay at ss_cold
-------------------------

With the hold phase no longer pulling G down early, the sampling instant trailed the CLK fall by 113 ns at ss_cold, against the project's 100 ns bound (thd testbench, ss_cold, extracted core and shifter). Most of it is the clock generator's input RC of 60 ns. At 40 ns the aperture delay is 74.1 ns at ss_cold and THD there is -75.6 dB, and the clock generator's own devices still stay within 0.4 mV of the rail at ff_hot (stress testbench). Two new 1.8 V inverters in the clamp timing were kicked 0.5 and 0.6 mV over VDD at ff_hot by TRK's edges, over the 1.98 V limit, and small MIM capacitors on their outputs bring them down to the level that the clock generator's other devices already reached, 1.9804 V. The stress script reports that figure to the millivolt, as 1.980 V, so the 1.8 V stress row holds only to that resolution.

Precharge junction at start-up and at low input
-----------------------------------------------

The precharge NMOS had its p-well on VDD, so its source junction conducted whenever CT fell below VDD. At the operating point the gate PMOS was left on (PG floating, LSOB not yet resolved) and drained CT through the G discharge, and the first CB reset turned C3 over from its wrong-way charge (CB at VIN, CT near VDD) faster than BOOT, still low, let the precharge refill CT (0.675 V at start-up, 0.477 V at a low-input hold entry, stress testbench at ff_hot, extracted). The precharge is now a substrate NMOS gated by LSO, so CT may sag with no junction to forward-bias, and LSO's VPUMP swing gives it the overdrive at ss_cold that BOOT lacked. The core no longer uses BOOT.

PG kicked over CT at the first hold entries
-------------------------------------------

TON's rise lifts PG by about 0.9 VDD, and when C3 holds less than that (wrong-way at start-up, or half charged while VPUMP is low), PG lands over CT and the PG reset drains' junctions in the CT well conduct (0.882 V, stress testbench at ff_hot, extracted; 0.82 V on the schematic after the precharge change). Three changes were needed. The core stays off (TRKH held low by EN) until a hold ends with CB reset below a threshold, and the reset lasts the whole hold until then. The CB reset waits for LSOB, so nothing is reset before the shifter resolves. The turn-on capacitor is split, and its second half rises only once LSOB has turned the PG reset on. A keeper PMOS on TON2 was then needed, because before the shifter resolves TON2 floats and C4b coupled PG into it (1.04 V over VDD at ss_cold).

Hold entry drained C3 through the gate PMOS
-------------------------------------------

DIS started the G discharge two gates before TON's kick turned the gate PMOS off, so G was pulled down against C3 (CT fell from 1.81 V to 1.54 V at low input, ff_hot). TON now sits in the discharge stack, and DIS still ends the discharge first at the start of track. This removes the fight between the discharge and the gate PMOS, but it ties the sampling instant to TON's rise.

PG reset drained C3 while VPUMP was low
---------------------------------------

While VPUMP sits below CT plus a threshold (start-up, and ss_cold with the drawn shifter), LSOB does not hold the PG reset PMOS off in track, C3 drains into CB and G is left above CT (0.52 V at 3.1 us, ff_hot). A PMOS gated by G now sits in series with it. The same change met vgs_mismatch at ss_cold (1.378 V, all 8 samples, before the final sizes).

Node kicks inside the new logic
-------------------------------

Each floating stack node in the added logic was kicked past a rail by an edge on its neighbour: TONM and TONN below VSS by up to 0.54 V, EN and its series node 0.88 V over VDD from LSOB's edge, LSOI by 0.38 V, GN by 0.3 V, RSTP by 0.61 V. Stack orders were chosen so the device that turns off last drives a driven node, a device gated by LSOB was taken out of every PMOS series pair, and small MIMs hold GN, EN, TON2B, T2M and TRKHP. A 6 um by 6 um MIM on TON holds it within 0.24 V of VDD while the lift drags PG up at the start of track. A first attempt to delay TON's fall until the lift had finished made the overshoot worse, because the lift turns the switch on through PG's lag before any kick.

CB fell below BODY at hold entry
--------------------------------

With the precharge on LSO, CT and CB start to fall about 30 ns before BGND grounds BODY, and CB fell below the feedback NMOS's p-well. A second body ground NMOS gated by LSO grounds BODY from the shifter's hold flip, after G has fallen.

Clock nets lifted over VDD
--------------------------

Two effects put the 1.8 V stress row over 1.98 V at ff_hot. Wiring of EN and ENB beside the HLDB trunk kicked HLDB 9 mV below VSS; the three input buffers now stand apart at the left end with each PMOS over its NMOS. TRK still reads 1.9817 V at the first clock edge at reltol 1e-4, but a run of the first 1.2 us at reltol 1e-5 gives 1.9799 V, so that excess is integration error, not a circuit effect. stress_lv therefore still reads 1.982 V in CI.

Gate left high in hold after the turn-on capacitor grew
-------------------------------------------------------

With C4 split and a 72 fF MIM on TON, the 1.5 um TON pull-up raises TON over about 15 ns at ss_cold, and the discharge, gated by TON, starts only then. G stayed at 4.96 V until 20 ns after TRK fell, after HLD had risen (stress testbench at ss_cold, extracted), and the thd testbench at tt reads gate_in_hold 1.57 V and an aperture delay of 64 ns (extracted core and shifter). This is not fixed. The fix to try is a wider TON pull-up (about 4 um), which does not change the capacitance ratio that holds TON's overshoot down.

Level shifter flipped before the gate fell
------------------------------------------

With the redrawn level shifter and the core's discharge gated by TON, THD at tt fell from -78.4 dB (new core, old shifter) to -65.4 dB, and to -60.9 dB at ss_cold (thd testbench, extracted core and shifter, reltol 1e-4). The lighter latch flipped LSO about 12 ns after TRK fell, while G only began to fall once TON had risen through its 72 fF hold capacitor and the turn-on capacitor, so the lift let go, BODY was grounded and CB was pulled down while the switch was still on. A run with the old shifter layout gave -77.1 dB, and one with a TRK pull-up of twice the length in the shifter's schematic gave -81.9 dB, which located the race. Halving the pull-up's width in the drawn shifter alone was not enough (-62.6 dB). TON's pull-up is now 4.5 um wide, three times its former width, so G falls before the shifter flips, and THD is -84.6 dB at tt, -82.3 dB at ss_cold and -82.1 dB at ff_hot with the halved pull-up kept (thd testbench, extracted core and shifter).

Clock generator nodes lifted by the core's RST edge
---------------------------------------------------

The core's CB reset is now held off by LSOB until the shifter resolves, so at start-up RST rises when LSOB falls, while HLDB is static. HLDB is held low only through 140 kohm, and RST's Miller kick lifted it by 0.12 V, and through the 0.44 fF of wiring between RST and BGND in the drawn core it lifted BGND, n1, p1, HLD and PCK about 9 mV over VDD at ff_hot, so the 1.8 V stress row read 1.989 V (stress testbench, extracted core and shifter). An NMOS gated by n1 now holds HLDB low in hold, and a 72 fF MIM holds BGND. The worst 1.8 V device is back to 1.9805 V, which the stress script reports as 1.980 V.

Model's static run at a tighter tolerance
-----------------------------------------

The model's staircase run at tt (69 levels from 0.1 to 3.5 V, whole circuit, extracted core and shifter) was repeated once outside CI at reltol 1e-5. The held error moved by 0.007 mV on average and by 0.085 mV at the worst level, and the THD that the static error alone predicts moved from -84.30 dB to -84.52 dB. The THD figure is therefore converged by the project's 1 dB test, while single levels can move by slightly more than 0.05 mV, so the model's error curve is fitted with a ninth-order polynomial rather than read level by level.

Input loaded again with the clock stopped
-----------------------------------------

The revised core draws up to 18.8 uA from a 3.5 V input at ff_hot in the leak testbench with the clock stopped for 40 ms, against 8.7 nA on the previous core (clean-clone CI runs of commits 1a41425 and 3d65434, extracted core and shifter). Since the previous core, the CB reset has been held through hold while EN is low, and the precharge and a second body ground have been gated by LSO. One of these most likely reopens a path from VIN to ground as VPUMP decays, but the waveforms were not read and the cause is not found. No fix was tried, and input_leakage stands in signoff/pending.

The waveforms of that run were read, at reltol 1e-4 and once at 1e-5 (leak testbench at ff_hot, extracted core and shifter, outside CI). Two paths were found, and three fixes were needed.

- EN followed CB through the whole hold. Once VPUMP, and LSO with it, had decayed below VIN by a threshold near 15 ms, the lift PMOS took CB up to VIN, CB pulled EN low, EN held DLY up, and the reset conducted from VIN through the lift to VSS. CB can now pull EN low only while DLY is high, so only while the reset runs, through an NMOS gated by DLY in the sense stack. With it the figure fell to 5.2 uA.
- Near 18.3 ms the decayed latch let go and LSOB rose slowly. RST fell through the middle of its range, DLY's pull-up (gated by RST) raised DLY, and EN and the reset were armed again while RST still held the reset on (2.44 uA at 1e-5, so not integration error). DLY is now raised in track by BGH, and RST's buffer was made weak against its LSOB pull-down (0.42 by 1 um against 2 um), so RST is low before the LSOB path pulls EN low (0.42 by 1 um). This left 510 nA.
- The rest was displacement current. When EN fell, the charge of the sense stack's middle node and the edges of EN, ENB and DLY coupled into CB through about 1.6 fF of wiring, and the lift passed it to the input, 95 nA for about 20 ns once the CB device was moved to the bottom of the stack. EN's MIM was doubled in side (8 by 8 um) and DLY's pull-up by EN lengthened to 2 um, which slow EN's fall.

The peak input current with the clock stopped is now 17.0 nA (leak testbench at ff_hot, extracted core and shifter, reltol 1e-4).

Restart after the latch has let go
----------------------------------

A restart testbench (benches/restart.spice, outside CI) stops the clock for 40 ms with VIN at 3.5 V and then clocks 30 more cycles. At ff_hot with the fourth-round pump (commit d7fc70a, extracted core and shifter, schematic pump, reltol 1e-4), no junction in the sampler passes 0.075 V during the stop, and the input draws at most 17.0 nA. At the first edge of the restart, gpp rises 0.759 V over the stage 2 n-well (xmgpp, 40.021 ms). By then the well has decayed from 5.6 V to 3.76 V through its pair's restores, and gpp, which keeps its level while VPUMP decays, is lifted by its plate from 3.34 V. The sampler tracks again from the third cycle on. This is not fixed. The pump_startup testbench's 3 ms stop does not show it, since the well then still sits over VPUMP.

Pump left in the state of a supply ramp
---------------------------------------

Every transient started from the DC operating point, where leakage sets each stage 2 node near VDD and run near 0 V, and the pump's first edge was designed for that state. A supply ramp from 0 V leaves it elsewhere. The stage 2 nodes, held only by capacitors and junctions, sat near 0 V, nwell1 trailed a fast ramp, and run, which had no pull-down, sat near 0.76 V with the stage 1 ties half on. The powerup testbench at ff_hot (every node from 0 V, VDD ramped in 100 us or 1 us with CLK held low, the first CLK rise 10 us after VDD is up or 1 us before, junctions read once VDD is up) gave 0.650, 0.703, 0.320 and 0.922 V on the pump of commit f960ee0 (schematic pump, extracted core and shifter). After the 100 us ramp nwell2 sat 0.47 to 0.50 V under VPUMP for the whole wait.

Every pump node is now tied to VDD until the first edge, directly or through VTAP, VPUMP and flyq. run is an inverter of actb on nwell1, so the stage 1 ties, now strong enough for a 1 us ramp, hold until the first track. nwell1 has a tie of its own and its MIM goes to VDD. The stage 2 ties are gated by run2, which follows nwell2 through a PMOS pair once the kick rises, so they are off however far VPUMP lags through start-up. These attempts failed on the way, each in the powerup testbench at ff_hot unless named otherwise, with the pump as a schematic and the core and shifter extracted, outside CI:

- Stage 2 ties gated by a follower of VPUMP. A tie from VDD left nwell2 0.85 V under VDD at the end of a 1 us ramp, and the ties on nodes that start-up lifts a threshold over VPUMP (nwell2, wp, wq, the NMOS gates) conducted.
- A run2 follower of 0.42 um charged run2 slowly, the ties on hn and gnp drained them, and hn fell 0.53 V under the p-well at the first hold entry. A 4 um follower fixed it.
- The p-well tied to VTAP outran flyq after a 1 us ramp (0.35 V). Grounding the p-well until the kick let its selectors drain flyq to VSS and held VTAP at 1.06 V. The p-well is now tied from flyq.
- Ties of 0.42 by 1 um left the 2 pF flying nodes and VPUMP 0.4 to 0.6 V behind a 1 us ramp, and with the clock started at once the p-well rose 0.36 V over flyp at the second edge. Those ties are now 2 um wide.
- run2's pull-down to VSS, 0.5 um long, leaked 410 pA from the well through the follower in a stopped clock, and a restart after 3 ms read 1.04 V (pump_startup testbench). At 4 um run2 sat within 0.1 V of the 5.6 V well and put up to 5.55 V across the pull-down. Its source is now kick and its p-well act, so it sees at most 3.6 V.
- A keeper on act gated by run, once run became an inverter of actb, let act and run set each other during a 1 us ramp at tt. The keeper then took its gate from up, which follows VTAP and is held at 0 V until the first track (see "First-track flag left mid-rail in a long stop" for the keeper that replaced it).
- A tie in its own n-well on the node it ties forward-biases whenever that node falls under the tie's source. gnq falls 0.31 V under VDD at the first edge at ff_hot and gnp 0.35 V at ss_cold, so only hn's tie is built that way.

With the final pump the powerup testbench reads at most 0.276 V in the pump at ff_hot over the four cases, and the pump_startup testbench 0.276, 0.232 and 0.262 V at start-up and 0.221, 0.146 and 0.153 V on the restart after 3 ms, at ff_hot, tt and ss_cold (outside CI, schematic pump, extracted core and shifter). Three things are left. In the core, PG rises over its CT well by 0.568 V at the end of a 1 us ramp and 0.345 V at the end of a 100 us ramp, because TON's ramp couples PG up while the precharge NMOS brings CT only to a threshold under VDD, so the powerup row over the whole sampler is not met. The ties' junction leakage, about 4 to 7 pA each at ff_hot, drains nwell2 faster in a stopped clock (3.27 V after 40 ms against 3.76 V before), and the restart after a 40 ms stop then forward-biased gnp over nwell2 by 0.942 V, where gpp read 0.759 V before (restart testbench, ff_hot, outside CI). After a 1 us ramp at tt and ss_cold the clock generator holds PCK low until VDD passes about 1.1 V (tt), the pump takes that for its first track, act is set and the ties let go, and the pump's junctions reach 1.01 to 1.08 V (powerup testbench, outside CI), where the pump before the ties read 0.473 V at tt and 0.219 V at ss_cold. After a 100 us ramp it stays within 0.262 V there.

Supply current with the clock held low
--------------------------------------

With CLK held low and the level shifter's outputs both at VPUMP (before the first clock after a power-up, and once a stopped clock has let the latch go), the core ran two ratioed fights. LSOB held RST low against its pull-up, which HLDB kept on, and pulled EN low against its pull-up, which BGN kept on. The static testbench (VDD ramped in 10 us with CLK low and VIN at 1.5 V, then 20 clocks and a 40 ms stop in hold at VIN = 3.5 V, the clock buffer on its own supply) read 14.82 uA 50 to 60 us after the ramp and 14.81 uA at the end of the stop at ff_hot (schematic core and shifter). No testbench had read the supply with the clock held low, since the supply row clocks at 1 MS/s and the leak testbench reads only the input.

Each pull-up now has a PMOS gated by LSOB at its top, so RST is a NOR of HLDB and LSOB and EN's pull-up is off while LSOB holds it low. The first cut left the node between each pair floating in track, and LSOB's rise to VPUMP kicked it over VDD. RSTP forward-biased its drain in the VDD well by 0.543 V at ff_hot (stress testbench, extracted core and shifter), and ENP by 0.637 V (powerup testbench, schematic). A 3 um by 3 um MIM now holds each node, and the stress testbench at ff_hot reads 0.276 V again. The static testbench now reads 0.018 uA after the ramp and 0.021 uA at the end of the stop at ff_hot, 0.0012 and 0.00007 uA at ss_cold, and 0.0002 uA at the end of the stop at tt (extracted core and shifter, outside CI).

At tt the current 50 to 60 us after the ramp is still 0.18 uA. It comes from the level shifter, whose latch node lsob_n the ramp leaves near 0.7 V with nothing to drive it before the first clock, so its LSOB output stage conducts. The node leaks down, and the same deck run to 3 ms reads 90 nA at 200 us, 3.8 nA at 1 ms and 0.31 nA at 3 ms (extracted core and shifter, outside CI).

1.8 V devices a fraction of a millivolt over VDD
------------------------------------------------

The stress script printed the 1.8 V stress to the millivolt, so 1.98048 V read as 1.980 and the row as met. It now prints every stress figure to 0.1 mV, and the powerup testbench reads the 1.8 V stress as a row of its own. At ff_hot the worst 1.8 V device reads 1.9805 V in the stress testbench and in the powerup testbench after a 100 us ramp with the clock 10 us later (extracted core and shifter, outside CI).

With the limit equal to VDD at ff_hot, any node that a device holds at a rail and that an edge kicks fails the row. Waveforms of the stress testbench at reltol 1e-4 and 1e-5 showed several such kicks of 0.1 to 0.5 mV: trkn over VDD and under VSS at every TRK edge, through the gate-drain capacitance of the plain inverter on TRK; trkd at trkr's edges; TRK 0.52 mV under VSS when a full-scale input step lands at a CLK rise, since TRK is held low only through the series XN2C and XN2S; p1s 0.11 mV over VDD at every rise of c0; HLDB and BGND by less than 0.11 mV. These attempts were made on the clock generator, each read in the stress testbench at ff_hot with the core and shifter extracted, outside CI:

- The trkn inverter split like the TRK driver, its NMOS on HLDB, with the RC delay kept on trkn. trkn's low level was then set by a divider of the crowbar resistor and XRTD, so trkn sat at 0.5 to 0.7 V for about 100 ns in track, TRK rose 0.84 mV over VDD at the first edge, and the row read 1.9808 V.
- The end of the clamp window taken from n1. The BGND clamp holds n1 down through XR1B, so the window never ended and HLD never rose.
- Cascoded clamps on HLD, PCK and BGND. trkn's fall kicked the cascode sources of the HLD and PCK clamps 2.1 and 0.59 mV under VSS, since those outputs are held only through 250 and 100 kohm, and the row read 1.9821 V.
- XN2C and XN2S widened four and eight times. p1's rise then kicked TRK, held high only through 140 kohm, 0.24 to 0.35 mV over VDD. At four times the width the row read 1.9802 V at reltol 1e-4 and 1.9803 V at 1e-5.
- Both delay stages split like the TRK driver, only BGND clamped (three NMOS in series, with a cascode on VDD), and a 1.68 um NMOS on n1 holding TRK low beside a widened XNHB. trkn's kicks were gone and trkd's fell to 0.10 mV, and the row read 1.9802 V, moving by 0.003 mV at reltol 1e-5. TRK still fell 0.17 mV under VSS at each track start and rose 0.15 mV at each track end, and p1s still rose 0.11 mV. The supply current at tt rose by 0.30 uA and the stress testbench's worst junction from 0.276 to 0.280 V, and the pump, vgs, leak and model testbenches and the crossings were not run on it. Since it still misses the row, it was not adopted.

The clock generator is unchanged, and stress_lv and powerup_stress_lv stand in signoff/pending. A mend must hold every rail-held node of the clock generator within a few tens of microvolts of its rail through every edge, including the p1s node of the first stage, which needs a second input to the first stage's NMOS.

PG over CT after a supply ramp
------------------------------

TON and TON2 rise with VDD and couple PG up through C4, while CT is charged only through the precharge NMOS, which is slow against C3 and brings CT no higher than a threshold under LSO. Until the first hold nothing holds PG at or under CT, so the p+ drains of the PG reset pair in CT's well conducted. At ff_hot PG sat 0.568 V over CT when VDD reached 1.98 V after a 1 us ramp and 0.345 V after a 100 us ramp (powerup testbench, extracted core and shifter).

An NMOS in the substrate now joins PG and CT while its gate is high. It conducts only while the lower of the two sits a threshold under its gate, so it is off through track, where CT is boosted, and in a normal hold, where PG and CT sit at VDD. Its gate, PGE, is the inverse of EN, which is low from power-up until the first reset has run, and again once a stopped clock has let the latch go.

The first cut took its gate from ENB. The leak testbench at ff_hot then read 768 nA. Its 10 us step cap let one 0.6 us step cross the moment the latch lets go, and EN fell while RST was still high, so the reset conducted from the input. The same deck at a 0.2 us cap showed the designed order, RST falling before EN, and a 126 nA peak, which is 6.6 fC of displacement current as ENB rose in 70 ns. ENB's trunk had been stretched across the input, CB and CT stubs to reach the new device. A local inverter with a short trunk still coupled 3.6 fF into CT and PG and read 183 nA, and one with a 32 fF load read 84 nA. PGE now rises through an 8 um long PMOS into a 128 fF MIM to VDD, over about 400 ns, and the MIM lifts it with a supply ramp. The leak, restart and static testbenches now cap the step at 0.5 us.

After ramps of 1 us and 100 us, with the clock running or started 10 us later and VIN at 0 V or 3.5 V, no junction of the sampler now passes 0.289 V once VDD is up at ff_hot, and the pump stays within 0.276 V (powerup testbench, extracted core and shifter, outside CI). The worst junction is the feedback NMOS's p-well over PG early in the second track, at 0.282 to 0.289 V. The peak input current in the leak testbench rose from 10.1 to 30.0 nA, the displacement of PGE's and DLY's edges when the latch lets go at about 19 ms.

THD at ff_hot read from an unconverged deck
-------------------------------------------

The thd deck of the CI run of commit 46468a8 at ff_hot read -80.79 dB at reltol 1e-4, -81.87 dB at 1e-5 and -82.83 dB at 1e-6 (extracted core and shifter, outside CI), so the 1e-4 figure in the CI table misses the project's 1 dB test and the 1e-5 figure passes it by 0.96 dB. At tt and ss_cold the same check moved THD by 0.20 and 0.17 dB. The row is met at every tolerance, so the project's reltol stays at 1e-4 for CI time, and the documents quoted the 1e-5 figure beside the CI figure. On commit ccccadb the thd decks of the clean-clone CI run moved by 0.36, 0.33 and 0.51 dB at tt, ss_cold and ff_hot at 1e-5, so its figures are shown converged.

First-track flag left mid-rail in a long stop
---------------------------------------------

act, the pump's first-track flag, was held through a stopped clock by its 128 fF MIM and by an NMOS follower from VDD whose gate, up, followed VTAP only while VTAP stood a threshold over VDD. As VTAP decayed, up fell, the follower let go, and act leaked down to about 1 V, where its inverter conducts from VDD to VSS. The stop testbench (a 10 us supply ramp, 20 clocks, then CLK held low for 0.5 s with VIN at 3.5 V) read 10.58 uA as the largest 10 ms mean of VDD's current at ff_hot on the old pump, and the same testbench run to 1.5 s at tt read 0.113 uA, with act left at 1.01 V at the end (schematic pump, extracted core and shifter, outside CI). The static testbench's 40 ms stop ended before act moved.

act is now held at VDD by a keeper once arm is high, and it is released to its power-up state when VTAP has decayed, so it sits at a rail through a stop of any length. up has a wide reset NMOS whose leakage takes it down once VTAP is under VDD plus a threshold, and dn, up's inverse on VTAP, pulls up down through an NMOS that arm enables, so up and dn snap over and draw their crossing current from VTAP. When dn rises, an NMOS pair pulls act to 0 V against the weak keeper, and the pump returns to its idle state, from which the next clock starts it as after a power-up. The wide reset drains VTAP faster in a stop, so the release comes about 26 ms into a stop at ff_hot and 0.36 s at tt.

These attempts failed on the way (stop, pump_startup, restart and powerup testbenches at ff_hot unless named otherwise, schematic pump, extracted core and shifter, outside CI; the restart deck shortened to a 30 ms stop):

- arm was first set when dn fell during start-up. After one clock VTAP stopped short of the threshold, arm stayed low and act stayed on its capacitor, and a stop after one clock read 0.344 uA over its first 10 ms as act drifted. arm now comes from a timer that charges 1.35 pF through five 20 um PMOS from the first track, so it rises about 14 us after the first track at ff_hot, 23 us at tt and 51 us at ss_cold (pump_startup testbench), and a stop before VTAP is up is released then.
- Long switches kicked their neighbours. The timer's switch first sat at the top of its chain, and actb's fall turned the long channels on at once and kicked the node under them to -2.86 V. Long switches under kick and kick2 kicked their middle nodes to -0.36 and -0.56 V. Each slow path is now a short switch over always-on long NMOS or PMOS, whose gates never move.
- The release first lowered every actb-gated plate and turned every tie on at once, while the stage 2 well still stood at 3.3 V. plate_wp's fall dragged the well down through its selector, kick followed through XCK, and gpq rose 0.675 V over the well. VPUMP's tie lifted VPUMP, and the level shifter's outputs with it, by a threshold in tens of nanoseconds, and the input drew a 309 nA peak (leak testbench). Stage 2 is now released in order. run2 falls slowly through a slow copy of kick's logic, kick2, and the ties of the nodes in the well act first. The ties of the well, wp, wq and the p-well wait for a later, slower signal, nw2, since the well's selectors join it to wp and wq, and a p-well tied from flyq rose 0.33 V over flyp. kick, plate_wp and plate_gnq then fall through weak pull-downs, VPUMP is lifted by a weak tie before its strong one is enabled, and the release's last signal, rel3, turns on strong holds on the three plates.
- The weak pull-downs alone let a 1 us supply ramp couple kick, kick2, plate_wp and plate_gnq up by 0.4 to 0.7 V, and the first edge then forward-biased the p-well against wp by 0.49 V and VDD against hn by 0.66 V (powerup testbench, clock running). Each now has a strong hold in hold that a supply ramp carries up through a MIM to VDD.
- With the release in place, the pump_startup testbench at ss_cold reads 0.309 V, VDD over hn at the first hold edge, against 0.262 V before, since hn's lift at the first track is 0.1 V lower while run2 rises later. A PMOS lifting run2's pull-down source with kick2b, so run2 lets go sooner, raised the restart after a release to 0.625 V (restart testbench with a 30 ms stop), and the same PMOS gated by ckb1b forward-biased the pull-down's own p-well by 0.83 V (pump_startup testbench at ss_cold). Neither was kept, and the case stands in `signoff/pending`.
- actb's fast rise on a release kicked three floating series nodes past their rails: pdb 0.42 V over VDD, ndp 0.28 V under VSS and the keeper's middle node 0.43 V over VDD. MIMs now hold all three.

With the final pump the stop testbench reads 0.030 uA at ff_hot, the static testbench 0.020 uA after the ramp and 0.011 uA at the end of its 40 ms stop, the leak testbench a 30.0 nA peak, and the powerup testbench at most 0.288 V over the sampler and 0.285 V in the pump (clean-clone CI run of commit ccccadb, extracted core and shifter). On the same commit, outside CI and with the same netlists: a stop after one clock reads 0.025 uA at ff_hot, and a 1.5 s stop at tt 0.0096 uA, with act released 0.36 s into it; a 1 us step cap moves the stop testbench's figure by 0.3%; the restart after a 40 ms or 0.5 s stop at ff_hot reads 0.284 V, and after a 20 ms stop, before the release, 0.862 V; the pump_startup testbench reads 0.284, 0.238 and 0.309 V at start-up at ff_hot, tt and ss_cold, and 0.213, 0.196 and 0.207 V on the restart after 3 ms.
