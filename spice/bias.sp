.subckt bias iref vb vl vm vh vdd vss

* beta multiplier, 4.9 uA a branch
Mn1 n1 n1 vss vss nmos_lvt nfin=16 l=200n      ; weak inversion at 0.3 uA a fin, long for low dibl
Mn2 p1 n1 ns vss nmos_lvt nfin=128 l=200n      ; eight times mn1, sets the ptat drop on rs
Rs ns vss {15.5k*rscale}
Mp1 p1 p1 vdd vdd pmos_lvt nfin=32 l=200n      ; wide and long so p1 leaves mn2 0.25 v at 0.665 v
Mp2 n1 p1 vdd vdd pmos_lvt nfin=32 l=200n      ; matches mp1

* start-up
Msu1 su vb vdd vdd pmos_lvt nfin=1 l=100n      ; pull-up that turns itself off once vb is up
Msu2 su n1 vss vss nmos_lvt nfin=2 l=20n       ; holds su low once n1 is up
Msu3 p1 su n1 vss nmos_lvt nfin=1 l=20n        ; kicks current from p1 into n1

* charge-pump reference, twice the branch current
Mout iref n1 vss vss nmos_lvt nfin=32 l=200n   ; same length as mn1 so the 2:1 ratio holds

* vb shunt regulator, vb = vgs(ma) + 1.51 vgs(mb)
* the weak-inversion ma and the stronger mb multiplied by rb1/rb2 are mixed so
* that vb falls about 15 mV at ss and 5 mV at ff against tt
Mfeed vb p1 vdd vdd pmos_lvt nfin=128 l=200n   ; four branch currents, weak inversion so 19 mV of headroom still passes half
Mb vb gb t vss nmos_lvt nfin=1 l=20n           ; strong inversion term of vb
Rb1 vb gb {204k*rscale}
Rb2 gb t {400k*rscale}
Mc t n1 vss vss nmos_lvt nfin=10 l=200n        ; 0.63 of the branch through mb
Ma d t vss vss nmos_lvt nfin=32 l=20n          ; weak inversion term of vb and the error amplifier
Mib d p1 vdd vdd pmos_lvt nfin=64 l=200n       ; two branch currents into ma for its gm
Msh vss d vb vdd pmos_lvt nfin=8 l=20n         ; shunt that takes the spare feed current

* the ring returns about 40 fC into vb through its gate resistors when it
* starts. vb is the regulator output itself, with no filter resistor, and cvb
* is its dominant pole, so d carries no compensation cap and the loop clears
* the charge within 2 ns.
Cvb vb vss {4p*cscale}

* tap supply, a copy of the vb loop that carries mpd
Mfeeds vs p1 vdd vdd pmos_lvt nfin=1024 l=200n ; ladder, r1 branch and chain at 19 mV of headroom
Mbs vs gbs ts vss nmos_lvt nfin=1 l=20n        ; matches mb
Rbs1 vs gbs {204k*rscale}
Rbs2 gbs ts {400k*rscale}
Mcs ts n1 vss vss nmos_lvt nfin=10 l=200n      ; matches mc
Mas ds ts vss vss nmos_lvt nfin=32 l=20n       ; matches ma
Mibs ds p1 vdd vdd pmos_lvt nfin=64 l=200n     ; matches mib
Mshs vss ds vs vdd pmos_lvt nfin=16 l=20n      ; shunt, sized for the spare ladder feed
Cvs vs vss {2p*cscale}

* tap ladder, span of iref times 3 rl, vm at vs less a pmos vsg multiplied by (1 + r2/r1)
* vm rather than vh is held, so the ptat growth of the span splits between vl and vh
Mpd vm g vs vdd pmos_lvt nfin=90 l=40n         ; same length and current density as the oscillator's triode pmos
R1 vs g {200k*rscale}
R2 g vm {113k*rscale}
Mtop vh p1 vdd vdd pmos_lvt nfin=160 l=200n    ; five branch currents, rh is three times rl so vm stays centred
Rh vh vm {2.8k*rscale}
Rl vm vl {1k*rscale}
Mlad vl n1 vss vss nmos_lvt nfin=240 l=200n    ; fifteen branch currents, saturated down to vl of 0.15 v

Cwn1 n1 vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwns ns vss {0.15f*wscale}
Cwsu su vss {0.15f*wscale}
Cwgb gb vss {0.15f*wscale}
Cwt t vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwvb vb vss {0.15f*wscale}
Cwvs vs vss {0.15f*wscale}
Cwgbs gbs vss {0.15f*wscale}
Cwts ts vss {0.15f*wscale}
Cwds ds vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwvh vh vss {0.15f*wscale}
Cwvm vm vss {0.15f*wscale}
Cwvl vl vss {0.15f*wscale}
Cwir iref vss {0.15f*wscale}
.ends bias
