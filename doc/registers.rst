===============================
Katabatic-clock logic registers
===============================

1 Register port
===============

The logic (kc_logic) is controlled through a synchronous 8-bit register
port in the REF domain. A write takes effect on the REF rising edge at
which ``reg_we`` is high. Read data is registered, so ``reg_rdata`` shows
the register addressed at one rising edge after the next. Reset is
asserted asynchronously by ``rstn`` and released through a two-flop
synchroniser, so writes in the first two REF cycles after the release are
lost. Every output is at a known level within 4 REF cycles of reset being
asserted and stays known after the release.

The port signals are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Signal
     - Width
     - Direction
     - Function
   * - ``reg_we``
     - 1
     - in
     - Write strobe, sampled on the REF rising edge
   * - ``reg_addr``
     - 4
     - in
     - Register address
   * - ``reg_wdata``
     - 8
     - in
     - Write data
   * - ``reg_rdata``
     - 8
     - out
     - Read data of the address sampled at the previous edge

2 Register map
==============

The registers are listed below. Unlisted addresses read as 0 and ignore
writes. Command bits of CTRL act once and read as 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 8 8 58

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x0
     - CTRL
     - 0
     - W
     - 0
     - CAL: run the gain calibration of the selected band
   * -
     -
     - 1
     - W
     - 0
     - SAMPLE: take one self-test sample (a window pair). It is refused
       with ABORT until the selected band has been calibrated since the
       last band search.
   * -
     -
     - 2
     - W
     - 0
     - ZERO: with SAMPLE, store the sample as the zero reading D_SS0
   * -
     -
     - 3
     - W
     - 0
     - HCLEAR: clear the histogram, which takes 64 REF cycles
   * - 0x1
     - NDIV
     - 4:0
     - R/W
     - 16
     - Divide ratio N, clamped to 10 to 20. P = N/2 and S = N mod 2 follow
       it. A write after the bias wait restarts the band search and clears
       the acquisition flag.
   * - 0x2
     - STATUS
     - 7:0
     - R
     - 0
     - Status bits, table 3
   * - 0x3
     - BAND
     - 4:0
     - R
     - 16
     - Band code, 0 the fastest band
   * - 0x4
     - TRIM
     - 3:0
     - R
     - 8
     - Pump trim code, 8 the default
   * - 0x5
     - SEARCHES
     - 7:0
     - R
     - 0
     - Band searches started since reset, saturating at 255
   * - 0x6
     - HCFG
     - 1:0
     - R/W
     - 0
     - Histogram bin width as a right shift of the reading
   * - 0x7
     - SEL
     - 6:0
     - R/W
     - 0
     - Result word shown at DATALO and DATAHI, table 4
   * - 0x8
     - DATALO
     - 7:0
     - R
     - 0
     - Bits 7:0 of the selected word
   * - 0x9
     - DATAHI
     - 7:0
     - R
     - 0
     - Bits 15:8 of the selected word

3 Status
========

The bits of STATUS are listed below. BAND_FLAG clears when a search
starts, CAL_FLAG when a calibration starts, ACQ_FLAG when N is written and
ABORT when the next command starts. The ``flag`` output is the OR of the
four.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Bit
     - Name
     - Meaning
   * - 0
     - LOCK
     - Lock is declared (also the ``lock`` output)
   * - 1
     - BUSY
     - A calibration or a sample is running
   * - 2
     - BAND_FLAG
     - No band can reach N·fref inside the fine window
   * - 3
     - CAL_FLAG
     - The calibration result lay beyond the trim range and was clamped
   * - 4
     - ACQ_FLAG
     - The acquisition timed out after its one restart, and the logic holds
   * - 5
     - ABORT
     - The last command was refused or cut short by a restart
   * - 6
     - DONE
     - The last command has ended, with or without ABORT
   * - 7
     - COMPLETE
     - Lock has held 256 cycles since the loop last closed

4 Result words
==============

Each result is a 16-bit word read through SEL, DATALO and DATAHI. Counts
are FB edges over a 4096-cycle window. Signed words are two's complement.
The words are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - SEL
     - Word
     - Meaning
   * - 0
     - N0
     - Calibration count without a pulse
   * - 1
     - N_CAL
     - Calibration count with one T0 pulse
   * - 2
     - D_CAL
     - N_CAL − N0
   * - 3
     - PULSE
     - Count of the last sample's window with the shot armed
   * - 4
     - BASE
     - Count of the last sample's window without the shot
   * - 5
     - D
     - PULSE − BASE of the last sample (signed)
   * - 6
     - D_SS0
     - Zero reading (signed)
   * - 7
     - READING
     - D − D_SS0 of the last sample (signed)
   * - 8
     - BIN
     - Histogram bin of the last sample
   * - 9
     - LOCKTIME
     - REF cycles from the internal reset release to the first lock
       declaration, saturating
   * - 64 to 127
     - HIST
     - Count of histogram bin SEL − 64, saturating at 255

D and D_CAL are formed from the stored counts when they are read. A
reading R is placed in bin (R >> HCFG) + 32, limited to 0 to 63. With
k_RES = 4.0 ps a count, one T0 at N = 16 reads about 62 counts and lands
in bin 39 at HCFG = 3.

The 64 bins circulate through a ring of flip-flops, one bin a REF cycle,
and are written, cleared and read where the ring closes. A HIST word
therefore follows its bin within 64 REF cycles, and the host waits 66 REF
cycles after writing SEL, or after a sample has ended, before it reads
DATALO. A sample ends once its bin has been written, at most 68 cycles
after its second window, or 132 when HCLEAR is written during the
sample, because the bin waits for the clear. The histogram is cleared in the 64 REF cycles
after reset is released, and after HCLEAR. REF must run for the clear,
as for every other part of the logic.

5 Operation
===========

PWREN rises on the first REF falling edge after the internal reset
release. BFAST is high from reset, so that the ring's bias filter is
bypassed while the bias starts, and falls on the REF falling edge that
ends the 64-cycle bias wait, the same edge that raises PRE. A reset
asserted while the loop runs raises BFAST again at once. After the bias
wait the band search runs with PRE high and the loop open. Each of five binary steps waits 4 cycles for the band
to settle and counts FB over 64 REF cycles. The search keeps the fastest
band whose count is at most 64, which is N·fref at VPRE. The loop then
closes at trim code 8, and lock is declared after 32 consecutive cycles
with PHOK high.

Every calibration or sample window waits until lock has held 256 cycles.
CPEN and PFDEN then fall and the counter gate opens on the same REF
falling edge, and the gate closes 4096 cycles later. Every control to the
analog blocks (PWREN, BFAST, PRE, CPEN, PFDEN, SSARM, T0ARM, TSEL, TDEL) changes
on the REF falling edge. The loop closes again once the count is read,
which starts a new acquisition. The window kinds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12

   * - Window
     - TSEL
     - TDEL
     - SSARM
     - T0ARM
   * - N0 (calibration)
     - 0
     - 0
     - 0
     - 0
   * - N_CAL (calibration)
     - 0
     - 0
     - 0
     - 1
   * - BASE (sample)
     - 1
     - 1
     - 0
     - 0
   * - PULSE (sample)
     - 1
     - 1
     - 1
     - 0

A calibration sets TRIM to 8, counts N0 and then N_CAL, and picks the
code whose trim gain g brings (N_CAL − N0)·N·g nearest to 1000 on a
logarithmic scale, because the target difference is T0/k* = 1000/N counts
at k* = 4.0 ps. The trim gains are g = 1.46^(c/4 − 2)·1.10^(c mod 4) for
code c, so code 8 has g = 1. The product (N_CAL − N0)·N is formed by N
additions, one a REF cycle, and is then compared with the 17 code
boundaries one a cycle, so a calibration ends about 40 cycles after its
second window. A sample counts BASE and then PULSE, each window from a
fresh lock.

6 Lock and flags
================

Loss of lock is judged only while the loop is closed and lock is
declared. It is declared lost after 4 consecutive cycles with PHOK low, or
when a 64-cycle FB count outside 63 to 65 returns. These counts run back to
back from the cycle lock is declared. Opening the loop clears the declared
lock.

Each loop closure starts an acquisition time-out of 1024 cycles, which
stops once lock has held 256 cycles. A time-out, or a loss of lock after
the acquisition completed, restarts the band search once. A second one
leaves the loop closed in its band with ACQ_FLAG set. The restart becomes
available again when a new N is written or lock has held 4096 cycles.

The logic has only counts at VPRE, so the band flag follows the rules
below. The fine window is taken to reach at least 12.5% above the VPRE
frequency and at least 3% below it.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Rule
   * - Target above the fastest band
     - The search ends in band 0 and its count is below 57
   * - Target below the slowest band
     - Every band but band 31 counted over 64, so band 31 is counted in a
       sixth step, and its count is above 66

A flagged search leaves the loop closed in the end band and accepts no
command. A command written before it, which was waiting for lock, ends
with ABORT. A calibration result more than half a step beyond code 0 or
code 15, or a difference N_CAL − N0 of zero or less, clamps TRIM to the end
code and sets CAL_FLAG. A command that arrives while the logic holds with
a flag, one written on the cycle that a search restarts, and one that a
restart cuts short end with ABORT and DONE set. A command written while
BUSY is set is ignored and leaves STATUS as it is, so the host waits for
DONE before it writes the next one. Every search sets TRIM back to code
8, because it may select another band.

A sample needs the k_RES of the band it runs in. SAMPLE is therefore
refused with ABORT and DONE set, and no window is opened, until a
calibration of the selected band has ended since the last band search.
Every search clears this, whether it follows a new N, a loss of lock or
an acquisition time-out, and so does reset. A calibration that ends with
CAL_FLAG still counts, because N_CAL − N0 is known.
