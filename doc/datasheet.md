# suitag analog front end

suitag is the analog front end of an ISO/IEC 14443 type B contactless tag on IHP SG13G2. Connected to an external tag coil, it draws its power and the reader's data from the 13.56 MHz field. It gives the tag's digital core a regulated 1.2 V rail, a power-on reset and the reader's 10% ASK demodulated at 106 kbps, and it loads the coil on command for the tag's answer. The field may induce 3 to 12 V peak in the open coil. It also gives the core the carrier as a rail-level clock, CLK. The digital core is not part of this IP. The answer logic, which keys the 847.5 kHz subcarrier, is delivered as a block with figures of its own, but is not yet joined to the front end (Answer logic and carrier clock).

A reader's dip is sensed in two ways at one summing node. The node takes a divided copy of the rectified voltage VRECT and a copy of the shunt limiter's current. In a weak field the limiter is idle and the dip lowers VRECT. In a strong field the limiter holds VRECT and the dip lowers the shunt current instead. The demodulator therefore sees the dip from 3 V to 12 V without a gain change.

## Block diagram

```
 LA ──┬─────────────┬───────────────┬───────────────┐
      │ rectifier   │ load_mod ◄── MOD  clock_extract ──► CLK
 LB ──┴──────┬──────┴───────────────┴───────────────┘
             │ VRECT (100 pF on chip)
   ┌─────────┼───────────┬───────────┬─────────────────┐
   limiter   reference   bandgap     regulator         ask_demod
   │ ISENSE  │ bias      │ VREF      │ VDD (C_L)       │ ◄── ISENSE, VRECT
   └─────────┴───────────┴───────────┴─ por ─► RST_N ──┴──► DOUT
```

| Block | Function |
|---|---|
| rectifier | bridge of a cross-coupled hv NMOS lower pair and threshold-compensated hv PMOS upper devices, 100 pF storage capacitor on VRECT |
| limiter | shunt across the coil with a bias-free proportional path and a slow trim of its set point, held while DOUT is low; ISENSE carries a 1/16 copy of the shunt's drive |
| reference | self-biased current reference with start-up, 1 uA to each block |
| bandgap | sub-1 V current-mode bandgap on the kit's bipolar devices, VREF for the regulator, limiter and reset |
| regulator | five-transistor hv OTA and hv PMOS pass device, 1.2 V on VDD |
| por | rail divider, RC filter and Schmitt comparator against VREF, held until the bias and VREF are up |
| ask_demod | summing node, valley detector, low-pass, differentiator and Schmitt trigger with preset, output buffer; drawn and extracted |
| load_mod | hv NMOS switches with series resistors from LA and LB to VSS, driven from MOD through a level shifter |
| clock_extract | hv NMOS pull-downs from LA and LB setting and resetting a latch on the rail, CLK from the latch through an inverter; no bias |

## Pins

| Pin | Type | Description |
|---|---|---|
| LA, LB | analog | tag coil |
| VRECT | supply | rectified node; no external load |
| VDD | supply out | 1.2 V rail for the digital core |
| MOD | digital in, VDD level | high loads the coil |
| RST_N | digital out, VDD level | low while the rail is not usable |
| DOUT | digital out, VDD level | high while the carrier is unmodulated, low in a dip |
| CLK | digital out, VDD level | carrier clock, rising as LA rises, one edge a carrier period |
| VSS | ground | |

## Operating conditions

| Parameter | Value |
|---|---|
| open-circuit coil amplitude, V_T | 3 to 12 V peak |
| temperature | -25 to 85 C |
| tag coil | 1.5 uH, 92 pF, Q of 30, parallel |
| reader modulation | ASK 10% (8% as a stretch goal), 106 kbps, envelope edges of 1 us |
| rail load | up to 50 uA and 20 pF |
| corners signed off | tt at 27 C; ss at -25 C with wcs passives; ff at 85 C with bcs passives |

V_T follows the coupling to the reader as V_T = k Q_T sqrt(L_T / L_R) V_R.

## Operation

### Power-up

As the field rises, the rectifier charges the storage capacitor on VRECT. The reference and the bandgap start on their own once VRECT passes about 1.3 V, and the regulator brings VDD up with a soft start. RST_N stays low until the rail has passed 0.8 V, the bias current has reached half its nominal value and VREF has settled, and it is released before the rail reaches 1.05 V. The demodulator holds DOUT high while RST_N is low and for 4 to 10 us after, so the first reader edge that it reads is a fall.

### Data

DOUT is high while the carrier is unmodulated and low during a reader's dip. The valley detector and the 0.1 us low-pass take the carrier ripple off the summing node, and the differentiator (about 2 us) turns each edge of the dip into a pulse at the Schmitt trigger. The model table below gives, for each corner and field of the CI run, the dip's two terms at the summing node, the pulses, the thresholds, the Schmitt input's resting levels over three zeros and two ones, and the delays. A DOUT edge follows the middle of the reader's envelope edge by at most 1.5 us (row edge_delay). The first bit after the reset has no edge, and the preset sets it to the carrier-on level.

### Strong field

The limiter begins to carry current near 4 V field: at slow_cold the copy-current term of the dip is 4.6 mV at 4.0 V and 26 mV at 4.4 V, and the VRECT term falls from 172 to 53 mV (`doc/runs/model_slow_cold.txt`, make model-sweep on commit 97f0022, model). At 10% the dip at the summing node is smallest in that crossover: 79 mV at slow_cold, 4.4 V, and 94 mV at fast_hot, 6 V, against about 177 mV at 2.7 V (make model-sweep, model; at 3.6 V at every corner and at 4.4 V at tt the front end had not settled before the model's dip, and the model gave no figure there, `signoff/pending`, model_sweep_unsettled). The curves below give the edge delay and the coil peak against the field. Its proportional path needs no bias and clamps the coil from turn-on (row coil_peak_no_bias), and its trim loop then moves the clamp to its 2.7 V set point on VRECT. From there up to 12 V the reader's dip shows mostly as a fall of the shunt current.

### Load modulation

MOD high connects both coil pins to VSS through 5 kOhm. Below the limiter's clamp this lowers the coil amplitude by about an eighth. Above it the limiter's fast path gives back most of what the switches take, so the change is a few percent (`signoff/pending`, `load_mod_depth`, with the recorded figures). The rail stays in its window either way (row load_mod_rail_low). In a strong field DOUT follows the tag's own load modulation while MOD toggles, so the core must not read it then. The limiter's trim is then held for the halves in which DOUT is low.

## Electrical characteristics

Each row holds at every corner that it is set for, the three unless the specification or the plan names one (quiescent and model_delay at tt, rectifier_drop at slow_cold, for example), and at each field, ramp or load that it names; the At column gives the worst case. A row with samples holds for every mismatch sample, at tt, or at fast_hot for the start-up rows. The source column says whether the figure comes from the model, from transistors with the demodulator extracted from its layout in the same run, or from transistor schematics alone. Schematics carry junction areas and estimated wire loads. The limits are the specification's, and the plan's where a row is not in the specification.

<!-- characteristics begin -->
Generated by `make datasheet` from the CI run of commit 97f0022 (.ci/run on a clean clone, empty HOME).

`signoff/rfid_afe.toml`:

| Row | Parameter | Limit | Worst | Unit | At | Source | Verdict |
|---|---|---|---|---|---|---|---|
| bit_errors_tt | 8-bit pattern with three zeros in a run, bit errors at 3 V and 12 V, typical | at most 0 | 0 |  | tt vt=3.0 | schematic, demodulator extracted | met |
| bit_errors | 8-bit pattern with three zeros in a run, bit errors at 3 V and 12 V, demodulator extracted | at most 0 | 0 |  | tt vt=3.0 | schematic, demodulator extracted | met |
| edge_delay | demodulated edge against the reader's envelope edge, worst of every edge, demodulator extracted | at most 1.5 | 1.111 | us | slow_cold vt=3.0 | schematic, demodulator extracted | met |
| rail_low | lowest rail during the pattern, 50 uA load, at 3 V and 12 V | at least 1.05 | 1.1491 | V | fast_hot vt=3.0 | schematic, demodulator extracted | met |
| rail_high | highest rail during the pattern, 50 uA load, at 3 V and 12 V | at most 1.35 | 1.2307 | V | fast_hot vt=3.0 | schematic, demodulator extracted | met |
| coil_peak | differential coil peak over the whole run from field turn-on, at 12 V | at most 3.6 | 3.2948 | V | fast_hot vt=12.0 | schematic, demodulator extracted | met |
| por_release | rail voltage at which the reset is released, rail ramps of 10 us and 1 ms | at least 0.8, at most 1.05 | 0.99305 | V | slow_cold ramp=1e-05 | schematic | met |
| quiescent | current from the rectified node less load and shunt, at 3 V | at most 25 | 23.571 | uA | tt vt=3.0 | schematic, demodulator extracted | met |
| bit_errors_mismatch | bit errors with mismatch, at 3 V and 12 V | at most 0 | 0 |  | tt vt=3.0 sample 1 | schematic, demodulator extracted | met |
| rail_low_mismatch | lowest rail during the pattern with mismatch | at least 1.05 | 1.1586 | V | tt vt=3.0 sample 5 | schematic, demodulator extracted | met |
| rail_high_mismatch | highest rail during the pattern with mismatch | at most 1.35 | 1.2665 | V | tt vt=3.0 sample 4 | schematic, demodulator extracted | met |
| por_release_mismatch | reset release level with mismatch, 10 us ramp | at least 0.8, at most 1.05 | 0.99221 | V | tt ramp=1e-05 sample 8 | schematic | met |
| regulator_phase_margin | regulator loop phase margin, 1 uA and 50 uA load, rectified node at 1.5 V and 3.3 V | at least 45 | 55.546 | deg | slow_cold iload=5e-05 vrect=1.5 | schematic | met |
| limiter_phase_margin | limiter fast loop phase margin while clamping, at 4 V and 12 V | at least 45 | 56.03 | deg | fast_hot vt=12.0 | schematic, demodulator extracted | met |
| limiter_trim_phase_margin | limiter slow trim loop phase margin while clamping, at 4 V and 12 V | at least 45 | 53.208 | deg | slow_cold vt=4.0 | schematic, demodulator extracted | met |
| reference_startup | reference current after a 1 us and a 1 ms supply ramp | at least 0.5 | 0.93422 | uA | fast_hot ramp=1e-06 | schematic | met |
| bandgap_startup | bandgap output against its nominal after a 1 us and a 1 ms supply ramp | at least 0.9, at most 1.1 | 1.0114 |  | fast_hot ramp=0.001 | schematic | met |
| model_ber | model bit-error rate, Schmitt thresholds at their 3-sigma mismatch offset, at 3 V and 12 V | at most 1e-06 | 0 |  | tt vt=3.0 | model | met |
| model_delay | model edge delay against the extracted demodulator's | at most 0.3 | 0.094234 | us | tt | model | met |
| bit_errors_2v7 | bit errors at 2.7 V, demodulator extracted | at most 0 | 0 |  | tt vt=2.7 | schematic, demodulator extracted | met (stretch) |
| bit_errors_8pct | bit errors at an 8% modulation index, 3 V and 12 V, demodulator extracted | at most 0 | 0 |  | tt mi=0.08 vt=3.0 | schematic, demodulator extracted | met (stretch) |
| logic_failures | answer logic against its reference model in the self-checking Icarus bench, mismatches | at most 0 | 0 |  | tt | schematic | met |
| logic_reset_unknowns | answer logic outputs unknown or floating after reset, Icarus reset test | at most 0 | 0 |  | tt | schematic | met |
| flow_violations | answer logic through the kit's stock OpenROAD flow, routing violations after detailed routing | at most 0 | 0 |  | tt | schematic | met |
| flow_setup_slack_slow | answer logic setup slack at the slow library with a 5% derate, 73.7 ns clock | at least 0 | 42.265 | ns | tt | schematic | met |
| flow_hold_slack_slow | answer logic hold slack at the slow library with a 5% derate | at least 0 | 0.1796 | ns | tt | schematic | met |
| flow_setup_slack_fast | answer logic setup slack at the fast library with a 5% derate, 73.7 ns clock | at least 0 | 42.813 | ns | tt | schematic | met |
| flow_hold_slack_fast | answer logic hold slack at the fast library with a 5% derate | at least 0 | 0.1147 | ns | tt | schematic | met |
| cin | capacitance across LA and LB at 13.56 MHz, VRECT at its 3 V field level | at most 1 | 0.16695 | pF | slow_cold | schematic | met |
| por_waits_for_bias | reset release after the bias appears, reference started 15 us after the rail is up | at least 0 | 0.50008 | us | slow_cold | schematic | met |
| coil_peak_no_bias | coil peak from a 12 V turn-on with the reference held at zero current and VREF at 0 | at most 3.6 | 2.9999 | V | slow_cold vt=12.0 | schematic | met |
| line_step_rail_low | lowest rail through a 0.55 V VRECT step and 0.23 V ripple, 1 uA and 50 uA load | at least 1.05 | 1.1715 | V | fast_hot iload=5e-05 | schematic | met |
| line_step_rail_high | highest rail through a 0.55 V VRECT step and 0.23 V ripple, 1 uA and 50 uA load | at most 1.35 | 1.2085 | V | slow_cold iload=1e-06 | schematic | met |
| line_rejection | rail rejection of VRECT at 300 kHz, 1 uA and 50 uA load, regulator alone, VREF and bias from ideal sources | at least 30 | 33.397 | dB | fast_hot iload=5e-05 | schematic | met |
| limiter_dip_vrect | VRECT move through a reader dip at 12 V field, reader driven through the coil model | at most 100 | 76.58 | mV | fast_hot vt=12.0 | schematic | met |
| limiter_step_vrect_low | lowest VRECT through a 0.3 mA load step at 12 V field | at least 1.35 | 2.5733 | V | slow_cold vt=12.0 | schematic | met |
| rectifier_reverse_charge | reverse charge of the upper pair against its forward charge, 70 uA load, at 3 V and 12 V | at most 5 | 3.9015 | % | slow_cold vt=3.0 | schematic | met |
| rectifier_drop | coil peak less the mean of VRECT, 70 uA load, 3 V field | at most 0.35 | 0.33729 | V | slow_cold vt=3.0 | schematic | met |
| clock_missing | CLK rising edges missing or extra against the coil's carrier, from the reset's release through the chain's pattern | at most 0 | 0 |  | tt vt=2.7 | schematic, demodulator extracted | met |
| clock_missing_8pct | CLK rising edges missing or extra against the coil's carrier, through the chain's pattern at 8% | at most 0 | 0 |  | tt mi=0.08 vt=3.0 | schematic, demodulator extracted | met |
| clock_duty | CLK duty of the period farthest from half, from the reset's release through the chain's pattern | at least 40, at most 60 | 56.1 | % | slow_cold vt=3.0 | schematic, demodulator extracted | met |
| clock_duty_8pct | CLK duty of the period farthest from half, through the chain's pattern at 8% | at least 40, at most 60 | 56.1 | % | slow_cold mi=0.08 vt=3.0 | schematic, demodulator extracted | met |
| clock_lead | time from CLK valid with no missing edge to the release of the reset, from field turn-on | at least 0.15 | 5.8654 | us | slow_cold vt=12.0 | schematic, demodulator extracted | met |
| edge_delay_after_zeros | demodulated edge against the reader's envelope edge, pattern 0 1 0 0 0 1 1 0 at 4.45 and 4.5 V field, demodulator extracted | at most 1.5 | 0.7125 | us | slow_cold pattern=70 vt=4.5 | schematic, demodulator extracted | met |
| bit_errors_after_zeros | bit errors with the pattern 0 1 0 0 0 1 1 0 at 4.45 and 4.5 V field, demodulator extracted | at most 0 | 0 |  | slow_cold pattern=70 vt=4.45 | schematic, demodulator extracted | met |
| load_mod_rail_low | lowest rail while MOD toggles at 847.5 kHz, 50 uA load, at 3 V and 12 V | at least 1.05 | 1.1424 | V | fast_hot vt=3.0 | schematic, demodulator extracted | met |
| regulator_step_rail_low | lowest rail through 1 to 50 uA load steps and back with 1 us edges, VRECT 1.5 V and 3.3 V | at least 1.05 | 1.0991 | V | fast_hot vrect=1.5 | schematic | met |
| regulator_step_rail_high | highest rail through 1 to 50 uA load steps and back with 1 us edges, VRECT 1.5 V and 3.3 V | at most 1.35 | 1.3104 | V | fast_hot vrect=1.5 | schematic | met |
| rail_high_2v7 | highest rail during the pattern at 2.7 V field, where VRECT falls below the rail in each dip | at most 1.35 | 1.3277 | V | fast_hot vt=2.7 | schematic, demodulator extracted | met |
| por_hysteresis | release level less the reassert level, rail rising and falling at 6 mV/us, VRECT at 1.3 V | at least 1 | 56.692 | mV | tt | schematic | met |
| por_dip_reassert | a rail dip to 0.7 V for 2 us reasserts the reset, which releases again after it (1 = yes) | at least 1 | 1 |  | tt | schematic | met |
| reference_phase_margin | reference loop phase margin, VRECT at 1.3 V and 3.3 V | at least 45 | 67.313 | deg | fast_hot vrect=3.3 | schematic | met |
| bandgap_phase_margin | bandgap amplifier loop phase margin, VRECT at 1.3 V and 3.3 V | at least 45 | 65.272 | deg | fast_hot vrect=3.3 | schematic | met |
| limiter_trim_ugf | limiter trim loop unity-gain frequency while clamping, 4 to 12 V | at least 10, at most 50 | 20.727 | kHz | slow_cold vt=12.0 | schematic, demodulator extracted | met |
| limiter_phase_margin_mid | limiter fast loop phase margin while clamping, at 6 V and 8 V | at least 45 | 55.467 | deg | fast_hot vt=8.0 | schematic, demodulator extracted | met |
| limiter_trim_phase_margin_mid | limiter trim loop phase margin while clamping, at 6 V and 8 V | at least 45 | 53.524 | deg | slow_cold vt=6.0 | schematic, demodulator extracted | met |
| answer_cells_mismatches | MODX and ETU of the logic as transistor cells against its reference model, each carrier period from the reset's release | at most 0 | 0 |  | tt vt=3.0 | schematic | met |
| logic_idle_current | answer logic's current from the rail, idle at 13.56 MHz with TX_EN low after the reset's release, as the kit's transistor cells | at most 1 | 0.34571 | uA | tt vt=3.0 | schematic | met |
| answer_cells_periods | carrier periods with TX_EN high checked in that run, at least two bit times | at least 256 | 288 |  | tt vt=3.0 | schematic | met |
| startup_rail_low | lowest rail from 40 us, field turned on at 12 V or raised from 2.7 to 12 V with the rail up, 50 uA load | at least 1.05 | 1.1475 | V | fast_hot vstart=2.7 vt=12.0 | schematic, demodulator extracted | met |
| startup_rail_high | highest rail from 40 us, field turned on at 12 V or raised from 2.7 to 12 V with the rail up, 50 uA load | at most 1.35 | 1.2222 | V | tt vstart=2.7 vt=12.0 | schematic, demodulator extracted | met |
| startup_reset | reset released throughout from 40 us, field turned on at 12 V or raised from 2.7 to 12 V (1 = yes) | at least 1 | 1 |  | tt vstart=0.0 vt=12.0 | schematic, demodulator extracted | met |
| startup_rail_low_mismatch | lowest rail from 40 us with mismatch, field turned on at 12 V or raised from 2.7 to 12 V, 50 uA load | at least 1.05 | 1.0983 | V | fast_hot vstart=2.7 vt=12.0 sample 10 | schematic, demodulator extracted | met |
| startup_rail_high_mismatch | highest rail from 40 us with mismatch, field turned on at 12 V or raised from 2.7 to 12 V, 50 uA load | at most 1.35 | 1.2682 | V | fast_hot vstart=2.7 vt=12.0 sample 8 | schematic, demodulator extracted | met |
| startup_reset_mismatch | reset released throughout from 40 us with mismatch, field turned on at 12 V or raised from 2.7 to 12 V (1 = yes) | at least 1 | 1 |  | fast_hot vstart=0.0 vt=12.0 sample 1 | schematic, demodulator extracted | met |

`signoff/ask_demod.toml`:

| Row | Parameter | Limit | Worst | Unit | At | Source | Verdict |
|---|---|---|---|---|---|---|---|
| demod_edge_delay | edge delay of the demodulator alone, middle of the VRECT ramp to DOUT at half the rail, worst edge of the chain's pattern of 3 V dips; held to the plan's 0.7 us for the demodulator's stages, which the schematic meets at every corner | at most 0.7 | 0.2209 | us | slow_cold | extracted | met |

The model at each corner and field of the run, from the run's own logs:

| Figure | tt, 3.0 V | tt, 12.0 V | slow_cold, 3.0 V | slow_cold, 12.0 V | fast_hot, 3.0 V | fast_hot, 12.0 V |
|---|---|---|---|---|---|---|
| dip, VRECT term (mV) | 197.5 | 31.7 | 197.3 | 54.2 | 196.1 | 33.1 |
| dip, copy term (mV) | 0.000 | 188.1 | 0.000 | 48.6 | 0.002 | 167.3 |
| pulse, fall (mV) | 83.4 | 146.9 | 100.0 | 74.9 | 64.9 | 108.7 |
| pulse, rise (mV) | 81.3 | 109.3 | 101.0 | 73.1 | 56.2 | 65.7 |
| threshold up (mV) | 17.7 | 17.7 | 15.7 | 15.7 | 18.2 | 18.2 |
| threshold down (mV) | -17.8 | -17.8 | -15.9 | -15.9 | -18.9 | -18.9 |
| sigma up (mV) | 2.827 | 2.829 | 2.815 | 2.816 | 2.832 | 2.843 |
| sigma down (mV) | 3.256 | 3.253 | 3.265 | 3.272 | 3.284 | 3.288 |
| rest, carrier on (mV) | 0.048 | 0.393 | 0.596 | 0.707 | -0.040 | -0.091 |
| rest, in the dip (mV) | -0.165 | -0.123 | -0.415 | -0.127 | -0.056 | -0.033 |
| noise (uV rms) | 122.0 | 131.0 | 109.5 | 105.3 | 137.7 | 143.8 |
| error rate | 0 | 0 | 0 | 0 | 0 | 0 |
| margin (sigma) | 66.5 | 64.6 | 61.6 | 65.0 | 65.6 | 62.3 |
| model delay, fall (us) | 0.777 | 0.205 | 0.765 | 0.445 | 0.853 | 0.229 |
| transistors, fall (us) | 0.727 | 0.117 | 0.680 | 0.379 | 0.792 | 0.137 |
| model delay, rise (us) | 0.886 | 0.318 | 0.805 | 0.283 | 1.034 | 0.420 |
| transistors, rise (us) | 0.792 | 0.184 | 0.714 | 0.198 | 0.868 | 0.226 |

The drawn demodulator takes 21,468 um2 and its sign-off ends PASS.
<!-- characteristics end -->

The model's noise is an estimate from .noise at the settled operating point of the demodulator, with the front end's levels. ngspice has no periodic noise analysis, and the comparator pair's own noise is not in the estimate. An error rate beyond about 38 sigma underflows to 0, and the margin in sigmas is printed beside it. The model takes every parameter from simulations that its bench runs at the corner in hand: the dip, the front end's lags and the Schmitt input's resting levels from a run of the whole front end through the coil over three zeros and two ones, the stages' gains and time constants from AC runs, the valley detector's slew from a step, the noise from .noise, the Schmitt thresholds and the comparator's delay from two ramps, and the thresholds' spread from 20 seeded mismatch samples. The error rate adds the probability of a missed edge to the rate of false crossings between edges, where the input rests at the lowest level of that run with the carrier on and the highest in the dip, with each threshold at its 3-sigma offset in both directions.

## Quiescent current

<!-- quiescent begin -->
Generated by `make datasheet` from make quiescent-blocks on commit 97f0022: the mean over 20 carrier periods of the current into each block's VRECT and VDD pins at tt and 3 V field, unmodulated, with the limiter idle, on the schematics with the demodulator extracted. The regulator's share is what it takes from VRECT less what it gives the rail, and the 50 uA load is left out. The reference's share holds the 1 uA that it sends to each of the other five blocks.

| Block | Plan's share (uA) | Measured (uA) |
|---|---|---|
| reference | 2 | 6.45 |
| bandgap | 3 | 2.35 |
| regulator | 4 | 5.03 |
| limiter | 3 | 1.50 |
| ask_demod | 5 | 2.47 |
| por | 1.5 | 2.06 |
| rectifier | 1.5 | 1.34 |
| load_mod | 0 | 0.00 |
| clock_extract | 1.5 | 2.54 |
| total | 21.5 | 23.75 |
<!-- quiescent end -->

## Curves

![chain at tt and 3 V field: envelope, VRECT, rail and DOUT, demodulator extracted](datasheet_chain_3v.png)

![chain at tt and 12 V field: envelope, VRECT, rail and DOUT, demodulator extracted](datasheet_chain_12v.png)

![worst edge delay and coil peak against the field, three corners, 10% and 8%, and the pattern 0 1 0 0 0 1 1 0 at 10%, demodulator extracted](datasheet_field.png)

![RST_N against the rail, 10 us ramps at three corners and a 1 ms ramp at tt, schematic](datasheet_reset.png)

![rail through 1 to 50 uA load steps, VRECT at 1.5 V, three corners, schematic](datasheet_load_step.png)

![ask_demod layout, drawn in Magic (make layout-png)](ask_demod_layout.png)

<!-- curves begin -->
Drawn by `make datasheet` from the run folders of the CI run of commit 97f0022 (.ci/run on a clean clone, empty HOME) and of make crossover and make crossover-corners on commit 97f0022.
<!-- curves end -->

## Answer logic and carrier clock

The answer logic (rtl/answer.sv) runs on the carrier clock and drives the load modulator with the tag's answer. While TX_EN is high a 7-bit counter runs on CLK, its bit 3 is the 847.5 kHz subcarrier, and MODX is that subcarrier exclusive-or a phase register, which takes the complement of TXD at the end of each bit time of 128 clock periods, where ETU is high for one period. Every answer starts with a whole bit time of the reference phase. While TX_EN is low the counter and phase are held cleared and MODX follows the pin MOD. The counter, phase and MODX registers are clocked through the kit's clock gate, and the reset synchroniser stops its own clock once released.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | carrier clock |
| RST_N | in | reset from the front end |
| TX_EN | in | answer enable, launched on CLK |
| TXD | in | data of the next bit, sampled at ETU |
| MOD | in | direct load modulation while TX_EN is low |
| MODX | out | load modulation to load_mod |
| ETU | out | last clock period of each bit time |

Figures of the logic from the CI run of commit 0a4e914 (stock OpenROAD flow, routed, OpenRCX parasitics, one library corner loaded at a time with a 5% derate, and the Icarus benches on the RTL and on the synthesised netlist; answer_cells with the logic as the kit's transistor cells at tt):

| Figure | Value |
|---|---|
| clock | 73.7 ns (13.56 MHz) |
| cells, fill excluded | 59 |
| cell area | 1097.7 um2 |
| routing violations | 0 |
| setup and hold slack, slow library (1.08 V, 125 C) | 42.26 ns, 0.180 ns |
| setup and hold slack, fast library (1.32 V, -40 C) | 42.81 ns, 0.115 ns |
| testbench checks against the reference model | 101,802, no failure |
| unknown outputs in the reset test | 0 |
| MODX and ETU of the transistor cells against the reference model, tt | no mismatch over 327 clock periods |
| idle current, 13.56 MHz, TX_EN low, tt | 0.35 uA |

The carrier clock extractor (cells/clock_extract.spice) sets a latch on the rail from LA and resets it from LB through hv pull-downs, and needs no bias; a 25 fF capacitor on each latch node slows its flips enough for the whole chip to simulate. In the chain, at every corner, at 2.7, 3 and 12 V through the 10% pattern and at 3 and 12 V through the 8% pattern, CLK on the logic's clock pins had no rising edge missing or extra from the reset's release to the end of the run, a duty of 54.3 to 56.3%, and was valid 4.35 to 11.92 us before the reset's release (CI run of commit e11135c, schematic with the demodulator extracted). At 4.4 V, and through an 8% and a 14% dip at 2.7 to 12 V, it had no edge missing or extra and a duty of 54.2 to 55.5% (make clock on commit e11135c, doc/runs/clock.txt, schematic with the demodulator extracted). It draws 2.22 uA at 3 V, tt, with CLK on 5 fF (make clock on commit e11135c), and 2.55 uA in the quiescent current with CLK on the logic's 19.9 fF (make quiescent-blocks on commit 97f0022; 2.60 uA on commit e11135c), both on the schematic with the demodulator extracted.

## Known limitations

Open items are listed in `signoff/pending`, with their figures; the datasheet's own figures on them come from the runs named there.

- Limiter at the crossings of process and passives. At ss, -25 C with bcs passives the bias-free trip rises to about 3.0 V of VRECT and the trim is off, so VRECT stays at 2.8 to 3.0 V from 4 to 12 V field and the unmodulated coil reaches 3.55 V at 12 V. At ff, 85 C with wcs passives the trip falls to about 1.95 V and the trim saturates, so VRECT sits at 2.2 to 2.6 V. The locked corners pair slow transistors with wcs passives and fast ones with bcs passives, where the clamp regulates at 2.7 V (make crossings, schematic). The chain has not been run at the crossings.
- Rectifier drop. The drop from coil peak to the mean of VRECT at 70 uA and 3 V field is 0.337 V at slow_cold, within the plan's 0.35 V, but 0.386 V at fast_hot and 0.394 V at ff, 85 C with wcs passives (make crossings, schematic). The chain's rows hold at fast_hot.
- Limiter trim below the clamp. The trim is held while DOUT is low, but below the clamp's field it runs to its upper end, so when the field rises from there VRECT overshoots: from 2.7 to 12 V field over 10 us it reaches 3.23 to 3.30 V and is back at its level within about 45 us of the rise's end (startup, CI of commit 97f0022, schematic with the demodulator extracted, and a development copy of its nominal decks). A step from a weak to a strong field through the coil is not characterised.
- Load modulation depth. MOD changes the coil amplitude by 11.9 to 14.1% at 3 V but by 2.4 to 2.5% at 12 V, where the limiter gives back what the switches take (make crossings, four corners).
- Schmitt trigger levels. The pulses at the Schmitt input are 37.5 to 146.9 mV and the thresholds about +-16 to +-19 mV, below the 150 mV and +-50 mV of the design plan; the error rate's margin is 12.8 noise sigmas or more with the thresholds at their 3-sigma offset, least at slow_cold, 4.0 V, where the input rests at -4.7 mV with the carrier on (the CI run and make model-sweep on commit 97f0022, model).
- The bandgap starts from the reference's bias current; with no bias current at all it stays off.
- The answer logic is not in the top level yet: with it in the whole chip, runs stopped in the simulator or took about twice the CPU per run (`signoff/pending`, top_answer_path). The logic's idle current is measured on the logic alone, not in the quiescent row (quiescent_logic).
- The clock extractor draws 2.22 uA at 3 V, tt, with CLK on 5 fF, over the plan's 1.5 uA (`signoff/pending`, clock_extract).
- With the bandgap's VREF, which follows VRECT, and a 50 uA load, the rail rejects VRECT at 300 kHz by less than 30 dB.
- The figures are from schematics with junction areas and estimated wire loads, but for the demodulator, which is extracted from its layout. Mismatch is simulated with fixed seeds: five samples of the chain and twenty of the reset bench at tt, twelve of the power-up from the field at fast_hot, and twenty of the model's comparator at each corner.
