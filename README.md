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
| mro_cell, mro | spice/mro_cell.sp, spice/mro.sp | follower 960 fins, latch 672 fins, Cc 1.28 pF, Cg 480 fF bootstrap, Rv = 1 kohm in parallel with a 96-fin triode PMOS, Rb 388 ohm, bank of 48 to 384 fF on the follower gate |
| clkbuf | spice/clkbuf.sp | one cell for a complementary pair: AC-coupled self-biased input inverters with weak cross-coupled inverters, a second cross-coupled stage and a taper into the lane on each side |
| div23, divider | spice/div23.sp, spice/divider.sp | TSPC 2/3 cells, four in a chain with range extension, modulus 8 to 31, fb retimed by the first cell |
| prescaler | spice/prescaler.sp | gated divide-by-8 that counts up after a clear, three static master-slave toggle stages and a static gate flop; the clock parks high |
| pfd | spice/pfd.sp | tri-state detector with a mirrored reset NAND, reset delay and a lock-window sampler |
| cp | spice/cp.sp | source-switched pump, 7-bit binary current, LSB of about iref/35 (0.26 to 0.42 uA over the corners), equal drive chains on up and dn, a gate capacitor and a leakage dummy on the up leg's source node so that up and dn give equal charge per pulse |
| loopfilter | spice/loopfilter.sp | R1 8 kohm, C1 22 pF, C2 0.37 pF, with the calibration switches |
| clkload, cntload | spice/clkload.sp, spice/cntload.sp | dummy clock loads with the gate fins of the divider's first cell and of the prescaler's clock input |
| sauqpll | spice/sauqpll.sp | analog top |

## Results

Every figure below comes from the sign-off run of `bash .ci/run` on a clean clone of commit a10f60d with an empty HOME (2026-12-24, 42.8 minutes and 291.3 CPU minutes on eight cores), whose figures are kept in `doc/runs/signoff` (`make record`). It ended in `SIGNOFF FAIL`, because the phases bench stopped at ss: KLU found no operating point at the first time point of the nominal copy at 4.5 GHz, which now lies in band 1 with the 48 fF bank unit. The phases bench now runs such a deck again without KLU, and its figures at ss come from `signoff sim signoff/sauqpll.toml phases --corner ss` on commit e4fe3cb (9.4 CPU minutes), which replace that bench's folder at ss in the record; signoff leaves a row with a missing corner out of the run's values, so the phases rows at the other corners are taken from that bench's own logs of the same run. Every other failing item is on the pending list: logic_bench, drift_hold, pump_bit_weight and pump_mismatch_seed, and the planted fault pump_bit6_weight, which cannot be judged while pump_bit_weight misses on a clean copy. The other four planted faults were caught. The oscillator, bias, hand-over, phases, divider, prescaler, pump and loop rows are schematic transistor simulation in ngspice. bandwidth_low, bandwidth_high, peaking, lock_time, jitter, ripple_jitter, bias_wait, drift_hold, seed_bracket and the icp_code rows are model estimates, computed by the model bench from schematic block runs at the same corner, and bracket_low and bracket_high are the controller's arithmetic on the oscillator bench's band table. logic_bench, logic_reset and logic_sequence are RTL in Icarus around the model. drift_hold printed no figure at ss_lowrc, where the hold model's ring at 0 C finds no band for N = 15 (Model, Drift after calibration), so signoff left the row out of the run's values; its line below is read from the model bench's logs.

| Row | Limit | tt | ss | ff | ss_cold | ss_lowrc |
|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 1.9708 | 1.234 | 3.1908 | 2.5546 | 2.433 |
| range_high | at least 4.5 GHz | 9.0143 | 5.5123 | 13.6276 | 11.0064 | 8.7965 |
| band_overlap | at least 10 % | 39.49 | 39.49 | 41.0 | 14.46 | 26.39 |
| pushing_3p5 | at most 0.25 %/% | 0.0075 | 0.0567 | 0.0611 | 0.0207 | 0.005 |
| pushing_4p0 | at most 0.25 %/% | 0.0029 | 0.024 | 0.0533 | 0.0165 | 0.0133 |
| pushing_4p5 | at most 0.25 %/% | 0.0101 | 0.0441 | 0.0465 | 0.0094 | 0.0205 |
| pushing_3p5_stretch | at most 0.1 %/% (stretch) | 0.0075 | 0.0567 | 0.0611 | 0.0207 | 0.005 |
| pushing_4p0_stretch | at most 0.1 %/% (stretch) | 0.0029 | 0.024 | 0.0533 | 0.0165 | 0.0133 |
| pushing_4p5_stretch | at most 0.1 %/% (stretch) | 0.0101 | 0.0441 | 0.0465 | 0.0094 | 0.0205 |
| bandwidth_low | at least 10 MHz | 13.325 | 13.382 | 13.373 | 12.033 | 12.647 |
| bandwidth_high | at most 20 MHz | 13.961 | 13.962 | 13.768 | 12.994 | 12.962 |
| peaking | at most 1.5 dB | 0.712 | 0.542 | 1.005 | 1.073 | 1.04 |
| lock_time | at most 3 us | 2.38 | 2.608 | 2.16 | 2.42 | 2.132 |
| jitter | at most 5 ps | 3.038 | 2.849 | 2.743 | 2.129 | 2.112 |
| jitter_stretch | at most 4 ps (stretch) | 3.038 | 2.849 | 2.743 | 2.129 | 2.112 |
| ripple_jitter |  (stretch) | 0.7143 | 2.362 | 5.077 | 2.206 | 1.15 |
| lock_typical | at least 1 | 1.0 | not run | not run | not run | not run |
| lock_corners | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| loop_count | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| loop_sign | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| model_agreement | at most 20 % | 4.59 | 6.87 | 9.81 | 2.69 | 4.7 |
| power | at most 16 mW | 10.05 | not run | not run | not run | not run |
| power_all_corners | at most 16 mW (stretch) | 10.05 | 6.45 | 13.144 | 7.285 | 8.708 |
| logic_bench | at most 0 | 6.0 | not run | not run | not run | not run |
| logic_reset | at most 0 | 0.0 | not run | not run | not run | not run |
| slack_setup_slow | at least 0 ps | 1032.2 | not run | not run | not run | not run |
| slack_hold_slow | at least 0 ps | 41.2 | not run | not run | not run | not run |
| slack_setup_fast | at least 0 ps | 1323.8 | not run | not run | not run | not run |
| slack_hold_fast | at least 0 ps | 18.2 | not run | not run | not run | not run |
| route_violations | at most 0 | 0.0 | not run | not run | not run | not run |
| logic_sequence | at most 0 | 0.0 | not run | not run | not run | not run |
| kvco_3p5 | at least -14.8 GHz/V, at most -4.33 GHz/V | -10.117 | -8.504 | -11.174 | -7.0 | -5.401 |
| kvco_4p0 | at least -16.92 GHz/V, at most -4.95 GHz/V | -12.376 | -9.777 | -12.871 | -8.028 | -6.227 |
| kvco_4p5 | at least -19.03 GHz/V, at most -5.57 GHz/V | -13.949 | -9.777 | -14.442 | -8.72 | -7.42 |
| bracket_low | at most 3.5 GHz | 2.0469 | 1.2812 | 3.3125 | 2.6094 | 2.4922 |
| bracket_high | at least 4.5 GHz | 8.7344 | 5.3359 | 13.2344 | 10.7578 | 8.5859 |
| ring_model | at most 10 % | 4.22 | 3.32 | 5.51 | 1.7 | 1.94 |
| icp_code_low | at least 20 | 35.0 | 34.0 | 38.0 | 59.0 | 50.0 |
| icp_code_high | at most 101 | 38.0 | 37.0 | 39.0 | 63.0 | 53.0 |
| icp_moduli_bracketed | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| seed_bracket | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| bias_wait | at least 0 ns | 705.8 | 669.8 | 762.8 | 669.8 | 728.8 |
| drift_hold | at least 0 mV | -43.68 | -82.99 | 16.87 | -12.03 | not printed |
| lock_window | at least 25 ps | 55.0 | 75.0 | 45.0 | 60.0 | 75.0 |
| reset_pulse | at most 100 ps | 50.4 | 67.4 | 40.7 | 61.3 | 67.4 |
| pump_mismatch | at most 5 % | 2.019 | 3.13 | 1.191 | 3.323 | 3.746 |
| pump_compliance | at most 5 % | 2.863 | 3.225 | 3.281 | 2.626 | 4.35 |
| pump_bit_weight | at most 15 % | 110.878 | 72.252 | 125.454 | 111.818 | 70.177 |
| pump_mismatch_seed | at most 5 % | 21.14 | 16.792 | 21.979 | 19.956 | 14.421 |
| ctrl_lock_agree | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| lock_sample_clean | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| model_decay | at least -28 %, at most 28 % | -1.4 | -0.96 | -23.89 | -4.05 | -1.34 |
| tap_headroom | at least 0 V | 0.0235835 | 0.0215216 | 0.0264612 | 0.0291959 | 0.0441813 |
| tap_low_compliance | at least 0 V | 0.017115 | 0.0179436 | 0.0179221 | 0.0233244 | 0.0251671 |
| tap_high_compliance | at least 0 V | 0.201685 | 0.176396 | 0.207839 | 0.202389 | 0.169147 |
| bias_floor | at least 0 ns | 595.6 | 523.6 | 709.6 | 523.6 | 641.6 |
| bias_startup | at least 1 | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| cal_settle_vl | at most 5 mV | 0.002 | 0.003 | 0.0 | 0.001 | 0.003 |
| cal_settle_vm | at most 5 mV | 0.001 | 0.001 | 0.005 | 0.001 | 0.001 |
| cal_settle_vh | at most 5 mV | 0.008 | 0.016 | 0.008 | 0.005 | 0.01 |
| cal_c1_hold | at most 1 mV | 0.039 | 0.059 | 0.023 | 0.03 | 0.041 |
| relock_low_vl | at most 1 mV | 0.209 | 0.314 | 0.123 | 0.115 | 0.177 |
| relock_low_vh | at most 1 mV | 0.473 | 0.81 | 0.264 | 0.247 | 0.393 |
| relock_high_vl | at most 1 mV | 0.205 | 0.374 | 0.123 | 0.115 | 0.177 |
| relock_high_vh | at most 1 mV | 0.473 | 0.804 | 0.264 | 0.247 | 0.393 |
| relock_seed | at most 1 mV | 0.475 | 0.82 | 0.267 | 0.249 | 0.396 |
| vb_ring_shift | at most 2 mV | 0.267022 | 0.263034 | 0.41288 | 1.52801 | 1.47454 |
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
| startup_growth | at most 16 ns | 0.697 | 1.125 | 0.425 | 0.775 | 0.793 |
| kvco_rising_bands | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| divider_counts | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| prescaler_counts | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| prescaler_parked_edges | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| prescaler_decode | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| quadrature_3p5 | at most 3 deg | 1.969 | 1.519 | 2.181 | 2.377 | 1.903 |
| quadrature_4p0 | at most 3 deg | 1.895 | 1.494 | 2.157 | 2.371 | 2.032 |
| quadrature_4p5 | at most 3 deg | 1.930 | 1.569 | 2.148 | 2.526 | 1.908 |
| duty_low | at least 47 % | 49.684 | 49.516 | 49.601 | 49.406 | 49.346 |
| duty_high | at most 53 % | 50.796 | 50.525 | 50.938 | 50.826 | 50.614 |
| duty_nominal | at most 0.5 % | 0.239 | 0.036 | 0.268 | 0.109 | 0.055 |
| seed_frequency | at most 2 % | 1.46 | 1.44 | 1.40 | 1.42 | 1.22 |
| seed_unreachable | at most 0 | 0 | 0.0 | 0 | 0 | 0 |

In that run the loop locked at all five corners from a 40 ps step as a whole transistor run with the controller RTL in it. The static offset at the detector was -0.20 ps (tt), -4.54 ps (ss), -1.29 ps (ff), -3.04 ps (ss_cold) and -1.65 ps (ss_lowrc) (static_offset in `signoff/pending`), settled to 0.19 to 1.68 ps peak to peak over the last 32 cycles, and the loop drew 10.05 mW at tt (6.5 to 13.1 mW over the corners). The controller declared lock and agreed with the bench at every corner, lock_sample was clean, and the model's phase-step response agreed with the transistors' to 2.69 to 9.81 % of the step (model_agreement). Over the last 8 ns of its warm-up the ring drifted by -45 (tt), -91 (ss), -53 (ff), -137 (ss_cold) and +77 ppm (ss_lowrc) at a held vctrl. The ripple on vctrl in lock was 0.49 to 1.16 mV peak to peak, and the reference-spur estimate -62.2 to -77.7 dBc (recorded, not gated).

The model bench gave a lock time of 2.13 to 2.61 us from reset release on a cold bias, with the controller's 800 ns floor (bias_wait 670 to 763 ns after the taps and iref settle), a closed-loop bandwidth of 12.0 to 14.0 MHz with at most 1.07 dB of peaking over N = 14 to 18, and trim codes of 34 to 63 (model estimates). Its jitter estimate is 2.11 to 3.04 ps rms from 100 kHz to 100 MHz. The jitter from 10 mV peak to peak of supply ripple is recorded only: 0.71 (tt) to 5.08 ps rms (ff), worst at 3.1 to 4.2 MHz. The supply sensitivity behind it is near its numerical floor at tt (Jitter estimate, under Benches), so it is an upper estimate. The ring model's harmonic balance lies within 1.70 to 5.51 % of the schematic ring over the oscillator bench's band table and vm runs at the five corners (ring_model, model against schematic; Oscillator model). The bias settles 45 to 138 ns after a 1 us supply ramp, so the 800 ns floor leaves 524 to 710 ns over twice that (bias_floor). Calibration brackets some band on every die of the seeded draw for every modulus at every corner, and at ff, where N = 14 lies in band 15, the dice keep 15 to 32 counts of room (seed_bracket; Model, Seeded bracket).

The doubled wire-load study (`make wireload` on a clean clone of commit e4fe3cb, every transistor bench at wscale = 2, `doc/wireload.rst`) met every row that the nominal run meets but two at ss_cold. There the loop's error still moved by 2.022 ps over the loop bench's last 32 cycles, against the 2 ps that it takes as settled, so the bench read no lock (lock_corners) while the controller declared it (ctrl_lock_agree); this stands under wire_load_study in `signoff/pending`. The smallest other margins at wscale = 2 are reset_pulse at ss and ss_lowrc (92.6 ps against 100) and quadrature_4p5 at ss_cold (2.687 deg against 3).

The jitter budget by source, integrated from 100 kHz to 100 MHz at N = 16 through the closed loop, is given below in ps rms (model estimates from the model bench in the sign-off run on commit 265bf6b, which repeats the release run on commit 5442fe4 and the sign-off run on commit 2b49fd7, schematic block runs; the sources add in power to the total). The divider and detector floors are assumed, not simulated (Jitter estimate, under Benches).

| Source | tt | ss | ff | ss_cold | ss_lowrc |
|---|---|---|---|---|---|
| ring, through 1 - H | 1.479 | 1.699 | 1.543 | 1.554 | 1.494 |
| R1 | 2.661 | 2.485 | 2.216 | 1.371 | 1.373 |
| charge pump | 0.636 | 0.667 | 0.521 | 0.411 | 0.403 |
| reference floor | 0.120 | 0.116 | 0.125 | 0.119 | 0.120 |
| divider floor | 0.038 | 0.037 | 0.039 | 0.038 | 0.038 |
| detector floor | 0.038 | 0.037 | 0.039 | 0.038 | 0.038 |
| total (jitter row) | 3.113 | 3.085 | 2.754 | 2.117 | 2.073 |

Every row that has a bench is met at the five corners except logic_bench, drift_hold, pump_bit_weight and pump_mismatch_seed. logic_bench's six calibrate-then-drift cases keep lock, but vctrl leaves the taps, because the ring's frequency at a held vctrl falls by 6.2 to 25.1 % from 0 to 105 C, and drift_hold puts the room left after calibration at one temperature and supply end at -83.0 (ss) to +16.9 mV (ff). The pump's bit weights and up and down mismatch miss under the seeded threshold draw (70.2 to 125.5 % and 14.4 to 22.0 %). These stand in `signoff/pending` with their attempts. The flow bench and its planted layout fault are inside the run: setup slack 1032.2 ps (slow) and 1323.8 ps (fast), hold slack 41.2 and 18.2 ps, and no router violation (Controller layout).

### Release check

`signoff run signoff/sauqpll.toml --release -j 5` on a clean clone of commit 5442fe4 (figures in `doc/runs/release`, 239.9 CPU minutes and 80 minutes on eight cores shared with the doubled wire-load runs) ended in `SIGNOFF FAIL`. The lock check passed, the spec check passed 70 of its 71 items, and all five planted faults were caught. The one item that failed is logic_bench (5 of 46 cases, the calibrate-then-drift cases above), which a release cannot carry as an open item, so no release is cut. The project's own open keys of `signoff/pending` (drift_margin, static_offset, ring_drift, cpu_budget, crossings, agreement_kvco_high, pump_mismatch_draw and the wire-load study) are not checks of the run and stand as listed there.

Halving the oscillator bench's largest time step (`python3 benches/osc.py --corner tt --step-scale 0.5`, 1 ps against 2 ps, commit 0669967, whose ring, buffers and pushing runs are those of this tree, with the bias block that came before the mismatch-hardened one and separate held runs) gave pushing at 3.5, 4.0 and 4.5 GHz of 0.0066, 0.0012 and 0.0097 %/% against 0.0064, 0.0012 and 0.0097 %/% at the full step, so the step moved the figures by 0 to 3 % (schematic). At ss_lowrc an earlier pair of runs (commit 457302b, the same ring, two thirds of that bias's vb feed) moved them by 0 to 4 %. The pair was not run again on the mismatch-hardened bias.

### CPU time

The sign-off run of `.ci/run` on a clean clone of commit a10f60d (Results) took 291.3 CPU minutes in 42.8 minutes on eight cores with no other work, the package install and the unit tests included, so it is further over the 200 CPU minutes that a two-core machine allows (cpu_budget in `signoff/pending`). Its phases bench stopped at ss after 7.2 CPU minutes, and the run of that bench at ss on commit e4fe3cb took 9.4, so a whole run takes about 293. The final `.ci/run` on a clean clone of commit 401eb14, with every bench whole, ended in `SIGNOFF OPEN` and took 311.2 CPU minutes in 45.1 minutes on eight cores, while no other work ran. By bench (`python3 benches/cpu_table.py build/signoff/sauqpll`):

| Bench | CPU minutes, five corners | Largest corner |
|---|---|---|
| biastaps | 3.9 | 0.8 (ss_cold) |
| biastaps, rerun for the planted fault bias_tap_pair_fins | 4.6 | 1.0 (ss_cold) |
| calhandover | 22.6 | 5.0 (ff) |
| divider | 7.6 | 1.8 (tt) |
| flow | 9.8 | 9.8 (tt) |
| logic | 0.8 | 0.8 (tt) |
| logic, rerun for the planted fault ctrl_trim_ceiling | 0.9 | 0.9 (tt) |
| loop | 74.4 | 16.1 (ff) |
| model | 37.9 | 8.6 (ff) |
| osc | 53.5 | 11.3 (ss_cold) |
| own test for the planted fault divider_n4_polarity | 0.4 | 0.4 (tt) |
| phases | 47.4 | 13.1 (ff) |
| prescaler | 14.2 | 2.9 (tt) |
| pump | 4.8 | 1.1 (ff) |
| pump, rerun for the planted fault pump_bit6_weight | 6.4 | 1.6 (ff) |
| all benches | 289.0 | |

The model bench grew from 29.6 to 37.9 CPU minutes with the seeded bracket (21 ring runs of 28 to 43 ns and one operating point a corner; Model, Seeded bracket). The oscillator bench grew from 42.5 to 53.5, which was not profiled, and the divider and hand-over benches, whose decks did not change, took 13 and 10 % more than in the run on commit 35e500e.

The run on commit 35e500e took 262.4 CPU minutes in 38.0 minutes on eight cores:

| Bench | CPU minutes, five corners | Largest corner |
|---|---|---|
| biastaps | 3.8 | 0.8 (tt) |
| biastaps, rerun for the planted fault bias_tap_pair_fins | 3.7 | 0.9 (ss_cold) |
| calhandover | 20.5 | 4.6 (ff) |
| divider | 6.7 | 1.4 (tt) |
| flow | 9.7 | 9.7 (tt) |
| logic | 0.9 | 0.9 (tt) |
| logic, rerun for the planted fault ctrl_trim_ceiling | 0.8 | 0.8 (tt) |
| loop | 75.6 | 18.7 (ff) |
| model | 29.6 | 6.4 (ss_lowrc) |
| osc | 42.5 | 9.3 (ss_cold) |
| own test for the planted fault divider_n4_polarity | 0.3 | 0.3 (tt) |
| phases | 43.2 | 10.4 (ff) |
| prescaler | 12.8 | 2.6 (ss) |
| pump | 5.1 | 1.3 (ff) |
| pump, rerun for the planted fault pump_bit6_weight | 5.0 | 1.2 (ff) |
| all benches | 260.3 | |

The own test of the prescaler's period fault (`make flow-synth`) prints no bench CPU line, so it is not in the table; it took 27 CPU s in a design run. The pump bench and its fault's rerun grew from 1.3 and 1.1 to 5.1 and 5.0 CPU minutes with the 20 seeded dice, and the hand-over bench from 15.9 to 20.5 with its four seeded relocks. The loop at ff stopped on its detector and pump run, which the retry from the bias point now carries at about 40 CPU s more.

The table below is that of the earlier runs.

Each bench prints its own CPU time and that of its simulations on stderr (`bench cpu`). The table gives them for the sign-off run named above, on commit 265bf6b, and for the release run on commit 5442fe4, which runs the same benches and faults (`python3 benches/cpu_table.py build/signoff/sauqpll`, from the benches' own logs). Both shared the eight cores with other work: the run on commit 265bf6b with design runs of the oscillator, phases, loop and bias benches for its first half, the release run with the doubled wire-load runs, three benches at a time.

| Bench | CPU minutes, commit 265bf6b | Largest corner | CPU minutes, release run on commit 5442fe4 |
|---|---|---|---|
| biastaps | 4.1 | 0.9 (ff) | 3.5 |
| biastaps, rerun for the planted fault bias_tap_pair_fins | 4.4 | 1.0 (ff) | 3.4 |
| calhandover | 15.9 | 3.9 (ff) | 12.4 |
| divider | 7.2 | 1.5 (tt) | 6.4 |
| divider, rerun for the planted fault divider_n4_polarity | 7.5 | 1.6 (ff) | 6.3 |
| flow | 11.1 | 11.1 (tt) | 9.1 |
| flow, rerun for the planted fault ctrl_prescaler_period | 10.3 | 10.3 (tt) | 9.0 |
| logic | 0.9 | 0.9 (tt) | 0.7 |
| logic, rerun for the planted fault ctrl_trim_ceiling | 0.8 | 0.8 (tt) | 0.7 |
| loop | 85.3 | 18.4 (ff) | 75.1 |
| model | 28.1 | 6.2 (ss_lowrc) | 23.9 |
| osc | 44.3 | 10.0 (ss_cold) | 36.0 |
| phases | 48.0 | 11.2 (ff) | 38.3 |
| prescaler | 13.4 | 2.8 (tt) | 13.1 |
| pump | 1.3 | 0.3 (ff) | 0.8 |
| pump, rerun for the planted fault pump_bit6_weight | 1.1 | 0.3 (ss_cold) | 0.9 |
| all benches | 283.8 |  | 239.4 |

The whole `.ci/run` on commit 265bf6b took 51.2 minutes on eight cores and 284.7 CPU minutes (user and system time of the run, the package install and the unit tests included). The release run took 239.9 CPU minutes in 80 minutes with five benches at a time. The same decks took 10 to 25 % more in the first than in the second, because of the machine's load, and the earlier run on commit fbe8061, with no other work on the machine and without the flow, took 229.7 CPU minutes. The flow bench and its planted fault add 18 to 21 CPU minutes. Either way the run is over the 200 CPU minutes that a 2-core machine allows in its 120 minutes, so the item stands in `signoff/pending` (cpu_budget). The loop (3 ps steps over a 60 ns warm-up and 200 ns after release), the phases bench (60 seeded runs a corner), the oscillator bench and the model bench (the calibration of every modulus, then the jitter runs) take most of it. The oscillator, phases, prescaler, hand-over and divider benches take their largest time step on nearly every time point, and their figures move with the step and the length of their runs at the printed resolution, so their CPU can fall only where runs are repeated.

Since that run the planted faults divider_n4_polarity and ctrl_prescaler_period are caught by own tests in place of reruns of their benches (Divider and Controller layout, below). `make divider-check` took 25 CPU seconds on a clean copy and 23 on a patched one against the 7.5 CPU minutes of the divider bench's rerun at the five corners, and `make flow-synth` 27 CPU seconds against the 10.3 of the flow's rerun. With each run once clean and once patched, that would have taken the run on commit 265bf6b from 284.7 to about 268.6 CPU minutes (an estimate from those runs, not a whole run). The jitter estimate, which the model bench calls, runs its decks one after the other, where it ran two at a time. That leaves its CPU as it was, and the model bench's 76 figures at tt and ss_cold were those of the run on commit 265bf6b (`signoff sim` on commits 7cb6346 and 872e3c4, 286 and 282 CPU seconds).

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

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off run (`make test`, `make signoff`), which judges every bench against the specification's rows at the locked corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with OSDI and the ASAP7 PDK in `$PDK_ROOT` | every transistor bench |
| Icarus Verilog 13 with ngspice's shim (ivlng.so, ivlng.vpi and libvvp.so) | the controller in the logic bench, the bring-up tests and the transistor loop (d_cosim) |
| Yosys with read_slang | the controller's synthesis check |
| OpenROAD-flow-scripts in `$FLOW_HOME` with openroad | the controller's layout (flow bench) |
| gcc and nm | the bring-up driver, freestanding |
| Python 3.11 with the packages of `requirements.txt` | benches, model, cocotb and pytest |

`.ci/run` installs the Python packages of `requirements.txt`, and Icarus Verilog with apt-get where it is missing, and calls `make test`. ngspice, the PDK, OpenROAD-flow-scripts and `signoff` come with the machine, as do the shim and a libvvp.so beside it. Debian's iverilog package has no libvvp, so where apt-get installs it the loop bench stops with an error that names the missing library.

## Use

    make sim          # the closed loop on transistors at the typical corner (CORNER=ss for another)
    make test         # unit tests, bring-up tests, the datasheet's check, then the whole sign-off
    make model CORNER=ss   # the model bench at one corner
    make bringup      # the C bring-up driver against the controller RTL and the model
    make datasheet    # doc/datasheet.rst from the run records under doc/runs

Benches and studies at one corner, outside CI:

    make osc CORNER=ss
    make phases CORNER=ff
    make prescaler CORNER=ss
    make -j2 params   # the model bench at the five corners, into tests/cases/model_*.json
    make lockwindow   # the detector's lock window at the five corners
    python3 benches/pumpbits.py --corner ss --codes 34 62   # pump codes against code x LSB
    make mromodel CORNER=ss   # the ring model against a schematic run at the lock point
    make logic        # the controller's reset test and logic bench, then its synthesis check
    make flow         # the controller through the stock OpenROAD flow, about 10 CPU minutes
    make jitter CORNER=ss   # the jitter estimate with its own calibration
    make acquire CORNER=tt  # the whole loop released at vm against the model, about 40 CPU minutes
    make power CORNER=tt    # supply power by block in lock, about 2.5 CPU minutes
    make crossings    # the short benches at 64 crossings, hours of CPU
    make record RUN_NAME=signoff   # the figures of a whole sign-off run into doc/runs/signoff
    make wireload     # every transistor bench at wscale = 2, into doc/runs/wireload and doc/wireload.rst, hours of CPU
    make plots RUN=build/signoff/sauqpll   # the datasheet's plots from a whole run's folders
    make release      # signoff run --release, a whole run with every open item failing

## Benches

### Oscillator

`benches/osc.py` runs the ring with its bias block, both buffer pairs, their lanes and next-stage loads, with vctrl held by a source. The band table covers every band at vl (fast end) and vh (slow end), the taps that the bias block gives at the same corner, so it covers only what calibration can use. Each case starts from its operating point with 1 mV between i and ib, set by a current that is off from the first picosecond, and no forced swing. The current is scaled from an operating point with a 1 uA probe; the cases for which ngspice finds no operating point with that probe run again with 0.3 uA and then 3 uA, and the others keep their runs. Each case echoes its name into the log, so its own part of the log tells which it was. At ss_cold one band case and one pushing case took the 0.3 uA probe (oscillator bench, schematic, commit 77f1493). A case whose envelope still grows at the end of its run is run again longer, the last time over the 32 ns that the controller waits after a band change. The bench prints the number of band and tap cases that do not reach full swing (`bands_not_starting`) and the longest time to 90 % of the settled swing (`startup_growth_ns`).

The gain printed for 3.5, 4.0 and 4.5 GHz is signed, from vl to vh in the band that holds the frequency nearest its centre, and must be negative, because the pump's up output lowers vctrl. A band whose frequency at vh is not below that at vl is counted in `kvco_rising_bands` and makes the overlap fail. Pushing is taken at the band and vctrl of each frequency, with the supply 1 % under and over the corner's own, so at 0.665 V the low case runs 1 % under the supply range. Those runs start from rest too, and pushing is measured over 50 cycles after 4 ns, only where the envelope holds within 1 % over the window. vctrl for each frequency comes from a quadratic through the band's frequencies at vl, vm and vh, the vm run started from rest like the band table. The mean of the two supply runs stands for the ring at the corner's supply: where it misses the frequency by more than 0.5 %, vctrl moves once along the band's gain and both runs are made again.

### Oscillator model

`model/mro.py` models the ring from one cell, and `benches/cellop.py` feeds it from DC operating points and sets it against schematic runs. The derivation takes the generalized delay-cell view of *Multi-Loop-Ring-Oscillator Design and Analysis for Sub-Micron CMOS* (Section 4 for the cell, Section 5.1 for the delay-cell view, Section 7 for frequency, supply sensitivity and start-up). The model has two parts. The small-signal view, with every device at the ring's rest point, gives start-up, the impedance of a ring node and pushing. The large-signal balance gives the running frequency, and the oscillator bench holds it within 10 % of the schematic ring in the own row `ring_model`.

#### Small-signal view

Each cell is a delay cell with two inputs, out = Hbuf inbuf - Hlat inlat. In the quadrature ring every node lags the one before it by 90 degrees, so each cell sees inbuf = j out and inlat = -out, and the ring's condition is

    1 = j Hbuf(jw) + Hlat(jw)

Hbuf and Hlat come from the nodal equations of the whole cell rather than the reference's reduced network, because this cell also has the bootstrap capacitor Cg, the band bank with its switches and Rb of the same order as Rv. The equations hold Rv (Rf in parallel with the triode PMOS's channel conductance at the lock vctrl), Rb, Rg, Cc, Cg, the bank, gm, gds and gmbs of the follower, gm and gds of the latch, and the gate capacitances of all three devices. The ring node carries the next cell's Cc, whose far plate moves as that cell's x, the gate of the latch two cells on, whose drain is the complement (so its Cgd counts twice), the buffer's coupled input and the wire. `--ac-check` sets the impedance of a ring node that these equations give, summed over the ring's four modes, against ngspice's .ac of the ring with its bias and buffers at rest. From 0.1 to 100 GHz they agree within 2.9 to 6.6 % in magnitude and 0.6 to 2.1 degrees in phase at the five corners (band and vctrl of each lock point in the table below, commit 2f1ef2f, schematic).

At rest the ring is a latch first. Its growing pole's real part is about its angular frequency at ff and up to 16 times it at ss (33/ns at 5.4 GHz at ff, 76/ns at 3.7 GHz at tt, 174/ns at 1.8 GHz at ss), so the phase condition with every device at its operating point does not give the running frequency. With the latch at the share k of gm2 that meets the condition (the reference's reading in Section 7.1), the small-signal steady state lies 29 to 69 % above the schematic ring at the lock point of N = 16:

| Corner | Band | vctrl (V) | Small-signal steady state (GHz) | Schematic (GHz) | Error (%) | Start-up gain | k | Pushing, model (%/%) | pushing_4p0, schematic (%/%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.2365 | 5.871 | 3.997 | +46.9 | 1.145 | 0.539 | +0.0251 | 0.0033 |
| ss | 1 | 0.2475 | 6.751 | 3.997 | +68.9 | 1.058 | 0.381 | +0.0063 | 0.019 |
| ff | 13 | 0.2139 | 5.695 | 3.997 | +42.5 | 1.173 | 0.722 | +0.0576 | 0.0523 |
| ss_cold | 8 | 0.2400 | 5.169 | 3.999 | +29.3 | 1.136 | 0.664 | +0.0264 | 0.0157 |
| ss_lowrc | 7 | 0.2443 | 5.517 | 3.998 | +38.0 | 1.126 | 0.658 | +0.0065 | 0.0191 |

These are from `make mromodel CORNER=C` on commit d2f4d80 (calibration at N = 16, then the small-signal model and one kicked ring run at its lock point). The pushing of the sign-off row is the oscillator bench's magnitude at its own 4.0 GHz band and vctrl (schematic, sign-off run on commit 71a684b).

The model's pushing is the sum of +0.09 to +0.10 %/% through the follower's output conductance, which moves the output's DC level with the supply, and -0.04 to -0.09 %/% through the band switches' gates. The triode PMOS's bulk adds under 0.001 %/% and the bias block under 0.004 %/%. Against the sign-off's magnitudes the model is within a factor of 3 at ss, ff, ss_cold and ss_lowrc and 7.6 times high at tt. The two large terms partly cancel and share the soft phase condition, and the small-signal view holds no amplitude-dependent path such as the follower leaving saturation at the peaks, so the pushing figure shows the magnitude and the paths rather than the schematic's value.

#### Large-signal balance

The ring nodes swing over most of the supply, so the latch and the follower leave their operating points over most of the cycle, and the triode PMOS's gate-source voltage swings by more than its overdrive. The balance takes every large-signal part from DC curves and the rest of the cell from the small-signal nodal equations.

The four cells are alike and each runs a quarter period behind the one before it, so one waveform describes every ring node. Out is written as

    vout(t) = V0 + Re sum(h = 1 .. H) Vh exp(j h w t)

and harmonic h of inbuf is Vh m^-h and that of inlat Vh m^-2h, with m = -j as above, so inlat is out half a period away. The large-signal parts are tables on a 10 mV grid:

| Part | Table | Sweep |
|---|---|---|
| follower channel | I1(vg, vout), drain at the supply | one DC sweep of gate (-0.2 to 1.0 V) and out (-0.1 to 0.8 V) |
| latch channel | I2(vinlat, vout) | the same sweep |
| latch charges | Qg(vgate, vdrain) and Qd(vgate, vdrain), integrated from its cgg, cgd, cdd and cdg | the same sweep |
| triode PMOS channel | Ip(vg, vx), gate at vctrl, bulk at the supply | one DC sweep of g and x (-0.2 to 1.0 V) at each vctrl |

The linear network is the small-signal nodal model less these parts: Cc, Rf, Rb, Rg, Cg, the bank with its switches, the follower's and triode's capacitances at the rest point, the buffer's input and the wires. At s = jhw with the ring factor m^h it gives each internal node's harmonic h from Vh and the triode's current harmonic Iph, and the current Yh that it draws from out. The follower's gate stands at vb on average, because nothing draws DC from g. The balance is KCL at out and at x, for the mean and for each harmonic:

    mean(I1 - I2) = 0
    [I1 - I2]h - j h w [Qd + Qg']h = Yh                 h = 1 .. H
    mean(Ip) + (X0 - vb) / Rf = 0
    [Ip]h = Iph                                          h = 1 .. H

[ ]h is harmonic h over 128 points of a cycle, Qg' the gate charge of the latch two cells on (its gate on out, its drain at inlat's waveform) and X0 the mean of x. The triode's gate moves by tens of mV through its own capacitances against Rg, and a FinFET has almost no body effect, so Ip is read with g and x shifted by minus that move. The unknowns are w, V0, V1 (real, which sets the phase), V2 to VH, X0 and Ip1 to IpH. Powell's hybrid method (scipy's `root`) solves them in three steps: H = 1 with the triode linear, which is the describing-function balance of the follower and latch at the amplitude (the reference's single-harmonic analysis, Section 7.1.2, equations 7.7 to 7.10, with the device curves in place of its square law), then H = 15, then the triode on its curve. Nothing is fitted and no figure of a ring run enters the model.

Each step against kicked schematic runs of every band at vl, vm and vh (`make ringstudy CORNER=C`, model against schematic; 48 points a corner):

| Corner | Small-signal steady state (%) | Fundamental alone (%) | 15 harmonics, triode linear (%) | Whole balance (%) | Commit |
|---|---|---|---|---|---|
| tt | +28.8 to +64.4 | +38.2 to +62.7 | +1.2 to +14.1 | -4.1 to +0.5 | 44e6290 |
| ss | +31.8 to +91.2 | +36.6 to +83.5 | +5.9 to +12.7 | -2.4 to +1.2 | 44e6290 |
| ff | +26.1 to +51.2 | +32.0 to +59.7 | -7.7 to +13.7 | -5.7 to +0.4 | bc1397a |
| ss_cold | +12.1 to +35.8 | +27.9 to +43.1 | +5.1 to +9.9 | -2.0 to -0.0 | bc1397a |
| ss_lowrc | +23.2 to +64.6 | +24.0 to +57.3 | +3.9 to +7.2 | -2.3 to -0.3 | bc1397a |

The fundamental alone moves the frequency little from the small-signal steady state, although it gives the amplitude and mean level of out. The waveform is far from a sine in the fast bands, and its harmonics carry the latch's and follower's currents into the phase. The triode's conductance then rises and falls with its gate-source swing, which exceeds its overdrive. The whole balance is within 1.5 % from band 3 on at every corner, and its largest errors lie in band 0, where the waveform is sharpest.

#### Agreement

The oscillator bench sets the model against its own band table (every band that starts, at vl and vh) and its vm runs of the bands aimed at 3.5, 4.0 and 4.5 GHz, 34 or 35 points a corner (`signoff sim signoff/sauqpll.toml osc --corner C` on commit 44e6290, model against schematic):

| Corner | ring_model_err_pct | Range (%) | Largest at | Model's own CPU (s) | Bench CPU (s) |
|---|---|---|---|---|---|
| tt | 4.05 | -4.1 to -0.1 | band 0 at vh (35 points) | 19.9 | 448 |
| ss | 3.08 | -3.1 to -0.3 | band 1 at vm (34 points) | 15.9 | 490 |
| ff | 5.4 | -5.4 to +0.2 | band 0 at vh (35 points) | 28.0 | 447 |
| ss_cold | 1.64 | -1.6 to -0.3 | band 0 at vh (35 points) | 20.8 | 507 |
| ss_lowrc | 1.74 | -1.7 to -0.3 | band 0 at vh (35 points) | 15.7 | 399 |

The model's own CPU is the operating-point deck of the points, the two DC sweeps and the balance.

#### Temperature

The model at 0 and 105 C, with vctrl held at the corner's own taps, against kicked schematic runs at the same points (`python3 benches/cellop.py --corner C --temp T --study 0 5 10 15 --controls VL VM VH`, model against schematic). The change is that of the frequency from 0 to 105 C at one band and vctrl.

| Corner | Held vctrl (V) | Error at 0 C (%) | Error at 105 C (%) | Change, schematic (%) | Change, model (%) | Model less schematic (points) | Commit |
|---|---|---|---|---|---|---|---|
| tt | 0.1671 | -3.7 to +1.3 | -3.3 to -0.3 | -24.3 to -8.0 | -23.9 to -8.5 | -1.9 to +0.4 | 2445c21 |
| tt | 0.2061 | -4.1 to +0.5 | -3.5 to -0.3 | -22.2 to -5.9 | -21.7 to -6.2 | -0.9 to +0.5 | 2445c21 |
| tt | 0.2483 | -4.4 to -0.1 | -3.6 to -0.4 | -19.0 to -2.1 | -18.4 to -2.1 | -0.7 to +0.7 | 2445c21 |
| ss | 0.1679 | -2.3 to -2.3 | -2.4 to -2.4 | -25.1 to -25.1 | -25.2 to -25.2 | -0.1 to -0.1 | 2445c21 (105 C), 44e6290 (0 C) |
| ss | 0.2188 | -2.7 to +16.7 | -2.4 to +0.9 | -22.2 to +6.5 | -22.0 to -4.7 | -14.3 to +0.2 | 2445c21 (105 C), 44e6290 (0 C) |
| ss | 0.2736 | -2.7 to +10.6 | -1.9 to +0.6 | -17.8 to +8.3 | -17.1 to +0.6 | -9.6 to +0.7 | 2445c21 (105 C), 44e6290 (0 C) |

At tt the model follows the schematic's change from 0 to 105 C within 1.9 percentage points at every band and vctrl tried, and at ss in bands 0 and 5 within 1.5 points. At ss and 0 C the slow bands disagree: the model reads 8.2 to 16.7 % high in bands 10 and 15 and has them slow with temperature, while the kicked runs have them speed up by 5.6 to 8.3 %. Four of those kicked runs gave too few cycles and were left out, and at ss, 0 C and high passives a kick is known to hold the ring latched for some ns, so the slow bands' runs there are too short to trust. Longer runs at that crossing were not made, and the model's temperature coefficient in the slow bands at ss stays unconfirmed. ss at 0 C is a crossing, not one of the five corners; at ss_cold (0 C, low passives) the model is within 2.0 % over every band and tap.

#### Interfaces

| Figure | Definition |
|---|---|
| `ring_model_err_pct` | oscillator bench: largest \|model / schematic - 1\| over its band table and vm runs (model against schematic) |
| `ring_study_err_pct` | `make ringstudy`: the same over every band at vl, vm and vh |
| `mro_f_pred_ghz` | model bench and `make mromodel`: the large-signal balance at the lock point (model) |
| `mro_f_meas_ghz` | one kicked ring run of 8 ns at the same band and vctrl, as calibration makes them (schematic) |
| `mro_f_err_pct` | model against schematic |
| `mro_startup_gain` | \|j Hbuf + Hlat\| at the small-signal steady state with every device at its operating point. The ring starts from rest above 1 |
| `mro_pushing_pred_pct` | (vdd/f) df/dvdd of the small-signal view from two operating points, supply 1 % under and over the corner's own, signed |

The small-signal deck holds one cell at the ring's rest point, with inbuf and inlat tied to out (Cc blocks DC, and at rest every ring node stands at one level), vb from the bias block, vctrl from a source, the band's bits at the supply and a buffer on out for its input load. gm, gds, gmbs, cgs, cgd, cgg and cdd are read from the OSDI model's operating-point parameters, which give them all. The kit has no junction capacitance (cjst and cjdt are 0). signoff renames the devices, so each is found by its terminals and model in the text of mro_cell. The model bench's deck runs each supply path moved alone as well: the cell's supply (the follower's drain and the triode PMOS's bulk), the bits and the bias block. `ring_model(header, netlist, folder, corner, points)` runs the same cell in one deck with a case for each (band, vctrl), the two DC sweeps, and the balance, and returns a `model.mro.State` (frequency, mean level, harmonics of out) for each point.

The model bench calls `mro_predictions(header, netlist, levels, folder, corner, band, vctrl, bias)`, where levels are the upper-level netlists from `spicerun.upper_level` with the ring first and bias holds the calibration's taps. It returns a dict with `f_pred_hz`, `f_meas_hz`, `f_err_pct`, `startup_gain`, `pushing_pred_pct` and, for the log, the balance's amplitude and level, the small-signal steady state, the latch share, the growing pole at rest, the pushing of each path and its own CPU seconds (`cpu_s`). The model bench and `make mromodel` were not run again on the large-signal balance.

`python3 benches/cellop.py --corner C --case FILE --band B --vctrl V` writes a unit-test case: one cell's values, its curves on a 20 mV grid, the model's frequency on the full grid and a kicked schematic run. tests/cases holds band 5 at vh at tt (model 3.812 GHz, schematic 3.843 GHz) and band 0 at vh at ss (4.247 against 4.317 GHz), both written on commit 2445c21 and rounded to six significant digits.

### Bias

`benches/biastaps.py` prints vb, the taps, iref, the supply minus vb, the shunt current left in the vb and tap regulators as a share of their feeds, dvb/dvdd at the corner's supply plus and minus 1 %, the start-up after 1 us and 100 us supply ramps and the move of vb from 3 to 20 ns after the ring starts with its buffers connected.

It then solves DC operating points of the phases bench's own dice: the bias, the ring, the buffers and the phase loads of seed 1 to 20, drawn exactly as that bench draws them, and the same deck with no mismatch. The bias block and the pump's reference diode sit on supplies of their own, so the main supply carries the ring and the buffers alone. On the worst seed the bench prints the three tap margins by the bounds of the nominal rows, with |Vtp| taken at the seed's own vb on a test device that carries the most negative offset of that die's four triode PMOS devices, the largest change of the ring and buffer current from the nominal copy's, and the largest change of vb - vm from nominal. The spread of vb and of iref is printed and not gated.

In the sign-off run named under Results the worst seeds gave a vl margin of 8.7 (tt), 10.3 (ss), 9.5 (ff), 15.0 (ss_cold) and 17.6 mV (ss_lowrc), a tap headroom of 18.7, 13.9, 21.6, 24.3 and 37.8 mV, a ring and buffer current 10.1, 9.2, 11.0, 9.3 and 8.0 % off the nominal copy's, and vb - vm 6.4, 4.9, 6.5, 6.6 and 5.5 mV off nominal (schematic, commit 71a684b). The sigma of vb over the seeds was 2.6 (tt), 2.4 (ss), 2.6 (ff), 2.7 (ss_cold) and 2.4 mV (ss_lowrc) in the same run.

The start-up lifter on vb has 24 fins. With 2 fins the reference reached 90 % of its current 1168 ns after the end of the 1 us ramp with tt devices at 0 C and R and C at +20 %, and 1351 ns with ss devices there, because the shunt, turned fully on by the still starved comparator, took the lifter's current. With 24 fins the slowest start in the sign-off run was 736 ns (ss), and 752 ns over the 32 crossings of `doc/crossings_bias.rst`.

The start-up time is the time from the end of a ramp until the reference current last rises through 90 % of its operating-point value, read on the time points of the run. The 1 us ramp runs at a largest step of 1 ns, and the same deck, run to 4 us after the ramp, gives the model its bias start-up (Model, Bias start-up). The 100 us ramp runs at a largest step of 20 ns, and where the reference is not up by the end of that ramp it runs again at 1 ns, which gives the figure. In the bias bench's runs on commit a34b435 (schematic, `signoff sim` at the five corners) the reference was up 30 to 41 us before the end of the slow ramp at every corner, within 0.02 us of the 1 ns runs on commit cd5dd99, so no 1 ns run was needed and every figure of the bench stayed the same.

### Calibration hand-over

`benches/calhandover.py` runs the calibration sequence from a cold start (vctrl and C1 at 0 V) with the ring, the bias and the filter's switches on transistors, and prints vctrl against each tap at the end of its 64 ns settle window, and C1 over the second nanosecond after release against the vm that it was held at, so the charge of the switches as they change over is in the figure. The ring runs in the slowest band that oscillates with vctrl at 0 V, at 25 points a cycle and at most 8 ps a step. Its buffers are left out: each takes a phase through a 3 fF coupling capacitor against the ring's own 1.28 pF, so they do not move what vctrl sees, and with them and their dummy loads in the deck ngspice stopped with "timestep too small" at ff at every step tried. At tt and ff, runs at 6 and 8 ps gave every figure within 0.006 mV of each other (schematic).

After a loss of lock the controller holds cal_en high with vm selected for HOLD_CYCLES reference cycles before the bracket selects vl (Controller, Sequence). Over the hold C1 charges from its lock voltage through the hold switch and the tap ladder, which drags all three taps. The bench runs that relock twice at its corner, with C1 and vctrl preset 85 mV under vm and 36 mV over it, on the bias block and the filter with the ring at rest on vctrl. Each ring cell then has both inputs on its own output, so that its four triode gates load vctrl behind Rg. A running ring would need the hand-over run's picosecond steps here, because it grows out of numerical noise after about 170 ns at the relock runs' 0.1 ns step. cal_en, cal_sel0 and cal_sel1 come through 4-fin bench inverters with 20 ps source edges. HOLD_CYCLES, SETTLE_CYCLES and BRACKET_WINDOW are read from the controller RTL, so each tap's count window runs from 9 to 41 cycles after it is selected, and vh is selected 45 cycles after vl. The bench prints the largest error of vl and vh from their settled levels over their own count windows (`relock_low_vl_err_mv`, `relock_low_vh_err_mv`, `relock_high_vl_err_mv`, `relock_high_vh_err_mv`), where the settled levels are the operating points of the same deck with cal_en high and that tap selected. The rows relock_low_vl, relock_low_vh, relock_high_vl and relock_high_vh allow 1 mV each.

The hold was sized in design runs of the bench's relock decks on commit 579a7e5 (schematic). Without a hold, C1 85 mV under vm put vl 24.6 mV off at the start of its window at tt. The errors fall with a time constant of about 50 ns at tt, down to a floor that the hold does not move. The switch of vctrl from vl to vh takes part of its charge from C1 through vm, which pulls vm 1.3 mV down, and vm recovers with C1's own time constant, so vh is still 0.27 to 0.75 mV off when its window opens. The shortest hold that kept all four errors within 1 mV was 30 cycles at tt, 64 at ss, 14 at ff, 18 at ss_cold and 24 at ss_lowrc, and 28 to 48 over five crossings of ss devices at 0 C and 105 C with R and C at 0.8 and 1.2, each found by a bisection to 2 cycles. HOLD_CYCLES = 128 is twice the longest of them.

In `signoff sim signoff/sauqpll.toml calhandover` on a clean clone of commit f092f7b (schematic) every relock error stayed well within its 1 mV, the largest at vh, where the switch-over charge sets the floor. The relock runs took 0.3 to 0.8 CPU seconds for the settled levels and 6.6 to 9.7 s for each relock, and the whole bench 817 CPU s over the five corners (the bench's own lines).

| Corner | C1 under vm, vl | vh | C1 over vm, vl | vh | Bench CPU, s |
|---|---|---|---|---|---|
| tt | 0.225 mV | 0.454 mV | 0.192 mV | 0.459 mV | 148 |
| ss | 0.348 | 0.745 | 0.351 | 0.756 | 147 |
| ff | 0.128 | 0.277 | 0.123 | 0.278 | 185 |
| ss_cold | 0.122 | 0.262 | 0.115 | 0.262 | 182 |
| ss_lowrc | 0.186 | 0.404 | 0.180 | 0.404 | 155 |

The same relocks run on seeds 1 to 4 of the phases bench's threshold draw, on every device of the bias, the pump's diode, the filter and the ring at rest (the bench inverters stay nominal), with the bias first, so that its draw is the phases bench's die. Each seed's errors are taken against its own settled taps. The filter's parameters are written into its body for the flattener. `seed_relock_err_mv`, the largest of the four errors over the nominal die and the seeds, is held by the own row relock_seed (at most 1 mV). The seed with the largest error then runs again with half of HOLD_CYCLES, printed as `seed_relock_half_hold_err_mv`, which shows whether the hold keeps its margin of two in time under the draw. A seed's settled taps and two relocks take about 16 CPU s at tt, so four seeds keep the bench within about a minute more a corner. In `signoff sim signoff/sauqpll.toml calhandover` at each corner on the bench of commit 210dce4 (schematic) the seeds moved the errors by at most 0.011 mV from the nominal die's, and at half the hold the worst seed stayed within 1 mV at every corner, by 0.006 mV at ss, so the hold's margin of two holds there with almost nothing to spare.

| Corner | Worst seed | seed_relock_err_mv | Nominal, largest | Half hold, worst seed | Bench CPU, s |
|---|---|---|---|---|---|
| tt | 3 | 0.461 | 0.459 | 0.476 | 258 |
| ss | 2 | 0.765 | 0.756 | 0.994 | 210 |
| ff | 4 | 0.279 | 0.278 | 0.282 | 248 |
| ss_cold | 3 | 0.264 | 0.262 | 0.267 | 212 |
| ss_lowrc | 2 | 0.407 | 0.404 | 0.410 | 213 |

### Phases

`benches/phases.py` runs the ring, the bias and both buffer pairs with their 20 fF lanes and dummy loads at 3.5, 4.0 and 4.5 GHz, and every copy runs at the band and vctrl that its own calibration would pick. The copy without mismatch is aimed by the oscillator bench's method (the band table and the aim are in `benches/bandplan.py`, which the oscillator, phases and loop benches import), and where it misses by more than 0.5 %, vctrl moves once along the band's gain and that copy runs again from its own last state, settling 5 ns, because a step in vctrl moves every stage of a ring without mismatch alike. One operating point of every copy's bias block gives each seed its own vb and taps. A seed starts from the nominal copy's state at the nominal band, with vctrl moved by its own middle tap and vb held at its own level. At 4.0 and 4.5 GHz the ratio of a seed's first run at an earlier target to the nominal copy there is taken as its ratio here, and where that says the first run would miss by more than 1.5 %, vctrl moves along the band's gain before the first run, within the same band. A seed more than 1.5 % off its target runs again from its own last state, with vctrl moved along the band's gain, and where that would leave the seed's own taps, in the next band, as calibration does; a seed runs at most six times a target. The bench prints the largest |f/target - 1| (`freq_dev_max_pct`) and the number of seeds whose target no band reaches between their own taps (`seeds_unreachable`), and reads quadrature and duty over the seeds that reach each target. Its band table comes from kicked runs of only the bands around the targets. It starts from band 7 alone and adds bands until, for every target, the last band that holds it with its centre above the target and the first that holds it with its centre below are measured. Where the holders all lie on one side, the band beyond them on the other side must be measured, not start or lie past the end of the bank. Both ends of a band fall as the code rises, and so do the centres, so the band nearest each target's centre is then the one that the whole table gives (a unit test checks this against the tt table scaled to the spread of the corners). A target that no measured band holds is looked for where the centres of the two nearest measured bands point, or at a ratio of 0.92 a band while only one is measured. The kicked runs go at a 3 ps step, which moved the bands around the targets by at most 0.33 % at tt against 2 ps and changed no pick, and the cases of a kicked deck that stop on the time step run again alone at 2 ps. A nominal or seeded run that stops on the time step runs again at half the step, and one whose first time point finds no operating point with KLU runs again without it (at ss with the 48 fF bank, the nominal copy at 4.5 GHz in band 1). The deck is flattened so that every device of every instance gets its own threshold offset (the instance parameter delvtrand), drawn from a Gaussian of sigma 15 mV divided by the square root of its fin count with NumPy's default generator and a fixed seed. Seeds 1 to 20 run at each frequency, 60 samples, and one copy runs with no mismatch. The nominal copy settles 18 ns from a kick and is measured over 12 cycles; each seeded copy starts from the nominal copy's last state with its own bias at its operating point, settles 5 ns and is measured over 6 cycles at a 3 ps step; a run again settles 3 ns after a move of vctrl and 10 ns after a band change. A seed whose quadrature still drifts is run again longer, up to three times.

The quadrature error of a run is the largest deviation of the four rising-edge spacings (I to Q, Q to IB, IB to QB, QB to I, at vdd/2) from 90 degrees. The bench prints its worst, mean and sigma over the seeds at each frequency, the lowest and highest duty cycle over every output, seed and frequency, and the largest deviation of the nominal copy's duty cycle from 50 %.

In the sign-off run named under Results every seed of every corner reached its target between its own taps and ran within 1.28 to 1.45 % of it. The worst quadrature error over the 60 samples of a corner was 2.03 deg at tt, 1.55 at ss, 2.26 at ff, 2.39 at ss_cold and 1.93 at ss_lowrc, with means of 0.83 to 1.35 deg and sigmas of 0.34 to 0.55 deg at each frequency. The duty cycle stayed within 49.33 to 50.93 % over every output and seed (mean 49.97 to 50.23 %, sigma 0.18 to 0.26 %), and the nominal copies lay within 0.27 % of 50 % (schematic, commit 71a684b).

### Divider

`benches/divider.py` drives the divider from a 4.95 GHz sine (10 % above the top of the range) through a copy of the buffer's taper into 20 fF, with fb loaded by the phase detector, and counts the input edges in four feedback frames at each of the moduli 8, 14 to 18 and 31. The supply ramps from 0 V, because the chain's dynamic nodes float at DC. `count_errors` is the number of frames whose count differs from the modulus.

The planted fault divider_n4_polarity is caught by an own test, `make divider-check`, in place of a rerun of the whole bench at the five corners. It runs the bench at tt with the moduli 15 and 16 alone, on both sides of the range extension, and `--check` makes it print `divider counts wrong` and fail where any frame's count is wrong. On a clean copy of commit 25d6207 (schematic) every frame counted right in 25 CPU seconds, and on the patched copy all eight frames were wrong (modulus 16 divided by 8).

### Prescaler

`benches/prescaler.py` drives two prescalers from a 4.95 GHz sine through one copy of the buffer's taper into 20 fF. After a clear, one is gated for 29 edges and the other for 18, so every count bit parks both high and low. Each count is read three cycles after the gate closes and again after 200 ns parked with the clock running, as eight times the cnt_clk edges plus the three bits. `count_errors` counts the wrong reads and `parked_edges` the cnt_clk edges while parked. The lowest level of the gate flop's output while parked (`gate_parked_low_vdd`) is recorded.

The controller reads a count as eight times the wraps plus the three bits after a clear, and a second run checks that decoding for every count from 0 to 23. One prescaler, driven like the others through its own copy of the taper, goes through 24 frames, one for each count k. In each frame the clear is held for one cycle (four in the first frame, over the supply ramp), the gate opens as the clear is released and stays open for k edges, and the count is read three cycles after the gate closes, as eight times the cnt_clk rising edges after the clear's release plus the three bits. The next frame's clear starts at that read. `decode_errors` counts the frames whose read is not k.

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

The oscillator half predates the 48 fF bank unit. Four of its cases ran again on it (`signoff sim signoff/sauqpll.toml osc --corner D --at temp=T --at vdd=V --at rscale=R --at cscale=C` on the tree of commit e4fe3cb, schematic). At ff devices, 0 C, 0.665 V, R and C at -20 %, the case with the fastest slow end, band 15 at vh runs at 3.1725 GHz and the bracket accepts 3.2969 GHz and up (3.3266 GHz for band 15 at vh on the 44 fF bank). At ss devices, 0 C, 0.735 V, R and C at -20 % the least overlap is 13.58 % (22.02 % on the 44 fF bank), at the fast end of the bank. At ff devices, 0 C, R and C at +20 %, the gain still lies beyond the kvco rows: -15.51 and -15.47 GHz/V at 3.5 GHz (at least -14.80), -17.50 and -17.42 at 4.0 GHz (-16.92) and -20.05 and -19.90 at 4.5 GHz (-19.03) at 0.665 and 0.735 V. Every other row of those four cases was met.

`doc/crossings_bias.rst` holds the bias half of the sweep on the mismatch-hardened bias (`python3 benches/crossings.py --bench biastaps --doc doc/crossings_bias.rst`, 32 cases, commit b0e8b7b, schematic). The reference starts within 752 ns at every crossing. At ff devices, 105 C, R and C at +20 %, vl lies 0.11 mV under the pump's 0.15 V at 0.665 V and the worst seed 7.7 mV under it at 0.665 V and 7.2 mV at 0.735 V. These stand under `crossings` in `signoff/pending`.

### Loop

The loop bench (`benches/loopbench.py`, over the shared pieces in `benches/pll.py`) first does on the ring and its bias what calibration does at N = 16: a binary band search at vm and a bracket at vl and vh, both between the taps that the transistor bias block gives at that corner, and a DC run of the pump at code 64 for its LSB, its up and down mismatch at the taps and its droop at 0.15 and 0.45 V. The trim code follows as icp = 2 pi fc N / (R1 |Kvco| LSB) with fc = 9 MHz, R1 = 8 kohm times rscale, the LSB measured at that corner and the gain of the bracketed band. The range of the trim over N = 14 to 18 and the moduli that no band brackets are the model bench's figures (icp_code_min, icp_code_max, icp_moduli_missing), from the controller's own arithmetic.

The loop then runs at N = 16. A 60 ns warm-up with the pump code at zero, the reference held low and vctrl held by a bench source lets the ring, its buffers and vb settle from the operating point. vctrl and C1 are preset for the drift still to come and for the offset that lets a 40 ps phase step excite no slow closed-loop mode, and one probe of 9.5 ns from the warm-up's last state, with vctrl still held and a secant step where needed, brings the ring within 1e-4 of its aim. The loop goes on from the probe's last state. The bias block starts from its own operating point, solved with no shunt, because the loop deck's shunt puts vb 2 to 3.5 mV off and from there vb still fell about 14 uV/ns 60 ns into the warm-up at ss. The reference, a pulse source with 20 ps edges through two inverters, is placed 40 ps ahead of the next feedback edge, and the pump code ramps on over the 0.5 ns before a point 2 ns ahead of that edge. The run goes on 200 ns after release at a 3 ps maximum step, and the bench prints the warm-up's drift over its last 8 ns (warm_drift_ppm) and the static offset as recorded figures.

ngspice finds no operating point for the whole loop without a shunt on every node, because the dynamic nodes of the divider and the detector float at DC. The shunt serves only that operating point. It is stepped from 1 Mohm up to 100 Mohm where needed and then to 1 and 10 Gohm, and the last solution that ngspice finds is kept (at ss and ss_lowrc the loop bench found none at 1 Gohm in the sign-off run named under Results). The transient holds every node at its operating point by initial conditions and runs with no shunt, so no current is drawn from the filter nodes. Without the shunt a step of 4 ps or more stops on the bias core, so the loop runs at 3 ps, and a run that ngspice stops with "timestep too small" is run again at 0.75 of its step.

The loop is locked when, over the last 32 reference cycles, exactly one feedback edge falls on each reference edge, the phase error at the PFD inputs (feedback rising edge minus reference rising edge, both at vdd/2) stays within 25 ps, half the detector's lock window, and it moves by at most 2 ps peak to peak. Its mean is printed as `static_offset_ps`. `count_ok` holds when 16 rising edges of out_i fall between successive feedback edges over that span. `sign_ok` holds when vctrl falls across the first reference edge after release where the reference leads (the oscillator gain is negative) or rises where it lags. Power is the mean from the supply over the same span, buffers, dummy loads and lane wiring included and the bench's reference driver excluded. Over the same span the bench prints the ripple on vctrl peak to peak (`ripple_mv`), its 250 MHz tone and a reference-spur estimate from that tone by narrow-band FM (`spur_dbc`, each sideband beta/2). These are recorded, not gated. The spur is an upper estimate, because it is read on vctrl and not on the triode gates behind their resistors.

#### Controller in the loop

From 0.5 ns before release the loop deck takes its codes from the controller RTL, not from bench sources. `benches/ctrlcosim.py` compiles `sauqpll_ctrl` inside a wrapper (`benches/models/ctrl_cosim.sv`) with Icarus and runs it in ngspice through d_cosim. ref and lock_sample of the analog top enter as its one input vector through adc bridges at vdd/2, and STATUS[3:0], band, icp, div_n and the calibration controls leave as its one output vector through dac bridges. bias_rdy is tied high, because the deck starts on a settled bias. The wrapper holds the controller in reset until that point and then starts it in the released state (5) with cal_en low, the tap at vm and the bench's band and trim code loaded, so the pump code ramps on over the same 0.5 ns as with the static sources. Before that every code node holds the value that the static sources give, the pump code at zero. The controller counts lock_sample through its own synchroniser, so from a clean start it declares lock on the 34th reference edge after release, 136 ns into the 200 ns run.

| Figure | Meaning |
|---|---|
| ctrl_locked | STATUS[3] at the end of the run |
| ctrl_lock_agree | 1 when ctrl_locked equals the bench's own lock decision (`locked`) |
| lock_sample_clean | 1 when lock_sample reads low 0.8 ns after each of the last 32 reference edges, a level between 0.2 and 0.8 of vdd counting as dirty |

The own rows ctrl_lock_agree and lock_sample_clean hold both at 1. The d_cosim model and the bridges have 1 ps delays, because their 1 ns defaults would move every edge. XSPICE devices lower ngspice's truncation-error tolerance trtol from 7 to 1 for the whole circuit, so the deck sets xtrtol=7 to keep the step control of the runs without them. Without iverilog, ngspice's ivlng shim or a libvvp from an Icarus built with `--enable-libvvp`, d_cosim leaves every output at zero and ngspice exits with 0, so the bench looks for all three first and stops with an error that names what is missing. A STATUS that never reads 5 or 6 stops it as well.

`signoff sim signoff/sauqpll.toml loop` on commit d829ecb (schematic transistors with the RTL) gave ctrl_locked, ctrl_lock_agree and lock_sample_clean of 1 at tt and ss_cold, with lock declared on edge 34 after release at both, in 846 and 847 CPU seconds. The gated figures were those of the bench without the controller: at tt band 5, icp 34, -13.065 GHz/V, a static offset of 2.00 ps and 10.079 mW as on commit 71d3b79, and at ss_cold -1.81 ps against -1.79 ps in the sign-off run on commit c84c7c7, with the same 7.517 mW. The bench files of commits d46de2b and 419286a, run at ff before they were moved onto commit 4f3c2d7 (which changed only the pump and model benches), gave 1 for all three as well, with static offsets of -1.11 and -1.08 ps against -1.10 ps in a run without the controller on commit bd48830 at the same time, and the same 13.178 mW.

The first feedback edge after release moved by 0.14 to 0.16 ps at tt and 0.25 ps at ff, and the last 32 by at most 0.01 ps at tt. At ff settle_spread_ps rose from 0.076 to 0.236 and 0.291 ps, still far under the 2 ps of the lock test. In an 8 ns copy of the tt loop deck the code nodes followed the static sources to within 0.12 mV, and the two runs differed in their time steps from the controller's start on. For scale, the same copy without the controller at 2.25 ps in place of 3 ps moved the feedback edges by 2.9 to 7.5 ps over its 8 ns (ngspice alone on the bench's own deck). The loop run took 69,575 time points at tt and 69,504 at ss_cold on commit d829ecb, and 69,514 to 69,524 at ff, against 69,572 at tt and 69,517 at ff without the controller. Beside each other on the same machine, the bench took 1,115 CPU seconds at tt and 1,011 at ff with the controller (bench files of commit d46de2b) and 1,104 and 1,075 without it, so the controller adds no CPU time that shows above the load of the machine.

`make loop-two CORNER=X` keeps a second form for the record, the settling run with a behavioural ring and divider (`benches/models/vcodiv.sp`) and ten cycles on transistors. Every corner of the sign-off runs the whole transistor loop; the second form was not run with the warm-up flow.

### Acquisition

`make acquire CORNER=X` (`benches/acquire.py`) releases the whole transistor loop as the hardware does, which the loop bench does not, because it presets vctrl and C1 at a probed lock voltage. Band and trim code come from the time-stepped model's own sequence on the corner's parameter file in `tests/cases`. The loop deck starts with vctrl and C1 at the bias block's vm, cal_en high, cal_sel at vm and the pump code ramped in under cal_en, so C1 is held at vm and vctrl sits on the tap as after the bracket. cal_en falls 60 ps after the reference edge that follows the 60 ns warm-up, and nothing is preset. Lock is counted as the controller counts it. lock_sample of the transistor detector is read 50 ps ahead of each reference edge (a level between 0.2 and 0.8 of vdd counts as dirty), passes two flops, and lock is declared on the edge that takes the 32nd clean sample in a row. The time to lock runs from the release edge to that edge. The time-stepped model is then released from the same state, its feedback edge placed as the transistor run's two cycles ahead of the release, and counted the same way. The bench also prints the model's time to lock from its own release in the sequence (model_sequence_lock_cycles). The transient writes what it has every 25 cycles after release and stops once lock has been declared. A loop that has not locked 500 reference cycles after release fails the bench with exit status 1 and prints its last phase errors, and a run that ended short of that bound says so. `--raw FILE` measures a finished run again.

At tt the transistor loop locked 171 reference cycles (684 ns) after release, against 182 cycles (728 ns) for the model from the same release and 179 cycles in the model's own sequence (`make acquire CORNER=tt` on commit 5b19a24, schematic, 2314 CPU seconds). Both rings ran about 10 % fast of 4 GHz at release (9.70 % on transistors, 10.00 % in the model), so the loop slipped a cycle in its first 30 ns, and the phase error then decayed with a time constant of about 165 ns on transistors and 156 ns in the model (from 200 to 280 ns after release). lock_sample came clean at a phase error of -56 ps, 552 ns after release, as the detector's tt window gives. At ss the transistor loop locked 191 cycles (764 ns) after release, against 221 cycles (884 ns) for the model from the same release and 198 in the model's own sequence (`make acquire CORNER=ss` on commit a322c20, schematic, 2445 CPU seconds). The ring ran 5.85 % fast at release on transistors and 7.12 % in the model. ff, ss_cold and ss_lowrc were not run.

### Pump

The pump bench (`python3 benches/pumpbench.py`, `make pump CORNER=X`) runs the loop bench's pump DC run and then the pump's current DAC one bit at a time (`benches/pumpbits.py`). The output is held by a source swept from 0.15 to 0.45 V, and each of the codes 1, 2, 4 to 64, 127 and 0 runs with up on, with dn on and with both legs idle. A leg's current is its run less the idle run of the same code, read at vm, less its own current at code 0. A bit's weight error is its current against 2^k times the leg's LSB at code 64, the LSB that the loop and model benches take. `bit_weight_err_pct` is the largest over bits 0 to 5 and both legs of the nominal die, and code 127 against 127 LSB is printed as `full_scale_err_pct` and not gated. The model's bandwidth takes the pump current as code times that LSB, so a bit whose weight is off moves the bandwidth of every code that uses it. `python3 benches/pumpbits.py --corner C --codes ...` prints chosen codes against code times LSB, measured and summed from the bits' errors.

The bench then takes seeds 1 to 20 of the phases bench's threshold draw on every device of the bias and the pump, with the bias first, so that each seed's bias is the die that the phases and bias benches draw. One operating point of each die gives its taps and the current of its reference output. The pump of that die then runs alone, fed by that current, in one DC sweep of an index source whose whole points are the readings: code 64 idle, with up and with dn at the die's own vl, vm and vh, and every code of the nominal run at its own vm. B-sources set the code, up, dn and the held output from the index, with twenty points between readings. Each die is swept both ways, and a reading on which the two sweeps differ by more than 0.1 % is taken from a third sweep that agrees with one of them (Seeded pump operating points in the failure notes). `seed_bit_weight_err_pct`, the largest bit weight error over the nominal die and the seeds, is the figure of the own row pump_bit_weight (at most 15 %), and `seed_mismatch_pct`, the largest up and dn mismatch at the die's own taps over the nominal die's pump DC run and the seeds, that of pump_mismatch_seed (at most 5 %, as pump_mismatch). The worst seed of each is printed.

On the pump as drawn both rows miss at every corner, and they stand in `signoff/pending` (`signoff sim signoff/sauqpll.toml pump` at each corner on commit 469b0f3, schematic). Seed 6 reads bit 1 furthest off and seed 14 has the largest mismatch at every corner.

| Corner | bit_weight_err_pct (nominal) | seed_bit_weight_err_pct | pump_mismatch_pct (nominal) | seed_mismatch_pct | CPU, s |
|---|---|---|---|---|---|
| tt | 9.419 | 110.878 | 2.019 | 21.140 | 55 |
| ss | 9.873 | 72.252 | 3.130 | 16.792 | 42 |
| ff | 11.248 | 125.454 | 1.191 | 21.979 | 63 |
| ss_cold | 9.561 | 111.818 | 3.323 | 19.956 | 51 |
| ss_lowrc | 5.232 | 70.177 | 3.746 | 14.421 | 44 |

The nominal figures below come from `signoff sim signoff/sauqpll.toml pump` at each corner on commit 247d207 (schematic), and the same decks gave the same figures on commit 469b0f3. The largest errors lie on bits 0 to 2, and bit 5 is within 2.4 % at every corner. At 105 C (ss, ss_lowrc) each leg gives 59 to 78 nA at code 0 and bit 0 reads low on both legs, while at 0 and 25 C every bit reads high.

| Corner | bit_weight_err_pct | Worst bit | full_scale_err_pct | LSB at code 64, uA | CPU, s |
|---|---|---|---|---|---|
| tt | 9.419 | 0 (dn) | -2.434 | 0.2576 | 14 |
| ss | 9.873 | 0 (up, -9.873) | -2.849 | 0.2768 | 10 |
| ff | 11.248 | 0 (dn) | -2.660 | 0.3007 | 15 |
| ss_cold | 9.561 | 0 (dn) | -2.444 | 0.2818 | 20 |
| ss_lowrc | 5.232 | 2 (dn) | -6.927 | 0.4058 | 16 |

The trim codes lie closer to code times LSB than the bits' errors sum to. Over the codes 34 to 62 they were 0.06 to 1.98 % off at tt, ss and ss_cold, where the sum of the bits' errors gives 0.79 to 3.73 % (`python3 benches/pumpbits.py --codes`, commit cea99d5, schematic).

The planted fault pump_bit6_weight (`tests/faults/pump_bit6_weight.patch`) draws bit 6 with the 32 fins of bit 5. On a patched copy of commit 247d207 the pump bench at tt read the LSB at code 64 as 0.1310 uA and bits 0 to 5 at 100.0 to 114.2 % over their share, so pump_bit_weight fails (15 CPU s). With the seeded dies, a patched copy of commit 469b0f3 read 312.744 % at tt (`signoff sim ... pump --corner tt`), and the other corners were not run on it. The model bench at tt on the same copy gave the model estimates below against the unpatched commit (`signoff sim ... model --corner tt`, parameters from schematic block runs). The trim codes at tt (34 to 38) use no bit 6, so the transistor loop would run at its own current, but the model takes every code at the halved LSB. That blind spot of the model is what pump_bit_weight guards. The fault is aimed at the pump bench, which took 10 to 20 CPU s a corner before its seeded dies and 42 to 63 s with them, because the model bench takes 150 to 390.

| Figure | Unpatched | Patched |
|---|---|---|
| bw_min_mhz (bandwidth_low, at least 10) | 13.617 | 6.316 |
| bw_max_mhz (bandwidth_high, at most 20) | 14.05 | 6.476 |
| peaking_db (peaking, at most 1.5) | 0.703 | 1.158 |
| lock_us (lock_time) | 1.748 | 1.796 |
| jitter_ps (jitter, at most 5) | 3.113 | 4.219 |
| gain_code | 285.2 | 560.8 |

The trim codes, the lock window, the reset pulse and the drift figures did not move.

### Model

The loop models are the Python package `model/`, which reads one parameter file a corner. `tests/cases/model_CORNER.json` holds the file of each locked corner, copied by `make params` from the model bench's runs with its generator (`benches/params_cases.py`) and the run named in its `generated_by` and `run` keys. `tests/cases/model_synthetic.json` is written by hand for the unit tests and comes from no simulation.

| File | Content |
|---|---|
| model/params.py | `load(path)` and `check(dict)`: a parameter file against its schema; a missing key or a bad value raises `ParameterError` |
| model/timestep.py | `Pll(params, substeps=16, cold=False)`, `Controls`, `Observation`: the loop one reference cycle a step; `Pll.environment(vdd=, temp=)`; `Pll.bias_plan`, bias_rdy against the edge from reset release in place of the start-up's |
| model/sequencer.py | the controller's sequence as a generator of `Controls`, `run(pll, N, G, DRIFT, cycles)`, the trim and margin arithmetic, the reset values of GAIN and DRIFT |
| model/loop.py | `Loop`: open-loop gain, `closed(f)` (H), `error(f)` (1 - H), bandwidth, peaking, crossover, phase margin and the phase-step response |
| model/phasestep.py | `Step` and `response(step, cycles)`: the phase error at each reference edge after a phase step, with the pump switched at the detector's edges; `normalised` and `agreement` for model_agreement, `decay` and `decay_agreement` for model_decay |
| model/estimate.py | the figures of the model bench: trim, linear loop and lock time of each modulus, and the largest DRIFT with which every modulus brackets; `loop_for(params, N)` gives the trimmed `Loop` of a modulus |

| Key | Unit | Source in the model bench |
|---|---|---|
| corner, vdd, temp, rscale, cscale | V, C | the corner |
| reference_hz | Hz | 250 MHz |
| taps.vl, taps.vm, taps.vh | V | operating point of the bias block in the calibration's ring deck |
| taps.source_ohm_at.vl, .vm, .vh | ohm | resistance seen from vctrl into each tap through the bias block's tap regulator and the filter's tap tree, cal_en at 1 (tap source run below) |
| taps.source_ohm | ohm | the largest of the three |
| taps.load_f.vl, .vm, .vh | F | capacitance on vctrl beside C2 in the same run: the ring's four triode PMOS gates behind Rg, the tap switches and the wire loads |
| taps.ladder_ohm, taps.hold_ohm | ohm | source resistance of the tap ladder at vm and of the hold switch, from C1's return to vm (hold path run below) |
| ring.bands | Hz | kicked calibration runs at vl, vm and vh of every band that the bracket chose for N = 14 to 18 |
| ring.law | | how other bands and vctrl are found, as text |
| pump.lsb_a | A | pump DC run at code 64, mean of up and dn at vm over 64 |
| pump.up_down_mismatch | | (dn - up) over their mean at vm |
| filter.r1, filter.c1, filter.c2 | ohm, F | 8 kohm, 22 pF and 0.37 pF times rscale and cscale |
| pfd.window_s | s | feedback early (negative) and late sides of the lock window |
| pfd.reset_s | s | reset pulse |
| drift.temp_coefficient, drift.supply_coefficient | 1/C, 1/V | fractional frequency at a held vctrl |
| controller.gain, controller.drift | | reset values of GAIN and DRIFT |
| startup.time_s, startup.offset_v.vl, .vm, .vh, startup.iref_share | s, V | the bias's taps as offsets from their operating point and iref as a share of it, every 8 ns from reset release to 400 ns past the ready time (Bias start-up) |
| startup.ready_s, startup.settled_s, startup.source | s | bias_rdy's rise and the settling of the taps and iref after reset release, and how they were read |

The ring runs at f(band, vctrl) times 1 + a (T - T0) + b (vdd - vdd0), where a and b are the drift coefficients and T0 and vdd0 the corner's own. Inside a measured band f is the quadratic through its three taps, continued beyond them along the slope at the nearer tap. 1/f of a band that was not measured is linear in the band code at each tap, fitted through the measured bands. The pump's up output sinks icp x LSB x (1 - m/2) from vctrl and dn sources icp x LSB x (1 + m/2), where m is the up and dn mismatch, and the pump is off while cal_en is 1. C2 sits on vctrl, and R1 in series with C1. Between events the pump current is constant, and the charge on both capacitors and their difference, which decays with R1 C1 C2 / (C1 + C2), are solved exactly. While cal_en is 1, C1 is tied to the ladder's vm through the hold switch, so it returns to vm with a time constant of (ladder_ohm + hold_ohm) C1. The taps hang off vm on current sources, so each sits ladder_ohm / (ladder_ohm + hold_ohm) of C1's offset from its own level, and vctrl follows the selected tap through that tap's source resistance with C2 plus its load, both solved exactly between events. The detector is tri-state: the first edge raises up (reference) or dn (feedback), the second raises the other, and both fall reset_s after the second. The lock flop takes the second edge and is set when the phase error (feedback minus reference) lies outside the window. The divider gives a feedback edge on every N-th ring cycle. While cnt_gate is 1 every ring cycle advances the prescaler, and each step from 7 to 0 is a cnt_clk rising edge, whose time is reported. The prescaler holds its state while the gate is closed and is cleared by cnt_clr, which must not come while the gate is open. Each step integrates the ring's phase over 16 substeps of the reference period, split at every detector event and feedback edge. A new Pll starts with vctrl and C1 at vm and a feedback edge on its first reference edge. A cold one (`Pll(params, cold=True)`) starts with vctrl and C1 at 0 V, as the hand-over bench does, and its taps and the pump's current follow the bias's start-up from reset release (Bias start-up below). Each observation carries bias_rdy as it stands on the reference edge that ends the step.

The sequencer follows the controller RTL cycle for cycle. The controls of each model step are the controller's outputs after that step's reference edge, counted from reset release. The reset synchroniser leaves the outputs at their reset values over the first two edges. The bias wait ends on its 25th edge, or later on the first edge that finds bias_rdy high through its two flops, which is the level of two edges before, and that edge starts the first search window. bias_rdy comes from the model's observations, so the sequencer waits, times out and returns to the bias wait exactly as the RTL does. A loss of lock holds C1 at vm for 128 cycles before the bracket. The window timing, the bracket's verdict and the division are those of the Controller section (Sequence), so without a moved band the loop is released after edge 258. lock_sample passes two flops, so the lock counter sees each cycle's sample three edges later, and lock is declared on the edge that brings the 32nd clean sample in a row. lock_us is the time from reset release to that edge, on a cold bias where the parameter file holds its start-up. LOCK_CYCLES reads 3 less, because it leaves out the synchroniser's two edges and the lock edge itself.

The model bench (`python3 benches/modelbench.py`, `make model CORNER=X`) runs the loop bench's pump DC run and calibration functions at its corner: taps, band search at vm, bracket at vl and vh for N = 14 to 18 and all three taps of every bracketed band. It adds a short form of the lock-window sweep, with a 1 ns cycle and the feedback edge 40 to 95 ps early and late in 5 ps steps, where the reset pulse is the mean width of up and dn in the second cycle at zero offset. The tap source comes from one ngspice session with the bias block, the loop filter with cal_en at 1 and the ring at rest on vctrl. For each tap an AC current goes into vctrl, and the resistance and capacitance seen there are read at the frequency where they form their pole (44 to 305 MHz over the corners). Below about 5 MHz the tap regulator adds a slow share to the resistance (4.6 against 3.5 kohm at vl, tt), but it carries little charge. A step from vl to vh on the bias block and filter alone, without the ring, settled with a time constant of 2.1 ns and stood 0.06 mV from vh 14 ns later, where the 5.51 kohm that the AC run gives at vh times C2 alone gives 2.04 ns (schematic design runs at tt on commit 5bd6300). The hold path comes from a run of the bias block and the filter alone, with C1 set 85 mV under vm and cal_en rising with vm selected after 1 ns. An exponential fitted to C1's offset from 80 % down to 10 % of its start gives (ladder_ohm + hold_ohm) C1, and vm's move against C1's offset over the same span gives the ladder's share. It also adds three kicked ring runs of 8 ns, as long as the calibration's, in the band of N = 16 with vctrl held where that band runs at 4 GHz. They run with the whole deck at 0 C and 0.665 V, 105 C and 0.665 V, and 0 C and 0.735 V, and a plane through them gives the drift coefficients. The bench writes `$SIGNOFF_DIR/model_params.json` and then runs the models. It also runs the bias bench's start-up deck at its corner (Bias start-up below). For each modulus the time-stepped model runs the sequence from reset release on the cold bias, and the band that the sequence picks gives the trim as the controller computes it: counts over 32 cycles from the band's frequencies at vl and vh, rounded, and icp = round(G N / (count_vl - count_vh)). The linear loop runs at that code, the measured LSB, the gain of the band at its vctrl of lock, R1, C1 and C2 at the corner's spread and a 2 ns sampling delay. bw_min_mhz, bw_max_mhz and peaking_db are taken over N = 14 to 18 and lock_us is the longest lock time. A modulus that does not trim or lock leaves those four figures unprinted and is counted in model_failures.

Every figure below is a model estimate, from `make -j2 params` on commit a3fba52 (model bench, parameters from schematic block runs). The CPU time is the bench's own `bench cpu` line, with two model benches and other ngspice runs on the machine.

| Corner | Bandwidth, MHz | Peaking, dB | Lock, us | Window, ps | Reset pulse, ps | CPU, s | Of which calibration, s |
|---|---|---|---|---|---|---|---|
| tt | 13.62 to 14.05 | 0.70 | 1.75 | -55 to +55 | 50.4 | 158 | 105 |
| ss | 13.48 to 13.90 | 0.54 | 1.94 | -75 to +75 | 67.4 | 150 | 94 |
| ff | 13.55 to 14.39 | 1.00 | 1.54 | -45 to +45 | 40.7 | 185 | 133 |
| ss_cold | 12.43 to 13.66 | 1.05 | 1.58 | -65 to +60 | 61.3 | 199 | 148 |
| ss_lowrc | 12.64 to 13.14 | 1.04 | 1.42 | -75 to +75 | 67.4 | 180 | 137 |

The model bench run again with `signoff sim` at each corner, on commit 247d207 at tt, ss and ff and on commit cea99d5 at ss_cold and ss_lowrc, gave the same bandwidth, peaking, lock, window and reset pulse as this table, and the same trim codes, jitter and drift span as the sign-off run named under Results. It took 337 to 388 CPU s a corner there, against 150 to 199 s above, with other benches' ngspice runs on six to seven of the eight cores.

The tap sources of the same runs are below. The load beside C2 is 9 to 23 % of C2, so it is kept in the model.

| Corner | Source at vl, kohm | At vm, kohm | At vh, kohm | Load beside C2, fF | Time constant at vh, ns |
|---|---|---|---|---|---|
| tt | 3.46 | 2.00 | 5.51 | 44 to 60 | 2.32 |
| ss | 4.72 | 2.84 | 7.35 | 39 to 49 | 3.58 |
| ff | 2.64 | 1.50 | 4.22 | 51 to 69 | 1.51 |
| ss_cold | 4.11 | 2.66 | 6.13 | 37 to 44 | 2.06 |
| ss_lowrc | 4.40 | 2.83 | 6.35 | 35 to 42 | 2.13 |

The hold path of the same bench, from `make -j2 params` on a clean checkout of commit d2396c5 (schematic runs of the bias block and the filter), is below. Every other figure of the bench is as in the table of commit a3fba52 above, and the trim codes, jitter and drift span are those of the sign-off run under Results. The whole run took 1,401 CPU seconds (`/usr/bin/time`), with two model benches and other work on the machine.

| Corner | Ladder, kohm | Hold switch, kohm | C1's time constant, ns | CPU, s |
|---|---|---|---|---|
| tt | 1.914 | 0.487 | 52.8 | 251 |
| ss | 3.289 | 0.742 | 106.4 | 232 |
| ff | 1.376 | 0.351 | 30.4 | 294 |
| ss_cold | 1.526 | 0.595 | 37.3 | 303 |
| ss_lowrc | 1.816 | 0.671 | 43.8 | 315 |

On commit 1a5a7de, before the tap source was measured and the sequencer followed the RTL, the lock figures were 1.31 to 1.86 us. Most of the rise is the sequencer's. The release moved from cycle 214, counted from the first bias cycle, to edge 258 from reset release, 43 model steps later: one for the synchroniser, 3 in each of the six count windows, and a verdict cycle and 24 division cycles in place of one trim cycle. On the new tt parameter file the earlier sequencer's lock times, each counted as its sequencer counts them, were 22 to 32 cycles shorter for N = 14, 15, 17 and 18, in the same bands (model). With the tap sources measured, the model's vctrl settles well within the 9 cycles before each gate opens at every corner.

The calibration, the loop bench's own, takes most of the bench, and it runs 15 to 18 ring cases at ff, ss_cold and ss_lowrc against 12 and 13 at ss and tt. The tap source session took 0.7 (ss) to 1.8 (ff) CPU seconds, its decks from these runs run again alone. The whole lock-window sweep took 105 s at tt, so the bench runs the short form (16 s), which gave 55 ps on both sides where the whole sweep gave 56 and 54 ps.

#### Seeded bracket

The model bench runs the controller's band search and bracket on the 20 dice of the phases bench, seeds 1 to 20 drawn exactly as that bench and the bias bench draw them (`benches/seedbracket.py`). One operating point of every die's bias block gives its vb and taps. Each die's ring, with its own threshold draw, then runs once with vb held by a source at its own level and vctrl stepped through its own vl, vm and vh in every band of the nominal calibration's table, and the copy without mismatch runs the same steps. The first tap runs 8 ns from the oscillator bench's kick and each later one 2.5 ns, and the frequency is read over the last 1.2 ns of each. A die's frequency at a band and tap is the calibration table (the ring with its bias, buffers and loads) times the die's ratio to the nominal copy there, so the buffers' load and what is left of the settling cancel in the ratio, and the model's band law gives the bands outside the table from the die's scaled table. Each modulus then goes through the controller's arithmetic with the reset DRIFT, and `seed_bracket_failures` counts the dice on which some modulus ends in error 1 (own row seed_bracket, at most 0). `seed_bracket_shift_pct` is the smallest shift of a die's whole frequency, in steps of 0.1 % up to 10 %, that would end its sequence for some modulus in error 1.

In design runs at ff in band 15 (schematic), runs with vb held and runs with each die's bias block in the deck and a 12 ns first tap gave ratios within 0.05 % of each other on five dice. Over the draw band 15's frequency at a die's own taps moved by -2.1 to +2.0 % at ff.

| Corner | Dice with a modulus in error 1 | Least room in the band accepted, counts | seed_bracket_shift_pct | Wall time of the seeded runs, s |
|---|---|---|---|---|
| tt | 0 | 0 (N = 17) | 10.0 | 89 |
| ss | 0 | 0 (N = 18) | 10.0 | 95 |
| ff | 0 | 15 (N = 14) | 3.4 | 134 |
| ss_cold | 0 | 0 (N = 15) | 10.0 | 130 |
| ss_lowrc | 0 | 0 (N = 16) | 10.0 | 114 |

These are from the model bench of the sign-off run named under Results (controller arithmetic on schematic ring runs), whose wall time shared the machine with the other benches. A room of 0 in a band with a neighbour is no risk, because a die whose counts leave it moves to the neighbouring band, which then holds the target well inside its bracket; the shift figure takes that in. At ff N = 14 lies in band 15, the slowest, and there the dice keep 15 to 32 counts of room, a shift of 3.4 to 7.9 %. On the 44 fF bank the same bench counted 6 of 20 dice at ff on which N = 14 found no band (seeds 5, 6, 9, 12, 14 and 16), with 1 count of room on the nominal die (signoff sim of the model bench at ff on commit d2275f7, schematic ring runs).

#### Bias start-up

The model bench runs the bias bench's start-up deck (`benches/biastaps.py`: the bias block with the pump's diode on iref and its supply ramped from 0 V over 1 us) at its corner for 4 us after the ramp, and reset is taken as released at the ramp's end. The bias has no ready output yet, so its ready time is the first time after which vl, vm and vh stay within 1 mV of their operating point and iref within 1 % of it. READY_PROBE in the same file names the node to read in its place once the block has a rdy port. The taps and iref go into the parameter file's start-up section, and the lock runs take a cold Pll, whose bias_rdy rises at the ready time.

| Figure | Meaning |
|---|---|
| bias_ready_ns, bias_settled_ns | the ready time and the settling of the taps and iref, from the end of the ramp |
| bias_wait_ns | the edge that starts the band search less the settling time, the least over N = 14 to 18 (own row bias_wait, at least 0) |
| lock_us | lock from reset release on the cold bias, the longest over N = 14 to 18 |
| lock_settled_bias_us | the same on a Pll that starts with its bias settled and C1 at vm, as lock_us was taken before |
| count_tap_error_mv | the largest distance of vctrl from its tap's settled level at the end of a cycle with the gate open, over N = 14 to 18 |

The bias starts in 45 to 139 ns after the end of a 1 us supply ramp at the five corners (taps within 1 mV, iref within 1 %), because its mirror gate capacitors are small (Cp1 0.5 pF, Cps 0.2 pF) and 4 pF holds the start-up node low until the core runs. The controller's floor of 200 cycles (800 ns) is over twice the slowest of these, which the bias bench's own row bias_floor holds at every corner. The model's bias_rdy is high from the settling of the taps and iref, which comes before the floor everywhere, so the floor sets the start as it does on a die whose bias_rdy is tied high. At ss the model bench gave bias_settled_ns 138.2, bias_wait_ns 669.8, count_tap_error_mv 0.06 and lock_us 2.644 against lock_settled_bias_us 2.612 (`signoff sim signoff/sauqpll.toml model --corner ss` on the merge commit that took the 200-cycle floor, schematic start-up and block runs); the other corners are in the sign-off run named under Results.

Before the faster start and the longer floor, `make biaswait` (commit 91e94cf, parameter files of that time) ran the same cold start with the 25-cycle wait alone. The first counts then ran on taps up to 184 mV off (ss_cold) and the band or the trim code changed at every corner, and with bias_rdy taken from the settling of the slow bias (555 to 1713 ns after the ramp) lock_us reached 3.544 us at ss. The start-up deck and the settled bias's second set of lock runs add about 3 CPU seconds a corner.

#### Model against transistors

The loop bench compares its transistor response to the 40 ps phase step with the edge-timed model of `model/phasestep.py`, run at the figures that the same bench run measures at its corner (`benches/agreement.py`). Each response is the phase error at the detector inputs (feedback edge minus reference edge) at every reference edge from the step's own. It is normalised by taking off its settled error, the mean of its last 32 values, and dividing by its first value less that settled error, so both start at 1 and settle to 0. `agree_pct` is the largest difference of the two normalised responses over the first 20 reference cycles, the step's own included, in percent of the step. The row model_agreement allows 20 %.

The model is the filter of the Model section with a constant ring gain, a tri-state detector whose up and dn both fall one reset pulse after the second edge, and a pump that is constant between edges. It starts at the end of the code ramp, 2 ns before the step, with vctrl and C1 at the free ring's point and the charge that the ramp put into vctrl on C2, and the ring's phase is set so that the first feedback edge falls at the measured first error. Its inputs are below, and none is read from the step's response.

| Input | Source |
|---|---|
| Kvco | slope of the calibration's quadratic through the band's tap frequencies, at the mean vctrl of the free run before the code ramp |
| ring offset | out_i's rate in the loop run from 1 ns to the start of the code ramp, less 4 GHz |
| R1, C1, C2 | 8 kohm, 22 pF and 0.37 pF at the corner's rscale and cscale |
| pump current, mismatch, reset pulse | detector and pump after the code, settled cycles |
| charge before the step | the same run, from the start of the ramp to 1 ns before the step's reference edge |
| extra charge in the first cycles | the same run, each cycle's charge less the settled cycle's, at zero error and as a slope against the error |

At code zero the pump's dac carries no current, so its mirror gates bn and bp stand near the rails, and 2 ns after the ramp, when the step comes, the dn mirror has not settled. The first cycle therefore carries 0.24 to 0.54 fC more up charge than a settled pump would, and a model without it is slow in the first cycles. `benches/pumpstart.py` measures this on the bias, detector and pump alone, with vctrl held at the loop's value by a source and the code ramped as in the loop bench. It runs eight reference cycles twice, with ref and fb together and with fb 40 ps late, and reads the charge into vctrl in each cycle from 1 ns before its reference edge. The settled cycle's charge against the error gives the pump's current, its charge at zero error over that current and the reset pulse gives the mismatch, and the difference from the settled cycle gives each early cycle's extra charge, which the model adds over that cycle's reset overlap. The last two cycles must agree within 1 % of the step's charge. Every node carries a 1 Gohm shunt for the operating point, as in the balance deck. At ff ngspice found none with KLU, and without KLU the run stopped with "timestep too small" on the bias core, so ff ran with 100 Mohm. That shunt on the pump's inner nodes gives ff a mismatch of -25.8 %, which moves the figure by 1.4 points against a mismatch of zero. The figure adds 25 to 26 CPU seconds a corner to the loop bench (`benches/agreement.py` on the saved folders below, timed by /usr/bin/time). KLU is tried first at both shunts, because at ff the run without KLU at 1 Gohm went 18.8 CPU s before it stopped, and the pump run there took 53.7 CPU s in three runs against 26.5 s in two with the same last deck, byte for byte, and the same figures (`signoff sim` at ff on commit 619a2ae and that deck run again with the new order, schematic). At tt and ss_cold the first run succeeded in the same design runs, so there the order changes nothing.

The table is from `python3 benches/agreement.py FOLDER --corner C --out SCRATCH` on commit 82fdb9d, which computes the figure again from a saved loop bench folder, here the `signoff sim signoff/sauqpll.toml loop --corner C` runs on commit bd48830 (schematic transistors against the model at schematic block figures). Those runs drove the pump code from static sources, and the loop bench of 82fdb9d drives it from the controller RTL through d_cosim, with the same 0.5 ns ramp ending at the same point. The loop bench itself printed the same 6.45 % at tt and 10.97 % at ss (`signoff sim` on the static-source tree of bd48830 with the files of this figure added). On commit 82fdb9d itself, with the controller in the loop, the loop bench printed 6.44 % at tt and 10.99 % at ss (`signoff sim`, 957 and 967 CPU seconds for the whole bench), its first errors 40.26 and 40.05 ps against 40.42 and 40.12 ps. ff, ss_cold and ss_lowrc were not run again in the bench.

| Corner | Kvco, GHz/V | Pump, uA | Ring before the ramp, ppm | Reset pulse, ps | Extra first-cycle charge, fC | agree_pct |
|---|---|---|---|---|---|---|
| tt | -13.23 | 8.65 | -226 | 52.9 | -0.49 | 6.45 |
| ss | -9.88 | 9.51 | +30 | 69.4 | -0.52 | 10.97 |
| ff | -13.03 | 10.95 | -254 | 45.6 | -0.43 | 8.47 |
| ss_cold | -9.02 | 17.37 | -344 | 63.6 | -0.54 | 7.51 |
| ss_lowrc | -6.59 | 21.87 | -471 | 69.4 | -0.24 | 5.79 |

Two earlier forms of the model, not committed, were run against the same saved runs. With the pump from the DC sweep at code 64, scaled to the code and taken at vctrl, and the reset pulse read from the loop's settled pulses, the figure was 18.81 % at tt and 14.76 % at ss, and 26.74 % at tt with the ring's rate after the ramp in place of the rate before it. With each leg's current from a run that held it on after the code ramp, as shares of its settled value, and the current of both legs off, it was 10.98 % at tt. The held legs miss the charge that the pulses themselves carry while bn and bp settle.

With the inputs of the table and Kvco scaled alone, a model whose Kvco is 30 % low fails the row at every corner (23.89 % at tt, 28.88 at ss, 24.63 at ff, 24.13 at ss_cold and 23.60 at ss_lowrc). One that is 30 % high does not (13.15, 11.51, 5.47, 7.27 and 9.54 %). Against the model at its measured Kvco, 30 % more gain moves the response by 14.8 % of the step at tt and 15.6 % at ss, under the limit, so the shape of the response cannot catch it. At ff and ss_cold the higher gain agrees better than the measured one, so the model is still a little slow there.

The own row model_decay weighs the loop's gain. From the same two responses as `agree_pct`, the loop bench prints `agree_decay_pct`, the model's decay over the first two reference cycles against the transistors', model / transistors - 1 in percent. The decay is -ln(n2) / 2 a cycle, where n2 is the normalised response at the second reference edge after the step's own. The figure is signed, so a model that decays too slowly reads negative, and the row allows -28 to +28 %. A response that reaches its settled error by the second edge, or a transistor response that moves away from it, stops the bench with an error.

The table below is from `python3 benches/agreement.py FOLDER --corner C --out SCRATCH --record tests/cases/phasestep_C.json` on commit bbf5aa3, on the loop bench folders of the sign-off run on commit 5442fe4 (schematic transistors against the model at schematic block figures). The columns at Kvco 30 % high and low scale the model's Kvco alone on the recorded inputs, with the other inputs and the transistor response unchanged (model). The loop bench of that run printed the same agree_pct but at ss (10.99) and ff (8.36), because the saved form reads the errors from the log at 0.01 ps and takes the end of the code ramp as 2 ns ahead of the first reference edge.

| Corner | agree_pct | Kvco 30 % high | Kvco 30 % low | agree_decay_pct | Kvco 30 % high | Kvco 30 % low |
|---|---|---|---|---|---|---|
| tt | 6.44 | 13.29 | 23.95 | -2.13 | +44.47 | -39.07 |
| ss | 11.00 | 11.52 | 28.92 | -5.60 | +38.03 | -40.43 |
| ff | 8.35 | 5.71 | 24.51 | -20.12 | +15.78 | -50.04 |
| ss_cold | 7.34 | 7.37 | 23.99 | -18.66 | +19.71 | -50.10 |
| ss_lowrc | 5.78 | 9.57 | 23.60 | -6.27 | +35.16 | -43.00 |

The limit of 28 % lies halfway between the measured model's largest deviation, 20.12 % at ff, and the smallest that a Kvco 30 % high gives where the row can catch it, 35.16 % at ss_lowrc, so both sides keep 7 to 8 points. A Kvco 30 % low lies at least 11 points beyond it at every corner. At tt, ss and ss_lowrc the row then fails a Kvco 20 to 25 % high or 17 to 20 % low (model, recorded inputs). At ff and ss_cold the measured model already decays 20.12 and 18.66 % more slowly than the transistors, so a Kvco 30 % high lands at +15.78 and +19.71 % and passes, and the row catches only 39 and 36 % high there, though 7 and 8 % low. That gap stands in `signoff/pending` (agreement_kvco_high). A least-squares fit of the normalised responses over the first 8 cycles puts the transistors at 1.09 (tt), 1.15 (ss), 1.19 (ff), 1.13 (ss_cold) and 1.10 (ss_lowrc) times the model's Kvco, so the model is slow at every corner.

The two cycles were chosen from the windows below, each the decay over the first cycles on the same records (model against schematic, ranges over the five corners). The gap is the smallest deviation that the row must catch, of a Kvco 30 % low at every corner and 30 % high at tt, ss and ss_lowrc, less the measured model's largest deviation. Two cycles leave the widest gap. Over more cycles the model's slow decay grows, and a fit of the decay over the second to seventh edges, which leaves out the first pump pulse, leaves none.

| Window | Measured model, % | Kvco 30 % high, % | Kvco 30 % low, % | Gap, points |
|---|---|---|---|---|
| first cycle | -23.0 to +9.2 | +10.6 to +54.0 | -51.6 to -28.3 | 5.3 |
| first 2 cycles | -20.1 to -2.1 | +15.8 to +44.5 | -50.1 to -39.1 | 15.1 |
| first 3 cycles | -18.6 to -9.1 | +17.1 to +37.3 | -49.0 to -44.1 | 9.7 |
| first 4 cycles | -21.8 to -13.2 | +15.0 to +30.8 | -53.3 to -47.2 | 3.6 |
| first 6 cycles | -54.7 to -13.4 | +10.9 to +27.4 | -74.1 to -46.8 | none |
| fit, second to seventh edge | -54.9 to -11.1 | +9.4 to +31.2 | -74.9 to -45.6 | none |

The first two cycles hold the first pump pulse and its extra charge, so the figure depends on them. 10 % more or less extra charge in the first cycle moves agree_decay_pct by 1.6 (ss_lowrc) to 5.2 points (tt), and 0.2 ps on the transistors' error at the second edge moves it by 1.3 to 1.6 points (model, recorded inputs). Both lie within the margins above. The tests take the five records and check the nominal model against both rows, a Kvco 30 % low failing both at every corner, and a Kvco 30 % high failing model_decay at tt, ss and ss_lowrc and neither row at ff and ss_cold.

#### Controller registers

| Register | Reset value | Source |
|---|---|---|
| GAIN | 285 | 2 pi x 9 MHz x 32 (vh - vl) / (250 MHz x R1 x LSB) at tt, 285.2 (model bench, commit a3fba52, as on commit 1a5a7de); the same figure is 287.8 at ss, 279.2 at ff, 298.1 at ss_cold and 294.5 at ss_lowrc |
| DRIFT | 40 | with it every modulus of 14 to 18 brackets on every die of the seeded draw at the five corners (seed_bracket); on the nominal die every modulus brackets up to 59, at ss, the least of the five corners (model bench on the sign-off run named under Results) |

The drift span is the move of vctrl that the loop needs to hold its frequency while the die goes from any temperature in 0 to 105 C and any supply in 0.665 to 0.735 V to any other, so the margin must leave it on both sides of the target. It is |a| x 105 C + |b| x 0.07 V, times 4 GHz, over the band's gain at its vctrl of lock, and its DRIFT value is 256 times its share of vh - vl.

| Corner | a, ppm/C | b, %/V | Drift span, mV | DRIFT it implies | Largest DRIFT that brackets every modulus | Temperature swing held at DRIFT = 40, C |
|---|---|---|---|---|---|---|
| tt | -1387 | +0.53 | 46.9 | 148 | 85 | 28.5 |
| ss | -2387 | -3.64 | 104.4 | 253 | 59 | 16.8 |
| ff | -648 | +7.11 | 22.7 | 79 | 95 | 57.6 |
| ss_cold | -592 | +3.41 | 32.1 | 111 | 74 | 39.4 |
| ss_lowrc | -637 | +2.10 | 39.8 | 97 | 97 | 44.5 |

The table is from the model bench of the sign-off run named under Results (model estimates from schematic ring and bias runs). At a held vctrl the ring of N = 16 slows by 6.2 to 25.1 % from 0 to 105 C. At tt, ss and ss_cold the whole drift span needs more of the bracket on each side than the bands leave, so the register value holds a smaller swing: with DRIFT = 40 the taps leave room for 16.8 C (ss) to 57.6 C (ff) of drift after calibration. The drift coefficients depend on the runs' length. At tt the kicked ring at 0 C read 4.013, 4.116 and 4.177 GHz after 4, 5 and 8 ns, so they are uncertain by several percent, and b, a few %/V, lies near the resolution of two 8 ns runs.

#### Drift after calibration

The own row drift_hold follows a die that is calibrated at one end of 0 to 105 C and 0.665 to 0.735 V and then moves to another end in lock. At each of the four ends the controller's arithmetic picks the band and trim of every modulus from 14 to 18 on that end's ring and taps, and the loop then holds N x 250 MHz in that band at every end. The figure is the least room of that vctrl from 0.15 V and from the lower of 0.45 V and vb - |Vtp| - 0.1 V, the top of the triode PMOS's useful range as tap_headroom takes it. The taps, vb and |Vtp| come from DC runs at 0 and 105 C, and both supplies take the taps of their temperature. The ring at each end is the corner's band table times 1 + a (T - T0) + b (vdd - vdd0), with b from the runs of N = 16 and a a straight line in the band code through kicked runs of the bands of N = 14, 16 and 18 at 0 and 105 C, because the faster bands drift more. A calibration that ends in an error leaves the figure unprinted.

On the present design the row misses at four corners (model bench, `signoff sim signoff/sauqpll.toml model --corner C` on commit 007eebd, model from schematic ring and bias runs; 272 to 328 CPU s a corner, against 277 to 380 s without the row).

| Corner | drift_hold, mV | Worst case | Top of the triode's range at 0 and 105 C, V | a in the bands run, ppm/C |
|---|---|---|---|---|
| tt | -29.50 | N = 17, calibrated at 105 C, held at 0 C at 0.2911 V | 0.2617, 0.3024 | -1553 to -1122 (bands 4 to 7) |
| ss | -83.18 | N = 18, calibrated at 105 C, held at 0 C at 0.3397 V | 0.2566, 0.2951 | -2348 to -2161 (bands 0 to 2) |
| ff | +6.22 | N = 18, calibrated at 105 C, held at 0 C, 0.735 V at 0.2624 V | 0.2687, 0.3125 | -838 to -384 (bands 11 to 15) |
| ss_cold | -17.39 | N = 18, calibrated at 105 C, held at 0 C, 0.735 V at 0.2942 V | 0.2768, 0.3250 | -755 to -416 (bands 7 to 11) |
| ss_lowrc | -38.25 | N = 18, calibrated at 105 C, held at 0 C, 0.735 V at 0.3151 V | 0.2768, 0.3250 | -898 to -406 (bands 5 to 9) |

With one coefficient from the band of N = 16 alone the same runs gave -21.04, -82.49, +23.89, -4.70 and -27.35 mV (commit 9c713fc). `make tempends CORNER=C` (`benches/tempends.py`) makes the same figure from ring runs alone at 0 and 105 C at the corner's supply: a whole calibration at each end on kicked runs of the oscillator deck, and every picked band again at the other end's taps. It gave -20.84 mV at ss_cold (commit 1b1a995, 455 CPU s), near the model bench's -17.39, and at ss -54.75 mV on the holds that ran (commit 007eebd), while at 0 C N = 15 found no band (error 1): band 3 ends at 3.737 GHz at vh and band 4 starts at 3.774 GHz at vl, so the DRIFT margin leaves neither (schematic).

The ring's drift is mostly not the triode's. `benches/driftcause.py` runs band 1 at ss over vctrl at both ends and the triode PMOS alone for its channel conductance (schematic, commit 1b1a995). At 0.25 V the ring runs at 4.943 GHz at 0 C and 3.973 GHz at 105 C (-19.6 %), while the triode goes from 462 to 534 ohm and Rv, with the fixed 1.2 kohm of Rf, from 333 to 370 ohm. Where Rv is the same at both ends (492 and 483 ohm at 0.30 V, 248 and 245 ohm at 0.20 and 0.15 V) the ring at 105 C is still 15 % slower. About three quarters of the drift at ss therefore come from the followers and the latch, whose mobility falls, and from vb, which falls by 27.5 mV from 0 to 105 C at ss. The taps hold the triode's overdrive vb - vm - |Vtp| near constant (0.152 and 0.176 V at ss), so they follow the PMOS and not the ring. The drift grows with the band's speed and with R and C: at R and C at +20 % every modulus lies in bands 0 to 5, where the ring runs near the limit of its active devices (-24.8 % at N = 16), and at -20 % in bands 5 to 15 (-5.8 to -7.3 %).

At ss the room is bounded at the cold end. vctrl may run from 0.15 V to 0.2566 V there, 107 mV, while the ring needs about 100 mV to hold its frequency from 0 to 105 C. With a tap span of 74 mV and the DRIFT margin of 11.6 mV on each side, the taps leave room for a drift of at most 43 mV even if they sit at the top of the window at 0 C and at its bottom at 105 C, so no tap law alone meets the row at ss. Three designs were tried (doc/failures.rst, Drift after calibration). Taps that hold the triode's Rv at vm put vl at 105 C at 0.105 to 0.110 V, under the pump's compliance. A vb that rises with temperature cut the drift at 0.25 V at ss from -19.6 to -7.8 % and met the row at ss_cold, but lowered vb at 0 C, so at ss three moduli found no band at 0 C. A background step of the ring's frequency in lock holds 2 ps at the detector only for steps under 0.012 % (`python3 benches/trackstep.py`, model), so it needs a fine trim of about eleven bits or a ramp of tens of microseconds a step.

`make drifthold CORNER=C` (`benches/drifthold.py`, not in CI) runs the whole transistor loop of the loop bench at N = 16 at 105 C with the band and trim that the controller's arithmetic picks on ring runs at 0 C, and the reverse, and prints whether each locks by the loop bench's criterion. At ss on commit 1bc066a (schematic, 1,506 CPU s) the calibration at 0 C picked band 3 and code 46, and at 105 C the loop in that band locked with vctrl at 0.1239 V, 26 mV under the pump's compliance, a static offset of +12.42 ps and 0.44 ps of spread over the last 32 cycles, so the pump still holds lock there but with a large offset. The reverse, band 1 and code 34 from 105 C run at 0 C with vctrl near 0.307 V, stopped on the controller shim's time reversal at 9.2 ns of the loop run, as the loop bench did at ss with doubled wire loads, and again at a 2.5 ps step on commit bc62515 on "timestep too small" at 147 ns, whose rerun at 1.875 ps was stopped unfinished.

## Controller

The calibration and lock controller `sauqpll_ctrl` (`rtl/`, SystemVerilog) runs from the 250 MHz reference. rst_n is asserted asynchronously and released through a two-flop synchroniser, and bias_rdy and lock_sample each pass a two-flop synchroniser of their own. The register block keeps its contents through a restart of the sequence, and only rst_n clears it.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | Reference, 250 MHz |
| rst_n | in | 1 | Reset, active low |
| bias_rdy | in | 1 | 1 when the bias's taps and iref have settled, from the bias block |
| band | out | 4 | Capacitor bank code, 0 is the fastest band |
| icp | out | 7 | Charge-pump code, the trim code from the ICP register |
| div_n | out | 5 | Divider modulus, from DIV_N |
| cal_en | out | 1 | Calibration: pump off, R1 and C1 opened, C1 held at vm, vctrl on a tap |
| cal_sel | out | 2 | Tap: 01 vm, 00 vl, 10 vh |
| cnt_gate | out | 1 | Prescaler input open for a count window |
| cnt_clr | out | 1 | Prescaler and wrap counter cleared, only while cnt_gate is low |
| cnt_clk | in | 1 | fvco/8 while the gate is open |
| cnt_lsb | in | 3 | Prescaler state |
| lock_sample | in | 1 | 1 when the last phase error lay outside the detector's lock window |
| reg_addr, reg_write, reg_wdata | in | 4, 1, 16 | Register bus, a write strobe of one cycle |
| reg_rdata | out | 16 | Read data of reg_addr, registered |

### Sequence

From reset release, or from a restart, cal_en is high with vctrl and C1 at vm, and the sequence waits for the bias (state 1). The wait lasts at least BIAS_CYCLES (200) cycles, 800 ns, and ends on the first edge after them on which the synchronised bias_rdy is high. The floor is over twice the slowest settling of the bias's taps and iref after a supply ramp (own row bias_floor), so bias_rdy serves a supply-good or power-on flag of the host and may be tied high. The bias block has no ready output of its own (Design failures, Bias ready flag). The band search then tries bits 8, 4, 2 and 1 from band 0 and keeps a bit while the count at vm over 16 cycles reaches 16 N, which leaves the slowest band that still reaches the target. The bracket counts over 32 cycles at vl and then at vh. The band is accepted when count_vh + margin <= 32 N <= count_vl - margin, with margin = (count_vl - count_vh) DRIFT / 256, so that the supply and temperature drift after lock leaves vctrl between the taps. With DRIFT at its reset value the bracket accepts some band from 2.05 to 8.73 GHz at tt, 1.28 to 5.34 GHz at ss, 3.31 to 13.23 GHz at ff, 2.61 to 10.76 GHz at ss_cold and 2.49 to 8.59 GHz at ss_lowrc (own rows bracket_low and bracket_high on the oscillator bench's band table, schematic, sign-off run named under Results). The ends that bind are band 15 at ff, 0.19 GHz under 3.5 GHz, and band 0 at ss, 0.84 GHz over 4.5 GHz. The seeded dice move a band's frequency at their own taps by about 2 % either way, and the own row seed_bracket counts the dice on which some modulus finds no band (Model, Seeded bracket). Otherwise the band moves by one toward the target (band + 1 when 32 N < count_vh + margin) and the bracket is repeated once. If that fails too, the band search, its bracket and one move are run once more, and then the sequence stops with error 1. The trim code is icp = round(G N / (count_vl - count_vh)) from a sequential divider, and a code outside 16 to 127 stops the sequence with error 2. cal_en then falls, and lock is declared after 32 consecutive clean synchronised samples. Error 3 is set when lock is not reached within 2,000 cycles of the release. In lock, two dirty samples within 16 cycles count a loss in LOSSES and restart the sequence from the bracket, with the band kept as its start. A write to DIV_N, or a 1 written to CTRL bit 0, reruns the whole sequence from the bias wait.

When a loss or a restart ends a release, C1 still holds the lock voltage. The hold switch then ties it to vm, whose tap ladder has a source resistance of a few kohm, so C1 would drag all three taps for tens to hundreds of ns and the first count windows would read them low or high. Every such path therefore starts with a hold (state 7): cal_en is high with vm selected for HOLD_CYCLES (128) reference cycles, and no window starts before it ends. After a loss the hold's last edge starts the bracket at vl. After a restart while released (states 5 and 6), or within a hold, the hold passes to the bias wait with its floor already counted, so with bias_rdy high the search starts one edge later. A restart in any other state goes to the bias wait at once.

The bias wait is bounded. When bias_rdy has not been seen high within BIAS_TIMEOUT (1,000) cycles of the wait's start (4 us), the sequence stops with error 3 and STATUS[7] set, with cal_en high at vm. The limit is five times the floor, and a stop makes the fault visible, where a sequence that went on would calibrate on taps of unknown level. A later rise of bias_rdy does not restart a stopped sequence, and a restart clears STATUS[7]. While the band search, the bracket or the trim runs, a low synchronised bias_rdy ends the count window at once and returns the sequence to the bias wait with its whole floor, and the search follows as after reset. A hold that ends with bias_rdy low passes to the same wait, with its whole floor, and then to a band search in place of the bracket. In states 5 and 6 bias_rdy is not watched, because a bias upset there shows as a loss of lock, whose hold then reads bias_rdy.

A count window starts on the edge that sets its band and tap. The window logic takes the start one edge later and counts 8 cycles to settle, then exactly 16 or 32 cycles of cnt_gate, so the band and tap are held for 9 cycles before the gate opens. cnt_clr is high whenever no window runs, stays high over the first settle cycle and falls after it. The wrap counter runs on cnt_clk and is cleared asynchronously by cnt_clr. The last cnt_clk edge can fall after the gate closes, so the count (8 x wraps + cnt_lsb) is read only after the closing has passed a two-flop synchroniser, on the third reference edge after the gate falls, and cnt_clr rises on that edge. The sequence acts on the count one edge later, on the edge that also starts the next window, so a search window takes 29 cycles and a bracket window 45. After the bracket at vh the tap returns to vm for one cycle before the verdict. When the bracket is not repeated and bias_rdy is high by the end of the floor, the loop is released 256 cycles (1.02 us) after a restart or after the reset synchroniser lets go, which is on edge 258 after reset release: 25 for the bias, 4 x 29 for the search, 2 x 45 for the bracket, one for its verdict and 24 for the division. A restart while released adds the hold and one edge of the bias wait, 104 cycles more than a restart in calibration, and a loss takes 128 + 2 x 45 + 1 + 24 = 243 cycles to the release. lock_sample reaches the lock counter three edges after its cycle, through the two flops of its synchroniser. A repeated bracket adds 91 cycles, which leaves at least 400 cycles of the 750 (3 us) for acquisition when bias_rdy is high by the floor's end. The 3 us of lock_time run from reset release, so a later bias_rdy takes its wait out of the same budget (Model, Bias start-up).

### Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [0] start: a 1 reruns the whole sequence; reads 0 | 0 | write |
| 1 | DIV_N | [4:0] modulus, 8 to 31; a write reruns the whole sequence | 16 | read, write |
| 2 | GAIN | [15:0] G of the trim | 285 | read, write |
| 3 | DRIFT | [7:0] drift span as a share of the bracket span, in 1/256 | 40 | read, write |
| 4 | STATUS | [2:0] state, [3] locked, [5:4] error, [6] busy, [7] error 3 came from the bias wait | 0x41 | read |
| 5 | BAND | [3:0] band in use (the band tried while the search runs) | 0 | read |
| 6 | ICP | [6:0] trim code applied | 0 | read |
| 7 | COUNT_VL | [12:0] count at vl, last bracket | 0 | read |
| 8 | COUNT_VH | [12:0] count at vh, last bracket | 0 | read |
| 9 | LOSSES | [15:0] losses of lock since reset, saturating | 0 | read |
| 10 | LOCK_CYCLES | [15:0] reference edges after the one that starts the sequence (the reset synchroniser's second edge, a restart or a loss) up to the edge that declares lock, that edge left out, saturating | 0 | read |

reg_rdata holds the register that reg_addr named at the previous clock edge, and unused addresses read 0. Writes to read-only registers are ignored, and GAIN and DRIFT take effect at the next bracket and trim.

| STATUS[2:0] | State | | STATUS[5:4] | Error |
|---|---|---|---|---|
| 0 | stopped on an error | | 0 | none |
| 1 | bias wait | | 1 | unreachable band |
| 2 | band search | | 2 | trim outside 16 to 127 |
| 3 | bracket | | 3 | lock timeout, or bias wait timeout with STATUS[7] |
| 4 | trim | | | |
| 5 | released, waiting for lock | | | |
| 6 | locked | | | |
| 7 | hold of C1 at vm | | | |

busy is set in states 1 to 5 and 7. While stopped on an error, cal_en stays high with vctrl and C1 at vm.

The trim holds the loop's unity-gain frequency fc. The code for fc is icp = 2 pi fc N / (R1 |Kvco| LSB), and the bracket gives |Kvco| = (count_vl - count_vh) fref / (32 (vh - vl)), so icp = G N / (count_vl - count_vh) with G = 2 pi fc 32 (vh - vl) / (R1 LSB fref). Because vh - vl is iref times a ladder resistor and the LSB a fixed share of iref, G depends only on fc, fref and a resistor ratio. With fc = 9 MHz, R1 = 8 kohm, vh - vl = 81.16 mV and LSB = 0.2576 uA (loop bench at tt, schematic, commit cd5dd99), G = 285.06, and GAIN resets to 285.

DRIFT resets to 40, the value that the model bench gives (Model, Controller registers), so the bracket keeps 40/256 of its span free on each side of the target.

### Logic bench

`benches/logic.py` (the signoff bench `logic`, or `make logic`) first runs the reset test, an Icarus run that holds rst_n low for four cycles, releases it and prints every output in reset and after the release and reg_rdata at each of the 16 addresses. `unknown_outputs` is the number of X or Z bits among them. It then runs the self-checking cocotb bench (`benches/logic_cases.py`), which closes the RTL around the time-stepped model (`model/timestep.py`) with the parameters of each corner from `tests/cases/model_CORNER.json`. Each reference cycle the bench passes the controller's outputs to the model's step and drives lock_sample 0.2 ns after the reference edge, the cnt_clk edges at the times that the model gives, and cnt_lsb at 3.8 ns. `failures` is the number of cases that fail. Every case is a pass or a miss, and its notes go to stderr.

| Cases | Checked |
|---|---|
| register_defaults | GAIN and DRIFT after reset against the values that every corner's parameter file names |
| lock_CORNER_nN, N = 14 to 18 at the five corners | band: the search's result on the table's frequencies at vm, or its neighbour where the first bracket moves it, with each bracket's verdict judged on the oscillator cycles that the model gave in its windows, trim code from the table's frequencies at vl and vh within one count each, COUNT_VL and COUNT_VH equal to the counts that the model's cnt_clk edges and cnt_lsb give and within one count of the model's own cycles over the windows, lock declared in exactly the cycle that 32 clean samples after the release give, lock under 750 cycles (3 us) from reset release, LOCK_CYCLES, lock kept for 64 cycles |
| unreachable_band | N = 8 or 31 at the first corner where the table reaches neither, error 1 after two band searches |
| bracket_move | at tt, the first DRIFT of 32 to 112 and modulus for which the table surely moves the band found at vm and surely accepts the next: both brackets run, and the lock checks hold at the moved band |
| trim_low, trim_high | GAIN written to 8 and to 65535, error 2 |
| lock_timeout | detector window of 1 fs a side in the model's parameters, so lock_sample stays dirty; error 3 2,000 to 2,003 cycles after release |
| count_known_ss_n14, count_known_ff_n18 | COUNT_VL and COUNT_VH as in the lock cases |
| loss_and_relock | one dirty sample and two 16 cycles apart keep the lock; two 15 cycles apart restart from the bracket with no band search after STATUS has read the hold for exactly 128 cycles with cal_en high at vm and no gate, relock in the same or a neighbouring band, LOSSES = 1 |
| relock_c1_low_ss, relock_c1_high_tt | at N = 18, lock, then a loss with C1 set 85 mV under vm (ss) or 36 mV over it (tt) as the hold starts: the hold as in loss_and_relock, relock in the same band, trim code within 2 % of the first calibration's |
| change_n | DIV_N written from 16 to 18 and back while locked; each reruns the whole sequence and locks at the band and code that the table gives |
| reset_in_sequence | rst_n asserted between two edges during the bracket: outputs take their reset values before the next edge, GAIN and DIV_N reset, then lock |
| bias_ready_late | at tt, bias_rdy first high on edge 300: STATUS reads the bias wait with cal_en high at vm and no gate up to edge 302, the search starts on that edge and its first gate opens 9 edges later, the model's sequencer starts its search and releases the loop on the same edges, and the lock checks hold with the wait added to the limit |
| bias_ready_missing | bias_rdy held low: error 3 with STATUS[7] on edge 1,002 (the wait's 1,000th edge), in the model on the same edge, no gate and cal_en high at vm throughout; a later bias_rdy leaves the stop as it is, and a restart clears STATUS[7] and locks |
| bias_ready_drop | bias_rdy low for 20 edges while a bracket window is open: the window ends and STATUS reads the bias wait two edges after the first low sample, the search starts again 25 edges later as in the model, and the lock checks hold; the same drop in lock keeps the lock with no loss |
| bias_ready_hold | a loss of lock with bias_rdy low for 256 edges from just before it: the hold for exactly 128 cycles, then the bias wait, a band search two edges after bias_rdy is back, and a relock |
| drift_rising_CORNER, drift_falling_CORNER | calibration at one end of 0.665 to 0.735 V and 0 to 105 C, the end that the corner's drift coefficients make slowest or fastest, at the modulus whose lock point lies nearest a tap, then a linear drift to the other end over 20,000 cycles (80 us) and 200 cycles held: lock kept, no loss, vctrl between vl and vh throughout |

Limits are counts of reference cycles, so no case can hang. A case that cannot finish is a miss, and the bench exits with an error only when a simulation cannot run (a missing tool or parameter file, a stopped simulator or a record that cannot be read). `make logic-synth` synthesises the controller with Yosys (`read_slang`, `synth`, `check -assert`) and fails on any latch or warning, apart from the note that abc gives for each purely combinational network. On commit 042a239, with bias_rdy, it gave 2,480 generic cells, 262 of them flip-flops, with no latch and no warning (2,452 and 259 on commit 333d05d).

On commit c83e9ae, with the model's parameter files from `make params` on commit a3fba52, `signoff sim signoff/sauqpll.toml logic` gave unknown_outputs = 0 and failures = 5: 41 of the 46 cases passed, in 39.5 CPU seconds (the bench's own line). Every lock case locked within 482 cycles (1.93 us) of reset release. lock_ss_n18, which missed with the earlier 30 kohm tap source, now stays in band 0 and trims to 34 as the table gives. The five misses stand under logic_bench in `signoff/pending`.

| Case | Miss |
|---|---|
| drift_rising_tt, drift_falling_tt | lock kept and no loss, but vctrl runs from 0.2342 to 0.2752 V and from 0.2174 to 0.1632 V, outside the taps (0.1671 to 0.2483 V) |
| drift_rising_ss, drift_falling_ss | likewise, 0.2567 to 0.3391 V and 0.2342 to 0.1335 V against 0.1679 to 0.2736 V |
| drift_rising_ss_lowrc | likewise, 0.2657 to 0.3043 V against 0.1752 to 0.2809 V |

The drift misses agree with the model bench's own drift spans (Model, Controller registers): at tt, ss and ss_lowrc the whole drift needs more room on each side of the target than DRIFT = 40 leaves. The same five cases missed with DRIFT at 46 and at 63 (the largest values with which every modulus still brackets at ff and at ss), and at 63 lock_ff_n14 ended in error code 1 as well (scratch copies of commit 70c2f35 with the reset value and the parameter files changed together).

On commit f092f7b, with the parameter files of commit d2396c5 that carry the hold path, the same bench gave unknown_outputs = 0, failures = 5 and sequence_failures = 0: 43 of the 48 cases passed in 40 CPU seconds (the bench's own line), and the five drift cases missed with the vctrl spans above. In loss_and_relock STATUS read the hold for 128 cycles, and the loop relocked in band 6 with code 38, 384 cycles after the loss. relock_c1_low_ss and relock_c1_high_tt relocked in the band and with the code of the first calibration (34 at both), with counts within one of the first bracket's. change_n was released 360 cycles after each write, 104 more than after reset.

On commit 39ea629, with bias_rdy and the same parameter files, the bench gave unknown_outputs = 0, failures = 5 and sequence_failures = 0: 47 of the 52 cases passed in 57 CPU seconds, and the same five drift cases missed. bias_ready_late released the loop on edge 533 and locked 643 cycles after reset release, bias_ready_missing stopped with error 3 and STATUS[7] on edge 1,002, bias_ready_drop searched again from edge 181 and released on edge 412, and in bias_ready_hold STATUS read the bias wait after the hold and the search two edges after bias_rdy returned.

In the sign-off run named under Results, with the parameter files of the 48 fF bank unit, the bench gave unknown_outputs = 0, failures = 6 and sequence_failures = 0: 46 of the 52 cases passed. drift_falling_ss_cold joined the five drift misses above, its vctrl falling to 0.1583 V against vl at 0.1733 V, and at ss drift_falling_ss reached 0.1199 V.

`sequence_failures` counts the misses other than the drift cases, and the own row logic_sequence holds it at zero, so a slip in the controller's sequence fails CI while the drift finding stands open. The planted fault ctrl_trim_ceiling (`tests/faults/ctrl_trim_ceiling.patch`) drops the trim's check against 127, and trim_high then misses (sequence_failures = 1 in the sign-off run on commit c84c7c7, where the fault's rerun took 38 CPU seconds).

### Controller layout

`benches/flow.py` (`make flow`) runs the controller through the stock OpenROAD-flow-scripts flow for asap7 in `$FLOW_HOME` on one thread, from synthesis (Yosys with `read_slang`, area mapping) to the extracted final report. The settings are in `flow/config.mk` and the constraints in `flow/constraints.sdc`, in ps and fF as the platform's libraries are. Synthesis maps for the slow library (CORNER = WC), and placement, clock tree and routing repair against the slow and fast libraries together (CORNERS = slow fast, the platform's WC and BC NLDM lists, 0.63 V at 100 C and 0.77 V at 25 C). The flow works in `$SIGNOFF_DIR/orfs` (`build/flow/orfs` when the script is run alone) and leaves its databases and reports there. None of them is committed, and no GDS is written.

| Clock or port | Constraint |
|---|---|
| clk | 4000 ps, 20 ps uncertainty |
| cnt_clk | 1600 ps (4.95 GHz over 8), 20 ps uncertainty |
| reg_addr, reg_write, reg_wdata | input delay 800 ps late, 100 ps early |
| every output | output delay 800 ps late, 0 early, 2 fF load |
| rst_n, bias_rdy, lock_sample, cnt_lsb | 4000 ps bound without clock latency, no hold check |
| cnt_clk to clk, clk to cnt_clk | 4000 ps bound without clock latency, no hold check |

Cells and nets carry a derate of 5 % early and late, every input is driven by a BUFx2 and the hold repair keeps 20 ps of margin. After OpenRCX has extracted the routed design with the platform's rules, the final report sources `flow/figures.tcl`, which writes the worst setup and hold slack at each corner with both corners loaded. The bench prints those, the router's violation count from its metrics (checked against the last count in its log) and the size of the block. A flow that stops, a missing report or parasitics file, an unread line or an infinite slack (no constrained path at a corner) make the bench exit with an error.

The flow is the bench `flow` of the sign-off run, with no corners, since it times the standard cells' own slow and fast libraries. The figures below come from `make flow` on a clean clone of commit f092f7b, with the hold of state 7 in the RTL (routed layout with extracted parasitics, timed by the flow's own OpenSTA). It took 543 CPU seconds (the bench's line), 376 of them in the detailed router, on a machine shared with other runs. The sign-off run on commit 265bf6b (Results) gave the same slacks, violations and cells, in 666 CPU seconds. The release run on commit 5442fe4, before the hold, gave setup slack of 1036.1 ps (slow) and 1327.0 ps (fast), hold slack of 31.9 and 17.8 ps and no violation with 3,219 cells, in 546 CPU seconds, as the first run of the script on commit 11d025b had.

| Figure | Row | Value |
|---|---|---|
| setup_slack_slow_ps | slack_setup_slow | 1036.4 ps |
| hold_slack_slow_ps | slack_hold_slow | 39.5 ps |
| setup_slack_fast_ps | slack_setup_fast | 1327.2 ps |
| hold_slack_fast_ps | slack_hold_fast | 17.6 ps |
| drc_violations | route_violations | 0 |
| synthesis_cells | recorded | 2,625 |
| cells | recorded | 3,209 |
| cell_area_um2 | recorded | 339.8 um2 |
| core_area_um2 | recorded | 765.9 um2 |
| die_area_um2 | recorded | 1017 um2 |
| utilisation_pct | recorded | 44.37 % |

With bias_rdy, `make flow` on commit 91e94cf (whose rtl/ and flow/ are those of commit 042a239) gave setup slack of 1005.4 ps (slow) and 1326.1 ps (fast), hold slack of 37.8 and 18.9 ps and no violation, with 2,609 cells after synthesis and 3,198 in the finished block (339.0 um2 of cells, 44.35 % of the core), in 562 CPU seconds. The table and the counts below are from before bias_rdy.

Synthesis gave 2,625 cells of 311.3 um2, 259 of them flip-flops (DFFASRHQNx1). The finished block is 31.89 um square and holds 3,209 cells without fill: 1,503 gates, 748 inverters, 259 flip-flops, 260 tie cells, 256 tap cells, 150 repair buffers and 33 clock buffers and inverters. 259 of the tie cells hold the unused asynchronous set or reset input of a flip-flop. At both corners the worst setup path is the wrap counter's on cnt_clk, and the worst path of the clk domain runs from COUNT_VH to the band search's bit register with 1103 ps (slow) and 2683 ps (fast) of slack.

![The routed controller](doc/layout.png)

The picture is the flow's own drawing of the finished block (`final_all.webp.png` of its final report), shrunk by `make layout-plot` from a `make flow` run on commit 52417f1, before the hold (whose rtl/ and flow/ are those of commit 5442fe4).

The planted fault ctrl_prescaler_period (`tests/faults/ctrl_prescaler_period.patch`, a `[[fault]]` of the sign-off run) constrains cnt_clk at the oscillator's own period of 200 ps, as if the divide by 8 were left out. In the release run on commit 5442fe4 the flow's rerun on the patched copy gave setup_slack_slow_ps = -361.1 and setup_slack_fast_ps = -71.2, both on the wrap counter, with the hold rows met, in 538 CPU seconds. The first run of the patch, on commit ebf63fc, gave the same slacks.

The fault is now caught by an own test, `make flow-synth`, in place of a rerun of the whole flow. It runs the stock flow's synthesis alone and `flow/synth_slack.tcl`, which loads the mapped netlist with the SDC and both library corners and fails where the setup slack at a corner is negative or no path is constrained. With no placement there is no wire load. On a clean copy of commit 872e3c4 it gave setup slack of 1060.4 ps (slow) and 1330.2 ps (fast) and hold slack of 43.1 and 6.8 ps in 27 CPU seconds, and on the patched copy -339.6 and -69.8 ps, so it printed `synthesis setup slack negative at the slow corner` and failed.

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

In the model bench the same function runs at the band and trim code that the model's sequence gives for N = 16, on the linear loop's own H(f), with the detector's reset pulse from the bench's lock-window sweep in place of the runner's pulse run. Its figures from the sign-off run are under Results.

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

The estimate lies under the 5 ps of the jitter row and the 4 ps of its stretch row at the three corners run. The row itself is judged by the model bench at the five corners (Results). R1's thermal noise through the oscillator gain is the largest source within the loop bandwidth, and the ring takes over above it. Within the ring the follower and the latch give about half the noise and Rg, Rb and the triode PMOS most of the rest (tt: M1 22 %, M2 23 %, Rg 15 %, Mp 15 %, Rb 14 %, Rf 4 %, on bank switches 7 % at 1 MHz).

The checks at tt read the follower output and the supply again at half the kick and the follower output and pg with the kicks 12.382 cycles apart. At half the kick the rms of the output's ISF moved by +4.8 % and its DC part by +1.7 %, and the rms of the supply function's AC part by +7.7 %. With the wider spacing the rms rose by 5.0 % (out) and 5.9 % (pg) and the DC parts by 0.7 % and 6.3 %, so the bench's ISF reads about 5 % low, 0.4 dB of the ring's phase noise.

The DC part of the supply function is not resolved at tt: +6.6 MHz/V against a floor of 22.4 MHz/V, and -7.5 MHz/V against 44.5 MHz/V at half the kick. The oscillator bench's pushing at 4.0 GHz in the sign-off run named under Results corresponds to 19 MHz/V at tt, 114 MHz/V at ss and 285 MHz/V at ff. The kicks read the ring's response within a few cycles with vb held, and pushing reads the settled ring with its bias and buffers, so the two need not agree. At ff the two agree within 4 %, and at ss the kicks give a gain four times that of pushing. The ripple figure is recorded and gates nothing.

The jitter part is aimed at 90 CPU seconds a corner. At ff it took 97 s, because band 13 has three bank switches on, so it needs nine runs of 37 ns (the reference, seven kicked nodes and the supply) where tt and ss need eight and seven.

## Bring-up

The bring-up driver (`bringup/sauqpll_bringup.c` with its header `bringup/sauqpll_bringup.h`) is freestanding C for gcc and needs neither an operating system nor a C library. It reaches the controller's registers (Controller, Registers) only through one access function that the platform supplies. It programs N, starts calibration and polls STATUS until the controller declares lock or an error, or until its poll count runs out.

| Function | Use |
|---|---|
| `void sauqpll_init(struct sauqpll *pll, sauqpll_access_fn access, void *context)` | keeps the platform's access function and the context passed to it |
| `int sauqpll_lock(const struct sauqpll *pll, uint8_t n, uint32_t polls)` | calibrates and locks at modulus n, reading STATUS at most polls times, and returns a code below |
| `uint16_t access(void *context, uint8_t address, uint8_t write, uint16_t data)` | supplied by the platform: one register access, a write of data when write is nonzero, otherwise a read that returns the register |

| Code | Name | Meaning |
|---|---|---|
| 0 | SAUQPLL_OK | locked at n |
| 1 | SAUQPLL_ERR_BAND | the controller's error 1, unreachable band |
| 2 | SAUQPLL_ERR_TRIM | the controller's error 2, trim code outside 16 to 127 |
| 3 | SAUQPLL_ERR_LOCK | the controller's error 3, lock timeout |
| 4 | SAUQPLL_ERR_POLL | no lock and no error within the poll count |
| 5 | SAUQPLL_ERR_MODULUS | n outside the 8 to 31 that DIV_N holds, returned before any access |
| 6 | SAUQPLL_ERR_BIAS | the controller's error 3 with STATUS[7], bias_rdy not seen within the bias wait's timeout |

The driver first reads DIV_N. When it differs from n, the driver writes n, which reruns the sequence; otherwise it writes 1 to CTRL bit 0. Each call therefore recalibrates once, also when the loop is locked at the same N. It then reads STATUS until locked or an error is set. Any other value is no verdict, which includes the 0 that reg_rdata reads while the controller is held in reset. On a verdict the driver reads DIV_N again. A reset of the controller returns DIV_N to 16 and runs the sequence there, so when DIV_N no longer holds n the driver writes n again and polls on within the same count. Otherwise it returns 0 on lock or the controller's error code, and 6 in place of 3 when STATUS[7] is set.

The controller restarts on the edge that takes the write strobe, and reg_rdata is registered from reg_addr, so a STATUS read issued after the write cannot return the lock from before it. The platform must keep that order, and a read must return reg_rdata as it stands after the edge that took its reg_addr. The last verdict comes at most about 3,750 reference cycles after a restart. That is error 3 after a restart while released, whose hold adds 104 cycles, a bias_rdy that rises just before the bias wait's 1,000-cycle timeout, a release that followed the second band search and its moved bracket, about 750 cycles after the end of the bias wait (Controller, Sequence), and 2,000 cycles of acquisition. SAUQPLL_POLLS (4096), the count that the tests pass, covers it where every read takes at least one reference cycle (4 ns). A platform that reads faster must pass a larger count.

`make bringup-lib` compiles the driver with `-std=c11 -O2 -ffreestanding -fno-builtin -fno-stack-protector -fPIC -Wall -Wextra -Wpedantic -Wconversion -Werror` and no -march option into `BRINGUP_OUT` (build/bringup by default). It links the shared object with -nostdlib and fails when the object leaves any symbol undefined, so a call into a library cannot pass.

### Bring-up tests

`make bringup` runs `tests/test_bringup.py`, which `make unit`, and so `make test`, runs with the other unit tests. It builds the shared object with `make bringup-lib` in a temporary folder and loads it with ctypes. It then builds `sauqpll_ctrl` in Icarus and runs the cocotb module `bringup/bringup_cases.py`, which closes the RTL around the time-stepped model with the logic bench's `Bench` class (Logic bench) and each corner's parameter file in `tests/cases`. The driver runs in a cocotb bridge thread. Its access function is a ctypes callback that runs the access on the simulated bus and returns once it has finished in simulation time, a write as its strobe cycle and one more, a read as its address cycle and one more with the address back at STATUS. Every case is a pytest test of its own, and a case that fails is a listed miss. `BRINGUP_DIR=FOLDER` keeps the library, the simulator's logs and the case records.

| Case | Checked |
|---|---|
| lock_CORNER_nN, N = 14 to 18 at the five corners | return 0, cal_en fell after the driver's restart, the lock samples give lock no later than the driver's return and under 750 cycles (3 us) after the restart, DIV_N = N, band, trim code and counts as in the logic bench's lock cases, lock kept for 64 cycles |
| unreachable_band | N = 8 or 31 at the first corner where the table reaches neither: return 1 with STATUS error 1 |
| trim_low | GAIN written to 8 before the call: return 2 with STATUS error 2 |
| lock_timeout | detector window of 1 fs a side in the model's parameters: return 3 with STATUS error 3 |
| bias_timeout | bias_rdy held low: return 6 with STATUS error 3 and STATUS[7] |
| poll_timeout | a count of 64 at tt and N = 17: return 4 after exactly 64 STATUS reads, then a call with the default count locks |
| change_n_locked | locked at N = 14 at tt, then a call at 18 while locked (one DIV_N write, no start bit) and another at 18 (the start bit alone): each locks after a new release and passes the lock checks |
| reset_in_calibration | N = 18 at tt, rst_n held low for three cycles from the first STATUS read that shows the bracket: the sequence locks at 16, the driver writes DIV_N again (two writes in the call) and returns 0 locked at 18 |

Further tests run the same library against a register block written in Python, outside the simulator: n of 0, 7, 32 and 255 returns 5 with no access, a STATUS of 0 returns 4 after exactly the count, N already in place takes the start bit alone, each controller error is returned after one poll, and a reset before the verdict leads to a second DIV_N write. One more test holds the header's register addresses, codes and SAUQPLL_POLLS against those of the tests.

`make bringup` on commit 8c3b2eb, whose parameter files are those of the 48 fF bank unit, passed all 44 tests (9.9 s by pytest's count), and so did the same tests in the sign-off run named under Results. Every case passed, in RTL simulation in Icarus around the time-stepped model. The table gives band, trim code and the cycles from the driver's restart to lock at each corner, from the case records of that run with `BRINGUP_DIR` set. The driver read STATUS 241 to 327 times in these calls, at two reference cycles a read.

| Corner | N = 14 | N = 15 | N = 16 | N = 17 | N = 18 |
|---|---|---|---|---|---|
| tt | 6, 35, 596 | 6, 38, 553 | 5, 36, 571 | 5, 38, 596 | 4, 35, 575 |
| ss | 2, 35, 601 | 2, 37, 640 | 1, 34, 610 | 1, 36, 577 | 0, 34, 654 |
| ff | 15, 38, 510 | 14, 40, 482 | 12, 38, 512 | 11, 38, 521 | 10, 38, 516 |
| ss_cold | 10, 60, 498 | 9, 61, 534 | 8, 60, 516 | 7, 59, 523 | 7, 62, 608 |
| ss_lowrc | 8, 51, 511 | 7, 51, 535 | 6, 50, 529 | 6, 53, 501 | 5, 51, 523 |

unreachable_band ran at ss with N = 31 and returned 1 after 308 polls, trim_low returned 2 after 216, lock_timeout 3 after 1,216 and bias_timeout 6 after 501. In reset_in_calibration the reset fell 325 cycles after the first release, and the call took 694 polls in all. The driver has been run only as an x86-64 shared object from gcc 12.4 under ctypes, not on a target processor or bus.
