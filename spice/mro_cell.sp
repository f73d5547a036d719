.subckt mro_cell inbuf inlat out vb vctrl b0 b1 b2 b3 vdd vss

* phase-shift network
* cc passes the previous phase to the follower gate; large against cg so the
* network attenuates little
Cc inbuf x {160f*cscale}
* rf in parallel with the triode pmos makes rv; rf bounds rv, so the ring
* still starts at vl with the pmos fully on
Rf x g {5k*rscale}
* 8 fins at twice the minimum length: a tenth of the follower, so its
* capacitance barely loads the previous stage
Mp x pg g vdd pmos_lvt nfin=8 l=40n
* rg isolates the pmos gate capacitance from vctrl at the oscillation frequency
Rg vctrl pg {5k*rscale}
* rb sets the follower gate to vb and shunts rv, so it sets the tuning of every
* band. 3.1k holds kvco at 4.5 GHz at ss under 6.2 GHz/V and still gives the
* tuning that the band steps need at ss and 0 C, where the taps are narrowest.
Rb g vb {3.1k*rscale}
* bootstrap capacitor in place of the large gate-source capacitance that a
* planar follower would have; without it the ring has too little phase lag to start
Cg g out {80f*cscale}

* follower and latch
* m1 drain at vdd: the supply reaches the phase only through its output resistance
* 80 fins keep gm over the 140 fF of bank so the slowest band still starts at vl at ss
M1 vdd g out vss nmos_lvt nfin=80 l=20n
* latch half as strong as the follower (r = 0.5) for reliable start-up
M2 out inlat vss vss nmos_lvt nfin=40 l=20n

* band bank, binary, 9 fF unit, band 0 fastest
* the codes span about 3.5 to 1 at vl, which covers the rc spread between ss
* and ff. one switch fin per 4.5 fF on purpose: the switch resistance shrinks
* the steps of the fast bands, where the ring runs highest, and evens out the
* steps across the codes.
Cb0 out s0 {9f*cscale}
Ms0 s0 b0 vss vss nmos_lvt nfin=2 l=20n
Cb1 out s1 {18f*cscale}
Ms1 s1 b1 vss vss nmos_lvt nfin=4 l=20n
Cb2 out s2 {36f*cscale}
Ms2 s2 b2 vss vss nmos_lvt nfin=8 l=20n
Cb3 out s3 {72f*cscale}
Ms3 s3 b3 vss vss nmos_lvt nfin=16 l=20n
* fixed load lowers the slowest band at ff, at the cost of the fastest at ss
Cfix out vss {4f*cscale}

* wire load
Cwx x vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwp pg vss {0.15f*wscale}
Cwo out vss {0.15f*wscale}
Cw0 s0 vss {0.15f*wscale}
Cw1 s1 vss {0.15f*wscale}
Cw2 s2 vss {0.15f*wscale}
Cw3 s3 vss {0.15f*wscale}
.ends mro_cell
