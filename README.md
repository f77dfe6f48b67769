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

RESULTS

## Use

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches of `signoff/rfid_afe.toml` at every corner and holds each figure to the locked limits. Only its last line SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

On a fresh machine with ngspice, the IHP kit under `$PDK_ROOT` and `signoff`, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make test` | installs the Python packages, checks every netlist against the project's rules and elaborates the chip in ngspice, then runs the tests of the project's own code (the test command) |
| `make chain` | runs the chain at tt and 3 V field and writes `doc/chain_tt.png` with envelope, VRECT, rail and DOUT (`CORNER=slow_cold VT=12.0` for others) |

Other targets: `make signoff` (every check), `make crossover` (the chain from 3.6 to 6 V field), `make time-chain` (CPU time of a 12 V chain at slow_cold), `make lock` (copies the locked limits from the shared folder beside the clone).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block |
| `top/` | the top level `rfid_afe`, included by the benches |
| `benches/` | ngspice decks |
| `suitag/` | measurements of the chain and reset benches, netlist rules, plots |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design notes, the review table and recorded runs |

Design decisions and every failure met on the way are in `doc/design_notes.md`; the plan's review is in `doc/design_review.rst`.
