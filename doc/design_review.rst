Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan alone. A second reading of the plan added three cases (R1 to R3), and a review of the first whole circuit, its benches and its waveforms added R4 to R10. The second phase's plan (the answer logic, the carrier clock and the drawn front end) was reviewed in the same way, and its findings keep their numbers 12 to 16; rows 13 and 15 belong to work not started yet and stand in ``signoff/pending``. A reading of the work after the carrier clock and the answer logic added findings 17 to 21; row 20 is below, and rows 17 to 19 and 21 belong to work not started yet and stand in ``signoff/pending`` (``logic_idle_tree``, ``clock_extract``, ``quiescent_logic``, ``top_answer_path``). Row 22 came from a mismatch run of the power-up at fast_hot, row 23 from a run of the chain with another pattern near the clamp's onset, and row 24 from a reading of the results and the datasheet. Each row
gives the failing case, its severity, the fix taken and the test or run that covers it. Where the
covering bench is not built yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A gate-cross-connected PMOS upper pair keeps conducting after the coil falls below VRECT and
       returns several times the charge it delivers at 3 V.
     - high
     - Upper pair as hv PMOS diodes with switched n-wells and a gate held one replica threshold under
       VRECT by 16 pF. The replica takes a fixed current from a sink of one gate-source voltage over
       rppd, and the diodes are 1.2 times its W/L, which keeps the reverse charge to 2.9 to 3.9% of the
       forward charge at 3 and 12 V (CI run of commit 6a0a4b1, schematic).
     - ``benches/rectifier.sp`` through the coil model prints forward and reverse charge per cycle, the
       ripple and the drop at 3 and 12 V (rows ``rectifier_reverse_charge`` and ``rectifier_drop``, both
       met; the drop is 0.337 V at slow_cold, the corner at which the plan sets it).
   * - 2
     - 3 pF across the coil detunes the tank by half its bandwidth, and at 3 V in a dip VRECT falls
       under what the rail needs.
     - high
     - Input capacitance held to 1.0 pF across LA and LB at cap wcs, wiring included.
     - ``benches/cin.sp`` (row ``cin``) prints cin_pf at the 3 V operating point; the chain prints
       vrect_min_v.
   * - 3
     - At 12 V turn-on VRECT rises at 4 to 6 V/us while an attack path that waits for VREF and bias
       lets the coil pass 4 V.
     - high
     - Bias-free turn-on clamp referred to device thresholds in the limiter.
     - Row ``coil_peak`` at 12 V from turn-on; ``benches/limiter_attack.sp`` with the reference held at
       zero current.
   * - 4
     - A shunt driven only by a slow loop keeps its current through a 12 V dip, so VRECT sags and the
       dip does not show as current.
     - high
     - Fast proportional shunt path; the slow loop only trims the set point; ISENSE copies the whole
       shunt drive.
     - Rows ``rail_low`` and ``bit_errors`` at 12 V; ``benches/limiter_step.sp`` with a 12 V reader dip
       and a 0.3 mA step (rows ``limiter_dip_vrect``, 85 mV at worst against the
       plan's 0.1 V, and ``limiter_step_vrect_low``); ``benches/load_mod.sp`` with MOD toggling at 3 and 12 V (row
       ``load_mod_rail_low``).
   * - 5
     - A VGS/R reference with two stacked hv VGS and a body-biased device needs 1.9 V at slow_cold.
     - high
     - One stacked VGS, no body-biased device: the loop closes through an NMOS driving a PMOS diode, so
       the feedback node sits one VGS above VSS.
     - Rows ``reference_startup`` and ``bandgap_startup`` with VRECT ending at 1.3 V.
   * - 6
     - The reset decides while VREF and its bias are still rising, and can release near 0.5 V.
     - high
     - RST_N needs both the rail check and a VREF check against a level made from the bias current;
       without bias both checks read low.
     - Rows ``por_release`` at both ramps; ``benches/por_late.sp`` with the reference started late.
   * - 7
     - Equal voltage and current weights leave a 39 mV dip at 3 V, the current term scales with rhigh,
       and the crossover from 3.6 to 4.4 V is never run.
     - high
     - rppd for both summing resistors, follower that reads down to VSS.
     - ``make crossover`` (chain at 3.6, 4.0, 4.4 and 6 V, 10% and 8%), recorded in ``doc/runs``. Its first
       run found a false edge after reset from 4 to 6 V, from the comparator's reference and not from the
       summing weights; after the fix it has no error.
   * - 8
     - A threshold-referenced VREF lies 11% high at fast_hot.
     - high
     - VREF from a bandgap on the kit's HBTs.
     - Rows ``rail_high`` and ``por_release`` at fast_hot; ``bandgap_startup``.
   * - 9
     - A regulator compensated for 1 uA gives no rejection of the 0.55 V steps of each zero at 3 V.
     - medium
     - Pass-gate compensation returned to VRECT.
     - ``benches/regulator_line.sp`` at 1 and 50 uA, every corner.
   * - 10
     - The first bit has no edge, so DOUT there is whatever turn-on left; the clamp's overshoot at 12 V
       is a fall at the summing node.
     - medium
     - The demodulator's comparator is preset to the carrier-on state while RST_N is low.
     - Rows ``bit_errors`` at 3 and 12 V: the first bit is read at its middle, so a DOUT level left wrong
       before the pattern is an error. ``make first-bit`` runs the chain with its pattern from 10 us at tt,
       3 and 12 V, before the reset lets go (``doc/runs/first_bit_tt.txt``). DOUT stays at the carrier-on
       level until the first edge that it reads, 17 to 19 us after RST_N rises, and misses the zero that
       falls before.
   * - 11
     - The CI time rests on no measurement.
     - medium
     - CPU time of a chain run measured and recorded.
     - ``make time-chain`` (``doc/runs/time_chain.txt``); ``doc/design_notes.md`` records each bench's CPU
       time. A chain run takes over the plan's 3.5 minutes (pending).
   * - R1
     - The reset waits for a VREF that is not valid before the rail passes 1.05 V, since the por bench
       ramps the rail with VRECT only 50 mV above it.
     - high
     - The regulator holds the rail off until its bias is half up and soft-starts over more than 10 us
       on a ramp from a copy of the bias, handed over to a filtered VREF. The por bench brings VRECT and
       VREF up before the rail ramps.
     - Rows ``por_release``; ``benches/regulator_start.sp``.
   * - R2
     - The limiter's stability bench omits the tank, so a poorly damped loop passes.
     - high
     - ``limiter_loop`` models the tank envelope and the rectifier's incremental resistance ahead of C_S.
     - Rows ``limiter_phase_margin`` and ``limiter_trim_phase_margin``; ``benches/limiter_step.sp`` steps the
       field through the coil model at 12 V, and VRECT settles within about 1 us of each ramp with no
       overshoot.
   * - R3
     - Rows that need the extracted demodulator can pass on its schematic.
     - high
     - The demodulator is drawn (``layout/ask_demod.tcl``) and ``signoff/rfid_afe.toml`` gives it its layout,
       so every run that includes it simulates the netlist extracted from that layout in the same run.
     - ``signoff/ask_demod.toml``: DRC, LVS, area and row ``demod_edge_delay`` at every corner; every chain
       row on the extracted demodulator; the planted fault ``layout_ring_on_tail``.
   * - R4
     - ``limiter_loop`` held 200 pF of storage capacitance typed into the bench where the rectifier holds
       100 pF. On the real C_S the fast loop read 38 deg at slow_cold, 4 V.
     - high
     - The bench drives the real rectifier and the blocks on VRECT from the field's DC equivalent, with the
       bridge's envelope resistance taken from a run, and breaks the loop in the shunt's drain wire by
       double injection. The shunt gate and its driver are faster.
     - Rows ``limiter_phase_margin`` (4 and 12 V) and ``limiter_phase_margin_mid`` (6 and 8 V), every corner;
       ``limiter_step`` stays damped (rows ``limiter_dip_vrect`` and ``limiter_step_vrect_low``).
   * - R5
     - The trim's range (+-0.07 V) was smaller than the proportional path's 0.26 V droop from 4 to 12 V,
       so the slow loop was open below about 8 V and gave no figure at 4 V.
     - high
     - Sink-only trim of up to 0.35 uA from the bias, which only raises the set point and does nothing
       before the bias is up; bias-free trip 0.1 to 0.3 V under the set point; set point 2.70 V for the
       rise after a reader's dip.
     - Rows ``limiter_trim_phase_margin`` (4 and 12 V), ``limiter_trim_phase_margin_mid`` (6 and 8 V) and
       ``limiter_trim_ugf`` (10 to 50 kHz), every corner; ``coil_peak`` and ``coil_peak_no_bias``. The trim
       is held while DOUT is low (row 23); below the clamp's field it still runs to its upper end, so
       VRECT overshoots when the field then rises (pending, ``limiter_trim_windup``).
   * - R6
     - The regulator's pass gate slews at 17 mV/us (0.5 uA into 30 pF), so a 1 to 50 uA load step with
       1 us edges takes the rail to 0.15 V at fast_hot, and a gate driven to VSS in dropout lets the rail
       overshoot to 1.46 V when VRECT returns at 2.7 V field.
     - high
     - OTA tail at 3 uA with Rz at 160 kOhm of rppd and Cc at 60 pF: the gate jumps by the tail current
       times Rz, which covers the 0.2 V of gate swing from 1 to 50 uA, and rppd keeps that jump and the
       pole of Rz with the gate's capacitance from spreading over corners.
     - ``benches/regulator_step.sp`` (rows ``regulator_step_rail_low`` and ``regulator_step_rail_high`` at
       VRECT 1.5 and 3.3 V, every corner, with the 100 ns figures printed); row ``rail_high_2v7`` on the
       chain at 2.7 V; rows ``regulator_phase_margin``, ``line_rejection`` and ``quiescent`` kept.
   * - R7
     - The reset's hysteresis is not shown, and nothing shows that a short rail dip reasserts it.
     - medium
     - A switched segment in the lower leg of the rail divider moves the reassert level about 50 mV below
       the release level once the reset is released.
     - ``benches/por_fall.sp`` with VRECT held at 1.3 V: rail up and down at 6 mV/us and a dip to 0.7 V
       for 2 us (rows ``por_hysteresis`` and ``por_dip_reassert``, every corner).
   * - R8
     - The bandgap's amplifier loop and the reference's loop have no committed stability bench; a
       development deck read 43 deg for the bandgap at fast_hot.
     - medium
     - The bandgap's dominant-pole capacitor went from 0.6 to 1 pF. Each block has a 1 kOhm rppd link that
       the testbench opens to break its loop.
     - ``benches/bias_loops.sp`` breaks each loop by double injection with the other closed, operating
       point from 200 us of transient (rows ``reference_phase_margin`` and ``bandgap_phase_margin`` at VRECT
       1.3 and 3.3 V, every corner).
   * - R9
     - The coil peaks at 3.551 V at fast_hot against 3.6 V, and VRECT falls to 1.351 V in a 3 V dip at
       fast_hot; the rectifier's drop is the common cause.
     - low
     - The limiter's set point is 2.70 V (R5). The rectifier was later redesigned for its drop and reverse
       charge (design notes, Rectifier).
     - Row ``coil_peak``; the chain prints ``vrect_min_v``. After the rectifier's redesign the coil peaks
       at 3.29 V at fast_hot, 12 V, and ``rectifier_drop`` is met (CI run of commit 6a0a4b1).
   * - R10
     - The drawn demodulator's wiring doubles its delay, and its extracted netlist makes the chain too slow
       for its time limit.
     - high
     - Short comparator-output tracks between quiet nets, XcD's top plate on DIF; KLU in every transient
       deck that simulates the demodulator.
     - Row ``demod_edge_delay``; every chain row runs on the extracted netlist within its limit.
   * - 12
     - With the answer logic's enable built as a multiplexer, all its registers clock at 13.56 MHz while the
       tag only listens, and the idle logic would take the quiescent current past 25 uA. Under d_cosim the
       logic draws nothing from the rail, so the quiescent row would not see it.
     - high
     - The counter, phase and MODX registers sit behind the kit's clock gate enabled by TX_EN, and the
       reset synchroniser gates its own clock once released, so an idle tag clocks only the two gates.
     - ``answer_cells`` runs the logic as the kit's transistor cells and prints its idle current (row
       ``logic_idle_current``, 1 uA at most, tt). The quiescent row reads the front end with the clock
       extractor driving the logic's clock pins; the quiescent bench with the logic as transistor cells in
       the whole circuit (``make quiescent-logic``, outside CI) stopped with a time step too small, so the
       row does not hold the logic's own current (``signoff/pending``, ``quiescent_logic``).
   * - 14
     - The answer bench and the new rows would add about 18 long runs to the 25 chain runs and take CI past
       its time on a 2-core machine.
     - high
     - Short benches for the logic and the clock, the long ones outside CI where their CPU is not yet paid
       for, and CI's user CPU measured against that of commit cae79a8 on the same machine.
     - The CPU of CI and of each bench is recorded in the design notes (CI time and the settled front end,
       Answer path in the whole circuit, Clock extractor); the decks that hold the whole chip run at trtol
       15, which drops most of the steps that the clock's edges had thrown back; the shortfall stands in
       ``signoff/pending`` (``ci_time``).
   * - 16
     - The phase register and the counter keep their state when TX_EN falls, so an answer that ends in a 0
       leaves the next answer's reference bit inverted, and TX_EN falling mid-bit leaves the next reference
       bit short.
     - high
     - The answer gate stays open for one clock after TX_EN falls (register ``running``), and that clock
       loads zero into the counter, the phase and MODX.
     - The self-checking Icarus bench runs two answers back to back with the first ending in 0, and TX_EN
       falling mid-bit, on the RTL and on the synthesised netlist (row ``logic_failures``); the planted
       fault ``answer_phase_late`` is caught there. The answer bench through the whole chip is not built
       yet.
   * - 20
     - CI's CPU: the levers first claimed save about 2,400 s of 15,388 s while the answer path adds
       3,500 to 6,000 s, and the front end as it stood allowed no earlier pattern (at slow_cold the rail
       passed 1.05 V at 41 to 45 us, the trim settled at 65 us at 12 V, and the demodulator's preset drew
       22 to 25 uA from the rail while it held).
     - high
     - Soft start, trim start and preset changed together: a ramp from a copy of the bias, a clamp on the
       trim integrator and a preset that fights no load. The chain's pattern from 40 us and its run half a
       bit time after the pattern; the model's front end from a block bench with its dip at 48.9 us; the
       bandgap's unit devices merged; a budget table of every bench before a bench is added.
     - The settling table and the budget table in the design notes (CI time and the settled front end,
       Power-up settled by 40 us; CPU budget of CI), every chain row at every corner with the new start,
       and CI's wall and user CPU on a clean clone (CI of this release, CI of commit d46a49f). In the CI of commit d46a49f every row held at every corner (SIGNOFF PASS)
       in 14,672 s of user CPU, 71.9% of the CI of commit b88386e on the same machine against the 70% aimed
       at, so CI's CPU stays open in ``signoff/pending`` (ci_time).
   * - 22
     - With mismatch at fast_hot the soft start's hold sat between the rails and the rail fell to 0.5 V
       as the field rose.
     - high
     - Hold trip far under the bias, hysteresis, logic-level ramp switch.
     - ``startup`` rows, 12 seeds at fast_hot.
   * - 23
     - A run of zeros near the clamp's onset wound up the trim; its recovery moved DOUT 3.6 us early
       at slow_cold.
     - high
     - Trim held while DOUT is low.
     - ``edge_delay_after_zeros``; ``model_ber`` over three zeros and two ones.
   * - 24
     - The line rejection row read as the front end's, and the datasheet said DOUT shows only the reader's
       dips.
     - medium
     - Row text names the regulator alone; datasheet states both limits.
     - ``regulator_line``; datasheet, Known limitations and Load modulation.
