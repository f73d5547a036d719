# sauqpll

sauqpll is a quadrature clock PLL for the forwarded clock of a die-to-die link. It takes a 250 MHz reference, multiplies it by N = 14 to 18 and delivers four phases (I, Q, IB, QB) at 3.5 to 4.5 GHz, 4.0 GHz nominal, each into 20 fF of lane wiring. It is built on the ASAP7 predictive PDK with low-threshold FinFETs at 0.7 V, as hand-written SPICE for ngspice.

The oscillator is the source-follower multiloop quadrature ring described in *Multi-Loop-Ring-Oscillator Design and Analysis for Sub-Micron CMOS* (Pankratz), Section 4 and Section 7. Each of its four cells is an NMOS follower whose drain is the supply, so the supply reaches the phase only through the follower's output resistance. An NMOS latch at 0.7 of the follower across each complementary pair gives the ring its gain, and an RC phase-shift network before each follower gate sets the frequency. Rv in that network is a fixed resistor in parallel with a triode PMOS whose gate is vctrl, and a 4-bit capacitor bank on each follower gate sets the band.

## Block diagram

```
ref --> pfd --up/dn--> cp --> loopfilter --vctrl--> mro (band[3:0]) --> 2 x clkbuf pair --> out_i out_ib out_q out_qb
         ^  \-- lock_sample                ^  taps vl vm vh        vb  |           |
         |                                 |                           |           +-- prescaler on Q (cnt_clk, cnt_lsb)
         +------------------ fb <-- divider on I (2/3 chain) ----------+
                               bias: iref for the cp, vb for the ring, taps for calibration
```

Every output carries one divider-equivalent and one prescaler-equivalent clock load: out_i the divider and a `cntload`, out_q the prescaler and a `clkload`, out_ib and out_qb a `clkload` and a `cntload` each.

| Block | File | Content |
|---|---|---|
| bias | spice/bias.sp | weak-inversion beta multiplier at a density ratio of 64, supplied from vb, with source-degenerated mirrors and start-up; vb from a shunt regulator at a PTAT drop plus a multiplied 512-fin PMOS Vsg, its feed set by a copy held at the feed's own drain-source voltage, 48 pF on vb; taps vl, vm, vh from a supply held at vb by a 2048-fin comparator |
| mro_cell, mro | spice/mro_cell.sp, spice/mro.sp | follower 960 fins, latch 672 fins, Cc 1.28 pF, Cg 480 fF bootstrap, Rv = 1 kohm in parallel with a 96-fin triode PMOS, Rb 388 ohm, bank of 44 to 352 fF on the follower gate |
| clkbuf | spice/clkbuf.sp | one cell for a complementary pair: AC-coupled self-biased input inverters with weak cross-coupled inverters, a second cross-coupled stage and a taper into the lane on each side |
| div23, divider | spice/div23.sp, spice/divider.sp | TSPC 2/3 cells, four in a chain with range extension, modulus 8 to 31, fb retimed by the first cell |
| prescaler | spice/prescaler.sp | gated divide-by-8 that counts up after a clear, three static master-slave toggle stages and a static gate flop; the clock parks high |
| pfd | spice/pfd.sp | tri-state detector with a mirrored reset NAND, reset delay and a lock-window sampler |
| cp | spice/cp.sp | source-switched pump, 7-bit binary current, LSB of about iref/35 (0.26 to 0.42 uA over the corners), equal drive chains on up and dn, a gate capacitor and a leakage dummy on the up leg's source node so that up and dn give equal charge per pulse |
| loopfilter | spice/loopfilter.sp | R1 8 kohm, C1 22 pF, C2 0.37 pF, with the calibration switches |
| clkload, cntload | spice/clkload.sp, spice/cntload.sp | dummy clock loads with the gate fins of the divider's first cell and of the prescaler's clock input |
| sauqpll | spice/sauqpll.sp | analog top |

## Results

Every figure below comes from schematic transistor simulation in ngspice, from one `signoff run signoff/sauqpll.toml` on a clean clone of commit 71a684b (`bash .ci/run` with an empty HOME, 2026-12-23), whose circuits and benches are those of this tree. An earlier run on commit 192932e, before the oscillator bench's longer rerun of an unsettled pushing pair and the kicked decks' log check, gave every value of the table the same. No block is drawn, so there is no extracted figure, and no figure comes from a model. The rows and their limits are the specification's, in `signoff/sauqpll.limits.toml`, and the project's own rows are in `signoff/sauqpll.toml`. The table was printed by `python3 benches/results_table.py build/signoff/sauqpll/spec/values.csv` from that run.

| Row | Limit | tt | ss | ff | ss_cold | ss_lowrc |
|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.0682 | 1.292 | 3.3448 | 2.6901 | 2.5447 |
| range_high | at least 4.5 GHz | 9.0464 | 5.5214 | 13.6805 | 11.0501 | 8.8202 |
| band_overlap | at least 10 % | 45.18 | 45.13 | 46.45 | 22.7 | 33.37 |
| pushing_3p5 | at most 0.25 %/% | 0.0044 | 0.0546 | 0.0581 | 0.0209 | 0.0076 |
| pushing_4p0 | at most 0.25 %/% | 0.0033 | 0.019 | 0.0523 | 0.0157 | 0.0191 |
| pushing_4p5 | at most 0.25 %/% | 0.0109 | 0.0253 | 0.046 | 0.0075 | 0.0252 |
| pushing_3p5_stretch | at most 0.1 %/% (stretch) | 0.0044 | 0.0546 | 0.0581 | 0.0209 | 0.0076 |
| pushing_4p0_stretch | at most 0.1 %/% (stretch) | 0.0033 | 0.019 | 0.0523 | 0.0157 | 0.0191 |
| pushing_4p5_stretch | at most 0.1 %/% (stretch) | 0.0109 | 0.0253 | 0.046 | 0.0075 | 0.0252 |
| quadrature_3p5 | at most 3 deg | 1.981 | 1.549 | 2.169 | 2.345 | 1.901 |
| quadrature_4p0 | at most 3 deg | 2.033 | 1.478 | 2.141 | 2.394 | 1.807 |
| quadrature_4p5 | at most 3 deg | 1.946 | 1.541 | 2.256 | 2.386 | 1.934 |
| duty_low | at least 47 % | 49.705 | 49.522 | 49.62 | 49.431 | 49.334 |
| duty_high | at most 53 % | 50.807 | 50.526 | 50.93 | 50.864 | 50.61 |
| lock_typical | at least 1 | 1.0 | not run | not run | not run | not run |
| lock_corners | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| loop_count | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| loop_sign | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| power | at most 16 mW | 10.079 | not run | not run | not run | not run |
| power_all_corners | at most 16 mW (stretch) | 10.079 | 6.402 | 13.178 | 7.517 | 8.675 |
| kvco_3p5 | at least -14.8 GHz/V, at most -4.33 GHz/V | -10.743 | -8.776 | -11.907 | -7.002 | -5.373 |
| kvco_4p0 | at least -16.92 GHz/V, at most -4.95 GHz/V | -11.789 | -9.991 | -13.039 | -7.929 | -6.571 |
| kvco_4p5 | at least -19.03 GHz/V, at most -5.57 GHz/V | -13.077 | -9.991 | -14.486 | -9.254 | -7.117 |
| icp_code_low | at least 20 | 34.0 | 32.0 | 35.0 | 60.0 | 50.0 |
| icp_code_high | at most 101 | 36.0 | 36.0 | 38.0 | 64.0 | 54.0 |
| icp_moduli_bracketed | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| pump_mismatch | at most 5 % | 2.019 | 3.13 | 1.191 | 3.323 | 3.746 |
| pump_compliance | at most 5 % | 2.863 | 3.225 | 3.281 | 2.626 | 4.35 |
| tap_headroom | at least 0 V | 0.0235835 | 0.0215216 | 0.0264612 | 0.0291959 | 0.0441813 |
| tap_low_compliance | at least 0 V | 0.017115 | 0.0179436 | 0.0179221 | 0.0233244 | 0.0251671 |
| tap_high_compliance | at least 0 V | 0.201685 | 0.176396 | 0.207839 | 0.202389 | 0.169147 |
| bias_startup | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| cal_settle_vl | at most 5 mV | 0.01 | 0.005 | 0.0 | 0.004 | 0.003 |
| cal_settle_vm | at most 5 mV | 0.002 | 0.003 | 0.006 | 0.002 | 0.001 |
| cal_settle_vh | at most 5 mV | 0.009 | 0.011 | 0.005 | 0.005 | 0.007 |
| cal_c1_hold | at most 1 mV | 0.037 | 0.059 | 0.023 | 0.03 | 0.04 |
| vb_ring_shift | at most 2 mV | 0.171539 | 0.25925 | 0.187514 | 1.15246 | 1.46677 |
| vb_headroom | at least 30 mV | 114.047 | 99.287 | 142.347 | 51.5585 | 69.3784 |
| vb_shunt | at least 0.25 | 0.44153 | 0.453387 | 0.441345 | 0.441461 | 0.455449 |
| tap_shunt | at least 0.25 | 0.457721 | 0.459929 | 0.457502 | 0.45422 | 0.443105 |
| vb_supply_slope | at least -0.01, at most 0.01 | 0.000238576 | -0.000405952 | 0.000341554 | -0.000775556 | -0.000657911 |
| seed_tap_headroom | at least 0 V | 0.0187375 | 0.0139353 | 0.0216281 | 0.0243117 | 0.0378456 |
| seed_tap_low_compliance | at least 0 V | 0.00868763 | 0.010305 | 0.00945496 | 0.0149738 | 0.0176368 |
| seed_tap_high_compliance | at least 0 V | 0.195186 | 0.173584 | 0.200872 | 0.19527 | 0.164672 |
| seed_ring_current | at most 20 % | 10.1266 | 9.19566 | 10.9968 | 9.28028 | 7.97166 |
| seed_vb_vm | at most 10 mV | 6.37648 | 4.93726 | 6.50436 | 6.62788 | 5.52941 |
| band_startup | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_growth | at most 16 ns | 0.665 | 1.073 | 0.407 | 0.671 | 0.757 |
| kvco_rising_bands | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| divider_counts | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| duty_nominal | at most 0.5 % | 0.244 | 0.029 | 0.27 | 0.122 | 0.059 |
| prescaler_counts | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| prescaler_parked_edges | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| seed_frequency | at most 2 % | 1.41 | 1.28 | 1.32 | 1.38 | 1.45 |
| seed_unreachable | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

In that run the loop locked at every corner from a 40 ps step as a whole transistor run, with a static offset at the detector of +2.00 ps (tt), -1.06 ps (ss), -1.10 ps (ff), -1.79 ps (ss_cold) and -0.73 ps (ss_lowrc), settled to 0.08 to 0.91 ps peak to peak over the last 32 cycles, and drew 10.1 mW at tt (6.4 to 13.2 mW over the corners). Over the last 8 ns of its warm-up the ring drifted by -124 (tt), -119 (ss), -33 (ff), +49 (ss_cold) and -53 ppm (ss_lowrc) at a held vctrl. The ripple on vctrl in lock was 0.43 to 1.33 mV peak to peak, and the reference-spur estimate from its 250 MHz tone -59.0 to -71.2 dBc (recorded, not gated). The trim code over N = 14 to 18 stayed within 32 to 64 at every corner.

Every row that has a bench is met at the five corners. The static offset at tt sits at the 2 ps aimed at and the ring's drift is not yet cured; both stand in `signoff/pending` (static_offset, ring_drift). The bandwidth, peaking, lock-time, jitter, model-agreement, logic and flow rows have no bench yet and stand there too.

Halving the oscillator bench's largest time step (`python3 benches/osc.py --corner tt --step-scale 0.5`, 1 ps against 2 ps, commit 0669967, whose ring, buffers and pushing runs are those of this tree, with the bias block that came before the mismatch-hardened one and separate held runs) gave pushing at 3.5, 4.0 and 4.5 GHz of 0.0066, 0.0012 and 0.0097 %/% against 0.0064, 0.0012 and 0.0097 %/% at the full step, so the step moved the figures by 0 to 3 % (schematic). At ss_lowrc an earlier pair of runs (commit 457302b, the same ring, two thirds of that bias's vb feed) moved them by 0 to 4 %. The pair was not run again on the mismatch-hardened bias.

### CPU time

Each bench prints its own CPU time and that of its simulations on stderr (`bench cpu`, and `cpu` for the phases bench). In the run named above, with eight benches at a time on the eight cores of this machine, they were as below (`python3 benches/cpu_table.py build/signoff/sauqpll`, from the benches' own logs):

| Bench | CPU minutes, five corners | Largest corner |
|---|---|---|
| biastaps | 6.4 | 1.4 (tt) |
| biastaps, rerun for the planted fault bias_tap_pair_fins | 6.0 | 1.3 (ss_cold) |
| calhandover | 11.2 | 2.6 (ff) |
| divider | 6.0 | 1.2 (ff) |
| divider, rerun for the planted fault divider_n4_polarity | 5.9 | 1.2 (ff) |
| loop | 66.3 | 14.1 (ff) |
| osc | 41.5 | 9.6 (ss_cold) |
| phases | 42.1 | 10.2 (ff) |
| prescaler | 9.7 | 2.0 (ss_cold) |
| all benches | 195.0 | |

The whole `.ci/run` took 26.3 minutes on eight cores and 195.3 CPU minutes (user and system time of the run, the unit tests and the package install included). That is under the 200 that a 2-core machine allows in its 120 minutes, and over the 150 aimed at, so the item stands in `signoff/pending` (cpu_budget). The figures move between runs of the same code on a shared machine, by up to a quarter for one bench at one corner (the phases bench at ss_lowrc took 427 and 539 s on commit 62e87bf). The loop (3 ps steps over a 60 ns warm-up and 200 ns after release) and the phases bench (60 seeded runs a corner) take most of it.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's rows at the locked corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Corner | Process | Supply | Temperature | R and C spread |
|---|---|---|---|---|
| tt | tt | 0.70 V | 25 C | 1.0 |
| ss | ss | 0.665 V | 105 C | 1.2 |
| ff | ff | 0.735 V | 0 C | 0.8 |
| ss_cold | ss | 0.665 V | 0 C | 0.8 |
| ss_lowrc | ss | 0.665 V | 105 C | 0.8 |

ss_cold and ss_lowrc pair slow devices with low passives, where the bias has the least headroom and the ring the least start-up margin. The other crossings of process, supply, temperature and passives are swept by `make crossings` (below) and recorded, not gated.

## Use

    make sim          # the closed loop on transistors at the typical corner
    make test         # unit tests, then the whole sign-off
    make osc CORNER=ss
    make phases CORNER=ff
    make prescaler CORNER=ss
    make lockwindow   # the detector's lock window at the five corners, not in CI
    make jitter CORNER=ss   # the jitter estimate with its own calibration, not in CI
    make crossings    # the short benches at 64 crossings, hours of CPU, not in CI

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`. ngspice 45 with OSDI, the ASAP7 PDK in `$PDK_ROOT` and `signoff` come with the machine.

## Benches

### Oscillator

`benches/osc.py` runs the ring with its bias block, both buffer pairs, their lanes and next-stage loads, with vctrl held by a source. The band table covers every band at vl (fast end) and vh (slow end), the taps that the bias block gives at the same corner, so it covers only what calibration can use. Each case starts from its operating point with 1 mV between i and ib, set by a current that is off from the first picosecond, and no forced swing. The current is scaled from an operating point with a 1 uA probe; the cases for which ngspice finds no operating point with that probe run again with 0.3 uA and then 3 uA, and the others keep their runs. Each case echoes its name into the log, so its own part of the log tells which it was. At ss_cold one band case and one pushing case took the 0.3 uA probe (oscillator bench, schematic, commit 77f1493). A case whose envelope still grows at the end of its run is run again longer, the last time over the 32 ns that the controller waits after a band change. The bench prints the number of band and tap cases that do not reach full swing (`bands_not_starting`) and the longest time to 90 % of the settled swing (`startup_growth_ns`).

The gain printed for 3.5, 4.0 and 4.5 GHz is signed, from vl to vh in the band that holds the frequency nearest its centre, and must be negative, because the pump's up output lowers vctrl. A band whose frequency at vh is not below that at vl is counted in `kvco_rising_bands` and makes the overlap fail. Pushing is taken at the band and vctrl of each frequency, with the supply 1 % under and over the corner's own, so at 0.665 V the low case runs 1 % under the supply range. Those runs start from rest too, and pushing is measured over 50 cycles after 4 ns, only where the envelope holds within 1 % over the window. vctrl for each frequency comes from a quadratic through the band's frequencies at vl, vm and vh, the vm run started from rest like the band table. The mean of the two supply runs stands for the ring at the corner's supply: where it misses the frequency by more than 0.5 %, vctrl moves once along the band's gain and both runs are made again.

### Bias

`benches/biastaps.py` prints vb, the taps, iref, the supply minus vb, the shunt current left in the vb and tap regulators as a share of their feeds, dvb/dvdd at the corner's supply plus and minus 1 %, the start-up after 1 us and 100 us supply ramps and the move of vb from 3 to 20 ns after the ring starts with its buffers connected.

It then solves DC operating points of the phases bench's own dice: the bias, the ring, the buffers and the phase loads of seed 1 to 20, drawn exactly as that bench draws them, and the same deck with no mismatch. The bias block and the pump's reference diode sit on supplies of their own, so the main supply carries the ring and the buffers alone. On the worst seed the bench prints the three tap margins by the bounds of the nominal rows, with |Vtp| taken at the seed's own vb on a test device that carries the most negative offset of that die's four triode PMOS devices, the largest change of the ring and buffer current from the nominal copy's, and the largest change of vb - vm from nominal. The spread of vb and of iref is printed and not gated.

In the sign-off run named under Results the worst seeds gave a vl margin of 8.7 (tt), 10.3 (ss), 9.5 (ff), 15.0 (ss_cold) and 17.6 mV (ss_lowrc), a tap headroom of 18.7, 13.9, 21.6, 24.3 and 37.8 mV, a ring and buffer current 10.1, 9.2, 11.0, 9.3 and 8.0 % off the nominal copy's, and vb - vm 6.4, 4.9, 6.5, 6.6 and 5.5 mV off nominal (schematic, commit 71a684b). The sigma of vb over the seeds was 2.6 (tt), 2.4 (ss), 2.6 (ff), 2.7 (ss_cold) and 2.4 mV (ss_lowrc) in the same run.

The start-up lifter on vb has 24 fins. With 2 fins the reference reached 90 % of its current 1168 ns after the end of the 1 us ramp with tt devices at 0 C and R and C at +20 %, and 1351 ns with ss devices there, because the shunt, turned fully on by the still starved comparator, took the lifter's current. With 24 fins the slowest start in the sign-off run was 736 ns (ss), and 752 ns over the 32 crossings of `doc/crossings_bias.rst`.

### Calibration hand-over

`benches/calhandover.py` runs the calibration sequence from a cold start (vctrl and C1 at 0 V) with the ring, the bias and the filter's switches on transistors, and prints vctrl against each tap at the end of its 64 ns settle window, and C1 over the second nanosecond after release against the vm that it was held at, so the charge of the switches as they change over is in the figure. The ring runs in the slowest band that oscillates with vctrl at 0 V, at 25 points a cycle and at most 8 ps a step. Its buffers are left out: each takes a phase through a 3 fF coupling capacitor against the ring's own 1.28 pF, so they do not move what vctrl sees, and with them and their dummy loads in the deck ngspice stopped with "timestep too small" at ff at every step tried. At tt and ff, runs at 6 and 8 ps gave every figure within 0.006 mV of each other (schematic).

### Phases

`benches/phases.py` runs the ring, the bias and both buffer pairs with their 20 fF lanes and dummy loads at 3.5, 4.0 and 4.5 GHz, and every copy runs at the band and vctrl that its own calibration would pick. The copy without mismatch is aimed by the oscillator bench's method (the band table and the aim are in `benches/bandplan.py`, which the oscillator, phases and loop benches import), and where it misses by more than 0.5 %, vctrl moves once along the band's gain and that copy runs again from its own last state, settling 5 ns, because a step in vctrl moves every stage of a ring without mismatch alike. One operating point of every copy's bias block gives each seed its own vb and taps. A seed starts from the nominal copy's state at the nominal band, with vctrl moved by its own middle tap and vb held at its own level. At 4.0 and 4.5 GHz the ratio of a seed's first run at an earlier target to the nominal copy there is taken as its ratio here, and where that says the first run would miss by more than 1.5 %, vctrl moves along the band's gain before the first run, within the same band. A seed more than 1.5 % off its target runs again from its own last state, with vctrl moved along the band's gain, and where that would leave the seed's own taps, in the next band, as calibration does; a seed runs at most six times a target. The bench prints the largest |f/target - 1| (`freq_dev_max_pct`) and the number of seeds whose target no band reaches between their own taps (`seeds_unreachable`), and reads quadrature and duty over the seeds that reach each target. Its band table comes from kicked runs of only the bands around the targets. It starts from band 7 alone and adds bands until, for every target, the last band that holds it with its centre above the target and the first that holds it with its centre below are measured. Where the holders all lie on one side, the band beyond them on the other side must be measured, not start or lie past the end of the bank. Both ends of a band fall as the code rises, and so do the centres, so the band nearest each target's centre is then the one that the whole table gives (a unit test checks this against the tt table scaled to the spread of the corners). A target that no measured band holds is looked for where the centres of the two nearest measured bands point, or at a ratio of 0.92 a band while only one is measured. The kicked runs go at a 3 ps step, which moved the bands around the targets by at most 0.33 % at tt against 2 ps and changed no pick, and the cases of a kicked deck that stop on the time step run again alone at 2 ps. The deck is flattened so that every device of every instance gets its own threshold offset (the instance parameter delvtrand), drawn from a Gaussian of sigma 15 mV divided by the square root of its fin count with NumPy's default generator and a fixed seed. Seeds 1 to 20 run at each frequency, 60 samples, and one copy runs with no mismatch. The nominal copy settles 18 ns from a kick and is measured over 12 cycles; each seeded copy starts from the nominal copy's last state with its own bias at its operating point, settles 5 ns and is measured over 6 cycles at a 3 ps step; a run again settles 3 ns after a move of vctrl and 10 ns after a band change. A seed whose quadrature still drifts is run again longer, up to three times.

The quadrature error of a run is the largest deviation of the four rising-edge spacings (I to Q, Q to IB, IB to QB, QB to I, at vdd/2) from 90 degrees. The bench prints its worst, mean and sigma over the seeds at each frequency, the lowest and highest duty cycle over every output, seed and frequency, and the largest deviation of the nominal copy's duty cycle from 50 %.

In the sign-off run named under Results every seed of every corner reached its target between its own taps and ran within 1.28 to 1.45 % of it. The worst quadrature error over the 60 samples of a corner was 2.03 deg at tt, 1.55 at ss, 2.26 at ff, 2.39 at ss_cold and 1.93 at ss_lowrc, with means of 0.83 to 1.35 deg and sigmas of 0.34 to 0.55 deg at each frequency. The duty cycle stayed within 49.33 to 50.93 % over every output and seed (mean 49.97 to 50.23 %, sigma 0.18 to 0.26 %), and the nominal copies lay within 0.27 % of 50 % (schematic, commit 71a684b).

### Divider

`benches/divider.py` drives the divider from a 4.95 GHz sine (10 % above the top of the range) through a copy of the buffer's taper into 20 fF, with fb loaded by the phase detector, and counts the input edges in four feedback frames at each of the moduli 8, 14 to 18 and 31. The supply ramps from 0 V, because the chain's dynamic nodes float at DC. `count_errors` is the number of frames whose count differs from the modulus.

### Prescaler

`benches/prescaler.py` drives two prescalers from a 4.95 GHz sine through one copy of the buffer's taper into 20 fF. After a clear, one is gated for 29 edges and the other for 18, so every count bit parks both high and low. Each count is read three cycles after the gate closes and again after 200 ns parked with the clock running, as eight times the cnt_clk edges plus the three bits. `count_errors` counts the wrong reads and `parked_edges` the cnt_clk edges while parked. The lowest level of the gate flop's output while parked (`gate_parked_low_vdd`) is recorded.

### Detector lock window

`make lockwindow` runs the detector into the pump at code 64, with ref and fb through bench inverters, and moves the feedback edge by 2 ps each 2 ns cycle from -100 to +100 ps. The window on each side is the largest offset, counted out from zero, at which lock_sample stays low. A sample between 0.2 and 0.8 of vdd is undecided and ends the window. The controller's lock counter and the model's lock time must use each corner's own window, and lock_sample must pass a synchroniser, because at ff the lock flop held 0.42 to 0.46 V for a whole cycle at +46 ps. Figures from the sweep on commit 5dc6992 (schematic, pump at its reference current of 9 uA):

| Corner | Feedback early | Feedback late | Undecided |
|---|---|---|---|
| tt | 56 ps | 54 ps | none |
| ss | 78 ps | 76 ps | none |
| ff | 46 ps | 44 ps | +46 ps |
| ss_cold | 66 ps | 64 ps | none |
| ss_lowrc | 78 ps | 76 ps | none |

### Crossing sweep

`make crossings` runs the oscillator and bias benches with `signoff sim ... --at` over devices tt, ss and ff, at 0 and 105 C, at 0.665 and 0.735 V, with R and C together at -20 and +20 %, and with R and C apart at tt devices, 32 cases a bench. Its generator, `benches/crossings.py`, writes `doc/crossings.rst` (oscillator) and `doc/crossings_bias.rst` (bias) from signoff's own row lines, with every miss listed. A bench log whose figure line signoff shortens gives the rest of its figures from the bench's own output. Misses stand under `crossings` in `signoff/pending` with their figures.

`doc/crossings.rst` holds the oscillator half of the sweep on the mismatch-hardened bias (`python3 benches/crossings.py --bench osc`, schematic). 31 cases ran on commit 88e5fda, and the case at tt, 105 C, 0.735 V, R and C at +20 %, whose pushing pair at 4.5 GHz still settled (envelope -1.00 % over the window), ran again on commit 071f4cf, where such a pair runs again 12 ns longer; the document was written from those logs on commit b86764c. The 29 cases that finished met every row except the gain at ff devices, 0 C, R and C at +20 %, which lies beyond the kvco rows at both supplies (-14.91 and -14.87 GHz/V at 3.5 GHz, -18.62 and -18.51 at 4.0 GHz, -21.22 and -21.04 at 4.5 GHz), as it did with the earlier bias. Over them the band overlap was at least 22.0 %, the lowest frequency at most 3.34 GHz and the highest at least 5.52 GHz, pushing at most 0.058 %/% and the slowest start 1.07 ns. Three cases at 0 C with R at +20 % did not finish: at tt and 0.735 V with C at +20 % and at -20 %, ngspice found no operating point with the 1 uA probe for any case of the band table, so the bench ran the whole table again and passed its 20 minutes, and at ss and 0.665 V with C at +20 % one rest case started 1.43 V from balance. These stand under `crossings` in `signoff/pending`. The sweep of 64 cases on commit 5fc4e2b, with the earlier bias, met every row of the bias bench and of 30 oscillator cases.

`doc/crossings_bias.rst` holds the bias half of the sweep on the mismatch-hardened bias (`python3 benches/crossings.py --bench biastaps --doc doc/crossings_bias.rst`, 32 cases, commit b0e8b7b, schematic). The reference starts within 752 ns at every crossing. At ff devices, 105 C, R and C at +20 %, vl lies 0.11 mV under the pump's 0.15 V at 0.665 V and the worst seed 7.7 mV under it at 0.665 V and 7.2 mV at 0.735 V. These stand under `crossings` in `signoff/pending`.

### Loop

`benches/pll.py` first does on the ring and its bias what calibration does: a binary band search at vm and a bracket at vl and vh for every modulus from 14 to 18, both between the taps that the transistor bias block gives at that corner, and a DC run of the pump at code 64 for its LSB, its up and down mismatch at the taps and its droop at 0.15 and 0.45 V. The trim code follows as the controller will compute it, icp = 2 pi fc N / (R1 |Kvco| LSB) with fc = 9 MHz, R1 = 8 kohm times rscale, the LSB measured at that corner and the gain of the band bracketed for each modulus. The bench prints the smallest and largest code over N = 14 to 18 and the moduli that no band brackets.

The loop then runs at N = 16. A 60 ns warm-up with the pump code at zero, the reference held low and vctrl held by a bench source lets the ring, its buffers and vb settle from the operating point. vctrl and C1 are preset for the drift still to come and for the offset that lets a 40 ps phase step excite no slow closed-loop mode, and one probe of 9.5 ns from the warm-up's last state, with vctrl still held and a secant step where needed, brings the ring within 1e-4 of its aim. The loop goes on from the probe's last state. The bias block starts from its own operating point, solved with no shunt, because the loop deck's shunt puts vb 2 to 3.5 mV off and from there vb still fell about 14 uV/ns 60 ns into the warm-up at ss. The reference, a pulse source with 20 ps edges through two inverters, is placed 40 ps ahead of the next feedback edge, and the pump code ramps on over the 0.5 ns before a point 2 ns ahead of that edge. The run goes on 200 ns after release at a 3 ps maximum step, and the bench prints the warm-up's drift over its last 8 ns (warm_drift_ppm) and the static offset as recorded figures.

ngspice finds no operating point for the whole loop without a shunt on every node, because the dynamic nodes of the divider and the detector float at DC. The shunt serves only that operating point. It is stepped from 1 Mohm up to 100 Mohm where needed and then to 1 and 10 Gohm, and the last solution that ngspice finds is kept (at ss and ss_lowrc the loop bench found none at 1 Gohm in the sign-off run named under Results). The transient holds every node at its operating point by initial conditions and runs with no shunt, so no current is drawn from the filter nodes. Without the shunt a step of 4 ps or more stops on the bias core, so the loop runs at 3 ps, and a run that ngspice stops with "timestep too small" is run again at 0.75 of its step.

The loop is locked when, over the last 32 reference cycles, exactly one feedback edge falls on each reference edge, the phase error at the PFD inputs (feedback rising edge minus reference rising edge, both at vdd/2) stays within 25 ps, half the detector's lock window, and it moves by at most 2 ps peak to peak. Its mean is printed as `static_offset_ps`. `count_ok` holds when 16 rising edges of out_i fall between successive feedback edges over that span. `sign_ok` holds when vctrl falls across the first reference edge after release where the reference leads (the oscillator gain is negative) or rises where it lags. Power is the mean from the supply over the same span, buffers, dummy loads and lane wiring included and the bench's reference driver excluded. Over the same span the bench prints the ripple on vctrl peak to peak (`ripple_mv`), its 250 MHz tone and a reference-spur estimate from that tone by narrow-band FM (`spur_dbc`, each sideband beta/2). These are recorded, not gated. The spur is an upper estimate, because it is read on vctrl and not on the triode gates behind their resistors.

`make loop-two CORNER=X` keeps a second form for the record, the settling run with a behavioural ring and divider (`benches/models/vcodiv.sp`) and ten cycles on transistors. Every corner of the sign-off runs the whole transistor loop; the second form was not run with the warm-up flow.

### Jitter estimate

`benches/isf.py` gives the integrated random jitter and the jitter from supply ripple as model estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter of a noiseless run is never used. The ring's phase noise is built instead from its impulse sensitivity function (ISF), measured with small charge kicks in a transient, and from the noise of its devices, read by .noise at the operating points of the cycle, by the relations of A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators". The equations are in `model/noise.py`. The model bench calls `jitter_figures(header, netlist, levels, folder, corner, band, vctrl, loop)` at its lock point, with a run folder of its own. `python3 benches/isf.py --corner C` (or `make jitter CORNER=C`) first does the loop bench's calibration (`pll.calibrate`, `pll.pump_dc`, the trim code from `pll.icp_code` at N = 16) and then prints the same figures. `--checks` adds the kick-size and kick-spacing checks.

**Impulse sensitivity.** The ring runs alone at the band and vctrl of calibration, with vb held at the bias block's operating point and the on bits of the bank tied to vdd. The buffers are left out, because each takes a phase through a 3 fF coupling capacitor. The ring settles for 64 cycles from a forced swing, and vctrl moves along the band's gain, at most twice with 32 cycles of settling each, until the ring runs within 0.2 % of N times 250 MHz. Every later run starts from that state, each node set by .ic, and uses trap with a largest step of 1/200 of the period. A reference run has no kick. Each other run puts 32 kicks of 2 fC (1 mA for 2 ps between half levels) into one node of the cell xi, 4.382 cycles apart, so that their phases spread evenly over the cycle even where the period is a percent off. The lag of the kicked run's rising crossings of i - ib behind those of the reference steps at each kick. The reference run cancels the drift that the ring still has at a held vctrl (ring_drift). After its first cycle a kick's lag still creeps along the ring's slowest mode, which decays by a ratio r a cycle that is the same for every kick and every node, so the lag over the crossings from the second after a kick to the next kick is fitted as A + B r^k, with one r for all the runs of a corner. The settled lag A gives the phase shift, and the phase of the kick is read from the crossing before it. The shifts are interpolated onto 32 equal phases and divided by the charge, so the ISF is in rad/C and no q_max is needed.

The nodes kicked are the follower output (out), the follower gate (g), the node x between Cc and Rf, the PMOS gate pg, and the plate of every bank branch whose switch is on. The plate of an off branch floats on its capacitor and takes the gate's ISF. Nodes held by a source (vdd, vss, vb, vctrl) have none. The four cells are identical and run 90 degrees apart, so the ISF of a node of another cell, and its operating points, are those of cell xi shifted by a quarter or half cycle. The rms and DC parts of each source's effective ISF, which are all that the phase noise uses, are then the same in every cell, and one cell's noise counts four times.

**Device noise.** Every device of the cell (follower M1, latch M2, triode PMOS Mp, bank switches Ms0 to Ms3, resistors Rf, Rg and Rb) is placed alone in one deck with each terminal held by a source at its voltage from the reference run. Its drain current passes a 0 V source, and a current-controlled voltage source of 1 ohm, which is noiseless, gives it to .noise as a voltage. The sources are moved by alter to each of the 32 phases, and .noise reads each device at 100 kHz, 1, 10 and 100 MHz, to which S(f) = A/f + B is fitted. The resistors are read once. Each source's effective ISF is Gamma_d - Gamma_s over its drain and source (a resistor's two ends), and over the 32 phases

    S_phi(f) = [ mean(Gamma_eff^2 B) + mean(Gamma_eff sqrt(A))^2 / f ] / (2 pi f)^2,

so white noise takes the rms of the effective ISF and flicker noise its DC part, each weighted by the noise at its phase. L(f) = S_phi(f) / 2.

**Loop sources and shaping.** The output noise is the sum of the sources below, each through its transfer to the output phase. H(f) is the closed-loop transfer, 1 at DC, from the model, or for this bench's own runs from the type-II loop with R1 = 8 kohm x rscale, C1 = 22 pF x cscale, C2 = 0.37 pF x cscale, Icp = code x LSB, Kvco from calibration and the 2 ns sampling delay. The jitter is sqrt(2 integral L(f) df) from 100 kHz to 100 MHz over 2 pi N x 250 MHz.

| Source | Level | Transfer |
|---|---|---|
| ring | above, four cells | 1 - H(f) |
| charge pump | .noise of the pump and its bias at the trim code, up and dn both on, output held at the lock vctrl, times the reset pulse over the reference period; the pulse is the width of up and dn with reference and feedback edges together, from the lock window bench's deck | 2 pi N H(f) / Icp |
| R1 | 4kT R1 | Kvco / (j f) F(f) (1 - H(f)), F from R1's branch to vctrl |
| reference | floor of -150 dBc/Hz at 250 MHz | N H(f) |
| divider | floor of -160 dBc/Hz at 250 MHz, assumed, not simulated | N H(f) |
| phase detector | floor of -160 dBc/Hz at 250 MHz, assumed, not simulated | N H(f) |

**Supply ripple.** One more run puts 32 kicks of 100 mV for 20 ps on vdd, the supply of the ring and of its band bits (vb stays held), which gives the supply sensitivity function in rad/(V s). Ripple from 1 to 100 MHz reaches the phase only through its DC part (V. Kratyuk, I. Vytyaz, U. Moon and K. Mayaram, "Analysis of Supply and Ground Noise Sensitivity in Ring and LC Oscillators", Section III.B and Section IV: a ring takes supply noise at baseband and at harmonics tied to its number of stages). The measured function holds harmonics 4, 8 and 12 of the cycle, the four cells switching alike, so a fit of DC and those harmonics leaves the numerical scatter, and twice its standard error on the DC part is printed as the floor. The gain used is |DC| plus that floor, an upper estimate. A sine of 10 mV peak to peak at f swings the free-running phase by gain x 5 mV / f, and the loop leaves |1 - H(f)| of it. `ripple_jitter_ps` is the worst rms jitter over 1 to 100 MHz (`ripple_jitter_pp_ps` is its peak to peak).

The figures below are model estimates from `python3 benches/isf.py --corner C` on the schematic: tt (with `--checks`) and ss on commit a9fedcc, ff on commit 70f4d58, which differs from a9fedcc only in how the detector's pulse run finds its operating point. Phase noise is L(f) at the output, in dBc/Hz at 1, 10 and 100 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vctrl of the ISF runs | 5, 0.2353 V | 1, 0.2418 V | 13, 0.2139 V |
| ring in the ISF runs | 3.998 GHz | 3.995 GHz | 4.006 GHz |
| trim code, reset pulse | 34, 51.9 ps | 34, 68.4 ps | 37, 42.1 ps |
| jitter, 100 kHz to 100 MHz | 3.09 ps | 3.35 ps | 2.77 ps |
| total | -99.4, -98.9, -122.2 | -97.7, -98.1, -121.3 | -102.3, -99.9, -121.1 |
| ring, through 1 - H | -106.3, -105.6, -124.9 | -102.1, -102.3, -122.2 | -107.6, -105.0, -124.0 |
| R1 | -100.8, -100.2, -125.7 | -100.1, -100.4, -128.9 | -104.5, -101.8, -124.5 |
| charge pump | -110.7, -112.8, -138.4 | -110.1, -112.0, -140.6 | -112.7, -114.7, -137.6 |
| reference floor | -125.4, -127.4, -153.0 | -125.5, -127.2, -155.8 | -125.4, -127.4, -150.2 |
| divider floor, detector floor (each) | -135.4, -137.4, -163.0 | -135.5, -137.2, -165.8 | -135.4, -137.4, -160.2 |
| free-running ring | -85.1, -105.2, -125.2 | -82.2, -102.3, -122.4 | -84.4, -104.4, -124.4 |
| decay ratio of the slowest mode a cycle | 0.70 | 0.80 | 0.63 |
| supply function, DC part and floor | +6.6, 22.4 MHz/V | -485.8, 79.6 MHz/V | +296.2, 20.4 MHz/V |
| ripple jitter, rms (peak to peak), worst ripple frequency | 0.47 (1.33) ps, 3.5 MHz | 9.30 (26.3) ps, 3.2 MHz | 5.21 (14.7) ps, 4.1 MHz |
| CPU of the jitter part (calibration not counted) | 87 s | 82 s | 97 s |

The estimate lies under the 5 ps of the jitter row and the 4 ps of its stretch row at the three corners run. The row itself is judged by the model bench, which is not built yet (signoff/pending). R1's thermal noise through the oscillator gain is the largest source within the loop bandwidth, and the ring takes over above it. Within the ring the follower and the latch give about half the noise and Rg, Rb and the triode PMOS most of the rest (tt: M1 22 %, M2 23 %, Rg 15 %, Mp 15 %, Rb 14 %, Rf 4 %, on bank switches 7 % at 1 MHz).

The checks at tt read the follower output and the supply again at half the kick and the follower output and pg with the kicks 12.382 cycles apart. At half the kick the rms of the output's ISF moved by +4.8 % and its DC part by +1.7 %, and the rms of the supply function's AC part by +7.7 %. With the wider spacing the rms rose by 5.0 % (out) and 5.9 % (pg) and the DC parts by 0.7 % and 6.3 %, so the bench's ISF reads about 5 % low, 0.4 dB of the ring's phase noise.

The DC part of the supply function is not resolved at tt: +6.6 MHz/V against a floor of 22.4 MHz/V, and -7.5 MHz/V against 44.5 MHz/V at half the kick. The oscillator bench's pushing at 4.0 GHz in the sign-off run named under Results corresponds to 19 MHz/V at tt, 114 MHz/V at ss and 285 MHz/V at ff. The kicks read the ring's response within a few cycles with vb held, and pushing reads the settled ring with its bias and buffers, so the two need not agree. At ff the two agree within 4 %, and at ss the kicks give a gain four times that of pushing. The ripple figure is recorded and gates nothing.

The jitter part is aimed at 90 CPU seconds a corner. At ff it took 97 s, because band 13 has three bank switches on, so it needs nine runs of 37 ns (the reference, seven kicked nodes and the supply) where tt and ss need eight and seven.
