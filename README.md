# sauqpll

sauqpll is a quadrature clock PLL for the forwarded clock of a die-to-die link. It takes a 250 MHz reference, multiplies it by N = 14 to 18 and delivers four phases (I, Q, IB, QB) at 3.5 to 4.5 GHz, 4.0 GHz nominal, each through an inverter buffer into 20 fF of lane wiring. It is built on the ASAP7 predictive PDK with low-threshold FinFETs at 0.7 V, as hand-written SPICE for ngspice.

The oscillator is the source-follower multiloop quadrature ring described in *Multi-Loop-Ring-Oscillator Design and Analysis for Sub-Micron CMOS* (Pankratz), Section 4 and Section 7. Each of its four cells is an NMOS follower whose drain is the supply, so the supply reaches the phase only through the follower's output resistance. A half-strength NMOS latch across each complementary pair gives the ring its gain, and an RC phase-shift network before each follower gate sets the frequency. Rv in that network is a fixed resistor in parallel with a triode PMOS whose gate is vctrl, and a 4-bit capacitor bank on each cell output sets the band.

## Block diagram

```
ref --> pfd --up/dn--> cp --> loopfilter --vctrl--> mro (band[3:0]) --> 4 x clkbuf --> out_i out_q out_ib out_qb
         ^  \-- lock_sample                ^  taps vl vm vh        vb  |        |
         |                                 |                           |        +-- prescaler on Q (cnt_clk, cnt_lsb)
         +------------------ fb <-- divider on I (2/3 chain) ----------+
                               bias: iref for the cp, vb for the ring, taps for calibration
```

IB and QB carry dummy loads (`clkload`) equal to the divider's clock input.

| Block | File | Content |
|---|---|---|
| bias | spice/bias.sp | weak-inversion beta multiplier with start-up; vb from a shunt regulator at two NMOS gate-source drops; taps vl, vm, vh from their own regulated supply, span iref x 3 kohm |
| mro_cell, mro | spice/mro_cell.sp, spice/mro.sp | follower (80 fins), latch (40 fins), Cc 160 fF, Cg 80 fF bootstrap, Rv = 5 kohm parallel to an 8-fin triode PMOS, Rb 3.1 kohm, bank of 9 to 72 fF and 4 fF fixed |
| clkbuf | spice/clkbuf.sp | two AC-coupled self-biased inverters and a tapered chain |
| div23, divider | spice/div23.sp, spice/divider.sp | TSPC 2/3 cells, four in a chain with range extension, modulus 8 to 31, fb retimed by the first cell |
| prescaler | spice/prescaler.sp | gated TSPC divide-by-8 that counts up after a clear |
| pfd | spice/pfd.sp | tri-state detector with reset delay and a lock-window sampler |
| cp | spice/cp.sp | source-switched pump, 7-bit binary current of 1 uA LSB |
| loopfilter | spice/loopfilter.sp | R1 8 kohm, C1 22 pF, C2 0.37 pF, with the calibration switches |
| clkload | spice/clkload.sp | dummy phase load |
| sauqpll | spice/sauqpll.sp | analog top |

## Results

Every figure comes from schematic transistor simulation in ngspice of the named bench at the named corner, unless marked model. No block is drawn, so there is no extracted figure. The rows and their limits are the specification's, in `signoff/sauqpll.limits.toml`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest frequency between the taps (range_low) | at most 3.5 GHz | 2.03 | 1.23 | 3.33 | osc bench, schematic |
| Highest frequency between the taps (range_high) | at least 4.5 GHz | 7.64 | 4.69 | 11.88 | osc bench, schematic |
| Least overlap of adjacent bands (band_overlap) | at least 10 % | 34.8 | 38.9 | 34.3 | osc bench, schematic |
| Pushing at 3.5 / 4.0 / 4.5 GHz, vctrl held | at most 0.25 %/% | 0.007 / 0.007 / 0.025 | 0.019 / 0.017 / 0.055 | 0.132 / 0.108 / 0.082 | osc bench, schematic |
| Kvco at 3.5 / 4.0 / 4.5 GHz (own rows) | 1.0 to 6.2 GHz/V | 3.72 / 4.44 / 5.41 | 4.58 / 5.09 / 5.29 | 2.42 / 3.18 / 4.01 | osc bench, schematic |
| Loop locked from a 40 ps phase error (lock_typical, lock_corners) | 1 | 1 | 1 | 1 | loop bench, whole run, schematic |
| One feedback edge a reference edge, N = 16 cycles between them (loop_count) | 1 | 1 | 1 | 1 | loop bench, whole run, schematic |
| First correction of the right sign (loop_sign) | 1 | 1 | 1 | 1 | loop bench, whole run, schematic |
| Static phase offset at the PFD | none | -6.9 ps | +7.0 ps | -6.9 ps | loop bench, whole run, schematic |
| Supply power of the locked loop, buffers and lanes included (power) | at most 16 mW at tt | 1.32 | 0.92 | 1.84 | loop bench, whole run, schematic |
| Tap headroom vb - \|Vtp\| - 0.1 V - vh (own row) | at least 0 V | 0.024 | 0.006 | 0.034 | biastaps bench, schematic |
| vl above the pump's 0.15 V (own row) | at least 0 V | 0.025 | 0.035 | 0.014 | biastaps bench, schematic |
| vb move after the ring starts (own row) | at most 2 mV | 0.21 | 0.32 | 0.22 | biastaps bench, schematic |
| vctrl against vl / vm / vh after 64 ns (own rows) | at most 5 mV | 0.003 / 0.002 / 0.008 | 0.007 / 0.004 / 0.019 | 0.001 / 0.001 / 0.003 | calhandover bench, schematic |
| C1 against vm at release (own row) | at most 1 mV | 0.042 | 0.087 | 0.015 | calhandover bench, schematic |

Every figure above comes from one `signoff run signoff/sauqpll.toml` of this tree on a clean clone. The calibration inside the loop bench chose band 6 and icp 25 at tt (Kvco 4.44 GHz/V between the taps), band 0 and icp 21 at ss (5.40 GHz/V) and band 12 and icp 36 at ff (3.17 GHz/V). The quadrature, duty-cycle, bandwidth, peaking, lock-time, jitter, model-agreement, logic and flow rows have no bench yet.

Rows not met and parts not built are listed in `signoff/pending`, which `make test` prints with the sign-off.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at the locked corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Corner | Process | Supply | Temperature | R and C spread |
|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 |
| ss | ss | 0.665 V | 105 C | 1.2 |
| ff | ff | 0.735 V | 0 C | 0.8 |

## Use

    make sim          # the closed loop on transistors at the typical corner
    make test         # unit tests, then the whole sign-off
    make osc CORNER=ss

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`. ngspice 45 with OSDI, the ASAP7 PDK in `$PDK_ROOT` and `signoff` come with the machine.

## The loop bench

`benches/pll.py` first does on the ring and its bias what calibration does: a binary band search at vm and a bracket at vl and vh, both between the taps that the transistor bias block gives at that corner. From the bracket it sets icp for a 9 MHz crossover (icp = 2 pi fc N / (R1 |Kvco|)) and estimates the vctrl of lock from a quadratic through the three taps. The loop then starts with vctrl and C1 at that estimate and the pump code at zero. Probes of 24 ns in the whole deck measure the ring at that vctrl, which runs up to 0.5 % off the calibration runs because its loads differ, and move vctrl along the fit until the ring is within 2e-4 of 4.0 GHz (at most three probes). The last probe gives the feedback edges, and the reference is placed 40 ps ahead of the next one. The pump code ramps on over the 0.5 ns before a point 2 ns ahead of that reference edge. The pump's bias lines then move the ring a little, so the first error lands between 40 and 60 ps, and the bench prints the error it got. The reference comes from a pulse source with 20 ps edges through two inverters, and each phase drives 20 fF of lane wiring.

The loop is locked when, over the last 32 reference cycles, exactly one feedback edge falls on each reference edge, the phase error at the PFD inputs (feedback rising edge minus reference rising edge, both at vdd/2) stays within 25 ps, half the detector's lock window, and it moves by at most 2 ps peak to peak, so the loop has settled. Its mean is printed as `static_offset_ps`. `count_ok` holds when 16 rising edges of out_i fall between successive feedback edges over that span. `sign_ok` holds when vctrl falls across the first reference edge after release where the reference leads (the oscillator gain is negative) or rises where it lags. Power is the mean from the supply over the same span, buffers and lane wiring included and the bench's reference driver excluded. A run that ngspice stops with "timestep too small" is run again at 0.7 and then 0.5 of its maximum step.

ngspice finds no operating point for the whole loop at ss, because the dynamic nodes of the divider float at DC. Every loop deck therefore puts a 100 Mohm shunt on every node (`.options rshunt=1e8`), which draws at most 7 nA a node.

### Timing

A 10 ns slice of the ss loop deck took 44 s on one core (4.4 s a nanosecond) after a 2.6 s operating point. The whole transistor run at tt takes about 3.5 s a nanosecond, and in its final form (calibration, up to three 24 ns probes and 200 ns after release) it took 20 minutes. ff runs the same form in about the same time. At ss the loop's slow tail is longer, because its zero falls to 0.63 MHz with R1 and C1 at +20 %. A whole run at ss with 200 ns after release ended at +8.95 ps, still falling by about 0.5 ps every 24 ns, and gave locked = 0. ss therefore runs 400 ns after release, and that run took 24 minutes (`make loop-whole CORNER=ss`, with other benches sharing the machine), inside the 30 minutes a corner. Every corner runs the whole transistor loop.

The whole run at tt settles from +41 ps to its static offset within about 60 ns of release and holds it to 0.3 ps over the last 32 cycles (signoff run of the loop bench, tt).

Where the whole run would pass 30 minutes a corner, two runs can serve in its place (`make loop-two CORNER=ss`). The settling run keeps the bias, phase detector, pump and filter on transistors and replaces the ring, buffers and divider with `benches/models/vcodiv.sp`, whose frequency is the quadratic fitted to the calibration runs at the same corner. It gives `locked`. Ten reference cycles on transistors alone, from the same start, give `count_ok`, `sign_ok` and `power_mw`. The bench prints `whole_run = 1` or `0` to name the form it used. Run at ss, the two-run form gave locked = 1, count_ok = 1, sign_ok = 1 and a static offset of +4.2 ps in its settling run (signoff run of the loop bench in that form, ss).
