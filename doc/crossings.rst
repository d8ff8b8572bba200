=============================
Katabatic-clock crossing runs
=============================

1 Conditions
============

Each block's shortest bench is run once, outside CI, at the crossings of the
specification's ranges that the three sign-off corners leave out. Every
figure below comes from simulation of the schematics (pre-layout, ideal
resistors and capacitors, the locked wire load on every local net of the
cells). The runs were made on commits 92f4c1304973 and e0d3b73b8a0c and
8da9f8fb6711 and f632341d0a30 with the step-limit ladder of the benches.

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
     - TSEL selects T0P into the test pump, judged by its step rows

The loop and model benches are not part of the crossings. The arm bench is
left out because the testpump bench also drives kc_tsel into the test pump
and is shorter. Where only the passives move, the div bench is not run,
because its blocks hold no scaled resistor or capacitor and its figures are
those of the plain corner, which CI runs.

3 Slow and cold
===============

The runs at ss with VDD = 0.665 V, -40 C took 41.5 minutes of wall time and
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
     - 1.085
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 8.133
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 22.9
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
     - 0.88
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
     - 1.72
     - met on the schematic
   * - ``upss_error``
     - ≤ 3 ps
     - 0.9314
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
     - 49.91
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
     - 2.732
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.735
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.2814
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.09173
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.3732
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml div --corner ss --at
vdd=0.665 --at temp=-40 -j 1 --out build/study/crossings/ss_cold/div``
(commit 92f4c1304973, exit 0), ``signoff sim signoff/katabatic.toml
pump_codes --corner ss --at vdd=0.665 --at temp=-40 -j 1 --out
build/study/crossings/ss_cold/pump_codes`` (commit e0d3b73b8a0c, exit 1),
``signoff sim signoff/katabatic.toml shot --corner ss --at vdd=0.665 --at
temp=-40 -j 1 --out build/study/crossings/ss_cold/shot`` (commit
8da9f8fb6711, exit 0), ``signoff sim signoff/katabatic.toml testpump
--corner ss --at vdd=0.665 --at temp=-40 -j 1 --out
build/study/crossings/ss_cold/testpump`` (commit e0d3b73b8a0c, exit 0),
``signoff sim signoff/katabatic.toml vco --corner ss --at vdd=0.665 --at
temp=-40 -j 1 --out build/study/crossings/ss_cold/vco`` (commit
92f4c1304973, exit 0).

4 Fast and hot at low supply
============================

The runs at ff with VDD = 0.665 V, 125 C took 40.8 minutes of wall time and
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
     - 2.189
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 9.847
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 12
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
     - 0.29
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
     - 1.48
     - met on the schematic
   * - ``upss_error``
     - ≤ 3 ps
     - 1.279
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
     - 42.62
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
     - 2.661
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.228
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3412
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 2.705
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 2.956
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml div --corner ff --at
vdd=0.665 --at temp=125 -j 1 --out build/study/crossings/ff_hot_low/div``
(commit 92f4c1304973, exit 0), ``signoff sim signoff/katabatic.toml
pump_codes --corner ff --at vdd=0.665 --at temp=125 -j 1 --out
build/study/crossings/ff_hot_low/pump_codes`` (commit 92f4c1304973, exit 1),
``signoff sim signoff/katabatic.toml shot --corner ff --at vdd=0.665 --at
temp=125 -j 1 --out build/study/crossings/ff_hot_low/shot`` (commit
92f4c1304973, exit 0), ``signoff sim signoff/katabatic.toml testpump
--corner ff --at vdd=0.665 --at temp=125 -j 1 --out
build/study/crossings/ff_hot_low/testpump`` (commit 92f4c1304973, exit 0),
``signoff sim signoff/katabatic.toml vco --corner ff --at vdd=0.665 --at
temp=125 -j 1 --out build/study/crossings/ff_hot_low/vco`` (commit
92f4c1304973, exit 0).

5 Slow transistors with fast passives
=====================================

The runs at ss with rscale = 0.85, cscale = 0.90, 125 C took 29.2 minutes of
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
     - 1.788
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 8.696
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 7.647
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
   * - ``upss_error``
     - ≤ 3 ps
     - 0.902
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
     - 57.18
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
     - 2.501
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 1.188
     - met on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3249
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.9117
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.6845
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml pump_codes --corner ss
--at rscale=0.85 --at cscale=0.90 --at temp=125 -j 1 --out
build/study/crossings/ss_fast_passives/pump_codes`` (commit 92f4c1304973,
exit 1), ``signoff sim signoff/katabatic.toml shot --corner ss --at
rscale=0.85 --at cscale=0.90 --at temp=125 -j 1 --out
build/study/crossings/ss_fast_passives/shot`` (commit 92f4c1304973, exit 0),
``signoff sim signoff/katabatic.toml testpump --corner ss --at rscale=0.85
--at cscale=0.90 --at temp=125 -j 1 --out
build/study/crossings/ss_fast_passives/testpump`` (commit f632341d0a30, exit
0), ``signoff sim signoff/katabatic.toml vco --corner ss --at rscale=0.85
--at cscale=0.90 --at temp=125 -j 1 --out
build/study/crossings/ss_fast_passives/vco`` (commit 92f4c1304973, exit 0).

6 Fast transistors with slow passives
=====================================

The runs at ff with rscale = 1.15, cscale = 1.10, -40 C took 39.0 minutes of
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
     - 1.339
     - met on the schematic
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 8.959
     - met on the schematic
   * - ``vco_overlap``
     - ≥ 5 %
     - 25.08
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
   * - ``upss_error``
     - ≤ 3 ps
     - 0.9177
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
     - 33.66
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
     - 3.302
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 2.048
     - missed on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3232
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.2138
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.3952
     - met on the schematic

The runs were ``signoff sim signoff/katabatic.toml pump_codes --corner ff
--at rscale=1.15 --at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/pump_codes`` (commit 92f4c1304973,
exit 1), ``signoff sim signoff/katabatic.toml shot --corner ff --at
rscale=1.15 --at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/shot`` (commit 8da9f8fb6711, exit 1),
``signoff sim signoff/katabatic.toml testpump --corner ff --at rscale=1.15
--at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/testpump`` (commit 92f4c1304973, exit
1), ``signoff sim signoff/katabatic.toml vco --corner ff --at rscale=1.15
--at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/vco`` (commit 8da9f8fb6711, exit 0).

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

The cells are the same in every commit named above. The testpump and
pump_codes benches of commit 8da9f8fb6711 set 10 pS in place of 100 pS
below 0 C, and the later commits differ from it in that value, in the
study script and in the documents only.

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
     - testpump
     - ``tp_charge_spread`` 2.048% against 2%.
     - About 0.9 fC is lost at each test pulse, whatever the passives. The bias resistor, 1.35 times that of the ff corner, lowers Ip at code 8 from 12.16 to 9.11 uA, so the loss grows from 2.3 to 3.1% of the shortest pulse (N = 20, one T0) (design notes 22.2).
     - Kept as a listed miss. The mend proposed is to lengthen the test pump's current pulse by about 6 ps in the TP path of kc_cp, which has not been run at the corners.
   * - Fast transistors with slow passives
     - shot
     - ``reset_width`` 33.66 ps against 40 to 60 ps.
     - The open row of the ff corner (33.03 ps there), whose cause is the process spread of the reset path (design notes 1.3 and 16.7).
     - Stays open, as at the ff corner.

The runs also gave the figures below, which no row holds.

- At slow and cold the trim currents run from 3.38 uA (code 0) to
  14.34 uA (code 15), with 7.32 uA at code 8, 0.60 of its tt value. The
  code that calibration picks there was not found, because the model
  bench is not part of the crossings.
- At fast and hot at low supply, the pump_codes bench gave 4.23% of UP
  less DN current at code 0 and OUT = 0.50 V, against 0.37% at 0.20 V.
  The testpump bench, at code 8, met the 3% row with 2.705%. The leakage
  there was 2.956 nA against 5 nA.
- With ss transistors and fast passives, the least band overlap was
  7.65% against 5%.

The first div run at fast and hot at low supply was ended by a signal
from outside the study after 4.4 minutes and was run again.
