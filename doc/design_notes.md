# Design notes

Short notes on each design failure met while building the blocks (cause and fix), the places where the design departs from the architecture with the figure that forced it, and the CPU time of the benches. All figures here are from schematic simulations on one thread, named by the bench and corner that made them. Runs named `dev` or development were made with decks that are not committed.

## Rectifier

The bridge is a cross-coupled hv NMOS pair to VSS and two hv PMOS diodes (300/0.4 um) to VRECT with switched n-wells. The diodes' common gate VG sits one replica threshold under VRECT. The replica (250/0.4 um) carries 1.20 to 1.35 uA from a sink that holds one NMOS gate-source voltage over 900 um of rppd, so its current depends neither on VRECT nor much on the corner, and 16 pF of MIM hold VG to VRECT against the channel charge that the diodes draw at each forward peak. A pull-down on VG, cut off by a copy of the replica once the replica conducts, sets VG up at power-up. The rectifier draws 1.34 to 1.39 uA of its own at 3 V field (replica and the sink's bias branch, rectifier bench, three corners).

- A first cut with a 40 um upper PMOS and a 1 um replica (ratio 40) returned 27% of the forward charge at 3 V, tt, and VRECT settled at 1.72 V. The reverse current of a threshold-compensated diode is the replica current times the W/L ratio. The replica was then made half the diode's W/L, carrying 0.3 to 0.9 uA from a 2.6 MOhm rhigh, so the reverse charge was 2% at slow_cold, 3% at tt and 4.9% at fast_hot (dev rectifier bench, 3 V, 70 uA).
- The first cut's drop from coil peak to the mean of VRECT was 0.52 V at slow_cold against the plan's 0.35 V, and its reverse charge reached 6.4% of the forward charge at fast_hot, 12 V, against 5% (signoff sim rectifier, schematic). A wider diode lowered the drop only to 0.42 V while doubling the reverse charge (dev rectifier bench). The attempts below bring both within budget.
- At 12 V field the coil peaked at 3.65 to 3.71 V (chain, every corner). The lower pair carries the limiter's shunt current back to the other pin; widening it from 20 to 60 um lowers the coil peak by 45 mV (limiter_attack, tt), at about 0.1 pF more on each pin.
- Departure: C_S is 100 pF, not 200 pF. With 200 pF, VRECT took about 6 us to fall through a reader dip and 4 us to recover, because the tank feeds C_S through about 7.7 kOhm, and the demodulator's edges came 2.2 to 3.1 us late (chain, tt, 3 V). With 100 pF, VRECT moves within about 1.5 us (dev dip bench, tt) and the ripple at 70 uA is 26 mV.

### Reverse charge and drop

The rows rectifier_reverse_charge (at most 5% of the forward charge through the upper pair, 3 V and 12 V field) and rectifier_drop (coil peak less the mean of VRECT, at most 0.35 V at slow_cold, 3 V) are both read from the rectifier bench at 70 uA. Every figure below is from signoff sim rectifier, cin and limiter_attack at tt, slow_cold and fast_hot on the schematic; the first line is the cell before the attempts. The rise time is the time for a 0.7 us average of VRECT to reach 90% of its final value in the same rectifier runs.

Attempt 1 held VG with 4 pF of MIM to VRECT in place of 0.15 pF. A probe of the rectifier bench at slow_cold, 3 V had shown VG rising 0.16 V at each forward peak, because the diodes' channels draw their charge from it, so the drop was 0.50 V at the 0.42 mA peak where a DC sweep of the same diode gives 0.35 V. The drop fell to 0.393 V and every reverse share fell, but the drop stayed 43 mV over its budget. The 4 pF also carries VG up with VRECT at power-up, and the rhigh took about 10 us to pull it back, so VRECT rose three times slower at slow_cold and the coil peaked at 3.40 V with no bias.

Attempt 2 replaced the rhigh under the replica with a sink of one hv NMOS gate-source voltage over 2700 um of rppd, which holds 0.40 to 0.45 uA from VRECT 1.9 to 2.8 V at every corner (DC sweep of a development deck), and widened the diodes to 300 um at three times the replica's W/L. The rhigh's current had been 2.5 times larger at fast_hot than at slow_cold and three times larger at VRECT 2.8 V than at 1.3 V, which spread the reverse share from 2.0 to 6.4%. With the sink it lies within 2.7 to 3.3% at every corner and field, so both rows now bind at slow_cold, 3 V. The drop, 0.366 V, was still over. A probe showed the diode's n-well 50 mV above its source at the forward peak, because the well's switch to the pin closed only above VRECT plus one threshold, which LA never reaches at 3 V.

Attempt 3 widened the diodes to 400 um on a 250 um replica at 0.83 to 0.94 uA, raised the gate hold to 12 pF, gated the pin-side well switches from VG so that the well joins the pin as forward conduction starts, and added the start-up pull-down on VG. Both rows were met (0.332 V, 3.73%), and the chain met all of its rows at the three corners, 3 V and 12 V, 10% and 8% (signoff sim chain). limiter_loop, however, found no operating point at slow_cold, 4 V and 6 V, where the first cell converges. The failure follows the diode width: the same cell with 300 um diodes converges at both points without gmin stepping, and 350 um or 400 um with other junction areas or finger counts fails at one of them or settles on a dead rail (VDD 11 mV, development copies of the bench).

Attempt 4 (kept) returns to 300 um diodes, at 1.2 times the replica's W/L, with the replica at 1.20 to 1.35 uA (900 um of rppd) and 16 pF of gate hold. Both rows are met, with 13 mV and 1.1 points to spare at slow_cold, 3 V, and limiter_loop converges at all twelve points.

| Cell | Reverse charge, 3 V (%) | Reverse charge, 12 V (%) | Drop, 3 V (V) | Drop, 12 V (V) |
|---|---|---|---|---|
| before | 2.05, 3.08, 4.91 | 3.40, 4.53, 6.44 | 0.516, 0.522, 0.528 | 0.679, 0.680, 0.683 |
| attempt 1 | 1.77, 2.66, 4.28 | 2.21, 3.17, 4.83 | 0.393, 0.401, 0.408 | 0.488, 0.496, 0.505 |
| attempt 2 | 3.25, 3.17, 3.06 | 3.09, 2.89, 2.72 | 0.366, 0.385, 0.409 | 0.469, 0.487, 0.512 |
| attempt 3 | 3.73, 3.45, 3.25 | 3.45, 3.07, 2.83 | 0.332, 0.355, 0.382 | 0.423, 0.449, 0.477 |
| attempt 4 | 3.90, 3.62, 3.41 | 3.40, 3.12, 2.91 | 0.337, 0.360, 0.386 | 0.429, 0.454, 0.483 |

Each cell lists slow_cold, tt and fast_hot. The drop row judges slow_cold at 3 V alone; the other drops are printed by the same runs.

| Cell | cin (pF) | coil_peak_no_bias, 12 V (V) | VRECT rise, 3 V (us) |
|---|---|---|---|
| before | 0.145, 0.143, 0.143 | 3.270, 3.109, 3.121 | 4.8, 5.5, 6.1 |
| attempt 1 | 0.145, 0.143, 0.143 | 3.404, 2.971, 2.963 | 15.1, 8.3, 7.5 |
| attempt 2 | 0.165, 0.160, 0.157 | 3.342, 2.934, 2.969 | 12.8, 7.5, 7.4 |
| attempt 3 | 0.182, 0.177, 0.173 | 2.930, 2.898, 2.935 | 4.7, 6.3, 7.2 |
| attempt 4 | 0.166, 0.161, 0.158 | 2.999, 2.904, 2.943 | 4.9, 6.5, 7.2 |

With attempt 4 the other rows that run the rectifier were rerun at the three corners (signoff sim, schematic): limiter_loop reads a fast margin of 55.7 deg and a trim margin of 52.3 deg at worst (49.5 and 52.4 deg before), limiter_step a dip of 75.7 mV and a lowest VRECT of 2.594 V, and quiescent 21.26 uA at tt against 20.34 uA. load_mod's lowest rail is 1.147 V (1.146 V before), and the chain meets all of its rows at the three corners, 3 V and 12 V, 10% and 8% (edge delay 1.10 us, lowest rail 1.151 V and coil peak 3.29 V at worst). The per-block quiescent bench first counted the rectifier's own current as the channel current of XmpR alone and left out the sink's bias branch (0.05 to 0.35 uA); it now adds XmnT's channel current, which carries that branch, and reads 1.34 uA for the rectifier at tt, 3 V (make quiescent-blocks on commit 6a0a4b1, schematic with the demodulator extracted).

A capacitive lift of each diode's gate from the opposite pin, with a PMOS that returns the gate to VG while that pin is low, halved the reverse share at slow_cold, 3 V, but raised it at 12 V, where the gate came back below VG as the opposite pin fell and the current at the crossings grew (development decks, not an attempt of its own).

### Can both budgets be met together

They can, at these sizes, but only with the gate held, the replica current independent of VRECT and the corner, and the well joined to the pin at the onset of conduction, and the margins are narrow. Each diode carries a peak of about 0.5 mA for about 18% of a carrier period to deliver 70 uA, and at slow_cold that peak needs about 0.32 V across a 300 um diode at this compensation. The reverse current is the replica current times the W/L ratio, about 1.3 times more at 2 V of reverse bias through drain-induced barrier lowering, and it flows for the 82% of each period in which the pin is below VRECT, at 3 V two thirds of it while the other pin is high. The 5% budget at 70 uA thus allows about 2.3 uA of average leakage in each diode at 3 V. Near the kept sizing, each 10% more replica current buys about 2 mV of drop for about 0.35 points of reverse share at slow_cold (development runs), so the drop cannot be taken much below 0.33 V without the reverse share passing 5%. With the replica on a resistor, whose current spread 2.5 times between the corners, the two rows bound at different corners (the drop at slow_cold, the reverse charge at fast_hot, 12 V), and neither 200 nor 300 um met both (attempt 1 and a development run). At the crossings of process and passives the margin on the reverse charge nearly goes: the share is 4.82% at 3 V and 4.87% at 12 V at ss, -25 C with bcs passives (6.64% at 12 V before), where rppd's low value raises the replica current, and the drop there is 0.334 V; at ff, 85 C with wcs passives the share is 2.6% at most and the drop 0.394 V (signoff sim rectifier on the crossings configuration, schematic). make crossings on commit 6a0a4b1 recorded the same cell at 4.82% and 4.85% (3 and 12 V) with a drop of 0.334 V at ss, -25 C with bcs passives. At fast_hot the drop is 0.386 V and at ff, 85 C with wcs passives 0.394 V, above 0.35 V; the plan sets the drop budget at slow_cold, where the locked row judges it, and make crossings, which judges every row at each corner that it runs, lists those two rectifier runs as missed (doc/runs/crossings.txt, schematic). The no-bias coil peak is 3.47 V at the first crossing, against 3.71 V before. Mismatch between the replica and the diodes and the drawn layout's wiring on VG and the wells are not in these figures.

## Reference

- The first loop, with its compensation cap of 0.6 pF on the high-impedance node, oscillated: its crossover lay near 50 MHz against a pole of about 1 MHz set by the 1.4 MOhm rppd and its own capacitance. The node now carries 15 pF, which gives a crossover of 280 kHz and 52 deg at VRECT 1.3 V (dev loop bench, tt).
- A long M1 (0.5/10 um) in strong inversion and a 600 kOhm degeneration of M2 left no headroom at VRECT 1.3 V, so the output fell to 0.68 uA at slow_cold. M1 is now 2/4 um in moderate inversion and M2 4/1 um with 100 kOhm.
- A start-up that pulled the PMOS diode hard gave a relaxation oscillation with a 3 us period, since each undershoot of the loop re-armed it. The start-up now lifts the compensated node gently through a gated PMOS.
- At 12 V field the reference and VREF swung by 8% with a period near 30 us, and the reset fired again and again (chain, tt, 12 V). The loop's margin was 35 deg, not the 52 deg first estimated, and the start-up pull-up, strong at VRECT 2.8 V, re-armed in each dip. A 40 kOhm zero in series with the 15 pF gives 72 deg at a 350 kHz crossover (dev loop bench, VRECT 2.8 V), and the pull-up is now 0.5/100 um against a 4/0.5 um pull-down. The output is 0.98, 1.00 and 0.93 uA at tt, slow_cold and fast_hot, alike at VRECT 1.3, 2.8 and 3.6 V (dev start-up bench).
- The reference's loop reads 67 to 84 deg from VRECT 1.3 to 3.3 V at every corner (bench bias_loops, double injection at the gate of M2 through a 1 kOhm rppd link that the testbench opens, operating point from a transient; signoff sim, schematic).
- With rhigh as the VGS resistor the output rose to 1.39 uA at fast_hot. rppd tracks the threshold over the corners: 0.98, 1.00 and 0.93 uA at tt, slow_cold and fast_hot (reference_startup, VRECT 1.3 V).

## Power-on reset

- With hv NMOS comparators on VRECT the VREF check never released: the pair's tail had no headroom with 0.6 V inputs, and the check's level came out at 0.10 V instead of 0.45 V from a resistor sized for the wrong current. Both comparators now run on the rail with lv devices, and the level resistor is 3500 um of rppd.
- With the reference started 15 us after the rail was up, the reset released at 14 us, before any bias (row por_waits_for_bias, every corner). The comparators work at a few nA of tail current, which the bias pin's leakage gives. A bias check now compares half the bias current against rhigh from the rail and joins the release stack; the reset waits 0.5 to 0.6 us after the bias appears.
- With the lv comparators, the reset released at 0.89 V on a 1 ms ramp although the rail check had not tripped. A comparator output cannot fall below its pair's tail, about 0.4 V, and the lv gates of the release stack read that as high. The release stack is hv (Vth 0.6 V).

- The reset had no stated hysteresis. The bench por_fall raises the rail, dips it to 0.7 V for 2 us, then lowers it slowly, with VRECT held at 1.3 V so that only the rail check can see it. Its first version raised the rail in 10 us and lowered it at 4 mV/us, and read 47 to 74 mV of hysteresis; most of that was the divider filter's lag on the fast ramp. With both slopes at 6 mV/us the hysteresis was 10 mV at tt and slow_cold (signoff sim por_fall, schematic). The lower leg of the rail divider now has 141 um more rhigh, shorted by an lv NMOS while the reset is asserted, so the reassert level sits 57 to 100 mV under the release level and the 2 us dip reasserts the reset at every corner (signoff sim por_fall, three corners, schematic).
- With that switch's gate on n1, the reset released at 0.31 V in 5 of 20 mismatch samples (signoff sim por, tt, 10 us ramp, 20 samples): RST_N followed the rail up at power-up. The switch is now driven from RST_N through an inverter of its own, and the 20 samples release at 0.939 to 0.995 V (same run after the change).

## Demodulator

- Departure: R2 returns to VSS, not to a level near 0.4 V. The peak detector is a PMOS follower (a valley detector) that reads down to 0 V, so no level has to be taken from VREF.
- In the chain the demodulator flipped to the modulated state right after the reset released. Charging the rail draws VRECT down by 0.2 V just before the release, and the differentiator was still showing that fall. The comparator's preset now holds for about 10 us after RST_N rises.
- Departure: the demodulator does not use VREF. Its comparator first took a filtered VREF, and 25 nA came out of that filter's return into VREF at 12 V field (probe at the pin, chain, tt); through the bandgap's 0.65 MOhm source this lifted VREF to 0.62 V, and with it the limiter's set point and the coil peak. The comparator's level is now half the rail, shared by both of its inputs, so its exact value does not matter.
- From 4 to 6 V field at tt, DOUT fell at 42 us with the carrier unmodulated, and the first reader edge found it already low (make crossover, before the fix: one error at 4.0, 4.4 and 6.0 V). After the reset the rail still creeps up to 1.2 V for some 30 us. The differentiator returns to VL, half the rail, so DIF lagged VL by 2 us times VL's slope, 15 to 20 mV, when the preset let go, and the comparator's window of about +-25 mV was crossed. The comparator's reference input now takes VL through the differentiator's own R and C (VLF), so the difference of its inputs is the high-pass of LP alone. DIF - VLF stays within 6 mV after the reset, and the first dip gives -61 mV where DIF - VL gave -43 mV (development chain deck to 75 us, tt, 4 V). The crossover now has no error from 3.6 to 6 V at 10% and 8% and a worst delay of 0.76 us (make crossover, tt).
- With the pattern from 20 us (make first-bit on commit 6a0a4b1, tt, 3 and 12 V, demodulator extracted) the reset lets go at 22 to 24 us and the preset holds DOUT high for another 10 us, so the first zero (29.4 to 38.9 us) is missed and DOUT stays at the carrier-on level until the fall at 48.5 to 49.3 us. One bit is read wrong, where the first whole circuit read two. DOUT is never low before the reader's first edge that it reads.
- While it held, the preset pulled O1 low against its diode load and drew 22 to 25 uA from the rail, which kept VRECT 0.18 V low at 3 V until it let go, up to 55 us at slow_cold. It now holds O2 and Q at the rail, where they rest with the carrier on, and draws nothing of its own (CI time and the settled front end, Power-up settled by 40 us).
- Edges came 1.1 to 1.4 us late with a 3 us differentiator and about +-40 mV of hysteresis, since the pulse of a falling edge had not died when the next rising one came. With 2 us and about +-25 mV the delay is 1.14 us at most (chain, tt, 3 V).

- The limiter's copy current went nowhere: the summing node was joined to the ISENSE pin by a wire-load capacitor instead of a wire, so at 12 V the pin rose to VRECT and the demodulator saw no dip (chain, tt, 12 V). The summing node is now the ISENSE pin.
- The 10 us filter on the comparator's reference first used 2 MOhm and 5 pF. VREF has a 0.65 MOhm source, and with the regulator's soft-start RC (2 MOhm, 5.8 pF) these loads left VREF 7% low for tens of microseconds at slow_cold (chain, slow_cold, 3 V). The filter went to 10 MOhm and 1 pF, and was later removed with the VREF input (note above). The regulator's soft start is now 6 MOhm of rhigh and 1.4 pF (rail ramp 15 to 27 us, regulator_start).

## Demodulator layout

layout/ask_demod.tcl draws the demodulator from the kit's generated devices in 21,468 um2 (signoff run signoff/ask_demod.toml, extracted). From the bottom there is a channel, the resistor row under the MIM units, two channels, the transistor row, a channel and the three small MIM capacitors. Each channel holds one Metal3 track a net, and Metal4 risers join a net's tracks.

- The comparator pair is one 4-finger device in ABBA with a shared tail and a dummy at each end, in its own p-tap ring. The loads are one 6-finger PMOS, interdigitated (X1 X2 L2 L1 X1 X2) with end dummies, in their own n-tap ring. A 1 to 2 finger count does not share drains in a common centroid.
- XrS1 and XrS2 are 30 and 20 units of 58.33 um rppd in one interleaved array. XrD and XrF are interleaved units of rhigh, and XcD and XcF four 18 um units each in common centroid (F D D F over D F F D).
- The kit's MIM is 30 um at most, so the schematic carries XcD, XcF and XcR as four units each. The perimeter raises XcD and XcF by 1.4% and XcR by 0.9%.
- A Metal3 shield on VSS covers the resistor row under the MIM plates.

| Failure | Cause | Fix | Run |
|---|---|---|---|
| VDD, DOUT and QB shorted to VSS | each device's ring was tapped at its bottom centre, and on the 0.13 um devices that via touched the drain and source drops | ring taps at a corner, then one ring a group | signoff extract |
| pSD.i and pSD.j on every device | the generator's own ring (guard 1) sits too close to the gate | devices generated without rings, a drawn ring around each group | signoff run --only drc |
| M2.b inside the 0.5/0.13 um NMOS | the generated gate via comes within 0.12 um of the drain and source vias | those devices take no generated vias | signoff run --only drc |
| M2.d on resistor heads | Metal2 stubs under the minimum area | 0.4 um Metal2 squares on every head | signoff run --only drc |
| demodulator delay 0.78 us at tt against 0.34 us on the schematic | about 50 fF on each comparator output and 19.5 fF between them, from 150 um tracks to a riser column | risers beside the transistor row, O1 and O2 between quiet tracks | demod_edge, tt, first version of the bench |
| 0.701 us at fast_hot | DIF carried 103 fF against 79 fF on VLF, mostly XcD's bottom plates over the shield | XcD's top plate on DIF | demod_edge, three corners, first version of the bench |
| the chain with the drawn demodulator did not finish in its 15 minutes | every resistor unit's body is extracted as a net of its own with couplings of a few hundredths of a femtofarad to its neighbours, and Sparse takes about eight times as long an iteration (demod_edge: 50 s against 6 s with KLU) | option klu in every transient deck that simulates the demodulator | signoff sim chain, tt |

demod_edge first stepped VRECT between 1.55 and 1.40 V, a guessed dip, and read 0.521 to 0.684 us extracted. It now steps between the chain's own levels at tt and 3 V (1.87 and 1.40 V), and reads 0.164 to 0.221 us extracted and 0.060 to 0.120 us on the schematic (signoff run signoff/ask_demod.toml and signoff sim --schematic, three corners). Most of the chain's edge delay is VRECT's own fall through the storage capacitor, which this bench leaves out.

## Demodulator model

suitag/model.py is the demodulator's model, run as the command bench `model` at every corner of the error-rate row (3 and 12 V). Its chain of equations follows the circuit. The summing node's step is the divider's share of VRECT's step plus the summing resistance times the copy current's step. The reader's 1 us ramp reaches the node through two first-order lags, the coil's envelope and the rectified node. The valley detector is a subthreshold PMOS follower against its pull-up current, C dp/dt = I (1 - exp(-e / n Vt)), where I/C is the slew and n Vt is the slew times the small-signal time constant. It is followed by the 0.1 us low-pass and the differentiator, and the comparator decides against its thresholds after its own delay. The bench takes every parameter from simulations of the netlist in hand at the corner in hand. A front-end run through the coil gives the steps of VRECT and of the copy current, the front end's lags and the Schmitt input's level before the fall. Its reader dip lasts three bit times from 48.94 us, where the chain's first fall comes, and two bit times of carrier follow it, so the run ends at 96.6 us. The Schmitt input is read at the end of every bit of that run, and the error rate holds it between edges at the lowest of those levels with the carrier on and the highest in the dip. AC runs of the demodulator at the front end's levels give the stages' gains and time constants, a step gives the slew, .noise gives the noise at the Schmitt input, and two ramps on DIF give the comparator's static thresholds and delay, each in the nominal run and in 20 seeded mismatch samples. The same front-end run gives the extracted demodulator's own delays, against which the model's are compared.

- The first front-end run put the dip at 45 us. At 3 V the front end was still settling there, and the Schmitt input stood at +15.8 mV when the edge came, against the model's 0, so the model crossed the lower threshold 0.25 us before the transistors did (signoff sim model, tt, 3 V). The dip now starts where the chain's first reader fall does, and the model starts from the measured level.
- With one lag ahead of the summing node and a linear follower limited only by its slew, the model's rising edges came up to 0.25 us early, since the summing node rises along an S-shaped curve and the follower's pull-up takes over gradually. Two lags and the follower's exponential law brought the delay error to 0.08 us at tt, 3 V, and 0.14 us at 12 V (the same runs' data re-evaluated). At fast_hot and 12 V the model's rising edge stays 0.18 us late: the pull-up's bias lags VRECT's step, so in the front end the peak rises faster than the fixture's step shows.
- The comparator's delay from ramps on DIF through 1 kOhm is 0.20 to 0.22 us; in the front-end run DOUT follows the Schmitt input's crossing by about 0.24 us, since DIF is then a high-impedance node.
- The noise at the Schmitt input is 0.105 to 0.144 mV rms, under the plan's 3 mV, and the thresholds' 3-sigma spread is 8.4 to 9.9 mV, under its 20 mV. The pulses at the Schmitt input are 37.5 to 146.9 mV against thresholds of +15.7 to +18.2 and -15.9 to -18.9 mV, and the nearest threshold with its 3-sigma offset lies 12.8 noise sigmas or more from the pulse's peak or from the resting level, so the error rate underflows to 0 or reads at most 5.1e-34, at slow_cold, 4.0 V, where the input rests at -4.7 mV with the carrier on. The smallest pulses are at fast_hot, 4.4 and 6 V, 37.5 to 47.5 mV (the CI run and make model-sweep on commit 97f0022, three corners, 2.7 and 4.0 to 6 V, 8% at 3 and 12 V; model, with parameters from the extracted demodulator). Across them the model's edge delay differs from the transistors' by 0.06 to 0.28 us, most at fast_hot, 4.4 V; the row model_delay judges tt alone. At 3.6 V at every corner and at 4.4 V at tt the model stops on its check that the front end has settled before the dip: the trim integrator moves by 88, 70 and 101 mV at tt, slow_cold and fast_hot, 3.6 V, and by 5.4 mV at tt, 4.4 V, between 1 us windows 3 us apart, against its 5 mV band, while it still crosses from its upper end near the clamp's onset; the chain at those fields reads no error (make crossover and make crossover-corners, same commit).
- The planted fault `isense_copy_resistor` draws the copy's degeneration resistor a decade long. At 12 V the copy-current term of the dip falls from 188 to 22 mV at tt and from 167 to 21 mV at fast_hot, the falling pulse to 2.9 and 20.4 mV against thresholds of -17.8 and -18.9 mV, and the error rate to 1; at slow_cold, 12 V the term falls from 49 to 25 mV and the rate stays 0, as it does at 3 V (the fault's six reruns of the model in the CI of commit 97f0022, demodulator extracted).

## Bandgap

The bandgap's departures and failures are listed in its own section below, as found while designing it. The netlist holds one kit device for each row of identical units in the layout. A row of 1/100 rhigh units is one instance, 0.108 um longer for each inner pair of contacts (160 Ohm at tt), so that it equals the chain; the kit's contact resistance does not follow the sheet-resistance corners, which leaves the merged instance within 3e-4 of the chain at bcs and wcs. Parallel MOS units are fingers of one device of the summed width, with summed junction areas and perimeters. Q1 and Q2 stay rows of separate devices, because the kit draws an HBT's 10% area spread once per instance whatever its Nx. The start-up detector, whose spread only moves its threshold, is one device of four emitters.

### Design failures

| Failure | Cause | Fix |
|---|---|---|
| Stuck at a high current after start-up | tail current grows with the core, the NMOS loads rose to the tail node and the input pair dropped into triode, so the common-mode loop latched | wide undegenerated loads, common-mode gain of the output stage below one |
| Stuck at a low current | amplifier output could not rise above its tail node, so the second stage could not pull the mirror on | wide weak-inversion loads and second stage, kick into the amplifier output |
| Oscillation near 170 kHz | tap nodes (0.6 MOhm with the input gate capacitance), node b and the mirror gate all sit between 100 and 400 kHz | tap compensation capacitors, lead zero (8 rhigh units with 0.6 pF), degenerated second stage |
| Collapse into the dead zone after the kick | with both diodes off the two taps are equal and the amplifier has no sign; node b also discharges more slowly than node a | detector on Q1's current instead of on the mirror current, replica clamp on the kick, 0.1 uA floor from IBIAS |
| Limit cycle at slow_cold, 1.3 V, 1 ms ramp | after an overshoot the loop fell into the dead zone and the kick restarted it every 20 us | 0.1 uA floor from IBIAS on the mirror gate |
| Detector never released at slow_cold, 1.3 V | a cascode gate on the tail node starved the HBT detector, and the detector threshold sat above the current that the replica clamp set | wider cascode and detector mirror, threshold cut to IBIAS/64 |
| Timestep too small in an HBT | detector HBT driven into deep saturation | collector held by the mirror at a few hundred mV |
| VREF 10% high at 85 C | PTAT weight too large (slope +0.32 mV/K) | area ratio 20 to 10, output resistor 4.57 units |
| VREF sigma 23 mV with 5 seeds | amplifier offset (taps at 7/16) and 0.5 um rhigh width spread | taps at 1/2, rhigh 1 um wide |
| 2 um rhigh destabilised the loop | four times the parasitic capacitance on the dividers | 1 um units |
| Slow settling at slow_cold | tail node and input-pair wells charging at start-up, VREF time constant of 2.5 us | smaller input pair (2 x 10/10 per side), output current doubled with R3 halved |

### Merged unit devices

Merging cut the bandgap from 131 model instances to 60 (rhigh 66 to 12, MOS 36 to 22, HBTs 28 to 25), and the whole chip from 425 to 354. The kit draws the mismatch of rhigh in sheet resistance and width scaled with the device's length and area, and the mismatch of MOS in threshold and mobility scaled with its total area, so the merged devices keep the spread of their rows. Note that the kit's resistor mismatch draws are centred on one sigma, not on zero (`gauss(1,1,1)`), so in a mismatch run every resistor sits about 5%/sqrt(l w) high in sheet resistance. Merged resistors of unequal length therefore shift differently, by an estimated -0.25 mV on VREF's mismatch mean (estimated from the model's equations, not simulated).

| Figure | Corner | Before (commit 0e9ac17) | After (commit ae28e3d) |
|---|---|---|---|
| bandgap_phase_margin, 1.3 / 3.3 V (deg) | tt | 77.51 / 77.76 | 77.16 / 77.18 |
| | slow_cold | 88.37 / 88.78 | 88.13 / 88.33 |
| | fast_hot | 65.00 / 64.99 | 65.60 / 64.73 |
| bandgap_startup vref_ratio, 1 ms | tt, slow_cold, fast_hot | 1.0044, 1.0013, 1.0115 | 1.0044, 1.0013, 1.0114 |
| VREF alone, 1.3 V (V) | tt, slow_cold, fast_hot | 0.60259, 0.60072, 0.60689 | 0.60260, 0.60074, 0.60685 |
| VREF ripple at 13.56 MHz (mV) | tt, slow_cold, fast_hot | 1.174, 1.503, 0.990 | 1.041, 1.139, 0.968 |
| VREF over 20 seeds, mean and sigma | tt | 0.6107 V, 16.5 mV | 0.6011 V, 16.6 mV |

These come from `signoff sim` of reference_startup and bias_loops and of the bandgap's own configuration (signoff/bandgap/rfid_afe_bandgap.toml, outside CI), schematic. The reference's rows and the bias loop's reference margins are identical. The ripple is lower after the merge because a merged rhigh carries its capacitance at its two ends. The reference and bandgap at a 2 ns step for 15 us (benches/bandgap_cpu.sp) took 11.7 to 12.0 s of CPU before and 8.1 to 8.2 s after, with the same 7,554 time points. A chain at tt, 3 V took 441.6 and 442.1 s before and 392.7 and 395.4 s after (two pairs, each back to back on one core, the pairs on two cores at once). Every figure of that chain is within 2 mV or 2 ns of its value before, except clock_lead_us, which is 7.456 us before and 7.420 us after (one carrier period fewer). The mismatch draws of every instance change with the netlist, so the chain's and the reset's mismatch rows draw new samples.

### Departures and open points

- The core and output branches have no hv cascode. The line figure from 1.3 to 3.6 V was 0.1 to 0.3 mV without one (bandgap_dc), and a cascode would not fix the step response.
- The start-up uses IBIAS for its detector threshold and for a 0.1 uA floor on the mirror gate. With no IBIAS at all, a 1 ms ramp leaves the core at zero current at tt and slow_cold: VREF is 2.0 and 0.7 mV 50 us after the ramp reaches 1.3 V (development copy of reference_startup with the reference removed and IBIAS open, cells of commit 15d1eb5, schematic); with IBIAS late by 10 us it settles 6 to 16 us after IBIAS.
- A 0.55 V VRECT step moves VREF by about 19 mV for about 3 us (bandgap_line), from the mirror gate lagging VRECT. With the wire loads now in the netlist, the 20 fF on the mirror gate to VSS raises this to 26.9 mV at fast_hot, against 19.7 mV without them (development copy of bandgap_line, fast_hot, the other wire loads making no difference). A capacitor from the mirror gate to VRECT would cancel it; it is not tried yet. The demodulator no longer takes VREF (see its section).
- Five fixed seeds kept VREF within 3% at tt (-2.5% to +2.8%), and in the same seeds at slow_cold and fast_hot it reached -3.1% and +3.4% (dev mismatch decks). Over 20 fixed seeds at tt the bandgap alone gives a VREF sigma of 16.5 mV (2.7%), and 5 to 7 of the 20 samples lie outside the plan's 3% (bandgap_dc at 1.3 V, before and after the merge of its unit devices), so the plan's VREF budget over mismatch is not met (`signoff/pending`).
- The amplifier loop read 46.0 deg at fast_hot and VRECT 1.3 V with the 0.6 pF dominant-pole capacitor (bench bias_loops, which breaks the loop at the second stage's gate by double injection and takes its operating point from 200 us of transient, since the dc solution fails at slow_cold and 1.3 V). With 1 pF it reads 65 deg at fast_hot, 78 deg at tt and 88 deg at slow_cold (signoff sim bias_loops, schematic), and the start-up rows still hold (signoff sim reference_startup, three corners). A development deck had given 43 deg at fast_hot with an inductor break, which dropped the second stage's gate from the amplifier's output node.
- VREF overshoots to about 1.0 V on a 1.3 V ramp before it settles. The reset waits for the bias and compares VREF against a level from the bias current.

## Limiter

### Design failures

- The first integrator output (a plain five-transistor OTA) sat above its own tail when idle, so the output PMOS conducted backwards into the tail and latched the shunt on at turn-on with IBIAS = 0. Fixed by the symmetrical OTA and by returning the input n-wells to VRECT.
- A fast path referred to an integrator node held on a capacitor to VRECT kept its drive when VRECT collapsed and latched VRECT at 1.4 V. The separate fast path was removed.
- A clamp with 13 to 23 mS and an rhigh load pole at 2.5 MHz ran in a relaxation cycle that collapsed the coil each 0.6 us (phase margin 3 deg). Fixed by the cascode on the sense device, a lower load resistor, degeneration in the sense device and the two leads.
- The cascode gate tap lagged VRECT at turn-on and starved the sense device, so the coil reached 4.4 V. Fixed by a capacitor across the upper part of the divider.
- The trim resistor tied from the integrator to the tap made the integrator lossy (loop gain 3 at DC). Replaced by a gate-driven trim sink.
- The integrator wound up to VRECT during turn-on and needed 20 us to return, holding VRECT near 2.95 V. Fixed then by bounded trim currents and a clamp on the integrator node, both since replaced by the sink-only trim below.
- The trim integrator started from VSS, so at 12 V the trim took until 65 us at slow_cold to cross the sink's dead zone on the loop's small error. A clamp of about 5 nA through a replica of the sink device stops it at the sink's threshold (CI time and the settled front end, Power-up settled by 40 us).
- A run of reader zeros near the clamp's onset wound the trim up. In each dip VRECT fell under the clamp and the integrator ran to raise the set point; during the ones after the run it pulled VRECT back down over about 10 us, the summing node fell with it, and the differentiator (about 2 us) turned that slope into a level of 15 to 20 mV at the Schmitt input. With the pattern 0 1 0 0 0 1 1 0 at slow_cold DOUT fell 2.71 us (4.45 V field) and 3.64 us (4.5 V) before the middle of the reader's last fall, against 1.5 us, and at 12 V the model's Schmitt input rested at -7.00 mV at the end of the second one, past the lower threshold at its 3-sigma offset (-6.50 mV) (signoff sim chain and model on commit e0f985f, demodulator extracted). The chain's own pattern has one 1 after its run of zeros, and the model then saw a single dip. The trim is now held while DOUT is low: DOUT, inverted on the rail, gates an hv NMOS that takes the OTA's tail current past the input pair, so the integrator keeps its charge through a dip. Before the rail is up the inverter has no supply, so the trim is not held at turn-on. With the same pattern every DOUT edge lies within 0.68 us (4.45 V) and 0.71 us (4.5 V) of the reader's, with no bit error, and the coil peaks at 3.14 V over the run (chain, slow_cold, CIs of commits c19d736 and 97f0022, demodulator extracted), and the model's resting levels lie within 0.71 mV of zero at every corner, 3 and 12 V, where the error rate reads 0 with 61.6 sigmas of margin at least (model, CI of commit 97f0022). limiter_loop's rows hold at every corner and field: fast margin 55.5 deg at least, trim margin 53.2 deg at least and trim crossover 20.7 to 28.9 kHz (same CI).
- Every cap_cmim adds an internal node behind 55 mOhm. Three tracking capacitors were removed, which cut the CPU time of the attack bench by a quarter.

- The loop bench held 200 pF of storage capacitance, typed in, where the rectifier holds 100 pF. On the real C_S the old limiter read 47.9, 38.5 and 59.2 deg at 4 V and 46.2, 49.4 and 44.4 deg at 12 V (tt, slow_cold, fast_hot; limiter_loop on the new plant). The gate pole (0.5 uA in a 1/133 diode at 4 V) and the sense load's pole lay near the 1.6 to 5 MHz crossover. The gate diode is now 1/44 of a shunt half, the gate driver's degeneration a third with 3 pF across it, the driver 12 um (24 um loaded the sense node and gave 47.3 deg) and the ISENSE copy 1/48.
- The trim was open from about 3.6 to 8 V: the proportional path alone held VRECT under the set point, the trim's +-0.07 V was smaller than the 0.26 V droop from 4 to 12 V, and the clamp diode on the integrator made it lossy (trim gain at 10 Hz of -0.5 to 1.2 dB at 12 V). The trim now only sinks current from the sense tap, up to 0.35 uA taken from the bias, so it can only raise the set point and does nothing before the bias is up. The fixed source and the clamp diode are gone and the integrator holds 2.5 pF.
- With the trim raising the set point, the envelope model read the bias-free VRECT about 0.1 V lower than the coil bench, and with IBIAS at zero VRECT rose past 2.82 V at fast_hot, 12 V (development copy of limiter_step). The bias-free trip was lowered to 2.66 V there, 0.1 to 0.3 V under the trimmed set point at 12 V.
- limiter_dip_vrect read 108 and 119 mV at fast_hot, 12 V. The bench feeds VREF and the bias from time zero, which the chip never does, so the trim overshot to 2.90 V near 16 us and was still unwinding at the dip at 20 us. The dip now comes at 40 us and the load step at 60 us (55.7 mV at fast_hot).
- With the set point at 2.8 V the coil reached 3.611 V at fast_hot, 12 V: the trim corrects the droop during a reader's dip, and the field's return then lifts VRECT by 50 to 65 mV. The set point went to 2.75 V (3.536 V), then 2.70 V (3.487 V) (chain, fast_hot, 12 V, schematic).
- The whole front end has no DC solution in ngspice, so limiter_loop replaces the bandgap by 0.6 V through its 0.65 MOhm output and leaves the reset out, with RST_N released through 100 kOhm and the comparator's state picked by a nodeset. Holding RST_N low instead turned on the demodulator's preset, which cut the shunt current at 4 V from 61 to 19 uA. Where the reset did converge (tt) the margin moved by 0.7 deg. With the drawn demodulator in the bench, each operating point went through gmin stepping, because the extracted resistor bodies are floating nets: a run took 59 s at tt, 4 V and more than 20 minutes at slow_cold, 8 V and at ss with bcs passives, 12 V. KLU landed on a dead rail (VDD 26 mV) or failed. With `option rshunt=1e12` (1 TOhm from every node) a run takes 6 to 7 s and reads the same margin (50.67 deg at fast_hot, 6 V, with and without it).

### Departures and open points

- The fast path and the clamp are one bias-free proportional path (reason above).
- limiter_loop drives the real rectifier and the blocks on VRECT from the field's DC equivalent and breaks the fast loop in the shunt's drain wire by double injection. The bridge conducts at the carrier's peaks only, so 400 Ohm is added for its envelope resistance. A development deck read the rectifier's incremental resistance at 3 V field through the coil model and from DC (1.17 against 0.90 kOhm at tt, 0.94 against 0.84 at slow_cold, 1.37 against 0.97 at fast_hot), and the largest difference is used at every corner. The trim loop is broken at the integrator's input by the same double injection, across the 1 kOhm link that the bench opens, so that the loop stays closed through the 100 us power-up (`optran`) that gives the operating point where the DC methods fail; a 1 GH inductor and a 1 F capacitor there read within about 0.7 deg of the injection on the limiter before the hold (development copy of the bench).
- The trimmed set point is 2.70 V, under the plan's 2.8 V, for the rise after a reader's dip (above). The coil peaks at 3.46 to 3.49 V at 12 V (chain, three corners, schematic).
- The trim is held while DOUT is low (Design failures), so it still integrates in a dip until DOUT falls. Below the clamp's field, with the carrier on, the integrator runs to its upper end and follows VRECT (Power-up settled by 40 us), so a field that rises from there overshoots: from 2.7 to 12 V over 10 us VRECT reaches 3.23 to 3.30 V and stays above the set point while the integrator unwinds; it is back at its settled level by 100 us, 45 us after the field reaches 12 V, at tt, slow_cold and fast_hot (within 1.3 mV of its mean from 155 to 160 us; startup, CI of commit 97f0022, and a development copy of its nominal decks run to 160 us). Three earlier holds, gated while the clamp did not conduct, were withdrawn: a PMOS in the OTA's tail gated from the sense node cost 3.5 deg of fast margin and left limiter_loop without an operating point at slow_cold, 4 V, and an NMOS in the load return gated from the shunt gate, with or without a 25 nA bypass, left it without one at tt and slow_cold, 4 V. The hold from DOUT acts outside both loops. The overshoot stands in `signoff/pending` (limiter_trim_windup).
- A 12 V dip moves VRECT by 56 to 76 mV (limiter_step, three corners), and the 0.3 mA load step leaves it at 2.58 V at least.
- The ISENSE copy is 1/24 of the gate drive. With 1/48 the summing node dipped by 34 mV at 6 V field and 8% (16 mV of it from VRECT), and the demodulator missed every edge at fast_hot while tt read them all (make crossover-corners and development chain decks printing ISENSE, extracted demodulator). With 1/24 the same case reads no error with a 0.89 us delay, and the chain at 12 V still reads no error with the coil at 3.46 to 3.50 V (chain, slow_cold and fast_hot, 10% and 8%). With 1/48 the current term lifted the summing node 0.20 V above 0.4 VRECT at 12 V (development chain deck, tt), so 1/24 should give about twice that; the node was not printed with 1/24.
- The ISENSE copy is now 1/16. With 1/24 the demodulator's model missed the falling edge at fast_hot, 6 V field, with the lower threshold at its 3-sigma offset: the dip at the summing node was 55 mV (13 mV from VRECT, 42 mV from the copy), the falling pulse 28.4 mV against -30.2 mV (make model-sweep, demodulator extracted). With 1/16 the copy term is 61 mV and the falling pulse 38.8 mV, and the fast loop reads 48.9 deg at worst against 49.1 deg (signoff sim model and limiter_loop, three corners). At slow_cold, 12 V, the copy term fell from 126 to 80 mV instead of rising, which has not been traced yet; the falling pulse there is still 82 mV.
- At the crossings of process and passives the bias-free trip moves far: at the end of limiter_attack (12 V, no bias) VRECT is 3.01 V at ss, -25 C with bcs passives, 2.45 V at slow_cold, 2.43 V at fast_hot and 1.95 V at ff, 85 C with wcs passives (make crossings on commit 6a0a4b1, schematic). The rppd-over-rhigh divider cancels the transistors' and temperature's spread only in the locked pairings, and the passive corner alone moves the trip by 0.48 to 0.56 V. At ss with bcs passives the sink-only trim cannot lower VRECT (2.79 to 3.03 V from 4 to 12 V) and the no-bias coil peak is 3.47 V (3.71 V with the rectifier before its redesign); at ff with wcs passives the trim saturates at 144 to 171 nA and VRECT sits at 2.20 to 2.64 V. Both stand in `signoff/pending`.
- The copy ratio N is about 1370 to 1660 at 12 V (limiter_step: 0.98 to 1.0 mA of shunt against 0.61 to 0.72 uA of ISENSE), and the gate drive is about 25 uA at 12 V, taken from the shunted surplus.
- Quiescent current at 3 V meets 3 uA only if the 1 uA IBIAS is counted in the reference's share.

## Regulator

The regulator's departures and failures are listed in its own section below, as found while designing it.

### Departures

- Two lv PMOS source followers lift both OTA inputs by about 0.3 V. The hv NMOS pair at 0.6 V common mode carries 58 nA for W/L = 10 at slow_cold, so the bare five-transistor OTA has no tail headroom there.
- A gate preset device (hv NMOS from the pass gate to VDD through a switch) was added. Without it the rail started 32 to 65 us after VRECT and then rose in 1.1 to 3.1 us, with up to 0.10 V overshoot at fast_hot and 1 uA (regulator_start, with a current-sink load at the time).
- A rppd link of about 1 kOhm sits between the divider tap and the OTA input so that the loop-gain testbench can break the loop at the divider. The testbench opens it with `alter @n.xdut.xrlink.nr1[l] = 1e3` and adds the L and C on the inner nodes. With the link left closed the bench reads 35 dB and 1.5 deg, so the alter does matter. An error in the alter voids the run.
- The compensation to VRECT is Rz in series with Cc, not a bare capacitor.
- Wire loads were added late (20 fF on the pass gate, 10 fF on the mirror, divider tap and soft-start nodes). The worst phase margin fell from 58.4 to 53.8 deg (slow_cold, 50 uA, VRECT 1.5 V) and the line rejection from 33.9 to 32.2 dB (fast_hot, 50 uA) (signoff sim regulator_loop and regulator_line, schematic).

### Design failures

| Failure | Cause | Fix |
|---|---|---|
| Rail at -20 V at fast_hot in the operating point, pass gate held at VRECT | the first hold detector used rhigh, and its trip moved from 0.35 uA (slow_cold) to 1.42 uA (fast_hot), above the nominal IBIAS | rppd degeneration, 8:1 PMOS ratio, sink at 0.625 x IBIAS, so the trip came to 0.37 to 0.66 uA (moved again, below) |
| Phase margin 37 deg at fast_hot, 1 uA | the zero of Rz (about 200 kOhm) and Cc (20 pF) lay too close to the 50 kHz crossover | Rz about 320 kOhm and Cc 30 pF, giving 58 deg or more everywhere |
| Phase margin 50 deg at slow_cold, 50 uA, with Rz doubled | the pole of Rz with the gate's own capacitance came near the 1.3 MHz crossover | Rz raised less and Cc raised instead |
| Rail started 32 to 65 us after VRECT, rose in 1.1 to 3.1 us, overshot by up to 0.10 V | OTA starved below about 0.3 V at its reference input, then slewing Cc at 0.5 uA / 30 pF = 17 mV/us | gate preset device |
| Soft-start ramp 9.8 us at ss with bcs passives, -25 C | rhigh for the soft-start resistor spreads by about 2.5:1 over corners and temperature | rppd (2 MOhm) and 5.8 pF. The ramp at that crossing is still 10.07 us, limited by OTA slewing rather than by the RC. These loaded VREF, so the soft start went back to rhigh, 6 MOhm with 1.4 pF, for a ramp of 15 to 27 us (demodulator section) |
| Front end settled only by 61 to 69 us at slow_cold | the soft start's rhigh RC spread 2.2:1 (rail ramp 15 to 27 us) and loaded VREF for tens of microseconds | a ramp from a 15 nA copy of the bias into 1.2 pF, handed over to the filtered VREF by a third follower; ramp 11.3 to 18.8 us at every corner (CI time and the settled front end) |
| Rejection of VRECT at 300 kHz 33.36 dB at fast_hot, 50 uA, against 41.17 dB before the soft-start ramp (limit 30 dB, met; regulator_line in the CIs of commits d46a49f and b88386e, schematic) | after the ramp ends, node ramp sits at VRECT and follows it, and Xmf3's 20 by 2 um gate, off and in accumulation, couples it into lref (about 5.5 dB); the refs capacitor went from 1.4 to 0.3 pF (about 2.2 dB) (AC runs by hand on copies, CI of this release, CI of commit d46a49f) | not made yet: a smaller Xmf3 (2 by 1 um read 39.04 dB), with the soft start's handover run again at every corner |
| Rail at 0.51 to 0.93 V, and the reset reasserted in 4 of them, in 6 of 12 mismatch samples at fast_hot when the field rose from 2.7 to 12 V with the rail up (startup on commit 3054ec9, schematic with the demodulator extracted); a development bench of the bias blocks, the regulator and the reset, with VRECT ramped to 2.7 V through 2 kOhm, held the rail at 0.65 V in one of 24 seeds | the hold was a bare current comparison whose trip lay at 0.45 to 0.86 uA over 24 seeds at fast_hot against a bias of about 0.93 uA (regulator_hold on commit 3054ec9), and rose with VRECT, so hold settled at 0.1 to 0.45 V; Xmr2, gated from hold itself, sank more than the ramp's 15 nA at 85 C, and lref and the rail followed the ramp down | 400 kOhm under Xmd1 instead of 200 kOhm, so the release lies at 0.08 to 0.38 uA over 24 seeds; 0.31 of IBIAS more sink from holdn once released; Xmr2 gated from holdb, two inverters after hold (Start-up hold) |
| Rail at -25 V before IBIAS in the start-up testbench | an ideal 50 uA sink on a rail that is held off | the start-up testbench loads the rail with 1.2 V / iload as a resistor |

### Load steps

The pass gate slewed at about 17 mV/us (0.5 uA of OTA tail into Cc of 30 pF). A new bench, regulator_step, steps the digital core's load from 1 to 50 uA and back with 1 us edges, then with 100 ns edges, with the real reference and bandgap feeding the block. With the old sizes it took the rail to 0.82 V and 1.39 V at tt, VRECT 3.3 V (signoff sim regulator_step, schematic).

The gate does not wait for Cc. Rz sits between the gate and Cc, so the gate moves at once by the OTA's output current times Rz, and the pass device needs about 0.2 V of gate swing from 1 to 50 uA. With 0.5 uA and 320 kOhm that jump was 0.16 V, and the rest waited for Cc.

| Attempt | Rail through 1 us steps, worst corner | Worst phase margin | Run |
|---|---|---|---|
| tail 1.5 uA, Rz 320 kOhm rhigh, Cc 30 pF | 1.065 to 1.331 V (fast_hot) | 30 deg (slow_cold, 50 uA) | regulator_step and regulator_loop, three corners |
| tail 1.5 uA, Rz 160 kOhm rhigh, Cc 60 pF | 0.72 to 1.46 V (fast_hot) | 60 deg | same |
| tail 3 uA, Rz 160 kOhm rhigh, Cc 60 pF | 1.052 to 1.342 V (fast_hot) | 46 deg (slow_cold) | same |
| tail 3 uA, Rz 160 kOhm rppd, Cc 60 pF (kept) | 1.076 to 1.310 V (slow_cold and fast_hot, before the step bench waited for the soft start) | 55 deg (slow_cold, 50 uA) | same |

The jump trades against the margin at 50 uA, since both scale with gm times Rz. A larger tail with a smaller Rz keeps the jump and moves the pole of Rz with the gate's own capacitance up. rhigh made it worse across corners: its bcs value shrank the jump at fast_hot and its wcs value lowered that pole at slow_cold. rppd spreads far less.

The first version of the step bench started its steps at 60 us, while the rail was still rising at slow_cold (1.11 V at VRECT 1.5 V). The steps now start at 100 us. The tail costs 2.5 uA more quiescent current (18.3 to 20.7 uA, signoff sim quiescent, tt, schematic).

### Start-up hold

The soft start holds the ramp empty and the pass gate at VRECT until IBIAS is up. Xmd1, eight times the bias diode with 400 kOhm of rppd in its source, is compared with 0.625 of IBIAS in Xmd2, and the decision goes through two inverters on VRECT to holdn and holdb. Once released, holdn adds 0.31 of IBIAS to the sink, so hold goes to VSS and stays there unless the bias collapses, and Xmr2, which empties the ramp, is gated from holdb. regulator_hold sweeps IBIAS up and then down with VRECT held at 1.3, 2.0 and 2.9 V and prints where holdn crosses half of VRECT (signoff sim regulator_hold on commit aff88e1, schematic, nominal and 24 seeds):

| Corner | Release, nominal (uA) | Release, 24 seeds (uA) | Hold again, 24 seeds (uA) |
|---|---|---|---|
| tt | 0.223 to 0.229 | 0.125 to 0.307 | 0.029 to 0.147 |
| slow_cold | 0.167 to 0.175 | 0.079 to 0.247 | 0.013 to 0.121 |
| fast_hot | 0.297 to 0.301 | 0.189 to 0.383 | 0.053 to 0.181 |

VRECT moves the release by 6 to 8 nA from 1.3 to 2.9 V. The reference gives the regulator 0.90 to 0.97 uA at fast_hot over 48 seeds (reference_startup, 1 us ramp, development configuration on commit 3054ec9), 2.4 times the highest release. The same sweep on commit 3054ec9, whose hold had no hysteresis, tripped at 0.30 to 0.68 uA at tt, 0.19 to 0.55 uA at slow_cold and 0.45 to 0.86 uA at fast_hot over the same seeds.

The bench startup drives the front end from the field's DC equivalent (V_T behind 2 R_p, the tank's 92 pF and 400 Ohm of bridge resistance, as in limiter_loop), so VRECT settles where the limiter holds it. It turns the field on at 12 V, or holds it at 2.7 V (VRECT about 1.9 V) until 45 us and raises it to 12 V over 10 us, and reads the rail and RST_N from 40 us to 75 us, at every corner and over 12 seeds at fast_hot. On commit aff88e1 every row holds: the lowest rail is 1.178 V nominal and 1.109 V over the seeds, the highest 1.277 V, and the reset stays released in all 30 runs (signoff sim startup, schematic with the demodulator extracted). On commit 3054ec9 the rise took the rail to 0.512 to 0.928 V in 6 of the 12 seeds and reasserted the reset in 4; at turn-on every seed started. After the rise VRECT overshoots to 3.23 to 3.30 V and settles by 100 us, while the trim unwinds from its upper end below the clamp (Limiter, Departures and open points; limiter_trim_windup).

Xch went from 0.1 to 0.94 pF, which slows the release, so that the start-up bench completes at its 10 ns bound with the limiter's trim held from DOUT (Sign-off and benches). On commit c19d736 the rail's 10 to 90% ramp is 13.4 to 20.4 us at 1 and 50 uA over the three corners, against 11.4 to 18.9 us (signoff sim regulator_start with `--at iload=1e-6` and `--at iload=5e-5`, schematic), and the regulator's rows read as before: phase margin 55.55 deg at worst, line step 1.171 to 1.209 V, rejection at 300 kHz 33.40 dB at worst, load steps 1.099 to 1.310 V (signoff sim regulator_loop, regulator_line and regulator_step). The reset's rows hold (signoff sim por, por_late and por_fall), and the quiescent current at tt, 3 V is 23.57 uA (signoff sim quiescent). In the CI of commit 97f0022, with the same netlist, the startup rows read the lowest rail 1.147 V nominal and 1.098 V over the seeds, the highest 1.268 V, and the reset released in all 30 runs (schematic with the demodulator extracted).

On the netlist of commit aff88e1 the regulator's rows at every corner read as before the change: phase margin 55.5 deg at worst, line step 1.171 to 1.210 V, rejection at 300 kHz 33.41 dB at worst, load steps 1.099 to 1.310 V, and the soft start's ramp 11.4 to 18.9 us (signoff sim regulator_loop, regulator_line, regulator_step and regulator_start, schematic). The reset's rows (por, por_late, por_fall) and the chain's rows at 3 and 12 V at the three corners hold, and the settling times of the front end differ from the table under Power-up settled by 40 us by 1.0 us at most (signoff sim chain, 10%, demodulator extracted). The quiescent current at tt, 3 V is 23.61 uA against 23.83 uA, since Xmd1 carries about half as much (signoff sim quiescent).

## Load modulator

- The first cut put 1 kOhm in series with each switch. MOD toggling at 847.5 kHz then drew the coil at 3 V field down to 1.76 V between the on halves, and the rail fell to 1.00 V (signoff sim load_mod, tt). The coil's peak in the last carrier period of an on half was first measured as the least instantaneous coil voltage, which is zero at every crossing; the bench now takes the peak in the last carrier period of the ninth on and off halves.
- With 3 kOhm the rail fell to 1.08, 1.10 and 1.03 V at 3 V (tt, slow_cold, fast_hot), and the coil moved by 16 to 18% at 3 V but by 3.7 to 3.9% at 12 V (signoff sim load_mod). With 5 kOhm the rail holds at 1.17 and 1.14 V at 3 V (tt, fast_hot) and the coil moves by 12.8 to 14.1% at 3 V and 2.3% at 12 V (signoff sim load_mod, schematic).
- At 12 V the limiter's fast path hands back to the coil what the modulator takes, so a resistive modulator on the pins shows little at the reader once the clamp holds. No requirement sets a modulation depth; a modulator that also lifts the clamp's set point, or that switches the shunt itself, would be needed for a deep answer at 12 V.

## Rectifier and limiter benches

- The rectifier bench reads the channel currents of the two upper diodes (the PSP model's ids, a magnitude) and takes their direction from the pins: forward while the pin is above VRECT, back while below. Reverse charge was 2.0, 3.1 and 4.9% of the forward charge at 3 V and 4.6, 5.9 and 8.3% at 12 V (slow_cold, tt, fast_hot) with the limiter's set point at 2.8 V; the drop from coil peak to the mean of VRECT was 0.52 V at 3 V and 0.65 V at 12 V (signoff sim rectifier, schematic). With the set point at 2.70 V the 12 V figures are 3.4, 4.5 and 6.4%, and the drop is 0.52 V at 3 V and 0.68 V at 12 V (CI run of commit 92a1e3a). Both rows are over the plan's budgets and stand in `signoff/pending`.
- A reader dip at 12 V through the coil first read 74, 91 and 110 mV (slow_cold, tt, fast_hot), over the plan's 100 mV at fast_hot. The bench took the dip from the average of VRECT before it to the least instantaneous VRECT during it, so half the carrier ripple (about 13 mV) was counted as dip. It now takes both from ripple minima, and reads 50, 76 and 85 mV (signoff sim limiter_step, schematic); the 0.5 us averages of the development run below give 80 mV at tt. A 0.3 mA load step lowers VRECT to 2.67 V at worst. Through the dip and back VRECT moves monotonically: it reaches its new level within about 1 us of each envelope ramp, with no overshoot above the ripple (development run of the same deck, tt, 12 V, 0.5 us averages). So the tank and the rectifier ahead of C_S leave the loop well damped, as the envelope model of limiter_loop gives (52 to 72 deg).

## Sign-off and benches

- The chain first used Gear integration with reltol 1e-4; a 145 us run took more than 30 minutes of CPU. With trapezoidal integration and reltol 1e-3 it took 455 to 485 s (chain, tt, 3 V, earlier blocks) and now takes about 330 s (see the table below). That is above the plan's 3.5 minutes; the 2 ns step that the carrier needs sets about 73,000 time points, and device evaluation takes about 1.8 ms a Newton iteration for the whole chip. The 3.5 minute budget is listed as unmet in `signoff/pending`.
- The datasheet's model table failed on the CI run's folders: the model_delay row, judged at tt alone, runs the model at the corner's own parameters in a folder named by the corner with no field, and the table read a field from every folder name. The table now leaves such a run out where another run of the corner printed the same figures, and names it by its corner otherwise (tests/test_datasheet.py).
- An ideal 50 uA sink on a rail that the regulator holds off drives the rail far below VSS. The benches' rail load draws its 50 uA only once the rail is up.
- The startup bench first ran at a 20 ns step bound, and about one run in ten stopped with a time step too small within 0.1 us of the regulator's hold letting go, while the reference and the bandgap were still starting (trapezoidal or gear, reltol 1e-3 or 1e-4, KLU or Sparse, schematic or extracted demodulator; gmin, rshunt or a finer step after the start each moved which runs stopped). Under gdb, with a breakpoint on the C library's log for a negative argument, the first such call in a stopped run came from the kit's PSP model evaluating the regulator's Xml2 (in another run the bandgap's Xpa), and every node was NaN from the next iteration on; a run that passed made no such call after its operating point. At a 10 ns bound every run of the bench completed on the circuit before and after the hold's change. With the limiter's trim held from DOUT, 4 of the 30 runs stopped in the same way at the hold's release, about 4 to 7 us into the run; a 5 ns bound ran all 30 in about 1,260 s of CPU against about 700 s. The hold's capacitor Xch, 0.94 pF instead of 0.1 pF, slows the release, and at the 10 ns bound all 30 runs and 48 further runs at fast_hot (seeds 13 to 36, both cases) completed (development reruns of the bench's run folders, eight at a time). `rshunt=1e12` (1 TOhm from every node, as in limiter_loop, where the drawn demodulator's resistor bodies float) took a run from 25 to 21 s.
- The model's comparator deck (the demodulator and the reference, with two ramps on DIF) ran at a 20 ns step bound. In the CI of commit c19d736 its run at fast_hot, 3 V, mismatch seed 15 stopped with a time step too small, trouble with node VRECT, in the step in which the latch flipped, so model_ber had no value at that point. That run stops every time at 20 ns. The 147 comparator runs of that CI's seven points (seeds 16 to 20 added at fast_hot, 3 V), and the same with VRECT moved by -3, +3 and +11 mV, all completed at 15 ns and at 10 ns (development reruns of the run folders). The deck now runs at 15 ns, about 4.7 s a run against 3.5 s at 20 ns and 6.1 s at 10 ns (tt, 3 V, one seed).
- The measurement printed 999 for a figure that it could not find, which fails a row with a maximum but would pass one with only a minimum (por_hysteresis, por_dip_reassert, the phase margins). It now leaves such a figure out, so every row on it reads as not measured. No run in CI had such a figure.

## CPU time of the benches

User CPU time of one run on one thread, from the run folders of a whole `signoff run` rerun one at a time with ngspice on this machine, while other simulations shared its cores (so the figures are on the high side). The chain at slow_cold is from `make time-chain` (doc/runs/time_chain.txt), which ran the two 12 V rows that apply there, at 10% and 8%, one after the other.

| Bench | Run | CPU time, one thread |
|---|---|---|
| chain | tt, 12 V, 8% | 328 s |
| chain | slow_cold, 12 V, 10% and 8% (make time-chain on commit 6a0a4b1, demodulator extracted, KLU) | 639 s for the two |
| model | tt, 3 V: front-end run, AC, .noise, slew step, comparator ramps and 20 mismatch samples, one after the other (signoff sim model -j 1 on commit 6a0a4b1) | 268 s |
| quiescent | tt, 3 V | 111 s |
| por | tt, 1 ms ramp | 4.3 s |
| por_late | tt | 4.7 s |
| reference_startup | tt, 1 ms ramp | 0.8 s |
| cin | tt | 0.3 s |
| limiter_loop | tt, 12 V, the envelope model before the plant came from the circuit | 0.8 s |
| limiter_attack | tt, 12 V | 12 s |
| limiter_step | tt, 12 V (development copy of the deck) | 85 s |
| regulator_loop | tt, 1 uA, VRECT 1.5 V | 0.3 s |
| regulator_line | tt, 1 uA | 4.7 s |
| rectifier | tt, 3 V | 15 s |
| regulator_step | tt, VRECT 3.3 V (wall time of one signoff sim run) | 13 s |
| limiter_loop | tt, 4 V, extracted demodulator, rshunt (wall time of one signoff sim run) | 7 s |
| demod_edge | tt, extracted, KLU (development copy) | 6 s |

The whole `signoff run` took 1821 s of wall time for its spec rows on 8 cores before the rectifier and limiter_step benches were added. With the demodulator extracted and the benches of the repairs added, `.ci/run` took 1351 s of wall time and 10287 s of user CPU on 8 cores, 1332 s of it in the spec rows of `signoff/rfid_afe.toml` (CI run of commit 92a1e3a on a clean clone). With the model bench and the second circuit fault, `.ci/run` of commit 6a0a4b1 took 2856 s of wall time and 13954 s of user CPU, 2309 s of it in the spec rows of `signoff/rfid_afe.toml` and 529 s in its faults, while make targets of this section's sweeps shared the 8 cores; the landing CI of commit f05455d, with the same circuits, took 2081 s. Both are over the 30 minutes that CI aims at.

## Answer logic

The answer logic (rtl/answer.sv) keys the 847.5 kHz subcarrier with the data of the tag's answer. It runs on the carrier clock CLK and is synthesised onto the kit's standard cells on the 1.2 V rail.

| Port | Direction | Function |
|---|---|---|
| CLK | in | carrier clock, 13.56 MHz |
| RST_N | in | reset, low while the rail is not usable |
| TX_EN | in | high for the whole answer, from the core on CLK |
| TXD | in | data of the next bit, from the core on CLK, sampled at the ETU pulse |
| MOD | in | direct load modulation, passed to MODX while TX_EN is low |
| MODX | out | load modulation to load_mod and the limiter |
| ETU | out | high for the last CLK period of each bit time |

| Register | Bits | Clock | Reset | Content |
|---|---|---|---|---|
| release_stages | 2 | CLK through sync_gate, open while release_stages[1] is low | RST_N | reset synchroniser, release_stages[1] is the internal reset |
| running | 1 | CLK through answer_gate, open while TX_EN or running is high | internal | TX_EN one clock late |
| count | 7 | as running | internal | position in the bit time, bit 3 is the subcarrier (fc/16) |
| phase | 1 | as running | internal | complement of TXD, loaded at the ETU pulse |
| modulation | 1 | as running | internal | count[3] xor phase after the edge, so MODX changes with the counter |

Both clock gates are the kit's sg13g2_lgcp_1, instantiated by name. ETU is TX_EN and count = 127, and MODX is modulation while TX_EN is high and MOD otherwise. Every answer therefore begins with a whole bit time of the reference phase, and a 1 is sent in the reference phase. The gated registers do not clock while TX_EN is low, so the clear is made by the gate itself: running keeps answer_gate open for one clock after TX_EN falls, and that clock loads zero into count, phase and modulation. An answer that ends in a 0, or a TX_EN that falls mid-bit, leaves nothing behind for the next answer. Once released, the synchroniser stops its own clock, and an idle tag clocks only the two gates.

TX_EN reaches answer_gate while CLK is high, when the gate's latch is closed, and the latch opens at the falling edge. Its setup is therefore checked against the next rising edge and its hold against the edge that launched it. Both are timed by OpenSTA as the gate's setup and hold checks (57.6 ns and 0.81 ns of slack at the slow library in the run below).

### Verification

tests/logic/answer_tb.sv holds a reference model of the position in the bit time, the phase and the two synchroniser stages, written as integer arithmetic apart from the RTL. It is compared with MODX and ETU at every clock, 60 ns after the edge, with inputs launched 10 ns after the edge as from the core. The stimulus is the chain's pattern 1 0 1 0 0 0 1 0 with TXD changing half a bit time after each ETU pulse, a second answer one clock after it, TX_EN falling mid-bit and one clock into an answer, RST_N asserted between edges mid-answer and released with TX_EN high, a reset while idle, and 24 seeded random answers (seed 20231) with random lengths, data, gaps and stopping clocks, some with TXD changing at every clock. MOD toggles in the idle gaps. The bench also checks that each answer starts at position 0 in the reference phase, that MODX follows the subcarrier through the first bit time, and that ETU pulses lie 128 clocks apart. tests/logic/answer_reset_tb.sv starts with every register unknown and RST_N unknown for 1 ns, and counts unknown or floating outputs at 690 clocks through reset, an answer, a second reset and release.

The `logic` bench runs both on the RTL and on the flow's synthesised netlist with the kit's cell models, and prints the sums. `signoff sim signoff/rfid_afe.toml logic` on commit 8d53d3d read 50901 checks on each view, failures = 0 and reset_unknowns = 0, in 3.5 s of user CPU. The planted fault tests/faults/answer_phase_late.patch loads the phase at count 0 instead of at the ETU pulse. On a patched copy of commit db1c5fb the bench (python3 -m suitag.logic sim) read 6663 failures on each view.

An RTL reset test first passed with modulation left out of the reset. The synchroniser's output starts unknown, and an `if (!reset_n)` with an unknown condition takes the else branch, which assigned a known value. The reset test now begins with RST_N unknown, so its first edge resets the RTL, and the same faulty RTL read 5 unknowns (development copy, RTL only).

### Flow

flow/run.sh runs the stock flow of $FLOW_HOME on platform ihp-sg13g2 up to the final report, without GDS, with flow/config.mk and flow/answer.sdc. The clock is 73.7 ns on CLK with 0.5 ns of setup uncertainty and a derate of 0.95 early and 1.05 late. The core's registers launch TX_EN, TXD, MOD and RST_N 0.5 to 15 ns after the rising edge and capture ETU and MODX with 15 ns of output delay. The flow repairs both timing corners (CORNERS = slow fast, hold margin 0.1 ns), repairs timing once the clock tree is built, uses clock-tree clusters of 8, the cells' track grid of 0.48 by 0.42 um, a routing layer adjustment of 0.3, and fill cells without decaps. The `logic_flow` bench then runs OpenSTA on the final database with its SPEF, one corner loaded at a time (flow/sta.tcl).

| Figure | Value |
|---|---|
| routing violations after detailed routing | 0 |
| setup slack, slow library (1.08 V, 125 C) | 42.26 ns |
| hold slack, slow library | 0.180 ns |
| setup slack, fast library (1.32 V, -40 C) | 42.81 ns |
| hold slack, fast library | 0.115 ns |
| cells, fill excluded | 59 (12 flip-flops, 2 clock gates, 9 clock buffers, 8 port buffers, 28 other cells) |
| cell area | 1097.7 um2 |
| die | 104.5 by 104.5 um, cells at 23% of the core |

From `signoff sim signoff/rfid_afe.toml logic_flow` on commit 8d53d3d, routed layout with OpenRCX parasitics. The run took 42 s of user CPU and 51 s of wall time on two cores, and 79 s of user CPU in an earlier run of the same flow while a transistor-level ngspice run shared the two cores. The worst setup path is MOD to MODX through the multiplexer, between the 15 ns input and output delays.

Two failures were met in development runs of flow/run.sh. At 30% utilisation the platform's power grid stopped with PDN-0185, because its TopMetal straps need a core at least 54 um wide, so the core is sized at 20% utilisation. With the uncertainty applied to hold as well, the flow added 31 delay cells for hold on the inputs (39 repair buffers with the port buffers), so the uncertainty now applies to setup only and no hold cell is needed.

### Views for ngspice

`make logic` (a dependency of `make build`) runs the flow's synthesis (Yosys with the flow's own script onto the kit's typical library) and writes into build/logic/ the netlist answer.v, answer_cosim.vvp compiled by Icarus with the kit's cell models, and two views, each with `.subckt answer CLK RST_N TX_EN TXD MOD MODX ETU VDD VSS`. The synthesised netlist has no clock-tree or hold buffers.

- answer_cosim.spice runs the netlist under d_cosim (`simulation="ivlng"`, sim_args naming the absolute path of answer_cosim.vvp). Its inputs switch at 0.6 V against VSS, its outputs swing from 0 to 1.2 V with 100 ps edges, and the bridges and the co-simulator each add 10 ps (XSPICE's default is 1 ns). It draws no current from VDD.
- answer_cells.spice calls the kit's transistor cells of sg13g2_stdcell.spice in their own port order, written by suitag/cellnet.py. The deck must include the kit's cell library and MOS models.

`make logic-views` runs each view in its own short deck (benches/logic_cosim.sp and benches/logic_cells.sp: an ideal 13.56 MHz clock with 1 ns edges through 1 kOhm, tt, 27 C, VDD 1.2 V) and records doc/runs/logic_views.txt (run on commit db1c5fb). Both views gave MODX at 847.5 kHz with TX_EN high, its first rise 8 clocks into the answer, and MODX following MOD with TX_EN low (0.12 ns under d_cosim, 0.23 and 0.26 ns as transistor cells). The transistor cells drew 0.40 uA from VDD over 20 clock periods with TX_EN low after the reset was released. The d_cosim deck took 0.7 s of user CPU and the transistor-cell deck 220 s for 8.1 us of simulated time (Gear integration, reltol 1e-4, 1 ns print step, which also bounds the time step). With a 0.1 ns print step and 10 us of simulated time an earlier version of the deck had not finished after about 470 s of CPU and was stopped.

The flow's clock tree puts three sg13g2_buf_2 on CLK ahead of the two gates, and these run while the tag is idle. The views are made from the synthesised netlist, which has no clock tree, so the 0.40 uA leaves them out. The flow's final netlist, converted in the same way and run in a development copy of benches/logic_cells.sp, stopped twice with 'timestep too small' at an internal node of the counter's sg13g2_and4_2 (at 2.6 us with Gear and reltol 1e-4, at 3.8 us with the trapezoidal rule and reltol 1e-3), so its idle current has not been measured.

logic_cosim holds the d_cosim view and sets no `xtrtol`, so ngspice runs it at trtol 1 (its log: "Reducing trtol to 1 for xspice 'A' devices"). For an 8.1 us check of the view at a 0.1 ns step bound this costs little CPU and only tightens the truncation test, so the deck is left as it is; a deck that holds the whole chip and an XSPICE device sets `xtrtol` beside its trtol (Answer path in the whole circuit).

## CI time and the settled front end

The figures below are from `signoff sim` runs of one bench at one corner, each on one core of its own while other simulations used the remaining cores, on the schematics with the demodulator extracted. Runs named "before" are on commit e0221c7; runs named "after" are on the commits that carry the change. User CPU times were read with /usr/bin/time; runs of the same deck at different moments differed by up to 12%, because the other cores' load varied, so only pairs run back to back on one core are compared as savings.

### Power-up of the chain

The pattern started at 60 us until the change of the next subsection. The table gives, for each run of the chain with the 60 us start, the time at which each part of the front end is last outside its settled band before the first reader edge (68.94 us): RST_N rising, the demodulator's preset letting go (its RC node passing half the rail), the rail reaching 1.05 V, VRECT within 10 mV of its level at 68.5 us, the Schmitt input (DIF less VLF) within 4 mV of zero and, at 12 V, the trim integrator within 5 mV of its level at 68.5 us. Each signal is averaged over 8 carrier periods (signoff sim chain on commit e0221c7 with these nodes saved in an uncommitted copy of the deck, 10%).

| Run | RST_N (us) | Preset off (us) | Rail 1.05 V (us) | VRECT (us) | Schmitt input (us) | Trim (us) | Schmitt input at 68.94 us (mV) |
|---|---|---|---|---|---|---|---|
| tt, 3 V | 24.3 | 37.0 | 30.9 | 46.7 | 49.5 | | -0.1 |
| tt, 12 V | 22.1 | 34.8 | 28.7 | 36.4 | 43.9 | 44.6 | -0.5 |
| fast_hot, 3 V | 17.4 | 24.9 | 21.9 | 36.3 | 36.2 | | -0.1 |
| fast_hot, 12 V | 15.2 | 22.7 | 19.7 | 32.9 | 31.1 | 33.0 | -0.7 |
| slow_cold, 2.7 V | 35.2 | 54.9 | 45.1 | 61.0 | 68.5 | | 3.6 |
| slow_cold, 3 V | 34.7 | 54.3 | 44.5 | 60.5 | 68.1 | | 3.2 |
| slow_cold, 12 V | 31.1 | 50.7 | 40.7 | 61.7 | 68.5 | 65.1 | 3.6 |

At tt and fast_hot the front end is settled by 50 us, but slow_cold settles only as the first edge arrives, so no earlier start has any margin there. Two causes set it. While the preset holds, XmR3 pulls O1 low against the diode load XmL1, and this draws 22 to 25 uA from the rail (DC operating point of the comparator's loads and XmR3 at ss -25 C, tt and ff 85 C, development deck). At 3 V VRECT therefore sits 0.17 to 0.19 V low until the preset lets go and then steps up over about 5 us (1.85 to 2.02 V from 54 to 62 us at slow_cold), and the Schmitt input follows with up to +28 mV. At 12 V the trim is within 5 mV only from 65 us. A preset that does not fight a diode load would remove the first cause, but not the second.

A start at 50 us was run at slow_cold (pattern, run length and the measurement's start moved by 10 us in uncommitted copies). The rail row reads the power-up ramp instead of the pattern and the 12 V edge delay grows by 0.15 us:

| Figure | slow_cold 3 V, 60 us | slow_cold 3 V, 50 us | slow_cold 12 V, 60 us | slow_cold 12 V, 50 us |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| edge_delay_us | 1.1009 | 1.0738 | 0.4454 | 0.5945 |
| rail_min_v | 1.1509 | 1.0915 | 1.1622 | 1.1151 |
| rail_max_v | 1.2047 | 1.2034 | 1.2012 | 1.2006 |
| vrect_min_v | 1.5153 | 1.5145 | 2.6266 | 2.6071 |
| coil_peak_v | 2.4563 | 2.4563 | 3.2130 | 3.2136 |
| reset_release_v | 0.9269 | 0.9269 | 0.9277 | 0.9277 |

The rail minimum at slow_cold, 3 V is the rail at 60 us itself, still on its soft-start ramp, at both starts. Since the pattern does not move, the measurement's start, chain_first_bit, make first-bit, the datasheet, suitag/plot.py and suitag/figures.py are unchanged. The other 60 us runs read tt 3 V 0.9489 us and 1.1957 V (edge delay and lowest rail), tt 12 V 0.2238 us and 1.1986 V, fast_hot 3 V 0.8929 us and 1.2054 V, fast_hot 12 V 0.2168 us and 1.2083 V, slow_cold 2.7 V 1.0893 us and 1.1492 V, slow_cold 8% 1.1689 us at 3 V and 0.5205 us at 12 V, all with no bit error.

`make chain` ran two chains for its one plot, because the 8% rows give the chain bench a second value of mi at the same field and `signoff sim` runs every row's point that matches `--at`. It now passes `--at mi=$(MI)` (0.1 by default). `make chain` then ran one chain (tt, 3 V, 10%, 364 s of user CPU with the set-up), whose figures equal the 60 us run above.

### Power-up settled by 40 us

Three blocks changed together so that the front end settles by about 40 us at every corner, and the chain's pattern moved from 60 to 40 us.

- The demodulator's preset held O1 low against its diode load XmL1. It now holds O2 and Q at the rail through two lv pmos gated by the preset's RC node, which is where they rest with the carrier on, so no device fights another while it holds. At an operating point of the demodulator alone (VRECT 2.0 V, VDD 1.2 V, ISENSE 0.8 V, 0.25 uA into IBIAS, RST_N low, development deck, schematic) the old preset drew 39.0, 36.8 and 40.3 uA from VDD and VRECT together at tt, slow_cold and fast_hot, and the new one 2.02, 1.85 and 2.27 uA, the same as with RST_N high. The preset's RC is two mim of 29 um instead of four.
- The trim integrator started from VSS and crossed the trim sink's dead zone on the limiter's 27 mV error, so at 12 V the trim settled only at 65 us at slow_cold. A clamp of about 5 nA through a replica of the sink device (XmK1 to XmK4) now stops the integrator at the sink's threshold. Without a nodeset on the clamp's two nodes limiter_loop had no operating point at slow_cold, 4 V; with it every limiter_loop row holds at the three corners (trim crossover 21.1 to 29.3 kHz, margins 52.3 deg or more; signoff sim limiter_loop on commit 27dde84).
- The regulator's soft start was an RC on VREF: 6 MOhm of rhigh, which spreads by 2.2:1 over the corners, and 1.4 pF, a rail ramp of 15 to 27 us, and at slow_cold it loaded VREF for tens of microseconds. It is now a ramp from a copy of the bias (about 15 nA into 1.2 pF) followed by a third source follower beside the reference's, so the OTA's reference input takes the lower of the ramp and the filtered VREF (6.5 MOhm and 0.3 pF). The rail's 10 to 90% ramp is 11.3 to 18.8 us at 1 and 50 uA over the three corners (signoff sim regulator_start, with `--at iload=1e-6,5e-5`, on commit 0414300), still longer than 10 us.

The table gives, for each chain run with the pattern from 40 us, the time at which each part of the front end is last outside its band before the first reader edge (48.94 us), as in the table above: RST_N rising, the preset's node passing half the rail, the rail reaching 1.05 V, VRECT within 10 mV and the Schmitt input within 4 mV of their levels at 48.5 us, and the trim integrator within 5 mV of its level there. Each signal is averaged over 8 carrier periods (chain runs of the CI of commit 97f0022, three corners, 10%, demodulator extracted; the deck saves these nodes in chain.dat, and the times were read from it by a development script that is not in the project). Below the clamp's field, at 2.7 and 3 V, the integrator sits at its upper end and follows VRECT.

| Run | RST_N (us) | Preset off (us) | Rail 1.05 V (us) | VRECT (us) | Schmitt input (us) | Trim (us) | Schmitt input at 48.94 us (mV) |
|---|---|---|---|---|---|---|---|
| tt, 2.7 V | 26.5 | 32.9 | 31.0 | 36.6 | 29.4 | 41.3 | 0.1 |
| tt, 3 V | 25.9 | 32.4 | 30.4 | 36.5 | 30.2 | 40.8 | -0.1 |
| tt, 12 V | 23.6 | 30.0 | 27.8 | 33.3 | 36.8 | 42.5 | -0.3 |
| fast_hot, 2.7 V | 28.0 | 31.7 | 33.9 | 21.4 | 24.0 | 37.5 | -0.2 |
| fast_hot, 3 V | 27.7 | 31.4 | 33.4 | 21.6 | 24.4 | 37.9 | -0.2 |
| fast_hot, 12 V | 26.0 | 29.8 | 31.6 | 28.8 | 30.0 | 36.8 | -0.9 |
| slow_cold, 2.7 V | 25.2 | 35.2 | 29.0 | 35.0 | 39.1 | 39.0 | 0.3 |
| slow_cold, 3 V | 24.6 | 34.6 | 28.3 | 35.0 | 39.4 | 39.1 | 0.5 |
| slow_cold, 12 V | 21.5 | 31.4 | 25.0 | 38.7 | 43.4 | 37.3 | 0.3 |

The soft start's hold now releases later (Start-up hold), and RST_N and the rail come 3.4 to 4.7 us later than on commit 0414300, where RST_N rose at 16.9 to 24.6 us and the rail reached 1.05 V at 20.5 to 30.4 us. Four entries lie past 40 us. At slow_cold, 12 V the Schmitt input settles at 43.4 us, while VRECT still falls slowly after the trim's first correction, and at tt the trim settles at 40.8 to 42.5 us. Each settles 5.5 us or more before the first reader edge, where the Schmitt input is within 0.9 mV of zero against thresholds of about +-16 mV. At 40 us the rail is above 1.05 V and VRECT within its band at every point.

With the pattern from 40 us every row of the chain holds at every corner (signoff sim chain on commit 0414300, 15 points, and the 10 mismatch samples at tt), as do the reset rows (por_release at both ramps, por_release_mismatch, por_waits_for_bias) and the regulator rows at every corner (signoff sim of each bench on the same commit). The run ends at 120.5 us, 0.26 us after the half bit time that follows the pattern, to which the measurement reads DOUT. The measurement's default start is 40 us.

The first-bit bench keeps its pattern before the reset's release: the reset let go at 17 to 25 us on commit 27dde84 (21.5 to 28.0 us in the chain runs of the CI of commit 97f0022), so its pattern starts at 10 us instead of 20 us and the run ends at 90.5 us. At tt the reset lets go at 21.8 us (3 V) and 19.1 us (12 V), the first zero (19.4 to 28.9 us) is not read, and DOUT stays high from 14.5 and 12.1 us until the fall at 38.3 us, which it reads; at 3 V the first bit's middle (14.7 us) also comes while the rail is still rising, so the bench reads 2 bit errors at 3 V and 1 at 12 V (make first-bit on commit 27dde84, doc/runs/first_bit_tt.txt). DOUT is never low before the first reader edge that it reads.

### Model bench

Of one model run (before, tt, 3 V, 294 s) the front-end run took about 206 s, the demodulator's AC, noise and slew run 5 s, and the comparator's nominal run and its 20 mismatch runs about 4 s each. The front-end dip stays at 69.4 us for the reason above, and a shorter dip would change the in-dip levels at 12 V, where the trim moves through the bit time. The front-end run now saves only the nine vectors that the model reads (PK, LP and RST_N were written and never read). Every figure that the model prints is identical before and after at tt and fast_hot, 3 and 12 V (ber 0 at all four, and delay_error_us 0.052954, 0.14695, 0.12044 and 0.19244 us). With the isense_copy_resistor patch applied to a copy of the branch, the model at tt, 12 V reads ber 1 (copy-current term of the dip 23.6 mV against 196.1 mV without the patch), so the fault is still caught there. The fault's other five points were not run.

The model's front end is now a block bench (benches/model_frontend.sp): the coil model, the rectifier, the limiter, the reference and the bandgap, the regulator and the reset that make VDD and RST_N, and the demodulator, with the top level's wire loads and the core's load on the rail, without the clock extractor and the load switches. It runs from field turn-on, and its dip starts at 48.94 us, where the chain's first fall does. With one dip the run ended at 67.0 us, against 87 us of the whole chip before; the dip now lasts three bit times with two ones after it (Demodulator model), and the run ends at 96.6 us. Before the dip the model checks that VRECT, the summing node, the Schmitt input and the trim move by less than their settled bands (10, 4, 4 and 5 mV) between 1 us windows 3 us apart, and prints the moves: 1.96 mV at most, VRECT at tt, 12 V (signoff sim model, three corners, on commit 9600a03). Every row holds: model_ber 0 at every corner at 3 and 12 V, with 61.4 sigmas of margin at least, and model_delay 0.0695, 0.0591 and 0.1443 us at tt, slow_cold and fast_hot. With the isense_copy_resistor patch applied to a copy of the same commit, the model reads ber 1 at tt and fast_hot, 12 V (copy-current term 23.6 and 22.2 mV against 196.5 and 175.7 mV without it) and 0 at slow_cold, 12 V (25.7 against 52.9 mV) and at 3 V, so model_ber catches the fault (signoff sim model on the copy, three corners, 3 and 12 V).

A first cut of this bench started from the field's DC equivalent (the tank's parallel resistance behind a behavioural source at the coil pins, 200 us at a 100 ns step bound under gear), then 6 us of carrier from that state through `.ic` lines, and the dip from the carrier's state. It cost about 40 s less a run, but the DC-equivalent run stopped with a time step too small at the bandgap's Q1 at one corner and field or another under every setting tried (gear or the trapezoidal rule, step bounds of 100, 20 and 10 ns, field ramps of 1, 20 and 50 us), and at a 10 ns bound with the isense fault applied it stopped at tt, 12 V. A start that fails on some circuits cannot stand in CI, so the bench starts from turn-on as the chain does.

### load_mod

The bench settles for 60 us (the same slow_cold power-up as the chain) and toggles MOD from 60 us. Every minimum falls within 8 us of the first toggle (rail at 60.3 to 64.2 us, VRECT at 60.5 to 67.7 us, at slow_cold 3 V, tt 12 V and fast_hot 3 and 12 V), and the depth is read in the ninth halves, which end at 70.6 us. The run now ends at 72 us instead of 80 us, and all five figures are identical at those four points (for example rail_min_v 1.1466 V and mod_depth_pct 11.92 at slow_cold, 3 V). With the front end settled by about 40 us, MOD toggles from 40 us and the run ends at 52 us: the lowest rail is 1.1646 to 1.1933 V and the depth 11.44 to 13.75% at 3 V and 2.26 to 2.61% at 12 V over the three corners (signoff sim load_mod on commit 0414300), against 1.1466 V and 11.92% at slow_cold, 3 V before, whose rail minimum was read while the rail still rose.

### Operating points

cin runs an AC analysis at an operating point. At tt and fast_hot gmin stepping finds it. At slow_cold every DC method fails, and ngspice's own fallback, a 10 us transient, left the limiter's trim integrator at 0.91 V instead of at its rail near VRECT (1.89 V), with the shunt gate at 0.53 V against 0.43 V. The deck now sets that fallback to 200 us (`optran 1 1 1 50n 200u 0`), so the DC methods are still tried first. The figure hardly depends on that state: 0.16632 pF before and 0.16631 pF after at slow_cold, and tt and fast_hot unchanged (0.16112 and 0.15805 pF).

bias_loops takes its operating point from a transient by its own `optran`, for every corner, because the DC solution fails at slow_cold and 1.3 V and both loops have a zero-current state. The printed VREF (0.600 to 0.607 V) and core node show both started. The transient was 200 us; with 600 us every margin moved by 0.006 deg at most and VREF by 0.1 mV (three corners, 1.3 and 3.3 V), so the figure rests on a settled state. With the regulator's ramp and the limiter's trim clamp it is now 100 us: every margin moved by 0.008 deg at most and VREF by 0.02 mV against 200 us (signoff sim bias_loops, three corners, on commit 0414300 and on a copy of it with 100 us).

rectifier and limiter_step start from a fallback operating point at zero field, where the bridge and the limiter hold nothing, and take their figures from the transient after the field comes up. The rectifier read its charges in the last ten periods of a 30 us run. At 3 V that state is settled (reverse share within 0.004 points and drop within 0.2 mV of a 60 us run), but at 12 V the trim was still moving, and the reverse share read 0.036 to 0.045 points high at tt and slow_cold and the ripple 3.4 mV high at tt. The run is now 60 us. limiter_step took its dip at 40 us and its load step at 60 us, while the trim was still recovering from what it integrated during the rise. With both 30 us later the dip reads 60.91 mV against 55.13 mV at fast_hot, 71.96 mV against 75.65 mV at slow_cold and 63.14 mV against 63.38 mV at tt, and the lowest VRECT in the step moves by 0.7 mV at most. Both now come 30 us later. A further 30 us moved the dip by 0.03 mV at fast_hot and by 0.7 mV at slow_cold (60.94 and 72.67 mV).

### Time-outs

Each long bench has a `minutes` of at least three times its slowest run under full load. Load raised a run's time by about 1.7 times on the CI machines (22,500 s against 13,300 s of user CPU), and a chain at slow_cold, 3 V took about 11 minutes there.

| Bench | Slowest single run here | Under full load, estimated | minutes |
|---|---|---|---|
| chain, chain_first_bit | 400 s (tt, 12 V) | 11 min | 35 |
| model | 336 s (fast_hot, 12 V, before) | 9.5 min | 30 |
| limiter_step | 187 s (slow_cold, 12 V, after) | 5.3 min | 20 |
| load_mod | 209 s (tt, 12 V, after) | 6 min | 20 |
| quiescent, quiescent_blocks | 111 s (tt, 3 V, earlier table) | 3.1 min | 10 |

### CPU time before and after

One run each, same corner, before and after on the same core one after the other unless marked.

| Bench | Run | Before (s) | After (s) |
|---|---|---|---|
| chain | fast_hot, 3 V, 10% (pattern unchanged, not rerun) | 362 | |
| model | tt, 3 V (not back to back) | 294 | 327 |
| model | sum of tt and fast_hot at 3 and 12 V (not back to back) | 1272 | 1177 |
| load_mod | slow_cold, 3 V | 196 | 174 |
| rectifier | tt, 3 and 12 V | 39 | 72 |
| limiter_step | tt, 12 V | 110 | 166 |
| cin | slow_cold | 1.8 | 3.4 |

The model's change is below the spread between runs. In CI, load_mod (six runs) saves about 130 s, while the settled rectifier (six runs) and limiter_step (three runs at 12 V) add about 100 s and 170 s, and cin about 5 s. Scaled to the machine on which commit cae79a8 used 13,300 s, CI is expected at about 13,450 s of user CPU, so these changes leave no room for the answer path's benches. The time would have to come from the front end itself (the preset's current at slow_cold) or from a run that CI repeats: the model_delay row, judged at tt with the corner's own field, makes `signoff run` simulate the model a second time at tt and 3 V, in a folder of its own, with the same parameters as the model_ber point (about 300 s).

## Answer path in the whole circuit

clock_extract is in the top level from commit edd1dd0 on, with latch node capacitors that let the whole chip run (Clock extractor, Latch node capacitors). The answer logic is designed and verified on benches of its own, but does not run in the chain yet, because every deck that put it there stopped or grew past the CPU that CI can spend. The runs below are development copies of the chain, quiescent and answer_cells decks with the extended top level (clock_extract in afe_core, the logic and its sg13g2_buf_2 in afe_digital), `signoff sim` at one corner, schematics with the demodulator extracted, on commits 3375a7c to 9526ed6, before the latch node capacitors, except the last five rows, which name their commit.

| Deck | Logic view and clock | Result |
|---|---|---|
| quiescent, tt, 3 V | transistor cells, CLK from clock_extract | time step too small at 19.24 us, trouble with the bandgap's Q1; the same with Gear (17.5 us), reltol 1e-4, rshunt 1e12 (17.4 us) and itl4 50 |
| quiescent, tt, 3 V | transistor cells, CLK from a kit inverter driven by an ideal 13.56 MHz source | time step too small at 0.65 us, bandgap's Q1 |
| chain, tt, 3 V | the logic's idle output path (kit tielo, mux2 and and2 cells), clock_extract | time step too small at 29.6 us, bandgap's Q1; 31.3 us with 50 kOhm rppd in series with clock_extract's gates |
| chain, tt, 3 V, 8% | d_cosim, clock_extract | more than 830 s of CPU to its end, against 330 to 400 s for a chain; its figures were not read |
| chain, tt, 3 V, first 5 us | d_cosim; or only an adc_bridge; or only a dac_bridge | 4456 time points against 2579 without any XSPICE device, and 24 s of CPU against 12 s |
| answer_cells, coil, bridge and load_mod at 3 V | transistor cells, CLK from clock_extract | time step too small near 1 us, trouble with node emf, at the default trtol, trtol 1, 2 and 3, Gear, gmin 1e-10, xmu 0.4, rshunt, without KLU, with a 1 ns step and with a .nodeset on the latch |
| the same | transistor cells, CLK from a kit inverter | time step too small at 2.0 to 4.4 us at all three corners |
| the same | d_cosim, CLK from clock_extract | ran to 4 us |
| the same | transistor cells, CLK from an ideal source through 1 kOhm, no clock_extract | ran to 5 us |
| quiescent, tt, 3 V, on commit 04685cb | transistor cells, idle, CLK from clock_extract with its latch node capacitors | time step too small at 18.1 us (2 ns step) and 23.9 us (1 ns step), bandgap's Q1 |
| the same, 1 fF of wire on each of the logic's 48 nets; the same at trtol 10; trtol 10 without the wire | transistor cells, idle, CLK from clock_extract with its latch node capacitors | time step too small at 19.13 us in all three, bandgap's Q1 |
| quiescent, tt, 3 V, cells of commit 04685cb, by hand | transistor cells, idle, CLK from clock_extract; 1 and 0.5 ns steps, trtol 7 or 15, Gear at 1 ns | stopped at 23.3 us (1 ns, trtol 15), 17.9 us (Gear, 1 ns) and 44.0 us (0.5 ns, trtol 7); at 0.5 ns and trtol 15 it ran through and read 24.61 uA, in 1,937 s of CPU |
| quiescent_logic, tt, 3 V, `make quiescent-logic` on commit f63a529 | that deck (0.5 ns, trtol 15) with the logic's tie cells and MODX buffer, extractor without its matching inverter | time step too small at 19.6 us, bandgap's Q1 (doc/runs/quiescent_logic_tt.txt) |
| chain, tt, 3 V, first 5 us, trtol 15, cells of commit 04685cb, by hand | no XSPICE device; one adc_bridge on VSS; one adc_bridge on CLK | 2,512 time points and none rejected; 6,133 and 1,682; 6,119 and 1,673 |

Two findings follow. First (for clock_extract, since mended by its latch node capacitors), the kit's transistor cells and clock_extract each leave the whole chip on the edge of ngspice's convergence: the failures move with every change of the deck, but none of the options tried cured them. At the operating point clock_extract's latch sits at its metastable point (SETB and RSTB both at 0.588 V, CLK at 1.08 V at slow_cold), which gmin stepping finds, but a .nodeset on the latch only moved the failure. Second, any XSPICE device makes ngspice take about 1.7 times the time points on the chain, so a chain with the logic under d_cosim costs about twice a chain without it (24 s against 12 s for the first 5 us), against the few percent that the plan assumed. With 25 chain runs that would add about 8,000 s to CI. A later probe at trtol 15 counted 2.4 times the time points with one adc_bridge whose input is VSS, most of the extra steps thrown back, so the cost comes from an event-driven instance being present at all, not from its input's edges. The cause is ngspice's own: with any XSPICE 'A' device in the circuit it cuts trtol to 1 whatever the deck sets, and `set xtrtol=15` before `tran` keeps it at 15. A probe deck here (a 1 kOhm and 1 pF low pass driving one adc_bridge, 5 us) logged "Reducing trtol to 1 for xspice 'A' devices" without `xtrtol` and "Override trtol to 15 for xspice 'A' devices" with it. The chain has not yet been run with the logic under d_cosim and `xtrtol` (signoff/pending, top_answer_path).

answer_cells therefore holds the logic alone as transistor cells, with the load switches on MODX, VRECT and the coil pins from the bench and the clock from a kit inverter, under Gear and reltol 1e-4 as benches/logic_cells.sp. The quiescent bench holds clock_extract with CLK on the logic's clock pins but no logic, and answer_cells prints the logic's own idle current, so finding 12 is covered by two figures from two benches instead of one. Both gaps stand in signoff/pending.

## Clock extractor

The block went into the top level with a 25 fF MIM capacitor on each latch node (Latch node capacitors, below); the figures before that subsection are of the block without them, beside the first-phase front end. Each coil pin drives the gate of a thick-oxide nmos pull-down (1 um by 0.45 um) on one node of a latch of two thin-oxide inverters on the rail. LA pulls the set node low and LB the reset node, and CLK is an inverter on the set node, so CLK rises as LA rises and falls as LB rises. The latch's pmos keepers are 0.3 by 0.5 um, so either pull-down overrides them, and a pin that rings within its own half finds the latch already flipped and adds no edge. Up to commit 942f2c9 a matching inverter loaded the reset node; it went with the latch node capacitors' current (below). Nothing draws bias and VRECT is not connected.

The clock bench (benches/clock.sp) brings the field up from zero as the chain does, reads CLK's lead over the reset's release, and then runs an 8% and a 14% dip of a bit time each from 41.5 us, to 65 us in all. CLK is loaded by the CLK pin capacitance of one sg13g2_lgcp_1 and two sg13g2_dfrbp_1 (10.5 fF in the kit's typical library) and 10 fF of wire. The clock_current bench runs the same front end to 40.6 us with 5 fF on CLK.

Figures of `signoff sim signoff/rfid_afe.toml clock --corner tt,slow_cold,fast_hot --at vt=2.7,3.0,4.4,12.0 --samples 0 -j 2` on commit 44c8779, schematic (demodulator extracted). Missing counts missing and extra rising edges from 40 to 65 us, each carrier period taken from the rising zero crossings of LA - LB. The duty is that of the period farthest from half. The current is the mean from VRECT and the rail over 20 carrier periods at 39 us with the clock pins' 20.5 fF on CLK.

| Corner | Field (V) | Missing | Duty (%) | Lead (us, periods) | Current (uA) |
|---|---|---|---|---|---|
| tt | 2.7 | 0 of 338 | 52.2 | 7.61 (103) | 1.47 |
| tt | 3.0 | 0 of 338 | 52.2 | 7.54 (102) | 1.50 |
| tt | 4.4 | 0 of 338 | 52.0 | 7.47 (101) | 1.52 |
| tt | 12.0 | stopped at 52.5 us (time step too small) | | | |
| slow_cold | 2.7 | 0 of 338 | 52.1 | 11.96 (162) | 1.11 |
| slow_cold | 3.0 | 0 of 338 | 52.0 | 12.00 (162) | 1.11 |
| slow_cold | 4.4 | 0 of 338 | 51.9 | 11.85 (160) | 1.08 |
| slow_cold | 12.0 | 0 of 338 | 52.1 | 12.05 (163) | 1.01 |
| fast_hot | 2.7 | 0 of 338 | 52.0 | 4.64 (62) | 2.17 |
| fast_hot | 3.0 | 0 of 338 | 51.9 | 4.52 (61) | 2.14 |
| fast_hot | 4.4 | 0 of 338 | 51.7 | 4.53 (61) | 1.86 |
| fast_hot | 12.0 | stopped at 38.8 us (time step too small) | | | |

With 5 fF on CLK the block draws 1.20 uA at 3 V, tt (`signoff sim signoff/rfid_afe.toml clock_current --corner tt --at vt=3.0`, 185 s of CPU). The gates add 0.6 to 0.7 fF across LA and LB: cin reads 0.16696, 0.16176 and 0.15871 pF at slow_cold, tt and fast_hot with clock_extract on the pins (`signoff sim signoff/rfid_afe.toml cin --corner C`), against 0.16632 and 0.15805 pF without it at slow_cold and fast_hot.

### Settled start

No start cheaper than the power-up was found, so both benches begin at field turn-on. Three were tried at tt (development copies of the deck, 2 to 8 us each) and withdrawn:

- An operating point with VDD at 1.2 V and VRECT at 2.0 V held by `.ic` converges (gmin stepping) with the bias, bandgap, regulator and reset in their dc state and RST_N high. The hold opens the regulator's loop, though, and leaves its pass gate at 0.67 V, so VDD rose to 1.5 to 1.65 V within 50 ns of the release and VRECT fell. Every such run stopped with a time step too small within 1 ns to 1.8 us, named at the bandgap's xq1_1 (once at LB), whether trapezoidal or gear, with KLU or Sparse, at reltol 1e-3 or 1e-4, or with a finer first step.
- VRECT held alone lands on the off state (VREF and the rail at zero). With `.nodeset` on VREF or the rail, or with VRECT fed through a diode from a source that falls to zero in 1 us, the operating point failed and ngspice fell back to a transient from zero.
- Conductances to 1.2 V and 2.0 V that fall to zero over 2 us give a smooth hand-over without clock_extract (6 us at 3 V), but with it the trapezoidal runs stopped at the first time point or within 0.4 to 3.3 us. Gear at reltol 1e-4 ran through, but took 232 s for 8 us.

The limiter's trim would in any case start from a held operating point at full raise (FB at 1.94 to 1.99 V), so at 4.4 and 12 V those starts were not settled either.

### Runs that stopped

With a 2 ns step, every run stopped with a time step too small, always named at the bandgap's xq1_1, once the rail had passed 0.75 V:

| CLK load | Run | Stop |
|---|---|---|
| kit transistor cells, synchroniser's RESET_B on RST_N | tt 3 V, slow_cold 2.7 V | 19.4, 29.5 us |
| kit transistor cells, RESET_B on the rail | tt 2.7, 3, 4.4, 12 V | 19.0, 26.7, 16.0, 17.2 us |
| 10.5 fF pin capacitance and 10 fF wire | tt 2.7, 12 V | 35.5, 31.7 us |

After each CLK edge, CLK and RST_N ring by up to 15 mV with their sign alternating every time step, which is the trapezoidal rule on a node whose driver's time constant is far below the step. Attempts on copies of the tt runs: xmu 0.4 ran through, but damped the tank so that the coil peaked at 1.43 V against 2.42 V and the rail never came up. Gear of order 2 (stopped at 18.4 and 23.5 us), chgtol 1e-16 (25.3 us) and rshunt 1e12 (25.1 and 26.5 us) did not help, and with the bandgap's HBTs switched to self-heating the 2.7 V run stopped at 32.5 us, named at another of them (xqd4). A 1 ns step carried the capacitor-loaded run at 12 V through 40 us, but the kit's transistor cells still stopped at 31.1 us at 3 V. The benches therefore run at 1 ns with the pin capacitance in place of the cells.

### CPU time

The kit's transistor cells cost about 55% more CPU time a step than a capacitor (6 us of power-up at 3 V, tt, 2 ns: 17.8 s for the front end alone, 20.8 s with clock_extract, 30.8 s with the cells). The twelve runs of the clock bench took 3,743 s of user CPU together (the command above, 2 cores, the two stopped runs included), about 310 s a run at the 1 ns step, and clock_current 185 s, so the clock's benches take about 3,900 s against the 1,500 s allowed for them.

Up to its stop at 52.5 us (tt, 12 V) the run had no missing edge from 40 us through the 8% dip and a duty of 51.9%, with CLK valid 7.65 us before the release. At fast_hot, 12 V it stopped at 38.8 us, before the dips, with CLK valid 4.48 us before the release and no missing edge from 20 us on.

### Latch node capacitors

With clock_extract in the top level, the whole chip stopped in ngspice with a time step too small, as the quiescent, chain and answer decks had before (Answer path in the whole circuit). Cause: each of the four stops looked at came at a flip of the extractor's latch, as one coil pin rose through 0.6 to 0.8 V, where the bridge's cross-coupled low-side switch also turns; from that time point no step converged down to ngspice's smallest step, and the device named (the bandgap's xq1_1, or the coil source's node emf with the bandgap taken out) was only the last to fail the convergence test. Fix: a 4 by 4 um MIM capacitor (about 25 fF) on each latch node.

The runs behind it were development copies of the quiescent deck with clock_extract and 20 fF on CLK, tt, 3 V, trapezoidal at a 2 ns step unless named, ngspice run by hand on the netlists of `signoff sim` on commit f4a9edb (schematics, demodulator extracted), 60 us each:

| Change | Result |
|---|---|
| none | stopped at 34.7 us |
| 1 ns step | ran |
| Gear; Gear at 1 ns | stopped at 32.8 and 39.7 us |
| abstol 1e-11; trtol 50; chgtol 1e-12 | stopped at 28.3, 25.8 and 25.7 us |
| xmu 0.4 | ran, but damps the coil's tank: in the chain at fast_hot, 3 V VRECT settled at 0.8 V |
| latch supplied from an ideal 1.2 V source | stopped at 33.3 us |
| latch gates from ideal copies of LA and LB | stopped at 28.5 us |
| both of these, the latch coupled to nothing | ran |
| bandgap taken out, VREF from a source | stopped at 35.3 us, named at node emf |
| 1 kOhm between CLK and its load; the supply through 2 kOhm and 0.15 pF | stopped at 23.1 and 44.7 us |
| 20 kOhm in series with each pull-down's drain; cross-coupled nmos 0.5 um long; 20 kOhm with 1 um nmos; 40 kOhm with 1 um nmos | stopped at 31.8, 33.6, 37.4 and 17.5 us |
| matching inverter as a gate load only, without and with the 20 kOhm | stopped at 29.8 and 17.9 us |
| pull-downs 0.3 by 3 um | ran, but the latch flipped only at 1.9 to 2.2 V on the pin and missed most periods |
| 10 fF on each latch node | stopped at 40.6 us |
| 15, 20 and 30 fF on each latch node | ran |

The chain with 30 fF on each latch node (wire capacitance in place of the MIM capacitors) then ran through at tt, slow_cold and fast_hot at 3 V and at fast_hot at 12 V (`signoff sim` of a development copy of the chain, no mismatch), with no bit error, no CLK edge missing or extra from the reset's release and a duty of 54.1 to 55.9%, where the same chain with 5 fF stopped at 33.6 us (tt, 3 V), and with xmu 0.4 at 23.0 us (fast_hot, 12 V). The capacitors cost current: two nodes of 25 fF more, swinging 1.2 V at 13.56 MHz, take about 0.8 uA, and their slower edges let the output inverter and its matching inverter conduct across for longer. With 5 fF on CLK the block draws 2.37 uA at 3 V, tt, against 1.20 uA before (clock_current, `signoff sim signoff/clock/rfid_afe_clock.toml clock_current --corner tt` on commit 04685cb, a second extractor beside the top level's, through ammeters), over the plan's 1.5 uA, and 2.89 uA in the whole chip with CLK on the logic's 19.9 fF (make quiescent-blocks on commit 04685cb). A first version of clock_current summed the drain currents that ngspice reports for the extractor's four pmos and read 6.10 uA, which disagrees with the 2.9 uA that the block adds to the quiescent deck's supply current; that reading was dropped for the ammeters. The clock benches now run at the chain's 2 ns step, not at the 1 ns of the runs above.

Three changes aimed at that current were run with clock_current at tt, 3 V, at trtol 15 (`signoff sim signoff/clock/rfid_afe_clock.toml clock_current --corner tt` on development copies of commit 942f2c9 with the decks at trtol 15, schematic with the demodulator extracted), against 2.37 uA for the block as it was:

| Change | Current (uA) |
|---|---|
| matching inverter on the reset node removed | 2.22 |
| that, and CLK driven from the reset node through a minimum inverter (0.3 and 0.15 um), with a minimum inverter on the set node to match | 2.26 |
| that, with 3 by 3 um latch capacitors (about 14 fF) | stopped at 36.8 us, time step too small |

The matching inverter loaded the reset node with about 2 fF of gate beside 30 fF, so it matched nothing that mattered and only drew current; it was removed. Chains at tt and fast_hot, 12 V and slow_cold, 3 V ran without it with no bit error and no CLK edge missing or extra (duty 54.5 to 56.3%), and the quiescent deck read 23.833 uA at tt against 24.084 uA with it. Most of what is left is the latch nodes' own charge, about 1.1 uA for two nodes of about 33 fF swinging 1.2 V at 13.56 MHz (an estimate, not a run), and the capacitors cannot go below 15 fF without the whole chip stopping, so the plan's 1.5 uA is not reached.

### CPU in the chain

Each CLK edge costs the whole chip about 17 Newton iterations and one rejected step, although it adds only about one accepted time point (second row below: 28,033 iterations, 1,619 rejected and 1,806 accepted steps more over about 1,630 edges). ngspice run by hand, two runs side by side on the same machine, netlists of `signoff sim` (schematics, demodulator extracted):

| Deck | Without clock_extract | With it | Change |
|---|---|---|---|
| chain, tt, 3 V, commit f4a9edb and a development copy with 30 fF wire capacitance on the latch nodes | 317 s, 75,711 time points | 418 s, 81,483 time points | +32% |
| quiescent, tt, 3 V, 60 us, cells of commit f4a9edb with the capacitors of commit edd1dd0 | 136 s, 120,128 iterations, 2,512 steps rejected | 173 s, 148,161 iterations, 4,131 steps rejected | +27% |

ngspice's device bypass (`option bypass=1`) took the second run to 161 s with as many iterations; it is not used. A chain run costs about a third more with the clock; the model bench's front-end run and load_mod, which also include the top level, were not timed apart. CI's user CPU rises by about the same share of those benches (CI of this release, Earlier CIs).

### Truncation tolerance

Most of what the clock adds to a run is rejected steps. At ngspice's default trtol of 7 the truncation test throws back a step at most CLK edges, although the step is already bounded at 2 ns by the decks' print step. The decks that hold the whole chip (chain, chain_first_bit, load_mod, model_frontend, quiescent, quiescent_blocks, clock and clock_current) therefore run at trtol 15. A longer step bound was tried as well and dropped, because it moves VRECT's minimum by 70 mV.

Chain at tt, 3 V, 145.5 us, ngspice run by hand on the netlists of the CI run of commit 04685cb, four runs side by side:

| trtol | Step bound | User CPU (s) | Time points | Rejected | edge_delay_us | vrect_min_v | clock_duty_pct | coil_peak_v |
|---|---|---|---|---|---|---|---|---|
| 7 | 2 ns | 499 | 96,057 | 13,095 | 0.9509 | 1.4638 | 55.35 | 2.4196 |
| 10 | 2 ns | 403 | 79,307 | 4,199 | 0.9449 | 1.4598 | 55.19 | 2.4193 |
| 15 | 2 ns | 380 | 74,398 | 1,012 | 0.9469 | 1.4588 | 54.65 | 2.4187 |
| 10 | 3 ns | 342 | 62,638 | 8,483 | 0.9369 | 1.3939 | 57.09 | 2.3733 |
| 7 | 4 ns | stopped at 60.2 us (time step too small, the bandgap's xq1_1) | | | | | | |

Without clock_extract the same run took 365 s and 83,110 time points at trtol 7. On the first 50 us of it, device bypass and vntol 1e-5 (each 131.6 s against 131.2 s at trtol 10), an output inverter and matching inverter of 0.4 and 0.2 um (147 s against 154 s at trtol 7) and 3 by 3 um latch capacitors (146 s) saved 5% at most.

At trtol 15, `signoff sim` at eight points of the chain (tt 12 V, fast_hot 2.7 and 12 V and slow_cold 2.7, 3 and 12 V at 10%, slow_cold 12 V and fast_hot 3 V at 8%, no mismatch) gave no bit error and no CLK edge missing or extra. Against the CI run of commit 04685cb at the same points, the edge delay moved by 8 ns at most, the rail by 2.3 mV, VRECT's minimum by 6 mV, the coil's peak by 2.6 mV, the clock's lead by 0.02 us and its duty by 1.2 points (54.7 to 55.9% at tt, 12 V). load_mod at fast_hot, 12 V read a depth of 2.48 against 2.35% and its rail minimum 1.2053 against 1.2056 V, quiescent at tt 24.084 against 23.968 uA, and the model at slow_cold, 12 V a BER of 1.8e-55 against 4.4e-47, with every threshold, noise and stage figure within 0.1% and the same delay error (0.0927 us). Those chains took 336 to 359 s of user CPU each, six runs side by side.

answer_cells was also tried at reltol 1e-3 instead of 1e-4 (Gear, transistor cells). It stopped at 0.30 us with a time step too small at node vdd, so it stays at 1e-4.

## CPU budget of CI

CI's user CPU is budgeted before a bench is added, because a machine may have only 2 cores and CI must end there within 120 minutes. The plan's budget is 12,000 s on an 8-core machine with the answer bench in it, and 11,000 s before it. The table lists every bench of every configuration that CI runs. The column "e11135c" is the sum of the run folders' times in the CI of that commit (CI of this release, Earlier CIs); that CI gave the 14 short benches as one sum, so each of them is given instead by `signoff sim` of the bench at every corner and point on one core of its own on commit b88386e, while three other simulations shared the machine. The planned column is an estimate, and it is checked against the measured CI, not the other way round. The column "d46a49f, CI" is measured in the same way in the CI of that commit, on a machine whose runs cost more than those of the CI of commit e11135c (answer_cells, with the same deck, 1,105 s against 818 s), so it is compared with the CI of commit b88386e on the same machine under CI of this release, CI of commit d46a49f, not with the other columns.

| Bench | Runs | e11135c (s) | b88386e, signoff sim (s) | Planned (s) | d46a49f, CI (s) | Change that pays for it |
|---|---|---|---|---|---|---|
| chain | 25 | 8,430 | | 6,300 | 7,795 | front end settled by 40 us, so the pattern starts 20 us earlier and the run is 20 us shorter; the run ends half a bit time after the pattern; the bandgap with fewer devices |
| model | 7 | 1,981 | | 700 | 1,605 | front-end figures from a short block bench instead of 87 us of power-up |
| isense fault, the model's reruns | 6 | 1,678 | | 600 | 1,455 | the same |
| load_mod | 6 | 976 | | 650 | 937 | toggling from the earlier start |
| answer_cells | 1 | 818 | | 818 | 1,105 | none |
| limiter_step | 3 | 422 | | 400 | 628 | the bandgap with fewer devices |
| por | 26 | 316 | | 316 | 290 | none |
| rectifier | 6 | | 246 | 230 | 301 | the bandgap with fewer devices |
| bias_loops | 6 | | 182 | 120 | 102 | the same, in its transient operating point, which is now 100 us instead of 200 us |
| quiescent | 1 | | 157 | 140 | 137 | the same |
| regulator_step | 6 | | 85 | 85 | 73 | none |
| limiter_loop | 12 | | 72 | 72 | 86 | none |
| por_fall | 3 | | 44 | 44 | 33 | none |
| logic_flow | 1 | | 42 | 42 | 47 | none |
| limiter_attack | 3 | | 40 | 40 | 48 | none |
| regulator_line | 6 | | 39 | 39 | 39 | none |
| por_late | 3 | | 13 | 13 | 9 | none |
| reference_startup | 6 | | 9 | 9 | 6 | none |
| cin | 3 | | 6 | 6 | 4 | none |
| regulator_loop | 12 | | 5 | 5 | 6 | none |
| logic | 1 | | 4 | 4 | 4 | none |
| the 14 short benches above | 69 | 780 | 944 | 849 | 895 | |
| reference_startup_gate and logic_phase_late faults | 7 | | | 15 | 11 | none |
| signoff/ask_demod.toml whole (DRC, LVS, extraction, demod_edge, its fault) | | | 40 | 40 | 10 s of wall time (its run folder's first and last file), CPU not read | none |
| make test (layout, logic views, netlist checks, 194 tests) | | | | 150 | 19 s of wall time (from the start of `.ci/run`, its install checks included, to signoff's first file), CPU not read | none |
| startup, for the soft start's hold: 6 nominal runs and 12 seeds at fast_hot, two cases each | 30 | | | 700 | | none (668 and 721 s of user CPU in two runs of signoff sim startup on commits aff88e1 and 3054ec9, eight at a time) |
| regulator_hold, dc sweeps | 3 | | | 1 | | none |
| CI before the answer bench | | 15,388 | | 11,539 | 14,672 (user CPU of `.ci/run`) | |
| answer bench, 3 and 12 V at every corner, at 12 V to 100 us after the answer | 6 | | | 2,900 | | about 210 us at 3 V and 225 us at 12 V of whole chip with the logic under d_cosim, at the chain's cost a simulated microsecond after this change |
| load_mod, its rows taken over by the answer bench | -6 | | | -650 | | |
| CI with the answer bench | | | | 13,789 | | over the plan's 12,000 s by about 1,800 s |

The plan was about 160 s under 11,000 s before the answer bench and about 1,100 s over 12,000 s with it; the startup bench, which the soft start's hold needs with mismatch at fast_hot, takes it about 540 s over 11,000 s and about 1,800 s over 12,000 s. The answer bench needs a saving of its own (a shorter start before the answer, or fewer of its runs at a corner where the rows are not binding), which is not part of these changes.

Measured, CI took 14,672 s, 71.9% of the CI of commit b88386e on the same machine, against the 70% planned (CI of this release, CI of commit d46a49f). The chain, load_mod and bias_loops saved what was planned for them or more in proportion, the model's runs and their fault saved a third where two thirds were planned, and limiter_step and the rectifier, planned to save a little, cost more.

In the CI of commit 97f0022, on a machine about 9% faster, CI took 16,283 s (CI of this release): the startup bench 621 s against the 700 s planned, and the two chain runs of the pattern 0 1 0 0 0 1 1 0 (656 s), the model's front end through three zeros and two ones with the fault's reruns (about 1,100 s more) and limiter_loop's power-up (about 220 s more), which the table does not hold, together about 1,980 s.

## CI of this release

`.ci/run` on a clean clone of commit 97f0022 (empty HOME, alone on an otherwise idle machine of 8 cores, all 8 in use) exited 0 in 3523 s of wall time and 16,283 s of user CPU. Both configurations ended SIGNOFF PASS: 63 of 63 items of `signoff/rfid_afe.toml` in 2562 s of wall time and its three faults in 935 s, and `signoff/ask_demod.toml` with its layout fault caught. The CI of commit c58e2e5, which changes documents, the datasheet's curve script and its tests only, ran on the same machine right after it and also exited 0 with both configurations SIGNOFF PASS, in 4155 s of wall time and 18,638 s of user CPU; answer_cells took 1,235 s in it against 1,007 s, so the machine ran about 23% slower then, and that run is not the one compared. The CI of commit c19d736 before it ran 62 of the 63 items and stopped in one comparator run of the model (Sign-off and benches); it took 3435 s and 16,285 s while development runs shared the machine for part of it, and is not compared.

answer_cells, whose deck has not changed, took 1,007 s against 1,105 s in the CI of commit d46a49f, so this machine ran about 9% faster than that one. Scaled by that ratio, this CI would take about 17,870 s there, 122% of the CI of commit d46a49f and 88% of the CI of commit b88386e, against the 70% that CI must reach before the answer bench; on two cores as fast as these it would need about 136 minutes, over CI's 120 (`signoff/pending`, ci_time). The table gives each bench's time in both runs, measured as below (the sum over the bench's run folders of the time from the first file written to the last); the ratio in the last column is scaled by the two machines' answer_cells.

| Bench | Runs | d46a49f (s) | 97f0022 (s) | 97f0022 / d46a49f, scaled | What changed |
|---|---|---|---|---|---|
| chain | 27 (25) | 7,795 | 8,070 | 1.14 | two runs with the pattern 0 1 0 0 0 1 1 0 at slow_cold, 4.45 and 4.5 V |
| model | 7 | 1,605 | 2,045 | 1.40 | the front end through three zeros and two ones, to 96.6 us instead of 67.0 us; the comparator's runs at 15 ns instead of 20 ns |
| isense fault, the model's reruns | 6 | 1,455 | 1,860 | 1.40 | the same |
| answer_cells | 1 | 1,105 | 1,007 | 1.00 | none |
| load_mod | 6 | 937 | 810 | 0.95 | none in the deck |
| startup | 30 | | 621 | | new: the soft start's hold with mismatch at fast_hot |
| limiter_step | 3 | 628 | 581 | 1.02 | DOUT driven, the trim held in the dip |
| limiter_loop | 12 | 86 | 302 | 3.85 | 100 us of power-up for the operating point (`optran`) |
| rectifier | 6 | 301 | 269 | 0.98 | none in the deck |
| por | 26 | 290 | 266 | 1.01 | none |
| the other 12 benches and two faults | 58 | 519 | 497 | 1.05 | none |
| sum of the run folders | | 14,721 | 16,330 | 1.22 | |
| `.ci/run`, user CPU | | 14,672 | 16,283 | 1.22 | |
| `.ci/run`, wall time | | 3376 | 3523 | 1.15 | |

Of the 16,283 s, the two chain runs of the pattern rows take 656 s, the model's longer front end with the fault's reruns about 1,100 s more than before, scaled, the startup bench 621 s and limiter_loop's power-up about 220 s more. A chain run of the other 25 points took 297 s on average, 325 s scaled, against 312 s. No saving was made in this release. In this run the lowest rail with mismatch read 1.1586 V (limit 1.05 V), rail_high_2v7 1.3277 V at fast_hot, 2.7 V (limit 1.35 V) and the quiescent row 23.571 uA (limit 25 uA), on the schematic with the demodulator extracted, and the regulator's rejection of VRECT at 300 kHz 33.397 dB at fast_hot, 50 uA (regulator alone, schematic).

### CI of commit d46a49f

`.ci/run` on a clean clone of commit d46a49f (empty HOME, alone on an otherwise idle machine of 8 cores, all 8 in use) exited 0 in 3376 s of wall time and 14,672 s of user CPU. Both configurations ended SIGNOFF PASS: 55 of 55 items of `signoff/rfid_afe.toml` in 2605 s of wall time and its three faults in 742 s, and `signoff/ask_demod.toml` with its layout fault caught. The CI of commit b88386e, the last before this change, ran the same way on the same machine right after it (a clean clone, empty HOME, alone, all 8 cores) in 4351 s of wall time and 20,397 s of user CPU (55 of 55 items in 3242 s, the faults in 1079 s, SIGNOFF PASS for both configurations). This CI therefore takes 71.9% of it, against the 70% that it must reach before the answer bench, and on two cores as fast as these it would need about 122 minutes, over CI's 120 (`signoff/pending`, ci_time). The 11,000 s aimed at is also missed as a figure: runs on this machine cost more than on the machine of the CI of commit e11135c (answer_cells, whose deck did not change, took 1,105 and 1,107 s in these two runs against 818 s there), so only the ratio compares the two. An earlier CI of commit d46a49f, on the same kind of machine after another restart, took 3898 s of wall time and 17,856 s of user CPU (answer_cells 1,297 s), with the same figures in every row: a machine's speed moves between restarts by more than the change that is measured, which is why the two CIs above ran one after the other on one machine. The CI of commit 38b719a, which changes documents only, ran right after them on the same machine (exit 0, SIGNOFF PASS for both configurations) in 3128 s of wall time and 13,838 s of user CPU, 67.8% of the CI of commit b88386e; answer_cells took 1,022 s in it against 1,105 s, so the machine ran about 8% faster then, and that run is not the one compared. Both runs are over the plan's 12,000 s for CI with the answer bench in it.

The table gives each bench's time in both runs: the sum, over the bench's run folders, of the time from the first file written to the last, each run one thread on a core of its own.

| Bench | Runs | b88386e (s) | d46a49f (s) | d46a49f / b88386e | What changed |
|---|---|---|---|---|---|
| chain | 25 | 11,443 | 7,795 | 0.68 | pattern from 40 us, run to 120.5 us instead of 145.5 us, bandgap merged |
| model | 7 | 2,391 | 1,605 | 0.67 | front end from the block bench |
| isense fault, the model's reruns | 6 | 2,135 | 1,455 | 0.68 | the same |
| load_mod | 6 | 1,398 | 937 | 0.67 | toggling from the earlier start |
| answer_cells | 1 | 1,107 | 1,105 | 1.00 | none |
| limiter_step | 3 | 549 | 628 | 1.14 | bandgap merged, trim clamp |
| por | 26 | 422 | 290 | 0.69 | soft-start ramp, preset |
| rectifier | 6 | 261 | 301 | 1.15 | bandgap merged, trim clamp |
| bias_loops | 6 | 172 | 102 | 0.59 | 100 us of transient operating point instead of 200 us |
| quiescent | 1 | 159 | 137 | 0.86 | settled front end |
| regulator_step | 6 | 93 | 73 | 0.78 | soft-start ramp |
| limiter_loop | 12 | 78 | 86 | 1.10 | trim clamp |
| logic_flow | 1 | 59 | 47 | 0.80 | none |
| limiter_attack | 3 | 55 | 48 | 0.87 | bandgap merged, trim clamp |
| regulator_line | 6 | 43 | 39 | 0.91 | soft-start ramp |
| por_fall | 3 | 36 | 33 | 0.92 | soft-start ramp |
| por_late | 3 | 17 | 9 | 0.53 | soft-start ramp |
| reference_startup | 6 | 7 | 6 | | none |
| cin | 3 | 7 | 4 | | none |
| regulator_loop | 12 | 7 | 6 | | none |
| logic | 1 | 6 | 4 | | none |
| reference_startup_gate and logic_phase_late faults | 7 | 16 | 11 | | none |
| sum of the run folders | | 20,461 | 14,721 | 0.72 | |
| `.ci/run`, user CPU | | 20,397 | 14,672 | 0.719 | |
| `.ci/run`, wall time | | 4351 | 3376 | 0.78 | |

The chain, load_mod and bias_loops saved what the budget table planned for them or more in proportion, and por, planned to stay, saved 31%: a chain run averaged 458 s before (406 to 522 s) and 312 s after (281 to 347 s), for a run 17% shorter in simulated time and a bandgap with fewer devices. The model's runs cost 342 s each before and 229 s after, short of the 65% saving planned, because about two fifths of a model run (about 90 s in this run) are its 21 comparator runs and the demodulator's AC run, which did not change (about 4 s each), and the block bench from field turn-on still simulates 67 us. limiter_step and the rectifier became dearer (628 s against 549 s and 301 s against 261 s), which the bandgap's merge was expected to lower; the limiter's trim clamp (XmK1 to XmK4, about 5 nA through a replica) is the one change in those benches besides the bandgap, and no run has yet shown which steps it adds. answer_cells holds neither the front end nor a changed deck, and took 1,107 s before and 1,105 s after, so the two runs are comparable to within about 0.2%.

Where the time goes now: the chain 7,795 s (53%), the model and the isense fault's reruns 3,060 s (21%), answer_cells 1,105 s (8%), load_mod 937 s (6%), limiter_step 628 s (4%), and the other benches and faults about 1,200 s. A chain run is 120.5 us at the 2 ns step bound that the carrier needs, and 80.5 us of it are the pattern and the half bit after it, so a shorter power-up can take at most a third more off the chain; a longer step bound moved VRECT's minimum by 70 mV (Truncation tolerance), and a start from the field's DC equivalent stopped at the bandgap's Q1 (Model bench). Levers not tried: the comparator runs' 30 us hold before their triangles, which the preset no longer needs in full (about 200 s over CI's 13 model runs, estimated from the comparator runs' share), and the model's front end from a shorter dip window (about 2% a run). Together, by these estimates, they would take about 260 s off and leave CI at about 70.7% of the CI of commit b88386e, still over 70%.

In this run rail_high_2v7 read 1.3311 V at fast_hot, 2.7 V (limit 1.35 V), the quiescent row 23.831 uA (limit 25 uA) and the lowest rail with mismatch 1.1256 V (limit 1.05 V), each on the schematic with the demodulator extracted. In the CI of commit b88386e the same rows read 1.3240 V, 23.833 uA and 1.1430 V. The regulator's rejection of VRECT at 300 kHz (regulator_line, schematic) read 33.36 dB at fast_hot, 50 uA, against 41.17 dB in the CI of commit b88386e (limit 30 dB). AC runs at 300 kHz of copies of the regulator of commit d46a49f at fast_hot, 50 uA, run by hand outside CI on the schematic, read 33.89 dB as it is, 36.06 dB with Xcss back at 1.4 pF, 39.39 dB without Xmf3, 42.14 dB with both, 39.04 dB with Xmf3 shrunk to 2 by 1 um and 37.36 dB with Xmf3's well on VRECT. After the soft start's ramp ends, node ramp sits at VRECT (operating point: ramp 1.999 V, lref 0.868 V, refs 0.600 V) and follows it, and Xmf3's 20 by 2 um gate, off and in accumulation, couples it into lref, about 5.5 dB; the smaller capacitor on refs (0.3 pF against 1.4 pF) costs about 2.2 dB. The row is met; a smaller Xmf3 would win back about 5 dB but moves the soft start's handover, and is not made in this release (Regulator, Design failures).

### Earlier CIs

`.ci/run` on a clean clone of commit e11135c (empty HOME, the shared folder beside it, pinned to six of the eight cores) exited 0 in 3843 s of wall time and 15,388 s of user CPU. For about its first 20 minutes `make quiescent-blocks` and `make clock` used the other two cores, and three 5 us probes of the chain ran there later; the CI of commit cae79a8 (3108 s and 16,305 s) also had recorded runs on those two cores. Both configurations ended SIGNOFF PASS: 55 of 55 items of `signoff/rfid_afe.toml` in 2966 s of wall time, and its three faults in 853 s.

The table gives each bench's time in this run and in the CIs of commit 04685cb (clock extractor in the top level at trtol 7, with `make clock` and development runs on the other two cores for most of the run) and commit 0a4e914 (no extractor in the top level). Each figure is the sum, over the bench's run folders, of the time from the first file written to the last. Every run has one thread on a core of its own, so this is close to its CPU time.

| Bench | Runs | 0a4e914 (s) | 04685cb (s) | e11135c (s) |
|---|---|---|---|---|
| chain | 25 | 8,546 | 13,547 | 8,430 |
| model | 7 | 1,936 | 2,859 | 1,981 |
| load_mod | 6 | 975 | 1,689 | 976 |
| answer_cells | 1 | 852 | 1,211 | 818 |
| limiter_step | 3 | 429 | 438 | 422 |
| por | 26 | 334 | 399 | 316 |
| the other 14 benches | 74 | 808 | 1,017 | 780 |
| isense fault, the model's reruns | 6 | 1,634 | 3,132 | 1,678 |
| CI, user CPU | | 15,502 | 24,243 | 15,388 |
| CI, wall time | | 3,889 | 6,176 | 3,843 |

answer_cells holds neither the extractor nor a changed deck, yet it took 852, 1,211 and 818 s. Every run in the CI of 04685cb was therefore about 40% slower from the load on the other two cores alone, and much of that CI's rise came from the load rather than from the extractor. At trtol 15 the benches that hold the whole chip cost what they did before the extractor, and CI's user CPU is under that of cae79a8. It does not yet hold the answer path, which under d_cosim would about double each chain run (Answer path in the whole circuit), and at 15,388 s a 2-core machine would need about 128 minutes (`signoff/pending`, ci_time).

In this run rail_high_2v7 read 1.3240 V at fast_hot, 2.7 V (limit 1.35 V) and the quiescent row 23.833 uA (limit 25 uA), against 1.3269 V and 23.968 uA in the CI of commit 04685cb.
