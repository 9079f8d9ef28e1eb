Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the kit's model files, with hand calculation and no simulation. Each finding below was fixed in the plan, and the table names the row or run that covers it. A second reading of the plan raised three more cases (C1 to C3), each checked against the circuit as built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the end of track the feedback NMOS still holds PG at VIN, so the gate PMOS stays on while G is discharged and drains C3 through the lift gate; in hold PG floats and a static path runs from VDD through the precharge, CT, the gate PMOS and the discharge.
     - serious
     - A PMOS from CT to PG (well on CT, gate LSOB) resets PG in hold. The turn-on capacitor's drive (TON) rises at the fall of TRK and kicks PG up to CT, so the gate PMOS is off before G is discharged. The feedback NMOS is a weak keeper, so the kick holds until G has fallen.
     - supply_current (thd bench, tt); gate_in_hold, G's highest voltage while holding (thd bench, every corner)
   * - R2
     - Ground-referenced load on CT and G (the gate PMOS n-well, junctions, wiring) takes charge that C3 must lift by VIN, so the boost ratio falls to 0.81 to 0.84 at 3.5 V.
     - serious
     - C3 is sized at VIN = 3.5 V, VDD = 1.62 V and the MIM at cap high and low, with the n-well and junction loads on CT and G in the netlist as wire loads.
     - boost_ratio (vgs bench, every corner); vgs (ss_cold), both read over the staircase up to 3.5 V
   * - R3
     - A ratio-set second pump stage whose transfer gates swing only k VDD cannot switch itself at ss_cold.
     - serious
     - Every transfer device gets a full VDD gate swing from its own gate-drive capacitors, the NMOS sit in isolated p-wells on their stage input, and k is set from both ends of the window.
     - pump_min (ss_cold), pump_settle (every corner), pump_max (ff_hot); the sf and fs crossings are not run yet and stand in signoff/pending
   * - R4
     - The linearity budget does not close when harmonics of one order add in amplitude, and the p-well grounding kick had no budget of its own.
     - serious
     - The switch is sized from settling (27 um at 0.5 um, VOUT on the inner diffusion of two fingers), and harmonics are budgeted linearly to about 0.7 mV.
     - thd (every corner), thd_tt; the model's kick term and model_thd_tt are not built yet and stand in signoff/pending
   * - R5
     - A body held between VIN and VOUT forward-biases the switch's junction by 0.3 to 0.6 V on a full-scale step at ff_hot.
     - serious
     - BODY is grounded through all of hold, so each track starts from 0 V, and its tie to VIN (an NMOS of 0.42 um by 16 um gated by G) is slower than the hold node.
     - junction_forward (stress bench, ff_hot), with full-scale steps both ways at the track edge
   * - R6
     - The 1.8 V stress row has no margin at 1.98 V, so Miller feedthrough of a few millivolts fails it.
     - serious
     - Every gate of a 5 V device is driven by a small g5v0d10v5 inverter on VDD inside its own block, and the clock generator slows CLK with a kit RC and keeps its internal edges near 10 ns. Stress figures are printed to 0.1 mV. Still missed at 1.9805 V after five recorded attempts (see P3).
     - stress_lv (stress bench, ff_hot), powerup_stress_lv (powerup bench, ff_hot)
   * - R7
     - At start-up with the input at 3.5 V, the lift PMOS is on and the bottom-plate reset grounds CB, so the input draws milliamps.
     - minor
     - The bottom-plate reset has a second NMOS in series, gated by LSO, and every bench clocks for 20 us before it measures.
     - startup_input_current (stress bench, ff_hot)
   * - R8
     - The feedback NMOS with its body on VSS lets go of PG above an input of 1.6 to 2.5 V.
     - minor
     - Its own p-well, first planned on CB and now on BODY (see C3).
     - vgs (ss_cold) over the whole staircase
   * - R9
     - The precharge NMOS with its body on VSS is short of drive at ss_cold.
     - minor
     - First a p-well tied to VDD with its gate on BOOT. That well forward-biased whenever CT sagged below VDD (at start-up and at low-input hold entry), so the precharge is now a substrate NMOS gated by LSO, whose VPUMP swing leaves it overdrive at ss_cold. The core no longer takes BOOT, which stays inside the pump.
     - boost_ratio and vgs (ss_cold); junction_forward (stress bench, ff_hot)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With CLK stopped for milliseconds VPUMP decays, LSO drifts down, the lift PMOS turns on while both bottom-plate reset NMOS still conduct, and the held-off input draws current to ground.
     - serious
     - A slow-falling node DLY gates a third NMOS in the reset stack, so the reset ends about 450 ns into hold and no path to VSS is left. In the revised core CB can pull EN low, and so extend the reset, only while DLY is high; DLY is raised in track, not by a low RST; and RST falls before the decaying latch can pull EN low.
     - input_leakage (leak bench, ff_hot, 40 ms with the clock stopped after 20 cycles; 17.0 nA in the CI run named in the README); the restart after such a stop (restart bench, outside CI) is open
   * - C2
     - An input that falls fast in mid-track leaves BODY above VIN, since the slow tie only protects rising inputs.
     - serious
     - Not fixed yet. A one-way fast discharge path from BODY to the lower of VIN and VOUT is needed. Until then a full-scale fall in track must last at least 1 us.
     - falling bench (falls of 1 ns, 10 ns, 100 ns and 1 us at ff_hot, commit 62feba5), run outside CI; the 1 us limit is stated in the README; open in signoff/pending
   * - C3
     - With the feedback NMOS's p-well on CB, PG pulled below CB at the first track of start-up forward-biases that well.
     - serious
     - The feedback NMOS's p-well is tied to BODY, which is 0 V until the bootstrap works, and BGND grounds BODY before HLD pulls CB low.
     - junction_forward (stress bench, from the first clock edge with the input at 3.5 V)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - THD was read from transients at ngspice's default reltol of 1e-3, which left millivolts of error in the held samples.
     - serious
     - reltol 1e-4 in the spice options of every configuration; on commit 340fca1 a run at 1e-5 moved THD at tt by 0.66 dB and the settling error by less than 1 uV (see doc/failures.rst).
     - thd at every corner, settling at ss_cold, on the converged decks
   * - R11
     - The pump's start-up forward-biased junctions by up to 1.03 V and stalled tight-tolerance runs at its first edge.
     - serious
     - Ties that hold every pump node on VDD until the first edge, a VTAP reservoir, stage 1 NMOS in the substrate, a first edge split so that each well selector is on before its node moves, and wells that keep their highest level. Runs finish from t = 0 at reltol 1e-4. The stage 2 n-well is held over VTAP by its own bootstrapped pair and lifted by a kick at the first edge, so no junction passes 0.3 V at ff_hot.
     - junction_forward (stress bench, ff_hot) and restart_forward (pump_startup bench, ff_hot), both met in the CI run named in the README; at 1.62 V and -40 C crossings some junctions still pass 0.3 V (doc/crossings.rst)
   * - R12
     - A full-scale input step in hold lifted LSO over VPUMP, putting 5.626 V across the LSO output NMOS.
     - serious
     - A 2 um keeper PMOS gated by LSOB holds LSO within about 0.1 V of VPUMP, and the lift devices are narrower (4 um and 2 um). The shifter is drawn with local latch wiring, so its charge per edge no longer pulls VPUMP under 4.2 V at ss_cold.
     - stress_hv (stress bench, ff_hot), lso_over_pump (shifter_output bench, every corner), pump_min (ss_cold)
   * - R13
     - Three mismatch seeds stalled ngspice at the pump's first edge.
     - serious
     - Both pump phases come from PCK alone, so overlapping PCK and PCKB edges no longer set the alignment latches against each other. Every seed finishes, and with VPUMP back over 4.2 V at ss_cold every seed meets the row.
     - vgs_mismatch (vgs bench, ss_cold, 8 seeds)
   * - R14
     - The sampling instant trails the CLK fall by 26 to 98 ns.
     - minor
     - Printed at every corner from a fit of the held samples. The clock generator's input RC is shortened from 60 to 40 ns, and its hold-side phases are clamped until G has fallen, which also fixed G left high when HLD rose at ss_cold.
     - aperture_delay (thd bench, every corner), gate_in_hold and body_ground_wait (thd and clkgen benches, every corner)

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - After a supply ramp from 0 V the pump's wells sit where its first edge does not expect them (0.922 V at ff_hot).
     - serious
     - Every pump node tied to VDD until the first edge.
     - powerup_pump_forward (ff_hot)
   * - P2
     - With CLK held low and LSO and LSOB both at VPUMP, the core's RST and EN pull-ups fought LSOB, drawing 14.8 uA at ff_hot.
     - serious
     - An LSOB-gated PMOS tops each pull-up, with a MIM on its series node.
     - static_idle, static_stop (ff_hot)
   * - P3
     - At 1.98 V the 1.8 V stress limit equals VDD, and the clock generator's rail-held nodes are kicked 0.1 to 0.5 mV past their rails by neighbouring edges.
     - minor
     - Not mended; stress printed to 0.1 mV and read after power-up.
     - stress_lv, powerup_stress_lv (ff_hot)
   * - P4
     - After a supply ramp TON lifts PG through C4 while the precharge brings CT only to a threshold under LSO, so PG sits 0.568 V over CT at ff_hot.
     - serious
     - An NMOS joins PG and CT until the first reset, gated by a slow inverse of EN.
     - powerup_forward (ff_hot, two ramps, clock running or later, VIN 0 or 3.5 V)
   * - P5
     - The model fixes the sampling instant, so its SNDR at 476.5625 kHz (82.2 dB) overstates the transistors, whose distortion there is much larger.
     - minor
     - The documents say so beside the figure.
     - model_sndr (stretch), read with that caveat
   * - P6
     - In a long stop VTAP decays, the pump's first-track flag leaks to mid-rail, and its inverter draws up to 16 uA at ff_hot.
     - serious
     - The flag is latched once armed and reset to idle when VTAP decays.
     - static_long_stop (ff_hot)
