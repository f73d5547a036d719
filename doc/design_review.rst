Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases by hand calculation and closed-form loop models.
Nothing was simulated in the review. The table keeps each failing case, its
severity, the fix taken and the row, test or pending key that covers it. A
key in the last column that starts with ``pending:`` is not built yet and
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bandwidth sized as the crossover: with fc = 14.3 MHz the closed-loop
       -3 dB point lies at 24 MHz at every corner
     - severe
     - fc = 9 MHz, zero at fc/10, pole at 6 fc (R1 = 8 kohm, C1 = 22 pF,
       C2 = 0.37 pF); icp is set from the measured oscillator gain
     - pending: bandwidth_low, bandwidth_high, peaking, model_agreement
   * - R2
     - The taps cannot settle vctrl while C1 hangs on it (tau 433 ns against
       a 64 ns window), so icp comes out 2.4 times high
     - severe
     - a series switch opens R1 and C1 during calibration and a second switch
       holds C1 at vm; the taps drive only C2 and the ring's PMOS gates
     - cal_settle_vl, cal_settle_vm, cal_settle_vh, cal_c1_hold;
       pending: lock_time
   * - R3
     - A bare triode Rv gives 8 to 15 GHz/V, an icp code of 4 to 8 and
       error code 2
     - severe
     - Rv is a fixed resistor in parallel with the triode PMOS; the pump LSB
       is 1 uA
     - kvco_3p5, kvco_4p0, kvco_4p5; pending: model (icp code range)
   * - R4
     - Band span without corner margin, and binary steps larger than a
       band's tuning
     - severe
     - bands sized from the measured spread; tuning measured only between the
       transistor taps of the same corner
     - range_low, range_high, band_overlap; pending: crossings
   * - R5
     - Taps leave the pump's compliance and the PMOS's useful range at ss,
       105 C
     - degrades margin to blocking
     - span is iref times a ladder resistor, the level follows vb less a
       multiplied PMOS Vsg
     - tap_headroom, tap_low_compliance, tap_high_compliance; pending:
       crossings
   * - R6
     - A change of N in lock needs two band steps and returns error code 1
     - minor for the rows, fails bring-up
     - writing div_n or start runs the whole sequence; the band search runs
       again before error code 1
     - pending: controller, bringup
   * - R7
     - Bracket counts resolve only 9 to 12 % of Kvco
     - degrades margin
     - the prescaler state is read as the counter's three least significant
       bits
     - pending: controller (counting a known frequency)
   * - R8
     - CI time does not fit two cores and the loop run is optimistic
     - severe for CI
     - a 10 ns slice of the ss deck and the whole tt run are timed; the
       two-run form serves where the whole run passes 30 minutes a corner
     - loop bench timing in the README
   * - R9
     - Lock settling grows with the slower loop and passes 3 us
     - degrades margin
     - one-cycle count resolution, 32 clean samples, a 50 ps lock window
     - pending: lock_time

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band whose target lies next to a tap leaves no control range for
       supply and temperature drift after lock
     - degrades margin
     - not built: the bracket must accept a band only with the drift span
       left inside vl to vh, and a calibrate-then-drift case is needed
     - pending: drift_margin
   * - S2
     - A ripple prescaler read as low bits counts down and keeps its
       remainder, so the trim comes out 34 % high
     - severe
     - the prescaler counts up after a clear (lsb = k after k edges) and the
       count reads 8 x wraps + lsb; a clear input was added
     - pending: controller (decoding checked against the transistor
       prescaler)
   * - S3
     - Overlap measured over a wider control range than the bracket accepts
     - severe
     - the oscillator bench sweeps vctrl only between the vl and vh that the
       transistor bias block gives at the same corner
     - band_overlap
