# Liverail sampler

The liverail sampler is the input track-and-hold of a diagnostics-monitor SAR on SKY130. It samples 0 to 3.5 V directly from a 1.62 to 1.98 V supply, so the 3.3 V module rail and the laser-driver bias node can be read with no resistive attenuator. The sampling switch is a g5v0d10v5 NMOS in deep n-well whose gate is bootstrapped above its input by the over-supply scheme of *Switch Bootstrapping for Precise Sampling Beyond Supply Voltage* (Aksin, Al-Shyoukh and Maloberti, IEEE Journal of Solid-State Circuits, 2006, Section III). Every PMOS well is tied to its own source, the boost capacitor's bottom plate is lifted to the input through a gate that a level shifter drives from an on-chip charge pump, and the gate PMOS is turned on by a coupling capacitor and a helper NMOS, then held by a feedback NMOS. While tracking, the switch's p-well and deep n-well follow the input from below, so its threshold stays flat. In hold they are grounded, after the gate has fallen. The circuit draws no static current.

```
 CLK ─► clkgen ── TRK TRKB HLDB BGND (1.8 V) ─────────────┬──────────────┐
          │ PCK                                            ▼              ▼
          ▼                                             shifter ─LSO──► core ─VOUT─► hold 2 pF ─► SAR DAC
        pump ── VTAP (about 2 VDD), VPUMP (4.2 to 5.45 V) ─┘   LSOB        ▲
                                                              VIN (1 kohm source in benches)
```
## Results

The table below is the specification table of the `signoff run signoff/sampler.toml` that `.ci/run` made on a clean clone of commit ccccadb on 2026-12-25, with an empty HOME, in 18.3 minutes while other simulations ran beside it. Later commits change only documents, plots and comments. The core and the level shifter were simulated from their extracted layouts (Magic, capacitance only) and the clock generator, pump and hold capacitor from their schematics with estimated wire loads, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low), at reltol 1e-4. signoff labels these figures "on the schematic" because three blocks are schematics; the status column below says which blocks were extracted. The model's rows come from the model (`model/sampler_model.py`), whose parameters come from block runs on the same netlists. The run ended in SIGNOFF OPEN, with the 1.8 V stress from the operating point and after a power-up, the shifter's charge per edge and the planted p-well fault on the pending list, and .ci/run passed. The planted gate-PMOS well fault was caught by junction_forward. The same run signed off the drawn core and shifter in their own configurations (SIGNOFF PASS: DRC clean, LVS match, one row each, and the planted layout slip caught by LVS). The stress deck of this run, and its powerup deck with the 100 us ramp, the clock 10 us later and VIN at 0 V, read the same 1.9805 V at reltol 1e-5 (outside CI, same netlists). On commit 340fca1 the thd testbench at tt moved by 0.66 dB and the settling error by less than 1 uV between reltol 1e-4 and 1e-5, and on commit 1a41425 the model's staircase run moved its THD by 0.22 dB (runs outside CI, see doc/failures.rst). The thd and settle decks of this CI run were rerun outside CI at reltol 1e-5. THD read -84.01, -82.22 and -81.87 dB at tt, ss_cold and ff_hot, 0.36, 0.33 and 0.51 dB from the table, so the table's THD figures are shown converged, and the settling error read 0.287 mV, as at 1e-4.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the held samples, 0.1 to 3.5 V at 54.6875 kHz through 1 kohm, 128 samples at 1 MS/s | at most -62 | -81.358 | dB | ff_hot | -84.367 | -81.358 | met, core and shifter extracted |
| THD of the held samples at typical | at most -62 | -84.367 | dB | tt | -84.367 | -84.367 | met, core and shifter extracted |
| Switch gate-source voltage while tracking, least over 0 to 3.5 V | at least 1.3 | 1.431 | V | ss_cold | 1.431 | 1.431 | met, core and shifter extracted |
| Switch gate-source voltage while tracking, under mismatch | at least 1.3 | 1.4299 | V | ss_cold sample 1 | 1.4299 | 1.4316 | met, core and shifter extracted |
| Share of the boost capacitor's voltage that reaches the gate, least over 0 to 3.5 V | at least 0.85 | 0.8676 |  | ff_hot | 0.8676 | 0.8901 | met, core and shifter extracted |
| Highest voltage across any two terminals of a 1.8 V device | at most 1.98 | 1.9805 | V | ff_hot | 1.9805 | 1.9805 | missed, core and shifter extracted |
| Highest voltage across any two terminals of a 5 V device | at most 5.5 | 5.3542 | V | ff_hot | 5.3542 | 5.3542 | met, core and shifter extracted |
| Largest forward bias of any junction | at most 0.3 | 0.2842 | V | ff_hot | 0.2842 | 0.2842 | met, core and shifter extracted |
| Input pin current with the switch held off at 3.5 V | at most 50 | 30.041 | nA | ff_hot | 30.041 | 30.041 | met, core and shifter extracted |
| Track-phase error after a 0 to 3.5 V step | at most 0.85 | 0.287 | mV | ss_cold | 0.287 | 0.287 | met, core and shifter extracted |
| Average supply current at 1 MS/s | at most 20 | 10.979 | uA | tt | 10.979 | 10.979 | met, core and shifter extracted |
| Pump output while the level shifter switches | at least 4.2 | 4.3054 | V | ss_cold | 4.3054 | 4.3054 | met, core and shifter extracted |
| Pump start-up, from the first clock edge | at most 20 | 12.359 | us | ss_cold | 9.3078 | 12.359 | met, core and shifter extracted |
| Model THD of the test signal | at most -62 | -84.762 | dB | tt | -84.762 | -84.762 | met, core and shifter extracted |
| Model SNDR at 476.5625 kHz, long record | at least 62 | 81.647 | dB | tt | 81.647 | 81.647 | met, core and shifter extracted (stretch); the model takes the sampling instant as fixed, and on the transistors the distortion at 476.5625 kHz is much larger than the model's, so this figure overstates the circuit's SNDR |
| Hold feedthrough of a full-scale 476.5625 kHz input | at most -66 | -54.89 | dB | ff_hot | -54.89 | -54.89 | missed, core and shifter extracted (stretch) |
| Highest switch gate voltage while holding | at most 0.2 | 0.0007831 | V | ff_hot | 0.00025429 | 0.0007831 | met, core and shifter extracted |
| Highest pump output | at most 5.45 | 5.3209 | V | ff_hot | 5.3209 | 5.3209 | met, core and shifter extracted |
| Input current averaged over start-up with the input at 3.5 V | at most 10 | 2.4922 | uA | ff_hot | 2.4922 | 2.4922 | met, core and shifter extracted |
| Largest forward bias in the pump on restart after 3 ms with the clock stopped | at most 0.3 | 0.2127 | V | ff_hot | 0.2127 | 0.2127 | met, core and shifter extracted |
| Largest forward bias of any junction once VDD is up, after a ramp from 0 V with the clock started 10 us later or running, the input at 0 V or 3.5 V | at most 0.3 | 0.288 | V | ff_hot clock_wait=10u ramp=1u vin=0 | 0.2612 | 0.288 | met, core and shifter extracted |
| Highest voltage across any two terminals of a 1.8 V device once VDD is up, after the same ramps | at most 1.98 | 1.9805 | V | ff_hot clock_wait=10u ramp=100u vin=0 | 1.9805 | 1.9805 | missed, core and shifter extracted |
| Largest forward bias in the pump once VDD is up, after the same ramps | at most 0.3 | 0.2847 | V | ff_hot clock_wait=10u ramp=100u vin=0 | 0.2601 | 0.2847 | met, core and shifter extracted |
| VDD current with CLK held low after a power-up, before the first clock | at most 0.1 | 0.01982 | uA | ff_hot | 0.01982 | 0.01982 | met, core and shifter extracted |
| VDD current at the end of a 40 ms stop in hold with the input at 3.5 V | at most 0.1 | 0.010924 | uA | ff_hot | 0.010924 | 0.010924 | met, core and shifter extracted |
| Largest 10 ms mean of VDD current through a 0.5 s stop in hold with the input at 3.5 V | at most 0.1 | 0.03004 | uA | ff_hot | 0.03004 | 0.03004 | met, core and shifter extracted |
| LSO over VPUMP in hold while full-scale input steps kick the lift PMOS | at most 200 | 80.732 | mV | ff_hot | 75.57 | 80.732 | met, core and shifter extracted |
| Charge the level shifter takes from VPUMP on the hold edge | at most 0.2 | 0.36949 | pC | ff_hot | 0.29765 | 0.36949 | missed, core and shifter extracted |
| Sampling instant after the clock fall, from a fit of the held samples | at most 100 | 86.23 | ns | ss_cold | 23.74 | 86.23 | met, core and shifter extracted |
| Non-overlap from the fall of TRK to the rise of HLD | at least 2 | 31.18 | ns | ff_hot | 31.18 | 52.7 | met, core and shifter extracted |
| Non-overlap from the fall of HLD to the rise of TRK | at least 2 | 6.95 | ns | ss_cold | 6.95 | 20.54 | met, core and shifter extracted |
| Rise of BGND after the switch gate has fallen | at least 5 | 21.08 | ns | ff_hot | 21.08 | 30.78 | met, core and shifter extracted |
| Model THD of the test signal at each corner, beside the transistors' thd | at most -62 | -80.351 | dB | ff_hot | -84.762 | -80.351 | met, core and shifter extracted |

The datasheet (doc/datasheet.rst) gives these figures per corner for an integrator, and doc/crossings.rst gives the crossings of the ranges.

## Blocks and ports

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/sampler.spice` joins them. The core and the level shifter are drawn by short Magic scripts (`layout/core.tcl`, `layout/shifter.tcl`, with the shared helpers in `layout/draw.tcl`) from the kit's device generators, and their schematics carry no estimated wire loads, since their extractions supply them.

| Block | Ports | Devices |
|---|---|---|
| clkgen | CLK TRK TRKB HLD HLDB BGND PCK PCKB VDD VSS | 1.8 V MOS, kit poly resistors and MIM |
| pump | PCK PCKB VTAP VPUMP BOOT VDD VSS | g5v0d10v5, cap_mim_m3_1; BOOT, its stage 1 flying node, is no longer used outside it |
| shifter | TRK TRKB LSO LSOB VTAP VPUMP VDD VSS | g5v0d10v5 |
| core | VIN VOUT TRK HLDB BGND LSO LSOB VDD VSS | g5v0d10v5, cap_mim_m3_1 |
| hold | VOUT VSS | cap_mim_m3_1, 2 pF |

The top level `sampler` has the ports below. CLK high is track (250 ns of each 1 us at 1 MS/s). The clock generator's HLD output is not used by the core, which takes its hold timing from HLDB.

| Port | Direction | Level |
|---|---|---|
| VIN | input | 0 to 3.5 V |
| VOUT | output | the held sample, loaded by the SAR's DAC (0.5 pF in the testbenches) |
| CLK | input | 0 to VDD |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate |

## Commands

| Command | What it does |
|---|---|
| `make sim` | runs the THD testbench at tt and prints its figures |
| `make layout` | draws the core and the level shifter into build/layout/ |
| `make test` | runs the unit tests of the measurement scripts, draws the layouts, then `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make -j N -k crossings` | runs the clock generator, pump, vgs, settle and stress benches at the crossing corners of `benches/crossings.toml`, N crossings at once, outside CI; `CROSSING_BENCHES`, `CROSSING_FLAGS` (for example `--samples 0`) and `CROSSING_JOBS` narrow a run, and `scripts/crossings_table.py` turns the runs into doc/crossings.rst |
| `make plots` | draws the datasheet's plots into doc/plots/ from a sign-off run's folder (`RUN=`, default build/signoff/sampler) and the two layouts (KLayout's Python, `$PYTHON_EXE`) |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the SKY130 kit under `PDK_ROOT`. Only a `signoff run` whose last line reads `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`, the list of open items that CI prints. `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

## Testbenches

The testbenches in `benches/` are plain ngspice decks that drive the whole circuit through a 1 kohm source, clock it through 1 kohm with 1 ns edges, load VOUT with a 0.5 pF kit MIM, and clock for 20 us before they measure. The powerup and static testbenches ramp the supply themselves, so their clock comes from a kit buffer instead, on VDD in powerup and on a supply of its own in static, so that static reads the sampler's current alone. Measurements that ngspice cannot make itself are Python scripts in `scripts/`, run as each bench's post step: the spectrum of the held samples (`held_thd.py`), the gate drive over a staircase (`gate_drive.py`) and the device stress over every terminal pair and junction of the flattened netlist (`stress.py`, printed to 0.1 mV).

| Testbench | Stimulus | Figures |
|---|---|---|
| thd | 0.1 to 3.5 V sine at 54.6875 kHz, 128 samples read 10 ns before each track | thd_db, aperture_ns, idd_ua, g_hold_max_v |
| vgs | staircase 0 to 3.5 V, one level a sample, read at the end of each track | vgs_min_v, boost_ratio_min |
| stress | 3.5 V from the first clock edge, full-scale steps both ways at track edges, then the sine | lv_max_v, hv_max_v, forward_max_v, iin_startup_ua |
| leak | 0 V sampled, input to 3.5 V, CLK held low for 40 ms while VPUMP decays | iin_na (the peak), iin_mean_na |
| static | every node from 0 V, VDD ramped in 10 us with CLK held low and VIN at 1.5 V, 20 clocks from 60 us, VIN stepped to 3.5 V in hold, then CLK held low for 40 ms; the clock buffer on its own supply | idle_ua (VDD current 50 to 60 us), stop_ua (the last millisecond of the stop) |
| stop | as static, but CLK held low for 0.5 s; the VDD current's mean over every 10 ms window of the stop, 1 ms apart | stop_max10_ua (the largest of those means), end_ua (the last millisecond) |
| settle | 0 V sampled, step to 3.5 V in hold | error_mv at the next CLK fall |
| pump | whole circuit from the first clock edge | vpump_min_v, vpump_max_v, settle_us |
| feedthrough | 476.5625 kHz full-scale sine in hold | feedthrough_db |
| pump_startup | whole circuit from t = 0, 20 clocks, 3 ms in hold, 10 more clocks; the pump's junctions read by `junction_windows.py` | startup_forward_v, restart_forward_v, their lowest nodes and 5 V stress |
| powerup | every node from 0 V, VDD ramped from 0 in 100 us or 1 us with CLK held low and driven by a kit `sky130_fd_sc_hd__buf_2` on VDD, the first CLK rise 10 us after VDD is up or 1 us before, VIN at 0 V or 3.5 V; every junction and device read by `junction_windows.py` from the moment VDD has settled | powered_forward_v and powered_lv_max_v (the whole sampler), pump_forward_v (the pump alone), their lowest nodes and 5 V stress |
| shifter_output | full-scale steps in hold and at track starts, VPUMP through an ammeter | lso_over_vpump_mv, q_track_pc, q_hold_pc, the TRK to LSO delays |
| clkgen | input at 3.5 V, phases read after 20 us | gap_hold_ns, gap_track_ns, bgnd_wait_ns, gate_delay_ns |
| falling | full-scale falls in mid-track of 1 ns, 10 ns, 100 ns and 1 us, read by `junction_windows.py` | fall_*_forward_v (run outside CI, as no row uses it) |
| restart | 0 V sampled, input to 3.5 V, CLK held low for 40 ms, then 30 more clocks; every junction read by `junction_windows.py` | iin_stop_na, restart_error_mv, stop_forward_v, restart_forward_v (run outside CI, as no row uses it) |
| model | command bench: `model/sampler_model.py` runs its block decks (`model/decks/`) at the corner through the sign-off netlist and predicts THD and SNDR | thd_db, sndr_db, the model's parameters |

All transients use gear integration at reltol 1e-4. The leak, static and restart testbenches cap the step at 0.5 us through their 40 ms stops, so the level shifter's latch letting go is resolved; at a 10 us cap one step across it showed a reset that a 0.2 us cap does not. The stop testbench caps the step at 5 us through its half-second stop, and a 1 us cap moved its figure by 0.3% at ff_hot (commit ccccadb, outside CI, schematic pump with the core and shifter extracted). The trapezoidal method stalled for minutes while the level shifter's latch resolved during pump start-up, and the default reltol of 1e-3 left millivolts of error in the held samples (on commit 340fca1 THD at tt moved by 0.66 dB and the settling error by less than 1 uV between 1e-4 and 1e-5, see doc/failures.rst).

## Operating limits

A full-scale fall of the input during track must take at least 1 us. Faster falls leave the switch's p-well above VIN: at ff_hot a 100 ns fall forward-biases it by 0.445 V, and 10 ns and 1 ns falls by 0.538 and 0.557 V, while with a 1 us fall no core junction passes 0.192 V (`signoff sim signoff/sampler.toml falling --corner ff_hot` on commit 62feba5, extracted core and shifter, outside CI).

You may stop the clock in hold for as long as you like. VPUMP then decays, and after about 18 ms at ff_hot the level shifter's latch lets go, but the core's bottom-plate reset stays off, and the input draws no more than the leak testbench's peak in the CI run named under Results. Once VTAP has decayed to about a threshold over VDD, about 26 ms into the stop at ff_hot and 0.36 s at tt (stop testbench, the runs named below), the pump returns to its power-up state, with every node tied to VDD, and the next clock starts it as after a power-up. With the clock held low, in hold or before the first clock after a power-up, the sampler draws about 0.02 uA from VDD at ff_hot, and no 10 ms of a 0.5 s stop in hold averages more than about 0.03 uA (static and stop testbenches in the same run). At tt no 10 ms of a 1.5 s stop averages more than 0.0096 uA, and the stop ends at 0.00027 uA (stop testbench run to 1.5 s on commit ccccadb, outside CI, schematic pump with the core and shifter extracted). At tt the supply ramp leaves a latch node of the level shifter near 0.7 V with nothing to drive it until the first clock, so the sampler draws 0.18 uA 50 us after the ramp, falling to 3.8 nA at 1 ms as the node leaks down (static testbench run to 3 ms on commit f4cdf92, extracted core and shifter, outside CI).

A restart after a 3 ms stop is checked by the pump_startup testbench and keeps every pump junction within 0.3 V. After a 40 ms or a 0.5 s stop at ff_hot the pump restarts from its power-up state, and no junction passes 0.284 V (restart testbench with its 40 ms stop and lengthened to 0.5 s, on commit ccccadb, outside CI, schematic pump with the core and shifter extracted). Between the two, before the pump has returned to its power-up state, the first edge of a restart forward-biases a junction in the pump by 0.862 V at ff_hot after a 20 ms stop (restart testbench shortened to 20 ms, commit ccccadb, outside CI, schematic pump with the core and shifter extracted), so you should not restart the clock after a stop of 3 ms to 26 ms at ff_hot, or up to 0.36 s at tt, with this revision. That case stands in `signoff/pending`.

After a supply ramp from 0 V in 1 us or 100 us, the pump ties its nodes to VDD until the first clock edge, and the core joins the gate PMOS's gate to its well until its first reset, so at ff_hot no junction passes 0.3 V once VDD is up, with the clock running through the ramp or started 10 us later and VIN at 0 V or 3.5 V (powerup testbench in the CI run named under Results). After a 1 us ramp at tt and ss_cold the clock generator's PCK, low until VDD passes about 1.1 V, starts the pump early and its junctions reach 1.08 V (powerup testbench on commit c32116f, outside CI, schematic pump with the core and shifter extracted), so that case stands in `signoff/pending`.

## Open items

`signoff/pending` lists every row that is not met, with the figure reached, and every part that is not finished: the shifter's charge per hold edge, the 1.8 V stress of the clock generator from the operating point and after a power-up, the planted p-well fault, which the design tolerates, the failures at the crossings, the restart after a clock stop that ends before the pump has returned to its power-up state, the pump after a fast supply ramp at tt and ss_cold, its first hold edge at ss_cold, and the falling-input case of the design review (`doc/design_review.rst`). `doc/failures.rst` keeps the design failures met so far, with their causes and fixes.
