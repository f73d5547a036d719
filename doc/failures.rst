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

Slowest band at the bracket's edge at ff
   With a 44 fF bank unit band 15 ran from 3.35 GHz at vh to 4.21 GHz at vl
   at ff, and the bracket keeps DRIFT / 256 of that span free on each side,
   so it accepted 3.4766 GHz and up, and N = 14 had 1 count of room on the
   nominal die. Over the phases bench's seeded dice band 15's frequency at
   each die's own taps moved by -2.1 to +2.0 %, and on 6 of 20 dice the
   sequence found no band for N = 14 and would stop with error 1, since no
   band lies below band 15. The range and trim rows judged the nominal die
   only. A 48 fF unit, the switches scaled alike, puts band 15 at vh at
   3.19 GHz at ff and the bracket's lowest frequency at 3.3125 GHz, and every
   die brackets every modulus (seed_bracket).

Bands that do not start at slow devices and low passives
   With the bank on the cell output, bands 12 to 15 did not start at vl at
   ss devices, 105 C, R and C at -20 % (band 12 decayed from a 0.38 V kick in
   12 ns). The output bank loaded the follower directly, so the slow bands
   were limited by gm and had little tuning. The bank moved to the follower
   gate, where it forms the phase-shift RC with Rv, the follower grew to 120
   fins and the latch to 0.7 of it, and Rf rose to 8 kohm so that the triode
   PMOS sets Rv. Every band now starts from rest within 1.1 ns at all five
   corners, and the least overlap is 25.6 % (ss_cold).

Quadrature set by the ring's own mismatch
   With the first cut of the ring (follower 120 fins, latch 84, triode PMOS
   12) the phases bench gave a worst quadrature error of 3.6 to 6.3 deg over
   the five corners against 3 deg. With mismatch on subsets of the devices
   at tt, 3.5 GHz, the follower and latch gave a mean of 2.0 deg, the triode
   PMOS 1.2 deg, the buffers 0.7 deg and the bias 0.1 deg. The followers run
   with little overdrive under vb, so a threshold offset moves a stage's
   delay by a few per cent. Scaling every impedance of the cell by a quarter
   gave 3.37 deg worst at tt, and by an eighth 2.70 deg. The eighth draws
   about three times the ring's current, and vb needs 48 pF, so the feed
   doubled to charge it within 1 us at start-up.

Start-up judged after a kick
   The bench forced 0.3 V between i and ib and judged start-up in a fixed
   window, so a ring that ran only after a kick passed and a slow starter
   was counted dead. Each case now starts from its operating point with
   1 mV between i and ib, is run again longer while its envelope still
   grows, and prints the longest growth time.

Oscillator bench window
   The bench once measured from 2.4 to 6 ns, which holds only about six
   cycles of the slowest bands at ss, so it stopped with too few edges. The
   run of each band is now sized for its frequency, a short case is run
   again longer, and a ring that does not start is counted and left out of
   the table.

Phases bench start-up
   After the oscillator bench's kick the ring's quadrature rings down to
   0.05 deg only after about 15 ns, and a 7 ns start-up left errors of up to
   0.8 deg. Each seeded copy now starts from the settled nominal copy's last
   state, with its own bias nodes left to its own operating point: a copy
   started from another copy's bias settled over tens of nanoseconds and ran
   10 % off. The mismatch then settles by e in about 1.2 ns, and 5 ns moves
   single seeds by at most 0.22 deg against a longer run.

Phases bench cost
   Four seeded copies in one circuit cost 4.8 times one copy, and five seeds
   in one session a quarter more than five sessions, so each seed runs alone.
   A 4 to 5 ps step stopped about one session in five with "timestep too
   small" and moved the frequency by 0.2 %, so the seeds run at 3 ps. The
   band table, run from rest as in the oscillator bench, took half of the
   bench's time, and the bench now takes it from kicked runs, which give the
   same settled frequencies.

Seeded copies started at the nominal copy's vb
   Each seeded copy started from the nominal copy's state, and at the
   operating point the forced ring nodes pulled vb through Rb, so seed 3 at
   tt began at 0.543 V against its own 0.482 V and drifted on 48 pF through
   the run. The ring nodes are now moved by the seed's own vb difference and
   vb is held at the seed's operating point.

Nominal copy without an operating point under KLU
   With the 48 fF bank unit the phases bench's nominal copy at 4.5 GHz at ss
   runs in band 1, and with KLU ngspice found no operating point at its first
   time point ("trouble with node nom.xbias.n1") at 3 and 1.5 ps, so the
   bench stopped. The sparse solver solves the same deck. A run that fails at
   its first time point with KLU now runs again without it.

Settling after a band change
   A seed run again 3 ns after a band change read 3.28 deg (seed 6, 4.0 GHz,
   tt) and 2.00 deg 10 ns after it, with under 0.2 deg of drift over either
   window, so the drift check could not see it. The switched branches'
   plates need the time, and a run after a band change now settles 10 ns.

A band that does not tune
   Seed 3 at tt under the earlier bias (taps 0.086 to 0.126 V) spent every
   run of its count in one band, whose frequency moved by 28 MHz over its
   taps, and the bench stopped. A gain that is not negative between two runs
   now leaves the band at that tap.

Seed tolerance at the row's limit
   With seeds run again only beyond 2 % of their target, the seed_frequency
   row read 2.00 % at ff (seed 9, 4.080 GHz for 4.0), met with no margin.
   Seeds are now run again beyond 1.5 %.

Ring model fast against the schematic
   The delay-cell model, every device at its operating point and the latch
   at the share of gm2 that meets the ring's condition, read 29 to 69 % above
   the schematic ring at the lock point of N = 16 (make mromodel, commit
   d2f4d80). A balance of the fundamental alone on the DC curves of the
   follower and latch (their describing functions at the amplitude) left it
   +40 to +71 % over every band and tap at tt, although it gave the
   amplitude and mean level of out within 10 % and 7 mV. The gap came from
   three large-signal parts, each added in turn at tt: nine harmonics of out
   with the latch's charges (+3 to +14 %), the triode PMOS on its own curve
   in place of its conductance (-11 to -2 %), and the move of its gate
   through its own capacitances (-3.1 to +3.4 %). At ss nine harmonics left
   band 0 at vh 11 % high, and fifteen brought every band and tap within
   2.5 %. These were design runs of the model against 48 kicked ring runs a
   corner on this branch, with scripts that were not kept; the model now
   holds all three parts (sauqpll, Benches, Oscillator model).

Ring model parts not kept
   The off branches of the bank on their switch's DC curve, whose drains
   settle near 0.21 V in the schematic, moved the model by at most 0.3 % at
   ss. The follower's cgs and cgd averaged over the swing moved band 0 at vh
   at ss by 0.4 %. Neither was kept.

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
   three first corners, but at ss devices, 0 C and R and C at -20 % vb still
   sat 8 mV under the supply (0.657 V), vl fell to 0.134 V and pushing
   reached 3.8 %/%. The feed was a diode mirror from the supply, so its
   current followed the supply once it ran in triode, and vb was two NMOS
   gate-source drops, which grow at slow and cold devices. vb is now a PTAT
   drop plus a multiplied weak-inversion PMOS Vsg, and a copy of the feed held
   at the feed's own drain-source voltage sets the feed current. vb sits
   49 mV under the supply at ss_cold and the shunt keeps 44 % of the feed.

Start-up with a larger vb capacitor
   With the ring at an eighth of its first impedance vb needs 48 pF to hold
   within 2 mV when the ring starts, and the feed of twenty branch currents
   then took 1.08 us to charge it at ss (R and C at +20 %, 105 C), over the
   1 us of bias_startup. Thirty branch currents and a shunt of 12 fins bring
   it to 0.74 us; a shunt of a fifth of the feed's fins left dvb/dvdd at 0.03.

vb and the taps under threshold mismatch
   Run as DC operating points, the phases bench's 20 seeded dice put vb
   anywhere from 0.482 to 0.698 V at tt, vl under the pump's 0.15 V in 8 of
   them, and the ring and buffer current 145 % off nominal in the worst one.
   The beta multiplier's PTAT drop was about 60 mV on 32-fin devices, its
   weak-inversion mirrors had 16 to 32 fins, and vb was an amplified sum of
   I x R terms, so each mV of offset in the core moved vb by 8 to 16 mV (Mp1
   15.9, Mn1 9.5, Mp2 7.9 mV/mV). The taps came from a second copy of the
   vb loop with its own 16-fin comparator. The core now runs at a density
   ratio of 64 (108 mV of PTAT drop at tt), every mirror is source
   degenerated, the vb chain's Mq and comparator have 512 and 256 fins, and
   the tap supply is held at vb by a 2048-fin comparator (commit fe93f96).
   The sigma of vb fell from 63.7 to 3.2 mV at tt. That bias is held back,
   because the loop did not settle with it (see below).

Ringing of the degenerated vb loop
   With the wide mirror gates on p1 behind their source resistors, p1 lagged
   vb and the loop rang near 5 MHz, so the slow-ramp start-up at tt had not
   settled after 1.97 us. 2 pF from vb to p1 and from vs to ps hold the
   mirror gates to their rails at the loop's frequencies.

vb after the ring starts, with a large comparator
   A 1024-fin comparator pair with a 512-fin load made d slow, and vb moved
   2.24 mV after the ring started at ss_cold. A 256-fin pair, a denser load
   and 1 pF of feed-forward to t bring it to 1.15 mV. A wider shunt was
   faster, but lifted d above rs at 105 C and pulled vb down by 12 to 31 mV.

Feed reference starved
   A 64-fin feed reference on a 512-fin mirror carried a quarter branch, so
   the feeds starved and vb fell to 0.516 V out of regulation. The feed
   mirrors now match the reference's current density and degeneration.

Tap comparator with a current-source load
   Its offset moved from -5 to +5 mV over the corners, which the tap rows
   could not afford. A mirror load holds it.

Reference fault on the core's fins
   A planted fault with the reference core at fewer fins was not usable.
   At 64 and 512 fins it was caught only by 0.002 mV at ff and missed at tt
   (9.995 mV against 10 mV), and at 32 and 256 fins the nominal vb moved to
   0.68 V, which no longer tests the seeded rows. The planted fault draws the
   tap comparator's pair at 16 fins instead, caught by seed_vb_vm.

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

Duty cycle of a single-ended buffer
   Each buffer sliced one phase at its own mean, and the ring's waveform is
   not symmetric, so the four outputs ran at 51.9 to 52.6 % before any
   mismatch at tt and ff (53.5 % at worst in the phases bench). The buffer is
   now one cell for a complementary pair, with weak cross-coupled inverters
   between the two first stages and a stronger pair after the second, so the
   pair is sliced at its crossing. The nominal duty cycle is within 0.31 % of
   50 % at every corner.

Cross-coupled pair as strong as the input stage
   With 2 and 4 fins across the first stage the pair's hysteresis nearly
   doubled the buffers' own quadrature error (mean 1.2 to 2.2 deg at tt,
   4.5 GHz, buffer mismatch alone). One fin pulls the difference without
   latching it, for a mean of 0.68 deg.

Unequal phase loads
   Q carried the prescaler (3 and 3 clock-gate fins) while the other phases
   carried the divider's first cell or its dummy (6 and 5 fins). Every
   output now carries one divider-equivalent and one prescaler-equivalent
   load (``clkload`` and ``cntload``).

Logic blocks
------------

Latch gating in the prescaler
   A transparent TSPC latch ORed into the clock cut a low phase to 21 ps at
   8 GHz when gate fell just before clk. A rising-edge TSPC flop, whose output
   is frozen while clk is low, fixed it.

Parked TSPC prescaler loses its count
   Cleared, gated for a count and then parked with the clock running, the
   all-TSPC ripple counter read 29 and 18 as 115 and 315 after 200 ns at ss
   with 48 spurious cnt_clk edges, and at tt gave 2 wrong reads and 23
   spurious edges (prescaler bench on the earlier circuit). The stages held
   the parked count on floating nodes that leak to mid-rail, and a stage
   whose clock crawls through mid-rail runs as a ring oscillator. The gate
   flop's output fell to 0.39 of vdd on each clk edge while parked. The three
   toggle stages and the gate flop are now static master-slave flops with
   clocked-inverter keepers, and the parked gate output stays above 0.995 of
   vdd.

Lock window sample left mid-rail
   The lock window sweep at ff found lock_sample at 0.42 to 0.46 V for a
   whole reference cycle at +46 ps, on the edge of the window: the lock
   flop's output was partly evaluated and held there. The sweep keeps such a
   sample as undecided and ends the window there, and the controller must
   take lock_sample through a synchroniser. The same sweep found no
   operating point at ss_cold until gmin stepping was allowed.

Charge pump and loop filter
---------------------------

Plain mirrors in the charge pump
   Single mirror devices changed current by about 4 % a side over 0.15 V of
   output, for 16 to 27 % up and dn mismatch. Self-cascodes brought it to
   about 5 %. The ends of the 0.15 to 0.45 V range still miss, because no
   stacked structure stays saturated with 0.15 V of headroom at 105 C.

Trim code under the floor after the ring redesign
   The pump's LSB of iref/14 was sized for a gain of 2 to 5 GHz/V. The ring
   re-centred for five corners has 5 to 15 GHz/V between the narrower taps,
   so the trim code fell to about 13. The reference diode now has 38 fins and
   the legs run at a third of their current at the same current a fin, which
   puts the code at 32 to 65 over N = 14 to 18 and the five corners.

Pump leakage at 105 C
   The 48-fin output switches at 20 nm leaked a net 60 nA into vctrl at ss,
   about 20 ps of static offset at the new pump current of about 10 uA.
   Switches of 8 fins at 40 nm leak 5.6 nA.

Pump bit weights under the threshold draw
   With 1-fin DAC units and 16-fin mirrors the pump reads its low bits up to
   110.9 % off their share of code 64 on seed 6 of the phases bench's draw
   at tt, against 9.4 % on the nominal die, and up and dn 21.1 % apart on
   seed 14 (pump bench, signoff sim on commit 469b0f3, schematic). A 1-fin
   unit in weak inversion moves about 40 % per sigma of its offset, but the
   larger share comes from the mirrors. They run near 1 uA a fin at code
   64, in moderate inversion, and in weak inversion at the low codes, so an
   offset between a leg and its replica moves the low codes against code 64.
   In design runs of the seeded pump bench of commit 6294ab0, or of its
   working tree just before it, with the sizes changed, 8-fin units on
   source resistors of about 0.1 V alone left 36.4 % at tt, and with the
   mirrors four and eight times wider 20.9 % and 16.8 %.
   32-fin units on 320 kohm with the mirrors eight times wider gave 13.8 % at
   tt and 16.7 % at ff. At ff, 13.8 % then came with bit switches 160 nm long
   and scaled with their bits, the copy's cascode at 25 nm and the PMOS
   cascodes at 40 nm (commit 056d832), because 1-fin switches left the gate
   leakage of bits 0 to 3 in their weights, wide 40 nm switches let their
   off leakage into bn move with bn at 105 C (bit 0 13.7 % low at ss on the
   nominal die), and the copy's drain sits higher than the diode's. The
   loop did not take that pump (next entry), so the pump keeps its earlier
   sizing and the row stays open.

Bias decoupling of the wide pump mirrors
   With bn and bp decoupled by 800 fF, eight times the earlier 100 fF to
   follow the wider mirrors, the pump's current built up over about five
   reference cycles after its code was applied. The loop at tt then settled
   8 ps off after an undershoot to -41 ps and still drifted 0.4 ps over its
   last 100 ns, so the bench found no lock, and its check of the pump's
   start failed (loop bench, signoff sim on commit 056d832, schematic). At
   100 fF the pump's charge a cycle settled within two cycles of the code,
   and with the up leg's gate capacitor at 12 fins in place of 4, which puts
   the charge balance at zero error where the earlier pump had it, the loop
   at tt locked with a static offset of -0.55 ps. But its response stood at
   0.53 of the step from the second to the fifth cycle, where the model fell
   from 0.49 to 0.20, and model_agreement read 27.59 % against 20 (loop
   bench, signoff sim on commit 210dce4 with both changes, schematic). The
   wide mirrors' own source nodes and gates ride on every pulse, which the
   model does not carry, so the wide sizing is not taken.

Seeded pump operating points
   An op for each of a seeded die's 36 readings went through gmin stepping
   every time, about 0.4 CPU s a reading. One dc sweep of an index source,
   with B-sources setting the code and the output for each point, still fell
   back to gmin stepping at most changes of the code, and such points landed
   on a second solution of the bias with the taps 9 mV off with KLU and
   30 mV off without it. The bias now runs once a die, and the pump alone is
   swept, fed by the die's own reference current and held at its own taps.
   Once a point still landed on a false solution of the pump (code 32 of
   the up leg 27 % high), so every die is swept both ways and a reading on
   which the sweeps differ is taken from a third sweep.

Pump up and down mismatch under the draw
   The up and dn currents at the die's own taps differ by up to 21.1 % at
   tt over seeds 1 to 20 of the draw, against 2.0 % on the nominal die
   (pump bench, signoff sim on commit 469b0f3, schematic). Four mirror pairs
   lie between the DAC and the two legs, and each adds its offset to the
   difference. The mirrors eight times wider still left 9.4 % at tt and
   11.4 % at ff (design runs of the seeded pump bench of commit 6294ab0
   with the wide sizing, the second on the sizing of commit 056d832). Halving that again takes mirrors four
   times wider still, whose capacitance on the switched legs would move the
   pump's charge a pulse further from the model, so it is not taken.

Calibration hand-over bench with the larger ring
   With the ring at an eighth of its first impedance the hand-over deck
   stopped with "timestep too small" within the first nanosecond at steps of
   4 ps and more, and at ff at 3 ps on cal_en, the output of a 4-fin test
   inverter. Gear integration, relaxed tolerances, a 16-fin inverter and
   2 fF on the control lines did not help. The control lines are now driven
   by ideal sources with 20 ps edges, and the step is held at 3 ps at most.
   At ff the deck still stops, at 318 ns on a node of the bias core. This is
   open and listed.

C1 hold through the vm tap
   The hold switch on the 30 kohm vm tap could not bring 22 pF to vm in the
   870 ns of calibration, and its charging current pulled vm down: C1 ended
   57 to 99 mV short. The ladder now runs at fifteen branch currents from
   its own regulated supply, with 2 to 5.5 kohm of tap resistance, and the
   hold switch has 16 fins.

Relock runs with the ring running
   With the ring started from its operating point and the bench's 0.1 ns
   step, ngspice stopped on cal_en with "timestep too small" 1.9 ns after it
   rose at tt, and with Gear integration the ring grew out of numerical
   noise from about 170 ns and stopped the run at 185 ns. A running ring
   needs the hand-over run's picosecond steps, minutes for each relock run.
   The relock runs hold the ring at rest, each cell with both inputs on its
   own output, so that only its triode gates load vctrl.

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
   are both 20 % high, and its slow tail needs about 400 ns. The ss run then
   went on 400 ns after release and locked, at +7.0 ps. With the warm-up
   and the drift preset below, every corner locks within 240 ns.

Shunt on the filter nodes
   The loop deck kept a 100 Mohm shunt on every node and cancelled it on the
   filter nodes with -100 Mohm resistors. The devices' internal nodes on the
   filter nets kept their shunt, which drew 18 nA from vctrl at tt and moved
   vctrl in every probe. The shunt now serves only the operating point, and
   the transient runs from initial conditions on every node with no shunt.
   Without it, a maximum step of 4 ps or more stops on the bias core within
   2 ns, so the loop runs at 3 ps.

No operating point at ss_cold
   The step from a 1 Mohm shunt solution straight to 100 Mohm failed at
   ss_cold. The bench steps through 3, 10, 30 and 100 Mohm.

Ring drift after a start from the operating point
   At a held vctrl the ring, its buffers and vb slowed by 2 % within 55 ns at
   ss, and the probes measured a ring still drifting, so no corner locked.
   The bench now runs a 60 ns warm-up with the pump off and starts the probe
   and the loop from its last state, with vctrl and C1 preset for the drift
   still to come. The cause in the bias and ring is open and listed.

Secant from two close probes
   At ss_cold two probes 0.08 mV apart gave a slope of the wrong sign, and
   vctrl moved the wrong way. The bench uses the fit's slope where the secant
   is not within a factor of two of it.

Reference driver at ff
   The ff loop stopped with "timestep too small" on refb and then on ref,
   the two nodes of the bench's reference driver, at reference edges, and
   the run at 0.75 of the step that followed cost a third more. refb carries
   0.15 fF and ref 1 fF of routing to the detector, and the ff run then
   locked with no retry.

Static phase offset
   The loop settles to a static phase offset at the phase detector of a few
   picoseconds (up to +7 ps at tt). In lock at tt the up pulse is 6.95 ps
   longer than dn, while the detector's fb path is 1.7 ps slower than its
   ref path, so most of the offset comes from the pump delivering more
   charge per pulse on dn than on up. An isolated 60 ps pulse test predicts
   the opposite sign at tt, so the cause is not pinned down. This is open
   and listed.

Bias from the shunted operating point
   With the bias redesigned for mismatch, the loop no longer locked at ss
   and ss_lowrc: the error crept from 0 to 50 ps over 200 ns at ss (static
   offset 43.6 ps), while the same loop with the earlier bias locked at
   +7.9 ps. The loop deck's operating point needs a 100 Mohm shunt on every
   node, which put vb 3.5 mV above its own operating point, and from there
   vb fell by about 14 uV/ns still 60 ns into the warm-up, so the ring kept
   slowing. Started from its own operating point, the same bias held vb
   within 0.03 mV from 40 to 200 ns with the ring running (ss, band 0,
   ring and buffers). A loop bench that solved the bias block alone, with
   no shunt, and started its nodes from that solution (commit a79b91a) cut
   the warm-up drift at ss to -160 ppm, but the loop then crept by 5 ps at
   tt (3.1 ps spread) and recovered from -18 ps only slowly at ss (9.4 ps),
   because the preset for the old ring's drift no longer fitted. A 1 Gohm
   shunt for the whole deck found no operating point. The loop bench now
   also holds vctrl with a bench source through the warm-up and the probe,
   where the idle pump at 105 C moved it by 10 uV/ns and the probe read that
   as ring drift, and the loop goes on from the probe's last state. With
   those and the matched up leg below, the new bias is taken.

Off bank plates held at the follower gate, and the up leg's charge
   A 1-fin PMOS across each bank capacitor, on while its bit is off, holds
   an off plate at the follower gate's DC level. At a held vctrl the ring
   then kept within 25 ppm from 12 ns at tt (2403 ppm before over the same
   window) and settled by 30 ns at ss, and every oscillator row held at the
   five corners. A hold to vb instead left the oscillator bench with no
   operating point at any probe current. A 4-fin gate capacitor and a 5-fin
   leakage dummy on the up leg's source node moved the lone detector and
   pump's balance point from +5.6 ps to -2.3 to +1.0 ps over tt, ss, ff and
   ss_cold, and an up switch of 16 fins was rejected for its 16 % DC
   mismatch. With the held plates and the matched pump the loop locked at
   tt, ff and ss_cold with static offsets of -1.4, -1.0 and -1.9 ps, but not
   at ss (+10.5 ps, 3.4 ps spread) or ss_lowrc (2.4 ps spread), on the
   earlier bias and on the new one. A ring-only deck at ss showed 27 to
   56 nA flowing from the ring into vctrl against 12 to 25 nA before, and
   the triode PMOS's gate current is suspected but not shown. The matched
   up leg is taken with the mismatch-hardened bias (next note); the held
   plates are not.

Held plates with the mismatch-hardened bias
   With the held plates, the matched up leg and the mismatch-hardened bias
   together the loop locked at all five corners, settled to 0.01 to 0.55 ps
   peak to peak with a static offset of -2.5 to -0.1 ps and a warm-up drift
   of -41 to +24 ppm (loop bench, schematic). The oscillator and phases
   benches then found no operating point at ss_cold for their runs from
   rest: with the probe between i and ib, Newton, gmin stepping, source
   stepping and the transient operating point all ended in NaN from the
   bias core, in the phases bench's middle-tap runs (bands 7 and 9 at vm)
   at every probe current and in the oscillator bench's band table. The same deck solved with vb from an ideal source, or without
   the holders, or with a nodeset on every node taken from those solutions.
   A 1 Tohm shunt, KLU, a longer iteration limit, optran settings, 20 nm
   holders, 200 kohm in place of the holders, reversed holders and holders
   with their bulk on the gate did not help, and a nodeset on the plates
   alone solved one band and not the next one in the same deck. Without the
   holders the matched up leg alone brought the loop to lock at every
   corner, so the holders wait for a way to solve the runs from rest, and
   the ring drift stands in pending.

Calibration hand-over at ff
   The hand-over deck stopped with "timestep too small" at ff, at 318 ns with
   a 3 ps step and within the first nanosecond at 4 ps and more, each time
   on a different node (iref, p1, ns, rc). Reduced decks showed the trigger:
   a dummy clock load's inverter output, loaded by its own 0.15 fF wire only,
   and the buffer that drives it, fail at a 6 ps step even alone, and the
   bias and ring without them run at 8 ps. The buffers take the ring's phases
   through 3 fF each against the ring's own 1.28 pF, so the hand-over bench
   now runs the ring, the bias and the filter without them, at 25 points a
   ring cycle and up to 8 ps (7 ps at ff, 160 CPU seconds against 670 at tt
   before). A start with the switches open at the operating point and closed
   0.2 ns later failed within 50 ns at tt, ss_cold and ff at every step tried
   from 3 ps, so the operating
   point is still solved with the cold vctrl and C1 held at 0 V by initial
   conditions, the state just after reset release.

Kicked middle point latched at slow, cold and high passives
   The crossing sweep at ss, 0 C, R and C at +20 % stopped in the oscillator
   bench's middle-tap run: the kick (0.3 V between i and ib, q and qb equal)
   held the ring in band 4 at vm in a latched state for 4 ns, and the run
   ended with 3 crossings. The middle-tap runs now start from rest, as the
   band table does.

Cause of the ring drift
   The bottom plate of an off bank branch floats between its capacitor and
   the off switch. The swing pumps it up through the switch's reverse
   conduction: at tt in band 6 it rose from 0.03 to 0.07 V over 36 ns and
   the ring slowed by 0.18 % with it, at ss by 0.32 % (kicked runs at vm,
   schematic). Two fixes were tried and not taken. 200 kohm from each plate
   to vdd held the tt ring within 60 ppm from 16 ns on, but tied the plates
   to the supply, and pushing at 4.5 GHz at ss rose from 0.034 to 0.118 %/%,
   over the 0.1 %/% stretch. 400 kohm from each plate to the follower gate
   kept the supply out, but left a +0.14 % drift at ss over 20 ns through
   the 200 ns time constant of the largest plate, and the off switches'
   leakage through it pulled vb down by 4 to 5 mV. The loop bench's warm-up
   stays.

Held runs too short or unsettled at some crossings
   In the crossing sweep at tt, 0 C, R at +20 % and C at -20 % the kick held
   the ring latched for 2.6 to 2.8 ns before it ran, so at 0.665 V the
   envelope still moved by 6.9 % over the window, and at 0.735 V and at ff,
   0.665 V, 0 C, R and C at +20 % the held runs, whose fit missed its target
   by 2 % (3.43 GHz for 3.5), ended one edge short of the 51 that 50 cycles
   need. The held and pushing runs now start from rest, are measured after
   4 ns, and run a tenth more cycles than they measure.

No operating point for one probe current
   With the held runs started from rest, the crossing sweep stopped at tt,
   0 C, 0.665 V, R and C at +20 % and at ss, 0 C, 0.735 V, R and C at -20 %:
   the operating point with the 1 uA probe between i and ib, which measures
   the ring's differential resistance, failed in Newton, gmin and source
   stepping at one vctrl of the held runs. The same point solved with 0.1,
   0.3 and 3 uA, and a sweep of 41 vctrl values from 0.16 to 0.26 V with
   1 uA solved at every one, so it is a numerical failure and not a fold.
   ``.options noopiter`` mended the first case and not the second. A rest
   deck that stops there now runs again with a 0.3 uA and then a 3 uA probe;
   the imbalance stays 1 mV.

Loop calibration runs cut to 6 ns
   To save CPU time the loop bench's kicked calibration runs were cut from
   8 to 6 ns. At ss the band search's first trial, band 8 at vm, then held
   8 rising edges where 9 are needed, and the bench stopped before the loop
   ran (sign-off run on commit 42b9c76). The runs are back at 8 ns.

Bias start-up cold with high passives
   The crossing sweep of the bias bench on the mismatch-hardened bias found
   the reference at 90 % of its current 1168 ns after the end of a 1 us
   supply ramp with tt devices at 0 C and R and C at +20 %, against the
   1 us of bias_startup, and 1351 ns with ss devices there (short start-up
   decks of the bias bench, schematic); the five locked corners gave 76 to
   742 ns. The 2-fin lifter on vb stalled near 0.33 V. While the core is
   still starved, the comparator's reference chain carries no current, so
   t sits above r, the shunt comes fully on and takes the lifter's current.
   A stronger clamp on the comparator's output did not move the figure. A
   24-fin lifter brings vb near its level before the core turns it off, and
   the same decks gave 661 to 752 ns at those crossings and 68 to 736 ns at
   the corners. At 32 fins one seeded operating point of the bias bench
   (seed 2 at ss_lowrc) found no solution, while 2, 16 and 24 fins solved
   all 21 at each of the five corners. At ss, 105 C, the core starts from
   leakage with the lifter already off, so that corner is set by the slew
   of the feed and stays near 740 ns.

Loop calibration at 3 ps
   Kicked calibration runs at 3 ps, with one retry at 2 ps, took 8 (ss) to
   38 s (ss_lowrc) less CPU a corner than at 2 ps but changed the trim
   (calibration of the loop bench alone, schematic, commit 2f1fc3b with the
   step at 3 ps). At tt band 6 ran at 3.9970 GHz at vm at 2 ps and at
   4.0006 GHz at 3 ps, so N = 16 moved from band 5 to band 6, its code from
   34 to 38 and kvco from -13.07 to -11.63 GHz/V. At ss N = 15 moved from
   band 1 to band 2, and icp_code_min from 32 to 34. Shorter runs would move
   the rates further, because the rate of a kicked ring still changes in its
   last nanoseconds. At tt the last 8 cycles before 7 ns read up to 0.66 %
   off those before 8 ns, while band 6 lies 0.08 % below the target at vm.
   The calibration stays at 2 ps and 8 ns.

Loop calibration with KLU
   The kicked calibration decks solved with KLU took from 6 % less
   (ss_cold) to 4 % more (ss) CPU than with the default solver, run as
   pairs at the same time (calibration of the loop bench alone, schematic,
   commit 2f1fc3b with KLU added to those decks). The trim was the same at
   every corner, but at ss vctrl of lock moved by 7.6 uV, and the loop bench
   there gave settle_spread_ps 0.932 and static_offset_ps -1.01 against
   0.916 and -1.04 with the default solver. The calibration keeps the
   default solver.

Loop warm-up of 30 ns
   With the warm-up cut from 60 to 30 ns only tt locked, with
   settle_spread_ps 1.389 and static_offset_ps +4.84 against 0.423 and
   +2.00 at 60 ns. ss, ss_cold and ss_lowrc did not lock, with spreads of
   8.45, 3.60 and 3.24 ps (loop bench, schematic, commit 2f1fc3b with the
   warm-up at 30 ns). A 100 ns run of the warm-up deck alone at each
   corner's held vctrl (schematic, commit 2f1fc3b) shows the cause. After
   the first settling the ring rate rose by 300 ppm between 28 and 40 ns at
   tt and fell back by 50 ns, it overshot its final rate by 600 ppm at
   28 ns at ss_cold, and at ss and ss_lowrc it still fell by 580 and
   250 ppm between 40 and 100 ns. The drift model of the warm-up has a
   single 10 ns time constant, so the probe's settled rate missed the aim by
   260 to 570 ppm at tt, ss and ss_cold. At ss_lowrc it missed by about
   20 ppm, and the loop failed on the drift after release. The warm-up stays
   at 60 ns.

Rest decks run again whole for one case
   With the mismatch-hardened bias the oscillator bench at ss_cold found no
   operating point with the 1 uA probe for some cases of its band table,
   and a loaded run also none with 0.3 uA, so the whole band deck ran two
   and three times and the bench passed the 20 minutes of its entry
   (oscillator bench, schematic, commit b0e8b7b, nine runs on eight cores).
   The same happened with the 2-fin vb lifter (commit c7a5240), so the
   lifter did not cause it. Each case now echoes its name into the log,
   ngspice writes its log line by line, and only the cases without an
   operating point run again with the next probe. At ss_cold that was one
   band case and one pushing case, and the bench took 514 s of CPU
   (commit 77f1493).

Rest operating points at cold crossings with high R
   The oscillator crossing sweep on the mismatch-hardened bias did not
   finish three cases at 0 C with R at +20 % (oscillator bench, schematic,
   commit 88e5fda). At tt and 0.735 V, with C at +20 % and at -20 %, the
   operating point with the 1 uA probe failed for every case of the band
   table, so the whole table ran again with 0.3 uA and the bench passed its
   20 minutes. At ss and 0.665 V with C at +20 % one rest case solved to a
   point 1.43 V from balance and the bench stopped on its own check. The
   bias alone solves at the same crossings (bias bench), so the fault lies
   in finding the whole deck's point from nothing for every case. It stands
   under crossings in pending; a node set from the bias's own operating
   point, as the loop bench uses, is the next step.

Pushing pair still settling at a hot crossing
   At tt, 105 C, 0.735 V, R and C at +20 % the envelope of a pushing run at
   4.5 GHz still moved by -1.00 % over its window after 4 ns, and the
   oscillator bench stopped (commit 88e5fda). A pair that still settles now
   runs again once, 12 ns longer, and that case then gave 0.0164 %/%
   (commit 071f4cf).

Trim one code high from an unmeasured tap source
   The first parameter files gave the time-stepped model a tap source of
   30 kohm, the plan's figure for a bare tap. With C2 at ss that is a 13.3 ns
   time constant, so vctrl still stood 9.6 mV short of vh when the
   bracket's 8-cycle settle ended, and the logic bench's lock case at ss,
   N = 18, trimmed to 39 where the band table gives 38 (parameter files from
   commit 1a5a7de). The model bench now measures the source at each tap with
   an AC current into vctrl, bias, loop filter and ring at rest in one deck:
   1.5 to 7.4 kohm over the corners, 1.5 to 3.6 ns with C2 and the ring's
   gates. The case then passed (commit c83e9ae).

Jitter pulse run with no operating point at ss_cold
   The jitter estimate's own run of the detector for its reset pulse found no
   operating point at ss_cold ("timestep too small" on the reference
   inverter's output, model bench, commit c84c7c7 before the fix). The model
   bench already measures the reset pulse in its lock-window sweep, which
   falls back to KLU there, so the jitter estimate now takes that figure and
   runs no pulse deck of its own in the bench.

Drift span wider than the bracket can leave
   The ring at a held vctrl slows by 5.8 to 24.8 % from 0 to 105 C (model
   bench drift runs, schematic), which needs 22 to 101 mV of vctrl, 77 to
   246/256 of the bracket span, on each side of the lock point. The bands
   leave room for 46 (ff) to 94 (ss_cold), so no DRIFT value holds the lock
   point between the taps over the whole range. DRIFT = 40, 46 and 63 were
   run through the logic bench (commit 70c2f35); in every case the loop kept
   lock while vctrl left the taps, at ss down to 0.134 V. It stands under
   logic_bench and drift_margin in pending; the cure lies in the ring's
   temperature coefficient or in more tuning a band.

Phase-step model slow by the pump's first pulse
   The first edge-timed model of the loop's 40 ps phase step, with the pump
   current from its DC sweep, differed from the transistor loop by 18.8 % of
   the step at tt and 14.8 % at ss (loop bench raws of commit bd48830,
   compared offline). The step comes 2 ns after the pump code ramps in from
   code 0, where the pump's mirror gates sit near the rails, so the dn
   mirror is still off and the first cycle carries 0.24 to 0.54 fC of extra
   up charge. The model now takes the pump's settled current, mismatch, reset
   pulse and early extra charge from a run of the detector and pump with the
   same code ramp (benches/pumpstart.py), and agrees to 5.8 to 11.0 % at the
   five corners (commit 82fdb9d).

Controller co-simulation silent without its shim
   With ngspice's Icarus shim missing, d_cosim left every output of the
   controller at zero and ngspice exited with status 0, so the loop would
   have run on codes of zero. The loop bench now checks for iverilog, the
   shim and libvvp before it builds the deck, and fails when the controller's
   state never reads its tracking or lock state.

Doubled wire loads
------------------

Lock-window sweep too short
   With every wire load doubled the model bench stopped at ss and ss_lowrc
   with "lock_sample stays low to the end of the sweep": the detector's
   window had grown past the sweep's 95 ps (signoff sim at wscale = 2 on
   commit 5442fe4). The sampler's delay grows with the load on its nets,
   and the window with it. A sweep that stays low to its end now runs
   again to 195 ps, which gave 100 ps on both sides at ss and ss_lowrc
   (commit 7a4a34a, model bench at wscale = 2); at wscale 1 every corner
   stays inside 95 ps and runs the short sweep alone.

Controller shim's time reversal
   At ss with wscale = 2 the loop run stopped with "time reversal in Icarus
   Shim VPI" at 143 ns: ngspice rejected a step and went back past the
   controller's last event, which the shim refuses (signoff sim on commit
   5442fe4). A retry of the deck at 0.75 of the step, as the loop bench
   makes after "timestep too small", stopped the same way at 7 ns (commit
   7a4a34a), so it was taken out of the bench again and the loop at ss with
   doubled loads is not measured. The other four corners locked with every
   loop row met.

Lock time from a cold bias
   With lock counted from reset release on a cold bias, and the sequence
   waiting for the bias to settle, lock_us reached 3.544 us at ss against
   3 us (model bench on commit 43190bb, schematic start-up). The taps of
   the present bias come within 1 mV of their level only 1713 ns after the
   1 us ramp there, and the sequence after that takes up to 1.83 us. The
   fixed 25-cycle wait alone gave 1.784 us, but its counts ran on taps up
   to 88.9 mV off and changed the band or code of every modulus
   (``make biaswait`` on commit 91e94cf), so it was not kept. A ready time
   under about 1.16 us at ss meets the row, which is for the bias's start
   to give.

Work kept off the main line
---------------------------

The notes below come from design runs of a bias-ready flag with a faster
bias start (signoff/pending, bias_ready) and of held bank plates in the ring
(ring_drift). Neither design is in the netlists of this tree, so the commits
they name are not among its own.

Ready flag latched at power-up
   The first rdy stage had a 2 pF capacitor to ground, held up by a PMOS
   from the start-up node, and an NMOS from rdy that latched the flag. With
   every node at 0 V at the start of the ramp the inverters read the empty
   capacitor as ready, the latch closed and rdy followed the supply from the
   first nanosecond (tt). The capacitor now returns to the supply, so it
   follows the ramp, and the latch is gone.

Ready flag edge and operating point
   With 20 nm output inverters (2 and 4 fins, and again at 200 nm) the
   1 us start-up deck stopped on the edge of rdy with "timestep too small"
   at tt, ss and ss_cold, named on the pump diode's node. Gear integration
   did not help, 1 fF on rdy did not either, and 5 fF did at tt only. Three
   inverters of one fin at 1 um with 5 fF on rdy in the bench run at every
   corner. With the holding PMOS at 200 nm the bias operating point failed at
   ss_cold. At 1 um it solves.

Ready delay from vb through a resistor
   A capacitor charged from vb through 1 Mohm, with two inverters, raised
   rdy 42 to 411 ns before the end of the 1 us ramp at tt, ss_lowrc, ff,
   ss_cold and at ss devices, 0 C, R and C at +20 %. The start-up lifter
   carries vb up with the supply long before the core's current and the
   taps settle, so vb tells nothing about them. Not taken.

Ready delay sized for the slowest corner
   The mirrored quarter branch tracks the taps' settling badly over the
   corners: with 1 pF rdy rose at 0.42 (ss_lowrc) to 0.86 (ff) of the time
   the taps took to come within 1 mV, and at 3 pF it had not risen 2 us after
   the ramp at tt. 2.2 pF keeps it after the taps everywhere, at 1.13 times
   at ss_lowrc, but the start then misses its budget (bias_ready_start in
   pending). The cure is a faster start of vb or a detector that reads the
   regulator in regulation.

Slow start set by the mirror gate capacitors
   After the ramp vb, iref and the taps crept to their levels with a time
   constant of about 250 ns (taps within 1 mV 1715 ns after the end of the
   1 us ramp at ss). With vb driven to its operating point by a source from
   0.85 us on, the taps still took 1060 ns and p1 crept the same way, so the
   vb loop was not the cause. 2 pF from vb to p1 and from vs to ps sit on
   the one-branch, source-degenerated diodes that drive the mirror gates,
   tens of kohm, and the core's own feedback stretches that pole further.
   With Cp1 at 0.2 pF p1 settled before the end of the ramp. Cp1 at 0.5 pF
   and Cps at 0.2 pF bring the taps within 1 mV 41 to 727 ns after the ramp
   at the five corners and 564 ns with ss devices at 0 C and R and C at
   +20 %, and the ring's move of vb stays at 0.14 mV at tt. Design runs of the bias bench's start-up
   deck (schematic) ahead of commit b5ab275, which takes the change.

Faster start, attempts not taken
   Four branches in the diodes of p1 and ps (the extra three drawn by an
   NMOS mirror at p1 and the wider diode at ps) left the taps 398 ns late
   with vb driven, and iref moved by 9.5 %, because the core's equations
   change with the extra sink. A 100 kohm pull-down on the start-up node,
   with a 48-fin lifter at 20 nm, kept vb at the supply until the core ran
   and brought the taps within 1 mV 45 to 384 ns after the ramp, but the
   operating points of the bias bench's ring deck and of several seeded
   copies at ss_cold then failed in every method ngspice has, and the
   resistor's values 80, 100, 120, 150 and 200 kohm passed or failed one
   copy at random. A lifter held on until the shunt takes its share stayed
   partly on from a supply of 0.4 V at ss, because the starved comparator
   turns the shunt on, and vb followed the supply 0.1 to 0.3 V low until
   the run stopped on the time step. A PMOS that held d at vb while the
   start-up node was low stopped the operating point of seed 1 at tt.

Ready flag from the shunt, first cuts
   Gated by an NMOS switch in series with the quarter-branch drain, with
   sh buffered by two inverters, the slow ramp stopped on the time step on
   the buffer's edge at tt. A PMOS holder on c driven from the same two
   inverters failed the bias operating point at ss_cold. A long PMOS holder
   driven by sh itself, with the quarter branch always on, ran everywhere,
   but at 105 C the mirror beat the holders at a supply near 0.2 V, and rdy
   rose 72.9 us (ss) and 75.4 us (ss_lowrc) before the end of the 100 us
   ramp (bias bench, ``signoff sim``, schematic, commit 85218f2). A switch
   driven by sh under the quarter branch's source resistor now keeps c from
   draining until vb regulates, and the holders stay.

Slow ramp and the edge of rdy
   rdy now rises near 0.63 V on the 100 us ramp, where its inverters are
   strong. At the bench's 20 ns largest step the run stopped on the time
   step on that edge at tt, with 10 fF on the inverters' outputs as well.
   With 50 or 100 fF to the rail each rests on, and at a 5 ns largest step,
   the run completes. A stop on the time step still falls back on the fast
   ramp's 1 ns.

Ring deck without an initial point at a cold crossing
   At ss devices, 0 C, R at +20 % and C at -20 % the initial point of the
   bias bench's ring deck (bias, ring and buffers, no mismatch) stopped on
   the time step in every method, and with R and C both at +20 % as well
   (``signoff sim``, schematic, commit 0768199). The same deck ran there on
   commit b0e8b7b, before rdy, and at the five corners it runs. Its nodes
   set from the bias bench's own operating point did not help at either
   case. The bench therefore stops there before its ring and seed rows,
   and both cases stand in pending.

Seeded operating points with the new bias
   Each device added to the bias shifts the draws of every device after it
   in the phases bench's order, so every resize gave the ring and buffers
   new offsets. From no start, from the copy without mismatch and from the
   bias bench's own operating point, one to nine of the 20 copies a corner
   failed in Newton, gmin stepping, source stepping and the transient
   operating point, and a different set on each resize. The same copies
   solved with the ring's or the buffers' offsets taken out. A copy now
   starts from the copy without mismatch and takes its own offsets in
   steps of a quarter, halved where one stops. Seed 5 at ss_cold (the worst
   of them) stopped at a half in quarter steps and went through in tenths.

Ring at rest with held plates
   The rest decks of the oscillator and phases benches solved each case's
   operating point with a probe current between i and ib. With the held
   plates at ss_cold, 34 of 47 such points in one session failed, 30 of 56
   with the bias block's own operating point as a node set, and 32 of 56
   with every node set from a solved case in band 0 (rest decks alone,
   schematic). The free ring at rest stands at the latch's balance. Each
   case now holds its four ring nodes at their rest level through the
   operating point (.ic), with i and ib 1 mV apart, and lets them go at the
   first step, so the latch is open while the point is solved. Every band
   and middle-tap point at ss_cold then solved, most of them by Newton
   alone. The rest level comes from one cell with both inputs on its
   output, where the latch is a diode. The four cells tied together gave
   the same levels, but needed source stepping for most cases at ss_cold
   and lost the bias core in one (band 2 at vh), so one cell serves. It
   leaves out the other cells' leakage on vb, 0.1 mV of level at ss in
   band 0. Both decks take the bias block's own operating point as a node
   set. With that the held plates were taken there (commit df8e9a9), and every
   row of the oscillator, phases, loop, model, bias and hand-over benches
   held at the five corners.
   At tt, 0 C, 0.735 V and R at +20 % one band case of 32 (band 10 at vl)
   still lost the bias core with C at +20 % and at -20 %, and the bench
   stopped there (crossing runs, commit 0952e62). A case without an
   operating point has no second start yet.

Loop warm-up with held plates
   With the plates held the ring no longer drifts by its bank, but its rate
   still follows vb, which rings after the ring starts. Runs of the loop
   bench's warm-up deck alone at the sign-off run's band and vctrl of lock
   (schematic, commit df8e9a9, 60 ns, and 100 ns at ss_lowrc) gave the rate
   in 4 ns windows, against the last window, of +804 ppm at 16 ns,
   -205 ppm at 32 ns and +69 ppm at 48 ns at tt, of +504, +155 and +10 ppm
   at 28, 40 and 48 ns at ss, of +387, -235 and +7 ppm at 24, 36 and 44 ns
   at ff, and of +434, -181 and +4 ppm at 24, 40 and 52 ns at ss_cold. At
   ss_lowrc it held within 60 ppm from 28 ns on. vb,
   started at the bias block's own operating point, rose by 0.8 mV at tt
   and 1.9 mV at ss within 16 to 28 ns of the start and then fell by
   0.2 mV, so the ringing is the regulator's answer to the running ring.
   The drift preset fits one decay to the last three windows, and a
   warm-up ending at 52 ns would have left it about 85 ppm wrong at ss, so
   the warm-up stays at 60 ns.

Drift after calibration
-----------------------

Each design below is judged by drift_hold, the room that vctrl keeps after
calibration at one end of 0 to 105 C and a move to the other (README, Drift
after calibration). The ring runs are `make tempends` at the corner's supply,
schematic.

Taps that hold the triode's Rv
   vm at 105 C was set where the triode PMOS gives the Rv that it gives at
   vm at 0 C, and vl and vh kept their share of vm's overdrive, as a replica
   triode held against a resistor would give (``--tap-law conductance``,
   commits 1b1a995 and 007eebd). At ss_cold the room rose from -20.84 to
   +9.17 mV, but vl at 105 C fell to 0.110 V at ss_cold and 0.105 V at ss,
   under the pump's 0.15 V, and at ss the room stayed at -56.50 mV with N =
   15 uncalibrated at 0 C. At equal Rv the ring at ss is still 15 % slower at
   105 C, so taps that follow the triode alone move too little. Not built.

vb that rises with temperature
   Rp at 3.4 kohm and R2 at 7.5 kohm in the vb regulator (1.416 and 12.28)
   turn vb's move from 0 to 105 C from -27.5 to +23.3 mV at ss and from
   -17.8 to +30.3 mV with R at -20 % (DC runs of the bias alone). Band 1 at
   0.25 V at ss then slows by 7.8 % in place of 19.6 % (benches/driftcause.py
   on a copy of commit 1b1a995), and the room at ss_cold rose to +16.26 mV
   (commit 007eebd). At ss vb at 0 C fell by 13 mV, so the triode's top fell
   to 0.2435 V and the taps at 0 C to 0.158 to 0.231 V, and N = 14, 16 and
   17 found no band at 0 C (commit 1bc066a), while the taps at 105 C rose to
   0.196 to 0.303 V. vb with R at -20 % cannot rise further at 105 C, since
   its headroom under 0.665 V falls to 37.7 mV against the 30 mV of
   vb_headroom. Not taken: it changes vb for every block and was not run
   through the oscillator, phases or loop benches.

Tap ladder with a larger PTAT drop
   With the rising vb above, the taps must fall with temperature. One to
   three branches into Rt2 at 24 to 48 kohm (DC runs of the bias alone with
   that vb at ss and ss_cold) left vl rising by 14 to 49 mV from 0 to 105 C
   in every case, because the ladder PMOS's vsg, multiplied by 1 + Rt2/Rt1, falls
   faster than the PTAT drop rises. The ladder cannot give the taps a
   falling slope without a new reference. Not taken.

Background tracking step
   A step of the ring's frequency in lock moves the feedback edge by the
   integral of the step through 1 / (1 + L). At N = 16 a 1 % step at once
   gives 145 to 172 ps at the detector, and the same step as a ramp over
   10 us gives 1.9 to 4.6 ps (benches/trackstep.py, linear model of each
   corner's parameter file). A step held to 2 ps must stay under 0.012 %,
   about 2,000 steps over the 25 % of drift at ss, or a band step must ramp
   over several hundred microseconds. Neither a fine trim of that resolution
   nor a slow bank driver exists, so it was not built.

Drift plane from one band
   The model bench first scaled every band by the temperature coefficient
   of the band of N = 16. At ss_cold that gave -4.70 mV against -20.84 mV
   from ring runs at both ends, because calibration at 105 C picks band 5,
   which slows by 13 % where band 8 slows by 5.8 %. The row now takes a
   straight line in the band code through the bands of N = 14, 16 and 18
   (-17.39 mV at ss_cold).

Kicked calibration runs at 0 C with R and C at +20 %
   At ss at 0 C the kicked run of band 8 at vm stayed latched and gave 8
   edges in 8 ns, and from rest the 1 uA probe found no operating point.
   tempends runs such a case again from rest as the oscillator bench does,
   and counts a case whose rest point loses the bias core as a ring that
   does not run. At ss at 0 C N = 15 also found no band with the DRIFT
   margin (band 3 ends at 3.737 GHz, band 4 starts at 3.774 GHz), which
   only these runs at 0 C show.

Bias ready flag
---------------

The faster start of the first note is in the bias netlist. The ready flag of
the notes after it was built on a branch of its own (commits 099ed26 to
d66650e) and is not in this tree: each version of it changed which
operating points ngspice found in the oscillator and bias benches, and on
the 100 us ramp it rose before the taps. The controller therefore waits a
floor of 200 reference cycles, over twice the slowest settling measured,
and takes bias_rdy from the host.

Start-up node following the supply
   With Cp1 at 0.5 pF and Cps at 0.2 pF the taps still came within 1 mV
   only 731 ns after the end of the 1 us ramp at ss. At 105 C msup, its gate
   on pf a little under the ramp, leaks more than the one-fin msdn pulls
   while the supply is under about 0.4 V, so sk followed the ramp and the
   lifter never turned on. vb then rose only on the feed, which follows the
   starved core (0.165 V at the end of the ramp). 1 pF on sk gave 493 ns, and
   a lifter of 48 or 96 fins 727 and 718 ns. Csk of 4 pF holds sk low until
   the running core charges it and brings the taps within 1 mV 49 to 143 ns
   after the ramp at the five corners and 302 ns with ss devices at 0 C and
   R and C at +20 %, with no change to the DC operating point (design runs
   of the start-up deck alone, schematic, ahead of commit 099ed26).

Ready flag on an empty timer
   With the timer capacitor to ground, c began at 0 V and rose behind its
   precharge device, so the inverters read it as ready and rdy followed the
   supply to 0.35 V at a supply of 0.35 V on the 1 us ramp at tt. The
   capacitor now returns to vdd and each inverter output has 20 fF to the
   rail it rests on, so every node follows the ramp to its not-ready level.
   The slow ramp at a largest step of 20 ns then stopped on the time step
   at 84 us at tt, on the edge of rdy. At 10 and 5 ns it runs (design runs,
   schematic, commit 099ed26), and the bench takes 5 ns.

Ready flag on the slow ramp
   rdy rises a fixed delay after the vb shunt carries about a tenth of its
   feed. On the 100 us ramp that happens with the supply 47 to 140 mV under
   its final level, and the taps and iref are within 1 mV and 1 % of their
   operating point only in the last 20 to 118 mV of the ramp, because the
   tap regulator's loop gain is about 5: as the supply rises the tap feed
   grows (195 to 213 uA from 0.615 to 0.665 V at ss_lowrc), ds moves 22 mV
   and vs 5 mV with it (DC sweeps of the bias alone, schematic, commit
   099ed26). rdy therefore rises before the taps are settled at every
   corner (bias_ready_margin_slow). A flag inside the bias
   cannot tell how far the supply still has to rise. Holding z at vs in place
   of vb, so that the tap feed matches its reference, widened the supply
   span that the taps need at ss_lowrc from 20 to 30 mV, and was not taken.
   A copy of the tap shunt beside that of the vb shunt, each able to hold
   the timer, did not help either (0.6 to 7.5 us early with it, bias bench,
   ``signoff sim`` on commits 1e7a161 and 80cc30f). The cure is a tap regulator with more
   gain, or a supply detector in the controller's power-on reset.

Tap shunt copy in the ready flag
   With a one-fin copy of the tap shunt from vs against half a branch, the
   oscillator bench at ss_cold found no operating point for any of its six
   pushing cases from rest with any probe current, and stopped (trouble on
   the core's n1, ``signoff sim``, schematic, commit b31d9ef). The same case
   solved with that copy taken out and every other part of the flag kept,
   and with the vb shunt's copy taken out instead it did not. The tap copy
   is gone, so the flag reads the vb shunt alone.

Shunt copy without degeneration
   With the one-fin copy of the vb shunt at 20 nm straight on vb, die 19 of
   the bias bench's copies at tt found no operating point for its bias
   block and pump diode alone (trouble on the core's n1, ``signoff sim``,
   schematic, commit 52d4410; its copy carries a draw of +28.8 mV). The same
   die solved without the copy. At 200 nm the copy never rose, because it
   carries too little at the shunt's gate voltage. 20 kohm under its source
   solves the die and moves rdy by 5 to 45 ns at the five corners (design
   runs of the start-up deck, schematic, commit 52d4410 with the change).

Rest operating points with the ready flag
   With the ready flag in the bias the oscillator bench at ss_cold found no
   operating point with the 1 uA probe for any of the band table's 16 cases
   at vh, which then solved with 0.3 uA, and none for push_4p0_low and
   push_4p5_high with any probe, so the bench stopped (``signoff sim``,
   schematic, commit 88d632f, trouble on the core's n1). In the same pushing
   deck 5 of 6 cases solve without the flag and 2 of 6 with it. Taking out
   its inverters, its shunt copy or its timer alone, node sets from the
   bias's own operating point, 1 Gohm on every node (4 of 6), a reset before
   each case and each case in a session of its own did not cure it (design
   runs of the pushing deck, commit 88d632f). The rest decks solve the ring
   at its latch's balance from the state the previous case left, and any
   new node in the bias reshuffles which cases converge. Not solved. A start
   that holds the ring's nodes at their rest level through the operating
   point is the likely cure.

Seeded operating points with the ready flag
   The ready section draws its mismatch from a stream of its own, so every
   other device of the phases bench's dice keeps its draw. Still, die 4 of
   20 at tt found no operating point (bias, ring and buffers), nor with the
   ring's or the bias core's draws unchanged; with the nominal die's bias as
   a node set die 2 failed instead, and with the die's own bias alone as a
   node set die 1. Each die is now solved in two parts, the bias block with
   the pump diode and then the ring and buffers on that vb, whose sum is the
   whole die's solution since the ring draws no DC current from vb, and the
   whole die starts from it. Every die then solved at the five corners.
   Twenty dice in one operating point for the seeded start-up found none at
   ss_cold after 218 CPU s, so that run takes each die's settled taps from
   its own point.


Detector and pump run at ff with the faster start
   With the smaller mirror gate capacitors and Csk the loop bench's run of
   the detector and pump behind model_agreement lost the bias core at ff
   with every shunt and solver it tries ("timestep too small" on xbias.n1,
   sign-off run of .ci/run on commit 35e500e), although the loop itself had
   locked. Started from the bias block's own operating point as node sets
   (the loop bench's bias run in the same folder), the same deck ran at
   100 Mohm with KLU. The run now takes that second pass after the plain
   shunts, so the corners where the plain pass runs keep their decks.
