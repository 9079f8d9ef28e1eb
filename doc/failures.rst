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

At the first clock edges the pump's flying nodes fall below their VDD or VTAP p-wells and outrun their n-wells, forward-biasing junctions by up to 1.03 V at ff 85 C and 1.28 V at ff -40 C (pump block testbench, schematic), and VTAP goes to about -1 V in the first microsecond. A switched p-well was tried and stalled ngspice. This is not fixed, and junction_forward stands in `signoff/pending` while it fails.

LSO lifted above VPUMP by an input step
---------------------------------------

At ff_hot a full-scale input step at the track edge couples through the lift PMOS's gate into LSO, which the shifter's minimum output PMOS (0.42 um) holds only weakly, and 5.626 V appears across the LSO output NMOS (stress testbench, schematic). Two attempts were run outside CI on the stress testbench at ff_hot and the pump testbench at ss_cold. With output PMOS of 1.5 um and NMOS of 1 um the stress fell to 5.469 V, but the extra crowbar charge pulled VPUMP's minimum at ss_cold to 4.1996 V, under the 4.2 V limit, and THD at tt to -64.9 dB. With 1 um and 0.6 um the stress was 5.456 V, and the pump run at ss_cold did not finish in 13 minutes, so that attempt is unverified. The committed shifter keeps the minimum buffers, and stress_hv stands in `signoff/pending`.

THD read from unconverged transients
------------------------------------

The first cut's THD figures came from decks at ngspice's default reltol of 1e-3. The same thd deck at tt, run outside CI from the first cut's netlist with reltol 1e-3 through the 20 us start-up and a tighter reltol after it (the pump's start-up stalled a tight run from time zero), gave -66.7 dB at 1e-3, -78.3 dB at 1e-4 and -78.6 dB at 1e-5 (schematic). Between 1e-4 and 1e-5 the held samples moved by 0.23 mV at most and 0.11 mV on average, and the aperture delay read from the samples moved by less than 0.1 ns. The cause is the default tolerance, which leaves millivolts of error in a held sample. The fix is a tolerance in the sign-off configuration's spice options, chosen by a run at ten times tighter, and every choice made against the old figures is revisited.
