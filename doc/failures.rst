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

At the first clock edges the pump's flying nodes fell below their VDD or VTAP p-wells and outran their n-wells, forward-biasing junctions by up to 1.03 V at ff 85 C and 1.28 V at ff -40 C, and VTAP went to about -1 V in the first microsecond. At the operating point VTAP and VPUMP sat near 0 V, every node whose plate is high at idle held no charge, and the stage 2 p-well on VTAP clamped VTAP down as those nodes fell. The pump now starts VTAP and VPUMP from VDD through two NMOS, holds VTAP on a 1 pF reservoir, places the stage 1 NMOS in the substrate and keeps the stage 2 p-well under its lowest node with selectors. At ff_hot the worst pump junction fell to 0.571 V at start-up and 0.367 V after a 3 ms stop (pump_startup testbench, schematic). This is not fixed. At ss_cold the stage 1 flying nodes idle at 0.54 V, so BOOT falls to -0.85 V at the first edge and forward-biases its own junction to the substrate, and at ff -40 C it falls to -0.67 V.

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

Hold phase raised before the gate fell at ss_cold
-------------------------------------------------

The cause of "Gate left high in hold at ss_cold" above was the clock generator, not the pump. At ss_cold its first stage turns both sides over at nearly the same CLK level, so HLD, PCK and BGND began to rise 40 ns before TRK fell and crossed VDD/2 about 7 ns after it, while the core needed another 9 ns to pull G down (thd testbench at ss_cold with the core's nodes saved, extracted core and shifter, reltol 1e-4). BOOT then rose early, and the precharge NMOS pulled CT, and G with it, down while the switch was still on. A first fix clamped the three outputs by a delayed copy of TRK taken through an RC on TRK itself, and the RC's load slowed TRK's fall by 17 ns at ss_cold. Clamps that conducted through the whole track loaded p1 through the resistor string and slowed TRK by 15 ns. The clamps now conduct only from TRK's fall until a buffered, 20 ns delayed copy of TRK has fallen. At ss_cold G's highest level in hold fell from 2.605 V to 4 mV (thd testbench at ss_cold, extracted core and shifter), and with the shorter input RC of the next note BGND waits 28.6 ns after G at ss_cold, 20.7 ns at tt and 18.3 ns at ff_hot (clkgen testbench).

Aperture delay at ss_cold
-------------------------

With the hold phase no longer pulling G down early, the sampling instant trailed the CLK fall by 113 ns at ss_cold, against the project's 100 ns bound (thd testbench, ss_cold, extracted core and shifter). Most of it is the clock generator's input RC of 60 ns. At 40 ns the aperture delay is 74.1 ns at ss_cold and THD there is -75.6 dB, and the clock generator's own devices still stay within 0.4 mV of the rail at ff_hot (stress testbench). Two new 1.8 V inverters in the clamp timing were kicked 0.5 and 0.6 mV over VDD at ff_hot by TRK's edges, over the 1.98 V limit, and small MIM capacitors on their outputs bring them down to the level that the clock generator's other devices already reached, 1.9804 V. The stress script reports that figure to the millivolt, as 1.980 V, so the 1.8 V stress row holds only to that resolution.
