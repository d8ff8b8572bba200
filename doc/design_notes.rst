==============================
Katabatic-clock design notes
==============================

Each note records a design failure met while the first cut was built, with
its cause and the fix that was taken. The notes are grouped by block.

1 Detector and test select
==========================

1.1 Simulator stall at ff
-------------------------

The first flip-flops of kc_pfd used transmission gates. At ff (−40 C)
ngspice stopped with "Timestep too small", and a lone NAND2 of two fins
showed the same stall. The cause inside the simulator was not found;
turning off the model card's gate tunnelling or GIDL did not help. The
flip-flops are now built from NAND gates only, and the shot bench retries a
failed run with more operating-point iterations, then a 3 ps step limit,
then gear integration. At ff the bench starts on the 3 ps rung.

1.2 Lock window too wide at ss
------------------------------

The extra 100 ps of the PHOK window was first made of capacitor-loaded
inverters. The window then grew 1.45 times from tt to ss, and PHOK read high
with FB 150 ps late. The extra delay is now made of RC stages, whose ideal
resistors and capacitors spread less over corners than gate delay.

1.3 Reset width at ff
---------------------

The reset overlap spreads 1.76 to 1 from ff to ss, and even a pure RC delay
spreads 1.65 to 1 under these corners, more than the 1.5 to 1 that a 40 to
60 ps window allows. The path is sized to meet ss, so ff gives 33 ps. The
row stays open in signoff/pending with that figure. The dead-zone check
still passes at ff.

1.4 Operating point at ff
-------------------------

The operating point of the detector fails at ff with the default iteration
limit. Raising the limit at every corner tripled the CPU time at tt, so the
higher limit is used only on a retry.

2 Charge pump
=============

2.1 Net named GND
-----------------

ngspice treats a node named GND as ground. A net of that name in the test
pump's dummy path grounded its gates and stuck the follower at the rail.
The net was renamed.

2.2 PMOS-only steering switches
-------------------------------

At an output of 0.2 to 0.5 V a PMOS switch has only 0.2 to 0.5 V of gate
drive and could not pass 270 uA. The inner node rose and the off switch
leaked 8.6 nA at ss. The steering switches are now transmission gates, 96
plus 96 fins in the test pump and 8 plus 8 in the loop pump.

2.3 Switch crossover
--------------------

With complementary gate drives both transmission gates were weak at the
crossover. The inner node spiked to 0.58 V and dumped about 2 fC a pulse,
so the test charge spread by 4%. Each gate type now has its own driver,
and the follower input is sampled only while the pump is idle. The spread
is 0.7%.

2.4 Follower sensing the dummy node
-----------------------------------

The idle test pump's follower first sensed the dummy node, so the off gate
to TPOUT saw 20 to 30 mV and leaked 5.4 nA at ss. The follower now senses
the source node through a hold switch, and the leakage is 0.59 nA.

2.5 Replica amplifier offset
----------------------------

The replica amplifier's output sat below its tail node at an output of
0.5 V, giving a 48 mV offset at ss. A longer DN sink raises its bias to
about 0.4 V, and the offset is now 2 mV.

2.6 Miller charge of the test pump
----------------------------------

The drain ramp of the 544-fin test pump device coupled onto its gate and
cut the current by 1 to 1.5% over a 4·T0 pulse. A 4 pF capacitor from the
gate to VDD holds it.

3 Divider
=========

3.1 No DC operating point
-------------------------

gmin and source stepping both fail on the divider, because of the floating
TSPC nodes and the latches. Every divider run starts from zero node
voltages with the supplies ramped, and the bench ignores edges before
RSTN is released.

3.2 FB glitch from TDEL
-----------------------

A TDEL rise just after an FB fall made a runt one CK period wide on FB. The
output multiplexer switched from the first retiming flip-flop, already
low, to the second, still high. TDEL now passes a latch that is open only
while both flip-flops are low.

3.3 TDEL delay error
--------------------

The TDEL delay was 4.7 ps off one CK period at tt, against 5 ps allowed,
because only the second retiming flip-flop drove the T0P gate. A dummy
inverter of the same size on the first brought the error to 1.3 ps.

3.4 T0P one FB cycle late
-------------------------

The first arm design sampled T0ARM on the second retiming flip-flop, which
put the pulse at the second FB edge after T0ARM. A latch open only while
both retiming flip-flops are low now arms the first FB edge, and the enable
never changes inside a pulse.

4 Model
=======

4.1 Flip-flop delays of XSPICE
------------------------------

XSPICE d_dff has its own 1 ns rise and fall delays beside its clock delay,
so both behavioural flip-flops fired 1 ns late. Every delay is now given.

4.2 Leakage of the behavioural test pump
----------------------------------------

A tanh switch tail let the idle behavioural test pump leak 12 nA into VC1,
giving 3 ps of static phase error. The switches are now clipped ramps,
which also cut the model's CPU time by about 1.5 times.

4.3 Oscillator parameters on a model card
-----------------------------------------

An OSDI model card inside a subcircuit gave every instance the default
values, so the oscillator stayed at 4 GHz at N = 10 and the loop never
locked. The oscillator's parameters are instance parameters.

4.4 Divider start in the operating point
----------------------------------------

Newton iterations at the operating point swung CK through the threshold
and added counts, so the first FB edge moved by two CK periods. The
behavioural divider and detector read sense nodes that are held low until
the transient starts.

4.5 Oscillator with the divider in one phase
--------------------------------------------

The oscillator-and-divider module of the settling run computed its
enable as V(en)/V(vdd). In the first Newton iteration V(vdd) is zero, the
output became NaN and neither the operating point nor a start from zero
recovered. The divisor is now bounded below.

5 Loop
======

5.1 Duplicate instance name
---------------------------

The kit inverter driving TSEL and the kc_tsel block were both named Xtsel
in the top deck, and ngspice stopped with "device already exists". The
control drivers are now named Xd followed by the control.

5.2 No operating point for the whole loop
-----------------------------------------

The whole transistor loop has no DC operating point, for the same floating
TSPC nodes as the divider. Every run of the top deck starts from zero node
voltages with the filter preset by initial conditions, and the ring is held
in its forced state by PWREN for the first 0.1 ns.

5.3 Mixed XSPICE and transistor settling run
--------------------------------------------

The first settling run used the XSPICE divider with transistor detector
and pump. XSPICE devices force the transient tolerance trtol to 1, the run
took about ten Newton iterations a step and stopped with "Timestep too
small". The settling run now uses a Verilog-A oscillator with the divider
in its phase, which puts out FB alone, and the XSPICE divider stays in the
all-behavioural model.

5.4 First reference edge of a run from zero
-------------------------------------------

Started from zero node voltages, the kit inverter pair on REF gives a
rising glitch in the first picoseconds, which the bench first took for a
reference edge. Reference edges are counted only after the source's first
edge.

5.5 Supply left out of the initial conditions
---------------------------------------------

A run that starts from initial conditions sets every capacitor from the
node voltages it is given, and takes any node that has none as 0 V. The
pump's 4 pF gate capacitor to VDD was therefore set up with VDD at 0 V, and
its gate rose to 1.13 V when the supply came in, so the UP source stayed
off and the first settling run drifted away from lock. VDD is now among the
initial conditions, together with the pump and bias nodes from their own
operating point.

5.6 Oscillator output without steps of its own
----------------------------------------------

A behavioural FB output carries no charge, so nothing shortens the time
step ahead of its edges. With a step limit above 5 ps an edge landed
inside one step, the detector's Newton solve failed and the run stopped
with "Timestep too small". The oscillator-and-divider module bounds the
step near each FB crossing, and the settling run keeps a 5 ps limit.

5.7 Retry that never fired
--------------------------

At ff the settling run stalls at 5 ps steps, and the bench is meant to run
it again with a tighter limit. The retry first looked for "Timestep too
small" in the bench's own error message, which only said that ngspice had
exited abnormally, so the bench stopped at ff. The retry now reads the
ngspice log. The settling deck at ff runs cleanly at a 2 ps limit.

6 Oscillator and bias
=====================

The notes below come from the oscillator bench runs at tt, ss and ff.

6.1 Stage-1 enables too small
-----------------------------

The ring stayed in its forced state after PWREN rose, because the gating
devices of the first stage were too weak to release it. They are now sized
at twice the stage inverter, which also removed floating nodes.

6.2 Floating band units
-----------------------

An unselected capacitor unit floated, and its switch conducted on the
negative swing, so band 0 ran near 5 GHz. Unselected units are now held at
VDD through 1 MOhm, written 1meg because "1M" is 1 milliohm in SPICE.

6.3 Output buffer trip point
----------------------------

The ring swings only from 0 to about 0.45 V, below the trip point of a plain
inverter at ff, so CKP stuck. CKP and CKN now come from AC-coupled,
self-biased inverters.

6.4 Bias temperature drift
--------------------------

A purely PTAT bias gave 66% more current at ff and 125 C and moved the
lowest frequency to 3.3 GHz. A VGS/R share now flattens the current to
within −3 and +5% at tt.

6.5 Fine window at ss
---------------------

At 0.665 V the ring's header ran out of headroom and the fine window
covered only 12% at ss and 125 C. The header is now a 32 to 800 fin mirror
at 80 nm, and the fine path's degeneration was cut from 18 to 14 kOhm,
which also raised the band overlap at ss and 125 C from 3.9% to 7.2%.

6.6 Step limit on the kit inverters
-----------------------------------

Trapezoidal steps above 3 ps stopped with "Timestep too small" on the
parasitic networks of the kit inverters, and the stopped ring has no
operating point. The oscillator bench caps the step at 2.5 ps, starts the
sweep from preset initial conditions and the start-up run from zero.

7 Arm bench
===========

7.1 Pump bias from zero
-----------------------

Started from zero node voltages, the test pump's replica loop had not
settled by the T0P pulse, and VC1 fell instead of rising. The bench now
loads the operating point of bias, pump and select as initial conditions,
with VDD and every control net among them, for the reason given in 5.5.

7.2 Stall at ff
---------------

At ff and −40 C the clock input node stalled the solver at 4 and 5 ps
steps, with gear too. The arm bench runs ff at a 3 ps limit.

8 Logic
=======

8.1 Writes lost after reset
---------------------------

The register host wrote N on the first REF edge after reset release, while
the logic's reset synchroniser still held every register in reset. The
write was lost and the loop searched for the reset N of 16 whatever N was
asked for. The host now waits three REF edges after the release, and the
register map states that writes in the first two cycles are lost.

8.2 Co-simulator hang on a missing file
---------------------------------------

When d_cosim is given a compiled file name that does not exist, ngspice
prints the load error, runs the transient with idle outputs and then, in
about one run of three, never exits. The logic bench runs its d_cosim
decks with standard input closed and a time-out, and reads the log for
the load error before it reports a time-out, so the reason given is the
missing file.

9 Pump trim
===========

Calibration sets TRIM so that Q = Ip·Kvco/(N·C) meets Q* = 9.54e14 s⁻²,
with C = (3.0 pF + 100 fF)·cscale. The pump target of a band is therefore
Ip = Q*·C·N/Kvco. The band is the fastest whose frequency at VPRE does not
exceed N·fref, and Kvco is its mean gain over the fine window. The code is
the one nearest the target on a log scale, which is also the rule of the
loop bench.

9.1 Trim range short at ss and ff
---------------------------------

The first cut placed the tt target at code 2 (9.2 uA), and the ff target
fell below code 0. The oscillator bench gives Kvco/f of 1.07 to 1.23 /V at
tt over the bands in use, 1.27 to 1.44 /V at ff (−40 C) and only 0.67 to
0.86 /V at ss (125 C). The targets therefore run from 7.4 uA at ff to
19.5 uA at ss. The current of each code also follows the bias, to 0.91 of
its tt value at ss and 1.18 at ff. With code 8 on the median tt target
(10.2 uA), every N from 16 up at ss would have needed code 15 or more.

The coarse diode was widened from 8 + 10 to 13 + 16 fins and the VBP
diode narrowed from 28 + 6 to 23 + 5 fins. Every code moved by 0.76 with
the steps kept, and code 8 then gave 12.3 uA at tt. The lowest ff target
lay 5.4% above the midpoint of codes 0 and 1, and the highest ss target
5.3% below the midpoint of codes 14 and 15. Code 8 was about two steps
above the median tt target, which calibration removes. The trim was later
moved two steps down (9.6).

The loop pump current at OUT = 0.35 V of every code after this change is
listed below in uA, from the pump_codes bench at each corner. The steps
lay between 9.4 and 10.8% and the range was 4.06:1 at ss, 4.20:1 at tt
and 4.24:1 at ff.

====  ======  ======  ======
code    tt      ss      ff
====  ======  ======  ======
   0    5.72    5.30    6.71
   1    6.28    5.81    7.37
   2    6.93    6.38    8.14
   3    7.61    7.00    8.93
   4    8.43    7.74    9.90
   5    9.25    8.49   10.87
   6   10.22    9.33   12.01
   7   11.21   10.23   13.18
   8   12.31   11.22   14.48
   9   13.51   12.30   15.90
  10   14.92   13.53   17.57
  11   16.37   14.82   19.29
  12   18.10   16.32   21.35
  13   19.86   17.87   23.45
  14   21.92   19.65   25.89
  15   24.04   21.50   28.43
====  ======  ======  ======

9.2 Calibrated code for every N
-------------------------------

The band and its gain for every N come from the oscillator bench at the
corner's own temperature, read at the measured VPRE (0.236 V at tt,
0.219 V at ss, 0.251 V at ff). They are listed below.

=====  ======  ======  ======  ======  ======  ======
       band                    Kvco (GHz/V)
-----  ----------------------  ----------------------
N       tt      ss      ff      tt      ss      ff
=====  ======  ======  ======  ======  ======  ======
10         18      14      26    3.08    2.16    3.51
11         16      12      22    3.36    2.29    3.95
12         14      10      20    3.61    2.57    4.15
13         12       9      18    3.90    2.66    4.42
14         11       8      16    4.05    2.81    4.72
15         10       7      14    4.18    2.95    5.01
16          8       6      13    4.66    3.01    5.26
17          8       5      11    4.66    3.23    5.64
18          7       5      10    4.83    3.23    5.84
19          6       4       9    5.08    3.33    6.04
20          5       4       8    5.36    3.33    6.39
=====  ======  ======  ======  ======  ======  ======

The targets and the codes that calibration picks with the trim of 9.1 are
listed below. Every N at every corner calibrates between codes 1 and 14,
so one code is left at each end. The trim of 9.6 moves every code up by
about two, and this prediction then puts ss at code 15 for N = 16 to 20,
but the model bench calibrates in the loop and picks lower codes (9.6).

=====  ======  ======  ======  ======  ======  ======
       target (uA)             code
-----  ----------------------  ----------------------
N       tt      ss      ff      tt      ss      ff
=====  ======  ======  ======  ======  ======  ======
10       9.61   15.07    7.58       5      11       1
11       9.68   15.63    7.41       5      12       1
12       9.83   15.16    7.69       6      11       1
13       9.87   15.90    7.82       6      12       2
14      10.22   16.19    7.90       6      12       2
15      10.61   16.56    7.97       6      12       2
16      10.16   17.28    8.10       6      13       2
17      10.80   17.14    8.02       7      13       2
18      11.03   18.15    8.20       7      13       2
19      11.07   18.54    8.37       7      13       2
20      11.03   19.52    8.34       7      14       2
=====  ======  ======  ======  ======  ======  ======

The bandwidth and phase margin after calibration are listed below. They
are computed from the exact loop gain of benches/lib/loopgain.tcl, with
the calibrated current and the measured Kvco, R = 20 kΩ·rscale,
C1 = 3.0 pF·cscale, C2 = 100 fF·cscale, the detector sampling at 250 MHz
and 0.5 ns of loop delay. They are a calculation, not a model bench run.

=====  ======  ======  ======  ======  ======  ======
       bandwidth (MHz)         phase margin (°)
-----  ----------------------  ----------------------
N       tt      ss      ff      tt      ss      ff
=====  ======  ======  ======  ======  ======  ======
10       9.14   11.43    7.51    64.9    66.7    59.0
11       9.08   12.10    7.66    64.9    66.5    59.3
12       9.81   11.36    7.42    65.3    66.7    58.8
13       9.78   11.90    7.96    65.3    66.5    59.8
14       9.47   11.70    7.89    65.1    66.6    59.7
15       9.14   11.45    7.83    64.9    66.7    59.6
16       9.52   11.99    7.73    65.2    66.5    59.4
17       9.81   12.08    7.79    65.3    66.5    59.5
18       9.62   11.44    7.64    65.2    66.7    59.2
19       9.59   11.21    7.51    65.2    66.7    59.0
20       9.62   11.68    7.54    65.2    66.6    59.0
=====  ======  ======  ======  ======  ======  ======

At the default code 8, before calibration, the same calculation gives
6.9 MHz at ss with N = 20 and 14.1 MHz at ff with N = 11, with the phase
margin at or above 64°.

9.3 Limits of the new range
---------------------------

The UP less DN current at ss reaches 2.3% at code 0 and OUT = 0.50 V, and
1.2% at code 8, against 0.45% at tt. It is 0.46% at code 15, and the
codes used at ss (11 to 14) were not measured apart. At ss the current of
code 15 falls by 13% from OUT = 0.35 V to 0.50 V, because the UP source
runs at 0.63 uA a fin.

The testpump bench works at code 8, which now carries 23% less current,
and its rows at ss moved closer to their limits. A switching charge of
fixed size takes a larger share of a smaller pulse, which may explain it
but was not checked further. The rows of the first cut and of the new trim
are compared below, and every row still holds.

=============================  ======  ==========  ==========  ==========
row                            limit   first cut   new, ss     new, tt
=============================  ======  ==========  ==========  ==========
Ip at code 8 (uA)                        15.04       11.51       12.53
test step error (%)            20          2.21        2.53        1.69
test charge spread (%)         2           1.09        1.47        0.64
highest VC1 or VCTRL (V)       0.50        0.333       0.307       0.340
UP less DN at code 8 (%)       3           0.89        1.17        0.22
idle leakage (nA)              5           0.59        0.86        0.18
=============================  ======  ==========  ==========  ==========

The first cut was run at ss only. The ss corner was run at 125 C and the
ff corner at −40 C, and the other temperature of each corner was not run.

9.4 Trim code lost on a reset
-----------------------------

The first matching deck of the pump_codes bench set the code with alter
and then called reset, which restores every source to its netlist value.
Every run measured code 8 whatever code was asked for. The code is now set
after each reset.

9.5 Stall at ff in the pump_codes bench
---------------------------------------

At ff and −40 C the matching transient stopped with "Timestep too small"
at a UP edge on a kit inverter node, at a 5 ps step. The deck now runs
through the step-limit ladder and completes at 2 ps.

9.6 Codes at the bottom of the trim at ff
-----------------------------------------

The codes of 9.2 were predicted from each band's mean gain over the fine
window. Calibration in the model bench measures the gain where the loop
locks, near VPRE (0.247 V in band 7 at N = 20 at ff), where the ring's gain
is highest. With code 8 at 12.3 uA the model bench calibrated every N to
code 5 at tt, to 9 or 10 at ss and to 0 or 1 at ff. N = 10 to 13 then
reached code 0 at ff with no code to spare, although no calibration flag
was set and every row of the model bench was met there.

The VBP diode was widened from 23 + 5 to 28 + 6 fins, so that the loop pump
(34 fins) mirrors it 1:1 at code 8. The TRIM1 step stays at 34/28, and the
test pump still mirrors 16 times the loop pump. The current of every code
fell by 1.21, two trim steps, and code 8 now gives 10.18 uA at tt.

The loop pump current at OUT = 0.35 V of every code is listed below in uA,
from the pump_codes bench at each corner. The steps lie between 9.5 and
11.1% and the range is 4.06:1 at ss, 4.20:1 at tt and 4.23:1 at ff.

====  ======  ======  ======
code    tt      ss      ff
====  ======  ======  ======
   0    4.73    4.39    5.55
   1    5.19    4.82    6.09
   2    5.72    5.27    6.71
   3    6.28    5.78    7.37
   4    6.97    6.41    8.18
   5    7.65    7.03    8.98
   6    8.43    7.71    9.90
   7    9.25    8.46   10.87
   8   10.18    9.30   11.97
   9   11.17   10.20   13.15
  10   12.31   11.19   14.48
  11   13.51   12.27   15.90
  12   14.97   13.55   17.65
  13   16.43   14.84   19.38
  14   18.10   16.29   21.35
  15   19.86   17.84   23.45
====  ======  ======  ======

The model bench, run at each corner with the new trim, calibrates N = 10
to 20 to the codes listed below. At least two codes are left at each end
of the trim at every corner, and no calibration flag is set.

======  =================================
corner  code for N = 10 to 20
======  =================================
tt      7 7 7 7 7 7 6 7 7 8 8
ss      11 11 12 11 12 12 11 11 11 12 12
ff      2 2 2 2 3 3 3 3 3 3 3
======  =================================

The same runs gave the rows below. From the runs with the trim of 9.1
they moved by less than 0.1 MHz, 0.1° and 0.03 us, and the self-test
error by up to 1.4 points, because calibration sets the loop gain and not
the code.

===========================  ======  ======  ======  ======
row                          limit   tt      ss      ff
===========================  ======  ======  ======  ======
least bandwidth (MHz)        7       9.09    11.16   7.33
largest bandwidth (MHz)      13      9.90    11.99   7.81
least phase margin (°)       55      65.4    67.5    59.0
lock time (us)               4       2.07    2.09    2.04
self-test resolution (ps)    5       4.19    4.16    4.26
self-test error (%)          20      1.5     3.6     2.8
===========================  ======  ======  ======  ======

The testpump bench met every row at the three corners. The test charge
spread rose to 1.54% at tt, 1.70% at ss and 1.28% at ff against 2%, from 0.64%
at tt before, in line with the trend noted in 9.3 for a smaller pump
current. In the loop bench, which picks its own code from the oscillator
gain it measures, the settling run held within 8.07 ps at tt, 5.61 ps at
ss and 8.02 ps at ff over its last 20 cycles. The ten transistor cycles of
that run were cut short by the bench's time-out on a loaded machine
(12.9), so the loop bench's other rows come from the CI run.

10 Model bench
==============

10.1 Co-simulator bound to the monitor
--------------------------------------

The time-stamp monitor compiled beside the logic was first named
kc_cosim_monitor. ngspice then aborted in vpi_scan at the start of every
run. Renamed kc_model_monitor, so that it sorts after kc_logic_cosim, it
runs, so the co-simulator appears to bind to the first root module by name.
Any module compiled beside the logic must keep a name that sorts after it.

10.2 Rejected steps at FB edges
-------------------------------

The phase divider first bounded the step so that one point landed just
before and one just after every FB crossing. ngspice rejects a step that is
longer than the bound found at its own end, so every step that came close
to a crossing was thrown away and the step length restarted from a few
picoseconds, and a fifth of all steps were rejected. The bound now places
one point 1 ps past each rising FB crossing only, and REF falls over 1 ns,
since only its rising edge is timed. A closed loop then takes about 46
points a reference cycle instead of 75.

10.3 Floating VPRE in the pump model
------------------------------------

When PRE was folded into the loop pump's single behavioural source, VPRE
became a sensed pin only, and a bench that left it undriven had no
operating point. The pin now has 1 GOhm to VSS like the other inputs.

10.4 Test pulse read twice
--------------------------

The test pulse select first read UPSS and T0P through bridges and gates
and drove TP from a bridge of its own. Each bridge fires at the first time
point past an edge, so the 250 ps T0 pulse came out up to 8 ps wide, and
calibration at N = 16 read 73 counts where the charge gives 71. TP now
follows the chosen input's own waveform.

10.5 VCTRL within the solver tolerance
--------------------------------------

With the default reltol of 1e-3, VCTRL settled up to 0.3 mV away from the
charge put on the filter, 2% of the 13 mV step of a one-period test pulse
and about 1.5 counts of a window. The scenario decks run at a reltol of
1e-4, at no measurable cost in CPU time.

10.6 Time step stall at TDEL
----------------------------

The phase divider first applied TDEL through a latch on its own phase,
tracking TDEL only away from FB edges. With a switched window a self-test
at N = 10 stopped with "Timestep too small" on the latch 56 us into the
run, and with smooth window sides the shot windows broke into bursts of
hundreds of femtosecond steps, which held one run for minutes. TDEL now
delays only the FB edge that the armed shot captures, inside the detector
model, next to the test offset. FB itself no longer moves with TDEL, which
can change a window's count by at most one.

10.7 Single shot armed before its own FB edge
---------------------------------------------

The logic raises SSARM just after a REF edge. With FB a few picoseconds
late, the shot model took that cycle's FB edge before any REF edge, so UPSS
never rose and every self-test sample read zero. The FB side of the shot
now waits for the REF side, so the shot always spans the next REF edge and
the FB edge after it.

10.8 CPU time over the budget
-----------------------------

The model bench takes about 1550 s of CPU a corner against 600 s, of
which the block runs take about 230 s. The model runs simulate about
830 us in all (eleven calibrations of 37 us and three self-tests of
178 us), and each reference cycle costs about 6.4 ms, so the runs alone
would need about 3.5 times less CPU to fit. The attempts so far are
listed below, each on the calibration run at N = 11 at tt.

- Points at FB edges (10.2): 46 points a cycle instead of 75, kept.
- reltol of 1e-3 in place of 1e-4: 6% more accepted points and 12% more
  CPU, because the steps after each edge grew more slowly. Not kept.
- A profile of the same run: ngspice itself 60%, thread switches of the
  co-simulator in the kernel and the C library 27%, Icarus 3%. About 24
  points a cycle remain while the loop is open, most of them in the
  doubling of the step after the breakpoints of the REF and FB edges.

Moving the logic to Verilator would remove at most the 27% of the thread
switches, and the points after each breakpoint belong to ngspice's own
step control, so neither closes the budget. The row stays open.

11 Step limits of the short benches
===================================

Every transient of the vco, div, shot, testpump and arm benches runs
through the step-limit ladder of the bench library. A run starts at a 2 ps
limit and is repeated at 1 ps, then 0.5 ps, only when its log shows
"Timestep too small". Any other failure stops the bench at once. Each run
logs its CPU time, step count, limit and corner, and each bench closes with
its total. The ladder replaces the local retries and step limits of 1.1,
6.6 and 7.2, that is gear integration, the 3 ps start at ff, the 2.5 ps
cap of the band sweep and the 5 ps steps of the arm bench. Only the raised
operating-point iteration limit of the shot bench stays, at ff alone
(11.2). Clocks and logic levels of the shot, testpump, arm and div benches
come from one driver in the bench library, a source and one or two kit
inverters. Clocks also get 1 kOhm in series, with the wire load on the
node between the resistor and the first inverter.

11.1 Test pump bench out of time
--------------------------------

The pulse runs of the test pump bench used 10 ps steps. At a 2 ps limit
the twelve runs took about 12 minutes, and signoff stopped the bench at
its 10-minute limit with no figures. The bench is now allowed 25 minutes,
and the arm bench 25 minutes for the same reason.

11.2 Shot bench at ff without its retries
-----------------------------------------

With the local retries gone, the first shot run at ff stopped at its first
time step at every rung of the ladder, with "trouble with node
drive_ref_0". Three causes were found by changing one deck line at a time.
The first cut of the driver put 1 kOhm in series with every static level,
and it left the clock input nodes without the wire load that the old deck
had. The operating point at ff also needs more than the default 100
iterations. The driver now puts a resistor on clocks only, always with the
wire load, and the shot bench sets itl1=1000 at ff alone, because the
higher limit costs CPU at tt. The whole shot bench then ran at ff at the
2 ps rung with no stall, and the reset width read 33.0 ps, the open item of
1.3. Even so, the outcome at ff changed with the order of two capacitor
lines in one test deck, so the detector's operating point at ff stays
fragile.

11.3 Analysis time is wall time
-------------------------------

ngspice prints its "Total analysis time" from the wall clock. On a loaded
machine the arm bench reported 885 s of analysis time, while the whole
bench used 646 s of CPU. The ladder now takes the CPU time of each run
from the user and system time of its ngspice process, which bash's times
writes to a .cpu file beside the log.

11.4 Figures at 2 ps and 1 ps
-----------------------------

The figures below are schematic figures at tt, each from one
``signoff sim signoff/katabatic.toml BENCH --corner tt`` run at each limit.
The 1 ps runs used a ladder of 1 ps and 0.5 ps. No run stalled at either
limit. The vco bench runs at −40 and 125 C at every corner, and its rows
give the worse of the two. The div, shot, testpump and arm runs were made
with the first cut of the driver described in 11.2, and the vco bench does
not use the driver. The shot, div, testpump and arm benches were run again
at 2 ps with the final driver. Their figures moved by 0.04 ps and 0.01
percentage points at most.

.. list-table::
   :header-rows: 1
   :widths: 14 28 14 14 14

   * - Bench
     - Figure
     - Limit
     - 2 ps
     - 1 ps
   * - vco
     - ``f_low_ghz``
     - ≤ 2.5 GHz
     - 1.747
     - 1.747
   * - vco
     - ``f_high_ghz``
     - ≥ 5.0 GHz
     - 9.056
     - 9.067
   * - vco
     - ``overlap_min_pct``
     - ≥ 5 %
     - 10.42
     - 10.43
   * - vco
     - ``startup_ok``
     - 1
     - 1
     - 1
   * - vco
     - ``bias_startup_ok``
     - 1
     - 1
     - 1
   * - div
     - ``count_error``
     - 0
     - 0
     - 0
   * - div
     - ``t0p_width_error_ps``
     - ≤ 5 ps
     - 0.56
     - 0.35
   * - div
     - ``t0p_pulses_armed``
     - 1
     - 1
     - 1
   * - div
     - ``t0p_pulses_unarmed``
     - 0
     - 0
     - 0
   * - div
     - ``tdel_error_ps``
     - ≤ 5 ps
     - 1.52
     - 1.54
   * - shot
     - ``upss_error_ps``
     - ≤ 3 ps
     - 0.83
     - 1.07
   * - shot
     - ``phok_lead150``
     - 0
     - 0
     - 0
   * - shot
     - ``phok_lag150``
     - 0
     - 0
     - 0
   * - shot
     - ``phok_lag25``
     - 1
     - 1
     - 1
   * - shot
     - ``reset_width_ps``
     - 40 to 60 ps
     - 43.02
     - 42.92
   * - shot
     - ``deadzone_ok``
     - 1
     - 1
     - 1
   * - testpump
     - ``tp_step_error_pct``
     - ≤ 20 %
     - 2.10
     - 2.17
   * - testpump
     - ``tp_charge_spread_pct``
     - ≤ 2 %
     - 0.82
     - 0.87
   * - testpump
     - ``tp_peak_v``
     - ≤ 0.50 V
     - 0.372
     - 0.372
   * - testpump
     - ``updn_mismatch_pct``
     - ≤ 3 %
     - 0.161
     - 0.161
   * - testpump
     - ``leak_na``
     - ≤ 5 nA
     - 0.177
     - 0.177
   * - arm
     - ``arm_pulses_armed``
     - 1
     - 1
     - 1
   * - arm
     - ``arm_pulses_unarmed``
     - 0
     - 0
     - 0
   * - arm
     - ``arm_charge_error_pct``
     - ≤ 20 %
     - 3.69
     - 3.72

The CPU time of each bench is given below. It is the user time of the
whole bench, ngspice and Tcl together, read by the system's time command,
and was measured while other runs shared the machine. The vco bench covers
both temperatures. The load moved these figures widely. The arm bench took
16.8 CPU-minutes at 2 ps in its rerun with the final driver, against 10.8
in the table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Bench
     - 2 ps, min
     - 1 ps, min
     - 1 ps against 2 ps
   * - vco
     - 19.8
     - 28.6
     - 1.44
   * - div
     - 6.1
     - 9.3
     - 1.52
   * - shot
     - 2.8
     - 5.9
     - 2.06
   * - testpump
     - 13.5
     - 19.6
     - 1.45
   * - arm
     - 10.8
     - 13.8
     - 1.28
   * - All five
     - 53.0
     - 77.2
     - 1.46

At 2 ps the five benches take about 53 CPU-minutes at tt. The band sweep of
the vco bench and the twelve test pulse runs of the testpump bench take the
largest shares. In the test pulse runs and in the 400 ns bias start-up runs
of the vco bench the limit sets nearly every step, since their step counts
equal the run lengths divided by 2 ps.

11.5 Test pump operating points at ff
-------------------------------------

In the first CI run of the re-centred trim, the testpump bench stopped at
ff in its static deck. Plain Newton lost the operating point at trim
code 14 on the PWREN driver's inner node, and every later point of the
deck read nan. The static deck now starts each point with dynamic gmin
stepping (noopiter, with rshunt at 1 TOhm). Rerun at ff, every testpump
row is met (step error 2.47%, charge spread 0.96%, leakage 0.24 nA), and
the static deck at tt gives the same currents as before.

12 Loop bench
=============

The loop bench finds the band, the oscillator gain and the pump code on
the transistor deck, then times a 10 ns slice of the whole deck. At a 2 ps
step limit the slice takes about 170 to 240 s of CPU, so 400 ns would take
two hours or more and the bench uses the two-run form. Every transient
goes through the step-limit ladder. Runs that do not depend on each other
(the fit points, and the settling run with the model beside it) go side by
side, two at most, one thread each. The environment variable KC_LOOP_JOBS
sets another number, and 1 runs them one after the other.

The bench prints a line as each part starts and ends, with the CPU time
so far. The CPU time is that of the bench process and every child it has
waited for, so runs side by side are summed. These lines are in the run
log (``command.log`` in the bench's run folder). ``signoff sim`` prints
them only when the bench ends, and ``make lock`` shows the log as it grows.

12.1 Phase step on transistors
------------------------------

The ten cycles on transistors start from the settling run's lock point
with a phase step of 65 ps, FB lagging. The preset VCTRL comes from the
slice's in-place frequency at the fitted lock voltage, moved by the fitted
gain. The ten-cycle run holds the loop open for its first 10 ns, like the
slice, and the preset's frequency error is measured in place from 6 ns to
the detector enable. The model runs the same ten cycles from the same step
about its own lock point, with its oscillator set to the frequency
measured at the preset.

The agreement figure (step_error_pct) is the largest difference of the
per-cycle corrections e[n] − e[n+1] over the first four cycles after the
step, as a share of the transistor correction. The corrections do not
depend on the lock point. The model's comparison with the whole settling
run is printed beside it as settling_error_pct, the largest difference as
a share of the 100 ps step.

12.2 Resolution of the agreement figure
---------------------------------------

The first correction after a step scales exactly with the loop gain
Ip·Kvco/N, and the later ones less, because a stronger loop leaves less
error for them. A loop gain 13% off therefore reads 13% and passes the
specification's 20%, while a gain 30% off fails it. The known-answer test
keeps the two 13% cases as listed misses.

12.3 Figures at 1 ps and 2 ps
-----------------------------

The table below sets the loop bench's figures and CPU times at the old
1 ps step limit against those at the 2 ps limit now. The 1 ps column is
the first cut's run at tt, whose settling run had a 5 ps limit and whose
agreement figure compared the model with the settling run. The 2 ps
columns are ``signoff sim signoff/katabatic.toml loop`` at tt and ff,
with KC_LOOP_JOBS=1 because the machine was shared, and with the pump
trim of the first cut (code 1 at tt, code 0 at ff). No run stalled at
2 ps, at ff either.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 14 14

   * - Figure
     - Limit
     - tt, 1 ps
     - tt, 2 ps
     - ff, 2 ps
   * - lock_error_ps
     - ≤ 25
     - 15.3
     - 19.7
     - 19.3
   * - count_error
     - 0
     - 0
     - 0
     - 0
   * - wrong_corrections
     - 0
     - 0
     - 0
     - 0
   * - power_mw
     - ≤ 15
     - 0.77
     - 0.77
     - 0.92
   * - step_error_pct
     - ≤ 20
     - 6.5
     - 16.2
     - 10.9
   * - settling_error_pct
     - none
     - not printed
     - 5.9
     - 6.0
   * - preset frequency error
     - 0.03%
     - not measured
     - +0.024%
     - −0.006%
   * - slice of 10 ns, CPU
     -
     - 339 s
     - 165 s
     - 167 s
   * - ten cycles, CPU
     -
     - 1858 s
     - 1027 s
     - 1102 s
   * - loop bench, CPU
     - 1800 s
     - 45 to 55 min
     - 1994 s
     - 2062 s

A later run at tt with the re-centred trim (code 4, 8.54 uA) and the fit
points side by side gave lock_error_ps 19.05, count_error 0,
wrong_corrections 0, power_mw 0.77, step_error_pct 15.9 and a preset
error of +0.024%, in 1881 s of CPU (slice 153 s, settling run 697 s, ten
cycles 968 s).

The lock error rose from 15.3 to 19.7 ps with the settling run's step
limit (18.3 ps at 2 ps with trim code 2) and with trim code 1, which the
refitted gain selects. The ten cycles include an open
lead-in of 11 ns, against 7 ns in the first cut.

The CPU time of each part at the 2 ps limit is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Part
     - tt
     - ff
   * - Band search, five oscillator runs
     - 31 s
     - 33 s
   * - Oscillator fit, two runs
     - 15 s
     - 17 s
   * - Pump code, five operating points
     - 5 s
     - 5 s
   * - Slice
     - 166 s
     - 168 s
   * - Settling run and model
     - 746 s
     - 733 s
   * - Ten cycles
     - 1027 s
     - 1102 s
   * - Model ten cycles
     - 4 s
     - 3 s
   * - Loop bench
     - 1994 s
     - 2062 s

12.4 Drift of the band bank
---------------------------

The first runs of the phase step gave transistor corrections of only 0.64
times the model's, and step_error_pct read 107% at tt. With the loop
open, the ring's frequency was still falling by about 0.025% a nanosecond
from 6 to 10 ns. Every band-bank unit is held through 1 MOhm, so its node,
which started from 0 V, settles with a time constant of up to 37 ns. The
pump spent its corrections on that drift. The runs now start every unit
at its settled level (VSS when selected, VDD when not). The drift over the
same window is now about +0.01% a nanosecond, and the agreement figure is
16.2% at tt.

12.5 Count window on a CK edge
------------------------------

count_error read 1 at tt, with 17 and 16 CK edges in adjacent cycles. In
lock FB lags REF by about the divider's own delay, so a CK edge lies
within a few picoseconds of every REF edge and can fall on either side.
The count now moves every cycle boundary by the same amount, to the
middle of the CK period after the CK edge nearest the REF edges.

12.6 CPU time over the budget
-----------------------------

The loop bench takes about 2000 s of CPU a corner against 1800 s. At 2 ps
the settling run needs about 88,000 steps of the detector and pump at
8 ms a step, against about 480 s at the 5 ps limit it had before, and
the ten cycles take about 1000 s. The drivers of blocks that a run leaves
out are dropped with them (17% less on the settling deck), the separate
preset check is folded into the ten-cycle run, and the pump code is found
by bisection. The budget is still missed by 11% at tt and 15% at ff (5% at tt in the
later run).
CPU time also depends on the load of the machine: the same slice took
165 s and 239 s on two runs.

12.7 Wrong-way correction at ss
-------------------------------

In the first CI run of the phase step, the ten cycles at ss gave one
wrong-way correction. The error fell from 59.3 ps through the lock point
and cycle 6 read −4.31 ps with a charge of −0.013 fC, while the lock point
taken from the settling run was −6.31 ps. That lock point comes from a
loop whose oscillator and divider are behavioural. The transistor loop's
own zero-charge error, where a straight line through the ten cycles'
charges against their errors crosses zero, is −3.33 ps, so cycle 6 lay
between the two points, where either sign is right. A cycle is now judged
wrong only when its charge opposes both points. Where the charges do not
rise along a line with the error (r² below 0.9, or a falling line, as with
a swapped pump) the settling run's lock point alone is used. Recomputed on
the same transistor run, ss gives no wrong-way correction and tt none.

12.8 Settling run too short at ff
---------------------------------

In the first CI run of the re-centred trim, the ff settling run gave a
lock error of 26.76 ps against 25 ps. Calibration places the ff loop near
7.3 MHz, the slowest of the three corners, and the loop bench's own code
choice gives 6.8 uA there. The error after the 100 ps step overshot to
−27.4 ps at cycle 19 and was still recovering at −8.6 ps in cycle 40, so
the last 20 of 40 cycles described the overshoot and not the lock. The
settling run now lasts 240 ns (60 cycles) at every corner, and the loop
bench's time-out is 90 minutes. The same ff settling deck, run by hand to
240 ns, gives 8.0 ps over the last 20 cycles and a lock point of −5.45 ps,
near the model's −5.38 ps. The CI run of this change met every loop row
at tt, ss and ff.

12.9 Runs ended by a loaded machine
-----------------------------------

The time-outs of single ngspice runs were first counted in wall time. With
the loop, model, testpump and arm benches run at every corner beside other
simulations, about 20 processes shared 8 cores. The testpump pulse runs
then ended at their 1800 s time-out with about 600 s of CPU used, and the
loop bench ended at its 90 minutes during the ten transistor cycles,
although neither run had stalled. Each run's limit is now in CPU seconds
(ulimit), with four times as long and a minute in wall time as a
backstop for a hung co-simulator, which uses no CPU. The loop bench's own
time-out in the sign-off configuration is 120 minutes.

12.10 Missing co-simulator file after the CPU limit
---------------------------------------------------

The first CI run after the CPU limit of 12.9 failed in the unit tests.
The bench library's test of a deck whose d_cosim file is missing ran out
of the 300 s that a test file is given. With that file missing, ngspice
hangs without using CPU, so the run no longer ended at its 60 s limit but
at the wall backstop of 300 s. In the working tree the same deck did not
hang and the test passed, while in the clean clone with an empty home
folder it hung every time it was run. Every d_cosim file named
in a deck is now looked for beside the deck before ngspice starts, and a
missing one stops the run at once with its name.

13 Pump bench
=============

The pump bench holds kc_pfd, kc_cp, kc_tsel, kc_lf and kc_bias at lock at
4.0 GHz and N = 16, with no oscillator in the deck. FB is a 250 MHz clock
whose offset to REF is set cycle by cycle, and the static phase error is
the offset at which the net charge into the filter over one reference
cycle is zero. The bench finds the oscillator band and gain at the corner
on its own short runs of kc_vco.

13.1 Ten seeds inside the CPU budget
------------------------------------

At the 2 ps step limit the deck of about 400 devices costs about 6 s of CPU
for each simulated nanosecond at tt, so two cycles for each of ten seeds
would take about 500 s of the 600 s budget on their own. Each seed now runs
a single cycle from its own operating point, at the nominal zero-charge
offset. Its charge is small there, and the seed's own slope is the
nominal slope scaled by the seed's UP current from an operating point.
The nominal lock run takes two cycles, and its first cycle lies within
0.31 ps of its second at tt and within 0.01 ps at ss.

13.2 Operating point of the seeds
---------------------------------

Dynamic gmin stepping took about 8 s for the operating point of every
transient, a fifth of a seed's cost. The lock run now starts from a
nodeset taken from the nominal operating point, with VCTRL and VC1 held
at the lock voltage by sources. The first nodeset came from a plain
operating point of the transient deck, which leaves the filter floating,
and at ff that point had the replica amplifier latched with the dummy node
near VSS. At ff one seed then lost its pump operating point on a driver
node, which 1 TOhm on every node (0.3 pA) mends, and three seeds found no
operating point for their lock run. Seed 2 converged only by plain Newton
from the nominal nodeset with 1000 iterations, seed 6 only by gmin
stepping from that nodeset or by Newton with ngspice's own stepping turned
off, and seed 4 only by gmin stepping without the nodeset. A failed
fallback of ngspice took up to 200 s. Each seed now finds its own
operating point at lock by Newton alone, then by gmin stepping without and
with the nodeset, and its transient starts from that point. This order
has not yet run through all ten seeds at every corner.

13.3 Pump current under mismatch
--------------------------------

Over the ten seeds the UP current at the default code spreads from 6.2 to
16.9 uA at tt (10.3 uA nominal) and from 6.5 to 14.1 uA at ss. The static
phase error stays within the limit, because the replica amplifier holds DN
to UP in each seed. Calibration sets the code for each band, but the loop
runs from the default code during acquisition, and the lock time row is
judged on the model with the nominal current. The pump bench now prints
the largest deviation as the row ip8_spread, and the model bench
calibrates at ss and ff with the worst seed's current. Section 39 gives
the sigma budget behind the spread and the sizes tried against it.

13.4 Replica amplifier inputs swapped
-------------------------------------

The planted slip tests/faults/replica_inputs_swapped.patch swaps the gates
of the replica amplifier's input pair in kc_cp, which turns its loop
positive. At tt the pump bench then reads a net charge of −2.8 fC at
+12 ps and −3.8 fC at −12 ps, a nominal zero-charge offset of +83.7 ps
extrapolated, a static phase error of 200.1 ps and a spur of −23.5 dBc.
The charge is far from a straight line in the offset there, so these
figures are extrapolations, but the nominal charge stays negative from
−12 to +84 ps, so the true offset lies beyond +84 ps.

The slip is no longer planted, because the pump bench that shows it is
not among the shortest benches (section 35.2).

13.5 Time-out under load
------------------------

One ff run was stopped by the bench's 30-minute limit during its seed
runs, with the machine at a load average near 30 on 8 cores. The limit is
now 60 minutes.

14 Jitter estimate
==================

The model bench estimates the integrated jitter at 4.0 GHz (N = 16) from
simulated sensitivities and device noise, because ngspice devices are
silent in a transient. The transistor ring runs in the band and at the
lock voltage that calibration found at the corner. Thirty charge kicks of
1 fC into OP3, one kick of 2 fC and six kicks of 10 fC into VR give the
impulse sensitivity of a ring node and of VR. The other seven ring nodes
take the sensitivity of OP3 shifted in phase, since the four stages are
alike apart from the enable devices of stage 1. The ring is then frozen at
16 points of one cycle, and .noise gives the current noise into OP3 and
into VR at each point. The ring devices between VR and a node are counted
in both, which overstates their share a little. The pump's output noise
comes from .noise with UP and DN both on and OUT held at the lock voltage,
scaled by the reset overlap over the reference period. The filter resistor
is taken as 4kTR at the corner, and the reference as −150 dBc/Hz flat. The
calibrated loop of N = 16 shapes each source, and the sum is integrated
from 10 kHz to 100 MHz. The kick run uses the 2 ps step limit. At tt, in
band 8 at 0.2601 V, a run at 1 ps gave the same rms and mean sensitivity
(0.212 and 0.120) and the same free-running phase noise within 0.1 dB, for
129.5 s of CPU against 71.8 s.

14.1 Start-up drift in the kick run
-----------------------------------

The first fit of the kick run took one period for the whole run, and read
a sensitivity near −6 at every phase. The ring's period still creeps
after start-up (249.80 ps at 1.7 ns, 249.99 ps at 3.7 ns and 250.14 ps
at 30 ns at tt), because VR settles slowly on its 300 fF. The crossings
before the first kick also took in the first cycles of the start-up.
The window before the first kick is now no longer than the others, and
the fit takes a cubic drift of the period with an offset for each window
between kicks. Two kicks about 0.005 of a cycle apart now read within
0.02 of each other.

14.2 VR kicks settle over three periods
---------------------------------------

A 10 fC kick into VR shortens the next three periods by 7.5, 1.1 and
0.15 ps, while a kick into a ring node has settled one period later. The
VR kicks are therefore spaced 4.618 periods apart and skip three periods
before their crossings are used, and the node kicks are spaced 2.618
periods apart and skip one. The window after the last node kick first
ran on into the VR kicks, and the doubled kick read 65% of the largest
sensitivity away from its neighbours. The node kicks now use only the
crossings before the first VR kick, and the doubled kick reads within 2%.

14.3 Noise analysis with no AC input
------------------------------------

ngspice runs no noise analysis when the input source named on the noise
line has no AC value. It writes no spectrum and prints "no simulations
run". Every frozen and pump deck gives its input source AC 1, and a
missing spectrum stops the bench.

14.4 Oscillator noise over the budget
-------------------------------------

The estimate misses the 5 ps of the specification at every corner, and
the oscillator gives nearly all of it. The ring ran in band 8 at 0.260 V
with trim code 6 at tt, band 6 at 0.272 V with code 11 at ss, and band 12
at 0.273 V with code 3 at ff. The sources are compared with the plan's
budget below, in ps, from the CI run of the merged bench. An earlier ss
run, made before the last changes to the pump deck, read 2.49 ps for the
pump and 9.20 ps in all. The cause of that difference has not been
traced.

=================  ======  ======  ======  ======
source             budget  tt      ss      ff
=================  ======  ======  ======  ======
oscillator         1.5     11.47   8.75    12.62
pump               0.8     0.62    1.49    0.58
filter resistor    0.7     1.64    1.39    1.62
reference          0.2     0.13    0.14    0.12
total              1.9     11.61   8.98    12.74
=================  ======  ======  ======  ======

At tt the free-running ring reads −66.4 dBc/Hz at 1 MHz, and nearly all of
it comes through VR. The eight ring nodes alone give −84.8 dBc/Hz there,
and ss and ff are within 1.5 dB of both figures. A 10 fC kick into VR
advances the ring by 10.7 ps, and the header mirrors IBIAS 25 times, so
current noise on IBIAS reaches VR 25 times larger. A one-point run of the
frozen deck at tt in band 10 at 0.35 V, with the noise of each device
listed, put 1.57e-10 A/√Hz into VR at 1 MHz. The devices of kc_bias gave
88% of that power, and the diode of kc_vco most of the rest. The header
itself was not among the largest terms. The loop removes this noise only
below its bandwidth, so the output peaks near 5 MHz at −85 dBc/Hz.

A low-pass filter on the bias current that kc_bias sends to the ring,
placed so that the VCTRL path does not pass through it, removes most of
the VR term above its corner. Section 18 tried it, and section 38
describes the filter now in kc_vco. The resistor term (Kvco 5.36 GHz/V at the lock point at tt,
R = 20 kΩ) is also above its share of the budget at every corner, and
the pump term at ss (2.49 ps) comes from its flicker noise, which gives
−73.2 dBc/Hz at 10 kHz.

14.5 Pump operating point at ff
-------------------------------

The first model bench run at ff stopped at the pump's .noise deck. With
UP and DN both on and OUT held at 0.273 V (code 3), dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating
point all failed. The deck now sets rshunt to 1 TΩ, as the testpump
bench's static deck does, and the same ff deck then converges. At tt the
spectrum at 1 MHz moved by less than 1e-5 of its value.

15 Corner studies
=================

15.1 Operating point at −40 C
-----------------------------

At the slow-and-cold crossing (ss models, 0.665 V, −40 C) the shot,
testpump and pump_codes benches gave no figures. Each stopped at its
first operating point, at every rung of the ladder, with "Timestep too
small" on a node of a bench driver (the inner drain node of the kit
inverter of xdrive_ref_0 in the shot bench and of xdrive_pwren_0 in the
testpump static deck, every node nan in the pump_codes deck). The vco and
div benches, whose runs start from initial conditions or a ramped supply,
met every row there. The shot bench raises the operating-point iteration
limit (itl1=1000) only when the corner is named ff (1.4, 11.2), so a cold
run under the ss corner name goes without it, and the testpump static
deck fails even with gmin stepping (11.5). At ff and −40 C with the slow
corner's resistors and capacitors, the shot bench failed the same way on
drive_ref_0 with itl1=1000 in place, so the raised limit alone is not
enough. No bench or cell was changed. The proposed mend is a nodeset of
every driver output and of the detector's state nodes at their intended
levels in the decks that start from an operating point, with the raised
iteration limit taken from the temperature (at or below 0 C) instead of
the corner name.

15.2 Bench time-out on a loaded machine
---------------------------------------

At the fast, hot, low-supply crossing the testpump bench's test pulse deck
ran out of its 1800 s time-out after 480 s of CPU, because more than 25
simulations shared the 8 cores. The time-out of the bench library counts
wall time, so the load of the machine decides whether a long deck
finishes. The deck was not rerun. Each ngspice run of the bench library
is now limited in CPU seconds, with the wall-time limit of signoff as the
outer bound (12.9).

16 Reset overlap
================

The reset_width row holds the overlap of UP and DN between 40 and 60 ps at
every corner, so the overlap may spread at most 1.5 to 1 from ff to ss.
The first cut gave 33.0 ps at ff, 43.0 ps at tt and 58.4 ps at ss (1.3).
Unless a figure is named as a shot bench figure, it comes from a one-case
deck built like the shot bench's lock_0 case (REF and FB aligned, PFDEN
rising at 0.1 ns, the same drivers, loads and options).

16.1 Gate part of the reset path
--------------------------------

With the 0.5 fF on reset_start removed, the overlap was 30.4 ps at ff,
38.6 ps at tt and 51.3 ps at ss. The flip-flops, the reset gates and the
clear-to-Q path alone therefore leave 8.7 ps of the ss budget and need 9.6
ps more at ff. No delay that grows from ff to ss can close that gap, and
the ideal R and C spread 1.65 to 1 under the corner scales. The added
delay has to be longer at ff than at ss.

On these models the drain current of a low-threshold device at a fixed
gate voltage near 0.3 V hardly moves over the corners, and below that
point it is larger at ss (125 C) than at ff (−40 C). A current set by a
gate held at a fixed fraction of VDD by an ideal divider, whose ratio does
not follow rscale, gives such a delay. The three attempts below use it in
different places. None of them is taken into kc_pfd, which keeps the
first cut (16.7).

16.2 Attempt 1, subthreshold source under both_b
------------------------------------------------

A series nfet was placed in the pull-down of both_b and of the ref_d1 and
fb_d1 replicas, its gate on a divider at k·VDD, and the three 0.5 fF
capacitors were removed. The overlap became nearly flat, but far too long.
The results are listed below.

====  ====  ======  ======  ======
k     fins  ff      tt      ss
====  ====  ======  ======  ======
0.36     8  103.2   104.1   101.5
0.36    32  119.9   109.6   103.4
0.38    24   90.0    91.3    93.2
0.40    16   72.1    78.8    85.4
====  ====  ======  ======  ======

The source's drain capacitance grows with its fins as fast as its current,
and near 0.27 V the current a fin is 10 to 20 times below that of a gate
at VDD. A starved stage with its gate at that level cannot be shorter than
about 50 ps, so this form fell short.

16.3 Attempt 2, mirrored pull-up on reset_start
-----------------------------------------------

An nfet reference of 8 fins with its gate at 0.37 VDD fed a pfet diode of
4 fins, mirrored into a pfet source of 8 fins in series with the
reset_start pull-ups and the ref_d2 and fb_d2 replicas. Through the mirror
the source runs at a gate's current density, while its current still
follows the reference. With the source between the pull-ups and the output
the overlap was 66.9 ps at tt and 74.6 ps at ss, and with the source above
the pull-ups 48.9 ps at tt and 58.5 ps at ss. At ff neither form had an
operating point, even at itl1=1000, and every node ended at NaN. With the
sources on the replicas alone the ff point was found. This form fell short
for want of an ff figure.

16.4 Attempt 3, mirrored pull-down at the foot of both_b
--------------------------------------------------------

The same reference, now mirrored twice (pfet 1:1, then an nfet diode of 2
fins), feeds an nfet source of 4 fins at the foot of the both_b stack and
of the ref_d1 and fb_d1 replicas (N249 to N251, biased by R7, R8, C10, C11
and N252 to N255). The three 0.5 fF capacitors are gone. The both_b fall
is current limited, and the rest of the reset path is unchanged. With this
form the ff operating point of the lock case was found. The scan below set
k, the reference width, the nfet diode and the source width (fins), with
the pfet mirror at 4 and 4 fins.

====  ========  =====  ======  ======  ======  ======  =====
k     ref fins  diode  source  ff      tt      ss      ss/ff
====  ========  =====  ======  ======  ======  ======  =====
0.37         8      4       8   36.8    44.8    55.7    1.51
0.37         8      4       4   47.6    55.7    63.8    1.34
0.34        16      4       4   48.0    53.2    60.0    1.25
0.34        10      2       4   43.6    49.4    57.7    1.32
0.32        16      2       4   45.1    49.0    56.8    1.26
0.31        22      2       4   45.0    47.9    56.0    1.24
====  ========  =====  ======  ======  ======  ======  =====

The lower k gives the flatter spread. Drawn in the sheet, the new nets
carry their wire loads, which cost about 2.5 ps at ff, and the reference
was narrowed from 22 to 20 fins to centre the window again. The final
sizes are a 138k and 62k divider (0.31 VDD), a 20-fin reference, 4-fin
pfet mirror, a 2-fin nfet diode and 4-fin foot sources, with 20 fF on the
divider node and on the nfet bias.

The shot bench then gave the figures below, each from one
``signoff sim signoff/katabatic.toml shot --corner C`` run. Every other
row of the bench also held at each corner.

==================================  ======  ======  ======  ======
figure                              limit   ff      tt      ss
==================================  ======  ======  ======  ======
reset_width (ps)                    40–60   43.72   47.49   56.18
upss_error (ps)                     3       0.93    0.83    0.90
net UP less DN at −5 ps (ps)                −5.02   −4.90   −4.80
net UP less DN at +5 ps (ps)                 5.23    5.21    5.42
detector power, 250 MHz (uW)                16.3    16.3    20.2
bench CPU (s)                               196.5   189.9   165.6
==================================  ======  ======  ======  ======

The spread is now 1.28 to 1. The PHOK rows (FB 150 ps early or late reads
low, 25 ps late reads high) and the dead-zone row held at every corner.
The bias draws 15.1 uA at ff, 16.8 uA at tt and 23.6 uA at ss at all
times, and the detector's power at 250 MHz rose from 5.4, 4.7 and 4.7 uW
(the phok_lag25 deck of each corner, run again with the first cut's
sheet). In the scan form, a reference of 18 or 27 fins in place of 22
(−18% and +23% of the current) moved the lock case from 45.0 ps to 48.2
and 42.3 ps at ff, and from 56.0 ps to 57.0 and 55.4 ps at ss. With
vt_sigma at 20 mV the 20-fin reference has about 4.5 mV of offset, roughly
15% of its current at tt, and the mirrors add their own. No run with
mismatch was made.

16.5 Operating point of the shot decks at ff
--------------------------------------------

With attempt 3 in place the lock case found its ff operating point, but
the first single-shot deck of the shot bench (clocks high, PFDEN low) did
not. It stalled at the 2 ps and 1 ps rungs, and a rerun by hand ended with
NaN on every node. Tying the gate of the main foot source to VDD removed
the failure, and putting it on any lower node (the divider, either bias)
brought it back. A 1 MOhm resistor across the foot source, moving the
source above the stack and a 24-fin reference did not help, nor did
gmin=1e-14, KLU or the default itl1. rshunt=1e12 did, as in the arm,
pump_codes and testpump benches, so the shot bench run with attempt 3
added it at ff beside itl1=1000. The lock case built like the model bench's reset deck,
which sets neither option, found its ff operating point and gave the same
43.72 ps. The loop and model benches were not run with the new detector.

16.6 Overlap at the crossings
-----------------------------

Attempt 3 meets the three corners because ss is hot and ff is cold, and
the reference current falls steeply with temperature. At one temperature
the old path already spread about 1.5 to 1 (49.9 ps at ss and 33.0 ps at
ff, both at −40 C with their own supply and scales). At a slow or typical
process and −40 C the reference current collapses, and the overlap grows
far past 60 ps. The lock case at the crossings is compared below for the
first cut and attempt 3, in ps. Each run used rshunt (1e12 or 1e10),
itl1=1000 or both, whichever found the operating point.

============================================  =========  =========
process, supply, temperature, R and C scale   first cut  attempt 3
============================================  =========  =========
ss, 0.665 V, −40 C, 1.15 and 1.10             49.9       113.3
tt, 0.70 V, −40 C, 1.00                       39.9       65.5
tt, 0.70 V, 125 C, 1.00                       46.9       45.2
ff, 0.665 V, 125 C, 0.85 and 0.90             42.6       42.0
ff, 0.735 V, 125 C, 0.85 and 0.90             39.0       38.0
ss, 0.665 V, 125 C, 0.85 and 0.90             57.2       56.2
ff, 0.735 V, −40 C, 1.15 and 1.10             33.7       43.8
============================================  =========  =========

Attempt 3 holds against the passives, which no longer sit in the path, and
it matches the first cut when hot, where both miss 40 ps at ff, 0.735 V
and 125 C. It misses the window by 53 ps at slow and cold and by 5.5 ps at
typical and cold, where the first cut was inside or 0.1 ps short. A form
with k at 0.34 (10-fin reference) gave 120.1 ps and 65.9 ps at the same
two points, so a higher k does not help. Because the process spread at one
temperature already equals the window, a fixed reset delay can meet both
the three corners and the crossings only if part of it is longer at a fast
process than at a slow one, and none of the three attempts has such a
part.

A fourth form was tried to cut the process term. The reference gate was
taken from 0.85 of the gate voltage of an 8-fin nfet diode fed through
200k from VDD, so that it follows the threshold. The lock case then gave
36.8 ps at ff, 42.7 ps at tt and 53.8 ps at ss, and 76.4 ps at ss, 0.665 V
and −40 C. By a hand estimate the diode current halves from fast and cold
to slow and cold, and the shift below its gate grows with the threshold,
so the process term stays. This form was not tuned further.

The whole shot bench was also run once at ff, 0.665 V and 125 C, and every
row held (reset_width 42.01 ps, upss_error 1.29 ps, detector power 36.5
uW, 276.4 s of CPU). At ss and −40 C the first single-shot deck ended with
NaN on every node at each rung, so no figure came from it. That bench set
rshunt and itl1=1000 at ff only, and the lock case at that point found its
operating point only with rshunt=1e10.

16.7 Outcome
------------

Attempt 3 is not taken into the product. It meets the row at the three
corners only through the temperatures that the corners pair with each
process, and at slow process and −40 C it gives 113 ps, almost twice the
upper limit, where the first cut stays inside the window. kc_pfd keeps
the first cut, with 33.0 ps at ff, and the reset_width row stays open with
that figure. Three attempts and a fourth form are recorded above. The
process spread of the gate path at one temperature already fills the
40 to 60 ps window, so a fixed delay can meet the row at the corners and
the crossings together only with a part that is longer at a fast process
than at a slow one. Such a part, for example a delay chosen by a code at
start-up, has not been tried.

The row stays in ``signoff/pending`` with the first cut's figure of
33.14 ps at ff (shot bench, CI run of 9f40bcd, schematic). An entry that
named these sections as the row's out-of-reach records in
``signoff/shot.toml`` was refused by the sign-off run of 5fe14a2, which
takes each record as a file, so the row is not yet marked out of reach
there. A delay chosen at start-up would need the overlap itself measured
on the chip, for example by a replica of the reset path timed against
REF, and a trim of about four steps of 5 ps. It is not built.

17 Logic flow
=============

The logic is placed and routed by the kit's stock OpenROAD flow
(``flow/config.mk``) on the low-threshold ASAP7 library. Synthesis maps
against the slow library, and every later step times the slow (0.63 V,
100 C) and fast (0.77 V, 25 C) libraries together, with a 5% derate on
early and late delays. REF is timed at 4 ns and FB at 1 ns. The two
clocks are declared asynchronous, because the window gate reaches the FB
counter through a two-flop synchroniser and the count returns by a
hold-then-read handshake. RSTN and PHOK are not timed, since each enters
a two-flop synchroniser. The stock Yosys reader takes the RTL as it is, so
no read_slang front end is used.

Synthesis gives 7725 cells, 960 of them flip-flops with asynchronous reset,
and 512 of those hold the 64-bin histogram. The core is 2194 um² at 45%
utilisation. The one run of the flow met every row, as listed below.

=====================  ========  ==========================================
Row                    Figure    Worst path
=====================  ========  ==========================================
Setup slack            0.259 ns  FB counter, slow corner
Hold slack             0.019 ns  PHOK synchroniser, fast corner
Routing violations     0         after the router's seventh pass
=====================  ========  ==========================================

17.1 Detailed routing time
--------------------------

No design failure was met. The detailed router is the long step, and the
run took 116 minutes of wall time and 104 minutes of CPU on the shared
machine at two threads, against the 10 to 30 minutes expected. The router
alone took 99 minutes (87 of CPU). Its first pass left 2753 violations,
mostly end-of-line keep-out and spacing on M2 next to cell pins, and its
second pass took 56 minutes of wall time for 25 minutes of CPU and left
396. The global router showed no overflow, so the time is pin access and
machine load rather than congestion. The bench is given 240 minutes, which
is over the whole CI budget of the plan, so the flow is kept out of CI and
run by ``make flow`` until its routing time is brought down.

18 Ring bias noise
==================

Three changes to the ring's supply mirror were tried against the VR term of
the jitter estimate (14.4). Each was measured by the jitter part of the
model bench alone at tt. Those runs held the tt loop of the present design
(band 8, code 6, VCTRL 0.2601 V, Kvco 5.356 GHz/V, Ip 8.41 µA, loop delay
88 ps, reset overlap 42.8 ps) and took 129 to 142 s of CPU each. The
present design gave 11.62 ps in that form, against 11.61 ps from the whole
bench. None of these attempts was taken into the product as it stood.
The filter that kc_vco now holds, with its start-up bypass, is described
in section 38.

18.1 Attempt 1, filtered bias mirror
------------------------------------

The diode and header of kc_vco were split in two. IBIAS from kc_bias feeds
a diode of 8 fins, whose gate reaches a header of 200 fins through 10 kΩ,
with 3 pF from the header gate to VDD. The fine path (N3, N4, R1) feeds its
own diode of 24 fins and a header of 600 fins, so the VCTRL path sees no
added pole. Both mirrors keep the ratio of 25, both diodes keep l = 80 nm,
and both header gates are pulled to VDD while the ring is stopped. The diode that
stands for kc_vco in the bias start-up deck of the vco bench was cut from
32 to 8 fins to match.

The estimate fell to 6.00 ps (oscillator 5.73 ps). The VR group of the
free-running ring moved from −87.0 to −94.7 dBc/Hz at 10 MHz and from
−107.1 to −119.3 dBc/Hz at 100 MHz, while at 1 MHz it stayed at −66.9
dBc/Hz. At the same VCTRL the ring ran at 3.874 GHz in the kick run
against 3.987 GHz before, so the lock voltage and the fitted Kvco would
move, and these were not refitted.

18.2 Attempt 2, lower ratio in the fine mirror
----------------------------------------------

On top of attempt 1 the fine mirror ratio was cut from 25 to 10, to gain
the fine diode's own noise less. The fine diode went to 60 fins, N3 to 20
fins, N4 to 80 fins and R1 to 5.6 kΩ, which keeps the fine gain into VR
and adds about 1.5 times the old fine current. The estimate fell only to
5.84 ps (oscillator 5.57 ps), and VR at 10 MHz to −95.2 dBc/Hz. The fine
diode is therefore not the main remaining source, and the extra current
is not worth the 0.16 ps.

18.3 Attempt 3, lower filter corner
-----------------------------------

Attempt 1 with 40 kΩ in place of 10 kΩ gave 4.54 ps (oscillator 4.18 ps),
the only form under the 5 ps limit, with VR at −97.9 dBc/Hz at 10 MHz and
still −67.0 dBc/Hz at 1 MHz. The noise that remains near 1 MHz is therefore
mostly not from the bias current, and the filter acts between about 2 and 20 MHz, where
the loop no longer removes the ring's noise.

18.4 Settling and tuning
------------------------

The sequencer waits 64 REF cycles (256 ns) after PWREN before the band
search. By hand, the header gate settles with a time constant of the
filter resistor plus the diode's 1/gm (about 3 kΩ at 20 µA) times 3 pF.
This is about 40 ns in attempt 1, which leaves about 0.2% of the bias
share of the ring current at 256 ns. In attempt 3 it is about 130 ns,
which leaves about 14% of that share, so attempt 3 cannot be used without
a means to speed up the start-up, such as a switch across the resistor for
the first part of the wait. That has not been designed. A start-up
transient of attempt 1 (band 8, VCTRL 0.2601 V, 330 ns) ran to the end in
14.7 min of CPU but wrote no data, because the script asked for a node name
that does not exist, so no simulated settling error is given.

The vco bench was run on attempt 1 at tt only. Its figures are listed
below.

================================  =========  ======  ======
figure                            limit      −40 C   125 C
================================  =========  ======  ======
f_low_ghz                         ≤ 2.5      1.464   1.674
f_high_ghz                        ≥ 5.0      9.431   8.882
overlap_min_pct                   ≥ 5        23.99   13.52
startup_ok                        1          0       0
startup_ns                                   10.000  7.010
bias_startup_ok                   1          1       1
kvco_4g_ghz_per_v                            4.786   3.546
vctrl_4g_v                                   0.371   0.324
ivco_4g_ma                                   0.737   0.787
ibias_vco_ua                                 19.30   20.83
================================  =========  ======  ======

The sweeps took 404 s and 365 s of CPU. The band rows hold, but the
vco_startup row fails at both temperatures. At −40 C the ring gave fewer
than ten CKP edges in the 10 ns after PWREN, and at 125 C the last cycles
of the run were more than 10% from the expected frequency. The likely
cause is the filtered share of the header current, which rises with a
time constant near 40 ns, so any bias filter slower than a few ns needs a start-up aid to meet this row as
well. The bench put 4.0 GHz in band 10 at 0.371 V (−40 C) and 0.324 V
(125 C), while the jitter runs above held band 8 at 0.2601 V with the loop
figures of the present design. The ring drew 0.74 to 0.79 mA at 4.0 GHz,
about 0.55 mW at 0.7 V, well inside the 2 mW budget.

18.5 Outcome
------------

Neither sheet is changed. The jitter_rms_ps row stays open with 11.61 ps
at tt. A filtered bias mirror can bring the estimate near or under 5 ps at
tt, but only with a way to start the ring at full current within 10 ns and
to settle the filtered share within 256 ns, for example a switch across
the filter resistor that opens some time after PWREN. The vco bench was
not run at ss or ff, and the model bench was not run as a whole, for any
attempt. Section 38 adds that switch, driven by BFAST.

19 CPU time of the loop and model benches
=========================================

In the CI run of commit fecf392 the loop bench took 2909 s of CPU at tt
against 1800 s, and the model bench about 1790 s against 600 s. Both were
profiled at tt from their own logs, and the changes kept below leave every
run at its conditions: the same decks, step limits, presets and lengths of
everything that a row reads. The CPU times below were taken with 10 to 14
processes on the 8 cores, so the same deck with the same steps varied by up
to 30% from run to run. Step counts are therefore given beside them.

19.1 Loop bench profile
-----------------------

The runs of the loop bench at tt in the CI run of fecf392 are listed below.

=====================================  ===========  ========  ========  ==========
run                                    simulated    steps     CPU (s)   ms a step
=====================================  ===========  ========  ========  ==========
band search, five oscillator runs      5 × 3 ns     5 × 1528  49        6.4
oscillator fit, two oscillator runs    2 × 3 ns     2 × 1528  21        6.9
pump code, four operating points       none         none      9
slice                                  10 ns        5059      233       46
settling run                           247.9 ns     130171    1418      10.9
model beside the settling run          240 ns       137341    12
ten cycles                             53.2 ns      26759     1147      42.9
model ten cycles                       46 ns        26365     3
=====================================  ===========  ========  ========  ==========

Every transient averaged close to 2 ps a step, so its step count is that of
the first rung of the ladder. No run stalled, and none ran finer than the
ladder asks. In the settling run the device loads took 1332 s of the
1570 s that ngspice reported, factoring and solving 116 s, at 2.2
iterations a step, so the BSIM-CMG devices of the detector, pumps and bias
set the cost of a step. ngspice also kept every node of the 1553 equations
at every point, 1.5 GB in the settling run.

The settling run reads 60 REF edges, the last 236 ns after the first, and
ran on to 240 ns. The ten cycles read 11 REF edges, the last 40 ns after
the first, and ran on to 42 ns. The ten-cycle run repeats the slice's open
start from power-up for about 11 ns, with a preset 2.5 mV away. That lead-in
measures the preset's frequency in place, which the model of the agreement
row takes over, so it stays.

19.2 Model bench profile
------------------------

At tt the block runs took 227 s (oscillator 147 s, pump 51 s, divider 26 s,
detector 4 s), the eleven scenario runs 1093 s and the jitter runs 131 s.
The log gave the scenario runs as 1434 s, because it took ngspice's
analysis time, which is wall time (11.3). A calibration run printed its
last figure at 37.2 µs of 48 µs and a self-test at 178.2 µs of 208 µs. The
oscillator stops there, but REF, the bridges and the co-simulator go on,
and the rest of a calibration run held 21% of its accepted points. Every
node was kept, 1.46 GB in a self-test run.

Two savings were looked at and left. A calibration of one band cannot
serve another N in the same band, because N_CAL − N0 is
16·Ip·Kvco·Tc/(C·N²·fref) with Kvco taken at the lock voltage of that N.
At tt N = 18 and 19 both use band 6 and calibrate to codes 7 and 8. Lock
time is read from the self-test runs, which must go on for the self-test,
so there is no run for lock alone to end early.

19.3 Changes kept
-----------------

Each change below is kept. The first two were timed on the settling deck
of the CI run cut to 20 ns, two decks side by side.

1. Only the vectors that a run writes or measures are saved: the table of
   every loop deck, the lock monitor and DONE of the model scenarios, and
   the tables of the oscillator, divider, detector and ring kick runs of
   the model bench. The 20 ns deck gave the same table in 88.3 s against
   91.9 s, and 24 MB against 148 MB.
2. The loop decks use KLU. The 20 ns deck took the same 10540 steps and
   23639 iterations, with VCTRL within 15 nV, in 69.8 s against 72.8 s.
   No loop deck runs .noise, which KLU breaks.
3. A closed run of the loop bench ends 0.5 ns past the last REF edge that
   its rows read: the settling run at 236.5 ns and the ten cycles at
   40.5 ns after the first edge. That holds the FB edge paired with the
   last edge (within 30 ps of it in both runs at tt) and the end of the
   last count window (at most a quarter CK period past it). The rows read
   60 and 11 edges, as before.
4. A model scenario stops when DONE rises above 0.75·vdd, above the level
   that the bridge gives an unknown. The host prints its last figure
   before it raises DONE, and the lock monitor stops counting at DONE, so
   nothing read is lost. A stop prints "pause requested" and "simulation
   interrupted", which the run checks take for an abort, so those two are
   taken out where they follow the stop condition within five lines. The
   calibration deck of N = 11 from the CI run gave the same host lines in
   242787 points against 307306, and 36.8 s against 38.8 s side by side.
5. The scenario runs report the CPU of their .cpu files, no longer the
   analysis time.
6. KC_MODEL_JOBS sets how many runs of the model bench go side by side,
   as KC_LOOP_JOBS does for the loop bench. The runs below used 1 for both
   benches, so that they could run at once within two processes.

19.4 Results
------------

The loop bench was run at tt with ``signoff sim`` and KC_LOOP_JOBS=1. Its
figures against those of the CI run of fecf392 are listed below.

=========================  ==========  ===========
figure or run              CI run      this change
=========================  ==========  ===========
lock_error_ps              8.068       8.068
count_error                0           0
wrong_corrections          0           0
power_mw                   0.7724      0.7724
step_error_pct             16.41       15.29
settling_error_pct         5.8         5.8
lock_point_ps              −5.904      −5.904
preset_error_pct           0.02359     0.02359
band, trim                 8, 6        8, 6
slice, steps and CPU       5059, 233   5059, 180
settling run               130171,     128358,
                           1418 s      1252 s
ten cycles                 26759,      26009,
                           1147 s      974 s
bench CPU                  2909 s      2514 s
=========================  ==========  ===========

Every transistor figure is unchanged, and so are the ten cycles' errors
and charges to the 0.01 ps and 0.001 fC that the log prints. The settling
run now holds 31 MB against 1.5 GB. The slice ran the same 5059 steps in
180 s against 233 s, so about half of the 14% saved may be the machine's
load. The agreement figure moved from 16.41% to 15.29% although the
transistor corrections are the same. KLU moved the fitted f0 and k2 of the
oscillator in their eighth digit, and with them the model's REF delay by
10 fs where the deck rounds it to six digits. The old model deck with only
that 10 fs changed gives the new corrections (13.47, 13.04, 11.02 and
8.95 ps against 13.41, 12.88, 11.05 and 8.83 ps). The model run at a 2 ps
limit therefore carries about 0.15 ps, or about one point of the figure,
of step noise, whatever the change that starts it.

The model bench was run at tt, ss and ff with KC_MODEL_JOBS=1. Every row
was unchanged at every corner (tt: lock_time_us 2.072, kres_ps 4.194,
bist_error_pct 1.52, bw 9.090 to 9.902 MHz, pm_min_deg 65.44,
jitter_rms_ps 11.608; ss: 2.088, 4.161, 3.57, 11.156 to 11.993, 67.45,
8.983; ff: 2.044, 4.262, 2.81, 7.333 to 7.810, 58.99, 12.739). At ss and
ff every host value of the thirteen scenario runs, the two R5 runs
included, was the same as in the CI run. The CPU by part is
given below, in seconds, with the scenario runs from their .cpu files.

=================  =======  =======  =======  =======  =======  =======
part               tt, CI   tt, new  ss, CI   ss, new  ff, CI   ff, new
=================  =======  =======  =======  =======  =======  =======
block runs         226.8    170.6    236.9    200.3    320.7    286.3
scenario runs      1092.5   768.5    1258.8   946.7    1243.9   987.6
jitter runs        130.7    129.4    104.2    93.3     122.3    138.9
sum                1450.0   1068.5   1599.9   1240.3   1686.9   1412.8
=================  =======  =======  =======  =======  =======  =======

The block runs took the same steps, so their change is the machine's load
and the saved vectors. The scenario runs took 5,899,721 accepted points at
tt against 6,924,389. The sums leave out the co-simulator builds and the
Tcl of the bench, about 340 s at tt in the CI run.

19.5 Outcome
------------

The loop bench still takes about 2500 s at tt against 1800 s, and the
model bench about 1100 to 1400 s of simulation against 600 s. The settling
run alone cannot go below about 124,000 steps at the 2 ps rung, about
1200 s at 9 to 11 ms a step, and 12.8 shows that ff needs its 240 ns. The
first cut ran it at a 5 ps limit, with the oscillator and divider
behavioural, in about 480 s. Meeting the loop budget within the present
two-run form needs either a coarser first rung for the settling run or a
cheaper step of the detector, pumps and bias, and neither was tried here.
The model runs still cost about 5 ms of CPU a reference cycle, most of it
in ngspice and the co-simulator's thread switches (10.8). The loop bench
was not run at ss or ff after these changes.
20 Arm sweep
============

The divider bench places T0ARM at four phases of FB: about 24 ps and
6 ps before an FB rise, 5 ps after it, and 780 ps before the next rise
(on the FB fall). Each must give exactly one T0P pulse, one CK period
wide, and none in the following FB cycle.

The first sweep took the first FB rise after RSTN, and at tt the case
24.5 ps before it gave no pulse. The arm history flop (arm2) had come up
high with the supply and is clocked only by the FB-derived armck, which
does not run while RSTN holds the counter, so it still held its power-up
state when arm1 took T0ARM, and the enable arm1·arm2b never rose. A T0ARM
rise inside the first FB cycle after RSTN can therefore be lost. The logic
raises T0ARM only in self-test windows, which open at least 256 REF
cycles after lock, so the product never meets this case. The sweep now
takes the second FB rise, and the cell is unchanged.

At tt the case 24.5 ps before the FB rise gives its one pulse 17.5 ps late
and 18.2 ps short (181.9 ps against the 200 ps CK period). T0ARM then
passes the arm latch in the last picoseconds before it closes, so arm1
and the enable arm1·arm2b rise while the CK-clocked gate already forms
T0P, against the sheet's rule that the enable never changes inside a T0P
pulse. The other three phases give 199.4 ps. In lock T0ARM leaves the
logic on the REF fall and reaches the divider near the FB fall, far from
this case, but in calibration and self-test windows the loop is open and
FB drifts against REF, so a T0ARM rise can land in the latch's last
25 ps or so of each 4 ns FB cycle. A short pulse there moves one reading
by up to 9% of one T0 at N = 20.

The fix is a second armck flop after arm2, with the enable taken as
arm2·arm3b (section 37). The enable now changes only at armck, one CK
period after the FB rise and far from either end of a T0P pulse, and T0P
comes one FB cycle later. With it the case about 24 ps before the FB rise
gives a pulse of 199.2 ps at tt, 198.6 ps at ss and 199.6 ps at ff on
the schematic (div bench, commit 5c9a729), as the other three phases do,
and t0p_phase_width is met at every corner.

21 Logic flow run time
======================

The runs below were made on this machine at ``nice -n 5`` while other
benches kept it at a load of 11 to 16 on 8 cores, so their wall times
are long and only the CPU times compare. Each started from the same
synthesis (7725 cells, of them 960 DFFASRHQNx1, 264 FAx1 and 301 HAxp5).

21.1 Where the time goes
------------------------

A run of the present settings up to global routing took 6.7 minutes of
wall time and 9.7 minutes of CPU at four threads. The router then sees
8897 instances, among them 962 tie cells (one on the set pin of every
flip-flop), 433 tap and end cells and 58 clock buffers, with 27695 pins
in 203 unique instances, on a die of 51.08 µm square. The global router
left no overflow, with M2 at 31.8% and M3 at 27.6% of their derated
capacity, so the logic is not congested.

Pin access is computed twice, once in global routing and again in
detailed routing. It took 224 s of CPU in the first and 323 s in the
second. The router's first pass is the long step. In the run recorded
in 17.1 it took 19.6 minutes of CPU and left 2753 violations, mostly
end-of-line keep-out (873) and rechecks (518) on M2 beside cell pins,
and the rest of the step, six more passes and pin access, took 67
minutes of CPU to reach zero. In the first pass the router also
checks 250,000 V1 cuts against 147,000 M1 shapes of the cells. The cuts
belong to the platform's power grid, which ties the M1 and M2 rails of
every row along their whole length, and their number grows with the
die area while the cells' shapes do not.

21.2 Attempt 1, lower utilisation and cell padding
--------------------------------------------------

CORE_UTILIZATION was cut from 45 to 30% and cells were padded by two
sites in global placement and one in detailed placement, to take the
pin-side violations away from the router. The die grew to 61.66 µm.
Pin access fell to 35 s of CPU in global routing and 32 s in detailed
routing, six to ten times less, presumably because padded cells no
longer abut and their access points need not be matched with those of
a neighbour. The first routing pass did not get clearly cheaper. At two
threads it reached 30% after 3.8 minutes of wall time (5.0 minutes with
the present settings) and 60% after 10.9 minutes with 1014 violations,
and the V1 cuts grew to 364,000 with the die. The run was stopped
there.

21.3 Attempt 2, routing up to M5
--------------------------------

Attempt 1 was run again with MAX_ROUTING_LAYER at M5 in place of M7,
to shrink the router's grid, since M6 and M7 carried less than 1.5% of
the global routes. The global router still left no overflow (M2 28.7%,
M3 21.8%, M4 8.2%, M5 3.0%), and pin access took 48 s of CPU. The
stages up to global routing took 8.7 minutes of CPU. After the restart
the first routing pass took 21.4 minutes of CPU (37 minutes of wall time
at two threads and a load of 15) and left 2276 violations, against 19.6
minutes and 2753 in 17.1. They were of the same kinds, mostly
end-of-line keep-out (855), rechecks (291), shorts (192) and end-of-line
spacing (149) on M2. The run was stopped there.

21.4 Attempt 3, routing up to M4
--------------------------------

The same with MAX_ROUTING_LAYER at M4, clock routes allowed from M2 and
the vertical pins on M3, so that only three layers remain. The global
router left no overflow (M2 31.3%, M3 26.9%, M4 5.2%), and the first
pass reached 30% after 8.1 minutes with 524 violations. The number of
layers therefore does not set the router's time, and the attempt was
stopped. Attempt 2 was stopped with it by mistake and was restarted from
its global route.

21.5 Attempt 4, padding at the present die
------------------------------------------

The present utilisation of 45% was kept, with one site of padding on
each side in both placements and PLACE_DENSITY raised from 0.60 to 0.70
to make room for it (the padded cells fill 62 to 65% of the core). The
die stays at 51.08 µm. The global router left no overflow (M2 34.3%,
M3 26.2%), and pin access took 46 s of CPU in global routing and 35 s in
detailed routing, against 224 s and 323 s without padding. The first
routing pass took 23.0 minutes of CPU (31 minutes of wall
time at two threads) and left 2552 violations, again mostly end-of-line
keep-out (858) and rechecks (377) on M2. The run was stopped early in
the second pass.

21.6 Outcome
------------

The flow stays out of CI. The first routing pass alone takes about 20
minutes of CPU in every form tried, and where it finished it left over
2000 violations of the same kinds. The stages before routing take about
9 minutes, so even a first pass that left no violation would put the
whole flow near 30 minutes of CPU. No attempt was routed to the end
within the session, so no setup or hold slack or violation count of a
new form is known, and flow/config.mk keeps the settings of the run in
17.1. Padding is the
one lever found that cuts a cost, the double pin access, by about 7
minutes of CPU. The power grid's rail vias are the largest set of
shapes that the router checks, and a grid that joins the M1 and M2
rails less often has not been tried. The flow script now runs four
threads and logs the wall and CPU time of every stage.

22 Crossing runs
================

The notes below come from the runs of the shortest benches at the
crossings, recorded in the crossing runs document.

22.1 Operating point below 0 C
------------------------------

At ss, 0.665 V and −40 C the shot, testpump and pump_codes benches found
no operating point (15.1), and at ff and −40 C with the slow corner's
resistors and capacitors the shot bench failed the same way. A lone kit
inverter, and the drivers of the shot deck without the detector, converge
there. With kc_pfd in place, ngspice reported a singular matrix at the
internal nodes of BSIM-CMG devices beside the hold flip-flops of the lock
window (hold_up_g4, hold_dn_qb). At 0.665 V and −40 C one fin of the ss
models passes 5.5 pA (nfet) and 1.9 pA (pfet) when off, against 138 and
183 pA at tt and 25 C, so a node held only through off devices has little
more conductance than the solver's own gmin. On the first shot deck a
larger gmin (1e-10), itl1=1000, nodesets of the hold flip-flops and
rshunt=1e11 each failed. In the pump decks rshunt=1e11 still lost trim
code 3 of the pump_codes static run and a point of the testpump static
run.

Every run below 0 C now sets rshunt=1e10, 100 pS from every node to
ground (about 70 pA at VDD). The shot bench sets it beside itl1=1000, and
the testpump and pump_codes benches in their static and transient decks.
Warmer runs keep their earlier options, so tt and ss are unchanged. The
shunt on OUT and TPOUT is read as leakage, up to 50 pA each at 0.50 V, so
the leak figure reads high when cold. The operating points then found
are the expected logic states, and at slow and cold every row of the
three benches was met apart from trim_code8, which is held at tt alone.
The IP has a valid operating point at these conditions, and the failure
was the solver's. The ff corner, which runs at −40 C, was run again with
the new options, and its figures are listed below against the CI run of
commit fecf392.

======================  ========  ==========  ==========
figure                  limit     CI fecf392  rshunt
======================  ========  ==========  ==========
upss_error (ps)         3         0.9173      0.9178
reset_width (ps)        40–60     33.04       33.03
tp_step_error (%)       20        2.785       2.796
tp_charge_spread (%)    2         1.283       1.292
tp_peak (V)             0.50      0.3624      0.3624
updn_mismatch (%)       3         0.176       0.1766
leak (nA)               5         0.2427      0.3952
======================  ========  ==========  ==========

The PHOK and dead-zone rows held as before. The leak figure rose by
0.15 nA, about three times the shunt on the held node itself, so the
shunts on the idle pump's inner nodes likely add to it. Which nodes do
was not traced. The reading is higher, so the row is not eased. The pump_codes bench has no row at ff, and gave
11.97 uA at code 8.

22.2 Test charge spread with slow passives
------------------------------------------

With ff transistors, slow passives and −40 C the test charge spread was
2.048% against 2%. The twelve pulses of the testpump bench fit a step
error of a − F/w − D·w within 0.05 points, where w is the pulse width.
The fits are listed below.

==========================  ==========  ===============  ======
condition                   Ip, code 8  F                spread
==========================  ==========  ===============  ======
ff, slow passives, −40 C    9.11 uA     6.1 ps, 0.89 fC  2.05%
ff corner, −40 C            12.16 uA    4.5 ps, 0.88 fC  1.29%
ss, 0.665 V, −40 C          7.32 uA     5.0 ps, 0.58 fC  1.71%
==========================  ==========  ===============  ======

The loss F is therefore close to a fixed charge of about 0.9 fC at each
pulse at ff. The slow passives do not change it, but the bias resistor,
1.35 times that of the ff corner, lowers Ip at code 8, so the same charge
is 3.1% of the shortest pulse (N = 20, one T0 of 200 ps) in place of
2.3%. The droop D (0.49 and 0.70 %/ns) comes from VC1 rising during the
longer pulses, and is smaller with the larger C1.

Single 200 ps pulses at ff and −40 C, with the current into VC1 recorded,
showed where the charge goes. At either passive setting the current at
the pump output is 195.0 ps wide at half height against 200.75 ps of TP
at kc_cp. It rises 15.2 ps after TP and falls 9.4 ps after it, while the
switch gates are 205 ps wide at half supply, so the switches conduct for
less time than their gates are on. A further 0.14 to 0.36 fC flows back
out of VC1 in the nanosecond after the pulse.

In the loop, calibration at ff places the code near 3, about 0.6 of the
current of code 8, so the same loss would be about 4% of a one-T0 pulse
there. By hand, a reading of 3 T0 against a one-T0 calibration is then
about 2.5% high, inside the 20% of the self-test rows, but this was not
run in the model.

As a trial, the pfet of the first TP inverter in kc_cp (TPINV) was cut
from 8 to 4 fins in a copy of the netlist, so that a falling TP reaches
the switches later. At ff, slow passives and −40 C the current pulse grew
by 4 ps, and the charge rose by 0.69 fC for a 200 ps pulse and by 0.55 fC
for a 1.6 ns pulse. The charge per unit width of the two pulses then
differed by 0.3% in place of 2.5%. The trial was not run at tt, ss or ff
or at the other crossings, and it was not taken into kc_cp. The row is
kept as a listed miss of the crossings, and the trial is the proposed
mend.

23 Wire loads of the top decks
==============================

The cells carry {cwire} on every inner net and leave their ports to the
level above, but the top decks of most benches loaded only a few of their
own nets. Driver chains, load inverters and block pins had no wire load, so
a run with the wire load doubled left them at zero. bench::deck now adds
{cwire} to ground on every top-level net of its body that has none and is
not held by a voltage source, using the net parser with which the study
lists bare nets. The behavioural loop decks of the model and logic benches
are marked and left bare, because their nets are model quantities.

Each changed bench was then run once at tt with the locked wire load. The
figures are compared below with the CI run of commit fecf392, which had
the bare top nets. Every row of these benches that was met is still met at
tt, and the jitter and stretch resolution rows stay missed as before. The
vco figures are the worst of −40 and 125 C.

================  ======  =======  ================
Row               Unit    fecf392  bare nets loaded
================  ======  =======  ================
trim_code8        uA      10.18    10.18
upss_error        ps      0.8328   0.8597
reset_width       ps      42.98    42.86
div_count         cycles  0        0
t0p_width         ps      0.57     0.79
tdel              ps      1.53     1.61
spur              dBc     −85.83   −81.36
static_phase      ps      13.45    13.06
tp_step_error     %       2.757    2.603
tp_charge_spread  %       1.544    1.402
tp_peak           V       0.3223   0.3223
updn_mismatch     %       0.2599   0.2615
leak              nA      0.1787   0.1786
vco_low           GHz     1.747    1.747
vco_high          GHz     9.056    9.056
vco_overlap       %       10.42    10.41
arm_charge        %       4.92     4.92
jitter            ps      11.61    11.50
bw_low            MHz     9.09     9.086
bw_high           MHz     9.902    9.901
phase_margin      deg     65.44    65.44
lock_time         us      2.072    2.072
kres              ps      4.194    4.196
bist_error        %       1.52     1.50
================  ======  =======  ================

The count, PHOK, dead-zone, start-up and arm rows kept their figures. The
loop bench was not run with the change.

24 Band bank re-centring
========================

The bank spans about 1.6 to 9.3 GHz at tt, so many of its 32 codes lie
outside 2.5 to 5.0 GHz, and its least overlap is 7.24% at ss and 125 C.
At a fixed control voltage the ring's period grows nearly linearly with
the load on its eight nodes, so the step from one band to the next is one
unit over the whole load and is largest in band 0. The present bank
(3 fF fixed, binary units of 2.3 to 36.8 fF on each node) runs at about
121 ps in band 0 and 521 ps in band 31 at 0.35 V at tt, 12.9 ps a unit,
so one unit is 10.6% of the band 0 period. Kvco/f is the fine path's
share of the ring current per volt, which the bank does not set to first
order.

Three figures bound the ends. The bottom of the fine window at ff lies
1.32 times above that at tt, so band 31 cannot move up by more than about
5% without vco_low at ff losing its margin. The top at ss lies 0.855
times below that at tt. Band 0 at ss and 125 C must run above 5.0 GHz at
VPRE, or N = 20 locks high in band 0 and a 4·T0 test step carries VCTRL
past 0.50 V. The 1.9 to 6.5 GHz first proposed for the bank does not fit
these bounds, since 1.9 GHz at tt gives about 2.5 GHz at ff, and 6.5 GHz
at the top of the window at tt gives about 4.5 GHz at VPRE at ss. Band 31
is therefore kept and only band 0 moved down.

Two banks were run on the vco bench. With 10 fF fixed and units of 2 to
32 fF the rows held at tt and ss, but band 0 at ss and 125 C ran at only
about 4.73 GHz at VPRE, and at ss and −40 C about 4.3 GHz, under the
4.45 GHz below which the logic flags N = 20 as out of reach. With 7 fF
fixed and units of 2.15 to 34.4 fF (66.7 fF in all) band 0 runs at 144 ps
at 0.35 V at tt and at about 5.37 GHz at VPRE at ss and 125 C. Its rows
are compared below with those of the CI run of fecf392, each the worse of
the two temperatures.

=================  ==========  ======  ======  ======  ======  ======  ======
row                limit       old tt  new tt  old ss  new ss  old ff  new ff
=================  ==========  ======  ======  ======  ======  ======  ======
vco_low (GHz)      ≤ 2.5       1.747   1.758   1.308   1.316   2.298   2.312
vco_high (GHz)     ≥ 5.0       9.056   7.689   7.747   6.381   10.28   9.004
vco_overlap (%)    ≥ 5         10.42   12.98   7.24    10.95   12.62   14.51
vco_startup        1           1       1       1       1       1       1
bias_startup       1           1       1       1       1       1       1
=================  ==========  ======  ======  ======  ======  ======  ======

The runs were ``signoff sim signoff/katabatic.toml vco`` at each corner,
at the 2 ps step limit with no retry, and took 624 to 853 s of CPU a
corner and temperature on a machine loaded 11 to 15 on its 8 cores.
Kvco/f was left as it is. Calibration picks codes 11 or 12 at ss, so a
lower gain would push ss towards code 15, and of the jitter terms only
the filter resistor's 1.64 ps at tt scales with Kvco.

The new bank is not yet in kc_vco. The band search lands closer to VPRE
with it, so the calibrated codes may move by a step, towards code 0 at
ff, and the loop, model, pump and logic benches have not been run on it.
One loop bench run at tt took band 7 and trim code 7 and was stopped in
its settling run. The Icarus testbench of the logic and the model's
typical band figures must follow the bank when it is taken.

25 Block decks at ff with a half-size test pump
================================================

In the CI run of ae6a2b5 the planted fault test_pump_half was not shown by
bw_high, because the model bench at ff, with the fault in place, stopped
in its pump block run. At trim code 7 the transient's operating point
failed at every rung of the ladder ("initial timepoint: trouble with node
xdrive_pwren_0.n_m0_d"), at −40 C on the ff models. The same deck without
the fault converged, and the fault run of fecf392 had converged too. The
only difference in the deck is the top-level wire loads added since,
which carry no current at DC and so presumably changed only the solver's
path. This is the same class
of failure as 22.1: below 0 C an off fin passes only a few pA, so some
nodes have about as much conductance as the solver's own gmin.

The block decks of the model and loop benches (blocks::operating_point_options)
now add rshunt=1e10 below 0 C, as the shot, testpump and pump_codes
benches do. The faulted deck then converged at all 16 codes, and on the
same deck without the fault the UP and DN currents of every code moved by
less than 3 parts in 10^5.

After the change the model bench was run at ff on its own, once with the
fault's patch applied and once without. With the half-size test pump it
ran to the end and bw_high read 14.75 MHz against 13 MHz, so the row shows
the fault at ff as well. Without it every row read as in the CI run
(bw 7.33 to 7.82 MHz, phase margin 58.97°, lock time 2.044 us, kres
4.267 ps, jitter 12.75 ps), except bist_error at 4.6% against 2.84%. The
test charges were the same to 0.01 fC, and the readings moved by one or
two counts (D_SS0 at N = 16 went from 62 to 60), which the row's 20% limit
leaves far inside.

The half-size test pump is no longer planted. It reran the whole model
bench at three corners, and the model fault is now aimed at the lock
bench (section 35.2).

26 Doubled wire loads
=====================

Two failures came out of the doubled-load runs (Katabatic-clock wire-load
study, doubled side on commits e6e1c9b and 01d701b).

The div bench gave no figures at tt or ss. Its N = 17 case changes P and
S at 6.2 ns, a fixed time chosen ahead of the terminal count with the
locked load, and the bench refuses a change within a CK period of the
ratio's load point so that a count is never judged against an ambiguous
ratio. With the load doubled, the FB fall moved to 6.93 ns at tt and
6.96 ns at ss, which brought the load point into that guard, so the bench
stopped as it should. The fix is to place the change a set number of CK
periods after a measured FB rise rather than at a fixed time. It is not
yet made, so the divider has no doubled figures.

The reset overlap at ss rose from 58.13 ps to 69.3 ps, past the 60 ps
maximum, and at tt from 42.86 to 50.59 ps. The overlap is a chain of gate
delays driving their own nets, and it grows by about 18% when the wire on
those nets doubles. At ss the locked load already leaves only 1.9 ps of
margin, and at ff the row is missed low (section 16), so the 40 to 60 ps
window cannot hold both the process spread and a doubled wire with this
delay chain. No fix is made. The row stands in signoff/pending with the
ff figure, and the doubled figure is kept in the study.

27 Lock bench
=============

Lock time is judged on a bench of its own (lock.lock_time_us), so that a
fault on it reruns a short bench and not the whole model bench. The bench
measures the blocks on transistors at the corner, then runs the model's
cold case (reset, band search and acquisition from the default code) at
N = 10, 16 and 20, and prints the latest of the three lock cycles.

27.1 Block runs for a lock from reset
-------------------------------------

A lock from reset uses the band table at VPRE for the search, the fit of
the band it keeps, the pump current at code 8, the divider delay and the
reset overlap. It never leaves code 8 and never fires the test pump. The
lock bench therefore runs the search set at VPRE, the bands that the search
can keep for the three N at all three control voltages, the pump at code 8
alone, the divider and the detector. The other trim codes are given the
design steps from code 8 and the test pump 16 times its current, and the
log says so. The model bench calls blocks::measure with no options and gets
the same runs as before.

The CPU of the block runs is listed below. Each figure is the sum of the
bench's own ngspice runs on the schematic, taken with a load average of 8
to 14 on the 8 cores, so the figures carry up to about 30% of load noise.

======  =========================  ===================
corner  full block set, model      lock bench
        bench's default (s)        block runs (s)
======  =========================  ===================
tt      111.0                      61.8
ss      103.4                      76.2
ff      154.7                      101.9
======  =========================  ===================

The CI run of ae6a2b5 gave 241 to 328 s for the full set in the model
bench. With the three lock runs and the co-simulator builds, the lock
bench took 67.4 s at tt, 81.8 s at ss and 107.8 s at ff, against 240 s.
The lock runs take 1.4 to 1.9 s each. Most of the rest is the oscillator,
above all at ff, where six bands were simulated at every control voltage.

27.2 Figures against the model bench
------------------------------------

To compare like with like, a scratch bench ran blocks::measure with its
defaults (every band that N = 10 to 20 selects) and then the same three
cold runs. The lock cycles of each run, all model runs on block figures
from the schematic, are listed below with the model bench's figure from
the CI run of ae6a2b5.

======  ================  ================  ==============
corner  lock bench        full block set    model bench,
        N = 10, 16, 20    N = 10, 16, 20    CI (us)
======  ================  ================  ==============
tt      518, 496, 502     491, 513, 518     2.072
ss      505, 521, 516     522, 520, 513     2.088
ff      488, 508, 510     484, 503, 511     2.044
======  ================  ================  ==============

The lock bench prints 2.072 us at tt, 2.084 us at ss and 2.040 us at ff.
The full block set gives 2.072, 2.088 and 2.044 us, the model bench's
figures exactly. A single N moves by up to 27 cycles between the two, and
the worst of three by at most 2 cycles (8 ns) over every run.

The cause is the phase of FB at loop closure. During the search the ring
runs for five count windows in bands that are mostly not simulated, so
their frequencies come from the bank fit, which depends on which bands were
simulated beside them. The phase at closure, and with it the first cycles
of acquisition, then differs. The same holds for the simulated bands
themselves, since one transient steps through a lane's bands and each
window carries a little of the settling from the band before it. Two lock
bench runs at ss gave 497, 515 and 520 cycles and then 505, 521 and 516,
when one more band came into the first round. The lock figure therefore
carries about 0.1 us of noise for a single N and a few cycles for the
worst of three.

27.3 Band kept one count above N fref
-------------------------------------

In the first lock bench run at ff, N = 10 locked in band 24, which the
bench had not simulated, because its table picked band 25 (2.4346 GHz at
VPRE, against 2.5039 GHz for band 24). The search keeps a band whose FB
count over 64 REF cycles is at most 64, and a band up to 1/64 above
N fref can count 64 in such a window. N = 20 locked in band 7 (5.0201 GHz
against 5.0 GHz), which the table did not select either and which only an
earlier round had simulated. The lock bench now also simulates the
band selected at N fref × 65/64 (blocks::measure -margin), so at ff bands
7, 8, 12, 24 and 25 are simulated, and every band that a lock run used at
each corner was a simulated one. The model bench keeps its own rule. With
its default block set at ff (the scratch run of 27.2), N = 10 also locked
in band 24 from the bank fit.

27.4 Planted fault on lock time
-------------------------------

Lock time is the search, about 1.8 us from reset release whatever the loop
does, plus acquisition and the 32 cycles of the declaration. With
ζωn = Ip·Kvco·R/(2N), the envelope of acquisition has a time constant of
about 30 ns at tt and N = 16 (Ip = 10.16 µA, Kvco = 5.3 GHz/V,
ζ ≈ 1.0), and acquisition takes 20 to 40 cycles. Both the pull-in of VCTRL
from VPRE and the phase settling scale as 1/(Ip·Kvco). Passing 4 us needs
about 550 cycles of acquisition, so Ip·Kvco must fall about 20 times. The
logic's 1024-cycle acquisition time-out bounds it from the other side: a
run that has not locked by then searches again and flags, and the bench
then stops with that reason, which is not a catch.

The model's pump scale was swept on the lock bench's block figures first.
The worst lock cycle of the three N is listed below (model runs).

======  ==========================================================
corner  pump scale: worst lock cycle
======  ==========================================================
tt      0.13: 684, 0.10: 780, 0.08: 824, 0.06: 976, 0.04: 1130
ss      0.12: 718, 0.10: 746, 0.083: 857, 0.06: 949
ff      0.035: 1124, 0.030: 1102, 0.026: 1263
======  ==========================================================

At tt a scale of 0.005 timed out twice and set the acquisition flag at
cycle 2891 for every N. A scale of about 0.05 or less is needed.

Slips in the pump's default path were then tried in the pump block run at
code 8 (schematic, tt). The results are listed below.

==========================================  ==============  =====
slip                                        Ip, code 8      ratio
==========================================  ==============  =====
none                                        10.155 µA       1
NF0 drawn with 1 fin, not 10                1.198 µA        0.118
NC0 drawn with 1 fin, not 12                1.070 µA        0.105
NUP drawn with 3 fins, not 34               0.941 µA        0.093
NCD0 drawn with 130 fins, not 13            1.318 µA        0.130
NF0 drawn 400 nm long, not 40 nm            1.432 µA        0.141
NUP left at the symbol's l=20n nfin=2       2.227 µA        0.219
NF0 in nmos_rvt, not nmos_lvt               1.563 µA        0.154
NUP in pmos_sram, not pmos_lvt              0.695 µA        0.068
NF0 in nmos_sram, not nmos_lvt              0.089 µA        0.0088
==========================================  ==============  =====

A wrong fin count in one mirror gives about a tenth, which the sweep puts
near 3.1 to 3.4 us. The UP source NUP drawn as pmos_sram mirrors the
low-threshold VBP diode through a higher threshold in weak inversion, so
its loss grows as the temperature falls: 0.358 µA at ff (3.0%), 0.695 µA
at tt and 1.339 µA at ss (14%). The replica amplifier pulls the DN sink
down with it (UP and DN within 0.2%). NF0 in nmos_sram is too strong and
would not lock. On a copy with that slip the lock bench at tt stopped with
the host's reason: N = 10 and 20 timed out twice and set the acquisition
flag at cycles 2887 and 2889, and N = 16 locked only after its second
search, at cycle 2741. The fault tests/faults/pump_source_sram.patch is
therefore NUP in pmos_sram.

The lock bench was run by hand on a copy with the patch and
``make netlists``. The results (block figures from the schematic, lock
runs in the model) are listed below.

======  ============  ================  ============
corner  Ip, code 8    N = 10, 16, 20    lock_time_us
======  ============  ================  ============
tt      0.695 µA      854, 740, 938     3.752
ss      1.339 µA      630, 717, 670     2.868
ff      0.358 µA      755, 1180, 981    4.720
======  ============  ================  ============

The row fails at ff only, 0.72 us past the limit, and every run locked in
its first acquisition. The faulted bench took 67.9 s at tt, 72.3 s at ss
and 112.8 s at ff.

28 Model bench CPU time
=======================

In the last CI run the model bench took 23.7, 25.2 and 24.5 CPU-minutes
at tt, ss and ff against a budget of 14 a corner: block runs 241 to 328 s,
scenario runs 1029 to 1149 s and jitter runs 112 to 128 s. The bench was
profiled and changed on the schematic with ``signoff sim`` at one corner
at a time and two runs side by side (KC_MODEL_JOBS=2). Other runs shared
the machine at a load of 11 to 16 on 8 cores, so time-point counts, which
do not depend on the load, are given beside the CPU times.

28.1 Where the time went
------------------------

The unchanged bench (commit a35b03f, each co-simulating run pinned to a
core of its own) was run at tt on this machine. Its parts are listed
below.

===================  ===========  ==========================  =========
part                 simulated    accepted time points        CPU (s)
===================  ===========  ==========================  =========
block runs                                                    124.1
self-test runs       3 × 178 µs   1,267,296 to 1,372,673      397.4
calibration runs     8 × 37 µs    248,585 to 307,547          212.2
jitter runs                                                   52.9
===================  ===========  ==========================  =========

A self-test run holds 44,550 reference cycles, so it took about 29 time
points a cycle. An open cycle took 27, and about 20 of them came after
the four breakpoints that the PULSE source of REF set in each cycle, at
both ends of its 20 ps rise and of its 1 ns fall. After a breakpoint
ngspice restarts the step at a tenth of the smaller of the previous step
and the gap to the next breakpoint. The step therefore fell to 2 ps at
the start of the rise and to 1.6 ps at its end, and took about ten
doublings to reach the 1 ns limit again. A profile of a calibration run
with perf gave 60% of the samples to ngspice itself, 21% to the kernel
(mostly the hand-over to the co-simulator at each accepted point), 7% to
the C library, 2% to Icarus and 3% to the XSPICE code models, so the
cost of a run follows its number of time points.

28.2 Self-test windows
----------------------

Each window holds 4096 open reference cycles and follows a closed-loop
wait of 256 cycles and a relock. A self-test run holds ten windows. The
first two are the base and pulse windows of its calibration (N0 and
N_CAL). The other eight are four pairs, each a window without the shot
and a window with it, for the zero reading D_SS0 and for offsets of 1, 2
and 3 T0. Every one of the eight is needed for the three readings and
their zero, so none was dropped.

The self-test now runs at N = 20 alone, the case of the single-shot reset
error of review row R2, and N = 10 to 19 run their calibration only. That
makes 22 calibration windows and 8 self-test windows a corner in place of
46 windows. The jitter estimate at N = 16 takes its band and code from
the calibration run at N = 16, and R9 takes N = 20 from the self-test
run. Lock time is judged by the lock bench, so the model bench no longer
prints lock_time_us. Every run still logs its lock cycle.

28.3 Reference without breakpoints
----------------------------------

REF is now a B source, vdd/2·(1 + tanh(g·sin(2π·fref·(t − 1.01 ns)))) with
g set for a 20 ps edge, and it sets no breakpoints. A repeating PWL ramp
on a spare node (EDGES) sets one breakpoint 1 ps after each rising and
each falling crossing of REF. The bridges therefore read both REF edges
1 ps after the crossing. The PULSE source was read about 4 ps after its
rising crossing, and its falling crossing, in the middle of the 1 ns
fall, up to about 130 ps late. With two breakpoints a cycle, 2 ns apart,
the step after each restarts at up to a tenth of 2 ns, so the step limit
of the scenario decks was raised from 1 ns to 2 ns.

The variants below were run on the calibration deck of N = 11 at tt. Each
gave N0 = 4096, N_CAL = 4197 and code 7.

==================================================  =========  =========
REF source and step limit                           accepted   rejected
==================================================  =========  =========
PULSE, 1 ns (before)                                260,607    28,973
PULSE, 2 ns                                         274,994    34,693
Verilog-A source with a step bound, 1 ns            192,519    54,395
B source and PWL breakpoints, 1 ns                  197,120    35,939
B source and PWL breakpoints, 2 ns (kept)           142,440    13,609
B source and PWL breakpoints, 4 ns                  221,640    38,410
==================================================  =========  =========

The Verilog-A source bounded each step to end 1 ps past the next REF
crossing, as the phase divider does for FB, and it was not kept. The two
bounds rejected each other's steps whenever an FB and a REF crossing lay
close together, which is the case in lock and in every window without a
pulse. A step that landed just past one crossing ended a little short of
the other, where the second bound was smaller than the step, and the step
restarted from about 1.7 ps. A PULSE source with 2 ns ramps and no flat
top was also tried as the source of the breakpoints, but ngspice set them
in its first period only, and later in the run REF was read up to 110 ps
late. The repeating PWL source keeps them for the whole run.

The self-test run at N = 20 gained less. At tt it took 847,266 time
points against 1,267,296. At ff, on the same block figures, it took
949,616 accepted and 163,814 rejected points and 3.66 million iterations
against 1,284,225, 141,896 and 4.03 million with the unchanged deck, and
130.7 s of CPU against 141.2 s. Its windows with a pulse take about 13 points a
cycle, but its windows without one took 25 to 45. In those windows FB
stays within a few picoseconds of REF. Where the FB crossing falls just
after a REF breakpoint, the step that the breakpoint ends short of the FB
crossing is rejected by the divider's bound, and it is tried again from
the previous point with a step of about 1.8 ps, which then grows at most
twofold a point. Where it falls just before, the divider's step lands a
few picoseconds short of the breakpoint and the step grows again from
there. A breakpoint 21 ps ahead of each rising REF crossing, tried on the
first 45 µs of the ff self-test, gave 326,773 points against 215,839 and
was not kept. A divider bound that also landed 1 ps past each REF
crossing, and once past both where the two lay within 3 ps, took 169,024
accepted and 63,978 rejected points on the calibration deck of N = 11 and
was not kept either. This is the largest share of the model runs still
open.

28.4 Solver
-----------

The scenario decks now run on KLU, as the loop decks do. The self-test
deck of N = 20 at ff took 793,242 accepted and 107,682 rejected points
and 3.00 million iterations on KLU against 949,616, 163,814 and 3.66
million on the default sparse solver, and the calibration deck of N = 11
at tt took 496,476 iterations against 510,820, each with the same host
lines. Where the rejected steps of the default solver come from was not
traced further. No scenario deck runs .noise, which KLU breaks.

28.5 Results
------------

The rows before and after the change are listed below. The figures
before are those of the last CI run at ss and ff, and those of the
unchanged bench on this machine at tt.

==============  =====  =======  =======  =======  =======  =======  =======
row             unit   tt       tt       ss       ss       ff       ff
                       before   after    before   after    before   after
==============  =====  =======  =======  =======  =======  =======  =======
bw_low          MHz    9.086    9.086    11.15    11.151   7.33     7.355
bw_high         MHz    9.901    9.901    11.98    11.976   7.82     7.934
phase_margin    deg    65.44    65.44    67.5     67.45    59.0     59.03
kres            ps     4.196    4.196    4.16     4.162    4.27     4.247
bist_error      %      1.50     1.50     3.6      1.16     2.8      1.16
jitter          ps     11.500   11.500   9.1      9.111    12.8     12.753
==============  =====  =======  =======  =======  =======  =======  =======

At tt and ss the calibrated codes for N = 10 to 20 were unchanged
(7 7 7 7 7 7 6 7 7 8 8 and 11 11 12 11 12 12 11 11 11 12 12). At tt the
host values moved by one count in three places: N_CAL at N = 15 read 4168
against 4167, N_CAL at N = 17 read 4162 against 4163, and the reading of
1 T0 at N = 20 read D = 104 against 105. A count is the step of these
figures, and no row moved at tt. The lock cycles moved by up to 5 cycles.
The cause is the new REF, whose rising edge now reaches the logic and the
detector 3 ps earlier against its crossing, and whose falling edge, which
times the count windows, is read 1 ps after a crossing at 3.01 ns in
place of up to about 130 ps after one at 3.00 ns.

At ff the codes read 2 3 3 2 3 3 3 3 3 3 3 against 2 2 2 2 3 3 3 3 3 3 3
in the CI run. The calibration runs of N = 11 and 12 were repeated with
the unchanged deck on the block figures of the new ff run. At N = 12 the
old deck read N_CAL = 4236 and code 2, and the new one 4235 and code 3. A
difference of 140 counts at N = 12 lies 0.04% above the bound between
codes 2 and 3 (140 × 12 × 2439 = 4,097,520 against 4,096,000), so one
count moves the code. At N = 11 the band search chose band 21 and code 2
with the old deck, and band 22 and code 3 with the new one, from 64-cycle
counts whose windows the new REF times differently. One trim step moves
the bandwidth at that N by about 8%. bw_high at ff now comes from N = 12
at code 3 (7.93 MHz), while N = 14 reads 7.82 MHz, the CI figure, as
before. kres moved from 4.27 to 4.25 ps, its worst now at N = 13. Both
moves are one step of the calibration and lie far inside their limits.

bist_error is now the worst reading at N = 20 alone. At tt the three
self-tests of the unchanged bench read 1.0, 0.7 and 1.5% at N = 10, 16
and 20, so the figure kept its 1.50%. At ss it fell from 3.6 to 1.16% and
at ff from 2.8 to 1.16%. The self-test runs of N = 16 and 20 were repeated
at ff with the unchanged deck on the block figures of the new ff run. N =
20 gave the same counts as the new deck (D_SS0 49, D 98, 147 and 197,
1.16%), and N = 16 gave D_SS0 60 and D 125, 187 and 251, which read as
4.5% at its one-T0 point. The worst reading at ss and ff therefore came
from N = 16 or 10, which no longer run the self-test. R2 concerns N = 20,
where the reset path is the largest share of T0, and that reading is
unchanged.

The rows above are those of the final runs on KLU. The runs before the
change of section 28.4 gave the same figures at every corner.

The CPU time of the bench's simulations is given below in seconds, from
the bench's own CPU lines. The runs after the change are the final ones
on KLU, at a load of 2 to 8 on 8 cores, like the run before.

============  =========  =======  =======  =======
part          tt before  tt       ss       ff
============  =========  =======  =======  =======
block runs    124.1      109.5    151.9    118.1
model runs    609.6      281.0    329.0    325.1
jitter runs   52.9       56.2     57.9     65.4
sum           786.6      446.7    538.8    508.7
============  =========  =======  =======  =======

The model runs at ss and ff include the two calibration runs of R5. The
block and jitter runs took the same steps before and after, so their
spread is the load of the machine. The runs without KLU, made at a load of
13 to 16, took 557.3, 594.1 and 697.9 s. Each corner now takes 7.4 to 9.0
CPU-minutes on this machine. The last CI run took 1.5 to 2.7 times as
long for the block runs as the runs here, depending on the load here, so
the budget of 14 is not yet shown to hold in CI. The windows without a
pulse of section 28.3 are the next lever.

29 Loop bench CPU time
======================

In the last CI run the loop bench took 45.5, 44.5 and 46.2 CPU-minutes at
tt, ss and ff against a budget of 30 a corner. The settling run took about
1390 s of it at the 2 ps rung, the ten transistor cycles about 1050 s and
the slice about 230 s. Every figure below is a loop bench figure from the
schematic netlists, either from ``signoff sim signoff/katabatic.toml loop
--corner C`` or from a settling deck of that bench run by hand, as named.
The machine was shared by other runs at a load of 2 to 16 on 8 cores, so
step counts are given beside the CPU times.

29.1 Settling run from a 5 ps rung
----------------------------------

The settling run holds no ring, because its oscillator and divider are
behavioural, so its step-limit ladder now starts at 5 ps and goes on to
2, 1 and 0.5 ps on a stall. The ten transistor cycles and the slice keep
the 2 ps ladder of the bench library, because they hold the ring. A
10 ps rung stalled at 8 ns at tt and was not taken.

Before the change the CI run's settling deck at tt was run at both limits.
At 5 ps it took 719 s of CPU and 59,306 steps against 1464 s and 128,658
steps at 2 ps. The lock error over the last 20 cycles was 7.94 ps against
8.05 ps, and the settled errors were 1 ps apart.

The settling decks of the loop bench runs at tt and ss after the change
were then run by hand at 2 ps. The table below compares them with the
bench's own 5 ps runs of the same decks.

======================================  ========  ========  ========  ========
settling run                            tt, 5 ps  tt, 2 ps  ss, 5 ps  ss, 2 ps
======================================  ========  ========  ========  ========
steps                                   58,611    128,352   58,630    128,360
CPU (s)                                 318       857       385       789
lock_error_ps (last 20 cycles)          8.23      8.05      4.96      5.61
lock point (ps)                         −5.85     −5.93     −3.95     −4.44
settling_error_pct                      6.27      5.82      3.51      4.08
======================================  ========  ========  ========  ========

The 2 ps runs give the CI run's lock errors (8.05 and 5.61 ps) to the
printed digit. At tt the lock error and the lock point moved by less than
0.2 ps at 5 ps, which is within the ripple of the last 20 cycles. At ss
the lock error read 0.65 ps lower and the lock point moved 0.49 ps towards
zero. The errors of single cycles differed by at most 4.1 ps at tt
(cycle 18) and 1.4 ps at ss (cycle 13), in the overshoot after the 100 ps
step where the error changes fastest, and by at most 1.3 and 0.8 ps over
the last 20 cycles. The second figure settling_error_pct therefore moved
by about half a point at both corners.

The same two decks were also run at 1 ps, which took 245,169 and 245,180
steps and 1410 and 1443 s of CPU. Their lock errors and lock points set
the step noise of the 2 ps runs, as listed below.

====================  ========  ========  ========  ========  ========  ========
figure                tt, 1 ps  tt, 2 ps  tt, 5 ps  ss, 1 ps  ss, 2 ps  ss, 5 ps
====================  ========  ========  ========  ========  ========  ========
lock_error_ps         8.45      8.05      8.23      5.74      5.61      4.96
lock point (ps)       −6.31     −5.93     −5.85     −4.55     −4.44     −3.95
settling_error_pct    6.50      5.82      6.27      4.23      4.08      3.51
====================  ========  ========  ========  ========  ========  ========

At tt the 5 ps reading lies within the 0.4 ps that separates the 1 ps and
2 ps runs. At ss it does not. There the 1 ps and 2 ps runs are 0.13 ps
apart, and the 5 ps run reads the lock error 0.65 ps below the 2 ps run
and 0.78 ps below the 1 ps run. The cause is the step limit alone, because
the decks are otherwise the same. A coarser limit moves the lock point
towards zero at ss and ff, presumably because the narrow UP and DN pulses
of the detector are resolved in fewer steps. The ss lock error stays
19.3 ps inside its 25 ps limit, but the 5 ps rung reads it about 0.7 ps
optimistic, and a settling ladder that starts at 2 ps at ss would remove
that at a cost of about 400 s of CPU there.

29.2 Stall at ff at the 5 ps rung
---------------------------------

At ff the 5 ps rung stalled after 18 s of CPU and 1913 steps, at 7.938 ns
with "trouble with node ref_in", 3.5 ps after the end of the first REF
ramp.
The run then went on at 2 ps, so the stall cost 18 s. The same deck stalled
at 4 ps at the same edge, and at 5 ps with xmu=0.4 it stalled at the third
REF edge. At 3 ps it ran through. After the breakpoint at the end of the
ramp the steps start at a tenth of the limit and double, and the run
failed on its fourth step, 3.5 ps after the ramp at 5 ps and 2.8 ps after
it at 4 ps, while the REF inverters were switching.

A 3 ps rung was not added, because the ff settling run depends on the step
limit more than the tt run does. The ff deck of the bench run was run
by hand at 1, 2 and 3 ps, with the results below.

=============================  ========  ========  ========
settling run at ff             1 ps      2 ps      3 ps
=============================  ========  ========  ========
steps                          245,164   128,358   89,529
CPU                            1333 s    886 s     663 s
lock_error_ps                  9.07      8.05      6.87
lock point                     −6.44 ps  −5.57 ps  −4.23 ps
settling_error_pct             8.29      7.02      7.35
=============================  ========  ========  ========

Each coarser limit reads the lock error about 1 ps lower and moves the lock
point about 1 ps towards zero, which is presumably the narrow reset pulse
of the detector at ff (1.3) resolved in fewer steps. A 3 ps rung would
therefore have read the ff lock error 1.2 ps lower than at 2 ps while
saving only a quarter of the run. The ff settling run stays at 2 ps, and
its 2 ps reading is itself about 1 ps below the 1 ps one.

29.3 Order of the runs
----------------------

The ten transistor cycles cannot take over the slice. Their preset VCTRL
comes from the slice's in-place frequency, and the oscillator fit alone
was +0.335%, +0.431% and −0.174% off in place at tt, ss and ff, six to
fourteen times the 0.03% that the preset must meet. Their REF edge is
placed from the lock point, which comes from the settling run, and the
settling run needs the slice's divider delay, reference path and
oscillator offset. The order therefore stays slice, settling run with the
model beside it, ten cycles and model ten cycles. The ten cycles' open
lead-in of about 11 ns cannot start from the slice's state either, because
it starts from a different preset and ngspice cannot carry one run's
state into another.

The runs already end 0.5 ns past the last REF edge that a row reads and
save only the vectors read, so no further saving of that kind was found.

29.4 Results
------------

The loop bench was run at each corner after the change, at tt with two
runs side by side (KC_LOOP_JOBS=2) and at ss and ff with one
(KC_LOOP_JOBS=1). Its figures against those of the last CI run are listed
below.

=====================  ========  ========  ========  ========  ========  ========
figure                 tt, CI    tt, new   ss, CI    ss, new   ff, CI    ff, new
=====================  ========  ========  ========  ========  ========  ========
lock_error_ps          8.05      8.23      5.61      4.96      8.05      8.05
count_error            0         0         0         0         0         0
wrong_corrections      0         0         0         0         0         0
power_mw               0.77      0.772
step_error_pct         16.2      16.36     15.6      16.18     10.7      10.66
settling run limit     2 ps      5 ps      2 ps      5 ps      2 ps      2 ps
=====================  ========  ========  ========  ========  ========  ========

The counts and signs are unchanged at every corner, and ff reads as in the
CI run because its settling run stayed at 2 ps. The lock error moved at
tt and ss with the 5 ps rung, as shown above. The agreement figure moved by
0.2 points at tt and 0.6 points at ss. Its step noise is about one point
(section 19.4), and at ss the ten cycles also started from a lock point 0.49 ps
nearer zero, which moves their REF edge by that much.

The CPU time of each part is given in the next table, in seconds.

=======================  ======  ======  ======
part                     tt      ss      ff
=======================  ======  ======  ======
band search              24      33      28
oscillator fit           10      15      13
pump currents            4       4       5
slice                    110     102     166
settling run and model   330     396     919
ten cycles               621     565     766
model ten cycles         2       2       2
loop bench               1102    1118    1900
=======================  ======  ======  ======

At tt and ss the bench is within its 1800 s on this machine. At ff it is
not, because its settling run stays at 2 ps. A step here costs less than
in the CI run, whose slice took about 230 s for the same 5059 steps
against 109 s at tt and 164 s at ff here. Taken from the CI run's own part
times, with its settling run at the 5 ps rung (about 700 s in place of
1390 s), the bench would take about 2030 s (34 CPU-minutes) at tt and ss
there and about 2790 s at ff, so the 30-minute budget is met on this
machine but probably not in CI.

29.5 Settling run and ten cycles side by side
---------------------------------------------

The ten cycles need the settling run only for the lock point that places
their phase step, and the plan allows a step of 50 to 80 ps. They are now
placed from the lock point of the model's own settling run, which takes
about 10 s of CPU, and run beside the transistor settling run. The step
is then measured from the settling run's lock point. A step outside 50
to 80 ps runs the ten cycles again from the settling run's lock point,
and the log says so. CPU is unchanged, but the loop bench's wall time at
tt fell from about 23 to 13.5 minutes on a lightly loaded machine, and
the loop bench is the longest path of the sign-off run.

At tt the model's lock point was −0.43 ps against −5.85 ps on
transistors, so the step came out at 67.1 ps, against 61.7 ps when it was
placed from the settling run. The figures of that run are listed below.

=====================  ===============  ===============
figure                 step placed      step placed
                       from settling    from the model
=====================  ===============  ===============
lock_error_ps          8.23             8.23
count_error            0                0
wrong_corrections      0                0
power_mw               0.772            0.7725
step_error_pct         16.36            14.19
loop bench CPU         1102 s           1186 s
=====================  ===============  ===============

The agreement figure moved by 2.2 points because the step itself is 5 ps
larger, and the four corrections it compares grow with the step on both
sides. Both steps lie inside the 50 to 80 ps of the plan.

29.6 Stall at ff cured by a breakpoint grid
-------------------------------------------

The stall of 29.2 is not at ref_in. With the debug variable of ngspice
(``set ngdebug``), ngspice reports the node ref_in as NaN at 7.9383 ns,
3.5 ps after the first REF ramp, while REF crosses 0.53 V. Its
convergence test returns on a NaN without naming a node, so the trouble
node in the message is the first node of the list and not the cause.
Every shorter step is then retried from the NaN iterate, so the step is
cut to 6e-24 s without recovering. Tying the floating T0P, CKP and CKN,
a 1e10 or 1e12 ohm shunt, itl4=50, trtol of 1 or 3, gear and a 1 ohm
REF source resistance did not cure it (gear and the 1 ohm source moved
the stall to 8.0915 ns, the detector reset after the first FB edge).
With kc_pfd replaced by sources the deck ran through. The NaN therefore
comes from the detector's devices when a step of 4 ps or more lands in
one of its transitions at −40 C, as in 1.1.

kc_vcodiv already bounds the step about FB edges. The settling deck now
holds a repeated PWL source on a node of its own with breakpoints 5 ps
apart over 200 ps of each reference period, starting 2.5 ps after the
REF ramp. After each breakpoint ngspice restarts the step at a tenth of
the spacing, so no step within the span exceeds 2 ps. A grid starting at
the ramp's own corner stalled at every rung, because its first
breakpoint lay 0.08 fs from the ramp's. A 10 ps rung stalled even with
the grid, at the first REF fall and at the ramp start.

The ff settling run now runs at the 5 ps rung in 67,852 steps and 549 s
of CPU, against 128,349 steps and 1125 s with the stall. The loop bench
took 1676 s at ff against 2317 s, and 1525 s at ss (signoff sim, shared
machine). The figures before and after are listed below. At tt the
settling deck of the baseline run was run by hand with the grid, and at
ss the new deck was run by hand without it; all other runs of the bench
are unchanged by the grid.

The figures are listed below, on the schematic. The ff runs are whole
bench runs (8ea7d75 before, 5d60443 after), the ss "after" is a whole
bench run, and the other columns are hand runs of the settling deck.

==========================  ======  ======  ======  ======  ======  ======
figure                      tt      tt      ss      ss      ff      ff
\                           before  after   before  after   before  after
==========================  ======  ======  ======  ======  ======  ======
lock_error (ps)             8.048   6.866   4.523   5.240   9.110   9.106
lock point (ps)             −4.732  −4.822  −3.579  −4.057  −6.242  −6.881
settling_error (%)          7.055   5.178   3.963   4.012   8.115   8.368
settling run CPU (s)        520     632     451     563     1125    549
settling run steps (k)      58.6    67.7    58.6    67.7    128.3   67.9
bench CPU (s)               1717    \       \       1525    2317    1676
==========================  ======  ======  ======  ======  ======  ======

The agreement row in these runs predates the start offset of design
notes 38.7, which is independent of the settling run.

At ff the lock error is unchanged and the lock point moves 0.64 ps away
from zero. At tt the lock error falls by 1.2 ps because the settling run
without the grid is ragged near 160 ns, and the grid run settles
smoothly. At ss it rises by 0.7 ps, which is the 0.65 ps that the 5 ps
rung read low against 2 ps in 29.1. A hand deck whose grid started
4.8 fs before the ramp read the ff lock error 0.9 ps higher, so the
settling run's figures carry about 1 ps of step noise. The tt change of
wrong_corrections from 1 to 0 is not a change of the loop: cycle 6 of
the ten cycles carries +0.003 fC at −4.82 ps, and the lock point moved
by 0.09 ps past it.

30 Oscillator bench CPU time
============================

In the last CI run the vco bench took 10.3 to 14.3 CPU-minutes a corner
and temperature point against a budget of 4. Every figure below is a vco
bench figure from the schematic netlists of kc_vco and kc_bias, from
``signoff sim signoff/katabatic.toml vco --corner C --at temp=T`` or from
a deck of that bench run by hand, as named. The machine was shared by
other runs (load average 8 to 16 on 8 cores), and the same start-up deck
with the same 6270 steps took 14.3 s at a load of 8 and 25.2 s at a load
of 15, so step counts are given beside the CPU times.

30.1 Where the time went
------------------------

The runs of the bench at tt and −40 C before the change are listed below
(bench CPU 392.3 s, 6.6 CPU-minutes for the whole command).

==================  ==============================  ========  =======
run                 simulated                       steps     CPU (s)
==================  ==============================  ========  =======
band sweep          32 runs, 142 ns                 71243     255.2
start-up            12.5 ns                         6270      14.3
bias from 0 V       400 ns                          200012    61.9
bias from VDD       400 ns                          200012    60.9
==================  ==============================  ========  =======

Each band was one run from an operating point of the ring held at the
rails, which went through gmin stepping at about 1 s of CPU. The run read
CKP from 0.4 ns after release, stepped VCTRL from 0.20 to 0.50 V and read
again 0.4 ns later, about 4.4 ns a band. The bias runs hold no ring, yet
the 2 ps limit set every one of their steps.

30.2 Settling of the old band sweep
-----------------------------------

The old readings were taken before the ring had settled, and every error
was on the side of less margin. The frequency at 0.20 V read up to 4.0%
high at tt and −40 C and up to 5.8% high at ss and 125 C, and the
frequency at 0.50 V up to 1.0% and 1.9% low. Four causes were found on
band 16 at tt and −40 C, each by reading the period of every cycle of a
hand-run deck at 2 ps.

1. The operating point of the held ring puts VR at 0.669 V against
   0.42 V running. VR falls within 0.5 ns, and through the gate-drain
   capacitance of the 800-fin header it pulls IBIAS from 0.372 to 0.350 V,
   which recovers over about 1 ns. The ring ran 1.1% fast 1 ns after
   release.
2. After the VCTRL step IBIAS settles over about 1 ns in the same way,
   and the period read 0.25% long 0.7 ns after the step.
3. CKP comes from an AC-coupled buffer (50 kOhm, 10 fF), whose bias moves
   the duty cycle for about 1 ns after a start. The mean of rising and
   falling periods removes most of that but not all.
4. Every unused unit keeps its far plate at VDD through 1 MOhm. With
   each stage held at a rail, that plate ends up about 0.5 V off VDD once
   the node swings about half of VR, and it returns over tens of ns. The
   ring ran 0.2% slow on it after 3.5 ns.

A sweep that goes from band to band in one transient without a restart
was tried and dropped. A unit that is switched off keeps its far plate
near 0 V, and band 16 entered from band 15 ran 0.8% fast for more than
2 ns, because the plate takes tens of ns to reach VDD.

30.3 New band sweep
-------------------

Every band at each end of the window is now a run of its own from an
operating point, 64 runs in one ngspice process. The preset is a running
state of the ring, taken from a settled cycle: VR at the mean of the
code before, stage 1 at 0.44 of VR on both sides and stages 2 to 4 at the
rails. The far plates of unused units start at VDD less the offset of
their node from half of VR. The frequency is read from the zero crossings
of the four differential stages in both directions, which no buffer
moves, and CKP must rise as often as the ring over each run. The window
starts two guessed periods after release and is 1.25 guessed periods
long, so it holds a whole period of at least one of the eight streams.
Code 0 settles for 1.2 ns at one rung. The steps are a hundredth of the
guessed period up to 6 ps at the first rung, and the slowest band stalled
on the kit inverters at 9 ps.

A first short run lists every node of the operating point, and the sweep
takes the list as nodesets, with the band lines following their bit.
Five operating points then took 0.46 s of CPU in all, against about 1 s
each with gmin stepping.

A reference sweep with the same preset, four periods of settling, a
window of 1.5 periods and a 2 ps limit was run by hand at tt and −40 C
and at ss and 125 C. The bench agrees with it within 0.06% at tt and
within 0.10% at ss and 125 C on every band and end, and the least overlap
within 0.08 and 0.10 percentage points. A few bands are listed below, in
GHz.

=====================  ======  =====  =========
band and end           before  after  reference
=====================  ======  =====  =========
tt, −40 C, 0, 0.50 V   9.583   9.628  9.628
tt, −40 C, 1, 0.20 V   6.483   6.236  6.233
tt, −40 C, 16, 0.20 V  2.415   2.393  2.393
tt, −40 C, 31, 0.20 V  1.505   1.488  1.488
ss, 125 C, 0, 0.20 V   6.509   6.275  6.276
ss, 125 C, 1, 0.50 V   7.067   7.212  7.206
ss, 125 C, 31, 0.20 V  1.308   1.295  1.295
=====================  ======  =====  =========

The least overlap lies between bands 0 and 1 at every point run, and the
old settling error fell on both of its ends. At ss and 125 C it read
7.23% before and 14.92% after, against 14.82% from the reference.

30.4 Bias start-up runs
-----------------------

The bias decks hold no ring, so their step limit is now 25 rungs of the
ladder (50 ps at the first), 8017 steps against 200012. With trapezoidal
steps of 10 ps and up the deck from VDD stalled at ff and −40 C at
8.8 ps, on the drain of the kit inverter that drives PWREN, at every rung
of the scaled ladder, and 5 ps ran. At rest the trapezoidal pump current
also alternated from point to point at tt and −40 C, by 0.2% from 0 V
and by 3% from VDD (9.61 and 9.94 uA at 50 ps), so the old figure was
that of the last point. The decks now run with gear, and the currents and VPRE
are means over the last 1 ns. The settling time is interpolated between
the samples on either side of the 2% band. By hand at ff and −40 C, gear
at 50 ps and trapezoidal steps at 5 ps gave the same currents within
0.01%, VPRE within 0.01 mV and the settling time within 0.01 ns. From VDD
the old run at tt and −40 C read the pump current at its last point as
9.58 uA, and the new run reads 9.78 uA, as from 0 V.

30.5 Results
------------

The bench was run once at each point below before and after the change.
The CPU is the user time of the whole command in seconds, with the
closing line of the bench (bench CPU in ngspice transients) in
parentheses. The load average was 7 to 16 throughout. Every run after
the change stayed at the first rung of the ladder, and the bias decks
took 8017 to 8019 steps against 200012.

=========  ===========  ===========  ==================  =================
point      CPU before   CPU after    sweep steps before  sweep steps after
=========  ===========  ===========  ==================  =================
tt, −40 C  398 (392.3)  125 (119.9)  71243               22403
tt, 125 C  334 (328.8)  72 (67.4)    64215               22260
ss, −40 C  478 (472.3)  90 (86.1)    90485               23744
ss, 125 C  473 (467.8)  115 (111.0)  78355               22840
ff, −40 C  437 (431.5)  96 (91.3)    59558               22238
ff, 125 C  402 (396.6)  99 (94.6)    54787               22238
=========  ===========  ===========  ==================  =================

The rows and the other figures are compared below at each point. Every
row is met at every point. The start-up figures are unchanged, and the
bias figures moved by the point-to-point alternation of 30.4 at most.
The band figures moved by the settling errors of 30.2, each towards more
margin: the lowest frequency fell by up to 1.7%, the highest rose by up
to 0.8%, and the least overlap rose by 4.0 to 7.7 percentage points.
The oscillator gain rose with the ranges of the bands, by up to 38% for
the least Kvco/f (ss and 125 C) and 19% for Kvco at 4 GHz (ss and
125 C).

======================  ================  ======  ================  ======
figure                  tt, −40 C before  after   tt, 125 C before  after
======================  ================  ======  ================  ======
vco_low (GHz)           1.505             1.488   1.747             1.718
vco_high (GHz)          9.583             9.628   9.056             9.118
vco_overlap (%)         23.52             28.58   10.41             17.1
vco_startup             1                 1       1                 1
bias_startup            1                 1       1                 1
``kvco_min_pct_per_v``  99.86             110.9   59.54             75.59
``kvco_max_pct_per_v``  129.3             131.2   89.14             93.06
``band_4g``             10                10      11                11
``vctrl_4g_v``          0.356             0.36    0.343             0.353
``kvco_4g_ghz_per_v``   4.722             5.025   3.191             3.647
``ivco_4g_ma``          0.7338            0.7363  0.841             0.8455
``startup_ns``          3.567             3.567   3.25              3.25
``ckp_rise_ps``         14.61             14.61   18.96             18.96
``ckp_fall_ps``         12.41             12.41   15.35             15.35
``ibias_cp_ua``         9.79              9.78    10.61             10.59
``ibias_vco_ua``        19.76             19.77   21.5              21.49
``vpre_v``              0.2381            0.2381  0.2336            0.2336
``vpre_settle_ns``      117.5             117.5   127.5             127.5
``vctrl_cin_ff``        0.57              0.57    0.59              0.59
======================  ================  ======  ================  ======

======================  ================  ======  ================  ======
figure                  ss, −40 C before  after   ss, 125 C before  after
======================  ================  ======  ================  ======
vco_low (GHz)           1.085             1.077   1.308             1.295
vco_high (GHz)          8.133             8.197   7.747             7.809
vco_overlap (%)         22.88             29.89   7.225             14.92
vco_startup             1                 1       1                 1
bias_startup            1                 1       1                 1
``kvco_min_pct_per_v``  102               118.7   52.48             72.58
``kvco_max_pct_per_v``  134.6             137.4   83.52             88.43
``band_4g``             6                 6       7                 7
``vctrl_4g_v``          0.352             0.359   0.341             0.354
``kvco_4g_ghz_per_v``   4.849             5.275   2.947             3.5
``ivco_4g_ma``          0.5731            0.5764  0.6755            0.6804
``startup_ns``          4.749             4.749   4.197             4.197
``ckp_rise_ps``         18.94             18.94   24.74             24.74
``ckp_fall_ps``         15.95             15.95   19.64             19.64
``ibias_cp_ua``         7.65              7.64    8.92              8.91
``ibias_vco_ua``        15.45             15.47   18.12             18.12
``vpre_v``              0.2246            0.2246  0.2193            0.2193
``vpre_settle_ns``      155.6             155.6   169.1             169.1
``vctrl_cin_ff``        0.54              0.54    0.56              0.56
======================  ================  ======  ================  ======

======================  ================  ======  ================  ======
figure                  ff, −40 C before  after   ff, 125 C before  after
======================  ================  ======  ================  ======
vco_low (GHz)           1.988             1.975   2.299             2.269
vco_high (GHz)          10.88             10.9    10.28             10.34
vco_overlap (%)         25.06             29.1    12.61             18.4
vco_startup             1                 1       1                 1
bias_startup            1                 1       1                 1
``kvco_min_pct_per_v``  98.55             107.5   60.93             75.46
``kvco_max_pct_per_v``  128.3             130.8   89.77             95.35
``band_4g``             15                15      17                17
``vctrl_4g_v``          0.344             0.348   0.361             0.367
``kvco_4g_ghz_per_v``   4.848             5.088   3.307             3.677
``ivco_4g_ma``          0.8849            0.8876  1.065             1.067
``startup_ns``          2.769             2.769   2.551             2.551
``ckp_rise_ps``         11.54             11.54   14.74             14.74
``ckp_fall_ps``         9.92              9.92    12.34             12.34
``ibias_cp_ua``         11.93             11.88   12.7              12.68
``ibias_vco_ua``        24.08             24      25.67             25.67
``vpre_v``              0.2509            0.2509  0.2472            0.2472
``vpre_settle_ns``      87.6              87.6    94.8              94.8
``vctrl_cin_ff``        0.6               0.6     0.62              0.62
======================  ================  ======  ================  ======

The oscillator runs of the block benches also go from band to band in one
transient, start from the held ring and read CKP, so the hazards of 30.2
apply to them as well. They were not changed here.

30.6 Sweep stall at ff and −40 C
--------------------------------

In the CI runs of 0113ed9 and a5f8380, on kc_vco with the ring bias
filter, the band sweep at ff and −40 C stalled at the 2 ps rung after
22,036 steps in both runs (114.5 and 122.0 s of CPU), and ran through at
1 ps (117.9 and 142.7 s). That point then took 4.9 and 5.7 CPU-minutes
against the 4 a point of its budget, while every other point took 2.6 to
3.2. In the CI run of 5fe14a2, before the filter, no point took more than
3.6. The node and device at the stall were not looked at, so the cause is
not known, and the ladder is unchanged. The row vco_cpu in
signoff/pending holds it.

31 CPU time of the arm and divider benches
==========================================

The figures below are schematic figures, each from one
``signoff sim signoff/katabatic.toml BENCH --corner CORNER`` run unless a
note says otherwise. A CPU time is the bench's own total of its ngspice
transients. The runs were made while 6 to 16 other simulations shared the
8 cores, and the same deck with the same steps took up to two thirds more
CPU in one run than in another (div_n17 at tt, 7920 steps, from 63.1 s to
99.4 s), so step counts are given beside the CPU times.

31.1 Ground source in the arm deck
----------------------------------

The arm decks tied VSS to ground through a 0 V source. On the first 3 ns
of the armed deck at tt, that source raised the Newton iterations from
5339 to 8717 over the same 1655 time steps, and the CPU time from 21.5 s
to 37.9 s with the two decks run side by side. The divider alone in the
same deck gave 9913 iterations with the source and 5266 without, over
1650 steps, so the divider's switching sets the extra iterations and the
bias and pump devices are evaluated in each of them. The arm decks now use
node 0 as ground. The armed event at tt is 39.04 fC with either ground,
the same to the 0.01 fC that the log prints. The div decks already used
node 0.

31.2 Arm bench in one run
-------------------------

The armed and unarmed cases were two runs of 31.7 ns each. They are now
one run of 15.7 ns. T0ARM is low over the first two FB rises after RSTN
and rises at 8.6 ns, as in the old armed run, and one FB rise with T0ARM
held high follows the armed one. The filter charge is sampled 1 ns after
RSTN and 1 ns after each FB rise, so the first FB rise also lies inside a
sampled interval. Intervals that end before T0ARM rises give the unarmed
figure, and the rest give the armed figure. The old unarmed run looked at
six FB rises with T0ARM low, and the one run looks at two.

A first version raised T0ARM at 12.6 ns, after three FB rises, and ran for
19.7 ns. At tt it gave 39.25 fC (4.41%) against 39.04 fC (4.92%) and took
177.6 s, so the arm time of the old armed run was kept.

The figures and CPU times are listed below. The old figures are those of
the CI run of ae6a2b5, and the old bench's run at tt on this machine gave
the same figures.

===========================  ==========  ==========  ==========
figure or run                tt          ss          ff
===========================  ==========  ==========  ==========
arm_pulses_armed, old, new   1, 1        1, 1        1, 1
arm_pulses_unarmed           0, 0        0, 0        0, 0
arm_charge_error_pct         4.92, 4.92  4.13, 4.13  5.08, 5.08
armed event, new             39.04 fC    36.06 fC    45.82 fC
old CPU, CI run of ae6a2b5   23.7 min    25.1 min    25.0 min
old CPU, this machine        784.9 s
old steps                    30194
new CPU                      129.2 s     113.5 s     123.3 s
new steps                    8572        8572        8574
===========================  ==========  ==========  ==========

31.3 Arm sweep in one run
-------------------------

The four T0ARM phases of the divider bench (20) were four runs of 7.7 to
8.9 ns, each from power-up. They are now one run, div_arm, of 31.7 ns. The
arrivals are placed from the second FB rise of div_n10, as before, at FB
cycles 0 (early, 40 ps before the rise at the source), 4 (edge, 22 ps
before), 7 (on the FB fall) and 10 (after, 10 ps before). Each arrival is
held high for 4.4 ns. T0ARM then falls, arm1 clears in the next FB low
time and arm2 at the FB rise after it, so the next arrival comes one or
two FB cycles after a window closes. Pulses outside the four windows count
as unarmed. The run stops the bench if its FB rises lie more than 1 ps
from those of div_n10 carried forward.

The early phase is the first arrival of the run, so that part of the deck
is the same as the old early run. Every phase kept its offset from the
nearest FB rise and its pulse width at every corner, and the early phase
still gives the short pulse of 20. At tt the offsets and widths are
−23.6 ps and 179.7 ps, −5.5 ps and 199.2 ps, −780.5 ps and 199.2 ps, and
+6.4 ps and 199.2 ps. The early phase gives 190.8 ps at ff and 198.6 ps
at ss.

div_n10 now ends at 13.9 ns, 0.4 ns after the sixth FB rise after T0ARM,
and div_6g at 6.4 ns, after its fourth FB rise. A T0P pulse can start only
at an FB rise, and nothing later was read. The bench stops if either run
holds fewer FB rises than its rows read.

The figures, steps and CPU times are listed below. The old figures are
those of the CI run of ae6a2b5.

=============================  ============  ============  ============
figure or run                  tt            ss            ff
=============================  ============  ============  ============
count_error, old, new          0, 0          0, 0          0, 0
t0p_width_error_ps             0.79, 0.79    1.42, 1.42    0.36, 0.36
t0p_pulses_armed               1, 1          1, 1          1, 1
t0p_pulses_unarmed             0, 0          0, 0          0, 0
tdel_error_ps                  1.61, 1.61    2.18, 2.18    1.2, 1.2
t0p_armed_least and most       1, 1          1, 1          1, 1
t0p_phase_width_error_ps       20.26, 20.26  1.42, 1.42    9.22, 9.22
old CPU, CI run of ae6a2b5     12.2 min      11.1 min      12.7 min
old steps                      42526
new CPU                        435.8 s       396.7 s       449.0 s
new steps                      38832         35141         38831
=============================  ============  ============  ============

The old and the new bench were also run at tt side by side, outside
signoff, so that both met the same load. The old bench took 453.9 s in
42526 steps and the new one 430.3 s in 38832 steps, with the same figures.

31.4 Divider bench over its budget
----------------------------------

At the 2 ps rung the divider decks take about 1.8 ps a step, and on this
machine 8 to 16 ms of CPU a step with the load. The rows need about 69 ns
of simulation at tt and ff: the six FB cycles after T0ARM in div_n10, the
four arm windows of 4.4 ns with the clearing between them, three count
intervals at N = 17 and 20, one at N = 16 and three at 6 GHz, each run
after its own start from power-up. That is about 38,800 steps, or 350 to
450 s, against the 240 s budget. The one-run sweep saves the starts of
three runs less the clearing cycles, 13% of the sweep's steps and 9% of
the bench's. A further cut needs fewer simulated nanoseconds than the rows
now read, or a coarser first rung, and neither was made. The budget stays
missed.

A coarser rung was tried by hand on the tt decks of div_arm and div_n17
at a 3 ps limit. Neither stalled, and they took 11143 and 5664 steps
against 15576 and 7920, 28% fewer. The counts were unchanged. The early
phase read −24.1 ps from its FB rise and 179.9 ps wide (20.1 ps short,
against 20.26 ps), and the other phases 198.95 ps against 199.21 ps. A
3 ps first rung for the whole bench would take it to about 28,000 steps
at tt, still above the budget at the present cost a step. Its full-width
pulses came out 0.26 ps narrower, which would move t0p_width by about as
much, so it was left for a change of the ladder itself with runs at every
corner.

32 CPU time of the testpump and pump benches
============================================

In the last CI run the testpump bench took about 14.3 CPU-minutes a
corner against a budget of 4, and the pump bench 7.0, 6.8 and 12.7 at tt,
ss and ff against 5. Both benches were profiled from their own logs on the
schematic, each run with ``signoff sim signoff/katabatic.toml BENCH``
at one corner. Other runs shared the machine (load average 8 to 15 on 8
cores), and the same deck with the same steps took up to 2.5 times more
CPU from one run to the next, so step counts are given beside the CPU
times. Every figure below comes from the schematic.

32.1 Test pump bench profile
----------------------------

The runs of the testpump bench at tt before the change are listed below.

=========  ==========================  =======  =======
run        simulated                   steps    CPU (s)
=========  ==========================  =======  =======
static     23 operating points         none     18.5
mismatch   3 × 8 ns                    12063    31.5
pulses     12 × 32.2 to 33.6 ns        196574   428.9
=========  ==========================  =======  =======

The 2 ps limit set nearly every step of the pulse runs. Each pulse run
released PRE at 2 ns, started the pulse at 12 ns and read both filter
nodes 20 ns after it, so 30 ns of each run lay outside the pulse and its
recovery. The 20 ns were needed because VC1 and VCTRL meet through the
filter resistor with a time constant of about 2 ns at ss, and each node
was read on its own. The mismatch runs read their current from 4 to 5 ns
and ran on to 8 ns. One T0 at N = 10 and two T0 at N = 20 are the same
0.4 ns pulse, and two T0 at N = 10 and four T0 at N = 20 the same 0.8 ns
pulse, so two of the twelve runs repeated others exactly.

32.2 Test steps read by their charge
------------------------------------

After the test pump has switched off, the charge on C1 and C2 no longer
changes, and both nodes settle to that charge over C1 + C2, the same sum
that the expected step uses (3 pF and 100 fF, each scaled by cscale).
Both nodes are now read 5.9 ns after the end of T0P, and the settled
step is taken as (C1·ΔVC1 + C2·ΔVCTRL)/(C1 + C2). The capacitance on
VCTRL is not exactly 100 fF, so the reading carries an error in
proportion to the gap between the nodes when they are read. On one run
at tt (one T0 at N = 20) the reading was 0.22% low 0.5 ns after the
pulse, 0.094% low after 2 ns, 0.009% low after 6 ns and within 0.001%
after 10 ns, against both nodes read after 20 ns (10.4201 mV). When read,
the gap is about 3% of the step at tt and ff and up to 6.5% at ss. The
bench stops if it exceeds 10%, where an error of 10% in C2 would move the
reading by 0.03%. The error is nearly the same share of every step, so
the charge spread moves less than the step error.

The same weighted voltage held within 1 uV from 50 ps after the PRE
release until the pulse, so PRE is now released at 0.2 ns and the pulse
starts at 0.8 ns. Each pulse run is now 6.8 ns plus its pulse.

32.3 Changes kept
-----------------

1. The test steps are read by their charge 6 ns after the pulse, 0.6 ns
   after the PRE release (32.2).
2. A pulse whose width another divider has already run takes that run's
   reading, and the log names the run. Ten runs cover the twelve pulses.
3. The UP and DN mismatch runs assert both pumps 1 ns in and read the
   current from 2 to 3 ns, 1 ns after the edge as before, then stop. The
   operating point leaves the pump settled, so nothing before the edge is
   read. The three currents were unchanged to four digits.
4. The transient decks of the testpump bench use KLU, and the pulse runs
   save VC1 and VCTRL only. A pulse run took the same 32403 iterations
   with KLU as with the sparse solver.
5. The static runs log their CPU time, and the bench closes with its
   total for operating points and transients together.

32.4 Seed operating points of the pump bench at ff
--------------------------------------------------

At ff the seed operating points took 155 s, while each point that was
found took 0.2 to 10 s. Seeds 4 and 5 fail the first try, Newton from
the nominal nodeset, and are found by gmin stepping. After the failed
Newton, ngspice fell back to its own transient operating point, which ran
about 65 s before it failed as well, with an iteration limit of 100 or
1000. The first try now turns that fallback off (``optran`` with a step
of 0), and the failed Newton of seed 4 took 3 s in place of 70 s. The
seed operating points at ff then took 26 to 42 s, and every seed reached
the same point as before.

The probe run of the nominal offsets found its operating point by gmin
stepping of its own. It now starts from the nominal operating point at
lock, as the lock run already did, and took the same 4188 steps and 9129
iterations at tt.

32.5 KLU on the pump decks
--------------------------

With KLU the probe run at ff took 22466 iterations for its 4188 steps,
against 9064 with the sparse solver, and 74 s of CPU against 30 s. The
cause was not traced. The pump decks keep the sparse solver, and their
cycle runs save only the six vectors that the tables hold.

32.6 Results
------------

The rows of the testpump bench before and after the change are listed
below. Each figure before the change comes from the previous bench run
on this machine at the same corner.

==========================  ======  ======  ======  ======  ======  ======
row                         tt old  tt new  ss old  ss new  ff old  ff new
==========================  ======  ======  ======  ======  ======  ======
tp_step_error (%)           2.603   2.61    2.586   2.6     2.73    2.721
tp_charge_spread (%)        1.402   1.401   1.558   1.558   1.236   1.227
tp_peak (V)                 0.3223  0.3223  0.2916  0.2916  0.3624  0.3624
updn_mismatch (%)           0.2615  0.2615  1.405   1.405   0.1782  0.1782
leak (nA)                   0.1786  0.1786  1.092   1.092   0.3953  0.3953
==========================  ======  ======  ======  ======  ======  ======

The step error moved by 0.014 points and the spread by 0.009 points at
most, well inside the 0.05 to 0.07 points between the 2 ps and 1 ps runs
of 11.4. The CPU of the bench, operating points included, is given below
in seconds. The second figure at tt is a rerun of the final bench with
the load average near 14, which took the same steps.

=========  ==============  ==============  ==============
corner     before          after           pulse steps
=========  ==============  ==============  ==============
tt         479             108, 170        196574, 37920
ss         575             136             196574, 37920
ff         552             156             196574, 37920
=========  ==============  ==============  ==============

The pump bench kept every figure at every corner: static phase error
13.06, 10.17 and 12.87 ps and spur −81.36, −88.48 and −67.61 dBc at tt,
ss and ff. Every seed line of the log (UP current, charge, offset and
zero-charge offset) and the nominal probe charges are the same as before,
and every run took the same steps. The bench CPU and the part of it
taken by the seed operating points are listed below.

=========  ==========  ==========  ====================  ====================
corner     before (s)  after (s)   seed points, before   seed points, after
=========  ==========  ==========  ====================  ====================
tt         260         269         2.7 s                 3.2 s
ss         293         275         3.1 s                 3.4 s
ff         391         328, 329    155.0 s               25.6 s, 42.2 s
=========  ==========  ==========  ====================  ====================

At tt and ss the change leaves the same work, and the difference is the
load of the machine. At ff the 130 s that the seeds' fallback took is
gone, but the lock and seed runs took 162 s before and 206 to 227 s after
for the same 25,828 steps, with load averages of 10 to 14. The pump bench
still runs at about 4.5 to 5.5 CPU-minutes a corner on a loaded machine.
Its ten one-cycle seed runs and the two-cycle lock and probe runs hold
about four fifths of its steps, and each runs until 0.3 ns before the
next REF edge, where its charge is read. A copy of the seed 7 run at tt
with the pump's OUT and TPOUT currents recorded showed why a shorter seed
run does not serve. Of the 0.0605 fC that the pump put into the filter
over the cycle, 0.0032 fC (5%) came at the falling REF and FB edges, 2 ns
after the rising ones. The charge read from the filter voltages at 4.2 ns
was 0.0609 fC, 0.8% above the integral of the currents, which is about
0.1 ps of that seed's zero-charge offset.

33 Shot bench CPU time
======================

The shot bench took 3.0, 3.0 and 3.5 CPU-minutes at tt, ss and ff in the
CI run of ae6a2b5, against a budget of 2. Every figure below is a shot
bench figure from the schematic netlists of kc_pfd and kc_tsel, from
``signoff sim signoff/katabatic.toml shot --corner C`` or from a deck of
that bench run by hand, as named. CPU times were taken while 8 to 16
simulations shared the 8 cores, and the same deck with the same steps
varied by up to 50% from run to run. Step counts are therefore given
beside them, and the comparisons of section 33.4 come from runs made side
by side.

33.1 Where the time went
------------------------

The runs of the bench at tt before the change are listed below (bench
CPU 109.2 s). Every transient ran at the 2 ps rung of the ladder from
start to end, about 500 steps a simulated ns, and no run stalled.

==========================  ===========  ======  =======
runs                        simulated    steps   CPU (s)
==========================  ===========  ======  =======
shot, six offsets           22.5 ns      11496   54.3
select                      0.9 ns       471     4.0
PHOK, three cases           3 × 4.4 ns   6746    33.0
lock, five offsets          5 × 0.7 ns   1875    17.8
==========================  ===========  ======  =======

Most of the simulated time was waiting, not switching. Each shot deck
waited 1.75 ns between SSARM and the REF edge, each PHOK deck ran a whole
4 ns cycle for a window that settles 0.3 ns after its first edge, and
the widest shot ran 4 ns more to show that no second shot follows. In
the phok_lag25 deck ngspice took 2.26 Newton iterations a step, and the
device loads took 8.05 s of its 9.34 s of transient time.

Every deck also paid for its operating point. Direct iteration never
converged on the detector, so ngspice went on to gmin stepping: about
500 iterations in all at tt, and about 1400 at ff, where itl1=1000 let
the direct iteration run ten times longer before it gave up. At ff that
was 3 to 4 s of CPU for each of the 15 decks, about the half minute by
which ff exceeded tt in CI.

Three other levers were tried by hand on the shot_1200, phok_lag25 and
lock_5 decks at tt and left.

- A coarser step limit. At 10 ps and 20 ps every deck stopped with
  "Timestep too small" at drive_ref_0 within the first 0.25 ns. At 5 ps
  the decks ran, but the UPSS error of shot_1200 fell from 0.86 to
  0.26 ps and the UP width of lock_5 rose by 0.56 ps, more than the step
  noise of 11.4.
- KLU. Two pairs of phok_lag25 runs took 10.7 and 12.9 s with KLU and
  10.9 and 8.9 s without, so no gain showed through the load.
- Fewer saved vectors. The table came out byte for byte the same and
  the CPU moved within the load noise. It is kept for the memory.

33.2 Changes
------------

No step limit, ladder rung, corner, offset or row was changed.

1. The operating point is found by source stepping alone (noopiter and
   gminsteps=0). It took 105 iterations on the lock_0 deck at tt,
   against 529, and 120 to 276 on the lock_0, shot_400 and phok_lag25
   decks at ff, against about 1420. It found the same point: no node
   differed by more than 55 uV, and those that moved at all are inner
   stack nodes held by off devices. ff and cold runs keep itl1=1000 and
   cold runs the shunt.
2. Each shot deck raises SSARM at 0.1 ns, 50 ps after the clocks fall,
   and REF rises 1 ns after SSARM. FB falls at least 0.2 ns before REF
   rises, and REF stays high until 0.3 ns after FB rises, so FB is low
   when REF rises and REF is still high when FB rises, as in the
   self-test, where the offset is under half the 4 ns period. The second
   cycle, which shows that no second shot follows, moved from the widest
   shot (4 ns) to the 200 ps shot (1.55 ns), whose cycle is the shortest
   of the shots that give a pulse. Each deck ends 0.2 ns after the FB
   source edge.
3. The PHOK decks run a 1.6 ns detector cycle in place of 4 ns, and PHOK
   is still read at the REF rising edge after one cycle. The bench logs
   the last PHOK edge before the read and stops if it comes after the
   REF fall. The detector power of the phok_lag25 deck is taken back to
   a 4 ns period by adding the mean power of the 0.2 ns before the
   falling edges for the 2.4 ns that are not simulated.
4. The lock decks end 0.2 ns after the first edge in place of 0.4 ns.
5. The test select, its two drivers and the TP load are placed only in
   the shot and select decks, which read TP.
6. Only the vectors written to the table are saved.

The steps of a bench run fell from 20588 to 11611 at every corner.

33.3 UPSS after SSARM
---------------------

A first form of change 2 kept SSARM at 0.45 ns and put the REF edge
0.35 ns after it for the three smallest offsets. upss_error then rose
from 0.86 to 0.97 ps at tt and from 0.87 to 1.08 ps at ss. The width
depends on the time from SSARM to the REF edge and not on the time since
the start of the run, as the hand runs of the shot_400 deck at ss below
show.

================  =============  ===============
SSARM to REF      clocks fall    UPSS error (ps)
================  =============  ===============
0.35 ns           0.2 ns         1.077
0.35 ns           0.6 ns         1.077
0.75 ns           0.2 ns         0.949
0.95 ns           0.2 ns         0.865
0.95 ns           0.05 ns        0.865
1.15 ns           0.2 ns         0.904
1.75 ns           0.2 ns         0.87 (bench before the change)
================  =============  ===============

At tt the same first form gave 0.95 and 0.97 ps at 0.35 ns (offsets of
200 and 400 ps), 0.92 ps at 0.55 ns, 0.90 ps at 0.75 ns and 0.87 ps at
1.15 ns, against 0.86 ps at 1.75 ns. The cause inside the detector was
not traced. The shot decks therefore wait 1 ns after SSARM. In the
product the logic changes SSARM on a REF falling edge, 2 ns ahead of the
REF edge that starts the shot.

33.4 Results
------------

The bench before the change (commit a35b03f) and after it (commit
3b952db) was run side by side at each corner, so that both saw the same
load. The figures are listed below.

==============================  ========  ======  ======  ======  ======  ======  ======
figure                          limit     tt      tt      ss      ss      ff      ff
                                          before  after   before  after   before  after
==============================  ========  ======  ======  ======  ======  ======  ======
upss_error (ps)                 ≤ 3       0.8597  0.8384  0.8727  0.8635  1.060   1.045
phok_lead150                    0         0       0       0       0       0       0
phok_lag150                     0         0       0       0       0       0       0
phok_lag25                      1         1       1       1       1       1       1
reset_width (ps)                40–60     42.86   42.86   58.13   58.13   33.14   33.14
deadzone                        1         1       1       1       1       1       1
detector power, 250 MHz (uW)              4.8     4.8     4.8     4.8     5.5     5.5
steps                                     20588   11611   20586   11611   20588   11611
bench CPU (s)                             133.8   75.3    107.8   65.2    107.7   43.3
==============================  ========  ======  ======  ======  ======  ======  ======

Every row kept its reading. upss_error moved by 0.02 ps at most, within
the 0.24 ps that it moved between the 2 ps and 1 ps limits (11.4). The
select delays, the complement skew and the net widths of the dead-zone
cases came out the same to 0.01 ps. reset_width stays open at ff with
the same 33.14 ps.

The bench CPU fell to 0.56, 0.60 and 0.40 of the earlier bench at tt, ss
and ff. ff gains most because its operating points cost most. The
machine load moved the absolute figures widely: commit 1a53aaa, which
differs from 3b952db only in the second cycle, took 66.7 s and 96.8 s
at ff in two runs. On the CI figures of 3.0, 3.0 and 3.5 CPU-minutes the
ratios give about 1.7, 1.8 and 1.4 CPU-minutes.

The bench at commit 1a53aaa was also run once at the four crossings of
the corners. Every row held apart from reset_width with fast transistors
at −40 C, as before (design notes 16.6). upss_error and reset_width were
0.884 and 49.82 ps at slow and cold, 1.259 and 42.54 ps at fast and hot
at low supply, 0.8634 and 56.95 ps with fast passives and 1.046 and
33.73 ps with slow passives.

33.5 Planted slip in the lock window
------------------------------------

tests/faults/pfd_window_from_ref.patch replaces the planted slip of the
pump bench. It connects the top of R4, the first RC stage of the FB
window, to ref_drive4 in place of fb_drive4, as when the REF row of the
window is copied and one pin is not renamed. fb_d6 then follows REF, so
DN is sampled a window after REF, as in the first cut of design review
R3. With FB 150 ps early, DN has been reset by then and PHOK reads high.

The faulted bench was run in a copy of the project at commit 3b952db at
each corner. It gave phok_lead150 = 1 at tt, ss and ff, against 0
without the slip. Every other row gave the same figure as without it.
Of the notes, only the last PHOK edge of the phok_lag150 deck moved, by
2 to 4 ps, and the UPSS width of the 1200 ps shot at ff, by 0.01 ps. The
bench CPU was 55.4 s at tt, 65.3 s at ss and 47.1 s at ff, about 2.8
CPU-minutes for the three corners.

34 Logic bench CPU time
=======================

The logic bench runs once, at tt, against a budget of 480 s of CPU. Its
last CI run took 18.8 CPU-minutes, before each co-simulating ngspice run
was pinned to a core of its own. Every run below was made with
``signoff sim`` at tt, two runs side by side, while other benches held the
machine at a load of 7 to 15 on 8 cores, so the CPU times read higher than
they would on an idle machine. All figures come from the behavioural loop
model through d_cosim, or from Icarus where that is stated.

34.1 Where the time goes
------------------------

The CPU of each model case is listed below, in seconds, for the run of
commit a35b03f (pinned runs, nothing else changed) and for the run of this
change. The whole bench is taken from the shell's count for a35b03f and
from the bench's own note for this change. Both runs gave the same host
values in every case.

==============  ========  ===========
case            a35b03f   this change
==============  ========  ===========
cold_n10        1.5       1.3
cold_n16        1.6       1.4
cold_n20        1.5       1.4
bands_high      0.9       1.3
bands_low       1.3       1.4
cal_n16         27.7      29.8
late_30ps       23.3      23.6
lostlock        3.2       3.2
leakstep        121.9     123.7
selftest_n10    149.3     143.1
selftest_n20    130.6     148.5
leak_n10        121.6     142.5
leak_n20        112.8     120.1
gain_high       22.8      22.0
gain_low        24.7      23.8
model cases     745       787
whole bench     752       792
==============  ========  ===========

The five self-test cases take 84% of the bench. Each runs ten windows of
4096 open REF cycles, two for calibration and two for each of the four
samples, and these are 92% of the 44,600 cycles of the run at N = 20. That
run accepted 1,246,443 points, 28 a cycle, in 3.8 million iterations. A
profile of cal_n16 pinned to one core put 61% of the time in ngspice, 21.5%
in the kernel and 6.3% in the C library, 3.4% in libgomp and 2.0% in
Icarus. The kernel and library share is the thread hand-off between
ngspice and Icarus. d_cosim advances Icarus at every accepted time point
and not only at input events, so the hand-offs follow the point count.
The stop condition on DONE costs nothing measurable. The cal_n16 deck run
without it to the time at which DONE rose took 274,524 points against 274,520 and 26.1 s
against 26.1 s.

34.2 Reference cycles
---------------------

Every window that a case runs is read by its check. The window length is
fixed at 4096 cycles in kc_fb_count, each sample is a base and a pulse
window, and check_selftest reads all three readings, so no case can run
fewer windows. The cold cases at N = 10, 16 and 20 and cal_n16 are
prefixes of the self-test runs at the same N. Reading them from the longer
runs would save about 33 s, but searches_end and flags_end would then be
read after the self-test and not at the end of their own sequence, so each
case keeps its own run.

34.3 Step limit
---------------

The step limit that the bench passes to the scenario deck was varied on
the cal_n16 deck of the run of a35b03f. The results are listed below.

==========  ========  ========  ======
limit (ns)  accepted  rejected  N_CAL
==========  ========  ========  ======
0.4         307,120   38,008    4167
0.5         275,983   26,541    4167
0.6         275,770   26,614    4166
0.7         244,715   12,739    4167
0.8         283,728   34,496    4167
0.9         259,082   27,278    4167
1.0         274,520   34,105    4167
2.0         295,056   42,822    4166
4.0         295,056   42,822    4166
==========  ========  ========  ======

The point count follows no order in the limit, because the limit mostly
changes which steps after an edge are rejected. A value chosen for the
fewest points holds only for the deck it was chosen on, and any change to
the scenario deck moves it, so the limit stays at 1 ns.

34.4 Verilator in place of Icarus
---------------------------------

The logic, the cosim wrapper and the host were built with vlnggen
(``--timing``) and run in the same decks. cal_n16 gave the same host values
in 274,515 points against 274,520, and took 21.8 s against 30.7 s with the
two runs side by side, with 0.8 s of system time against 6.0 s. lostlock
gave the same host values. selftest_n10 declared lock at cycle 510 against
489, with d_ss0 at 104 against 105 and readings of 106, 207 and 315 against
105, 207 and 314. Verilator runs the host's non-blocking assignments in
its initial blocks as blocking ones (its INITIALDLY warning), which moves
the register accesses against the logic's own clock edges. It is also
two-state, so the unknown-output checks of the wrapper and of the model
monitor could no longer fire, and each set of defines took about 16 s of
CPU to build. Verilator was therefore not taken. The decks and the build
belong to the model library, and the host's register tasks would have to
be rewritten first.

34.5 Host line split by the stop message
----------------------------------------

In a run of the bench with the acq_timer_kept fault, case leak_n20 ended
with "host line not understood: 'host: 3 : condition met: stop when
v(done) > 0.525'". Icarus buffers its output apart from ngspice, and
ngspice's stop message was written at a boundary of Icarus's buffer that
fell inside a host line. The same can fail a clean case at random. The
cosim wrapper now flushes Icarus's output on every REF fall, so the
buffer only ever holds whole lines. The same fault deck then gave whole
lines, and cal_n16 took the same 274,520 points and printed the same host
lines with and without the flush (34.9 s against 34.1 s side by side).

34.6 Outcome
------------

The bench took 792 s of CPU in the run of this change against 480 s, with
both rows met (logic_bench 0 failures and logic_reset 0 unknown bits) and
every host value of the fifteen model cases as in the run of a35b03f. The
rest of the bench, the nine Icarus cases, the reset test and the builds,
takes about 5 s. With pinning the bench took 12.5 to 13.2 CPU-minutes on
a loaded machine, against 18.8 in the last CI run without it. What
remains is the cost of an accepted point in the scenario deck and the
hand-off to Icarus at every point, both in the model library, and neither
was changed here.

35 CPU of the sign-off run
==========================

The budgets of the plan are CPU-minutes a corner, retries included, and
every bench now closes its log with one line that gives its whole CPU,
child processes included (bench::cpu_total_note). ``make cpu_table``
turns those lines into a table by bench, point and fault, and CI prints
it after the sign-off run.

35.1 Co-simulating runs pinned to one core
------------------------------------------

A d_cosim run hands over between ngspice and Icarus at every time point.
On an idle core each wake-up is slow, so such a run took 65.7 s of wall
time and 50.7 s of CPU alone, against 35.4 s and 35.1 s pinned to one
core. bench::attempt now claims a free core for every deck that holds a
d_cosim instance, with a lock file under TMPDIR for the length of the run,
and starts ngspice under taskset on it. With every core claimed the run
goes unpinned. The model, lock, logic and loop benches all go through
it.

35.2 Faults aimed at short benches
----------------------------------

signoff reruns a fault's row at every corner after all rows have run, so
the model fault on bw_high reran the whole model bench three times and
ran past signoff's 60 minutes on a clean clone. The three faults are now
aimed at the shortest bench that shows each.

.. list-table::
   :header-rows: 1
   :widths: 24 36 20 20

   * - Fault
     - Slip
     - Bench and row
     - Note
   * - pump_source_sram
     - the loop pump's UP source drawn as pmos_sram
     - lock bench, lock_time (fails at ff)
     - 27.4
   * - pfd_window_from_ref
     - the first RC stage of the FB lock window fed from REF
     - shot bench, phok_lead150 (fails at every corner)
     - 33.5
   * - acq_timer_kept
     - the acquisition timer not cleared at a loop closure
     - logic bench, logic_bench
     - none; the patch holds its own account

The half-size test pump and the swapped replica inputs are no longer
planted, because no short bench shows them. A fault whose patch no longer
applies fails in signoff with patch's own reason. This was run once by
hand on a copy with a context line of acq_timer_kept.patch changed, and
gave "error acq_timer_kept: patch exited with 1: 1 out of 1 hunk FAILED".

35.3 Sign-off run after the changes
-----------------------------------

The CI run of commit 64d5f52 (``.ci/run`` on a clean clone with an empty
home folder, 8 cores) took 28 minutes of wall time and 172 CPU-minutes of
bench and fault runs, against 90 minutes and about 581 CPU-minutes for
the CI run of ae6a2b5. The CPU of each bench is listed below in CPU-minutes a corner,
from the closing line of each bench's log.

==========  ===========  ===================  ======
bench       ae6a2b5      64d5f52              budget
==========  ===========  ===================  ======
loop        44.5 – 46.2  18.3 – 25.9          30
model       23.7 – 25.2  8.9 – 9.5            14
lock        (in model)   1.1 – 1.6            4
vco         11.0 – 14.3  1.8 – 2.0            4
arm         23.7 – 25.1  1.5 – 1.9            3
testpump    14.2 – 14.3  1.7 – 2.0            4
div         11.1 – 12.7  5.8 – 6.1            4
pump        6.8 – 12.7   3.7 – 4.7            5
shot        3.0 – 3.5    0.9 – 1.0            2
logic       18.8         8.4                  8
faults      87 in all    12.4 in all          18
==========  ===========  ===================  ======

The earlier figures are the simulations alone for the model bench, and
the newer ones every process of each bench. The loop bench at ff was the
longest path, ending 25 minutes into the sign-off run. The div bench
misses its budget with the attempts of section 31.4, and the logic bench
misses by 0.4 CPU-minutes with those of section 34. Both stand in
signoff/pending.

Every row met before was met again. The figures that moved by more than
their step noise are the oscillator bands, now read on a settled ring
(section 30), bist_error, now read at N = 20 alone (section 28.2), and
the agreement figure of the loop bench, whose step is now placed from the
model's lock point (section 29.5). The agreement figure was 14.2%, 12.1%
and 8.7% at tt, ss and ff against 16.2%, 15.6% and 10.7% in the CI run of
ae6a2b5. The steps were 67.1, 68.6 and 72.7 ps, against 61.7 ps at tt
when the step was placed from the settling run's lock point.

35.4 Second sign-off run
------------------------

The CI run of commit 12b9b71, whose benches differ from 64d5f52 only in
how the loop and pump benches read their CPU count, was made on the same
machine with nothing else running. Every row figure came out the same to
the last digit, but every bench read about 20% more CPU: 201.9
CPU-minutes in all (189.9 in the benches and about 12 in the faults) and 32
minutes of wall time. The loop bench took 24.0, 22.8 and 31.2 CPU-minutes
at tt, ss and ff, the pump bench 4.3, 4.5 and 5.8, the div bench 7.9, 7.1
and 7.5, and the logic bench 9.9. The loop and pump benches at ff are
therefore within their budgets in one run and over them in the other,
and both stay in signoff/pending with the div and logic benches. The
cause of the 20% was not found, and CPU figures from a single run carry
at least that much doubt.

A third run, of commit e7e4cfa, which passes the settling run's ladder to
bench::transient as an argument, gave every row figure again to the last
digit, in 32 minutes and 199.0 CPU-minutes (188.2 in the benches). The
loop bench took 23.4, 22.9 and 32.4 CPU-minutes at tt, ss and ff, and the
pump bench 4.1, 4.0 and 5.5, so the higher reading of 12b9b71 held.


36 Logic size and the flow in CI
================================

The first routed logic held 7725 cells, and the flow took 84 to 104
CPU-minutes, most of it in detailed routing (sections 17 and 21), so it
ran outside CI. The logic has been rebuilt toward 3,000 cells, and the
flow now runs in the sign-off run as the bench ``flow``.

36.1 Cell counts
----------------

The counts below come from the flow's own synthesis with the hierarchy
kept (SYNTH_HIERARCHICAL = 1), which gives a few percent more cells than
the flat synthesis that the flow places. Flat, the logic went from 7725
cells to 3348. Its 960 set-reset flip-flops, each with a tie cell on its
set pin, became 214 set-reset flip-flops for control state and 723
plain ones for data, and the floorplan now inserts 216 tie cells
against 962.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Module
     - Before
     - After
     - Change
   * - kc_self_test
     - 4400
     - 1321
     - Histogram in a ring of plain flip-flops (36.2); the window count
       is taken from the counter and no longer copied; D is formed from
       the two counts when it is read; counts cleared by the synchronised
       reset
   * - kc_gain_cal
     - 2141
     - 699
     - Serial arithmetic (36.3); D_CAL formed from the two counts
   * - kc_regs
     - 507
     - 415
     - D_CAL no longer subtracted here
   * - kc_fb_count
     - 339
     - 271
     - The held copy of the FB count is dropped, because the count stops
       with the gate and holds until the next window; counts without reset
   * - kc_band_search
     - 275
     - 269
     - Counts without reset, since each is loaded before use
   * - kc_lock_detect
     - 251
     - 246
     - Unchanged source
   * - kc_seq
     - 125
     - 125
     - Unchanged source
   * - kc_logic
     - 148
     - 150
     - Lock time cleared by the synchronised reset; sample refusal (36.4)
   * - Whole logic
     - 8186
     - 3496
     -

36.2 Histogram ring
-------------------

The 64 bins of 8 bits were a register file with a write decoder, an
incrementer per addressed bin, a 64-way read multiplexer and an
asynchronous clear on every bit, about 3,500 cells. They now circulate
through a ring of 512 plain flip-flops, one bin a REF cycle, and pass a
single incrementer, clear and read port where the ring closes. A bin is
written at most 64 cycles after its sample's second window, which a
sample pair of over 8000 cycles does not notice, and a HIST word follows
its bin within 64 cycles, so the host waits 66 cycles after writing SEL
(doc/registers.rst). The ring is cleared for one whole turn after reset,
and reset holds the clear, so the ring fills with zeros while REF runs in
reset. The Icarus reset test now steps SEL through the result words and
the bins. With the clear taken out of reset by hand it counted 8 unknown
output bits, and 0 with the clear in place.

Each bin keeps 8 bits. The spread of a reading is about 1.25 counts rms
at 5 ps and k_RES = 4 ps, and an rms within 5% needs about 200 samples.
At HCFG = 0 about a third of them land in the middle bin, which 6 bits
would already saturate. An attempt that inverted the data at every stage,
to use the flip-flops' inverted outputs, gave 642 more inverters, because
the flow maps plain flip-flops to DFFHQx4, whose output is true.

36.3 Serial calibration
-----------------------

The calibration compared (N_CAL − N0)·N·B(i) with 4096000 for 17 table
values B(i) at once, through a 21 by 14 bit multiplier. For an integer
product P, P·B < 4096000 holds exactly when P < ceil(4096000/B), so the
table now holds those limits and one comparator walks it, one entry a
REF cycle. P itself is formed by N additions of N_CAL − N0, one a cycle,
in one adder. The codes are the same as before in every Icarus case, and
a calibration takes N + 19 more REF cycles (8781 against 8764 at N = 16).

36.4 Sample refusal
-------------------

A sample asked before any calibration was accepted and returned counts
with no k_RES behind them (design review, C6). The logic now keeps a
flag that a calibration sets when it ends and every band search clears,
and refuses SAMPLE with ABORT and DONE while it is low. The logic bench
case tb_refusal takes a sample after lock, calibrates, takes one, writes
N to force a new search and takes one more; the first and last are
refused. The model runs the same RTL, and its self-test scenario
calibrates first, so its runs are unchanged.

36.5 Flow runs
--------------

The runs below were made with the stock flow at four threads while the
machine was otherwise lightly loaded, on the logic of 36.1 (3348 cells).
The figures are CPU-minutes from the stage logs, and the slacks are the
corner report's, as the flow bench reads them.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Settings
     - Flow
     - Global routing
     - Detailed routing
     - Setup (slow)
     - Hold (fast)
   * - As in section 17, four threads
     - 18.3
     - 2.8
     - 13.1
     - 0.286 ns
     - 0.018 ns
   * - As in section 17, two threads
     - 18.3
     - 3.1
     - 12.9
     - 0.286 ns
     - 0.018 ns
   * - One site of padding, density 0.70
     - 16.5
     - 0.8
     - 13.2
     - 0.283 ns
     - 0.020 ns

The router left 907, 54, 31 and then no violations in the first form,
and 720, 55, 52, 1, 1 and none with padding. The thread count changes
the wall time and not the CPU. Padding cuts pin access in global routing
threefold, as at 7,700 cells (21.5), and is kept in flow/config.mk. The
whole flow took about 400 s of wall time at four threads.

The flow's power report gives 0.55 mW for the logic at the slow corner,
at its default switching activity with FB at 1 GHz, against 0.5 mW in
the plan's power budget; 51% is in flip-flops and 34% in the clock tree.
The ring's 512 flip-flops are clocked on every REF cycle. The power row
of the specification is measured on the transistor loop, which holds no
logic, so this figure is not in it.

36.6 Faults found in review
---------------------------

The review of section 9 of the design review found four faults in the
command handling, each shown by an Icarus case that now runs in the logic
bench. A CAL written before a search that ended flagged waited for a lock
that never came, so BUSY stayed set. A flagged search now pulses the
restart, which ends a waiting command with ABORT. A command written on the
cycle of a restart started and was cleared in the same cycle, with no DONE
and no ABORT. It is now refused. After a calibration had moved TRIM, a new
search closed the loop in its new band at the old code. Every search now
sets TRIM back to code 8. A reading near the top of the 16-bit range
wrapped into bin 0, so the bin is formed in 17 bits. The first three
faults were in the logic before it was made smaller.

The same cases and the Icarus reset test pass with these fixes, and the
flat synthesis still gives 3348 cells.

36.7 Flow in CI
---------------

The flow bench ran in three CI runs on a clean clone. Every run met the
three rows with the same slacks, 0.276 ns of setup slack at the slow
corner and 0.020 ns of hold slack at the fast corner, and the router
ended with no violation. Its CPU varied with the load of the machine, as
listed below. The figures are the bench's own CPU with every child
process, from the CI log.

.. list-table::
   :header-rows: 1
   :widths: 16 14 40 12 12

   * - Commit
     - Threads
     - Machine
     - Flow
     - Detailed routing
   * - 4fa5dcf
     - 4
     - CI and other jobs, load not recorded
     - 16.6
     - not kept
   * - 9f40bcd
     - 4
     - CI and three other jobs at equal share
     - 33.1
     - 26.7
   * - 657870f
     - 2
     - CI and three other jobs at the lowest priority
     - 27.1
     - 22.6

In the run of 657870f the router started from 940 violations and took
six passes, the last of them a pass on stubborn tiles that alone took
6.8 CPU-minutes for the last two violations. A run of the flow by itself
(36.5) had started from 720 and taken 13.2 CPU-minutes in detailed
routing. The slacks are the same at two and four threads, so placement
and the clock tree did not change, but the router's first pass left a
different count, and a loaded machine adds to the CPU of every step.
The flow is kept at two threads, with idle OpenMP threads sleeping, so
that it takes fewer cores from the benches beside it. The flow's CPU stood in ``signoff/pending`` (flow_cpu)
until a CI run on an otherwise idle machine measures it at two threads.

That run was the CI run of 5fe14a2, with no other job on the machine. The
flow met its rows with the same slacks in 24.9 CPU-minutes, 19.1 of them
in detailed routing, within the 25 of the plan, so flow_cpu has left
``signoff/pending``. The margin is small, and the same flow has taken up
to 33.1 CPU-minutes on a loaded machine.

37 Second arm flop
==================

The short T0P pulse of section 20 came from the enable arm1·arm2b, which
rose as soon as the arm latch passed T0ARM. A T0ARM rise in the last 25 ps
or so before the latch closed therefore raised the enable inside a pulse.
The arm latch xa1 passes T0ARM while R1 and R2 are low, and the flop xa2
takes its output on armck, which rises with R2. A second preset flop, xa3,
now takes arm2 on the same clock, and the T0P enable is arm2·arm3b in
place of arm1·arm2b. arm2 and arm3 change only just after R2 rises, while
R2 holds the T0P gate (R1·R2b·enable) low, so the enable never changes
inside a pulse. An arm1 that rose late, as the latch closed, has one CK
period, from the R1 rise to the R2 rise, to settle before xa2 takes it.
RSTN presets xa3 with xa2, so arm3b and the enable are low in reset.

T0P now comes on the second FB rise after T0ARM, or on the third when
T0ARM reaches the latch after it has closed. The first FB rise closes the
latch with arm1 high, armck then raises arm2 and the enable, T0P fires on
the second FB rise, and the armck after it raises arm3 and ends the
enable. A T0ARM rise before the first FB rise after RSTN is still lost,
because the preset arm2 then stays high (section 20).

37.1 Bench changes
------------------

Each T0ARM arrival of div_arm is now held high for three FB cycles and
0.4 ns (6.4 ns at N = 10 and 5 GHz) in place of 4.4 ns, so that the
window holds a pulse on the third FB rise and one FB rise after it. Each
arrival must also find arm2 cleared, which takes a latch-open time with
T0ARM low and then an armck, so the arrivals moved from FB cycles 0, 4, 7
and 10 to 0, 5, 9 and 13 (arm_phases in benches/lib/div.tcl), and
div_arm now runs for 35.7 ns in place of 27.7 ns. The log names the FB
rise after T0ARM that each pulse starts on (pulse_rise), and the bench
stops if no FB rise with T0ARM still high follows a pulse in its window.
The rows t0p_phase_min and t0p_phase_max now count within three FB cycles,
with their limits unchanged. div_n10 is unchanged, because its six FB
cycles after T0ARM already hold the later pulse, which now starts at
5.31 ns in place of 3.31 ns.

The arm bench raises T0ARM at 8.6 ns as before, and the pulse now comes
on the FB rise at 14.6 ns. The run ends at 19.7 ns in place of 15.7 ns,
so that one sampled FB cycle with T0ARM high still follows the armed
one, and the bench asks for three FB rises and three sampled intervals
after T0ARM.

37.2 Calibration timing
-----------------------

The logic raises T0ARM and opens the counter gate on the same REF falling
edge. The FB side of kc_fb_count takes the gate through two flops and
counts from the third FB edge after the gate opens. T0P on the second or
third FB rise after T0ARM therefore comes before that edge or on it, and
every counted FB cycle follows the test step, as it did with the pulse
on the first FB rise. The logic is unchanged, and a comment in
kc_fb_count now states the dependence. The model's oscillator and
divider (kc_oscdiv) fire T0P when T0ARM rises, and the behavioural loop
of the logic bench adds the test charge at the first REF rise after
T0ARM. Both also come before the counted cycles, so neither was changed.
The logic bench was run again on commit 7c389f8 and met logic_bench and
logic_reset. The model, lock and loop benches were not rerun.

37.3 Results
------------

The figures below are schematic figures from one
``signoff sim signoff/katabatic.toml BENCH --corner CORNER`` run each on
commit 5c9a729. The runs were made one at a time at ``nice -n 19`` on two
cores while a CI run loaded the machine (load 10 to 15 on 8 cores). The
old figures are those of the CI run of 64d5f52, and the old step counts
those of section 31. A CPU time is the bench's total of its ngspice
transients. A pulse's FB rise is counted from T0ARM, for the early, edge,
fall and after phases in that order.

=============================  ============  ============  ============
figure or run                  tt            ss            ff
=============================  ============  ============  ============
t0p_phase_width_error_ps       20.26, 0.79   1.42, 1.42    9.22, 0.36
early phase offset, width      −23.6, 199.2  −22.3, 198.6  −24.7, 199.6
FB rise of each phase's pulse  2, 3, 2, 2    3, 3, 2, 2    2, 3, 2, 2
t0p_width_error_ps, new        0.79          1.42          0.36
tdel_error_ps, new             1.61          2.18          1.20
other div rows, new            met           met           met
div steps, old, new            38832, 43312  35141, 39621  38831, 43309
div CPU, new                   661.6 s       551.8 s       609.1 s
armed event, new               39.25 fC      36.17 fC      46.20 fC
arm_charge_error_pct           4.92, 4.41    4.13, 3.85    5.08, 4.28
other arm rows, new            met           met           met
arm steps, old, new            8572, 10748   8572, 10748   8574, 10750
arm CPU, new                   202.6 s       200.8 s       192.7 s
=============================  ============  ============  ============

The offsets and widths are in ps. Every phase at every corner gives one
full-width pulse, and t0p_phase_width is met at tt, ss and ff. The early
phase read 179.7 ps at tt before the change. The edge phase, about 5 ps
before the FB rise, now misses the latch at every corner and gives its
pulse on the third FB rise, and the early phase, about 23 ps before it,
misses the latch at ss only. The armed pulse of the arm bench now comes
at 14.6 ns in place of 10.6 ns, and its 39.25 fC at tt is the figure of
the trial in section 31.2 whose pulse came at the same time.

The div bench takes 11.5% more steps at tt and ff and 12.7% more at ss,
all in div_arm, and the arm bench 25% more. On the loaded machine a step
cost 14 to 19 ms against about 9 to 13 ms in the CI run of 64d5f52, so
only the step counts compare directly with the CI figures. At the CPU a
step of that CI run the div bench would take about 6.8, 6.5 and 6.8
CPU-minutes, still over its budget of 4 (div_cpu in signoff/pending), and
the arm bench about 1.9, 2.3 and 2.4 against 3. No CI run has been made on
this commit. With every child process the arm bench read 3.4, 3.4 and 3.3
CPU-minutes on the loaded machine, so it stands in signoff/pending as
arm_cpu until a CI run shows its figure.

The old and the new div bench were also run back to back at tt, on
commits ee5bf35 and f222ae8 (the same cell and bench as 5c9a729), when
the load had fallen to about 2 to 5. The old bench took 475.8 s in 38832
steps and read 20.26 ps, and the new one 604.4 s in 43312 steps and read
0.79 ps, 27% more CPU for 11.5% more steps. The second flop adds 30
devices to the 388 of kc_div, 8% more for each step. div_n17, with the
same 7920 steps in both, took 82.9 s and 114.5 s, 38% more, so the load
still moved these figures well beyond what the cell explains. The divider
power at 4 GHz and tt rose from 27.0 to 27.2 uW.


38 Ring bias filter and BFAST
=============================

The bias share of the ring current is now filtered, as section 18 proposed.
The header of kc_vco is split in two. The bias share (N2, 500 fins) takes
its gate from the diode N1 (20 fins) through R44 and C52, with C52 to VDD
so that the header VSG holds against supply steps. The fine share (N110,
300 fins) mirrors its own diode N109 (12 fins), which the V-to-I path
feeds, so VCTRL meets no added pole. Both mirrors keep the ratio of 25.
While BFAST is high the header gate is tied
to the diode by N113, and the filter is charged from the diode through
the bypass N114 and N115. A delay of about 28 ns at tt from PWREN (R45, C53 and
an inverter) holds the bypass open at start-up, and a filter left parked
by a long stop (N116, N121) is pulled to 0 V. BFAST comes from kc_logic
through a kit inverter in the top deck, as the other controls do.

Every figure in this section is from ``signoff sim`` of one bench at one
corner on this branch, not from a CI run. The vco bench figures come from
the schematic, and the model bench figures from the loop model with the
ring and pump sensitivities and noise taken from the schematic. Jitter
and phase noise are estimates from simulated sensitivities and device
noise. Most runs were made while CI ran on the same machine, so CPU times
carry load noise.

38.1 Start-up pulled by the filter resistor
-------------------------------------------

The first form tied R44 from the diode node to the filter at all times,
and with it the vco bench at tt and −40 C missed vco_startup: the ring
ran at 2.56 GHz in band 16 against the 2.96 GHz of the sweep. At start-up the filter sits near VDD, because C52 starts
uncharged and goes to VDD, and R44 fed about 4.7 µA into the diode node
throughout the 10 ns window, so N1 and the header carried about a quarter
less than the diode current. The same run at 125 C passed, since the fine
share is larger there.

The fix is N122, a switch of 8 fins in series with R44, driven by the
delayed PWREN like the bypass. In the start-up window the filter is then
isolated, and the header follows the diode alone. A hand run of the
failing start-up deck gave 2.914 GHz, 1.6% from the sweep.

38.2 Kicks spaced on the wrong period
-------------------------------------

The first model bench run at tt (commit 900422b) stopped at the
linearity check of the ring kicks: the doubled kick read −0.140 against
−0.038 from the single kicks, 24.7% of the largest gamma against 20%.
The ring ran at 3.9673 GHz in band 8 at 0.257 V, while the kicks were
spaced 2.618 periods of the wanted 250 ps. The phase step per kick was
therefore 0.597, near 3/5, and the 30 phases fell into five clusters. The
doubled kick landed at 0.713, in a gap where gamma dips, so the
interpolation between the clusters missed it.

A run of the ring alone up to the first kick now gives the period, and
the kicks are spaced on it. The same tt run then read the doubled kick
within 3.9%. The ring runs 0.5 to 1.0% below the frequency that the model
puts at the lock voltage (3.9717, 3.9586 and 3.9787 GHz before the kicks
at tt, ss and ff on commit 5c828b4). A likely cause is the oscillator
runs of the block measurement, which start from a stopped ring with VR at
VDD, so the drop of VR couples into the filtered gate through the
header's gate-drain capacitance and then recovers over the filter's time
constant. Section 38.7 measures it and gives the mend.

38.3 Filter resistor noise at ff
--------------------------------

With R44 = 70 kΩ and C52 = 3 pF (corner 0.76 MHz at tt, 0.99 MHz at ff)
the model bench gave the jitter below, in ps, on commit e1ab97b. The
loop resistor row is the loop filter's R, and the bias filter's R44 is
inside the bias term.

==================  ======  ======
term                tt      ff
==================  ======  ======
ring nodes          1.474   1.515
bias term (VR)      4.067   5.461
oscillator          4.326   5.667
pump                0.618   0.585
loop resistor       1.650   1.621
reference           0.127   0.121
total               4.673   5.925
==================  ======  ======

The bias term is the VR group of the ring, that is the noise current
into VR from the header, the filter, the fine path and kc_bias behind
them. ff missed the 5 ps row. A .noise run of one frozen point of the ff
ring, with each device's share printed, put 73 to 77% of the VR noise
power from 0.3 to 2 MHz, and 60% at 5 MHz, in the thermal noise of R44
itself. The devices of kc_bias gave a few percent each, so sizing them
for flicker would gain little.

Two changes were tried on the hand decks. C52 of 6 pF settled the header
current within 1% only at 231 ns from 0 V at tt and −40 C (147 ns with
3 pF), and moved it 1.88% after BFAST fell, because the bypass and the
diode's 1/gm set the precharge. It was dropped. R44 of 200 kΩ leaves the
precharge alone, since the bypass shorts R44 while BFAST is high. In the
same .noise point at ff it changed the VR noise by +1.6 dB at 0.3 MHz,
−2.6 dB at 1 MHz, −3.7 dB at 2 MHz and −2.9 dB at 5 MHz, where the loop
no longer removes it. R44 is now 200 kΩ (R·C 600 ns, corner 0.27 MHz at
tt and 0.35 MHz at ff).

38.4 Start-up and bias wait
---------------------------

The vco bench drives BFAST as the logic does: high from the start to the
end of the 256 ns bias wait in every run that raises PWREN, and low in
every run of a ring already going. Its bias deck now holds kc_vco with
the ring nodes and VR held at 0.6 VDD, so that the current into VR is the
header current alone, and it reports two figures that are not rows. The
settling time is the last time the header current enters 1% of its level
at the end of the bias wait. The handover is the largest move, in
percent, of the mean header current over 4 ns spans after BFAST falls,
against the 4 ns before it. Each is the worse of the runs from 0 V and
from VDD.

On commit 5c828b4 the vco bench at ss met every row, but at −40 C the
run from VDD ended with the header at 476.7 µA against 508.3 µA from 0 V,
and the header moved 5.90% after BFAST fell. The bypass switches N114
and N115 had 8 fins each. Their gates are at 0 V and their sources at
the diode level, so their VSG is only VDD less the diode's VSG, and at
ss and −40 C they nearly turned off before the filter reached the diode.
With 32 fins each the same deck, run by hand, moved 0.30% and ended at
512.6 µA. The bypass now has 32 fins a switch (commit 83c3527). Both
switches are off once BFAST falls, so the model bench was not rerun for
this change.

The vco bench figures on commit 83c3527 are listed below. Every row of
the bench is met at every corner and temperature point. The CPU is that
of the whole command at each point.

====================  ======  ======  ======  ======  ======  ======
figure                tt −40  tt 125  ss −40  ss 125  ff −40  ff 125
====================  ======  ======  ======  ======  ======  ======
start-up (ns)         3.76    3.41    5.03    4.41    2.92    2.67
bias settling (ns)    167.4   161.7   231.9   212.1   122.1   120.0
handover (%)          0.64    0.42    0.48    0.31    0.86    0.57
f_low_ghz             1.478   1.710   1.068   1.285   1.965   2.263
f_high_ghz            9.624   9.102   8.186   7.785   10.920  10.340
overlap_min_pct       29.34   17.33   30.90   15.27   29.47   18.54
CPU (s)               242     200     179     160     337     182
====================  ======  ======  ======  ======  ======  ======

The band sweep at ff and −40 C stalled at the 2 ps rung and ran again one
rung finer, which doubled its CPU. The handover moves of 0.3 to 0.9%
decay with the filter's time constant after the band search has begun.

38.5 Jitter with the 200 kΩ filter
----------------------------------

The model bench gave the jitter below, in ps, on commit 5c828b4 (R44 of
200 kΩ, bypass of 8 fins). The bias filter's corner is 0.27 MHz at tt,
0.21 MHz at ss and 0.35 MHz at ff.

==================  ======  ======  ======
term                tt      ss      ff
==================  ======  ======  ======
ring nodes          1.460   1.325   1.527
bias term (VR)      3.372   2.693   4.144
oscillator          3.675   3.001   4.416
pump                0.618   1.602   0.585
loop resistor       1.650   1.389   1.621
reference           0.127   0.138   0.121
total               4.078   3.677   4.742
==================  ======  ======  ======

The row is met at every corner, with 0.26 ps to spare at ff. The bias
term at ff fell from 5.46 to 4.14 ps with R44 alone. The oscillator term
is still above the plan's 3.0 ps share at tt and ff, and the loop
resistor above its 1.0 ps at every corner. Bandwidth, phase margin and
k_RES stayed within 0.01 MHz, 0.01 degrees and 0.004 ps of the 70 kΩ
runs at tt and ff, and bist_error moved from 0.88 to 0.85% at tt and
from 2.05 to 1.56% at ff. At 1 MHz the free-running VR group reads
−68.7 dBc/Hz at tt, against −65.3 dBc/Hz with 70 kΩ. The runs took 662,
681 and 782 s of CPU at tt, ss and ff, within the 840 s a corner of the
model bench, and the new period run adds about 10 s.

The bias filter's R44 still gives most of the VR noise at ff (hand .noise
run above). A larger C52 with a stronger precharge, or a header with a
lower gm for its current, would take more of it, and neither was tried.

38.6 Lock from reset
--------------------

The lock bench at tt on commit 83c3527 locked at every N from reset in
one search: at cycle 503 (2.012 µs) for N = 10 in band 18, 508 (2.032 µs)
for N = 16 in band 8 and 520 (2.080 µs) for N = 20 in band 5, against
4 µs (lock_time 2.080 µs, against 2.07 µs in the CI run of 64d5f52). It
took 139.5 s of CPU. It is a model of the loop on block figures measured
on the schematic, and its oscillator runs hold BFAST low, as in lock.

38.7 Start of the transistor loop
---------------------------------

The loop bench at tt first missed the agreement row on the filter (25.26%
on commit 7020258, then 25.85% with the ring supply started at its
running level). A rerun of the ten transistor cycles with the filter
nodes saved showed the cause. Every run of the loop bench starts from uic,
and the header gate rose by about 0.52 V in the first step whatever its
initial value (0.37 V gave 0.89 V, and 0.20 V gave 0.73 V, in 2 ps probe
runs). The likely cause is that the internal nodes of the kit's devices
start at 0 V under uic, so the internal source of the 500-fin header
leaps to VDD and lifts the gate through its gate capacitance. The gate
shares that charge with C52 through N112. The filter then sat
2.6 mV above the diode, which slowed the ring by about 2.3% at 0.25 V and
decayed only over the filter's 600 ns. Across the ten cycles the ring
therefore sped up by about 0.016% a cycle, and the transistor corrections
drew away from the model's by about 1 ps more every cycle.

Two hand runs at tt showed the size of the effect on the ring alone
(kc_vco with kc_bias in the model bench's ring deck, band 8, 60 ns from
an operating point). A ring supply held at 0 V or near VDD at the start
moved the header gate by +0.77 or −0.84 mV and the period by +0.7% or
−0.7% against a start at the running level, where the gate stayed within
0.03 mV of the diode. A 5 mV step of VCTRL changed the period by the same
amount with the filter in use and bypassed, so the filter adds no pole
on the control path.

The bench now starts VR at its running level, read from the oscillator
runs, and starts the filter and the header gate lower by the offset that
a 1.5 ns probe of the same deck leaves on them (2.62 mV for the oscillator
deck and 2.64 mV for the whole loop at tt, 4 and 21 s of CPU). The block
runs of the model and lock benches start from an operating point, in
which a ring held stopped puts VR near VDD. They now clamp VR at its
running level, read from a 2.7 ns run of band 16 at 0.35 V (5 to 8 s of
CPU), so the model's band table is taken with the gate at the diode.

38.8 Loop bench on the filter
-----------------------------

With both starts in place, the loop bench met every row at tt, ss and ff.
The table below gives its figures from signoff sim on commit 6d0c229, on
the schematic, with the offset of the filter that each corner's probe
read for the whole loop.

=======================  ========  ========  ========
figure                   tt        ss        ff
=======================  ========  ========  ========
agreement (%)            12.54     12.58     10.86
lock_error (ps)          8.21      4.64      7.62
wrong corrections        0         0         0
count error              0         0         0
power (mW)               0.773     0.740     0.887
Kvco (GHz/V)             5.463     4.027     6.203
band, trim               8, 6      6, 11     12, 2
filter offset (mV)       2.64      2.31      3.09
bench CPU (s)            1731      1521      2082
=======================  ========  ========  ========

Agreement is now better than on the first cut (14.19% at tt in the CI run
of 657870f), and the transistor corrections of the first two cycles lie
within 4.2% of the model's at every corner. The ff run shared the machine
with other runs, so its CPU reads high. The model bench at tt on the same
commit gave 4.074 ps of jitter, with a bias term of 3.372 ps (estimate
from simulated sensitivities and device noise), and the lock bench locked
in 2.076 us at tt on commit 630d0f3.

The CI runs of 0113ed9 and a5f8380, which also hold the settling grid of
section 29.6, met every loop row with agreement of 14.3, 14.9 and 7.7% at
tt, ss and ff and gave jitter of 4.07, 3.53 and 4.76 ps (model bench estimate), with
bias terms of 3.37, 2.65 and 4.17 ps.

The runs below were not made on this filter. kc_bias is unchanged,
because its devices gave only a few percent of the VR noise at ff, and
Kvco/f is not lowered.

- The effect of the handover move at the end of the bias wait on the
  first search count.
- The doubled wire loads of the wire-load study.

39 Pump current under mismatch
==============================

The loop pump current at the default code (code 8) is set by a chain of
mirrors: the CTAT and PTAT shares of kc_bias summed into IBIAS_CP, the
reference diode NREF of kc_cp, the coarse stage (NC0 into NCD0), the fine
stage (NF0 into NFD0 and NFD1) and the output source NUP. The pump bench
draws a threshold offset of vt_sigma/sqrt(nfin) on every device of
kc_pfd, kc_cp, kc_tsel and kc_bias for ten fixed seeds, and its row
ip8_spread holds the largest deviation of a seed's UP current at code 8
from the nominal current to 13%.

39.1 Sigma budget
-----------------

Each mirror and bias device of the first cut was shifted by ±5 mV in turn,
and the change of the UP current at code 8 in an operating point of the
pump bench's own nominal deck (tt, OUT at the lock voltage) gave its
sensitivity. Times vt_sigma/sqrt(nfin), this is the device's share of the
current's sigma, on a logarithmic scale. The script that did this is not
part of the project. The largest shares are listed below.

=======  ======  ====  ===============  ==========
cell     device  fins  d ln I / dVt     share
=======  ======  ====  ===============  ==========
kc_bias  N13     2     9.9 /V           14.1%
kc_cp    NF0     10    21.3 /V          13.5%
kc_bias  N4      4     −12.4 /V         12.4%
kc_cp    NCD0    13    −20.8 /V         11.5%
kc_bias  N1      4     −10.5 /V         10.5%
kc_bias  N2      4     9.7 /V           9.7%
kc_cp    NREF    10    −15.4 /V         9.7%
kc_bias  N10     4     −9.5 /V          9.5%
kc_cp    NC0     12    15.8 /V          9.1%
kc_bias  N11     2     5.6 /V           7.9%
kc_cp    NUP     34    22.2 /V          7.6%
kc_bias  N9      4     7.3 /V           7.3%
kc_bias  N8      4     −6.9 /V          6.9%
kc_cp    NFD0    28    −17.9 /V         6.8%
=======  ======  ====  ===============  ==========

In quadrature kc_bias gives 28.8% and kc_cp 24.6%, 37.9% in all. The
source switches, the start-up devices and every other device give less
than 0.3% each. The pump mirrors run at 0.3 to 1 uA a fin, near weak
inversion (about 16 to 22 /V), so their share falls only with the fin
count. The bias core runs in moderate inversion (about 10 /V), but its
devices have 2 to 4 fins. The worst of the ten seeds lies about 1.3 sigma
out in the first cut. With the seeds drawn as they are, holding the
worst within 13% needs a sigma near 7%, about a thirtieth of the first
cut's variance, so kc_bias alone must come down about sixfold.

39.2 Long mirrors and a long bias core
--------------------------------------

Commit 4faff2d scaled the fin count and the length of the mirrors
together, which keeps each device's current density and operating point.
The bias devices N1 to N14 went to 64 times (2.56 um, 256 fins in the
core, N3 at 1024), the inner pump mirrors to 48 times the fins and 96
times the length (3.84 um), and the VBP stage with NUP and NTP to 20
times (1.6 um, NTP at 10880 fins). N12 and N14 took 264 fins in place of
256 to keep IBIAS_VCO within 1% at every corner. The pump bench
(schematic) then gave the results below.

======================  ===========  ===========  ===========
figure                  4faff2d tt   191fc4f tt   191fc4f ss
======================  ===========  ===========  ===========
ip8_spread_pct          9.56         9.56         7.72
static_phase_error_ps   44.83        11.53        15.72
spur_dbc                −80.01       −79.60       −86.44
ip_ua                   10.20        10.20        8.83
bench_cpu_s             250.7        327.4        260.6
======================  ===========  ===========  ===========

The static phase error of 4faff2d is a design failure. Its cause is the
replica amplifier's offset, about 24 mV of sigma from a 4-fin input pair
and 2-fin loads, which the 20 times larger drain capacitance of NUP on
UPSRC turns into a charge at every UP edge (seed 9 lost 0.49 fC a cycle,
about 35 fF times 14 mV). Commit 191fc4f gave both amplifiers of kc_cp
64-fin input pairs and 32-fin loads at 160 nm, which cut the offset about
fourfold. The ff run of the pump bench was not made on this form. The
seed operating points alone, run outside the bench at OUT = 0.30 V, gave
a worst seed of +11.3% at ff.

The bias core of 191fc4f cannot be kept. Its gates carry several
picofarads at about 5 uA, and from 0 V the bias currents reached 1% of
their final values only after 134 ns at tt, 173 ns at ss and 82 ns at ff.
The ring in the oscillator bench's start-up fixture (band 16, VCTRL at
0.35 V, kc_bias enabled with PWREN, tt) ran at 1.33 GHz at −40 C and
1.96 GHz at 125 C over its last five edges by 12.5 ns, against 2.92 and
3.19 GHz with the first cut, so the vco_startup row would be lost. These
start-up decks were run outside the oscillator bench, which was not run
on either form. A core both matched and fast cannot be had from sizes
alone. A wide core at the first cut's length (16 and 32 times the fins,
with R1 and R2 raised) moved both outputs by 1.5 to 2 times and still gave
19 to 23% at tt in the same operating points, and was dropped untuned.

39.3 Wider pump mirrors alone
-----------------------------

Commit 6d290bf returned kc_bias to the first cut and sized the pump
mirrors of kc_cp at 16 times the first cut's fins and length (NREF, NC0,
NC1, NCD0, NCD1, NF0, NF1 and NTAILM, 640 nm) and the VBP stage at 8 times
(NFD0, NFD1, NUP and NTP, 640 nm), with the amplifiers of 191fc4f. Every
mirror kept its current density, so in operating points of the seed decks
the nominal current at code 8 stayed within 1.6% of the first cut at
every corner (10.34, 9.31 and 12.26 uA at OUT = 0.30 V, against 10.27,
9.41 and 12.07 uA). By the budget of section 39.1 kc_cp fell to about
6.7% of sigma, while kc_bias kept its 28.8%. The pump bench (schematic,
commit 6d290bf) gave the figures below.

======================  ========  ========  ========
figure                  tt        ss        ff
======================  ========  ========  ========
ip8_spread_pct          55.86     44.07     67.41
static_phase_error_ps   4.98      6.56      4.51
spur_dbc                −82.20    −87.85    −68.56
ip_ua                   10.43     9.36      12.34
leak_vctrl_na           −0.004    −0.011    −0.006
leak_vc1_na             −0.013    −0.023    −0.021
bench_cpu_s             362.5     358.8     361.4
======================  ========  ========  ========

Seed 9 was the worst at every corner (16.25, 13.48 and 20.66 uA). The
spread fell from +63.6% to +55.9% at tt but stayed far outside 13%,
because the bias core carried nearly all of it. The larger amplifier pair
brought the static phase error under the first cut's 13.06 ps at tt. The
first cut's pump bench at tt took 321.8 s of CPU with one other run
beside it, and these runs took about 360 s with a CI run on the machine,
against the budget of 300 s. With the larger amplifier pair OUT carried
1.3 fF with both pumps idle, against 0.5 fF in the first cut (an AC run
of the nominal operating-point deck at tt, outside the bench).

The testpump bench (schematic) then failed two rows at ss, a design
failure. The charge spread over 1 to 4 T0 rose from 1.558% (CI run of
64d5f52) to 2.606% and updn_mismatch from 1.405% to 3.018%, against 2% and
3%, with step errors of 5.0 to 5.9% in place of 2.6%. The same rows held at tt (1.552% and
0.481%) and ff (1.266% and 0.253%). At 640 nm the VBP stage leaves
saturation sooner near 0.5 V at the low supply, and the eightfold NTP
adds eight times its gate-drain charge to VBP and its drain charge to
TPSRC. With the VBP stage at 80 nm and still eight times the fins (a
form not committed), ss gave 2.413% and 2.254%, so the charge spread
stayed out. Commit 8fdd860 then
kept only the inner mirrors at 16 times, with the VBP stage, the test
pump and the hold amplifier as in the first cut. The charge spread came
back to 1.581% at ss, but updn_mismatch read 3.351%, which points at the
larger replica amplifier or at its tail bias from the wider NTAILM. Neither
was tried apart. In operating points that form gave 10.25 uA at
tt and a worst seed of +66.2%, no better than the first cut, because
seed 9's share from kc_cp no longer offset part of its share from
kc_bias.

39.4 Outcome
------------

None of these forms meets the spread without losing a met row, so
commit af27431 returns kc_cp and kc_bias to the first cut, and the spread
row stays open. On the first cut the pump bench (schematic) gave 63.62%
at tt (seed 9, commit ebcb603), 49.18% at ss (seed 9) and 77.67% at ff
(seed 4, both on commit af27431). The static phase error was 13.06, 10.17
and 12.87 ps and the spur −81.36, −88.48 and −67.61 dBc. These ss and ff
runs took 466 and 437.5 s of CPU with other work on the machine, against
the budget of 300 s.

At ss and ff the model bench draws the pump bench's seeds again, takes
the seed furthest from the nominal current at code 8 (OUT = 0.35 V),
scales the pump current of every code by that seed's ratio, and
calibrates once, at N = 20 for a seed below nominal and at N = 10 for one
above, where the code lies nearest an end of the trim. The runs below are
from the model on the block figures of the first cut (model bench, commit
af27431) and of the wider mirrors (cells of 6d290bf, on commit 679d285).

=============================  ==============  ==============  ==============  ==============
figure                         ss, first cut   ff, first cut   ss, 6d290bf     ff, 6d290bf
=============================  ==============  ==============  ==============  ==============
codes for N = 10 to 14         11 11 12 11 12  2 3 3 2 3       12 12 12 11 12  2 3 3 3 3
codes for N = 15 to 20         12 11 11 11     3 3 3 3 3 3     12 11 12 11     3 3 3 3 3 3
                               12 12                           12 12
lock, nominal current (us)     1.98 to 2.14    1.94 to 2.04    1.98 to 2.14    1.94 to 2.04
worst seed                     9, +48.9%       4, +77.9%       9, +44.1%       9, +67.7%
calibrated at                  N = 10          N = 10          N = 10          N = 10
code and flag                  7, 0            0, 1            8, 0            0, 1
lock at the worst seed (us)    2.060           1.936           2.064           1.936
bench CPU (s)                  710.3           813.0           741.5           684.3
=============================  ==============  ==============  ==============  ==============

At ss the worst seed keeps a code to spare at each end. At ff it needs a
code below 0, and calibration stops at code 0 with the flag, as the
review foresaw. The nominal codes lie at 11 and 12 at ss and at 2 and 3 at
ff, so the seeds far below nominal fail as well. On the first cut seed 7
lies 31.1% low at ss and 47.6% low at ff, which by the trim's steps of
about 10% needs code 15 or more at ss, but the model calibrates only the
seed furthest from nominal, so that case was not run. Lock at the worst
seed stays well within 4 us, since the search and acquisition run at the
default code before calibration. The model bench was not run at tt.

39.5 What is left
-----------------

Meeting the spread needs a pump reference whose devices are sized for
matching, about a sixfold smaller sigma than the first cut's kc_bias,
while the ring still starts within 10 ns. A pump reference of its own
that settles within the 256 ns bias wait would do, or a ring start that
does not wait for the bias core. Either changes the architecture and needs
its own review. The pump mirrors of kc_cp then need 16 times the first
cut's fins or more, since they run in weak inversion. The VBP stage and
the test pump must stay at 80 nm, the test pump's larger gate charge on
VBP must be met by a larger VBP capacitor, and the replica amplifier's
offset must fall without moving its operating range.

40 Step limits of the divider and arm benches
=============================================

The divider bench took 13.0, 12.5 and 13.5 CPU-minutes a corner in the CI
run of 5fe14a2 against a budget of 4, and the arm bench 3.5, 4.4 and 4.8
against 3. At the 2 ps rung both decks ran at the step limit nearly
everywhere (about 1.8 ps a step), so the step count followed the
simulated time. Neither deck holds a ring, so both now bring a coarser
ladder of their own. The figures below are schematic figures from
``signoff sim`` at each corner on this machine, before on 8ea7d75 (ff from
the same bench outside signoff) and after on 2c60866 (div) and 3722ec9
(arm). No CI run has been made on them.

Trials on the div_n10 deck at tt gave the following T0P width and FB
delay from CK against a 1 ps run of the same deck. The TDEL difference
moved by 0.07 ps at most up to 4 ps.

====  =========  ========  ================
rung  T0P width  FB delay  Newton iterations
====  =========  ========  ================
1 ps  199.30 ps  44.47 ps
2 ps  199.16 ps  44.78 ps  26141
3 ps  198.96 ps  45.30 ps  19937
4 ps  198.75 ps  45.78 ps  16691
5 ps  198.56 ps  46.87 ps  14679
====  =========  ========  ================

The divider ladder starts at 4 ps. Four changes were made:

1. kc_obuf and the CKN driver are placed only in div_n16, the one case
   that measures the buffer. Elsewhere they cost 4% of the iterations, and
   with them in the deck the 4 ps rung stalled in the first CK driver
   inverter within 0.5 ns. Without them CK reaches the divider 0.48 ps
   earlier, the FB delay from CK falls by 0.15 ps and the T0P width by
   0.05 ps.
2. div_n16 keeps the buffer and starts one rung finer than the other
   cases (3 ps, or 2 ps at ff).
3. At ff the 4 ps rung stalled within the first 421 to 908 steps of every
   case, so ff starts at 3 ps. div_arm starts at the rung div_n10 ran at,
   because its FB edges are checked against those of div_n10 to 1 ps and
   adjacent rungs differ by about 0.5 ps.
4. div_n17 ends 0.4 ns after its third FB rise (10.3 ns, was 14.1 ns),
   so it counts one interval at 17 and the one at 20 that follows the
   change of P and S. div_6g counts two intervals at 6 GHz (4.9 ns, was
   6.4 ns). At N = 17 the first FB rise comes 2.52 ns after the start,
   not 1.32 ns as at N = 10, which a first cut at 9.2 ns missed.

The arm ladder starts at 5 ps. The armed event read 39.25, 39.36 and
39.17 fC at 2, 4 and 5 ps at tt, with no trend. At ff the 5 and 4 ps
rungs stalled within 77 and 50 steps, so ff starts at 3 ps.

==========================  ==============  ==============  ==============
figure or run               tt              ss              ff
==========================  ==============  ==============  ==============
div CPU, before, after      588.3 s,        591.2 s,        713.7 s,
                            353.9 s         286.3 s         448.6 s
div steps, before, after    43312,          39621,          43309,
                            22989           21392           29909
t0p_width_error_ps          0.79, 1.25      1.42, 1.70      0.36, 0.65
t0p_phase_width_error_ps    0.79, 1.25      1.42, 1.70      0.36, 0.65
tdel_error_ps               1.61, 1.68      2.18, 2.21      1.20, 1.23
div_power_uw                27.2, 27.3      24.7, 24.8      32.8, 32.8
obuf_rise_ps                24.60, 24.61    37.29, 37.32    16.80, 16.80
arm CPU, before, after      205.7 s,        195.6 s,        215.3 s,
                            110.7 s         118.1 s         154.4 s
arm steps, before, after    10748, 4919     10748, 4919     10750, 7600
arm_charge_error_pct        4.41, 4.61      3.85, 3.86      4.28, 4.32
==========================  ==============  ==============  ==============

count_error, the armed, unarmed and phase pulse counts and the arm pulse
counts are unchanged at every corner. The width rows read 0.3 to 0.5 ps
more, which is the step error of the coarser rung: at 2 ps the width
already reads 0.14 ps below the 1 ps run. On this machine the divider
bench now takes 5.9, 4.8 and 7.5 CPU-minutes and stays over its budget of
4 (div_cpu in signoff/pending). The T0ARM windows of div_n10 and div_arm
alone take about 15,500 steps at tt. Folding div_n10 into div_arm was
weighed and not made, because the sweep places its arrivals from FB edges
of an earlier run, and every order tried needed 50 to 57 ns against the
49.6 ns of the two runs. A clock without its series resistor ran at 4 ps
and, with gear integration, at 5 ps, but moved the FB delay by 1.3 and
3.4 ps, so the driver of the bench library was kept. The arm bench takes
1.8, 2.0 and 2.6 CPU-minutes here, inside its budget of 3, and stays in
signoff/pending until a CI run shows it.

41 Test select sense
====================

kc_tsel formed TP = UPSS·!TSEL + T0P·TSEL: the NAND of the UPSS path was
enabled by tsel_b and that of the T0P path by TSEL. kc_logic drives TSEL
low in the calibration windows, where T0ARM fires T0P, and high in the
sample windows, where SSARM arms the single shot, as the register
description (section 5), the plan and kc_tsel_beh have it. In each window
that should carry a test pulse the cell passed its idle input, so no test
charge reached the filter: calibration would read N_CAL − N0 = 0 and
self-test would read 0.

No bench showed it. The testpump, arm and shot benches held TSEL high to
pass T0P, the one pairing that worked on that cell and never occurs in
the logic, and the model bench, which carries the calibration and
self-test rows, uses kc_tsel_beh, which follows the logic.

The testpump bench now runs each window kind of the register table (N0,
N_CAL, BASE, PULSE) at the TSEL, SSARM and T0ARM levels of the logic, with
a 250 ps pulse on T0P where T0ARM is high and a 500 ps pulse on UPSS where
SSARM is high, and reads the test charge through a 0 V source between
TPOUT and VC1. ``tsel_windows`` holds the cell's charge against 16·Ip·width,
or none where nothing is armed. The same runs with kc_tsel_beh in place of
the cell give ``tsel_model_windows``, the model's charge against the
cell's, so the model's select stays tied to the cell's sense. Both rows
are in signoff/testpump.toml. The figures below are schematic figures from
``signoff sim`` at tt, before on 6ebf8fd and after the fix on b5a3350
(16·Ip·T0 = 41.46 fC).

======  ====  =====  =====  ===============  ==============  ==============  ===============
window  TSEL  SSARM  T0ARM  pulse            cell, before    cell, after     kc_tsel_beh
======  ====  =====  =====  ===============  ==============  ==============  ===============
N0      0     0      0      none             −0.00 fC        −0.00 fC        −0.00 fC
N_CAL   0     0      1      250 ps on T0P    −0.00 fC        40.44 fC        40.35 fC
BASE    1     0      0      none             −0.00 fC        −0.00 fC        −0.00 fC
PULSE   1     1      0      500 ps on UPSS   0.00 fC         81.52 fC        81.40 fC
======  ====  =====  =====  ===============  ==============  ==============  ===============

``tsel_windows`` read 100% before and 2.443% after, ``tsel_model_windows``
98.17% and 0.2214%. The fix swaps the enables of the cell: N4 and N6 now
take TSEL and N8 and N10 tsel_b, so TP = UPSS·TSEL + T0P·!TSEL. The benches
that held TSEL high to pass T0P (testpump, arm, and the model's block
measurement of the test charge) now hold it low, and the shot bench holds
it high for its single shots and low for its T0P case. The cell's devices
and sizes are unchanged, and the test step rows at tt moved by 0.002
points at most (tp_step_error 2.612%, tp_charge_spread 1.402%).

In the CI runs of 01fb6a4 and 348335b, which gave the same figures
(schematic, model bench on block figures from the schematic),
``tsel_windows`` read 2.443, 2.424 and 2.689% at tt, ss
and ff, and ``tsel_model_windows`` 0.2214, 0.2137 and 0.2165%. The other
testpump rows moved by 0.005 points at most from the CI run of a5f8380,
and the arm, shot, div, pump, lock and vco rows and the model bench's
calibration, bandwidth, phase margin, resolution and jitter rows gave
the same figures, but for upss_error at ss (0.8635 to 0.8636 ps). The
self-test error (bist_error) went from 2.71, 1.07
and 1.75% to 1.69, 1.73 and 1.75%: the model takes its test charge per T0
from block runs through kc_tsel, now with TSEL low, and a reading is a
whole count of about 4.2 ps, so 1% at the 400 ps pulse is about one
count. The loop bench's rows moved with its settling run (41.1).

41.1 Loop settling run at ss
----------------------------

The first CI run on the mended cell (commit 4442489) ran the loop bench's
settling run through at the 5 ps rung at tt and ff, but at ss it stalled
at the 5, 2 and 1 ps rungs, each at the end of a REF ramp (7.953 ns at
1 ps, "trouble with node xref1.n_m0_d"), and the 0.5 ps rung had run for
25 minutes when the CI run was stopped. At ff that run gave agreement
10.14%, against 7.7% in the CI run of a5f8380. Every other bench of that
run gave the figures of the CI run of 01fb6a4 listed in 41. Two causes
were looked at.

1. The settling deck takes kc_div out, which left T0P with only its wire
   load. With TSEL low the mended cell passes T0P to the test pump, so
   the test pump's switch hung on a floating node. The deck now holds
   T0P low through a kit inverter, as kc_div does while T0ARM is low.
   This did not end the stall.
2. Hand runs of the ss settling deck to 8.3 ns at the 1 ps rung stalled
   at the same point with the earlier kc_tsel, with and without the T0P
   inverter, with TP held low in place of kc_tsel, with rshunt = 1e12,
   with trtol = 1 and without the .ic lines, and at the end of the ramp
   (7.958 ns) with a 25 ps REF ramp. They ran through with gear
   integration, without the breakpoint grid of 29.6, and with the sparse
   solver in place of KLU. The whole deck with the earlier kc_tsel and no
   T0P inverter stalled at the 5 ps rung at 39.95 ns, so the stall is not
   the select's: the ss deck sits on it with either cell.

The settling run now uses the sparse solver; the ten transistor cycles,
the slice and the probes keep KLU. Gear was not taken, because it
changes the integration behind every figure of the run, and the grid
stays for the ff stall of 29.6. Hand runs of the three settling decks at
the 5 ps rung with the sparse solver ran through in 294, 317 and 318 s of
CPU at ss, tt and ff (67,872, 68,634 and 69,069 steps), against 290 and
285 s with KLU at tt and ff in the stopped CI run. The whole loop bench
at ss (``signoff sim`` on the code of commit 01fb6a4) then gave lock_error
5.412 ps, agreement 11.03%, no count error and no wrong correction in
934 s of CPU, against 5.42 ps and 14.9% in the CI run of a5f8380. In
the CI run of 01fb6a4 the settling runs took 368, 378 and 377 s at tt, ss
and ff at the 5 ps rung (357, 353 and 351 s in that of 348335b), and the
bench gave lock_error 7.662, 5.412 and
7.47 ps and agreement 12.81, 11.03 and 10.08% (14.3, 14.9 and 7.7% in the
CI run of a5f8380), with no count error and no wrong correction. The
agreement row compares the first corrections of the ten transistor
cycles, which start from the settling run's lock point, so it follows
that run's solver.
