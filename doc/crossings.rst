=============================
Katabatic-clock crossing runs
=============================

1 Conditions
============

Each block's shortest bench is run once, outside CI, at the crossings of the
specification's ranges that the three sign-off corners leave out. Every
figure below comes from simulation of the schematics (pre-layout, ideal
resistors and capacitors, the locked wire load on every local net of the
cells). The runs were made on commit b5a3350579af with the step-limit ladder
of the benches.

The conditions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 30 30

   * - Condition
     - Process
     - Supply and temperature
     - Passives
   * - Slow and cold
     - ss
     - 0.665 V, -40 C
     - rscale 1.15, cscale 1.10
   * - Fast and hot at low supply
     - ff
     - 0.665 V, 125 C
     - rscale 0.85, cscale 0.90
   * - Slow transistors with fast passives
     - ss
     - 0.665 V, 125 C
     - rscale 0.85, cscale 0.90
   * - Fast transistors with slow passives
     - ff
     - 0.735 V, -40 C
     - rscale 1.15, cscale 1.10

2 Benches
=========

The bench run for each block is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 50

   * - Block
     - Bench
     - Reason
   * - kc_vco
     - vco
     - band sweep, start-up and bias start-up
   * - kc_obuf
     - div
     - driven by the divider's own CK, the vco bench holds only a stand-in load
   * - kc_div
     - div
     - counts, T0P, T0ARM and TDEL
   * - kc_pfd
     - shot
     - single shot, lock window, reset width and dead zone
   * - kc_cp
     - pump_codes
     - loop pump trim and UP/DN matching
   * - kc_cp
     - testpump
     - test pump steps, peak and leakage, which pump_codes does not drive
   * - kc_bias
     - pump_codes
     - bias of the loop pump
   * - kc_lf
     - testpump
     - test steps land on C1 and C2
   * - kc_tsel
     - testpump
     - TSEL low selects T0P and TSEL high UPSS into the test pump, judged by its step and window rows

The loop and model benches are not part of the crossings. The arm bench is
left out because the testpump bench also drives kc_tsel into the test pump
and is shorter. Where only the passives move, the div bench is not run,
because its blocks hold no scaled resistor or capacitor and its figures are
those of the plain corner, which CI runs.

3 Slow and cold
===============

The runs at ss with VDD = 0.665 V, -40 C took 7.7 minutes of wall time and
met every row. The table below gives every row of their benches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - 1.068
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 8.186
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 30.9
     - met on the schematic
   * - ``vco_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``bias_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``div_count``
     - ≤ 0 cycles
     - 0
     - met on the schematic
   * - ``t0p_width``
     - ≤ 5 ps
     - 1.44
     - met on the schematic
   * - ``t0p_armed_min``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``t0p_armed_max``
     - ≤ 1
     - 1
     - met on the schematic
   * - ``t0p_unarmed``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``tdel``
     - ≤ 5 ps
     - 2
     - met on the schematic
   * - ``t0p_phase_min``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``t0p_phase_max``
     - ≤ 1
     - 1
     - met on the schematic
   * - ``t0p_phase_width``
     - ≤ 5 ps
     - 1.44
     - met on the schematic
   * - ``upss_error``
     - ≤ 3 ps
     - 0.8841
     - met on the schematic
   * - ``phok_lead150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag25``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``reset_width``
     - 40 to 60 ps
     - 49.82
     - met on the schematic
   * - ``deadzone``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - 7.32
     - missed on the schematic (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - 2.551
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.565
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.2814
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.09176
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.3729
     - met on the schematic
   * - ``tsel_windows``
     - ≤ 10 %
     - 2.336
     - met on the schematic
   * - ``tsel_model_windows``
     - ≤ 10 %
     - 0.2611
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml div --corner ss --at
vdd=0.665 --at temp=-40 -j 2 --out build/study/crossings/ss_cold/div``
(commit b5a3350579af, exit 0), ``signoff sim signoff/katabatic.toml
pump_codes --corner ss --at vdd=0.665 --at temp=-40 -j 2 --out
build/study/crossings/ss_cold/pump_codes`` (commit b5a3350579af, exit 1),
``signoff sim signoff/katabatic.toml shot --corner ss --at vdd=0.665 --at
temp=-40 -j 2 --out build/study/crossings/ss_cold/shot`` (commit
b5a3350579af, exit 0), ``signoff sim signoff/katabatic.toml testpump
--corner ss --at vdd=0.665 --at temp=-40 -j 2 --out
build/study/crossings/ss_cold/testpump`` (commit b5a3350579af, exit 0),
``signoff sim signoff/katabatic.toml vco --corner ss --at vdd=0.665 --at
temp=-40 -j 2 --out build/study/crossings/ss_cold/vco`` (commit
b5a3350579af, exit 0).

4 Fast and hot at low supply
============================

The runs at ff with VDD = 0.665 V, 125 C took 8.5 minutes of wall time and
met every row. The table below gives every row of their benches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - 2.158
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 9.863
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 17.63
     - met on the schematic
   * - ``vco_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``bias_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``div_count``
     - ≤ 0 cycles
     - 0
     - met on the schematic
   * - ``t0p_width``
     - ≤ 5 ps
     - 0.68
     - met on the schematic
   * - ``t0p_armed_min``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``t0p_armed_max``
     - ≤ 1
     - 1
     - met on the schematic
   * - ``t0p_unarmed``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``tdel``
     - ≤ 5 ps
     - 1.4
     - met on the schematic
   * - ``t0p_phase_min``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``t0p_phase_max``
     - ≤ 1
     - 1
     - met on the schematic
   * - ``t0p_phase_width``
     - ≤ 5 ps
     - 0.68
     - met on the schematic
   * - ``upss_error``
     - ≤ 3 ps
     - 1.258
     - met on the schematic
   * - ``phok_lead150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag25``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``reset_width``
     - 40 to 60 ps
     - 42.54
     - met on the schematic
   * - ``deadzone``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - 12.66
     - missed on the schematic (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - 2.516
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.107
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3412
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 2.706
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 2.956
     - met on the schematic
   * - ``tsel_windows``
     - ≤ 10 %
     - 2.431
     - met on the schematic
   * - ``tsel_model_windows``
     - ≤ 10 %
     - 0.3981
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml div --corner ff --at
vdd=0.665 --at temp=125 -j 2 --out build/study/crossings/ff_hot_low/div``
(commit b5a3350579af, exit 0), ``signoff sim signoff/katabatic.toml
pump_codes --corner ff --at vdd=0.665 --at temp=125 -j 2 --out
build/study/crossings/ff_hot_low/pump_codes`` (commit b5a3350579af, exit 1),
``signoff sim signoff/katabatic.toml shot --corner ff --at vdd=0.665 --at
temp=125 -j 2 --out build/study/crossings/ff_hot_low/shot`` (commit
b5a3350579af, exit 0), ``signoff sim signoff/katabatic.toml testpump
--corner ff --at vdd=0.665 --at temp=125 -j 2 --out
build/study/crossings/ff_hot_low/testpump`` (commit b5a3350579af, exit 0),
``signoff sim signoff/katabatic.toml vco --corner ff --at vdd=0.665 --at
temp=125 -j 2 --out build/study/crossings/ff_hot_low/vco`` (commit
b5a3350579af, exit 0).

5 Slow transistors with fast passives
=====================================

The runs at ss with rscale = 0.85, cscale = 0.90, 125 C took 4.6 minutes of
wall time and met every row. The table below gives every row of their
benches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - 1.746
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 8.707
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 12.8
     - met on the schematic
   * - ``vco_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``bias_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``div_count``
     - ≤ 0 cycles
     - none
     - not run, equal to the plain corner
   * - ``t0p_width``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``t0p_armed_min``
     - ≥ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_armed_max``
     - ≤ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_unarmed``
     - ≤ 0
     - none
     - not run, equal to the plain corner
   * - ``tdel``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_min``
     - ≥ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_max``
     - ≤ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_width``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``upss_error``
     - ≤ 3 ps
     - 0.8636
     - met on the schematic
   * - ``phok_lead150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag25``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``reset_width``
     - 40 to 60 ps
     - 56.95
     - met on the schematic
   * - ``deadzone``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - 11.9
     - missed on the schematic (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - 2.338
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.054
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.325
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.9134
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.6844
     - met on the schematic
   * - ``tsel_windows``
     - ≤ 10 %
     - 2.272
     - met on the schematic
   * - ``tsel_model_windows``
     - ≤ 10 %
     - 0.242
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml pump_codes --corner ss
--at rscale=0.85 --at cscale=0.90 --at temp=125 -j 2 --out
build/study/crossings/ss_fast_passives/pump_codes`` (commit b5a3350579af,
exit 1), ``signoff sim signoff/katabatic.toml shot --corner ss --at
rscale=0.85 --at cscale=0.90 --at temp=125 -j 2 --out
build/study/crossings/ss_fast_passives/shot`` (commit b5a3350579af, exit 0),
``signoff sim signoff/katabatic.toml testpump --corner ss --at rscale=0.85
--at cscale=0.90 --at temp=125 -j 2 --out
build/study/crossings/ss_fast_passives/testpump`` (commit b5a3350579af, exit
0), ``signoff sim signoff/katabatic.toml vco --corner ss --at rscale=0.85
--at cscale=0.90 --at temp=125 -j 2 --out
build/study/crossings/ss_fast_passives/vco`` (commit b5a3350579af, exit 0).

6 Fast transistors with slow passives
=====================================

The runs at ff with rscale = 1.15, cscale = 1.10, -40 C took 6.8 minutes of
wall time and did not meet every row. The table below gives every row of
their benches.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - 1.33
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 9.02
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 30.42
     - met on the schematic
   * - ``vco_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``bias_startup``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``div_count``
     - ≤ 0 cycles
     - none
     - not run, equal to the plain corner
   * - ``t0p_width``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``t0p_armed_min``
     - ≥ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_armed_max``
     - ≤ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_unarmed``
     - ≤ 0
     - none
     - not run, equal to the plain corner
   * - ``tdel``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_min``
     - ≥ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_max``
     - ≤ 1
     - none
     - not run, equal to the plain corner
   * - ``t0p_phase_width``
     - ≤ 5 ps
     - none
     - not run, equal to the plain corner
   * - ``upss_error``
     - ≤ 3 ps
     - 1.046
     - met on the schematic
   * - ``phok_lead150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag150``
     - ≤ 0
     - 0
     - met on the schematic
   * - ``phok_lag25``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``reset_width``
     - 40 to 60 ps
     - 33.73
     - missed on the schematic
   * - ``deadzone``
     - ≥ 1
     - 1
     - met on the schematic
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - 8.96
     - missed on the schematic (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - 3.233
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.968
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3233
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.217
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.3951
     - met on the schematic
   * - ``tsel_windows``
     - ≤ 10 %
     - 3.083
     - met on the schematic
   * - ``tsel_model_windows``
     - ≤ 10 %
     - 0.1461
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml pump_codes --corner ff
--at rscale=1.15 --at cscale=1.10 --at temp=-40 -j 2 --out
build/study/crossings/ff_slow_passives/pump_codes`` (commit b5a3350579af,
exit 1), ``signoff sim signoff/katabatic.toml shot --corner ff --at
rscale=1.15 --at cscale=1.10 --at temp=-40 -j 2 --out
build/study/crossings/ff_slow_passives/shot`` (commit b5a3350579af, exit 1),
``signoff sim signoff/katabatic.toml testpump --corner ff --at rscale=1.15
--at cscale=1.10 --at temp=-40 -j 2 --out
build/study/crossings/ff_slow_passives/testpump`` (commit b5a3350579af, exit
0), ``signoff sim signoff/katabatic.toml vco --corner ff --at rscale=1.15
--at cscale=1.10 --at temp=-40 -j 2 --out
build/study/crossings/ff_slow_passives/vco`` (commit b5a3350579af, exit 0).

7 Failures and mends
====================

Every bench now runs at every crossing. The shot, testpump and pump_codes
benches first found no operating point below 0 C, because the off current
of a fin there is only a few pA and nodes held through off devices carry
little more conductance than the solver's gmin. Each run below 0 C now
puts 100 pS from every node to ground (rshunt=1e10). The IP has a valid
operating point at these conditions, so this was a bench failure and not
a design one (design notes 22.1). Runs above 0 C keep their earlier
options, and the ff corner, which is at −40 C, was run again with the new
options and meets the same rows as before.

Every bench ran on commit b5a3350579af, whose kc_tsel passes UPSS with
TSEL high and T0P with TSEL low, as the logic drives it (design notes 41).
The four conditions ran side by side, so their wall times are those of
runs that shared the machine.

The rows not met where a bench ran are listed below. ``trim_code8`` is
held at tt alone, and its current follows the bias at the other
conditions, so it is not counted among them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Condition
     - Bench
     - Failure
     - Cause
     - Outcome
   * - Fast transistors with slow passives
     - shot
     - ``reset_width`` 33.73 ps against 40 to 60 ps.
     - The open row of the ff corner (33.14 ps there in the CI run of 9f40bcd), whose cause is the process spread of the reset path (design notes 1.3 and 16.7).
     - Stays open, as at the ff corner.

The testpump bench with fast transistors and slow passives met
``tp_charge_spread`` with 1.968% against 2%. The fixed loss of about
0.9 fC a test pulse (design notes 22.2) leaves 0.03 points of margin
there. The proposed skew of the TP path has not been made.

The runs also gave the figures below, which no row holds.

- At slow and cold the trim currents run from 3.38 uA (code 0) to
  14.34 uA (code 15), with 7.32 uA at code 8, 0.60 of its tt value. The
  code that calibration picks there was not found, because the model
  bench is not part of the crossings.
- At fast and hot at low supply, the pump_codes bench gave 4.23% of UP
  less DN current at code 0 and OUT = 0.50 V. The testpump bench, at code
  8, met the 3% row with 2.706%. The leakage there was 2.956 nA against
  5 nA.
- With ss transistors and fast passives, the least band overlap was
  12.8% against 5%.
