# Limiter loops on the real plant

The limiter keeps its bias-free proportional path and its integrating trim against VREF, with four changes. The shunt's gate diode is 1/44 of one shunt half instead of 1/133, so the gate pole stays high at the small shunt currents of a 4 V field. The trim only sinks current out of the sense tap, up to 0.35 uA of the bias, so it can only raise the set point, and its range covers the 0.26 V droop from 4 to 12 V and the corner spread. The bias-free trip sits about 0.15 V under the trimmed set point at 12 V, so the trim has room at every field. The trimmed set point is 2.75 V instead of 2.8 V.

limiter_loop now takes its plant from the circuit. The field's DC equivalent (V_T behind 2 R_p, the tank's 92 pF) drives the real rectifier, which brings C_S and its own loads, and the real regulator, reference, load modulator and demodulator hang on VRECT. The fast loop is broken in the shunt's drain wire and measured by voltage and current injection, combined by Middlebrook's formula, so no impedance at the break has to be assumed. The trim loop is broken at the integrator's input through a 1 kOhm rppd link (XrLink) that the bench opens, as the regulator's bench does.

The rectifier's own netlist is unchanged and C_S was not split out.

All figures below are from the schematic, made with `signoff sim signoff/rfid_afe.toml BENCH --corner C --at vt=V --samples 0` on one thread.

## Final figures

Design at commit bad3543 (cells/limiter.spice unchanged since; later commits touch benches, comments and rows).

### limiter_loop

| Corner | vt (V) | VRECT (V) | Shunt (mA) | Trim (nA) | Fast margin (deg) | Fast crossover (MHz) | Trim margin (deg) | Trim crossover (kHz) | Trim DC gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 2.750 | 0.069 | 146 | 57.1 | 1.43 | 54.4 | 24.9 | 53.3 |
| tt | 6 | 2.751 | 0.324 | 120 | 51.6 | 2.80 | 54.3 | 25.2 | 52.1 |
| tt | 8 | 2.751 | 0.579 | 102 | 52.7 | 3.37 | 54.7 | 25.0 | 50.2 |
| tt | 12 | 2.753 | 1.089 | 72 | 54.8 | 4.06 | 55.8 | 24.1 | 46.6 |
| slow_cold | 4 | 2.747 | 0.072 | 124 | 53.0 | 1.65 | 52.7 | 21.9 | 50.1 |
| slow_cold | 6 | 2.748 | 0.327 | 104 | 54.1 | 2.87 | 53.0 | 21.8 | 48.7 |
| slow_cold | 8 | 2.749 | 0.581 | 88 | 56.5 | 3.38 | 53.5 | 21.6 | 47.1 |
| slow_cold | 12 | 2.751 | 1.090 | 60 | 59.4 | 4.01 | 54.5 | 20.9 | 44.2 |
| fast_hot | 4 | 2.751 | 0.065 | 190 | 68.3 | 1.10 | 62.3 | 22.6 | 47.6 |
| fast_hot | 6 | 2.753 | 0.321 | 149 | 51.3 | 2.60 | 56.3 | 28.9 | 56.1 |
| fast_hot | 8 | 2.753 | 0.576 | 124 | 50.0 | 3.24 | 56.5 | 28.8 | 53.6 |
| fast_hot | 12 | 2.755 | 1.086 | 85 | 50.4 | 4.01 | 57.6 | 27.8 | 48.7 |

Each trim figure comes from one downward crossing, with the integrator inside its range: its output lies between 0.6 and 1.15 V and the trim loop's gain at 10 Hz is 44 to 56 dB. The trim loop's gain above 0.5 MHz is below 0.01, so measuring the fast loop with the trim open at AC moves its margin by less than 0.1 deg (commit 13e12f8 against e0e8990, same circuit).

### Transient benches and the chain

| Run | Figure | Limit | Value |
|---|---|---|---|
| limiter_attack, tt, slow_cold, fast_hot, 12 V | coil_peak_no_bias | 3.6 V at most | 3.146, 3.268, 3.163 V |
| limiter_step, tt, slow_cold, fast_hot, 12 V | limiter_dip_vrect | 100 mV at most | 64.5, 75.8, 56.5 mV |
| limiter_step, tt, slow_cold, fast_hot, 12 V | limiter_step_vrect_low | 1.35 V at least | 2.644, 2.653, 2.625 V |
| chain, fast_hot, 12 V, 10% | coil_peak | 3.6 V at most | 3.536 V |
| chain, slow_cold, 12 V, 10% | coil_peak | 3.6 V at most | 3.508 V |
| chain, tt, 12 V, 10% | coil_peak | 3.6 V at most | 3.512 V |
| chain, tt, 3 V, 10% | coil_peak | 3.6 V at most | 2.525 V |
| chain, the four runs above | bit_errors | 0 | 0 |
| chain, fast_hot, slow_cold, tt at 12 V and tt at 3 V | edge_delay | 1.5 us at most | 0.295, 0.290, 0.243, 0.785 us |
| chain, same order | rail_min / rail_max | 1.05 to 1.35 V | 1.209 / 1.216, 1.160 / 1.201, 1.200 / 1.207, 1.192 / 1.216 V |
| chain, same order | vrect_min_v | | 2.710, 2.668, 2.687, 1.385 V |
| chain, same order | reset_release_v | | 0.949, 0.932, 0.938, 0.940 V |
| quiescent, tt, 3 V | iq_ua | 25 uA at most | 18.06 uA (18.3 uA before) |

The 8% chain runs were not run on the final design. On an intermediate design (commit 2480feb, set point 2.8 V) the 8% chain at fast_hot, 12 V gave no bit error.

In limiter_step, VRECT from 57 to 60 us (15 us after the dip) reads 2.796 V at tt against 2.756 V before the dip. The trim corrects the droop during the dip and the field's return lifts VRECT by the same amount, about 50 to 65 mV, which the trim then removes within about 20 us. The fast loop itself shows no ringing: VRECT moves monotonically through the dip and back in 2 us averages (development copy of limiter_step at fast_hot, 12 V).

## Design failures

These belong in the limiter's section of doc/design_notes.md.

| Failure | Cause | Fix | Run |
|---|---|---|---|
| Fast margin 38.5 deg at slow_cold, 4 V, 44.4 deg at fast_hot, 12 V | limiter_loop held 200 pF where the rectifier holds 100 pF, so the plant's second pole (the bridge's resistance against C_S in series with the tank) sat at half its frequency. On the real plant the gate pole (0.5 uA in the 1/133 diode at 4 V) and the sense load pole lie near the 1.6 to 5 MHz crossover | diode 1/44, gate driver's degeneration a third (20 kOhm) with 3 pF across it, isense copy at 1/48, gate driver 12 um | old limiter on the new bench: 38.5, 47.9, 59.2 deg at 4 V and 46.2, 49.4, 44.4 deg at 12 V (tt, slow_cold, fast_hot); new design in the table above |
| Trim open from about 3.6 to 8 V | the proportional path alone held VRECT under the set point, and the trim's range (+-0.07 V) was smaller than the droop. The clamp diode on the integrator output also made it lossy (trim DC gain -0.5 to 1.2 dB at 12 V) | sink-only trim bounded by the bias up to 0.35 uA, fixed source and clamp diode removed, bias-free trip lowered, integrator capacitor 2.5 pF | trim regulates at 4, 6, 8 and 12 V at every corner (table above) |
| The trim would rest at its low end at 12 V in the coil | the envelope model of limiter_loop reads the bias-free VRECT about 0.1 V lower than the coil bench. With the bias at zero, VRECT in a development copy of limiter_step rose past 2.82 V at fast_hot, 12 V, where limiter_loop still asked 22 nA of trim | bias-free trip lowered further (XrC2) | same development copy with IBIAS at zero: 2.66 V at fast_hot, 12 V |
| limiter_dip_vrect 108 and 119 mV at fast_hot, 12 V | limiter_step feeds VREF and the bias from time zero, which the chip never does. The trim integrated while VRECT crept up after the early trip, overshot to 2.90 V near 16 us and was still unwinding when the dip came at 20 us | dip moved to 40 us and load step to 60 us in the bench. In the chip the bias and VREF come after VRECT, and the chain's turn-on overshoot is 15 mV (fast_hot, 12 V) | limiter_step, fast_hot, 12 V: 56.5 mV |
| coil_peak 3.611 V at fast_hot, 12 V | with the set point at 2.8 V the field's return after each reader dip lifted VRECT from 2.85 to 2.91 V (the trim had corrected the droop during the dip) | trim set point 2.75 V (XrS2 680 um) | chain, fast_hot, 12 V: 3.536 V |
| Loop bench had no operating point | the whole chip has no DC solution in ngspice (singular matrices in the bandgap and the reset's latch); the reset's latch still failed at slow_cold, 4 V with the bandgap left out. Holding RST_N low instead turned on the demodulator's preset, which draws about 40 uA from the rail and cut the 4 V shunt current from 61 to 19 uA. Opening the trim link after a first operating point also made the next one fail | bandgap replaced by 0.6 V through its 0.65 MOhm output, reset left out with RST_N released through 100 kOhm, the comparator's state picked by a nodeset, and the link opened once before the only operating point | every run of the table above. With the reset in (where it converged), tt gave 49.3 deg at 4 V and 46.1 deg at 12 V against 48.6 and 46.2 deg without it (development runs of an intermediate limiter) |

The rectifier's envelope resistance in limiter_loop is the dc-driven bridge's plus 400 Ohm. A development deck drove the rectifier at 3 V field through the coil model and from DC, each with a 70 to 80 uA load step, and read the incremental resistance from coil peak (or the DC drive) to the mean of VRECT: 1.17 against 0.90 kOhm at tt, 0.94 against 0.84 kOhm at slow_cold, 1.37 against 0.97 kOhm at fast_hot. The largest difference is taken at every corner.

## Review table

Text for doc/design_review.rst.

| Failing case | Severity | Fix | Test or run |
|---|---|---|---|
| limiter_loop held 200 pF of storage capacitance typed into the bench where the rectifier holds 100 pF. On the real C_S the fast loop read 38 deg at slow_cold, 4 V | high | the bench drives the real rectifier and the blocks on VRECT from the field's DC equivalent, with the bridge's envelope resistance from a run, and breaks the loop in the shunt's drain wire by double injection; faster shunt gate and gate driver in the limiter | limiter_phase_margin at 4 and 12 V and limiter_phase_margin_mid at 6 and 8 V, every corner: 50.0 deg at least |
| The trim's range (+-0.07 V) was smaller than the proportional path's 0.26 V droop from 4 to 12 V, so the slow loop was open below about 8 V and limiter_loop gave no trim figure at 4 V | high | sink-only trim up to 0.35 uA from the bias, which only raises the set point and cannot act before the bias is up; bias-free trip about 0.15 V under the set point at 12 V | limiter_trim_phase_margin at 4 and 12 V, limiter_trim_phase_margin_mid at 6 and 8 V, limiter_trim_ugf 10 to 50 kHz, every corner: 52.7 deg at least, 20.9 to 28.9 kHz; coil_peak_no_bias 3.27 V at most; chain coil_peak 3.536 V at fast_hot |

## Rows for signoff/pending

The row `rfid_afe:spec:limiter_trim_phase_margin` must be removed: the trim now gives a figure at every corner at 4 and 12 V. No limiter row is missed by the runs above. The new project rows limiter_trim_ugf, limiter_phase_margin_mid and limiter_trim_phase_margin_mid pass in the table above.

One open point has no row:

    limiter_trim_windup    the trim can raise the set point by far more than the droop; it is held at its low end only by the bias being late. With the bias and VREF present while VRECT is below the set point (a weak field, or limiter_step's sources from time zero), VRECT overshoots to 2.90 V at turn-on (development copy of limiter_step, fast_hot, 12 V, set point 2.8 V), and a step from a weak to a strong field could lift the coil further until the integrator unwinds; no run covers a field step

## Notes for files not mine

- README.md, results table: the limiter rows need the figures above (fast margin 50.0 deg at fast_hot, 8 V; trim margin 52.7 deg at slow_cold, 4 V; coil peak 3.536 V at fast_hot; no-bias coil peak 3.27 V at slow_cold; dip 75.8 mV at slow_cold; quiescent 18.06 uA).
- doc/design_notes.md, limiter section: the departures on the trim's +-0.07 V bound, on the envelope model's 0.1 V offset against the coil bench, on the coil peak of 3.55 to 3.58 V and on the dip figures are superseded by the failures above. The set point is now 2.75 V against the plan's 2.8 V nominal, because of the post-dip rise. The copy ratio N is about 1390 to 1680 at 12 V (limiter_step) and the gate drive about 25 uA at 12 V field (taken from the shunted surplus).
- doc/design_notes.md, "Rectifier and limiter benches": the limiter_step dip now comes at 40 us and the load step at 60 us, and the envelope model no longer holds 200 pF.
- architecture.md, budgets: the 12 V ripple figure (0.23 V p-p with 200 pF) still names 200 pF; the coil-peak row (3.45 V budget) stays unmet in budget terms at fast_hot (3.536 V).
- limiter_attack and limiter_step feed VREF and the bias from ideal sources through resistors, which stand in for the bandgap and the reference. The real reference and bandgap would give the chip's late bias at turn-on. They were left as they are.
- Item 3 of the work (coil peak at fast_hot 12 V to 3.5 V) was not reached on this design: 3.536 V.
