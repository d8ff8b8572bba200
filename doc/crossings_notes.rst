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
