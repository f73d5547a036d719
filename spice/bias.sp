.subckt bias iref vb vl vm vh vdd vss

* beta multiplier, 4.9 uA a branch
Mn1 n1 n1 vss vss nmos_lvt nfin=16 l=200n      ; weak inversion at 0.3 uA a fin, long for low dibl
Mn2 p1 n1 ns vss nmos_lvt nfin=128 l=200n      ; eight times mn1, sets the ptat drop on rs
Rs ns vss {15.5k*rscale}
Mp1 p1 p1 vdd vdd pmos_lvt nfin=32 l=200n      ; wide and long so p1 leaves mn2 0.25 v at 0.665 v
Mp2 n1 p1 vdd vdd pmos_lvt nfin=32 l=200n      ; matches mp1

* start-up
Msu1 su vr vdd vdd pmos_lvt nfin=1 l=100n      ; pull-up that turns itself off once vr is up
Msu2 su n1 vss vss nmos_lvt nfin=2 l=20n       ; holds su low once n1 is up
Msu3 p1 su n1 vss nmos_lvt nfin=1 l=20n        ; kicks current from p1 into n1

* charge-pump reference, twice the branch current
Mout iref n1 vss vss nmos_lvt nfin=32 l=200n   ; same length as mn1 so the 2:1 ratio holds

* vb regulator: vr settles at two nmos gate-source drops
Mfeed vr p1 vdd vdd pmos_lvt nfin=128 l=200n   ; four branch currents, enough in triode at ss
Mb vr vr t vss nmos_lvt nfin=1 l=60n           ; upper vgs of vb; fewer fins raise vb
Mc t n1 vss vss nmos_lvt nfin=10 l=200n        ; 0.63 of the branch through mb
Ma d t vss vss nmos_lvt nfin=2 l=60n           ; lower vgs of vb and the error amplifier
Mib d p1 vdd vdd pmos_lvt nfin=16 l=200n       ; half the branch current into ma
Msh vss d vr vdd pmos_lvt nfin=4 l=60n         ; shunt that takes the spare feed current
Cd d vss {200f*cscale}

* vb is filtered from vr; 5k keeps the dc shift small that the ring pumps into
* vb through its gate resistors
Rf vr vb {5k*rscale}
Cvb vb vss {2p*cscale}

* tap ladder, span of iref times rh, top at vr less a pmos vsg multiplied by (1 + r2/r1)
Mpd vh g vr vdd pmos_lvt nfin=9 l=40n          ; same length as the oscillator's triode pmos
R1 vr g {200k*rscale}
R2 g vh {54k*rscale}
Rh vh vm {15k*rscale}
Rl vm vl {15k*rscale}
Mlad vl n1 vss vss nmos_lvt nfin=16 l=200n     ; branch current, saturated down to vl of 0.15 v

Cwn1 n1 vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwns ns vss {0.15f*wscale}
Cwsu su vss {0.15f*wscale}
Cwt t vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwvr vr vss {0.15f*wscale}
Cwvb vb vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwvh vh vss {0.15f*wscale}
Cwvm vm vss {0.15f*wscale}
Cwvl vl vss {0.15f*wscale}
Cwir iref vss {0.15f*wscale}
.ends bias
