# suitag

suitag is the analog front end of an ISO/IEC 14443 type B contactless tag on IHP SG13G2. It takes power and the reader's data from a 13.56 MHz field through an external coil, and gives the digital core a regulated 1.2 V rail, a power-on reset and the demodulated reader data. Every block is a transistor-level SPICE subcircuit on the kit's devices.

The demodulator reads a copy of the limiter's shunt current summed with a divided VRECT. While the limiter is idle, a reader's dip shows as a fall of VRECT; while the limiter clamps the coil, VRECT hardly moves and the dip shows as a fall of the shunt current. One summing node therefore sees the reader's 10% ASK from a weak 3 V field up to a strong 12 V one.

```
 LA ──┬─────────────┬───────────────┐
      │ rectifier   │ load_mod ◄── MOD
 LB ──┴──────┬──────┴───────────────┘
             │ VRECT (C_S)
   ┌─────────┼───────────┬───────────┬─────────────────┐
   limiter   reference   bandgap     regulator         ask_demod
   │ ISENSE  │ bias      │ VREF      │ VDD (C_L)       │ ◄── ISENSE, VRECT, VREF
   └─────────┴───────────┴───────────┴─ por ─► RST_N ──┴──► DOUT
```

| Pin | Direction | Function |
|---|---|---|
| LA, LB | analog | tag coil (1.5 uH, 92 pF, Q of 30, off chip) |
| VRECT | supply out | rectified node on the 100 pF storage capacitor |
| VDD | supply out | 1.2 V rail for the digital core, 50 uA |
| MOD | in | load modulation, rail level |
| RST_N | out | power-on reset, low while the rail is not usable |
| DOUT | out | demodulated reader data, high for the unmodulated carrier |
| VSS | ground | |

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the run that made it. The limits are the specification's. Open items are listed in `signoff/pending`, which CI prints.

Runs named here: **full** is `signoff run signoff/rfid_afe.toml` started 2026-12-22 23:40 UTC (every corner and the mismatch samples), made before the demodulator's comparator took its reference through VLF and before the rectifier and limiter_step benches were added; **tt chain** is `make chain` and `signoff sim ... chain --corner tt --at vt=12.0` after that change; **crossover** is `make crossover` (`doc/runs/crossover_tt.txt`); **sim rectifier**, **sim limiter_step** and **sim load_mod** are `signoff sim` of those benches (load_mod at tt and fast_hot with its 5 kOhm switches); **sim wire loads** is `signoff sim` of reference_startup, regulator_loop and regulator_line at the three corners after wire loads were added to the bandgap and the regulator. The full run predates those wire loads too. Every figure is from the schematic. CI reruns every row; its table is `build/signoff/rfid_afe/spec/table.md`.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| bit errors, 3 V and 12 V | 0 | 0 | tt | tt chain |
| bit errors, every corner and 5 mismatch samples | 0 | 0 | all | full |
| edge delay, worst edge | 1.5 us at most | 0.78 us at 3 V, 0.24 us at 12 V | tt | tt chain |
| edge delay, every corner | 1.5 us at most | 1.19 us | slow_cold, 3 V | full |
| rail during the pattern | 1.05 to 1.35 V | 1.151 to 1.238 V | slow_cold and fast_hot, 3 V | full |
| rail with mismatch | 1.05 to 1.35 V | 1.135 to 1.220 V | tt, 3 V | full |
| coil peak from turn-on, 12 V | 3.6 V at most | 3.555 V | fast_hot | full |
| reset release, 10 us and 1 ms ramps | 0.8 to 1.05 V | 0.914 to 0.993 V | every corner | full |
| reset release with mismatch, 20 samples | 0.8 to 1.05 V | 0.934 to 1.003 V | tt | full |
| quiescent current at 3 V | 25 uA at most | 18.3 uA | tt | full |
| regulator phase margin | 45 deg at least | 53.8 deg | slow_cold, 50 uA, VRECT 1.5 V | sim wire loads |
| limiter fast loop phase margin | 45 deg at least | 52 deg | slow_cold, 4 V | full |
| limiter trim loop phase margin | 45 deg at least | no figure at 4 V (pending); 121 to 162 deg at 12 V | | full |
| reference current after 1 us and 1 ms ramps | 0.5 uA at least | 0.93 uA | fast_hot | sim wire loads |
| bandgap output over nominal after start-up | 0.9 to 1.1 | 1.001 to 1.011 | every corner | sim wire loads |
| model BER and model delay | 1e-6, 0.3 us | not built (pending) | | |
| bit errors at 2.7 V (stretch) | 0 | 2 | fast_hot | full |
| bit errors at 8% (stretch) | 0 | 0 | every corner | full |
| bit errors from 3.6 to 6 V, 10% and 8% (review) | 0 | 0 | tt | crossover |
| capacitance across LA and LB (review) | 1.0 pF at most | 0.14 pF | slow_cold | full |
| coil peak at 12 V turn-on with no bias (review) | 3.6 V at most | 3.39 V | fast_hot | full |
| rail through a 0.55 V line step (review) | 1.05 to 1.35 V | 1.182 to 1.215 V | fast_hot, 50 uA | sim wire loads |
| line rejection at 300 kHz (review) | 30 dB at least | 32.2 dB | fast_hot, 50 uA | sim wire loads |
| reset after a late bias (review) | 0 us at least | 0.50 us | slow_cold | full |
| VRECT move in a 12 V dip (plan) | 100 mV at most | 85 mV | fast_hot | sim limiter_step |
| rectifier reverse charge (plan) | 5% at most | 8.3% at 12 V (pending) | fast_hot | sim rectifier |
| rectifier drop at 3 V (plan) | 0.35 V at most | 0.52 V (pending) | slow_cold | sim rectifier |
| rail while MOD toggles, 3 V and 12 V (review) | 1.05 V at least | 1.139 V | fast_hot, 3 V | sim load_mod |
| coil change from MOD | none set | 12.8 to 14.1% at 3 V, 2.3% at 12 V | tt and fast_hot | sim load_mod |

![chain at tt, 3 V: envelope, VRECT, rail and DOUT (make chain, schematic)](doc/chain_tt.png)

## Use

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches of `signoff/rfid_afe.toml` at every corner and holds each figure to the locked limits. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

On a fresh machine with ngspice, Magic, Netgen, KLayout's Python module, the IHP kit under `$PDK_ROOT` and `signoff`, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, draws the demodulator into `build/gds/ask_demod.gds`, checks every netlist against the project's rules and elaborates the chip in ngspice, then runs the tests of the project's own code (the test command) |
| `make chain` | runs the chain at tt and 3 V field and writes `doc/chain_tt.png` with envelope, VRECT, rail and DOUT (`CORNER=slow_cold VT=12.0` for others) |

Other targets:

| Target | What it runs |
|---|---|
| `make signoff` | every check of `signoff/rfid_afe.toml` |
| `make layout`, `make layout-png` | the demodulator's GDS (Magic, then KLayout for the resistor layers that Magic leaves out), and `doc/ask_demod_layout.png` from it |
| `make crossover`, `make crossover-corners` | the chain from 3.6 to 6 V field at tt, and at slow_cold and fast_hot, recorded in `doc/runs` |
| `make crossings` | each block's short benches at ss, -25 C and ff, 85 C with bcs and with wcs passives (`signoff/crossings/`), recorded in `doc/runs/crossings.txt` |
| `make first-bit` | the chain with its pattern from 20 us |
| `make time-chain` | CPU time of a 12 V chain at slow_cold |
| `make lock` | copies the locked limits from the shared folder beside the clone |

The configuration `signoff/ask_demod.toml` signs off the drawn demodulator alone (DRC, LVS, extraction, its own edge delay and its area). In `signoff/rfid_afe.toml` the demodulator has its layout, so every bench that includes it simulates the netlist extracted in the same run, and the chain's measurement fails if the demodulator in the run carries no wiring capacitance.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block |
| `top/` | the top level `rfid_afe`, included by the benches |
| `benches/` | ngspice decks |
| `layout/` | the demodulator's Magic script, the KLayout layer step and the layout plot |
| `suitag/` | measurements of the chain, reset, rectifier and loop benches, netlist rules, plots |
| `signoff/` | sign-off configurations, the locked limits and the open items; `signoff/crossings/` for `make crossings` |
| `tests/` | tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, the review table and recorded runs |

Design decisions and every failure met on the way are in `doc/design_notes.md`; the plan's review is in `doc/design_review.rst`.
