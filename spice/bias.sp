.subckt bias iref vb vl vm vh vdd vss

* beta multiplier, 2.3 uA a branch, supplied from vb
Mn1 n1 n1 vss vss nmos_lvt nfin=32 l=200n      ; 70 nA a fin, deep weak inversion so the ptat drop on rs holds at low r
Mn2 p1 n1 ns vss nmos_lvt nfin=256 l=200n      ; eight times mn1
Rs ns vss {31k*rscale}
Mp1 p1 p1 vb vdd pmos_lvt nfin=32 l=200n       ; sources on vb, so iref and the reference see the regulated rail
Mp2 n1 p1 vb vdd pmos_lvt nfin=32 l=200n       ; matches mp1

* feed reference, a copy of the feed at the feed's own drain-source voltage
* the feeds work in triode with 35 to 100 mV across them, where a plain diode
* mirror lets their current follow vdd. mc2 holds z at vb, so mpr sees the
* feed's vsd and pf sets the feed current whatever the supply.
Mpf pf n1 vss vss nmos_lvt nfin=32 l=200n      ; one branch current
Mpr z pf vdd vdd pmos_lvt nfin=32 l=200n       ; matches the feed fin for fin
Mc2 pf gc z vdd pmos_lvt nfin=64 l=1000n       ; long cascode that pins z to vb
Mgcd gc gc vb vdd pmos_lvt nfin=64 l=1000n     ; matches mc2, so gc sits one vsg under vb
Mgc gc n1 vss vss nmos_lvt nfin=32 l=200n      ; one branch current

* start-up
* sk rests low until the core runs, so mkvb lifts vb and mkn1 kicks the core
Msup sk pf vdd vdd pmos_lvt nfin=128 l=200n    ; four branch currents, well over msdn, pull sk to vdd once the core runs
Msdn sk vdd vss vss nmos_lvt nfin=1 l=1000n    ; weak pull-down of about 2 uA
Mkvb vb sk vdd vdd pmos_lvt nfin=2 l=40n       ; lifts vb from zero
Mkn1 n1 sk vb vdd pmos_lvt nfin=1 l=200n       ; kicks current into n1

* charge-pump reference
Mout iref n1 vss vss nmos_lvt nfin=144 l=200n  ; 4.5 branch currents, about 9 uA at tt

* vb shunt regulator, vb = r + i(rp) rp + (1 + r2/r1) vsg(mq)
* r and the drop on rp are ptat and the weak-inversion vsg of mq falls with
* temperature, so vb stays within a few mV from 0 to 105 c. the pmos element
* spreads least over process among the devices of the kit.
Mfeed vb pf vdd vdd pmos_lvt nfin=960 l=200n   ; thirty branch currents, so cvb charges within 1 us at start-up at ss (twenty took 1.08 us)
Mir r p1 vb vdd pmos_lvt nfin=16 l=200n        ; half a branch into rr
Rr r vss {169k*rscale}
Mis rs p1 vb vdd pmos_lvt nfin=64 l=200n       ; tail of the comparator, two branch currents
Mm vss r rs vdd pmos_lvt nfin=16 l=150n        ; follower from r, so t is held at r and not at a threshold
Ma d t rs vdd pmos_lvt nfin=16 l=150n          ; matches mm, error amplifier
Mil d n1 vss vss nmos_lvt nfin=32 l=200n       ; load of ma, one branch
Mcl d rs vb vdd pmos_lvt nfin=1 l=200n         ; turns the shunt off while a low vb starves the tail
Rp vb u {76k*rscale}
R1 u gq {400k*rscale}
R2 gq t {410k*rscale}
Mq t gq u vdd pmos_lvt nfin=16 l=40n           ; 70 nA a fin, weak inversion for the largest temperature slope
Mc t n1 vss vss nmos_lvt nfin=16 l=200n        ; half a branch down the chain
Msh vss d vb vdd pmos_lvt nfin=12 l=20n        ; shunt, its source on vb gives the loop a direct path; at a fifth of the feed's fins dvb/dvdd reached 0.03

* the ring returns about 320 fC into vb through its gate resistors when it
* starts. vb is the regulator output itself, with no filter resistor, and cvb
* is its dominant pole, so d carries no compensation cap. 48 pF holds vb within
* about 1.3 mV of its level from 3 ns after the ring starts.
Cvb vb vss {48p*cscale}
* the chain to t alone lags vb by about 4 ns, so cff carries fast steps of vb to ma
Cff vb t {150f*cscale}

* tap supply, a copy of the vb loop with its own comparator on the same r
Mfeeds vs pf vdd vdd pmos_lvt nfin=1344 l=200n ; ladder, comparator and chain with a quarter spare
Miss rss ps vs vdd pmos_lvt nfin=64 l=200n     ; matches mis, fed from vs to spare the vb feed
Mms vss r rss vdd pmos_lvt nfin=16 l=150n      ; matches mm
Mas ds ts rss vdd pmos_lvt nfin=16 l=150n      ; matches ma
Mils ds n1 vss vss nmos_lvt nfin=32 l=200n     ; matches mil
Mcls ds rss vs vdd pmos_lvt nfin=1 l=200n      ; matches mcl
Rps vs us {76k*rscale}
R1s us gqs {400k*rscale}
R2s gqs ts {410k*rscale}
Mqs ts gqs us vdd pmos_lvt nfin=16 l=40n       ; matches mq
Mcs ts n1 vss vss nmos_lvt nfin=16 l=200n      ; matches mc
Mshs vss ds vs vdd pmos_lvt nfin=32 l=20n      ; shunt, sized for the spare ladder feed
Cvs vs vss {2p*cscale}

* tap ladder, span of eight branch currents on rh and 24 on rl
* vm sits a pmos vsg times (1 + rt2/rt1) and a ptat drop on rt2 under vs, so
* the taps follow vb - |vtp| and move down with temperature as the span grows
Mpd vm g vs vdd pmos_lvt nfin=180 l=40n         ; same length and current density as the oscillator's triode pmos
Rt1 vs g {200k*rscale}
Mgx g ps vs vdd pmos_lvt nfin=18 l=200n        ; about half a branch into rt2 for the ptat drop
Rt2 g vm {71k*rscale}
Mpsd ps ps vs vdd pmos_lvt nfin=32 l=200n      ; diode on vs, so mtop is referred to its own source
Mps ps n1 vss vss nmos_lvt nfin=32 l=200n      ; one branch current
Mtop vh ps vs vdd pmos_lvt nfin=256 l=200n     ; eight branch currents, rh is three times rl so vm stays centred
Rh vh vm {2.55k*rscale}
Rl vm vl {0.85k*rscale}
Mlad vl n1 vss vss nmos_lvt nfin=768 l=200n    ; 24 branch currents, saturated down to vl of 0.15 v

Cwn1 n1 vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwns ns vss {0.15f*wscale}
Cwpf pf vss {0.15f*wscale}
Cwz z vss {0.15f*wscale}
Cwgc gc vss {0.15f*wscale}
Cwsk sk vss {0.15f*wscale}
Cwr r vss {0.15f*wscale}
Cwrs rs vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwu u vss {0.15f*wscale}
Cwgq gq vss {0.15f*wscale}
Cwt t vss {0.15f*wscale}
Cwvb vb vss {0.15f*wscale}
Cwvs vs vss {0.15f*wscale}
Cwrss rss vss {0.15f*wscale}
Cwds ds vss {0.15f*wscale}
Cwus us vss {0.15f*wscale}
Cwgqs gqs vss {0.15f*wscale}
Cwts ts vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwps ps vss {0.15f*wscale}
Cwvh vh vss {0.15f*wscale}
Cwvm vm vss {0.15f*wscale}
Cwvl vl vss {0.15f*wscale}
Cwir iref vss {0.15f*wscale}
.ends bias

