# Limiter loops on the real plant

The limiter keeps its bias-free proportional path and its integrating trim against VREF, with five changes:

- The shunt's gate diode is 1/44 of one shunt half instead of 1/133, so the gate pole stays high at the small shunt currents of a 4 V field. The gate driver's degeneration is a third (20 kOhm, with 3 pF across it), its PMOS is 12 um, and the ISENSE copy is 1/48 in W/L and in degeneration.
- The trim only sinks current out of the sense tap, up to 0.35 uA taken from the bias, so it can only raise the set point. Its range covers the 0.26 V droop from 4 to 12 V and the corner spread. With IBIAS at zero there is no trim current at all, so the turn-on clamp keeps its bias-free trip. The fixed trim source and the clamp diode on the integrator output are gone, and the integrator capacitor is 2.5 pF.
- The bias-free trip sits 0.1 to 0.3 V under the trimmed set point at 12 V, so the trim has room at every field and corner.
- The trimmed set point is 2.70 V instead of 2.8 V (sense tap 0.223). The trim corrects the droop of a reader's dip, and the field's return then lifts VRECT by the same 50 to 65 mV for about 20 us; 2.70 V keeps the coil under 3.5 V through that.
- A 1 kOhm rppd link (XrLink) between the sense tap and the integrator's input lets limiter_loop break the trim loop, as the regulator's bench does.

limiter_loop takes its plant from the circuit. The field's DC equivalent (V_T behind 2 R_p, the tank's 92 pF) drives the real rectifier, which brings C_S and its own loads, through 400 Ohm for the bridge's envelope resistance (see below). The real regulator (with the chain's 50 uA and 20 pF), reference, load modulator and demodulator hang on VRECT. The fast loop is broken in the shunt's drain wire and measured by voltage and by current injection, combined by Middlebrook's formula, so no impedance at the break has to be assumed. The bandgap is replaced by 0.6 V through its 0.65 MOhm output and the reset is left out, because neither has a DC solution here (failures below). The rectifier's netlist is unchanged and C_S was not split out.

Every figure below is from the schematic, made with `signoff sim signoff/rfid_afe.toml BENCH --corner C --at vt=V --samples 0` (chain runs with `--at mi=0.1`) on one thread, on the design of commit 7a3adef. Later commits change only comments, the hand-back and rows.

## Final figures

### limiter_loop

| Corner | vt (V) | VRECT (V) | Shunt (mA) | Trim (nA) | Fast margin (deg) | Fast crossover (MHz) | Trim margin (deg) | Trim crossover (kHz) | Trim gain at 10 Hz (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 2.703 | 0.075 | 143 | 56.6 | 1.50 | 53.9 | 25.3 | 53.5 |
| tt | 6 | 2.704 | 0.330 | 118 | 51.8 | 2.81 | 53.9 | 25.5 | 52.1 |
| tt | 8 | 2.705 | 0.585 | 100 | 52.8 | 3.37 | 54.3 | 25.2 | 50.2 |
| tt | 12 | 2.706 | 1.094 | 70 | 54.8 | 4.06 | 55.4 | 24.4 | 46.7 |
| slow_cold | 4 | 2.701 | 0.078 | 121 | 53.2 | 1.70 | 52.3 | 22.1 | 50.3 |
| slow_cold | 6 | 2.702 | 0.333 | 101 | 54.4 | 2.88 | 52.7 | 22.1 | 48.8 |
| slow_cold | 8 | 2.703 | 0.587 | 85 | 56.7 | 3.38 | 53.1 | 21.8 | 47.2 |
| slow_cold | 12 | 2.704 | 1.095 | 58 | 59.4 | 4.01 | 54.2 | 21.1 | 44.3 |
| fast_hot | 4 | 2.705 | 0.071 | 186 | 66.7 | 1.17 | 60.3 | 24.5 | 49.8 |
| fast_hot | 6 | 2.706 | 0.327 | 146 | 51.3 | 2.62 | 55.9 | 29.2 | 56.0 |
| fast_hot | 8 | 2.707 | 0.581 | 122 | 50.0 | 3.25 | 56.1 | 29.2 | 53.6 |
| fast_hot | 12 | 2.708 | 1.091 | 84 | 50.3 | 4.01 | 57.3 | 28.1 | 48.7 |

Each trim figure comes from one downward crossing with the integrator inside its range: its output lies between 0.60 and 1.13 V and the trim loop's gain at 10 Hz is 44 to 56 dB. The bench keeps its guard on the integrator's output and adds one that refuses a trim figure below 20 dB of gain at 10 Hz. The trim loop's gain above 0.5 MHz is below 0.01, so measuring the fast loop with the trim open at AC moved its margin by less than 0.1 deg (limiter of commit bad3543, bench of bad3543 with the trim closed against that of 13e12f8).

### Transient benches and the chain

| Run | Row | Limit | Figure |
|---|---|---|---|
| limiter_attack, tt, slow_cold, fast_hot, 12 V | coil_peak_no_bias | 3.6 V at most | 3.108, 3.267, 3.121 V |
| limiter_step, tt, slow_cold, fast_hot, 12 V | limiter_dip_vrect | 100 mV at most | 64.3, 75.5, 55.7 mV |
| limiter_step, tt, slow_cold, fast_hot, 12 V | limiter_step_vrect_low | 1.35 V at least | 2.597, 2.606, 2.578 V |
| chain, fast_hot, slow_cold, tt, 12 V | coil_peak | 3.6 V at most | 3.487, 3.459, 3.463 V |
| chain, tt, 3 V | coil_peak | 3.6 V at most | 2.515 V |
| chain, the four runs | bit_errors | 0 | 0 |
| chain, fast_hot, slow_cold, tt at 12 V, tt at 3 V | edge_delay | 1.5 us at most | 0.293, 0.288, 0.245, 0.785 us |
| chain, same order | rail_low and rail_high | 1.05 to 1.35 V | 1.209 to 1.216, 1.160 to 1.201, 1.200 to 1.207, 1.192 to 1.216 V |
| chain, same order | vrect_min_v (no row) | | 2.664, 2.622, 2.640, 1.386 V |
| chain, same order | reset_release_v (no row) | | 0.949, 0.932, 0.938, 0.939 V |
| quiescent, tt, 3 V | quiescent | 25 uA at most | 18.06 uA (18.3 uA before) |

CROSSOVER_RESULTS

Through a reader's dip at 12 V the fast loop shows no ringing: in 2 us averages VRECT falls monotonically into the dip and rises back (development copy of limiter_step, fast_hot, set point 2.75 V). After the dip it stays above its old level by 22 to 44 mV at 15 us (limiter_step, 57 to 60 us against 36 to 40 us, every corner), which is the trim removing what it integrated during the dip.

Not run on the final design: the 8% chain runs (an intermediate design, commit 2480feb with the set point at 2.8 V, gave no bit error at fast_hot, 12 V, 8%), the chain at slow_cold and fast_hot at 3 V, the mismatch samples, and the whole `signoff run`.

## Design failures

These belong in the limiter's section of doc/design_notes.md.

| Failure | Cause | Fix | Run |
|---|---|---|---|
| Fast margin 38.5 deg at slow_cold, 4 V, and 44.4 deg at fast_hot, 12 V | limiter_loop held 200 pF where the rectifier holds 100 pF, which put the plant's second pole (the bridge's resistance against C_S in series with the tank) at half its frequency. On the real plant the gate pole (0.5 uA in the 1/133 diode at 4 V) and the sense load pole lie near the 1.6 to 5 MHz crossover | gate diode 1/44, gate driver's degeneration a third with 3 pF across it, driver 12 um, isense copy 1/48 | old limiter on the new bench, with the reset in and before the bridge's 400 Ohm was added: 47.9, 38.5, 59.2 deg at 4 V and 46.2, 49.4, 44.4 deg at 12 V (tt, slow_cold, fast_hot); final figures above |
| Gate driver at 24 um | its gate capacitance loaded the sense node Y | 12 um | limiter_loop, fast_hot 12 V and slow_cold 4 V: 47.3 and 47.5 deg at 24 um, 50.4 and 52.8 deg at 12 um (XrC2 at 352 and 390 um) |
| Trim open from about 3.6 to 8 V | the proportional path alone held VRECT under the set point, and the trim's range (+-0.07 V) was smaller than the droop. The clamp diode on the integrator's output also made it lossy (trim gain at 10 Hz of -0.5 to 1.2 dB at 12 V) | sink-only trim bounded by the bias up to 0.35 uA, fixed source and clamp diode removed, bias-free trip lowered, integrator 2.5 pF | trim figures above |
| The trim would rest at its low end at 12 V in the coil | the envelope model of limiter_loop reads the bias-free VRECT about 0.1 V lower than the coil does. With IBIAS at zero, VRECT in a development copy of limiter_step rose past 2.82 V at fast_hot, 12 V, where limiter_loop still asked 22 nA of trim | bias-free trip lowered further (XrC2) | same development copy with IBIAS at zero: 2.66 V at fast_hot, 12 V (XrC2 at 390 um) |
| limiter_dip_vrect 108 and 119 mV at fast_hot, 12 V | limiter_step feeds VREF and the bias from time zero, which the chip never does. The trim integrated while VRECT crept up after the early trip, overshot to 2.90 V near 16 us and was still unwinding when the dip came at 20 us | dip moved to 40 us and load step to 60 us in the bench. In the chip the bias and VREF come after VRECT, and the chain's turn-on overshoot is 15 mV (fast_hot, 12 V, set point 2.75 V) | limiter_step, fast_hot, 12 V: 55.7 mV |
| coil_peak 3.611 V at fast_hot, 12 V | with the set point at 2.8 V the field's return after each reader dip lifted VRECT from 2.85 to 2.91 V, since the trim had corrected the droop during the dip | set point 2.75 V, then 2.70 V | chain, fast_hot, 12 V: 3.536 V at 2.75 V, 3.501 V at 2.715 V, 3.487 V at 2.70 V |
| Loop bench without an operating point | the whole front end has no DC solution in ngspice (singular matrices in the bandgap and the reset), and with the bandgap left out the reset's latch still failed at slow_cold, 4 V. Holding RST_N low instead turns on the demodulator's preset, which draws about 40 uA from the rail and cut the shunt current at 4 V from 61 to 19 uA. An alter of the trim link after a first operating point made the next one fail | bandgap replaced by 0.6 V through its 0.65 MOhm output, reset left out with RST_N released through 100 kOhm, the comparator's state picked by a nodeset, trim link opened once before the only operating point | every limiter_loop run above converges. With the reset in, where it converged, tt gave 49.3 deg at 4 V and 46.1 deg at 12 V against 48.6 and 46.2 deg without it (development runs on an intermediate limiter) |

The bridge's envelope resistance in limiter_loop is that of the dc-driven bridge plus 400 Ohm. A development deck drove the rectifier at 3 V field through the coil model and from DC, each with a 70 to 80 uA load step, and read the incremental resistance from the coil peak (or the DC drive) to the mean of VRECT: 1.17 against 0.90 kOhm at tt, 0.94 against 0.84 kOhm at slow_cold, 1.37 against 0.97 kOhm at fast_hot. The largest difference is used at every corner.

## Review table

Text for doc/design_review.rst.

| Failing case | Severity | Fix | Test or run |
|---|---|---|---|
| limiter_loop held 200 pF of storage capacitance typed into the bench where the rectifier holds 100 pF. On the real C_S the fast loop read 38 deg at slow_cold, 4 V | high | the bench drives the real rectifier and the blocks on VRECT from the field's DC equivalent, with the bridge's envelope resistance taken from a run, and breaks the loop in the shunt's drain wire by double injection. The limiter's shunt gate and gate driver are faster | limiter_phase_margin at 4 and 12 V and limiter_phase_margin_mid at 6 and 8 V, every corner: 50.0 deg at least |
| The trim's range (+-0.07 V) was smaller than the proportional path's 0.26 V droop from 4 to 12 V, so the slow loop was open below about 8 V and limiter_loop gave no trim figure at 4 V | high | sink-only trim up to 0.35 uA from the bias, which only raises the set point and does nothing before the bias is up; bias-free trip 0.1 to 0.3 V under the set point at 12 V; set point 2.70 V for the rise after a dip | limiter_trim_phase_margin at 4 and 12 V, limiter_trim_phase_margin_mid at 6 and 8 V and limiter_trim_ugf (10 to 50 kHz), every corner: 52.3 deg at least, 21.1 to 29.2 kHz; coil_peak_no_bias 3.27 V at most; chain coil_peak 3.487 V at fast_hot |

## Rows for signoff/pending

Remove `rfid_afe:spec:limiter_trim_phase_margin`: the trim gives a figure at every corner at 4 and 12 V. No limiter row is missed in the runs above. The new project rows limiter_trim_ugf, limiter_phase_margin_mid and limiter_trim_phase_margin_mid (end of signoff/rfid_afe.toml) pass in the table above.

One open point has no row:

    limiter_trim_windup    the trim can raise the set point far more than the droop and is held at its low end only by the bias coming after VRECT. With the bias and VREF present while VRECT is below the set point (limiter_step's sources from time zero), VRECT overshot to 2.90 V at turn-on (development copy of limiter_step, fast_hot, 12 V, set point 2.8 V), and a step from a weak to a strong field could lift the coil further until the integrator unwinds; no run covers a field step

## Notes for files that are not mine

- README.md, results table: the limiter rows take the figures above (fast margin 50.0 deg at fast_hot, 8 V; trim margin 52.3 deg at slow_cold, 4 V; coil peak 3.487 V at fast_hot; no-bias coil peak 3.27 V at slow_cold; dip 75.5 mV at slow_cold; quiescent 18.06 uA).
- doc/design_notes.md, limiter section: the departures on the trim's +-0.07 V bound, on the envelope model's offset against the coil bench, on the coil peak of 3.55 to 3.58 V and on the dip are superseded by the failures above. The set point is 2.70 V against the plan's 2.8 V nominal, because of the rise after a dip. The copy ratio N is about 1370 to 1660 at 12 V (limiter_step: 0.98 to 1.0 mA of shunt against 0.61 to 0.72 uA of ISENSE), and the gate drive is about 25 uA at 12 V field, taken from the shunted surplus.
- doc/design_notes.md, "Rectifier and limiter benches": limiter_step's dip now comes at 40 us and its load step at 60 us, and the envelope model no longer holds 200 pF or a typed-in divider.
- architecture.md, budgets: the 12 V ripple figure (0.23 V p-p with 200 pF) still names 200 pF.
- limiter_attack and limiter_step feed VREF and the bias from ideal sources through resistors, in place of the bandgap and the reference. The real blocks would give the chip's late bias at turn-on. They are left as they are.
