==========================
Katabatic-clock datasheet
==========================

Katabatic-clock is an integer-N charge-pump PLL that multiplies a 250 MHz
reference by N = 10 to 20, giving 2.5 to 5.0 GHz, on ASAP7 low-threshold
FinFETs. A built-in self-test reuses the loop's own pump, filter,
oscillator and divider as a time-to-digital converter, and the same
measurement calibrates the loop gain of each band. The design is
pre-layout: every analog figure comes from the schematics or from the
behavioural model, with ideal resistors and capacitors that follow the
corner and 0.15 fF of wire on every local net of the cells and on every
net of each testbench's top deck.

1 Features
==========

- Output 2.5 to 5.0 GHz in 250 MHz steps from a 250 MHz reference.
- Four-stage pseudo-differential ring with a 32-band capacitor bank and a
  V-to-I fine path, searched in five binary steps at start-up.
- Current-steering charge pump with a replica amplifier and a 16-step
  trim of about 10%, and a 16-times test pump on the same filter.
- Loop gain calibrated in place for each band: bandwidth 7 to 13 MHz and
  phase margin of at least 55° at every corner and N (model bench, CI
  run of 348335b).
- Ring supply from a header whose bias share is filtered at 0.35 MHz or
  below, so the jitter estimate is 3.5 to 4.8 ps rms from 10 kHz to
  100 MHz (model bench, CI run of 348335b).
- Jitter self-test reading REF-to-FB offsets of one to three oscillator
  periods with a resolution of about 4.2 ps a count (model bench, CI run
  of 348335b), into a 64-bin histogram.
- Lock from reset, band search included, in about 2.1 us (lock bench,
  model on block figures from the schematic, CI run of 348335b).
- SystemVerilog control logic with an 8-bit register port, routed by the
  kit's OpenROAD flow.

2 Block diagram
===============

The loop and its self-test path are shown below.

::

   REF ──►┌────────┐ UP,DN ┌──────────────┐  VCTRL  ┌──────────────────┐ CKP ┌─────────┐
          │ kc_pfd ├──────►│ kc_cp        ├───┬────►│ kc_vco           ├──┬─►│ kc_obuf ├─► CKOUT
   FB ───►│ single ├─UPSS─►│ loop pump    │ ┌─┴───┐ │ 4-stage ring,    │  │  └─────────┘
          │ shot,  │  via  │ test pump x16├►│kc_lf│ │ 5-bit band bank, │  │
          │ PHOK   │kc_tsel│ replica amp  │ │ VC1 │ │ V-to-I fine path │  │
          └───▲────┘       └──▲───────▲───┘ └─────┘ └───▲──────────────┘  │
              │ FB     TRIM[3:0]  PRE,VPRE              │ BAND[4:0]       │
              │        ┌───────────────────────────────────────┐ ◄── CKP ─┘
              └────────┤ kc_div: TSPC 2/3 prescaler, P and S    │
                       │ counters, retimed FB, T0P, TDEL, T0ARM │
                       └───────────────────────────────────────┘

kc_tsel passes UPSS to the test pump with TSEL high, in the sample
windows, and T0P with TSEL low, in the calibration windows. kc_bias feeds
kc_cp, kc_vco and VPRE. The logic (kc_logic) runs from REF and drives every
control input of the blocks.

3 Pins
======

The pins of the IP are listed below. The controls between kc_logic and
the analog blocks (BAND, TRIM, P, S, PWREN, BFAST, PFDEN, CPEN, PRE, SSARM,
TSEL, TDEL, T0ARM, FB and PHOK) are internal.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - Pin
     - Width
     - Direction
     - Function
   * - ``VDD``, ``VSS``
     - 1
     - supply
     - 0.70 V ±5%
   * - ``REF``
     - 1
     - in
     - 250 MHz reference, also the logic's clock
   * - ``CKOUT``
     - 1
     - out
     - Output clock, N times REF
   * - ``rstn``
     - 1
     - in
     - Asynchronous reset, active low, released through two flip-flops
   * - ``reg_we``
     - 1
     - in
     - Register write strobe, sampled on the REF rising edge
   * - ``reg_addr``
     - 4
     - in
     - Register address
   * - ``reg_wdata``
     - 8
     - in
     - Register write data
   * - ``reg_rdata``
     - 8
     - out
     - Register read data
   * - ``lock``
     - 1
     - out
     - High while lock is declared
   * - ``flag``
     - 1
     - out
     - High when a band, acquisition or calibration failure is flagged

4 Registers
===========

The register port is synchronous to REF. The register map, the status
bits and the result words are given in Katabatic-clock logic registers,
sections 1 to 4. NDIV (address 0x1) sets N, CTRL (address 0x0) starts a
calibration or a self-test sample, and STATUS (address 0x2) reports lock
and the flags.

5 Operation
===========

5.1 Start-up and band search
----------------------------

PWREN rises when reset is released. The sequencer waits 64 REF cycles for
the bias, then holds VCTRL at VPRE with the loop open and searches the
band in five binary steps, each counting FB over 64 REF cycles. The search
keeps the fastest band whose frequency at VPRE does not exceed N·fref, so
the locked VCTRL lies above VPRE. The loop then closes with the default
trim code 8 and acquires. Lock is declared after 32 REF cycles with PHOK
high. A target that no band reaches is flagged, and an acquisition that
has not locked after 1024 cycles restarts the search once and then holds
with the flag set.

5.2 Calibration
---------------

A calibration compares two windows of 4096 REF cycles with the loop
opened. Before each, the loop locks and holds lock for 256 cycles. In the
first window the test pump fires one pulse one oscillator period wide
(T0), and in the second it fires none. T0ARM rises as the window opens,
and the divider fires the pulse on the second FB rise after it, or on the
third when T0ARM meets the arm latch as it closes. The count starts on the
third FB edge, so every counted cycle follows the pulse. The difference
N_CAL − N0 gives the resolution k_RES = T0/(N_CAL − N0), and the logic
sets TRIM so that the difference meets the target count of the band. A
result beyond the trim range clamps TRIM to the end code and sets the
calibration flag.

5.3 Self-test
-------------

A self-test sample is a pair of adjacent windows, one with the single
shot armed and one without, each opened from a fresh lock. The shot
passes one REF edge and the FB edge after it to the test pump, so the
count difference D reads the REF-to-FB interval. One sample taken right
after calibration gives the zero reading D_SS0, and each later sample
gives Δt = k_RES·(D − D_SS0) into the 64-bin histogram. Leakage and its
drift cancel within each pair.

5.4 Loss of lock
----------------

Loss of lock is declared after 4 cycles with PHOK low, or when the FB
count over 64 REF cycles leaves 64 ± 1. It is judged from the cycle lock
is declared and only while the loop is closed. Loss of lock, a band
change or a new N restarts the search.

6 Electrical characteristics
============================

Every row of the specification is listed in the table of this section,
with its figure at tt, ss and ff, its least margin and the source of the
figure. The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 20

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 125 C
     - +15% and +10%
   * - ff
     - fast
     - 0.735 V
     - −40 C
     - −15% and −10%

.. include:: characteristics.rst

The logic flow runs in CI as the flow bench. In the CI run of commit
348335b it met every row: setup slack 0.276 ns at the slow corner, hold
slack 0.020 ns at the fast corner and no routing violation, with a 5%
derate (layout of the logic, 3348 cells).

Random jitter and phase noise are estimates from simulated sensitivities
and device noise: the ring's impulse sensitivity from charge kicks in one
transient, and .noise of the ring at points of its cycle, of the pump and
of the filter resistor, each shaped by the calibrated loop.

The jitter row of the table comes from the ring with its bias filter.
The bias term, the noise on the ring supply VR from the header, the
filter and kc_bias behind it, was 3.37 ps at tt, 2.65 ps at ss and
4.17 ps at ff in the same run, and the filter's own resistor gives most
of it at ff (design notes 38.3).

7 Plots
=======

The oscillator's tuning curves at tt and −40 C are shown below, from the
vco bench in the CI run of commit ae6a2b5 (schematic).

.. image:: plots/tuning.png

The lock transient at tt is shown below, from the loop bench in the CI
run of commit ae6a2b5. The settling run has the oscillator and divider
behavioural, and the ten cycles after the phase step are on transistors,
with the model beside them.

.. image:: plots/lock.png

The phase noise at 4.0 GHz by source at tt is shown below, from the model
bench at tt on commit 8a14b8a (``signoff sim``, not a CI run, with the
same ring, pump and filter as the CI run of 348335b and the same 4.074 ps),
with the ring bias filter in kc_vco. The loop is the model, and the ring and pump
sensitivities and noise come from the schematic. It is an estimate from
simulated sensitivities and device noise.

.. image:: plots/phase_noise.png

The routed logic is shown below (flow bench, CI run of commit 657870f).

.. image:: plots/flow.png

The self-test reading against the width of the test pulse is shown below
for N = 20 at tt, ss and ff, from the model bench in the CI run of commit
348335b. The readings come from the loop model, with the test
charges that the same bench measures on the transistor test pump. The
reading at zero width is the single-shot offset D_SS0, and the slope is
one count for each k_RES.

.. image:: plots/selftest.png

8 Doubled wire loads
====================

Every bench was to be rerun with 0.30 fF of wire on every local net of the
cells and on every net of its top deck, against the locked 0.15 fF. The
doubled side has run at tt for seven benches and at ss for six (commits
e6e1c9b and 01d701b), and the base side is the CI run of commit ae6a2b5,
whose benches differ from them in ways listed in the study, not in the
cells. The rows that moved most are given below, each with its margin in
the row's unit (schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 12 12

   * - Row
     - Corner
     - Limit
     - Base
     - Doubled
     - Margin change
   * - reset overlap (reset_width)
     - ss
     - 40 to 60 ps
     - 58.13 ps
     - 69.3 ps, missed
     - −11.2
   * - reset overlap (reset_width)
     - tt
     - 40 to 60 ps
     - 42.86 ps
     - 50.59 ps
     - +6.6
   * - highest frequency (vco_high)
     - ss, 125 C
     - ≥ 5.0 GHz
     - 7.747 GHz
     - 7.416 GHz
     - −0.33
   * - reference spur (spur)
     - ss
     - ≤ −35 dBc
     - −88.5 dBc
     - −85.2 dBc
     - −3.3
   * - static phase error (static_phase)
     - tt
     - ≤ 25 ps
     - 13.06 ps
     - 13.51 ps
     - −0.45
   * - test charge spread (tp_charge_spread)
     - tt
     - ≤ 2 %
     - 1.40 %
     - 1.57 %
     - −0.17
   * - self-test error (bist_error)
     - tt
     - ≤ 20 %
     - 1.5 %
     - 1.97 %
     - −0.47

The reset overlap is the one row that the doubled load breaks. It is a
chain of gate delays, which grows by about 18% when the wire doubles. The divider bench gave no figures at doubled load, because
the heavier FB edge moves into the window in which its N = 17 case changes
P and S at a fixed time, which the bench refuses. The loop and logic
benches, the arm and model benches at ss and every bench at ff have not
been run at doubled load. The full table is in Katabatic-clock wire-load
study.

9 Not covered
=============

The items below are not covered by this release, and each stands in
``signoff/pending``.

- No analog layout is drawn on ASAP7, so no figure is from an extracted
  layout and no layout fault is planted.
- The detector's reset overlap is 33 ps at ff against 40 ps.
- The oscillator's band bank still spans about 1.7 to 9.1 GHz at tt and
  125 C (vco bench, CI run of 64d5f52). A re-centred bank meets every
  oscillator row but has not been run in the loop.
- Every block's shortest bench has run at the four crossings. With fast
  transistors and slow passives the reset overlap is 33.7 ps, as at ff.
  The model bench has not run at the crossings.
- Mismatch is run in the pump bench only. The default pump current
  spreads by up to 64% at tt and 78% at ff over its ten seeds against
  13%, and the model calibrates with the worst seed's current at ss and
  ff, where the ff seed stops at code 0 with the calibration flag.
- In the CI run of 348335b the whole sign-off run took 155.0
  CPU-minutes and 23 minutes of wall time on 8 cores, within the 200 and
  30 aimed at, and every bench was within its budget. The divider bench
  at ff took 4.1 CPU-minutes against 4 in the CI run of 01fb6a4, of the
  same design, so its budget is not yet held reliably.
