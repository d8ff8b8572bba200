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
