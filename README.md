# suitag

suitag is the analog front end of an ISO/IEC 14443 type B contactless tag on IHP SG13G2. It takes power and the reader's data from a 13.56 MHz field through an external coil, and gives the digital core a regulated 1.2 V rail, a power-on reset and the demodulated reader data. Every block is a transistor-level SPICE subcircuit on the kit's devices, and the demodulator is also drawn in Magic from the kit's generated devices and extracted.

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

The demodulator is drawn and extracted; the other seven blocks are schematics with junction areas and estimated wire loads. Every bench that includes the demodulator simulates the netlist extracted from its layout in the same run, so the chain's bit errors and edge delays are on the extracted demodulator, although the sign-off table's status word reads "on the schematic" while any block is a schematic (`signoff/pending`, `extracted_status`). The limits are the specification's, and the plan's where a row says so. Open items, with their figures, are in `signoff/pending`, which CI prints.

<!-- results begin -->
<!-- results end -->

![chain at tt, 3 V: envelope, VRECT, rail and DOUT](doc/chain_tt.png)

![ask_demod layout, 157 x 143 um (make layout-png)](doc/ask_demod_layout.png)

Runs outside CI are recorded in `doc/runs`: the crossover from 3.6 to 6 V field at tt, slow_cold and fast_hot (`make crossover`, `make crossover-corners`), the short benches at the crossings of process and passives (`make crossings`), the chain with its pattern from 20 us (`make first-bit`) and the CPU time of a chain (`make time-chain`). The design notes record each departure from the plan and the figures that forced it.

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
