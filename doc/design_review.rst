Design review
=============

The plan was checked before design work by reading it against the
requirements and working concrete cases by hand calculation and closed-form
loop models. Nothing was simulated in that first pass. The second pass read
the plan again after the first fixes. The third pass read the netlists,
benches and waveforms of the first transistor loop, and the suspect cases
were then simulated with short ngspice decks of the project's own netlists,
one block or the ring with its bias and buffers at one corner each. The
tables keep each failing case, its severity, the fix taken and the row, test
or pending key that covers it. A key in the last column that starts with
``pending:`` is not built yet and stands in ``signoff/pending``.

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
     - bandwidth_low, bandwidth_high, peaking (model bench, N = 14 to 18);
       model_agreement, model_decay (loop bench); pending:
       agreement_kvco_high
   * - R2
     - The taps cannot settle vctrl while C1 hangs on it (tau 433 ns against
       a 64 ns window), so icp comes out 2.4 times high
     - severe
     - a series switch opens R1 and C1 during calibration and a second switch
       holds C1 at vm; the taps drive only C2 and the ring's PMOS gates
     - cal_settle_vl, cal_settle_vm, cal_settle_vh, cal_c1_hold; lock_time
       (the model with the measured tap source)
   * - R3
     - A bare triode Rv gives 8 to 15 GHz/V, an icp code of 4 to 8 and
       error code 2
     - severe
     - Rv is a fixed resistor in parallel with the triode PMOS; the pump LSB
       is 1 uA
     - kvco_3p5, kvco_4p0, kvco_4p5; icp_code_low, icp_code_high (model
       bench, the controller's trim arithmetic)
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
     - logic_sequence (change_n); bring-up test change_n_locked
   * - R7
     - Bracket counts resolve only 9 to 12 % of Kvco
     - degrades margin
     - the prescaler state is read as the counter's three least significant
       bits
     - logic_sequence (count_known cases); bandwidth_low, bandwidth_high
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
     - lock_time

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
     - the bracket accepts a band only with (count_vl - count_vh) DRIFT / 256
       left on each side; DRIFT resets to 40 from the model bench, and the
       logic bench's drift cases calibrate at one end of supply and
       temperature and drift to the other
     - pending: drift_margin, logic_bench (drift cases)
   * - S2
     - A ripple prescaler read as low bits counts down and keeps its
       remainder, so the trim comes out 34 % high
     - severe
     - the prescaler counts up after a clear (lsb = k after k edges) and the
       count reads 8 x wraps + lsb; a clear input was added
     - prescaler_decode; logic_sequence (the controller's count against the
       model's cycles)
   * - S3
     - Overlap measured over a wider control range than the bracket accepts
     - severe
     - the oscillator bench sweeps vctrl only between the vl and vh that the
       transistor bias block gives at the same corner
     - band_overlap

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Duty cycle of 51.9 to 52.6 % at the buffer outputs before any
       mismatch (tt and ff), because each buffer slices one phase at its
       own mean and the ring's waveform is not symmetric
     - severe
     - each buffer is one cell for a complementary pair, with weak
       cross-coupled inverters after the AC-coupled input inverters and a
       stronger pair after the second stage, so the pair is sliced at its
       crossing; every output carries the same divider and prescaler loads
     - duty_nominal, duty_low, duty_high, quadrature_3p5, quadrature_4p0,
       quadrature_4p5 at every corner
   * - D2
     - At ss devices, 0 C, 0.665 V and R and C at -20 %, vb sat 8 mV under
       the supply, vl fell to 0.134 V, seven bands did not start, the least
       overlap was -825 % and pushing reached 3.8 %/%
     - severe
     - vb is a PTAT drop plus a multiplied PMOS Vsg, and its feed is set by
       a copy held at the feed's own drain-source voltage; the bank moved to
       the follower gate and the ring was re-centred
     - corner ss_cold; vb_headroom, vb_shunt, tap_shunt, vb_supply_slope,
       band_overlap, pushing rows; ``make crossings`` (doc/crossings.rst)
   * - D3
     - At ss devices, 105 C, 0.665 V and R and C at -20 %, bands 12 to 15
       did not start at vl and pushing reached 2.4 to 4.2 %/%
     - severe
     - follower of 120 fins, latch at 0.7 of it, the bank on the follower
       gate; start-up judged from rest with 1 mV of imbalance
     - corner ss_lowrc; band_startup, startup_growth
   * - D4
     - The trim code sat at its floor at ss, and the loop bench computed it
       with nominal R1 and LSB
     - severe
     - the pump's LSB is about iref/35, and the loop bench computes the code
       from R1 times rscale, the LSB measured at the corner and the gain of
       the band bracketed for each modulus; the kvco rows' bounds follow
       from the measured R1 times LSB
     - icp_code_low, icp_code_high, icp_moduli_bracketed, kvco_3p5,
       kvco_4p0, kvco_4p5
   * - D5
     - The oscillator bench took the magnitude of Kvco and judged start-up
       after a forced 0.3 V kick, so a rising band or a ring that runs only
       after a kick could pass
     - severe for verification
     - the bench prints the signed Kvco, counts bands whose frequency rises
       with vctrl, fails crossed band ends in the overlap and starts every
       case from rest
     - kvco_rising_bands, kvco_3p5, kvco_4p0, kvco_4p5, band_startup,
       startup_growth, band_overlap; tests/test_osc_measure.py
   * - L1
     - A static offset of about 7 ps, from unequal up and down drive chains,
       the reset NAND's order and a 100 Mohm shunt on the filter nodes
     - degrades margin
     - the shunt serves only the operating point, and the loop transient
       runs from initial conditions on every node with no shunt; the up and
       dn switches have equal drive chains and the reset NAND a mirrored
       stack; the pump's output switches leak 5.6 nA at 105 C instead of
       60 nA
     - static_offset_ps, ripple_mv and spur_dbc printed by the loop bench
       (recorded, not gated); pending: static_offset
   * - L2
     - Acquisition from the vm release is never simulated; at ss the slow
       tail takes about 0.85 us
     - degrades margin
     - the model's lock time releases at vm with C1 at vm, no preset;
       make acquire releases the whole transistor loop at vm with the
       model's band and code and counts lock from lock_sample as the
       controller does: at tt 171 cycles (684 ns) from release against 182
       (728 ns) for the model from the same release (schematic, commit
       5b19a24), at ss 191 cycles (764 ns) against 221 (884 ns) (commit
       a322c20); ff, ss_cold and ss_lowrc are not run
     - lock_time; make acquire (README, Acquisition), not in CI
   * - L3
     - lock_sample is checked by no bench; the detector's lock window is 60
       to 80 ps at ss and its reset pulse 71 ps
     - degrades margin
     - the loop bench runs the controller RTL through d_cosim in the whole
       transistor loop, started in its released state with the bench's band
       and trim code; the controller counts lock_sample through its own
       synchroniser, and the bench compares its lock flag with its own lock
       decision and checks that lock_sample stays low over the last 32
       cycles (lock declared on edge 34 after release at tt and ss_cold,
       signoff sim on commit d829ecb, schematic with the RTL); the model
       bench prints the lock window and the reset pulse at every corner
     - ctrl_lock_agree, lock_sample_clean, lock_window, reset_pulse,
       logic_sequence, lock_time
   * - L4
     - The pushing cases at ss step the supply to 0.658 V, under the 0.665 V
       floor
     - none
     - kept on purpose: pushing is the slope at the corner's own supply, as
       the oscillator bench states
     - pushing_3p5, pushing_4p0, pushing_4p5
   * - L5
     - The buffer delay sigma nearly fills the quadrature budget at 4.5 GHz,
       and moduli 14, 15 and 18 were run by no bench
     - degrades margin
     - the phases bench measures quadrature over mismatch; the divider bench
       runs the moduli 8, 14 to 18 and 31 at 4.95 GHz
     - quadrature_3p5, quadrature_4p0, quadrature_4p5, divider_counts;
       fault divider_n4_polarity
   * - L6
     - Pushing was measured over 8 cycles, 2 ns after a kick, near the time
       step's resolution, while the amplitude may still grow
     - degrades margin
     - pushing is taken after the envelope holds within 1 % over at least
       50 cycles; halving the step moves it by less than 10 % (README)
     - pushing_3p5, pushing_4p0, pushing_4p5

Review of the corners
---------------------

The fourth pass read the netlists and benches that met the rows at the five
corners, timed a clean clone's sign-off run, reran the phases bench's seeded
decks as DC operating points and simulated the prescaler alone with its gate
closed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Over the phases bench's 20 seeded dice, vb spread from 0.482 to
       0.698 V at tt, vl fell under the pump's 0.15 V in 8 of them and the
       ring and buffer current spread 2.6 to 19.7 mA, because vb was an
       amplified sum of I x R terms on a 60 mV PTAT drop of 32-fin devices
       and the taps had a comparator of their own
     - severe
     - reference core at a density ratio of 64, degenerated mirrors, a
       512-fin Mq and a 256-fin comparator for vb, the tap supply held at
       vb by a 2048-fin comparator; the sigma of vb fell from 63.7 to
       3.2 mV at tt; the loop bench starts the bias from its own operating
       point and holds vctrl through the warm-up and probe; a 24-fin vb
       lifter, because with the 2-fin one the new bias reached 90 % of its
       current only 1.35 us after the supply ramp at 0 C with R and C at
       +20 %
     - seed_tap_headroom, seed_tap_low_compliance, seed_tap_high_compliance,
       seed_ring_current, seed_vb_vm, bias_startup; fault
       bias_tap_pair_fins; pending: crossings (vl at ff, 105 C, R and C at
       +20 %)
   * - C2
     - Seeds ran up to 43.9 % off their target at ff because band and
       vctrl were held from the nominal aim, so quadrature and duty were
       read at other frequencies
     - severe
     - each seed takes its own taps from its own bias, starts at the
       nominal band with vctrl moved by its middle tap and runs again along
       the band's gain, or in the next band, until it lies within 1.5 % of
       its target
     - seed_frequency, seed_unreachable; quadrature_3p5, quadrature_4p0,
       quadrature_4p5, duty_low, duty_high
   * - C3
     - The parked all-TSPC prescaler lost its count within 7 to 12 ns at
       105 C and then oscillated; the gate flop's output dipped to 0.39 of
       vdd on each clk edge
     - severe
     - three static master-slave toggle stages and a static gate flop with
       clocked-inverter keepers; the clock input keeps its fins, so the
       dummy loads stay equal
     - prescaler_counts, prescaler_parked_edges
   * - C4
     - The loop's error crept by about 8 ps over 150 ns after the phase
       step, so the run went on 240 ns after release and the loop took
       70.7 of the sign-off's CPU minutes
     - severe for CI
     - a gate capacitor and a leakage dummy on the pump's up leg; the loop
       comes within 1 ps of its end value 56 to 72 ns after release at ss,
       ss_cold and ss_lowrc (loop bench, schematic, commit 2f1fc3b) and
       runs 200 ns after release. A PMOS that holds each off bank plate at the follower
       gate cured the ring drift, but with the mismatch-hardened bias the
       runs from rest found no operating point at ss_cold, so it is not
       taken
     - lock_corners (2 ps spread over 32 cycles); pending: ring_drift,
       static_offset, cpu_budget
   * - CL1
     - The detector's lock window spreads 1.7 to 1 over the corners
     - degrades margin
     - measured by ``make lockwindow`` and listed in the README for the
       controller's lock counter and the model's lock time
     - lock_time (the model bench's own short sweep at each corner),
       logic_sequence
   * - CL2
     - The hand-over bench read C1 before release, so cal_c1_hold could not
       see the release step
     - degrades margin
     - C1 is read over the second nanosecond after release against the vm
       it was held at
     - cal_c1_hold
   * - CL3
     - The loop and phases benches reached into the oscillator bench for
       the aim
     - none
     - the band table and the aim are in a module of their own that the
       oscillator, phases and loop benches import
     - tests/test_osc_measure.py, tests/test_phases.py

Review of the controller and model
----------------------------------

The fifth pass read the controller RTL, the phase-domain model, the
bring-up driver, the flow and the mismatch-hardened bias against the
specification, timed a clean clone's sign-off run, and simulated short decks
of the bias and loop filter alone at a loss of lock and at a cold start.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Calibrated at 0 C and warmed to 105 C in lock, the ring at a held
       vctrl slows by 5.8 to 24.8 %, more than a band tunes between the
       taps at the slow corners, so vctrl leaves the pump's compliance (to
       0.134 V in drift_rising_ss)
     - severe
     - not built. Ring runs of band 1 at ss show that the triode's Rv
       rises by 11 % from 0 to 105 C at 0.25 V, and that at equal Rv the
       ring is still 15 % slower at 105 C, so about three quarters of the
       drift comes from the followers, the latch and vb (27.5 mV lower at
       105 C), which the taps do not follow. At ss vctrl has 107 mV at 0 C
       between 0.15 V and the triode's top, against about 100 mV of drift,
       so no tap law alone can hold it. Taps that hold Rv, a vb that rises
       with temperature and a background step were tried, and none meets
       every corner (design failures, Drift after calibration)
     - drift_hold (model bench); make tempends and make drifthold (not in
       CI); pending: drift_hold, logic_bench, drift_margin
   * - M2
     - After a loss of lock the bracket selected vl on the same edge while
       C1, 85 mV under vm at ss, was tied to vm through the hold switch, so
       vl read 17.1 mV low over its window and the trim code moved by
       about 12 %
     - severe
     - the controller holds C1 at vm with vm selected for 128 reference
       cycles (state 7) before the bracket or search; the shortest hold that
       keeps every tap within 1 mV is 14 (ff) to 64 cycles (ss); the model
       carries C1 through the ladder's and hold switch's measured resistance
     - relock_low_vl, relock_low_vh, relock_high_vl, relock_high_vh
       (hand-over bench); logic_sequence (relock_c1_low_ss,
       relock_c1_high_tt, loss_and_relock)
   * - M3
     - With the supply ramped over 1 us at ss_cold the sequence left the
       bias after 100 ns with the pump reference at 2.08 uA of 10.64, and
       the first search ran about 9 % slow; the taps settle to 1 mV only
       1.7 to 1.8 us after the ramp at the slow corners
     - severe
     - the bias starts in 45 to 139 ns after a 1 us ramp at the five
       corners (302 ns at ss, 0 C, R and C at +20 %) with smaller mirror
       gate capacitors and 4 pF on the start-up node; the controller waits
       a floor of 200 cycles (800 ns), over twice that, and then a
       synchronised bias_rdy from the host, bounded at 1,000 cycles with
       error 3 and STATUS[7]; the model starts from a cold bias that
       follows the bias bench's start-up deck. A ready flag inside the bias
       was built and not taken (design failures, Bias ready flag)
     - bias_floor (bias bench); bias_wait and lock_time (model bench);
       logic_sequence (bias_ready_late, bias_ready_missing,
       bias_ready_drop, bias_ready_hold)
   * - M4
     - The ring model reads 29 to 69 % above the schematic ring at the lock
       point
     - degrades
     - the running frequency comes from a harmonic balance of one cell on
       the DC curves of its follower, latch and triode PMOS with the latch's
       charges, 15 harmonics, no fitted factor; within 1.6 to 5.4 % of every
       band at vl and vh and the vm runs at the five corners
     - ring_model (oscillator bench); make ringstudy (every band at vl, vm
       and vh, not in CI)
   * - M5
     - The whole sign-off run takes 229.7 to 245 CPU minutes on eight
       cores without the flow bench, about two hours on two
     - severe for CI
     - the jitter estimate runs one ngspice at a time; the planted faults
       of the divider and of the prescaler's clock period are caught by
       short own tests (make divider-check, make flow-synth) in place of
       reruns of the divider bench and the whole flow, about 16 CPU minutes;
       holders on the off bank plates cure the bank's drift but vb still
       rings for about 50 ns after the ring starts, so the loop's 60 ns
       warm-up stands, and the seeded pump and relock runs add CPU
     - README, CPU time; pending: cpu_budget, ring_drift
   * - ML1
     - model_agreement cannot catch a Kvco 30 % high (13.15 % at worst)
     - degrades
     - a second figure, the decay of the phase error over the first two
       cycles, model against transistors, within 28 %
     - model_decay (loop bench); pending: agreement_kvco_high (ff and
       ss_cold)
   * - ML2
     - The pump's bit weights are measured without mismatch only
     - degrades
     - the pump bench runs seeds 1 to 20 of the threshold draw and takes the
       worst for pump_bit_weight and the new pump_mismatch_seed; the
       hand-over bench runs its relocks on seeds 1 to 4 (relock_seed, met)
     - pump_bit_weight and pump_mismatch_seed miss at every corner;
       pending: sauqpll:spec:pump_bit_weight, sauqpll:spec:pump_mismatch_seed
   * - ML3
     - benches/pll.py holds three benches in an import circle of seven
       modules
     - none
     - the loop, model and pump benches each have an entry script
       (loopbench.py, modelbench.py, pumpbench.py) over the shared loop
       pieces left in pll.py, and no bench module imports an entry script
     - tests/test_bench_imports.py
   * - ML4
     - At ff band 15 at vh sits 3 counts inside the bracket's margin for
       N = 14, so dice whose band 15 runs fast stop with error 1
     - severe
     - bank unit from 44 to 48 fF, switches alike
     - seed_bracket (model bench); bracket_low, bracket_high (oscillator
       bench)
