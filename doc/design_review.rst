==============================
Katabatic-clock design review
==============================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part
in it and who were given only the requirements and the plan. They worked
concrete cases through it and reported only faults that they could show
with a failing case. Each fault below is kept with its severity, the fix
taken into the plan and the test or run that covers it. The status column
says whether that test exists and runs in CI now.

2 First review of the plan
==========================

The first review covered ordinary operation, limits and mode changes, and
the budgets. Its findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The test pump fed the top of C2, whose R·C2 of 2.8 ns is far longer
       than a T0 pulse. A 4·T0 pulse at N = 10 moved VCTRL by 2.4 V, so the
       pump saturated and calibration raised Ip by 1.33x.
     - high
     - The test pump has its own output TPOUT into VC1. The step budget is
       4·T0 and VPRE is 0.25 V.
     - testpump bench: pulses of 1 to 4 T0 at N = 10, 16 and 20, charge per
       T0 within 2%, VC1 and VCTRL at or below 0.50 V
     - covered: testpump bench at every corner
   * - R2
     - UPSS was the flip-flop's UP, so its width held the reset time and a
       one-period reading came out 20 to 30% high at N = 20.
     - high
     - UPSS = UP·DNB of the armed shot, and a zero reading N_SS0 is
       subtracted from every sample.
     - shot bench: UPSS widths for offsets of 0 to 3 T0 at N = 10 and 20
       within 3 ps; model bist_error at N = 20
     - covered: shot bench; model bist_error at N = 20 at every corner
   * - R3
     - PHOK sampled UP or DN only after REF, so it read high for any FB lead
       and lock was declared with FB 45 ps early.
     - high
     - UP is sampled t_w after REF and DN t_w after FB, with t_w a replica
       of the reset path plus 100 ps.
     - shot bench: PHOK for a 150 ps lead and lag and a 25 ps lag; model
       relock after self-test readings
     - covered: shot bench; the model bench logs that lock is never declared with |FB − REF| over 100 ps in any of its runs
   * - R4
     - Loss of lock required exactly 64 FB counts in 64 REF cycles, and
       every calibration window moves the oscillator by 1.7 to 7%, so
       calibration restarted forever.
     - high
     - Loss of lock is judged only with the loop closed and lock held for
       256 cycles, accepts 64 ± 1, and window gates launch on the REF
       falling edge.
     - logic bench: calibration and a self-test sample at N = 10 complete
       without a restart
     - covered: logic bench, calibration and a self-test pair at N = 10 and 20 with no restart
   * - R5
     - The trim of coarse 1.35 and fine 1.08 spanned only 3.10:1, and an
       out-of-range result kept the default code.
     - high
     - Coarse 1.46 and fine 1.10 give 16 steps of 10% over 4.2:1. A result
       out of range clamps and sets the flag.
     - model: calibration with the pump gain forced to each end; logic
       bench: a target one step beyond each end
     - covered: logic bench, gain one step beyond each end clamped and flagged; model bench at ss and ff
   * - R6
     - The band search kept band 0 with no flag when no band could reach the
       target, and restarted every 1.6 us forever.
     - medium
     - Unreachable targets are flagged. Acquisition times out after 1024
       cycles, retries once and then holds with the flag.
     - logic bench: targets above the top band and below the bottom band
     - covered: logic bench, both flagged within 520 REF cycles
   * - R7
     - One enable stopped the ring when the loop was opened for
       calibration, so N0 = N_CAL = 0. PHOK was missing from the logic's
       inputs.
     - high
     - PWREN and PFDEN are separate and PHOK is a logic input.
     - drive check of the top deck in the test command; model calibration
       with N0 = 4096 ± 2
     - covered: drive check in the tests; model calibrations with the loop open read N0 near 4096
   * - R8
     - The CPU budget assumed 5 ps steps. The ring takes 1 ps steps, so
       400 ns of the whole loop takes 40 to 55 minutes a corner.
     - high
     - The loop bench times a 10 ns slice and uses the two-run form when
       the full run would exceed 30 minutes.
     - loop bench log: the slice's CPU time and step count and the form
       chosen
     - covered: loop bench log at every corner (at tt, 10 ns took 339 s of CPU in 10058 steps, so the two-run form is used)
   * - R9
     - With C1/C2 = 20 the phase margin at ff fell to 54.9° once half a trim
       step, the sampled detector, loop delay and VCTRL parasitics were
       stacked.
     - medium
     - C1/C2 = 30 with the VCTRL parasitics counted in C2 = 100 fF.
     - model: phase margin at ff, N = 20, code one step low
     - covered: model bench log at every corner (64.8° at tt, 67.6° at ss with the code one step low)
   * - R10
     - The idle 16x test pump leaks 100 nA at 125 C, giving 24 ps of static
       phase error and 0.5 V of drift over a window.
     - high
     - Net leakage into VCTRL and VC1 with both pumps off is held within
       5 nA at 125 C.
     - testpump bench: idle leakage at ss and 125 C
     - covered: testpump bench at every corner, and the pump bench at lock (−0.011 nA into VCTRL and −0.021 nA into VC1 at ss with both pumps idle)

3 Second review of the plan
===========================

A second review, again by reading only, found the cases below. Each held
for the plan as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - The zero reading N_SS0 is taken once. If leakage rises after
       calibration (25 C to 125 C), the open filter drifts 13 mV on average
       over a window, about 38 counts or 150 ps of error in every later
       sample.
     - high
     - Every single-shot sample, N_SS0 included, is paired with an adjacent
       no-pulse window whose count is subtracted before Δt is formed.
     - model: a case in which leakage changes after calibration
     - covered: logic bench, 5 nA switched on after calibration, then 1 to 3 T0 read within 20%
   * - S2
     - In common mode the four-stage ring is an even ring of inverters with
       a stable latched state, so it can stay still after power-up and FB
       never toggles.
     - high
     - PWREN low forces the ring into one complementary state, from which
       it starts when PWREN rises.
     - vco bench: start-up from equal node voltages without a kick
     - covered: vco bench start-up row
   * - S3
     - kc_div had no arm for T0P, so a divider that gives one T0P per FB
       cycle fires the test pump every cycle and runs VCTRL to the supply in
       about 20 cycles of the calibration window.
     - high
     - kc_div has an input T0ARM, and T0P passes exactly one pulse after
       T0ARM rises and none otherwise.
     - div bench: one pulse armed, none unarmed
     - covered: div bench and arm bench
   * - S4
     - Loss of lock was judged only after lock had held for 256 cycles, so a
       lock lost at cycle 100 was never detected and no search followed.
     - high
     - Loss of lock is judged from the moment lock is declared whenever the
       loop is closed, and the acquisition time-out runs until the 256-cycle
       hold completes.
     - logic bench: a case that loses lock at cycle 100
     - covered: logic bench, loss seen 7 cycles after the disturbance and lock declared again

4 Review of the changes
=======================

Two changes followed the second review: an arm input T0ARM on kc_div, and a
forced complementary state of the ring while PWREN is low. They were
reviewed in the same way, by a reviewer given only the requirements and
the changed plan, working by hand calculation with no simulation. The
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A1
     - A start-up run from equal node voltages on a perfectly symmetric ring
       keeps both sides of every pair equal in a noiseless transient, so a
       good ring would fail it, and the run says nothing of the forced state
       or the bias ramp.
     - medium
     - The run starts from equal node voltages with PWREN low, so the
       forcing devices must first pull the pairs apart. kc_bias is
       included and PWREN rises through a kit inverter.
     - vco bench: start-up figure at every corner and both temperatures
     - covered: vco bench start-up row
   * - A2
     - Which edge samples T0ARM was not stated. In lock T0ARM arrives about
       2 ns after an FB rising edge, which is where FB falls at 50% duty, so
       an arm flop on that edge or a T0P gated by T0ARM directly can give a
       runt or a second pulse.
     - medium
     - T0ARM is sampled on the FB rising edge only, and T0P is formed in
       CK-clocked flip-flops from that armed state, never gated by T0ARM
       itself.
     - div bench: one pulse one CK period wide for T0ARM arriving at
       several phases
     - div bench, four arrival phases at every corner: one pulse at each
       (rows t0p_phase_min and t0p_phase_max); the phase about 24 ps
       before the FB rise gave a pulse 18.2 ps short at tt until the
       second arm flop of C5, and row t0p_phase_width is now met at every
       corner (design notes 20 and 37)
   * - A3
     - A fired state held on a dynamic node must last the whole 16.4 us
       window. One extra pulse doubles N_CAL − N0 and halves Ip after
       calibration.
     - medium
     - The armed and fired states are held in static flip-flops, cleared
       only by T0ARM low or RSTN, so a short run stands for the window.
     - div bench: T0ARM held high for several FB cycles after the pulse
     - covered for six FB cycles by the div bench; over a whole window only in the model, whose divider is behavioural
   * - A4
     - The port table of kc_logic and the N0 sequence still described a
       suppressed pulse, and the model's divider had no T0ARM input.
     - low
     - T0ARM is a port of kc_div, of the behavioural divider and of the
       top deck, driven through a kit inverter like the other controls.
       N0 is counted with T0ARM low.
     - drive check of the top deck; the logic's reset test when the logic
       exists
     - covered: drive check of the top deck and the logic's reset test

The reviewer also checked and found sound the 22 mV step of one test
pulse at 4 GHz, the timing of T0ARM against the fall of CPEN and PFDEN,
the cleanliness of the N0 window, the relock after N_CAL and the release
of the forced ring state.

5 Review of the first cut
=========================

The first transistor cut was read as netlists, benches and waveforms, and
its CI run was repeated on a clean clone. The findings below changed the
plan or the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - The agreement row compared the model with the settling run, whose
       oscillator and divider are themselves behavioural, so a wrong
       oscillator or divider model could never fail it.
     - high
     - The ten transistor cycles start from the lock point with a phase
       step of 50 to 80 ps, and the model runs the same ten cycles.
     - loop bench at tt, ss and ff
     - covered: loop bench at tt, ss and ff (agreement 16.4%, 15.5% and 10.9% in the CI run of fecf392)
   * - F2
     - At a 1 ps step limit the loop bench took 31 to 55 minutes a corner
       and CI 41 to 62 minutes on 8 cores, before the model, pump, logic
       and flow benches existed.
     - high
     - A 2 ps step limit with retries at 1 and 0.5 ps, runs side by side
       inside a bench, and the CPU budgets of the plan.
     - CPU time of every bench and corner in the CI log; figures at 2 ps
       against 1 ps at tt
     - covered: every bench on the 2 ps ladder, the loop's settling run on a 5 ps first rung (design notes 29); figures at 2 ps and 1 ps at tt in the design notes, sections 11 and 12. In the CI run of 64d5f52 the loop bench took 18.3 to 25.9 CPU-minutes a corner and the model bench 8.9 to 9.5, within their budgets of 30 and 14, but the CI run of 12b9b71 read the loop bench at ff at 31.2 (loop_cpu in signoff/pending)
   * - F3
     - Kvco/f measured 1.0 to 1.35 /V against 0.7 /V in the plan, so the tt
       pump target sat at trim code 2 and the ff target fell below code 0.
     - high
     - The trim is re-centred so that code 8 gives the median tt target.
     - model bench: calibrated code for every N at tt, ss and ff
     - covered: code 8 gives 10.18 uA at tt. The model bench calibrates N = 10 to 20 to codes 6 to 8 at tt, 11 or 12 at ss and 2 or 3 at ff, so at least two codes are left at each end at every corner (design notes 9.6)
   * - F4
     - The leaf cells were written by a schematic generator, so no sheet was
       the designer's own source.
     - medium
     - The generators are removed and the sheets are the sources.
     - review of cells/
     - covered: cells/ holds only the sheets, edited by hand
   * - F5
     - The detector's reset overlap is 33 ps at ff against the 40 to 60 ps
       row of the shot bench.
     - medium
     - Open: a delay whose spread over corners fits the window, or an
       analysis with three recorded attempts.
     - shot bench at ff
     - open: three attempts with a subthreshold-referenced reset delay met the corners only through their temperatures and gave 113 ps at ss and −40 C, so none is taken (design notes 16); listed in signoff/pending as reset_width
   * - F6
     - The bank spans 1.6 to 9.3 GHz at tt, so more than half of the codes
       lie outside 2.5 to 5.0 GHz and the least overlap is 7.2%.
     - medium
     - Re-centre the bank on about 1.9 to 6.5 GHz at tt.
     - vco bench at every corner and both temperatures
     - open: a bank with 7 fF fixed and units of 2.15 to 34.4 fF meets
       every vco row at every corner and both temperatures, with the least
       overlap 10.95%, but is not yet in kc_vco (design notes 24). The
       1.9 to 6.5 GHz target itself does not fit, because it puts vco_low
       at ff at 2.5 GHz and band 0 under 5.0 GHz at VPRE at ss.
   * - F7
     - kc_tsel passed T0P with TSEL high and UPSS with it low, against the
       logic, so N_CAL and PULSE put no test charge.
     - high
     - Enables swapped.
     - testpump bench: tsel_windows, tsel_model_windows
     - covered: testpump bench, every corner

6 Review of the revised plan
============================

The revised plan was read once more by a reviewer who had no part in it,
against the requirements and the first cut's measurements.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The declared lock lasted through an open window, so on closing PHOK
       stayed low, loss of lock fired before N0 was counted, and calibration
       looped every 21 us with no flag.
     - high
     - Opening the loop clears the declared lock, and closing it starts a
       new acquisition under the 1024-cycle time-out.
     - logic bench: calibration and a self-test pair at N = 10 and 20 with
       no restart, with and without 5 nA of leakage
     - covered: logic bench, at zero leakage and at 5 nA
   * - V2
     - Ten cycles cannot remove a frequency offset in the preset. A 4 mV
       preset error turns a 50 ps step into a correction of the wrong sign.
     - high
     - The preset comes from the slice's in-place frequency within 0.03% of
       N·fref, and the model starts from the same offset.
     - loop bench log: the preset's frequency error at every corner
     - covered: loop bench log (+0.024% at tt, +0.007% at ss, −0.006% at ff)
   * - V3
     - Agreement on the step alone moves only 6.5% for a model gain 13% low,
       so it could not fail a wrong model.
     - high
     - The row compares the per-cycle corrections over the first four
       cycles, each within 20%.
     - loop bench; a known-answer test in which a gain 13% off fails
     - covered: loop bench; the known-answer test shows that a loop gain 13% off reads 13% and passes the 20% row, so those two cases stand as listed misses, and a gain 30% off fails
   * - V4
     - At 2 ps the loop bench still needed 24 to 29 CPU-minutes a corner,
       and a retry at 1 ps 31 minutes more.
     - medium
     - 30 minutes a corner with retries, only the block runs and model runs
       that the loop bench compares, and independent runs side by side.
     - CPU table of the loop bench at every corner
     - covered: every run's CPU is logged and the loop bench prints its CPU by part; in the CI run of 64d5f52 it took 18.9, 18.3 and 25.9 CPU-minutes at tt, ss and ff, with the settling run and the ten cycles side by side (design notes 29), and 24.0, 22.8 and 31.2 in the CI run of 12b9b71, so ff stays listed as loop_cpu

7 Review of the corners and the logic
=====================================

The landed design was read as netlists, benches, RTL and logs, its CI run
was repeated on a clean clone, and logic cases written for the review were
run against the RTL in Icarus. The findings below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - Jitter is 11.5 ps at tt, 9.1 ps at ss and 12.7 ps at ff against
       5 ps. Nearly all of it is bias noise on the ring supply VR, because
       kc_bias's core devices of 4 fins give 88% of the VR noise and the
       header mirrors it 25 times. A filtered header gate reached 4.5 ps
       at tt but could not start the ring within 10 ns or settle within
       the 256 ns bias wait.
     - high
     - The bias share of the header is filtered, with its corner at or
       below 1 MHz at ff, and a switch across the filter resistor, closed
       while the new logic output BFAST is high, starts and settles it.
       kc_bias is sized for flicker, and Kvco/f may come down to about
       0.8 /V.
     - model bench jitter at tt, ss and ff; vco bench start-up rows with
       BFAST driven as the logic drives it; phase noise by source at tt
     - fixed in kc_vco (design notes, section 38): the bias share of the
       header is filtered by 200 kΩ and 3 pF and bypassed while BFAST is
       high. In the CI run of 348335b the model bench gave 4.07 ps at tt,
       3.53 ps at ss and 4.76 ps at ff, and the vco bench met every row at
       the six points. The loop bench meets its agreement row on the
       filter once its runs start the filter at the diode (section 38.7).
       kc_bias is
       unchanged, because the filter resistor's own noise, not kc_bias,
       led the bias term, and Kvco/f is not lowered (review_W1)
   * - C2
     - CI took 93 to 103 minutes of wall time on 8 cores against its hard
       limit of 120, with the logic flow still outside it. A repeat on a
       clean clone failed, because the model fault reran the whole model
       bench at three corners and did not finish within signoff's 60
       minutes.
     - high
     - Budgets by bench, aimed at 200 CPU-minutes in all and held under
       280 and 50 minutes on 8 cores. The settling run starts on a coarser
       rung, the arm bench drives CK from a source, self-test windows run
       at one N, and each fault is aimed at a short bench, with lock time
       in a short bench of its own.
     - CPU table by bench, corner and fault from the CI log, and the CI
       wall time
     - covered in part: the CI run of 348335b, with the flow, took 23
       minutes of wall time on 8 cores and 155.0 CPU-minutes in all (146.2
       in the benches and the flow, 8.8 in the three faults), within the
       200 and 30 aimed at, and CI prints the table by bench, point and
       fault. Every bench met its budget there, but div at ff took 4.1
       against 4 in the CI run of 01fb6a4, of the same design (div_cpu in
       signoff/pending). Earlier runs of nearly the same work read 258 to
       320 CPU-minutes, so the CPU of the same work has varied by up to a
       factor of two between runs here
   * - C3
     - The routed logic holds 7725 cells, 960 of them set-reset flip-flops
       with a tie cell each, 512 of them the histogram. The flow took 104
       CPU-minutes, 87 of them in detailed routing, so it stayed out of
       CI. Clearing only the histogram synchronously still left 7707
       cells and 84 CPU-minutes.
     - high
     - Data-only storage is cleared synchronously, and the logic shrinks
       toward 3,000 cells with serial calibration arithmetic, narrow result
       muxes and a histogram of no more bits than its use needs. The flow
       bench runs in CI.
     - flow bench in CI: setup and hold slack at the slow and fast corners
       with the 5% derate, routing violations, and the flow's CPU
     - covered: the logic is 3348 cells (design notes 36), and the flow
       bench in the CI run of 657870f gave 0.276 ns of setup slack, 0.020
       ns of hold slack and no routing violation. It took 27.1 CPU-minutes
       there with other jobs on the machine and 24.9 in the CI run of
       5fe14a2 with none, against 25
   * - C4
     - Over the pump bench's ten seeds the loop pump current at the
       default code spreads from 6.2 to 16.9 uA at tt (−40% to +64%). The
       corners already use codes 2 to 12, so the worst seed at ff needs a
       code below 0, and the bandwidth of that part runs up to 60% high.
     - high
     - Mirror devices are sized so that the default-code current stays
       within ±13% over the seeds at every corner, and the model
       calibrates with the worst seed's current at ss and ff.
     - pump bench: current spread over the seeds at every corner; model
       bench: calibrated codes with the worst seed at ss and ff
     - open: the row ip8_spread holds it, but the bias core of kc_bias
       sets most of the spread, a core sized for matching slows the ring
       start, and wider pump mirrors alone lose two test pump rows at ss,
       so the sizes stay as in the first cut (design notes, section 39;
       pump_mismatch in signoff/pending)
   * - C5
     - A T0ARM rise about 24 ps before an FB rise passes the arm latch as
       it closes, so T0P comes out 18 to 20 ps short, up to 9% of one
       reading at N = 20. In open windows FB drifts against REF, so this
       phase does occur.
     - medium
     - A second arm flop, so that the enable changes only on the arm
       clock. T0P then comes one FB cycle later, and the logic and the
       model follow.
     - div bench arm sweep: row t0p_phase_width at four phases at every
       corner
     - covered: the second flop is in kc_div, and the div bench meets
       t0p_phase_width at tt, ss and ff (1.25, 1.70 and 0.65 ps on the
       schematic in the CI run of 348335b, at the 4 ps first rung of
       design notes 40).
       T0P comes no later than the first counted FB edge, so the logic
       and the model are unchanged (design notes 37)
   * - C6
     - A self-test sample asked straight after lock, before any
       calibration, was accepted. It returned a reading of 60 counts with
       N0 and N_CAL still 0, so the host has no k_RES for it.
     - medium
     - A sample is refused with ABORT until the selected band has been
       calibrated since the last search.
     - logic bench case
     - covered: the logic bench case tb_refusal, in the CI run of
       657870f, asks SAMPLE after lock with no calibration and reads
       ABORT
   * - C7
     - The detector's reset overlap is 33 ps at ff against its own 40 to
       60 ps row. The gate path alone spreads about 1.5 to 1 over process
       at one temperature, which fills the window, and three recorded
       attempts met the corners only through their temperatures.
     - low
     - A delay chosen at start-up, or the row stands out of reach with its
       analysis and the three attempts.
     - shot bench at the corners and the crossings
     - open: reset_width stands in signoff/pending at 33.14 ps at ff (CI
       run of 9f40bcd) with the analysis and three attempts of design
       notes 16; a delay chosen at start-up is not built

The review also ran and found sound an independent alias sum of the
sampled loop gain, which gives the model bench's 9.09 MHz and 65.4° at
N = 16 and tt, k_RES from its definition with the logged Ip, Kvco and C
(4.20 ps against the model's 4.196 ps), a reset pulsed inside the N0 and
N_CAL windows at five seeded points, an N written in lock, and FB stopped
in lock.

8 Review of the repair plan
===========================

The repairs of section 7 were read by a reviewer who had no part in them,
against the requirements and the plan. Its five faults are fixed in the
plan.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 26 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - A band spans 0.30 V·Kvco/f, and the capacitor step does not follow
       the fine gain. The re-centred bank's least overlap of 11% at about
       1.0 /V falls to about 2% at 0.7 /V, under the 5% row.
     - high
     - Kvco/f comes down no further than about 0.8 /V at the band with the
       least overlap, and the 5-bit bank stays.
     - vco bench at the lowered gain, every band at both window ends at
       the six points
     - open: the gain is not yet lowered (review_W1 in signoff/pending)
   * - W2
     - With a slow point whose top band runs 25% low at VPRE, 5.0 GHz sits
       on an 11.7% step. At 0.7 /V the lock point reaches 0.417 V, and the
       4·T0 step with 26 mV of drift takes VCTRL to 0.512 V, out of the
       window.
     - high
     - Every band used at every point meets s ≤ 0.224·Kvco/f − 0.976/N,
       which keeps Kvco/f at or above about 0.8 /V there.
     - vco bench: the step of the bands serving 2.5 and 5.0 GHz at the six
       points against the bound; pump bench: the 4·T0 run at N = 10 and
       20 from the worst lock point plus 26 mV, VCTRL and VC1 at or below
       0.50 V
     - open: the vco bench logs the step of the bands picked for 2.5 and
       5.0 GHz against the bound at the six points, at the present gain,
       and every step lies within it in the CI run of 348335b (2.5 to
       11.9% against bounds of 11.7 to 27.8%, the least margin 6.6
       points at 5.0 GHz), but the pump bench's 4·T0 run from the worst
       lock point is not built (review_W2 in signoff/pending)
   * - W3
     - The corners use codes 2 to 12. With ±20% of mismatch and a code to
       spare at each end the trim needs about 16 codes of its 15, and a
       lowered gain moves every code up by 2 to 4 steps, so code 15 at the
       low seed gives k_RES near 5.6 ps with the calibration flag.
     - high
     - Default-code mismatch is held to ±13%, code 8 moves with the median
       target if the gain is lowered, and the trim stays 4 bits.
     - pump bench: default-code current over the seeds at every corner;
       model: calibrated codes at ss and ff with the worst seed, within
       codes 1 to 14 with no flag, and lock time at the worst seed
     - open: the model calibrates with the worst seed's current at ss and
       ff and logs the code, the flag and the lock time, but the spread is
       not held to ±13% (review_W3 and pump_mismatch in signoff/pending)
   * - W4
     - The budget table added to 200 only by allowing 10 a corner for the
       model bench and 18 for all faults, while calibration at 11 N and
       the self-test windows alone cost about 10 a corner, and a fault on
       a model row reran the model bench at three corners.
     - high
     - The model is budgeted by its window count (14 a corner), lock time
       moves to a short bench of its own at which the model fault is
       aimed, the loop is budgeted from its measured floor (30 a corner),
       and the sum is aimed at 200 and held under 280.
     - CPU table by bench, corner and fault in the CI log
     - covered: the model bench took 8.9 to 9.5 CPU-minutes a corner, the
       lock bench 1.1 to 1.6, the loop bench 18.3 to 25.9 and the faults
       12.4 in all in the CI run of 64d5f52, whose whole sum was 172.
       On a 2-core machine the same CPU takes at least 86 minutes of
       wall time, so that stays a risk
   * - W5
     - A 40 kΩ, 3 pF header filter has its corner at 1.3 MHz at tt and
       1.7 MHz at ff, where the calibrated bandwidth falls to 7.5 MHz, so
       the bias term is about 1.35 times larger at ff.
     - medium
     - The filter corner is placed at or below 1 MHz at ff, and the bias
       devices are sized on the ff figure.
     - model bench: jitter at tt, ss and ff, with the bias term given for
       each corner
     - fixed: R·C is 600 ns at nominal values (corner 0.35 MHz at ff),
       and the model bench logs the bias term at every corner, 3.37 ps at
       tt, 2.65 ps at ss and 4.17 ps at ff in the CI run of 348335b (design
       notes, section 38)

The reviewer also checked and found sound the charge of the BFAST switch
on the filtered gate, a new N or a loss of lock searched again without a
bias wait, drift inside a window in the window pairs, the reading moved by
the second arm flop, the ABORT rule against the restart rules, and the
histogram's synchronous clear under the Icarus reset test.

9 Review of the smaller logic
=============================

The rebuilt logic of design notes section 36 (histogram ring, serial
calibration, synchronous clear of data, sample refusal) was read by a
reviewer who had no part in it, given the requirements, the plan, the
RTL, the Icarus testbenches and the register description. Each fault below
was shown with a failing Icarus case, and each fix has a case of its own
in the logic bench (tb_*) and in tests/test_rtl.tcl.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - A testbench that connects BFAST to kc_logic does not build. The plan
       has BFAST high from reset until the end of the bias wait, to bypass
       the ring's bias filter.
     - high
     - kc_vco takes BFAST, which the top deck drives from kc_logic
       through a kit inverter. The vco bench drives it as the logic does.
     - fixed (design notes, section 38)
   * - L2
     - CAL written in the bias wait, with a band table that no band can
       serve, is accepted and waits for a lock that never comes, so BUSY
       stays set and DONE never rises.
     - high
     - A search that ends flagged pulses the restart, which ends the
       waiting command with ABORT and DONE.
     - tb_flag_slow, tb_flag_fast
   * - L3
     - NDIV and CAL written on consecutive edges: the CAL starts on the
       cycle that the restart clears it, and neither DONE nor ABORT ever
       rises. A SAMPLE there was accepted on the old calibration.
     - medium
     - A command that meets a restart is refused with ABORT and DONE.
     - tb_restart
   * - L4
     - SAMPLE written while a calibration runs is neither run nor refused,
       and the calibration's DONE then reads as the end of the sample.
     - medium
     - A command written while BUSY is ignored, as the register
       description now says, and the host waits for DONE between
       commands.
     - doc/registers.rst, section 6
   * - L5
     - After a calibration that moved TRIM to 3, a new N closes the loop
       in the new band at TRIM 3, not at the default code.
     - medium
     - Every search sets TRIM back to code 8.
     - tb_research
   * - L6
     - FB stops while the gate is open, the window returns 0 as it
       should, and FB starts again inside the next window, which then
       returns the old count plus the new edges (54 for 33).
     - low
     - Not fixed. The FB side reloads its count on the gate's rising edge,
       which it misses while FB is stopped. Passing each window start as
       a toggle would mend it. Bands change only with the gate closed.
     - open (review_L6 in signoff/pending)
   * - L7
     - A reading of 32767 at HCFG = 0 lands in bin 0, because the bin was
       formed in 16 signed bits.
     - low
     - The bin is formed in 17 bits.
     - bins_largest in tests/test_rtl.tcl
   * - L8
     - The register description gave 64 cycles from the second window to
       the end of a sample, against 67 measured, and 120 with HCLEAR
       written during the sample.
     - low
     - The description gives 68 and 132 cycles.
     - doc/registers.rst, section 4

The reviewer also checked 33,088 calibrations (every N from 10 to 20 and
differences from −3 to 3000) against the rule P·B(i) < 4096000 with no
miss, 481 random samples against a model of the histogram with random
HCLEAR timing, saturation and reset with full bins, the window timing of
the self-test scenario against the register description, and the outputs
with REF and FB stopped during reset, and found them sound. The flow, the
co-simulation, metastability and the count-based loss of lock during a
pending window were not checked.
