=============================
Katabatic-clock crossing runs
=============================

1 Conditions
============

Each block's shortest bench is run once, outside CI, at the crossings of the
specification's ranges that the three sign-off corners leave out. Every
figure below comes from simulation of the schematics (pre-layout, ideal
resistors and capacitors, the locked wire load on every local net of the
cells). The runs were made on commits 198f72c2b3e0 and 700c31558020 with the step-limit ladder of
the benches. The cells and benches are the same in both commits, which
differ only in the study script, its tests, the Makefile and the design
notes.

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
     - 0.665 V, −40 C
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
     - 0.735 V, −40 C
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

The runs at ss with VDD = 0.665 V, −40 C took 27.9 minutes of wall time and
did not meet every row. The table below gives every row of their benches.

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
     - none
     - not measured
   * - ``phok_lead150``
     - ≤ 0
     - none
     - not measured
   * - ``phok_lag150``
     - ≤ 0
     - none
     - not measured
   * - ``phok_lag25``
     - ≥ 1
     - none
     - not measured
   * - ``reset_width``
     - 40 to 60 ps
     - none
     - not measured
   * - ``deadzone``
     - ≥ 1
     - none
     - not measured
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - none
     - not measured (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - none
     - not measured
   * - ``tp_charge_spread``
     - ≤ 2 %
     - none
     - not measured
   * - ``tp_peak``
     - ≤ 0.50 V
     - none
     - not measured
   * - ``updn_mismatch``
     - ≤ 3 %
     - none
     - not measured
   * - ``leak``
     - ≤ 5 nA
     - none
     - not measured

The shot bench gave no figures: ngspice failed on shot_0.sp (child process
exited abnormally).

The testpump bench gave no figures: static.sp: 'doAnalyses: OP: Timestep too
small; trouble with node "xdrive_pwren_0.n_m0_d"'.

The pump_codes bench gave no figures: ngspice failed on codes.sp (child
process exited abnormally).

The run was ``signoff sim signoff/katabatic.toml vco div shot pump_codes
testpump --corner ss --at vdd=0.665 --at temp=-40 -j 2 --out
build/study/crossings/ss_cold``.

4 Fast and hot at low supply
============================

The runs at ff with VDD = 0.665 V, 125 C were stopped after 50 minutes of
wall time, before signoff printed its verdicts, to leave the two
simulation slots to the wire-load smoke run. The machine carried more than
25 simulations on its 8 cores, so each run had about a fifth of a core.
The figures below are those the vco and shot benches printed in their own
logs before the stop, set against the limits by hand. The testpump bench
ran out of its 1800 s time-out on the test pulse deck after 480 s of CPU
(design notes 15.2). Its UP and DN deck had finished, and its log gives at
most 2.705% of UP less DN at OUT = 0.50 V against the 3% limit, but the
bench printed no figure. The div bench had finished N = 10 only, and the
pump_codes bench had no figure.

The table below gives every row of these benches.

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
     - met, by hand
   * - ``vco_high``
     - ≥ 5.0 GHz
     - 9.847
     - met, by hand
   * - ``vco_overlap``
     - ≥ 5 %
     - 12
     - met, by hand
   * - ``vco_startup``
     - ≥ 1
     - 1
     - met, by hand
   * - ``bias_startup``
     - ≥ 1
     - 1
     - met, by hand
   * - ``div_count``, ``t0p_width``, ``t0p_armed_min``, ``t0p_armed_max``, ``t0p_unarmed``, ``tdel``
     - as in section 3
     - none
     - not finished
   * - ``upss_error``
     - ≤ 3 ps
     - 1.279
     - met, by hand
   * - ``phok_lead150``
     - ≤ 0
     - 0
     - met, by hand
   * - ``phok_lag150``
     - ≤ 0
     - 0
     - met, by hand
   * - ``phok_lag25``
     - ≥ 1
     - 1
     - met, by hand
   * - ``reset_width``
     - 40 to 60 ps
     - 42.62
     - met, by hand
   * - ``deadzone``
     - ≥ 1
     - 1
     - met, by hand
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - none
     - not finished (row held at tt only)
   * - ``tp_step_error``, ``tp_charge_spread``, ``tp_peak``, ``updn_mismatch``, ``leak``
     - as in section 3
     - none
     - time-out, no figure

The run was ``signoff sim signoff/katabatic.toml vco div shot pump_codes
testpump --corner ff --at vdd=0.665 --at temp=125 -j 2 --out
build/study/crossings/ff_hot_low``, on commit 198f72c.

5 Slow transistors with fast passives
=====================================

The runs at ss with rscale = 0.85, cscale = 0.90, 125 C took 26.3 minutes of
wall time and did not meet every row. The table below gives every row of
their benches.

The vco bench was not run at this condition.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - none
     - not run
   * - ``vco_high``
     - ≥ 5.0 GHz
     - none
     - not run
   * - ``vco_overlap``
     - ≥ 5 %
     - none
     - not run
   * - ``vco_startup``
     - ≥ 1
     - none
     - not run
   * - ``bias_startup``
     - ≥ 1
     - none
     - not run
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
build/study/crossings/ss_fast_passives/pump_codes``, ``signoff sim
signoff/katabatic.toml shot --corner ss --at rscale=0.85 --at cscale=0.90
--at temp=125 -j 1 --out build/study/crossings/ss_fast_passives/shot``,
``signoff sim signoff/katabatic.toml testpump --corner ss --at rscale=0.85
--at cscale=0.90 --at temp=125 -j 1 --out
build/study/crossings/ss_fast_passives/testpump``.

6 Fast transistors with slow passives
=====================================

The runs at ff with rscale = 1.15, cscale = 1.10, −40 C took 24.0 minutes of
wall time and did not meet every row. The table below gives every row of
their benches.

The vco bench was not run at this condition.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20

   * - Row
     - Limit
     - Figure
     - Verdict
   * - ``vco_low``
     - ≤ 2.5 GHz
     - none
     - not run
   * - ``vco_high``
     - ≥ 5.0 GHz
     - none
     - not run
   * - ``vco_overlap``
     - ≥ 5 %
     - none
     - not run
   * - ``vco_startup``
     - ≥ 1
     - none
     - not run
   * - ``bias_startup``
     - ≥ 1
     - none
     - not run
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
     - none
     - not measured
   * - ``phok_lead150``
     - ≤ 0
     - none
     - not measured
   * - ``phok_lag150``
     - ≤ 0
     - none
     - not measured
   * - ``phok_lag25``
     - ≥ 1
     - none
     - not measured
   * - ``reset_width``
     - 40 to 60 ps
     - none
     - not measured
   * - ``deadzone``
     - ≥ 1
     - none
     - not measured
   * - ``trim_code8``
     - 9.7 to 10.7 uA
     - 8.96
     - missed on the schematic (row held at tt only)
   * - ``tp_step_error``
     - ≤ 20 %
     - 3.288
     - met on the schematic
   * - ``tp_charge_spread``
     - ≤ 2 %
     - 2.033
     - missed on the schematic
   * - ``tp_peak``
     - ≤ 0.50 V
     - 0.3233
     - met on the schematic
   * - ``updn_mismatch``
     - ≤ 3 %
     - 0.2137
     - met on the schematic
   * - ``leak``
     - ≤ 5 nA
     - 0.2427
     - met on the schematic

The shot bench gave no figures: ngspice failed on shot_0.sp (child process
exited abnormally).

The runs were ``signoff sim signoff/katabatic.toml pump_codes --corner ff
--at rscale=1.15 --at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/pump_codes``, ``signoff sim
signoff/katabatic.toml shot --corner ff --at rscale=1.15 --at cscale=1.10
--at temp=-40 -j 1 --out build/study/crossings/ff_slow_passives/shot``,
``signoff sim signoff/katabatic.toml testpump --corner ff --at rscale=1.15
--at cscale=1.10 --at temp=-40 -j 1 --out
build/study/crossings/ff_slow_passives/testpump``.

7 Failures and proposed mends
=============================

Where a bench ran to the end at a crossing, every row it holds was met,
apart from ``tp_charge_spread`` with ff transistors and slow passives and
``trim_code8``. That row places code 8 at tt alone, and its
current follows the bias at the other corners (8.96 uA with ff
transistors, 11.9 uA with ss transistors), as in CI. The pump_codes bench
also gave the largest UP less DN current over codes 0, 8 and 15 as 0.371%
(ff transistors, slow passives) and 1.899% (ss transistors, fast
passives). The reset width of the detector read 57.18 ps with ss
transistors and fast passives, 2.8 ps inside its 60 ps limit.

The failures met at the crossings are listed below. No cell or bench was
changed, because the cells were being changed elsewhere, so each stands as
an open item with its proposed mend. Because of them, kc_pfd, kc_cp,
kc_lf, kc_tsel and kc_bias have no figures at the slow-and-cold crossing,
and kc_pfd has none with ff transistors and slow passives, so whether
these blocks work there is not known.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Condition
     - Bench
     - Failure
     - Likely cause
     - Proposed mend
   * - Slow and cold
     - shot, testpump, pump_codes
     - No operating point in the first deck at any rung of the ladder, with "Timestep too small" on a node of a bench driver.
     - The kit inverters of the drivers and the blocks behind them do not converge from a plain start at ss, 0.665 V and −40 C. The shot bench raises its iteration limit only under the corner name ff.
     - Nodeset every driver output and the detector's state nodes at their intended levels, take the raised limit from the temperature, and rerun (design notes 15.1).
   * - Fast transistors with slow passives
     - shot
     - The same, on drive_ref_0, with itl1=1000 in place.
     - The detector deck's operating point at −40 C is fragile (design notes 11.2).
     - As above.
   * - Fast transistors with slow passives
     - testpump
     - ``tp_charge_spread`` read 2.033% against its 2% limit.
     - The shortest pulse (N = 20, one T0 of 200 ps) gives a step 3.4% short of 16·Ip·width/C, against 1.3% for the longest, so a nearly fixed charge is lost at the pulse edges. Why the slow passives raise the spread from the 0.96% of the plain ff corner (design notes 11.5) is not established.
     - Run the pulse deck at ff and −40 C with the plain and the slow passives side by side to locate the lost charge, then set the test pump's switching edge so that the spread stays well inside 2% at every corner. Keep this case as a row.
   * - Fast and hot at low supply
     - testpump
     - The test pulse deck ran out of its 1800 s time-out after 480 s of CPU.
     - The time-out counts wall time, and the machine carried more than 25 simulations.
     - Limit each ngspice run by CPU time and rerun (design notes 15.2).
   * - Fast and hot at low supply
     - div, pump_codes
     - Stopped before their end.
     - Stopped to give both simulation slots to the wire-load smoke run.
     - Rerun.
   * - Both passive crossings
     - vco
     - Not run.
     - Stopped at the end of the session.
     - Rerun.

The missing runs can be repeated one condition at a time with
``tclsh benches/study.tcl crossings -conditions NAME``, which keeps the
records of the other conditions, followed by ``make crossings_doc``.
