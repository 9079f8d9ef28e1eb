# Liverail sampler

The liverail sampler is the input track-and-hold of a diagnostics-monitor SAR on SKY130. It samples 0 to 3.5 V directly from a 1.62 to 1.98 V supply, so the 3.3 V module rail and the laser-driver bias node can be read with no resistive attenuator. The sampling switch is a g5v0d10v5 NMOS in deep n-well whose gate is bootstrapped above its input by the over-supply scheme of *Switch Bootstrapping for Precise Sampling Beyond Supply Voltage* (Aksin, Al-Shyoukh and Maloberti, IEEE Journal of Solid-State Circuits, 2006, Section III). Every PMOS well is tied to its own source, the boost capacitor's bottom plate is lifted to the input through a gate that a level shifter drives from an on-chip charge pump, and the gate PMOS is turned on by a coupling capacitor and a helper NMOS, then held by a feedback NMOS. While tracking, the switch's p-well and deep n-well follow the input from below, so its threshold stays flat. In hold they are grounded, after the gate has fallen. The circuit draws no static current.

```
 CLK ─► clkgen ── TRK HLDB BGND (1.8 V) ─────────────────┬──────────────┐
          │ PCK PCKB                                       ▼              ▼
          ▼                                             shifter ─LSO──► core ─VOUT─► hold 2 pF ─► SAR DAC
        pump ── VTAP (about 2 VDD), VPUMP (4.2 to 5.45 V) ─┘   LSOB        ▲  ▲
          └──────────────────── BOOT ─────────────────────────────────────┘  │
                                                              VIN (1 kohm source in benches)
```

## Results

The table below is the specification table of the `signoff run signoff/sampler.toml` that `.ci/run` made on a clean clone of commit 641cbb4 on 2026-12-24. A second clean-clone run on the following commit, which changed only documents and the reasons in `signoff/pending`, gave the same verdict. Every figure comes from the schematic (the five blocks as transistors with estimated wire loads, nothing extracted), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V, 85 C, R and C low). The verdict was SIGNOFF OPEN: every miss stands in `signoff/pending`. The gate drive under mismatch is not measured because three of its eight seeds stall ngspice, and the model's rows wait for the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of the held samples, 0.1 to 3.5 V at 54.6875 kHz through 1 kohm, 128 samples at 1 MS/s | at most -62 | -60.511 | dB | ff_hot | -73.516 | -60.511 | missed on the schematic |
| THD of the held samples at typical | at most -62 | -66.669 | dB | tt | -66.669 | -66.669 | met on the schematic |
| Switch gate-source voltage while tracking, least over 0 to 3.5 V | at least 1.3 | 1.4336 | V | ss_cold | 1.4336 | 1.4336 | met on the schematic |
| Switch gate-source voltage while tracking, under mismatch | at least 1.3 |  | V |  |  |  | not measured |
| Share of the boost capacitor's voltage that reaches the gate, least over 0 to 3.5 V | at least 0.85 | 0.8849 |  | ss_cold | 0.8849 | 0.9038 | met on the schematic |
| Highest voltage across any two terminals of a 1.8 V device | at most 1.98 | 1.98 | V | ff_hot | 1.98 | 1.98 | met on the schematic |
| Highest voltage across any two terminals of a 5 V device | at most 5.5 | 5.626 | V | ff_hot | 5.626 | 5.626 | missed on the schematic |
| Largest forward bias of any junction | at most 0.3 | 1.029 | V | ff_hot | 1.029 | 1.029 | missed on the schematic |
| Input pin current with the switch held off at 3.5 V | at most 50 | 1.4663 | nA | ff_hot | 1.4663 | 1.4663 | met on the schematic |
| Track-phase error after a 0 to 3.5 V step | at most 0.85 | 0.06 | mV | ss_cold | 0.06 | 0.06 | met on the schematic |
| Average supply current at 1 MS/s | at most 20 | 7.822 | uA | tt | 7.822 | 7.822 | met on the schematic |
| Pump output while the level shifter switches | at least 4.2 | 4.2888 | V | ss_cold | 4.2888 | 4.2888 | met on the schematic |
| Pump start-up, from the first clock edge | at most 20 | 13.366 | us | ss_cold | 10.283 | 13.366 | met on the schematic |
| Model THD of the test signal | at most -62 |  | dB |  |  |  | not measured |
| Model SNDR at 476.5625 kHz, long record | at least 62 |  | dB |  |  |  | not measured (stretch) |
| Hold feedthrough of a full-scale 476.5625 kHz input | at most -66 | -97.918 | dB | ff_hot | -97.918 | -97.918 | met on the schematic (stretch) |
| Highest switch gate voltage while holding | at most 0.2 | 0.0032794 | V | ss_cold | 0.0016268 | 0.0032794 | met on the schematic |
| Highest pump output | at most 5.45 | 5.2844 | V | ff_hot | 5.2844 | 5.2844 | met on the schematic |
| Input current averaged over start-up with the input at 3.5 V | at most 10 | 2.6837 | uA | ff_hot | 2.6837 | 2.6837 | met on the schematic |

## Blocks and ports

Each block is one hand-written SPICE subcircuit in `cells/`, and `cells/sampler.spice` joins them.

| Block | Ports | Devices |
|---|---|---|
| clkgen | CLK TRK TRKB HLD HLDB BGND PCK PCKB VDD VSS | 1.8 V MOS, kit poly resistors and MIM |
| pump | PCK PCKB VTAP VPUMP BOOT VDD VSS | g5v0d10v5, cap_mim_m3_1 |
| shifter | TRK TRKB LSO LSOB VTAP VPUMP VDD VSS | g5v0d10v5 |
| core | VIN VOUT TRK HLDB BGND LSO LSOB BOOT VDD VSS | g5v0d10v5, cap_mim_m3_1 |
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
| `make test` | runs the unit tests of the measurement scripts, then `signoff run signoff/sampler.toml` (what CI runs) |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice and the SKY130 kit under `PDK_ROOT`. Only a `signoff run` whose last line reads `SIGNOFF PASS` signs the design off. `SIGNOFF OPEN` means that every miss stands in `signoff/pending`, the list of open items that CI prints. `.ci/run` installs the Python packages into `build/venv` and runs `make test`.

## Testbenches

The testbenches in `benches/` are plain ngspice decks that drive the whole circuit through a 1 kohm source, clock it through 1 kohm with 1 ns edges, load VOUT with a 0.5 pF kit MIM, and clock for 20 us before they measure. Measurements that ngspice cannot make itself are Python scripts in `scripts/`, run as each bench's post step: the spectrum of the held samples (`held_thd.py`), the gate drive over a staircase (`gate_drive.py`) and the device stress over every terminal pair and junction of the flattened netlist (`stress.py`).

| Testbench | Stimulus | Figures |
|---|---|---|
| thd | 0.1 to 3.5 V sine at 54.6875 kHz, 128 samples read 10 ns before each track | thd_db, idd_ua, g_hold_max_v |
| vgs | staircase 0 to 3.5 V, one level a sample, read at the end of each track | vgs_min_v, boost_ratio_min |
| stress | 3.5 V from the first clock edge, full-scale steps both ways at track edges, then the sine | lv_max_v, hv_max_v, forward_max_v, iin_startup_ua |
| leak | 0 V sampled, input to 3.5 V, CLK held low for 50 us | iin_na |
| settle | 0 V sampled, step to 3.5 V in hold | error_mv at the next CLK fall |
| pump | whole circuit from the first clock edge | vpump_min_v, vpump_max_v, settle_us |
| feedthrough | 476.5625 kHz full-scale sine in hold | feedthrough_db |

All transients use gear integration, because the trapezoidal method stalled for minutes while the level shifter's latch resolved during pump start-up.

## Open items

`signoff/pending` lists every row that is not met, with the figure reached, and every part that is not built yet: the error and noise model with its rows and planted fault, the layouts of the core and the level shifter with their planted fault, the datasheet, the runs at the crossings of the specification's ranges, and two cases of the design review (`doc/design_review.rst`). `doc/failures.rst` keeps the design failures met so far.
