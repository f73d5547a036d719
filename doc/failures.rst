Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
schematic transistor runs at the corner named.

Oscillator
----------

Ring without a bootstrap capacitor
   The first cell (follower, latch, Cc and Rv, Rb to vb) decayed to its DC
   level at tt for every Rv and gate capacitance tried. A FinFET follower has
   almost no gate-source capacitance, so the gate does not follow the source
   and each stage has too little phase lag with gain to oscillate. A
   capacitor Cg from the follower gate to its source, standing in for the
   large gate-source capacitance of a planar follower, made the ring start.

Band capacitors on the follower gate
   A bank from the gate to ground stopped the ring because it attenuates the
   bootstrap path. A bank from gate to source moved the frequency little and
   left floating switch nodes that stopped ngspice. The bank was put on the
   cell output, to ground through NMOS switches.

Bands with no overlap
   With the taps 0.1 V apart (vb 0.60 V) the band table at tt showed -23 %
   least overlap. The tuning between the taps was about 6 % a band against
   steps of 5 to 13 %. Raising vb to 0.654 V moved |Vtp|'s limit up and gave
   the taps 0.138 V, and the least overlap became +34 %.

Band plan too fast and too tight at ff
   With a 4 fF bank unit the whole plan ran about 1.37 times too fast (band
   15 at vh was 4.54 GHz at ff), and at ff the band step was 0.8 to 0.95 of
   the tuning between the taps, for 4.7 % least overlap. The tuning grows
   3.2 times from ff to ss while the steps grow less, and Kvco at 4.5 GHz at
   ss must stay under 6.2 GHz/V. A 9 fF unit with one switch fin per 4.5 fF
   (the switch resistance shrinks the fast-band steps), a 4 fF fixed load,
   Rb of 3.1 kohm and an 80-fin follower give 34 to 39 % least overlap at
   every corner.

Rejected band plans
   A bank on the follower gate stopped the slow bands at ff. A stronger PMOS
   made Rv too small for start-up at vl. Rb of 4 to 5 kohm raised Kvco at
   4.5 GHz at ss to 7.1 to 7.8 GHz/V, because Rb shunts Rv in every band. One
   switch fin per 6.5 fF stopped the slow bands at ss. A 10 fF unit crossed
   the ends of band 12 at ss. Rb of 2.7 kohm passed every corner but left
   gaps near 3.55 and 4.0 GHz at the slow and cold crossing.

Oscillator bench window
   The bench once measured from 2.4 to 6 ns, which holds only about six
   cycles of the slowest bands at ss, so it stopped with too few edges. The
   run of each band is now sized for its frequency, a short case is run
   again longer, and a ring that does not start is counted and left out of
   the table.

Bias and taps
-------------

Tap level from a plain PMOS diode
   The tap headroom grew with temperature, because the diode drop and the
   iref times R span both follow absolute temperature, so vh failed cold and
   vl fell below 0.15 V hot. The ladder's top is now a PMOS Vsg multiplied by
   1 + R2/R1, whose negative drift flattens the headroom.

Beta multiplier in strong inversion
   With short devices and few fins iref moved 14 to 21 % over the supply
   range and dvb/dvdd reached 0.15 to 0.28. Long devices with many fins keep
   the core in weak inversion.

vb pulled by the ring
   vb was vr through 50 kohm into 400 fF. When the ring started, the charge
   coupled back through the four 2.5 kohm gate resistors moved vb by 35 mV
   and the frequency drifted for more than 50 ns. The filter was cut to
   5 kohm into 2 pF, which left a 12 mV jump and a 2 % drift over 50 ns.
   vb is now the shunt regulator's own output with 4 pF, the taps have their
   own copy of the regulator, and vb moves less than 0.3 mV from 3 ns after
   the ring starts.

Regulator dropout
   The first vb regulator was in dropout at 0.665 V, so dvb/dvdd was 0.19 at
   tt and 0.59 at ss. A feed in weak inversion and a new reference fixed the
   three corners. At the slow and cold crossing at 0.665 V vb still sits
   7 mV below the supply, which drives pushing there to 2 to 3.6 %/%. This
   is open and listed.

Clock buffer
------------

One self-biased stage into an inverter chain
   The trip-point mismatch between the self-biased stage and the next
   inverter appeared directly on a slow node, for a rising-edge delay sigma
   of 0.81 ps a buffer at tt, 4.5 GHz. A second AC-coupled self-biased stage
   brought it to 0.53 ps.

Feedback resistor of the first stage
   3 to 10 Mohm raised the delay change between 0.2 and 0.35 V p-p inputs to
   4 ps, and 80 to 300 kohm cancelled it at one corner only. 500 kohm keeps
   the phase lead that compensates it at every corner.

Logic blocks
------------

Latch gating in the prescaler
   A transparent TSPC latch ORed into the clock cut a low phase to 21 ps at
   8 GHz when gate fell just before clk. A rising-edge TSPC flop, whose output
   is frozen while clk is low, fixed it.

Charge pump and loop filter
---------------------------

Plain mirrors in the charge pump
   Single mirror devices changed current by about 4 % a side over 0.15 V of
   output, for 16 to 27 % up and dn mismatch. Self-cascodes brought it to
   about 5 %. The ends of the 0.15 to 0.45 V range still miss, because no
   stacked structure stays saturated with 0.15 V of headroom at 105 C.

C1 hold through the vm tap
   The hold switch on the 30 kohm vm tap could not bring 22 pF to vm in the
   870 ns of calibration, and its charging current pulled vm down: C1 ended
   57 to 99 mV short. The ladder now runs at fifteen branch currents from
   its own regulated supply, with 2 to 5.5 kohm of tap resistance, and the
   hold switch has 16 fins.

Closed loop
-----------

No operating point
   ngspice found no operating point for the whole loop, because the dynamic
   nodes of the divider and the phase detector float at DC. Source stepping
   succeeds with gmin = 1e-10 and a 1e10 ohm shunt on every node, which
   move no figure of the loop.

Start with uic
   Starting the loop with uic and initial conditions on the bias nodes left
   the ring's gate and coupling nodes at 0 V, and their charge pulled vb down
   by 0.45 V for tens of nanoseconds. The loop now starts from the operating
   point.

Dummy loads of tied-off gates
   A dummy clock load made of gates with source and drain tied to a rail left
   the OSDI devices with a singular internal node. The dummy is an inverter.

Band taken from the oscillator bench
   The first whole loop at tt ran band 10 with icp 39, both read off the
   oscillator bench. In the loop the ring ran at 3.75 GHz at vm, 6 % slow,
   because the bench read its frequency while vb was still settling. vctrl
   went to the rail and the loop slipped cycles for 400 ns. The loop bench
   now runs the band search and bracket itself, at the same corner, and vb
   settles within 3 ns.

Release from the vm tap
   Releasing vctrl from vm left the loop a frequency step of up to half a
   band, whose settling is set by the zero at fc/10 and takes microseconds.
   The loop now starts with vctrl and C1 at the lock estimate from the
   bracket and the pump code at zero, and applies the code at release.

Time step
   With a 5 ps maximum step the loop deck stopped at 1.1 ns with "timestep
   too small". 3 ps runs. In the settling run with the behavioural ring,
   10 ps and more stopped at the first feedback edge, and 7 ps runs. A 20 ps
   edge on the pump code into the wide DAC switches stopped the run too; the
   code now ramps over 0.5 ns. At ff the 7 ps settling run stopped at the
   first feedback edge where 5 ps ran, so a run that stops with "timestep
   too small" is run again at 0.7 and then 0.5 of its step.

Preset phase error
   The reference is placed 40 ps ahead of the predicted feedback edge, but
   the pump code switching on 2 ns before release moves the ring, so the
   first error lands between 40 and 60 ps (58 ps in the ten-cycle run at
   ss). The bench prints the error it got as first_error_ps.

Whole run at ss too short
   With 200 ns after release the whole transistor run at ss ended at
   +8.95 ps and still falling by about 0.5 ps every 24 ns, so it did not
   count as locked. The loop's zero falls to 0.63 MHz at ss, where R1 and C1
   are both 20 % high, and its slow tail needs about 400 ns. The ss run now
   goes on 400 ns after release and locks, at +7.0 ps.

Static phase offset
   The loop settles to a static phase offset at the phase detector of
   -6.9 ps at tt and ff and +7.0 ps at ss. Its cause, pump mismatch at the
   lock vctrl or an asymmetry of the detector's inputs, is not found yet. This is open and listed. The loop bench prints the offset on
   its own and judges lock by settling (2 ps peak to peak over 32 cycles)
   within half the detector's lock window.
