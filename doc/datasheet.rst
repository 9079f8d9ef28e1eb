Liverail sampler
================

The liverail sampler is the input track-and-hold of a diagnostics-monitor SAR on SKY130. It samples 0 to 3.5 V directly from a 1.62 to 1.98 V supply at 1 MS/s, so you can read the 3.3 V module rail and the laser-driver bias node with no resistive attenuator in front of the converter. The sampling switch is a g5v0d10v5 NMOS in deep n-well whose gate is bootstrapped above its input by the over-supply scheme of *Switch Bootstrapping for Precise Sampling Beyond Supply Voltage* (Aksin, Al-Shyoukh and Maloberti, IEEE Journal of Solid-State Circuits, 2006, Section III). Every PMOS well is tied to its own source, so no well diode conducts into the supply when the input rises above VDD. The circuit draws no static current.

Design
------

.. code-block:: text

    CLK --> clkgen --- TRK TRKB HLDB BGND (1.8 V) ----------+--------------+
             | PCK                                           v              v
             v                                            shifter --LSO--> core --VOUT--> hold 2 pF --> SAR DAC
           pump --- VTAP (about 2 VDD), VPUMP (4.2 to 5.45 V) -+    LSOB          ^
                                                                       VIN (through the source impedance)

The clock generator splits CLK into 1.8 V track and hold phases with non-overlap gaps, and it holds the hold-side phases until the switch gate has fallen. The two-stage charge pump makes VPUMP, near 2.4 VDD, and a tap VTAP near 2 VDD that biases the level shifter's cascodes. The level shifter turns TRK into LSO and LSOB, which swing from 0 to VPUMP. In the core, the boost capacitor C3 is precharged to VDD in hold by a substrate NMOS gated by LSO. In track its bottom plate is lifted to VIN by a PMOS gated by LSO, and the gate PMOS joins its top plate to the switch gate G. The switch's p-well and deep n-well (BODY) follow the input from below through a slow tie while tracking, and are grounded in hold after G has fallen. At the end of track a turn-on capacitor kicks the gate PMOS off before G is discharged, so the boost capacitor keeps its charge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - VIN
     - input
     - 0 to 3.5 V
   * - VOUT
     - output
     - held sample on the 2 pF hold capacitor; the testbenches load it with 0.5 pF for the SAR's DAC
   * - CLK
     - input
     - 0 to VDD, high for track (250 ns of each 1 us at 1 MS/s)
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Sample rate
     - 1 MS/s, track for 250 ns of each period
   * - Input
     - 0 to 3.5 V through a source of about 1 kohm
   * - Input slew in track
     - a full-scale fall must take at least 1 us (see Special cases)
   * - Start-up
     - clock for 20 us before the first sample that counts

Electrical characteristics
--------------------------

The figures below come from the `signoff run signoff/sampler.toml` that `.ci/run` made on a clean clone of commit ccccadb on 2026-12-25 (the run named in the README), at ss_cold (ss, 1.62 V, -40 C, R and C high), tt (1.8 V, 27 C) and ff_hot (ff, 1.98 V, 85 C, R and C low). "Extracted" means the core and the level shifter were simulated from their extracted layouts and the clock generator, pump and hold capacitor from their schematics; "model" means the Python model. Rows that the specification judges at one corner were run at that corner only. The test signal is a 0.1 to 3.5 V sine at 54.6875 kHz through 1 kohm, 128 samples at 1 MS/s. The noise is an estimate from kT/C and .noise, since ngspice's transient devices are silent. The run's thd decks, rerun at reltol 1e-5 outside CI on the same netlists, read -84.01, -82.22 and -81.87 dB at tt, ss_cold and ff_hot, within 0.51 dB of the table, and its settling deck read 0.287 mV, as at 1e-4, so those figures are shown converged.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - ss_cold
     - tt
     - ff_hot
     - Limit
     - From
   * - THD of the held samples
     - dB
     - -82.545
     - -84.367
     - -81.358
     - at most -62
     - extracted
   * - THD of the held samples, model
     - dB
     - -83.085
     - -84.762
     - -80.351
     - at most -62
     - model
   * - Gate drive while tracking, least
     - V
     - 1.431
     - not run
     - not run
     - at least 1.3
     - extracted
   * - Boost ratio, least
     - -
     - 0.8901
     - 0.8791
     - 0.8676
     - at least 0.85
     - extracted
   * - Settling error after a 0 to 3.5 V step
     - mV
     - 0.287
     - not run
     - not run
     - at most 0.85
     - extracted
   * - Supply current at 1 MS/s
     - uA
     - not run
     - 10.97942
     - not run
     - at most 20
     - extracted
   * - Aperture delay after the CLK fall
     - ns
     - 86.23
     - 44.05
     - 23.74
     - at most 100 (project's own)
     - extracted
   * - VPUMP, least
     - V
     - 4.305363
     - not run
     - not run
     - at least 4.2
     - extracted
   * - VPUMP, greatest
     - V
     - not run
     - not run
     - 5.320945
     - at most 5.45
     - extracted
   * - Pump start-up
     - us
     - 12.35897
     - 10.30933
     - 9.30777
     - at most 20
     - extracted
   * - G in hold, highest
     - V
     - 0.0002542908
     - 0.0004384726
     - 0.0007831046
     - at most 0.2
     - extracted
   * - 1.8 V device stress
     - V
     - not run
     - not run
     - 1.9805
     - at most 1.98
     - extracted
   * - 5 V device stress
     - V
     - not run
     - not run
     - 5.3542
     - at most 5.5
     - extracted
   * - Junction forward bias
     - V
     - not run
     - not run
     - 0.2842
     - at most 0.3
     - extracted
   * - Junction forward bias after a power-up, pump
     - V
     - not run
     - not run
     - 0.2847
     - at most 0.3
     - extracted
   * - Junction forward bias after a power-up, whole sampler
     - V
     - not run
     - not run
     - 0.288
     - at most 0.3
     - extracted
   * - 1.8 V device stress after a power-up
     - V
     - not run
     - not run
     - 1.9805
     - at most 1.98
     - extracted
   * - VDD current, CLK low after a power-up
     - uA
     - not run
     - not run
     - 0.01981997
     - at most 0.1 (project's own)
     - extracted
   * - VDD current, end of a 40 ms stop in hold
     - uA
     - not run
     - not run
     - 0.01092427
     - at most 0.1 (project's own)
     - extracted
   * - VDD current, largest 10 ms mean in a 0.5 s stop in hold
     - uA
     - not run
     - not run
     - 0.03003989
     - at most 0.1 (project's own)
     - extracted
   * - Input current, switch off, clock stopped
     - nA
     - not run
     - not run
     - 30.04085
     - at most 50
     - extracted
   * - Hold feedthrough at 476.5625 kHz
     - dB
     - not run
     - not run
     - -54.89026563
     - at most -66 (stretch)
     - extracted
   * - SNDR at 476.5625 kHz, 4096 samples, model
     - dB
     - not run
     - 81.647
     - not run
     - at least 62 (stretch)
     - model, which overstates the circuit's SNDR (see Model)

.. image:: plots/spectrum_tt.png
   :width: 500

.. image:: plots/gate_drive.png
   :width: 500

.. image:: plots/pump_startup.png
   :width: 500

The plots are drawn by `make plots` (scripts/plots.py and scripts/layout_png.py) from the CI run above.

Timing
------

The held sample is taken a fixed aperture delay after the CLK fall, while G falls through the switch's threshold. The SAR must start its conversion after that instant. The delay below is fitted to the held samples of the thd testbench (offset, gain and phase of the test sine) in the CI run named above.

At 1.62 V, slow, -40 C the sampling instant trails the CLK fall by 86.2 ns, at tt by 44.0 ns and at 1.98 V, fast, 85 C by 23.7 ns.

Supply current at 1 MS/s is 10.8 uA at tt (thd testbench, CI run above).

Model
-----

`model/sampler_model.py` predicts a held sample as the input at the sampling instant, delayed by the track-mode time constant at that input, plus the static error of one sample, plus hold feedthrough, plus noise::

    v_held = x(t - (R_source + R_on(x)) C_hold) + e(x) + a (x(t_read) - x(t)) + n

Its parameters come from block runs that it makes at each corner through the sign-off netlist (extracted core and shifter): a staircase of 69 DC levels from 0.1 to 3.5 V gives the static error e(x) after BGND has risen, and the gate and body voltages at the end of each track; a DC run of the switch's own devices at those voltages gives R_on(x); an AC run of the held node gives C_hold; a hold-mode run with a full-scale 476.5625 kHz input gives the feedthrough a. The noise n is kT/C from C_hold, with a fixed seed. A `.noise` run of the track network is printed beside it as an estimate from .noise; the kit's fully-on g5v0d10v5 can make that figure read low.

At tt the model gives -84.76 dB against the transistors' -84.37 dB, 0.39 dB apart, and 81.6 dB of SNDR at 476.5625 kHz. The model takes the sampling instant as fixed, and on the transistors the distortion at 476.5625 kHz is much larger than the model's, so this figure overstates the circuit's SNDR. Its parameters at tt were an on-resistance of 153 to 179 ohm over the input range, 2.54 pF on the held node, feedthrough of -56.0 dB and a kT/C noise of 40.4 uV rms (an estimate; .noise gave 39.1 uV). Its THD was -83.04 dB at ss_cold and -81.58 dB at ff_hot, against -82.40 and -80.79 dB on the transistors.

.. image:: plots/held_error.png
   :width: 500

The planted p-well fault (`tests/faults/pwell_grounded_in_track.patch`, the body tie taken to VSS in the schematic and the layout) moves the model's THD at tt to -72.13 dB (CI run above), and the transistors give -72.2 dB with the same patch (thd testbench at tt on commit 3c3fe76, extracted core and shifter, outside CI). The model follows the faulty circuit to within 1 dB, but both stay inside the -62 dB limit, because the switch's gate drive and width keep its on-resistance between 157 and 644 ohm even with its p-well grounded. The fault is therefore not caught by model_thd_tt, and it stands in signoff/pending.

Special cases
-------------

**Falling input in track.** BODY follows VIN only from below, so an input that falls fast while the switch tracks leaves BODY above VIN. At ff_hot a full-scale fall through 1 kohm forward-biases the p-well against VIN by 0.557 V in 1 ns, 0.538 V in 10 ns and 0.445 V in 100 ns, while with a 1 us fall no core junction passes 0.192 V (falling testbench on commit 62feba5, extracted core and shifter, outside CI). You must keep full-scale falls in track to 1 us or slower.

**Clock stopped.** You may hold CLK low in hold for as long as you like. The pump's output decays, and after about 18 ms at ff_hot the level shifter's latch lets go. The core's bottom-plate reset ends early in each hold and is not armed again by the input once it has ended, and the reset buffer falls before the decaying latch can re-arm it, so no path from VIN to ground opens. The leak testbench (CLK low for 40 ms, VIN at 3.5 V) gives the peak input current in the table above; the rest of that peak is displacement current of the core's sense logic when the latch lets go. Once VTAP has decayed to about a threshold over VDD, about 26 ms into the stop at ff_hot and 0.36 s at tt (stop testbench, the runs named below), the pump's first-track flag is released and the pump returns to its power-up state, with every node tied to VDD. The sampler then draws 0.011 uA from VDD at ff_hot, and no 10 ms of a 0.5 s stop averages more than 0.030 uA (stop testbench, CI run above). At tt no 10 ms of a 1.5 s stop averages more than 0.0096 uA (stop testbench run to 1.5 s on commit ccccadb, outside CI, schematic pump with the core and shifter extracted). After a 3 ms stop the pump restarts with every junction within 0.3 V (pump_startup testbench), and after a 40 ms or 0.5 s stop it starts as after a power-up, within 0.284 V at ff_hot (restart testbench on commit ccccadb, outside CI, schematic pump with the core and shifter extracted). A restart between the two, before the pump has returned to its power-up state, forward-biases a junction in the pump by 0.862 V at ff_hot after a 20 ms stop (restart testbench shortened to 20 ms, commit ccccadb, outside CI, schematic pump with the core and shifter extracted), so you should not restart the clock after a stop of 3 ms to 26 ms at ff_hot, or up to 0.36 s at tt, with this revision.

**Start-up.** VPUMP settles within 12.4 us of the first clock edge at every corner (pump testbench, CI run above), and the input draws 2.49 uA on average over start-up with VIN at 3.5 V (stress testbench, ff_hot). From the operating point on, no junction is forward-biased by more than 0.284 V at ff_hot (stress testbench).

With CLK held low after a 10 us supply ramp, the sampler draws 0.020 uA at ff_hot 50 to 60 us after the ramp (static testbench, CI run above), and 0.0012 uA at ss_cold (static testbench on commit f4cdf92, outside CI). At tt it draws 0.18 uA then, because the ramp leaves a latch node of the level shifter near 0.7 V with nothing to drive it until the first clock, and the current falls to 3.8 nA at 1 ms and 0.31 nA at 3 ms as that node leaks down (static testbench run to 3 ms on commit f4cdf92, outside CI).

Until the first clock edge the pump ties each of its nodes to VDD, so at ff_hot it starts after a power-up as it does from the operating point. Until the first reset has run, an NMOS in the core joins the gate PMOS's gate PG to its well CT, which TON's rise with the supply would otherwise leave up to 0.568 V apart. After VDD ramps from 0 V in 1 us or 100 us, with the first CLK rise 10 us after VDD is up or 1 us before and VIN at 0 V or 3.5 V, no junction of the sampler is forward-biased by more than 0.288 V at ff_hot once VDD is up, and no pump junction by more than 0.285 V (powerup testbench, CI run above). At tt and ss_cold the pump stays within 0.262 V after a 100 us ramp, but after a 1 us ramp the clock generator holds PCK low until VDD passes about 1.1 V, the pump takes that for its first track, and its junctions reach 1.08 V (powerup testbench on commit c32116f, outside CI, schematic pump with the core and shifter extracted). A 1 us supply ramp is therefore shown safe at ff_hot only. At 1.62 V and -40 C some junctions still reach 0.33 to 0.39 V (doc/crossings.rst).

Drawn cells
-----------

The core and the level shifter are drawn by Magic scripts (`layout/core.tcl`, `layout/shifter.tcl`) from the kit's device generators, DRC clean and LVS matched in the CI run above. The core takes 18,401 um2 (boost capacitor, hold-side MIMs and the deep n-wells included) and the shifter 576.6 um2. The clock generator, pump and hold capacitor are not drawn; they are simulated from their schematics with estimated wire loads.

.. image:: plots/core_layout.png
   :width: 600

.. image:: plots/shifter_layout.png
   :width: 600

Not met or not run
------------------

- The level shifter takes 0.369 pC from VPUMP per hold edge at ff_hot, against the project's 0.2 pC; the core's LSO load alone takes about 0.215 pC.
- Hold feedthrough (a stretch row): -54.9 dB against -66 dB.
- The planted p-well fault moves THD only to about -72 dB, on the model and on the transistors, so model_thd_tt does not catch it.
- At the crossings (doc/crossings.rst) the junction row fails at three 1.62 V crossings and at ff 1.98 V -40 C (0.33 to 0.39 V), the 1.8 V stress reads 1.981 V at three 1.98 V crossings, and the 5 V stress reaches 5.5001 V at ff 1.98 V 85 C with R and C high. The crossings were run without mismatch samples.
- A restart after a stop of 3 ms up to the pump's return to its power-up state (about 26 ms at ff_hot) forward-biases a pump junction by 0.862 V at ff_hot after 20 ms (restart testbench on commit ccccadb, outside CI, schematic pump with the core and shifter extracted).
- From the operating point at ss_cold, the pump's first hold edge forward-biases VDD over hn by 0.309 V (pump_startup testbench on commit ccccadb, outside CI, schematic pump with the core and shifter extracted).
- After a 1 us supply ramp at tt and ss_cold the pump's junctions reach 1.08 V (powerup testbench on commit c32116f, outside CI).
- The 1.8 V stress reads 1.9805 V at ff_hot, from the operating point and after a power-up, against 1.98 V. Nodes of the clock generator are kicked about 0.5 mV past a rail by neighbouring edges, and the stress and powerup decks of the CI run above read 1.9805 V at reltol 1e-5 too (outside CI, same netlists). The best attempt on the clock generator reached 1.9802 V and was not adopted (doc/failures.rst).
- A full-scale input fall in track faster than 1 us forward-biases the switch's p-well (falling testbench, outside CI).
- The area targets (about 4000 um2 for the core, 600 um2 for the shifter) are met by the shifter only.
