===============================
Katabatic-clock wire-load study
===============================

1 Design
========

The benches are rerun with the wire load doubled, from the locked 0.15 fF to
cwire = 0.30f on every local net of the cells and on every net of each
bench's top deck, and each row's margin is set against the figures of a
sign-off run with the locked wire load (build/ci/values.csv). The product,
its configuration and CI keep 0.15 fF. A margin is the distance from the
figure to the nearer limit of the row, in the row's unit, and is negative
where the row is missed. The change is the doubled margin less the base
margin. Every figure comes from simulation of the schematics.

The doubled side was made on commits 01d701bbb432 and e6e1c9b83ecb and the
base side on commit ae6a2b5. The two sides differ in benches/div.tcl,
benches/lib/bench.tcl, benches/lib/blocks.tcl, benches/lib/loop.tcl,
benches/lib/model.tcl, benches/lib/noise.tcl, benches/loop.tcl,
benches/model.tcl, benches/plot_selftest.tcl, benches/pump_codes.tcl,
benches/shot.tcl, benches/testpump.tcl and signoff/div.toml, so a change
below is not due to the wire load alone.

The doubled runs made at each bench and corner are listed below, with their
wall time.

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 20

   * - Bench
     - tt
     - ss
     - ff
   * - pump_codes
     - exit 0, 1.4 min
     - exit 1, 2.5 min
     - not run
   * - shot
     - exit 0, 2.2 min
     - exit 1, 3.1 min
     - not run
   * - div
     - exit 1, 4.3 min
     - exit 1, 4.7 min
     - not run
   * - pump
     - exit 0, 5.2 min
     - exit 0, 4.5 min
     - not run
   * - testpump
     - exit 0, 11.5 min
     - exit 0, 12.5 min
     - not run
   * - vco
     - exit 0, 22.7 min
     - exit 0, 22.2 min
     - not run
   * - arm
     - exit 0, 24.2 min
     - not run
     - not run
   * - model
     - exit 1, 15.9 min
     - not run
     - not run
   * - logic
     - not run
     - no corner
     - no corner
   * - loop
     - not run
     - not run
     - not run

The doubled side was not run for logic and loop at tt, arm, model and loop
at ss and any bench at ff.

2 Nets without a wire load
==========================

Every top-level net of the doubled runs' transistor decks carries {cwire},
apart from nets held by a voltage source.

The behavioural loop decks of the model bench (model_cal_n11.sp,
model_cal_n12.sp, model_cal_n13.sp, model_cal_n14.sp, model_cal_n15.sp,
model_cal_n17.sp, model_cal_n18.sp, model_cal_n19.sp, model_selftest_n10.sp,
model_selftest_n16.sp, model_selftest_n20.sp) carry no wire load, because
their nets hold model quantities such as the band code and the oscillator
gain rather than wires. Their filter cell keeps the wire load of its own
inner nets, and the control voltage carries the model's fixed parasitic
capacitance (cpar), which does not follow cwire.

3 Pump_codes bench
==================

The figures and margins of the pump_codes bench at ss and tt are given
below, in the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``trim_code8``
     - ss
     - 9.7 to 10.7 uA (held at tt only)
     - none
     - none
     - 9.302
     - -0.398
     - none
   * - ``trim_code8``
     - tt
     - 9.7 to 10.7 uA
     - 10.18
     - 0.48
     - 10.18
     - 0.48
     - 0

Runs: ``signoff sim signoff/katabatic.toml pump_codes --corner ss --at
cwire=0.30f -j 1 --out build/study/wire_loads/doubled/ss/pump_codes`` (2.5
min, exit 1), ``signoff sim signoff/katabatic.toml pump_codes --corner tt
--at cwire=0.30f -j 1 --out build/study/wire_loads/doubled/tt/pump_codes``
(1.4 min, exit 0).

4 Shot bench
============

The figures and margins of the shot bench at ss and tt are given below, in
the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``upss_error``
     - ss
     - ≤ 3 ps
     - 0.8727
     - 2.127
     - 0.5245
     - 2.476
     - 0.3482
   * - ``upss_error``
     - tt
     - ≤ 3 ps
     - 0.8597
     - 2.14
     - 0.04128
     - 2.959
     - 0.8184
   * - ``phok_lead150``
     - ss
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phok_lead150``
     - tt
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phok_lag150``
     - ss
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phok_lag150``
     - tt
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phok_lag25``
     - ss
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``phok_lag25``
     - tt
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``reset_width``
     - ss
     - 40 to 60 ps
     - 58.13
     - 1.87
     - 69.3
     - -9.3
     - -11.17
   * - ``reset_width``
     - tt
     - 40 to 60 ps
     - 42.86
     - 2.86
     - 50.59
     - 9.41
     - 6.55
   * - ``deadzone``
     - ss
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``deadzone``
     - tt
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0

Runs: ``signoff sim signoff/katabatic.toml shot --corner ss --at cwire=0.30f
-j 1 --out build/study/wire_loads/doubled/ss/shot`` (3.1 min, exit 1),
``signoff sim signoff/katabatic.toml shot --corner tt --at cwire=0.30f -j 1
--out build/study/wire_loads/doubled/tt/shot`` (2.2 min, exit 0).

5 Div bench
===========

The figures and margins of the div bench at ss and tt are given below, in
the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``div_count``
     - ss
     - ≤ 0 cycles
     - 0
     - 0
     - none
     - none
     - none
   * - ``div_count``
     - tt
     - ≤ 0 cycles
     - 0
     - 0
     - none
     - none
     - none
   * - ``t0p_width``
     - ss
     - ≤ 5 ps
     - 1.42
     - 3.58
     - none
     - none
     - none
   * - ``t0p_width``
     - tt
     - ≤ 5 ps
     - 0.79
     - 4.21
     - none
     - none
     - none
   * - ``t0p_armed_min``
     - ss
     - ≥ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_armed_min``
     - tt
     - ≥ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_armed_max``
     - ss
     - ≤ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_armed_max``
     - tt
     - ≤ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_unarmed``
     - ss
     - ≤ 0
     - 0
     - 0
     - none
     - none
     - none
   * - ``t0p_unarmed``
     - tt
     - ≤ 0
     - 0
     - 0
     - none
     - none
     - none
   * - ``tdel``
     - ss
     - ≤ 5 ps
     - 2.18
     - 2.82
     - none
     - none
     - none
   * - ``tdel``
     - tt
     - ≤ 5 ps
     - 1.61
     - 3.39
     - none
     - none
     - none
   * - ``t0p_phase_min``
     - ss
     - ≥ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_phase_min``
     - tt
     - ≥ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_phase_max``
     - ss
     - ≤ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_phase_max``
     - tt
     - ≤ 1
     - 1
     - 0
     - none
     - none
     - none
   * - ``t0p_phase_width``
     - ss
     - ≤ 5 ps
     - 1.42
     - 3.58
     - none
     - none
     - none
   * - ``t0p_phase_width``
     - tt
     - ≤ 5 ps
     - 20.26
     - -15.26
     - none
     - none
     - none

The doubled run at ss gave no figures: a P or S change at 6.2 ns lies too
near the load at 6.956537411758813 ns.

The doubled run at tt gave no figures: a P or S change at 6.2 ns lies too
near the load at 6.932607309162038 ns.

Runs: ``signoff sim signoff/katabatic.toml div --corner ss --at cwire=0.30f
-j 1 --out build/study/wire_loads/doubled/ss/div`` (4.7 min, exit 1),
``signoff sim signoff/katabatic.toml div --corner tt --at cwire=0.30f -j 1
--out build/study/wire_loads/doubled/tt/div`` (4.3 min, exit 1).

6 Pump bench
============

The figures and margins of the pump bench at ss and tt are given below, in
the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``spur``
     - ss
     - ≤ -35 dBc
     - -88.48
     - 53.48
     - -85.2
     - 50.2
     - -3.28
   * - ``spur``
     - tt
     - ≤ -35 dBc
     - -81.36
     - 46.36
     - -85.82
     - 50.82
     - 4.46
   * - ``static_phase``
     - ss
     - ≤ 25 ps
     - 10.17
     - 14.83
     - 10.68
     - 14.32
     - -0.51
   * - ``static_phase``
     - tt
     - ≤ 25 ps
     - 13.06
     - 11.94
     - 13.51
     - 11.49
     - -0.45

Runs: ``signoff sim signoff/katabatic.toml pump --corner ss --at cwire=0.30f
-j 1 --out build/study/wire_loads/doubled/ss/pump`` (4.5 min, exit 0),
``signoff sim signoff/katabatic.toml pump --corner tt --at cwire=0.30f -j 1
--out build/study/wire_loads/doubled/tt/pump`` (5.2 min, exit 0).

7 Testpump bench
================

The figures and margins of the testpump bench at ss and tt are given below,
in the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``tp_step_error``
     - ss
     - ≤ 20 %
     - 2.586
     - 17.41
     - 2.714
     - 17.29
     - -0.128
   * - ``tp_step_error``
     - tt
     - ≤ 20 %
     - 2.603
     - 17.4
     - 2.799
     - 17.2
     - -0.196
   * - ``tp_charge_spread``
     - ss
     - ≤ 2 %
     - 1.558
     - 0.442
     - 1.669
     - 0.331
     - -0.111
   * - ``tp_charge_spread``
     - tt
     - ≤ 2 %
     - 1.402
     - 0.598
     - 1.567
     - 0.433
     - -0.165
   * - ``tp_peak``
     - ss
     - ≤ 0.50 V
     - 0.2916
     - 0.2084
     - 0.2916
     - 0.2084
     - 0
   * - ``tp_peak``
     - tt
     - ≤ 0.50 V
     - 0.3223
     - 0.1777
     - 0.3223
     - 0.1777
     - 0
   * - ``updn_mismatch``
     - ss
     - ≤ 3 %
     - 1.405
     - 1.595
     - 1.403
     - 1.597
     - 0.002
   * - ``updn_mismatch``
     - tt
     - ≤ 3 %
     - 0.2615
     - 2.739
     - 0.2545
     - 2.745
     - 0.007
   * - ``leak``
     - ss
     - ≤ 5 nA
     - 1.092
     - 3.908
     - 1.092
     - 3.908
     - 0
   * - ``leak``
     - tt
     - ≤ 5 nA
     - 0.1786
     - 4.821
     - 0.1786
     - 4.821
     - 0

Runs: ``signoff sim signoff/katabatic.toml testpump --corner ss --at
cwire=0.30f -j 1 --out build/study/wire_loads/doubled/ss/testpump`` (12.5
min, exit 0), ``signoff sim signoff/katabatic.toml testpump --corner tt --at
cwire=0.30f -j 1 --out build/study/wire_loads/doubled/tt/testpump`` (11.5
min, exit 0).

8 Vco bench
===========

The figures and margins of the vco bench at ss and tt are given below, in
the unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``vco_low``
     - ss temp=-40
     - ≤ 2.5 GHz
     - 1.085
     - 1.415
     - 1.083
     - 1.417
     - 0.002
   * - ``vco_low``
     - ss temp=125
     - ≤ 2.5 GHz
     - 1.308
     - 1.192
     - 1.306
     - 1.194
     - 0.002
   * - ``vco_low``
     - tt temp=-40
     - ≤ 2.5 GHz
     - 1.505
     - 0.995
     - 1.503
     - 0.997
     - 0.002
   * - ``vco_low``
     - tt temp=125
     - ≤ 2.5 GHz
     - 1.747
     - 0.753
     - 1.744
     - 0.756
     - 0.003
   * - ``vco_high``
     - ss temp=-40
     - ≥ 5.0 GHz
     - 8.133
     - 3.133
     - 7.78
     - 2.78
     - -0.353
   * - ``vco_high``
     - ss temp=125
     - ≥ 5.0 GHz
     - 7.747
     - 2.747
     - 7.416
     - 2.416
     - -0.331
   * - ``vco_high``
     - tt temp=-40
     - ≥ 5.0 GHz
     - 9.583
     - 4.583
     - 9.201
     - 4.201
     - -0.382
   * - ``vco_high``
     - tt temp=125
     - ≥ 5.0 GHz
     - 9.056
     - 4.056
     - 8.723
     - 3.723
     - -0.333
   * - ``vco_overlap``
     - ss temp=-40
     - ≥ 5 %
     - 22.88
     - 17.88
     - 24.15
     - 19.15
     - 1.27
   * - ``vco_overlap``
     - ss temp=125
     - ≥ 5 %
     - 7.225
     - 2.225
     - 8.094
     - 3.094
     - 0.869
   * - ``vco_overlap``
     - tt temp=-40
     - ≥ 5 %
     - 23.52
     - 18.52
     - 24.66
     - 19.66
     - 1.14
   * - ``vco_overlap``
     - tt temp=125
     - ≥ 5 %
     - 10.41
     - 5.41
     - 10.84
     - 5.84
     - 0.43
   * - ``vco_startup``
     - ss temp=-40
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``vco_startup``
     - ss temp=125
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``vco_startup``
     - tt temp=-40
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``vco_startup``
     - tt temp=125
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``bias_startup``
     - ss temp=-40
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``bias_startup``
     - ss temp=125
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``bias_startup``
     - tt temp=-40
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``bias_startup``
     - tt temp=125
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0

Runs: ``signoff sim signoff/katabatic.toml vco --corner ss --at cwire=0.30f
-j 1 --out build/study/wire_loads/doubled/ss/vco`` (22.2 min, exit 0),
``signoff sim signoff/katabatic.toml vco --corner tt --at cwire=0.30f -j 1
--out build/study/wire_loads/doubled/tt/vco`` (22.7 min, exit 0).

9 Arm bench
===========

The figures and margins of the arm bench at tt are given below, in the unit
of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``arm_armed_min``
     - tt
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``arm_armed_max``
     - tt
     - ≤ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``arm_unarmed``
     - tt
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``arm_charge``
     - tt
     - ≤ 20 %
     - 4.92
     - 15.08
     - 5.29
     - 14.71
     - -0.37

Runs: ``signoff sim signoff/katabatic.toml arm --corner tt --at cwire=0.30f
-j 1 --out build/study/wire_loads/doubled/tt/arm`` (24.2 min, exit 0).

10 Model bench
==============

The figures and margins of the model bench at tt are given below, in the
unit of each row.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 10 10 10

   * - Row
     - Condition
     - Limit
     - Base
     - Margin
     - Doubled
     - Margin
     - Change
   * - ``jitter``
     - tt
     - ≤ 5 ps
     - 11.5
     - -6.5
     - 10.92
     - -5.917
     - 0.583
   * - ``bw_low``
     - tt
     - ≥ 7 MHz
     - 9.086
     - 2.086
     - 9.128
     - 2.128
     - 0.042
   * - ``bw_high``
     - tt
     - ≤ 13 MHz
     - 9.901
     - 3.099
     - 9.797
     - 3.203
     - 0.104
   * - ``phase_margin``
     - tt
     - ≥ 55 deg
     - 65.44
     - 10.44
     - 65.45
     - 10.45
     - 0.01
   * - ``lock_time``
     - tt
     - ≤ 4 us
     - 2.072
     - 1.928
     - 2.032
     - 1.968
     - 0.04
   * - ``kres``
     - tt
     - ≤ 5 ps
     - 4.196
     - 0.804
     - 4.176
     - 0.824
     - 0.02
   * - ``kres_stretch``
     - tt
     - ≤ 2.5 ps
     - 4.196
     - -1.696
     - 4.176
     - -1.676
     - 0.02
   * - ``bist_error``
     - tt
     - ≤ 20 %
     - 1.5
     - 18.5
     - 1.97
     - 18.03
     - -0.47

Runs: ``signoff sim signoff/katabatic.toml model --corner tt --at
cwire=0.30f -j 1 --out build/study/wire_loads/doubled/tt/model`` (15.9 min,
exit 1).
