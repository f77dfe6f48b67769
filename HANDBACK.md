# Hand-back: the demodulator's layout

Branch `layout`. Every figure below names its run. Runs are on this machine on 2026-12-23 (UTC).

## What was built

| File | Contents |
|---|---|
| `layout/ask_demod.tcl` | Magic script: places the kit's generated devices and wires them in Metal1 to TopMetal1 |
| `layout/resistor_layers.py` | KLayout step: adds EXTBlock (111/0) to every rppd and rhigh cell and nSD (7/0) to every rhigh cell, both as the resistor's own pSD |
| `layout/plot.py` | writes `doc/ask_demod_layout.png` from the GDS (`make layout-png`) |
| `Makefile` | `layout` builds `build/gds/ask_demod.gds`; `build` depends on it, so `make test` (CI) builds the GDS before `signoff run` |
| `signoff/ask_demod.toml` | kind analog, the three corners of the locked file, row `demod_edge_delay`, area goal, the layout fault |
| `benches/demod_edge.sp` | the demodulator alone under the chain's pattern of 3 V reader dips |
| `tests/faults/layout_ring_on_tail.patch` | the planted layout fault |
| `signoff/rfid_afe.toml` | a `[[cell]]` for ask_demod with `layout` and `parasitics = "c"` |
| `cells/ask_demod.spice` | wire loads removed, MIM capacitors split into drawn units, XcD plates swapped (below) |

### Floorplan

From the bottom: a channel (b), the resistor row with the MIM units over it, a channel (r), a channel (t1), the transistor row, a channel (t2) and the three small MIM capacitors on top. Each channel holds one Metal3 track per net. Every pin drops to its track vertically (Metal2 from devices, Metal5 and TopMetal1 from the MIM plates), and Metal4 risers join a net's tracks in different channels. Risers of nets that live only in the transistor row stand right of that row; the others stand in a column on the right edge.

- Comparator pair: one generated 4-finger device, ABBA with a shared tail (O1 TAIL O2 TAIL O1), a dummy at each end with every terminal on VSS, in its own p-tap ring.
- Loads: one generated 6-finger PMOS, fingers X1 X2 L2 L1 X1 X2 on drains O1 O2 O2 O1 O1 O2 (interdigitated, not common centroid, because a finger count of 1, 2, 1, 2 does not share drains symmetrically), a dummy at each end on VDD, in its own n-tap ring and n-well.
- Every other group of transistors (hv bias mirror, the two VRECT-well PMOS, the follower in its own PK well, lv output PMOS, lv output NMOS) has its own tap ring.
- XrS1 and XrS2 are 50 units of 58.33 um rppd in one array, interleaved ABABA (30 and 20 units). XrD and XrF are 12 units of 56.33 um rhigh interleaved ABAB. XrL1 and XrL2 are 36 units of 55.56 um interleaved. XrR (18 units) and XrLP (4 units of 50 um) have arrays of their own. Chains of one owner jump in Metal1, those of the other in Metal2, so they cross.
- XcD and XcF are four 18 um units each in common centroid (F D D F over D F F D). XcR is four 29 um units.
- A Metal3 shield on VSS covers the resistor row, under the MIM plates (see the failures below).
- VREF has no use inside the demodulator (see the design notes) and is a bare labelled Metal3 pad.

## Sign-off of the demodulator

`signoff run signoff/ask_demod.toml -j 2 -v`, 2026-12-23 05:46 UTC, final layout (commit 2f42415): **SIGNOFF PASS**. Rerun at 06:03 after the row's `about` and a bench comment changed (commit ad69a2e): SIGNOFF PASS with the same figures.

| Check | Result |
|---|---|
| DRC (kit's KLayout deck) | no violation (density and antenna rules not run, as signoff notes) |
| LVS | 46 devices and 8 ports match, port order as configured |
| Extraction | 1467 fF of wiring, C only |
| Area (CELL.area_um2) | 21,468 um2 against the goal of 30,000 |
| Fault layout_ring_on_tail | caught by LVS (tail merged with VSS) |
| demod_edge_delay | 0.221 us at most, at slow_cold (limit 0.7 us), table below |

Edge delay of the demodulator alone (benches/demod_edge.sp: VRECT stepping between 1.87 and 1.40 V with 1 us ramps, the levels of the chain at tt, 3 V; worst of the pattern's 7 edges, from the middle of the VRECT ramp to DOUT at half the rail):

| Corner | Extracted (`signoff sim ... demod_edge`, 05:41) | Schematic (`signoff sim ... --schematic`, 05:41) |
|---|---|---|
| tt | 0.184 us | 0.100 us |
| slow_cold | 0.221 us | 0.120 us |
| fast_hot | 0.164 us | 0.060 us |

The schematic meets the plan's 0.7 us (peak detector and low-pass 0.3 us, differentiator and Schmitt 0.4 us) at all three corners, so the row is held to 0.7 us, as its `about` says. The bench first stepped VRECT between 1.55 and 1.40 V, a guess, and gave 0.584, 0.521 and 0.684 us extracted and 0.344, 0.321 and 0.384 us on the schematic (tt, slow_cold, fast_hot). The chain's own VRECT at tt, 3 V is 1.87 V before a dip and 1.39 to 1.41 V in it (chain with klu, below), so the bench now uses those levels. The rest of the chain's delay of about 1 us lies ahead of the demodulator: in the chain VRECT falls more slowly than the bench's 1 us ramp (at tt, 3 V it is still at 1.47 V, against about 1.40 V later in the dip, 2.6 us after the middle of the first falling envelope edge; hand run of the chain deck with klu).

## The chain with the extracted demodulator

| Run | Solver | Result |
|---|---|---|
| `signoff sim signoff/rfid_afe.toml chain --corner tt --at vt=3.0,12.0 --at mi=0.1 --samples 0 -j 2`, 04:20 to 04:35, first layout (commit 0ef385d) | Sparse (the decks' default) | both runs stopped by the bench's 15 minute limit |
| the same, 05:04 to 05:19, layout of commit 2654465 | Sparse | the same time-out |
| the same, 05:47 to 05:53, final layout, with `[spice] options = "klu"` added to `signoff/rfid_afe.toml` for the run only (not committed) | KLU | table below, `build/chain_klu_tt` |
| `signoff sim ... chain --corner slow_cold --at vt=3.0 --at mi=0.1 -j 1`, 05:55 to 05:59, same temporary option | KLU | table below, `build/chain_klu_sc` |
| signoff's chain decks of the final layout run by hand with `option reltol=1e-3 klu` (`/tmp/chainklu2`), measured by `python3 -m suitag.measure chain` | KLU | the same figures as signoff's at tt; CPU 299 s (tt, 3 V), 324 s (tt, 12 V), 304 s (slow_cold, 3 V) |

Every one of these runs simulated the netlist extracted in the same run: signoff lists every block but ask_demod as schematic ("Schematic of rectifier, limiter, load_mod, reference, bandgap and 2 more").

| Corner, field | bit_errors | edge_delay_us | rail | coil peak |
|---|---|---|---|---|
| tt, 3 V | 0 | 0.975 | 1.192 to 1.216 V | 2.588 V |
| tt, 12 V | 0 | 0.435 | 1.200 to 1.207 V | 3.508 V |
| slow_cold, 3 V | 0 | 1.103 | 1.150 to 1.207 V | 2.615 V |

On the schematic the README gives 0.78 us at tt, 3 V and 0.24 us at tt, 12 V (its tt chain runs), and 1.19 us at slow_cold, 3 V from its full run, made before the comparator took its reference through VLF.

The table still reads "met on the schematic" for bit_errors and edge_delay, because the other six blocks are schematics in the same run. Naming the block does not change that: a temporary own row on quiescent.iq_ua with `cell = "ask_demod"` (with the temporary KLU option, `signoff sim ... quiescent --corner tt`, 05:59 to 06:01, not committed) also read "met on the schematic", at 18.33 uA. So in a configuration of kind models the status reads "on the schematic" while any block of the bench is a schematic, and the rows' own `about` ("demodulator extracted") carries the meaning.

## Design failures met

| Failure | Cause | Fix | Run |
|---|---|---|---|
| VDD, DOUT and QB shorted to VSS in the first extraction | each device's ring was tapped at its bottom centre; on the 0.13 um devices that Metal2 drop and its via pad touched the drain and source drops | ring taps at the ring's lower left corner, later shared rings per group | `signoff extract`, first layout |
| pSD.i, pSD.j (PMOS gate enclosure, NMOS gate spacing) on every single device | the generator, asked for `guard 1 botc 0`, puts its tap ring too close to the gate | devices generated without rings, a drawn tap ring around each group | `signoff run --only drc` |
| M2.b inside the w = 0.5 um, l = 0.13 um NMOS | the generator's gate via comes within 0.12 um of the drain and source vias | those devices take no generated vias, and their own vias sit lower on the drain and source | `signoff run --only drc` |
| M2.d on the resistor heads | Metal2 stubs under the minimum area | 0.4 um Metal2 squares on every head | `signoff run --only drc` |
| demodulator delay 0.78 us at tt (0.34 us on the schematic), first bench's 0.15 V dip | about 50 fF on O1 and on O2, 19.5 fF between them, from 150 um tracks to a riser column at the right edge; removing the O1 and O2 couplings alone gave 0.48 us (development copy of the extracted deck) | risers of the transistor-only nets beside the transistor row; O1 and O2 tracks next to the devices, each between quiet nets | `signoff sim ... demod_edge`, tt |
| 0.701 us at fast_hot against 0.7 us (with the first bench's 0.15 V dip) | DIF carried 103 fF against 79 fF on VLF, most of it the XcD bottom plates over the shield | XcD's top plate on DIF (`XcD1..4 DIF LP`), so LP carries the bottom plates; also the quiet tracks above. DIF now carries 77 fF and VLF 80 fF, O1 27 fF and O2 26 fF (extraction of the final layout) | `signoff sim ... demod_edge`, three corners |
| the chain with the extracted demodulator does not finish in 15 minutes (schematic: 330 s) | every resistor unit's body is extracted as a floating net (signoff ties it through 1e15 Ohm), coupled to the heads and jumpers of its neighbours by 0.02 to 0.05 fF; with these entries ngspice's Sparse solver takes 8 to 10 times as long per iteration for the same 6,300 time points (demod_edge: 50 s against 7 s with those couplings removed, 6 s with KLU, 4 s on the schematic) | not mendable in the layout within this work: it needs `option klu` in every deck that simulates the demodulator (below). The shield over the resistors did not change it | demod_edge development copies in /tmp/diag |

## Changes to files not mine

- **The solver for every run that simulates the demodulator.** With the `[[cell]]` now in `signoff/rfid_afe.toml`, every chain row times out on the default Sparse solver. Either of these mends it:
  - `[spice]` with `options = "klu"` in `signoff/rfid_afe.toml`. Signoff then writes `.option seed=1 klu` into every deck's header. This is what the `signoff sim` runs with KLU above used, and the chain took about 5 minutes a run. KLU breaks `.noise` (kit notes), so the model bench will need Sparse back in its own decks, or this option dropped.
  - `option reltol=1e-3 klu` in `benches/chain.sp`, `benches/chain_first_bit.sp`, `benches/quiescent.sp` and `benches/load_mod.sp` (the decks that include the top level), with the comment `* klu: with the extracted netlist's small couplings between resistor joints, Sparse takes eight times as long`. This is what the hand runs used.
- With the extracted demodulator and KLU, quiescent reads 18.33 uA at tt (`signoff sim ... quiescent`, 06:01, temporary option), as on the schematic.
- `suitag/netcheck.py` needs no change (`make test`, 05:39: 9 netlists, 0 faults, 43 tests passed).
- `.ci/run` needs no change: `make test` builds the GDS through `build`. The GDS target needs Magic and `$PYTHON_EXE` with the klayout module, both on this machine; a fresh clone built it in 1.3 s.

## signoff/pending

Drop:

- `layout` (drawn, extracted, and the chain takes the netlist extracted in the same run).
- `fault_layout` (the fault is in `signoff/ask_demod.toml` and is caught).

Add, until the decks take KLU (then drop it):

```
chain_extracted_time   with the demodulator extracted, the chain does not finish in its 15 minutes on ngspice's Sparse solver (signoff sim chain, tt, 3 and 12 V); with klu it takes about 5 minutes and reads 0 bit errors, 0.975 us at tt, 3 V, 0.435 us at tt, 12 V and 1.103 us at slow_cold, 3 V (signoff sim chain with a temporary [spice] options = "klu")
```

If CI runs before the decks change, the locked chain rows (`rfid_afe:spec:bit_errors*`, `edge_delay`, `rail_*`, `coil_peak`, `bit_errors_2v7`, `bit_errors_8pct`) fail as not measured.

## Text for the README

Results table, replace the edge delay rows' note and add:

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| demodulator alone, edge delay (plan) | 0.7 us at most | 0.221 us extracted (0.120 us schematic) | slow_cold | signoff run ask_demod |
| demodulator area (plan) | 30,000 um2 at most | 21,468 um2 | | signoff run ask_demod |

The first paragraph under Results should say that the demodulator is drawn and that the chain simulates its extracted netlist. Under Use, add a row: `make layout` builds `build/gds/ask_demod.gds` with Magic and KLayout, and `make layout-png` redraws `doc/ask_demod_layout.png`. The layout picture can follow the chain picture:

`![ask_demod layout, 151 x 143 um (make layout-png)](doc/ask_demod_layout.png)`

## Text for the design notes (Demodulator section)

- The demodulator is drawn by `layout/ask_demod.tcl` from the kit's generated devices in 21,468 um2. The comparator pair is ABBA with a shared tail and its loads are interdigitated, each group with end dummies and its own tap ring. The summing resistors share one 58.33 um rppd unit, interleaved 3 to 2, and the differentiator's RC is drawn against its twin on VLF, the capacitors in common centroid.
- The kit's MIM is 30 um at most, so XcD and XcF are four 18 um units each and XcR four 29 um units. The perimeter raises XcD and XcF by 1.4% and XcR by 0.9%.
- XcD's top plate is DIF. With LP on the top plate, DIF carried 103 fF of wiring against 79 fF on VLF and the demodulator's delay at fast_hot was 0.701 us (signoff sim demod_edge, extracted, 0.15 V dip). DIF now carries 77 fF and VLF 80 fF.
- The wiring at first doubled the demodulator's delay, from 0.34 to 0.78 us at tt (demod_edge with a 0.15 V dip), through about 50 fF on each comparator output. Their tracks were shortened and set between quiet nets, for 0.584 us at tt and 0.684 us at fast_hot in the same bench. With the chain's own 0.47 V dip on VRECT the drawn demodulator takes 0.16 to 0.22 us over the three corners (demod_edge, extracted).
- A Metal3 shield on VSS covers the resistors under the MIM plates.
- Each resistor unit's body is extracted as a floating net with couplings of a few hundredths of a femtofarad. ngspice's Sparse solver then takes eight times as long (demod_edge), so every deck that simulates the demodulator uses KLU.
- With the extracted demodulator the chain reads 0 bit errors, with edge delays of 0.975 us at tt, 3 V, 0.435 us at tt, 12 V and 1.103 us at slow_cold, 3 V (signoff sim chain with klu).

## Review-table entry (doc/design_review.rst)

| Failing case | Severity | Fix | Covered by |
|---|---|---|---|
| wiring of the drawn demodulator on the comparator's outputs doubles its delay (0.34 to 0.78 us at tt, 0.15 V dip) | major | short tracks between quiet nets, XcD top plate on DIF | row demod_edge_delay (signoff/ask_demod.toml), chain rows on the extracted netlist |
| the extracted demodulator makes the chain too slow for its 15 minutes on the default solver | major | `option klu` in the decks | chain rows in CI |

## Changes to cells/ask_demod.spice

- Wire loads XwS, XwK, XwL, XwD, XwF and XwO removed (the extracted netlist carries the wiring; those between blocks in the top level stay).
- XcD (36 um) became XcD1..XcD4 (18 um), with DIF as the top plate; XcF (36 um) became XcF1..XcF4 (18 um); XcR (58 um) became XcR1..XcR4 (29 um). LVS needs each drawn unit, and the kit's MIM is 30 um at most.
- Two comments on XcD added. No size or connection changed otherwise.

## Not run, and still open

- No whole `signoff run signoff/rfid_afe.toml` was made, and the chain was not run at fast_hot or with mismatch on the extracted netlist.
- The model bench, its noise and threshold mismatch do not exist yet.
