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
| mro_cell, mro | spice/mro_cell.sp, spice/mro.sp | follower (64 fins), latch (32 fins), Cc 160 fF, Cg 80 fF bootstrap, Rv = 5 kohm parallel to an 8-fin triode PMOS, Rb 2.5 kohm, bank of 4 to 32 fF |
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

RESULTS_TABLE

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

`benches/pll.py` first does on the ring and its bias what calibration does: a binary band search at vm and a bracket at vl and vh, both between the taps that the transistor bias block gives at that corner. From the bracket it sets icp for a 9 MHz crossover (icp = 2 pi fc N / (R1 |Kvco|)) and estimates the vctrl of lock from a quadratic through the three taps. The loop then starts with vctrl and C1 at that estimate and the pump code at zero. A first run of 24 ns finds the feedback edges, and the reference is placed 40 ps ahead of the next one. The pump code is applied 2 ns before that reference edge. The reference comes from a pulse source with 20 ps edges through two inverters, and each phase drives 20 fF of lane wiring.

The loop is locked when, over the last 32 reference cycles, the phase error at the PFD inputs (feedback rising edge minus reference rising edge, both at vdd/2) stays within 10 ps and exactly one feedback edge falls on each reference edge. `count_ok` holds when 16 rising edges of out_i fall between successive feedback edges over that span. `sign_ok` holds when vctrl falls across the first reference edge after release where the reference leads (the oscillator gain is negative) or rises where it lags. Power is the mean from the supply over the same span, buffers and lane wiring included and the bench's reference driver excluded.

ngspice finds no operating point for the whole loop at ss, because the dynamic nodes of the divider float at DC. Every loop deck therefore puts a 100 Mohm shunt on every node (`.options rshunt=1e8`), which draws at most 7 nA a node.

### Timing

LOOP_TIMING

Where the whole run passes 30 minutes a corner, two runs serve in its place. The settling run keeps the bias, phase detector, pump and filter on transistors and replaces the ring, buffers and divider with `benches/models/vcodiv.sp`, whose frequency is the quadratic fitted to the calibration runs at the same corner. It gives `locked`. Ten reference cycles on transistors alone, from the same start, give `count_ok`, `sign_ok` and `power_mw`. The bench prints `whole_run = 1` or `0` to name the form it used. `python3 benches/pll.py loop --form whole` runs the whole transistor loop at any corner.
