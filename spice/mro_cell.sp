.subckt mro_cell inbuf inlat out vb vctrl b0 b1 b2 b3 vdd vss

* every impedance is an eighth of the first cut's (fins and capacitors x8,
* resistors /8), so the frequencies hold and the quadrature error from each
* device's threshold mismatch falls by the square root of eight

* phase-shift network
Cc inbuf x {1280f*cscale}                     ; large against the bank, so little of the phase is lost
Rf x g {1k*rscale}                            ; high, so the pmos sets rv and every band tunes over the 80 mV tap window
Mp x pg g vdd pmos_lvt nfin=96 l=40n          ; triode part of rv, dominant at ss and 0 c too
Rg vctrl pg {625*rscale}                      ; keeps the pmos gate capacitance off vctrl at the oscillation frequency
Rb g vb {388*rscale}                          ; sets the follower gate to vb and shunts rv
Cg g out {480f*cscale}                        ; bootstrap for phase lag; more slows the fastest band at ss

* follower and latch
M1 vdd g out vss nmos_lvt nfin=960 l=20n      ; drain at vdd, so the supply reaches the phase only through its output resistance
M2 out inlat vss vss nmos_lvt nfin=672 l=20n  ; 0.7 of m1, so the slowest band starts from rest at ss with low r and c

* band bank on the follower gate, binary, band 0 fastest
* the bank forms the phase-shift rc with rv, so every band keeps its share of
* tuning. on the output it left the slow bands limited by gm, with little
* tuning and no start-up at ss. the bits swing with the supply, so the
* switches are wide enough that their resistance barely moves the frequency.
* 48 ff a unit puts band 15 at vh near 3.2 ghz at ff, so that 3.5 ghz lies
* above the bracket's margin there on every seeded die
Cb0 g s0 {48f*cscale}
Ms0 s0 b0 vss vss nmos_lvt nfin=44 l=20n      ; one fin per 1.09 ff in every branch, the same time constant
Cb1 g s1 {96f*cscale}
Ms1 s1 b1 vss vss nmos_lvt nfin=88 l=20n
Cb2 g s2 {192f*cscale}
Ms2 s2 b2 vss vss nmos_lvt nfin=176 l=20n
Cb3 g s3 {384f*cscale}
Ms3 s3 b3 vss vss nmos_lvt nfin=352 l=20n

Cwx x vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwp pg vss {0.15f*wscale}
Cwo out vss {0.15f*wscale}
Cw0 s0 vss {0.15f*wscale}
Cw1 s1 vss {0.15f*wscale}
Cw2 s2 vss {0.15f*wscale}
Cw3 s3 vss {0.15f*wscale}
.ends mro_cell
