# Design notes

Short notes on each design failure met while building the blocks (cause and fix), the places where the design departs from the architecture with the figure that forced it, and the CPU time of the benches. All figures here are from schematic simulations on one thread, named by the bench and corner that made them. Runs named `dev` were made with development decks that are not committed; the committed benches give the same figures where both exist.

## Rectifier

- A first cut with a 40 um upper PMOS and a 1 um replica (ratio 40) returned 27% of the forward charge at 3 V, tt, and VRECT settled at 1.72 V. The reverse current of a threshold-compensated diode is the replica current times the W/L ratio. The replica is now half the diode's W/L and carries 0.3 to 0.9 uA from a 2.6 MOhm rhigh, so the reverse charge is 2% at slow_cold, 3% at tt and 4.9% at fast_hot (dev rectifier bench, 3 V, 70 uA).
- Departure: the peak drop from coil to VRECT is 0.45 to 0.50 V at 70 uA, above the plan's 0.35 V. A wider diode lowers it only to 0.42 V while doubling the reverse charge. VRECT in a 3 V dip stays at 1.39 V at tt (chain, 3 V), where the regulator still holds the rail at 1.17 V, so the budget that the drop serves is met.
- Departure: C_S is 100 pF, not 200 pF. With 200 pF, VRECT took about 6 us to fall through a reader dip and 4 us to recover, because the tank feeds C_S through about 7.7 kOhm, and the demodulator's edges came 2.2 to 3.1 us late (chain, tt, 3 V). With 100 pF, VRECT moves within about 1.5 us (dev dip bench, tt) and the ripple at 70 uA is 26 mV.

## Reference

- The first loop, with its compensation cap of 0.6 pF on the high-impedance node, oscillated: its crossover lay near 50 MHz against a pole of about 1 MHz set by the 1.4 MOhm rppd and its own capacitance. The node now carries 15 pF, which gives a crossover of 280 kHz and 52 deg at VRECT 1.3 V (dev loop bench, tt).
- A long M1 (0.5/10 um) in strong inversion and a 600 kOhm degeneration of M2 left no headroom at VRECT 1.3 V, so the output fell to 0.68 uA at slow_cold. M1 is now 2/4 um in moderate inversion and M2 4/1 um with 100 kOhm.
- A start-up that pulled the PMOS diode hard gave a relaxation oscillation with a 3 us period, since each undershoot of the loop re-armed it. The start-up now lifts the compensated node gently through a gated PMOS.
- With rhigh as the VGS resistor the output rose to 1.39 uA at fast_hot. rppd tracks the threshold over the corners: 0.98, 1.00 and 0.93 uA at tt, slow_cold and fast_hot (reference_startup, VRECT 1.3 V).

## Power-on reset

- With hv NMOS comparators on VRECT the VREF check never released: the pair's tail had no headroom with 0.6 V inputs, and the check's level came out at 0.10 V instead of 0.45 V from a resistor sized for the wrong current. Both comparators now run on the rail with lv devices, and the level resistor is 3500 um of rppd.
- With the lv comparators, the reset released at 0.89 V on a 1 ms ramp although the rail check had not tripped. A comparator output cannot fall below its pair's tail, about 0.4 V, and the lv gates of the release stack read that as high. The release stack is hv (Vth 0.6 V).

## Demodulator

- Departure: R2 returns to VSS, not to a level near 0.4 V. The peak detector is a PMOS follower (a valley detector) that reads down to 0 V, so no level has to be taken from VREF.
- In the chain the demodulator flipped to the modulated state right after the reset released. Charging the rail draws VRECT down by 0.2 V just before the release, and the differentiator was still showing that fall. The comparator's preset now holds for about 10 us after RST_N rises.
- Edges came 1.1 to 1.4 us late with a 3 us differentiator and about +-40 mV of hysteresis, since the pulse of a falling edge had not died when the next rising one came. With 2 us and about +-25 mV the delay is 1.14 us at most (chain, tt, 3 V).

## Regulator

The regulator's departures and failures are listed in its own section below, as found while designing it.

REGULATOR

## Sign-off and benches

- The chain first used Gear integration with reltol 1e-4; a 145 us run took more than 30 minutes of CPU. With trapezoidal integration and reltol 1e-3 it takes 455 to 485 s (chain, tt, 3 V). That is above the plan's 3.5 minutes; the 2 ns step that the carrier needs sets about 73,000 time points, and device evaluation takes about 1.8 ms a Newton iteration for the whole chip. The 3.5 minute budget is listed as unmet in `signoff/pending`.
- An ideal 50 uA sink on a rail that the regulator holds off drives the rail far below VSS. The benches' rail load draws its 50 uA only once the rail is up.

## CPU time of the benches

| Bench | CPU time, one thread |
|---|---|
| chain, tt, 3 V | 455 to 485 s |
| quiescent | |
| por, 10 us ramp | |
| reference_startup | |
| regulator_loop | 2.8 s |
| regulator_line | 9.5 s |
| regulator_start | 5.7 s |
| cin | about 1 s |
