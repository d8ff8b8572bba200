===============================
Katabatic-clock wire-load study
===============================

1 Design
========

The benches are rerun with the wire load doubled, from the locked 0.15 fF to
cwire = 0.30f on every local net of the cells and on every net of each
bench's top deck, and each row's margin is set against the figures of a
sign-off run with the locked wire load. The product, its configuration and
CI keep 0.15 fF. A margin is the distance from the figure to the nearer
limit of the row, in the row's unit, and is negative where the row is
missed. The change is the doubled margin less the base margin. Every figure
comes from simulation of the schematics.

The doubled side was made on commits 01d701bbb432 and e6e1c9b83ecb. The base
side has not been given yet, so its columns read none. It is to be the
values.csv of a sign-off run, given with its commit as BASE and BASE_COMMIT
to make wire_loads_doc.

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
     - none
     - none
     - 10.18
     - 0.48
     - none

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
     - none
     - none
     - 0.5245
     - 2.476
     - none
   * - ``upss_error``
     - tt
     - ≤ 3 ps
     - none
     - none
     - 0.04128
     - 2.959
     - none
   * - ``phok_lead150``
     - ss
     - ≤ 0
     - none
     - none
     - 0
     - 0
     - none
   * - ``phok_lead150``
     - tt
     - ≤ 0
     - none
     - none
     - 0
     - 0
     - none
   * - ``phok_lag150``
     - ss
     - ≤ 0
     - none
     - none
     - 0
     - 0
     - none
   * - ``phok_lag150``
     - tt
     - ≤ 0
     - none
     - none
     - 0
     - 0
     - none
   * - ``phok_lag25``
     - ss
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``phok_lag25``
     - tt
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``reset_width``
     - ss
     - 40 to 60 ps
     - none
     - none
     - 69.3
     - -9.3
     - none
   * - ``reset_width``
     - tt
     - 40 to 60 ps
     - none
     - none
     - 50.59
     - 9.41
     - none
   * - ``deadzone``
     - ss
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``deadzone``
     - tt
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none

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
     - none
     - ≤ 0 cycles
     - none
     - none
     - none
     - none
     - none
   * - ``t0p_width``
     - none
     - ≤ 5 ps
     - none
     - none
     - none
     - none
     - none
   * - ``t0p_armed_min``
     - none
     - ≥ 1
     - none
     - none
     - none
     - none
     - none
   * - ``t0p_armed_max``
     - none
     - ≤ 1
     - none
     - none
     - none
     - none
     - none
   * - ``t0p_unarmed``
     - none
     - ≤ 0
     - none
     - none
     - none
     - none
     - none
   * - ``tdel``
     - none
     - ≤ 5 ps
     - none
     - none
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
     - none
     - none
     - -85.2
     - 50.2
     - none
   * - ``spur``
     - tt
     - ≤ -35 dBc
     - none
     - none
     - -85.82
     - 50.82
     - none
   * - ``static_phase``
     - ss
     - ≤ 25 ps
     - none
     - none
     - 10.68
     - 14.32
     - none
   * - ``static_phase``
     - tt
     - ≤ 25 ps
     - none
     - none
     - 13.51
     - 11.49
     - none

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
     - none
     - none
     - 2.714
     - 17.29
     - none
   * - ``tp_step_error``
     - tt
     - ≤ 20 %
     - none
     - none
     - 2.799
     - 17.2
     - none
   * - ``tp_charge_spread``
     - ss
     - ≤ 2 %
     - none
     - none
     - 1.669
     - 0.331
     - none
   * - ``tp_charge_spread``
     - tt
     - ≤ 2 %
     - none
     - none
     - 1.567
     - 0.433
     - none
   * - ``tp_peak``
     - ss
     - ≤ 0.50 V
     - none
     - none
     - 0.2916
     - 0.2084
     - none
   * - ``tp_peak``
     - tt
     - ≤ 0.50 V
     - none
     - none
     - 0.3223
     - 0.1777
     - none
   * - ``updn_mismatch``
     - ss
     - ≤ 3 %
     - none
     - none
     - 1.403
     - 1.597
     - none
   * - ``updn_mismatch``
     - tt
     - ≤ 3 %
     - none
     - none
     - 0.2545
     - 2.745
     - none
   * - ``leak``
     - ss
     - ≤ 5 nA
     - none
     - none
     - 1.092
     - 3.908
     - none
   * - ``leak``
     - tt
     - ≤ 5 nA
     - none
     - none
     - 0.1786
     - 4.821
     - none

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
     - none
     - none
     - 1.083
     - 1.417
     - none
   * - ``vco_low``
     - ss temp=125
     - ≤ 2.5 GHz
     - none
     - none
     - 1.306
     - 1.194
     - none
   * - ``vco_low``
     - tt temp=-40
     - ≤ 2.5 GHz
     - none
     - none
     - 1.503
     - 0.997
     - none
   * - ``vco_low``
     - tt temp=125
     - ≤ 2.5 GHz
     - none
     - none
     - 1.744
     - 0.756
     - none
   * - ``vco_high``
     - ss temp=-40
     - ≥ 5.0 GHz
     - none
     - none
     - 7.78
     - 2.78
     - none
   * - ``vco_high``
     - ss temp=125
     - ≥ 5.0 GHz
     - none
     - none
     - 7.416
     - 2.416
     - none
   * - ``vco_high``
     - tt temp=-40
     - ≥ 5.0 GHz
     - none
     - none
     - 9.201
     - 4.201
     - none
   * - ``vco_high``
     - tt temp=125
     - ≥ 5.0 GHz
     - none
     - none
     - 8.723
     - 3.723
     - none
   * - ``vco_overlap``
     - ss temp=-40
     - ≥ 5 %
     - none
     - none
     - 24.15
     - 19.15
     - none
   * - ``vco_overlap``
     - ss temp=125
     - ≥ 5 %
     - none
     - none
     - 8.094
     - 3.094
     - none
   * - ``vco_overlap``
     - tt temp=-40
     - ≥ 5 %
     - none
     - none
     - 24.66
     - 19.66
     - none
   * - ``vco_overlap``
     - tt temp=125
     - ≥ 5 %
     - none
     - none
     - 10.84
     - 5.84
     - none
   * - ``vco_startup``
     - ss temp=-40
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``vco_startup``
     - ss temp=125
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``vco_startup``
     - tt temp=-40
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``vco_startup``
     - tt temp=125
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``bias_startup``
     - ss temp=-40
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``bias_startup``
     - ss temp=125
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``bias_startup``
     - tt temp=-40
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``bias_startup``
     - tt temp=125
     - ≥ 1
     - none
     - none
     - 1
     - 0
     - none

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
     - none
     - none
     - 1
     - 0
     - none
   * - ``arm_armed_max``
     - tt
     - ≤ 1
     - none
     - none
     - 1
     - 0
     - none
   * - ``arm_unarmed``
     - tt
     - ≤ 0
     - none
     - none
     - 0
     - 0
     - none
   * - ``arm_charge``
     - tt
     - ≤ 20 %
     - none
     - none
     - 5.29
     - 14.71
     - none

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
     - none
     - none
     - 10.92
     - -5.917
     - none
   * - ``bw_low``
     - tt
     - ≥ 7 MHz
     - none
     - none
     - 9.128
     - 2.128
     - none
   * - ``bw_high``
     - tt
     - ≤ 13 MHz
     - none
     - none
     - 9.797
     - 3.203
     - none
   * - ``phase_margin``
     - tt
     - ≥ 55 deg
     - none
     - none
     - 65.45
     - 10.45
     - none
   * - ``lock_time``
     - tt
     - ≤ 4 us
     - none
     - none
     - 2.032
     - 1.968
     - none
   * - ``kres``
     - tt
     - ≤ 5 ps
     - none
     - none
     - 4.176
     - 0.824
     - none
   * - ``kres_stretch``
     - tt
     - ≤ 2.5 ps
     - none
     - none
     - 4.176
     - -1.676
     - none
   * - ``bist_error``
     - tt
     - ≤ 20 %
     - none
     - none
     - 1.97
     - 18.03
     - none

Runs: ``signoff sim signoff/katabatic.toml model --corner tt --at
cwire=0.30f -j 1 --out build/study/wire_loads/doubled/tt/model`` (15.9 min,
exit 1).
