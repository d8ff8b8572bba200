===============================
Katabatic-clock wire-load study
===============================

1 Design
========

The benches are rerun with the wire load on every local net doubled, from
the locked 0.15 fF to cwire = 0.30f, and each row's margin is set against a
base run made beside it with the locked wire load. The product, its
configuration and CI keep 0.15 fF. A margin is the distance from the figure
to the nearer limit of the row, in the row's unit, and is negative where the
row is missed. The change is the doubled margin less the base margin. Every
figure comes from simulation of the schematics. The runs were made on commit
700c31558020.

Only the shot bench at tt has been run, as a smoke run of the study. The
whole study, every bench at every corner, has not been run yet.

2 Nets without a wire load
==========================

The top-level nets of the doubled runs' decks that carry no {cwire} are
listed below, so their load was not doubled. Nets held by a voltage source
are left out.

.. list-table::
   :header-rows: 1
   :widths: 12 30 50

   * - Bench
     - Decks
     - Nets
   * - shot
     - lock_-2.sp, lock_-5.sp, lock_0.sp, lock_2.sp, lock_5.sp, phok_lag25.sp, phok_lag150.sp, phok_lead150.sp, select.sp, shot_0.sp, shot_200.sp, shot_400.sp, shot_600.sp, shot_800.sp, shot_1200.sp
     - dn, dnb, drive_fb_1, drive_ref_1, fb, load_dn, load_dnb, load_phok, load_up, load_upb, pfden, phok, ref, ssarm, t0p, tp, tsel, up, upb, upss

3 Shot bench
============

The figures and margins of the shot bench are given below, in the unit of
each row.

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
     - tt
     - ≤ 3 ps
     - 0.8328
     - 2.167
     - 0.07572
     - 2.924
     - 0.7571
   * - ``phok_lead150``
     - tt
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
     - tt
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - ``reset_width``
     - tt
     - 40 to 60 ps
     - 42.98
     - 2.98
     - 50.63
     - 9.37
     - 6.39
   * - ``deadzone``
     - tt
     - ≥ 1
     - 1
     - 0
     - 1
     - 0
     - 0

Runs: ``signoff sim signoff/katabatic.toml shot --corner tt --at cwire=0.30f
-j 2 --out build/study/wire_loads/doubled/shot`` (14.8 min, exit 0),
``signoff sim signoff/katabatic.toml shot --corner tt -j 2 --out
build/study/wire_loads/base/shot`` (15.1 min, exit 0).
