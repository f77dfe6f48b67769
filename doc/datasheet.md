# suitag analog front end

suitag is the analog front end of an ISO/IEC 14443 type B contactless tag on IHP SG13G2. Connected to an external tag coil, it draws its power and the reader's data from the 13.56 MHz field. It gives the tag's digital core a regulated 1.2 V rail, a power-on reset and the reader's 10% ASK demodulated at 106 kbps, and it loads the coil on command for the tag's answer. The field may induce 3 to 12 V peak in the open coil. The digital core, clock recovery and the 847.5 kHz subcarrier are not part of this IP.

A reader's dip is sensed in two ways at one summing node. The node takes a divided copy of the rectified voltage VRECT and a copy of the shunt limiter's current. In a weak field the limiter is idle and the dip lowers VRECT. In a strong field the limiter holds VRECT and the dip lowers the shunt current instead. The demodulator therefore sees the dip from 3 V to 12 V without a gain change.

## Block diagram

```
 LA ──┬─────────────┬───────────────┐
      │ rectifier   │ load_mod ◄── MOD
 LB ──┴──────┬──────┴───────────────┘
             │ VRECT (100 pF on chip)
   ┌─────────┼───────────┬───────────┬─────────────────┐
   limiter   reference   bandgap     regulator         ask_demod
   │ ISENSE  │ bias      │ VREF      │ VDD (C_L)       │ ◄── ISENSE, VRECT
   └─────────┴───────────┴───────────┴─ por ─► RST_N ──┴──► DOUT
```

| Block | Function |
|---|---|
| rectifier | bridge of a cross-coupled hv NMOS lower pair and threshold-compensated hv PMOS upper devices, 100 pF storage capacitor on VRECT |
| limiter | shunt across the coil with a bias-free proportional path and a slow trim of its set point; ISENSE carries a 1/24 copy of the shunt's drive |
| reference | self-biased current reference with start-up, 1 uA to each block |
| bandgap | sub-1 V current-mode bandgap on the kit's bipolar devices, VREF for the regulator, limiter and reset |
| regulator | five-transistor hv OTA and hv PMOS pass device, 1.2 V on VDD |
| por | rail divider, RC filter and Schmitt comparator against VREF, held until the bias and VREF are up |
| ask_demod | summing node, valley detector, low-pass, differentiator and Schmitt trigger with preset, output buffer; drawn and extracted |
| load_mod | hv NMOS switches with series resistors from LA and LB to VSS, driven from MOD through a level shifter |

## Pins

| Pin | Type | Description |
|---|---|---|
| LA, LB | analog | tag coil |
| VRECT | supply | rectified node; no external load |
| VDD | supply out | 1.2 V rail for the digital core |
| MOD | digital in, VDD level | high loads the coil |
| RST_N | digital out, VDD level | low while the rail is not usable |
| DOUT | digital out, VDD level | high while the carrier is unmodulated, low in a dip |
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

As the field rises, the rectifier charges the storage capacitor on VRECT. The reference and the bandgap start on their own once VRECT passes about 1.3 V, and the regulator brings VDD up with a soft start. RST_N stays low until the rail has passed 0.8 V, the bias current has reached half its nominal value and VREF has settled, and it is released before the rail reaches 1.05 V. The demodulator holds DOUT high while RST_N is low and for about 10 us after, so the first reader edge that it reads is a fall.

### Data

DOUT is high while the carrier is unmodulated and low during a reader's dip. The valley detector and the 0.1 us low-pass take the carrier ripple off the summing node, and the differentiator (about 2 us) turns each edge of the dip into a pulse at the Schmitt trigger. The model table below gives, for each corner and field of the CI run, the dip's two terms at the summing node, the pulses, the thresholds and the delays. A DOUT edge follows the middle of the reader's envelope edge by at most 1.5 us (row edge_delay). The first bit after the reset has no edge, and the preset sets it to the carrier-on level.

### Strong field

The limiter starts to carry current between 4.0 and 4.4 V field at tt (the copy-current term of the dip in `doc/runs/model_tt.txt`, make model-sweep). Its proportional path needs no bias and clamps the coil from turn-on (row coil_peak_no_bias), and its trim loop then moves the clamp to its 2.7 V set point on VRECT. From there up to 12 V the reader's dip shows mostly as a fall of the shunt current.

### Load modulation

MOD high connects both coil pins to VSS through 5 kOhm. Below the limiter's clamp this lowers the coil amplitude by about an eighth. Above it the limiter's fast path gives back most of what the switches take, so the change is a few percent (`signoff/pending`, `load_mod_depth`, with the recorded figures). The rail stays in its window either way (row load_mod_rail_low).

## Electrical characteristics

Every row holds at the three corners, and the rows that name a field, a ramp or a load hold at each of them. A row with samples holds for every mismatch sample at tt. The source column says whether the figure comes from the model, from transistors with the demodulator extracted from its layout in the same run, or from transistor schematics alone. Schematics carry junction areas and estimated wire loads. The limits are the specification's, and the plan's where a row is not in the specification.

<!-- characteristics begin -->
<!-- characteristics end -->

The model's noise is an estimate from .noise at the settled operating point of the demodulator, with the front end's levels. ngspice has no periodic noise analysis, and the comparator pair's own noise is not in the estimate. An error rate beyond about 38 sigma underflows to 0, and the margin in sigmas is printed beside it. The model takes every parameter from simulations that its bench runs at the corner in hand: the dip and the front end's lags from a short run of the whole front end through the coil, the stages' gains and time constants from AC runs, the valley detector's slew from a step, the noise from .noise, the Schmitt thresholds and the comparator's delay from two ramps, and the thresholds' spread from 20 seeded mismatch samples. The error rate adds the probability of a missed edge to the rate of false crossings between edges, with each threshold at its 3-sigma offset in both directions.

## Quiescent current

<!-- quiescent begin -->
<!-- quiescent end -->

## Curves

![chain at tt and 3 V field: envelope, VRECT, rail and DOUT, demodulator extracted](datasheet_chain_3v.png)

![chain at tt and 12 V field: envelope, VRECT, rail and DOUT, demodulator extracted](datasheet_chain_12v.png)

![worst edge delay and coil peak against the field, three corners, 10% and 8%, demodulator extracted](datasheet_field.png)

![RST_N against the rail, 10 us ramps at three corners and a 1 ms ramp at tt](datasheet_reset.png)

![rail through 1 to 50 uA load steps, VRECT at 1.5 V, three corners](datasheet_load_step.png)

![ask_demod layout](ask_demod_layout.png)

<!-- curves begin -->
<!-- curves end -->

## Known limitations

Open items are listed in `signoff/pending`, with their figures. The plan's budgets for the rectifier's reverse charge (5%) and drop (0.35 V) are not met, although the rows that they serve are. At the crossings of slow transistors with bcs passives and of fast transistors with wcs passives the limiter's trim cannot regulate, and with no bias the coil peaks at 3.71 V. The trim winds up in reader dips between 4 and 4.4 V, which raises the coil peak to 3.55 V there.
