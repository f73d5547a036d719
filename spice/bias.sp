.subckt bias iref vb vl vm vh vdd vss

* beta multiplier, supplied from vb
* densities 64 to 1 (eight in fins, eight in current) give a ptat drop of about
* 110 mv, so an offset in the pair moves the current by less than 1 % a mv.
* every pmos mirror below carries about 120 mv on a source resistor and every
* nmos one about 60 mv, which divides its offset by (n ut + that drop) in place
* of n ut.
Mn1 n1 n1 vss vss nmos_lvt nfin=1024 l=200n    ; eight branch currents, the pair sets the offset of the ptat drop
Mn2 p1 n1 ns vss nmos_lvt nfin=8192 l=200n     ; eight times mn1 at an eighth of its current
Rs ns vss {53.6k*rscale}
Mp1 p1 p1 a1 vdd pmos_lvt nfin=512 l=200n      ; one branch, about 2 ua
Rp1 vb a1 {58k*rscale}
Mp2 n1 p1 a2 vdd pmos_lvt nfin=4096 l=200n     ; eight branches
Rp2 vb a2 {7.25k*rscale}
* the mirrors' gates hang on p1 behind their source resistors, so without cp1
* p1 lags vb by tens of ns, a step of vb comes back through r and the vb loop
* rings. cp1 holds p1 to vb at the regulator's frequencies. at 2 pF it also
* held p1 back for hundreds of ns after a supply ramp.
Cp1 vb p1 {0.5p*cscale}

* nmos reference with the same source drop
Mpx nx p1 ax vdd pmos_lvt nfin=512 l=200n      ; one branch
Rpx vb ax {58k*rscale}
Mnd nx nx bx vss nmos_lvt nfin=512 l=200n      ; one branch
Rnd bx vss {29k*rscale}

* feed reference, a copy of the feed at the feed's own drain-source voltage
* the feeds work in triode with 35 to 100 mV across them, where a plain diode
* mirror lets their current follow vdd. mc2 holds z at vb, so mpr sees the
* feed's vsd and pf sets the feed current whatever the supply.
Mpf pf nx bpf vss nmos_lvt nfin=2048 l=200n    ; four branch currents
Rpf bpf vss {7.25k*rscale}
Mpr z pf vdd vdd pmos_lvt nfin=128 l=200n      ; matches the feed fin for fin
Mc2 pf gc z vdd pmos_lvt nfin=256 l=1000n      ; long cascode that pins z to vb
Mgcd gc gc vb vdd pmos_lvt nfin=256 l=1000n    ; matches mc2, so gc sits one vsg under vb
Mgc gc nx bgc vss nmos_lvt nfin=2048 l=200n    ; four branch currents
Rgc bgc vss {7.25k*rscale}

* start-up
* sk rests low until the core runs, so mkvb lifts vb and mkn1 kicks the core
Msup sk pf vdd vdd pmos_lvt nfin=128 l=200n    ; four feed-reference currents, well over msdn, pull sk to vdd once the core runs
Msdn sk vdd vss vss nmos_lvt nfin=1 l=1000n    ; weak pull-down of about 2 uA
Mkvb vb sk vdd vdd pmos_lvt nfin=24 l=40n      ; lifts vb from zero past the shunt, which the starved comparator turns on
Mkn1 n1 sk vb vdd pmos_lvt nfin=1 l=200n       ; kicks current into n1
* near 0.4 v of supply msup outruns msdn before the core runs, so sk followed
* the ramp and the lifter stayed off at ss and 105 c. csk holds sk low until
* the core's current charges it.
Csk sk vss {4p*cscale}

* charge-pump reference
Mout iref nx bo vss nmos_lvt nfin=2304 l=200n  ; 4.5 branch currents, about 9 uA at tt
Ro bo vss {6.44k*rscale}

* vb shunt regulator, vb = r + i(rp) rp + (1 + r2/r1) vsg(mq)
* r and the drop on rp are ptat and the weak-inversion vsg of mq falls with
* temperature, so vb stays within a few mV from 0 to 105 c. the pmos element
* spreads least over process among the devices of the kit.
Mfeed vb pf vdd vdd pmos_lvt nfin=1920 l=200n  ; sixty branch currents, over a third of them spare for the shunt
Mir r p1 ar vdd pmos_lvt nfin=1024 l=200n      ; two branches into rr
Rir vb ar {29k*rscale}
Rr r vss {48.04k*rscale}
Mis rs p1 as vdd pmos_lvt nfin=1024 l=200n     ; tail of the comparator, two branch currents
Ris vb as {29k*rscale}
Mm vss r rs vdd pmos_lvt nfin=256 l=150n        ; follower from r, so t is held at r and not at a threshold
Ma d t rs vdd pmos_lvt nfin=256 l=150n         ; matches mm; a wider pair loads d and slows the shunt after the ring starts
Mil d nx bil vss nmos_lvt nfin=256 l=200n      ; load of ma, about one branch at twice the density, so its drain slows d less
Ril bil vss {20.5k*rscale}
Mcl d rs vb vdd pmos_lvt nfin=1 l=3000n        ; turns the shunt off while a low vb starves the tail
Rp vb u {1.416k*rscale}
R1 u gq {12.5k*rscale}
R2 gq t {12.28k*rscale}
Mq t gq u vdd pmos_lvt nfin=512 l=40n          ; about 40 na a fin, weak inversion for the largest temperature slope
Mc t nx bc vss nmos_lvt nfin=8192 l=200n       ; sixteen branches down the chain
Rc bc vss {1.81k*rscale}
Msh vss d vb vdd pmos_lvt nfin=12 l=20n        ; shunt, its source on vb gives the loop a direct path; at 24 fins d rose over rs at 105 c

* the ring returns about 320 fC into vb through its gate resistors when it
* starts. vb is the regulator output itself, with no filter resistor, and cvb
* is its dominant pole, so d carries no compensation cap. 48 pF holds vb within
* about 1.5 mV of its level from 3 ns after the ring starts.
Cvb vb vss {48p*cscale}
* the chain to t and the large drains on it lag vb by several ns, so cff carries
* fast steps of vb to ma
Cff vb t {1p*cscale}

* tap supply, held at vb by a comparator with a mirror load on two equal dividers
* the dividers bring both inputs down to the level of r, where the comparator's
* tail has room at ss and 0 c.
Mfeeds vs pf vdd vdd pmos_lvt nfin=2048 l=200n ; ladder, comparator and mirrors, with the shunt's share spare
Rda vb ra {360k*rscale}
Rdb ra vss {240k*rscale}
Rsa vs sa {360k*rscale}
Rsb sa vss {240k*rscale}
Miss rss ps ass vdd pmos_lvt nfin=1024 l=200n  ; two branches, fed from vs to spare the vb feed
Riss vs ass {29k*rscale}
Mms es ra rss vdd pmos_lvt nfin=2048 l=150n    ; input from vb's divider
Mas ds sa rss vdd pmos_lvt nfin=2048 l=150n    ; matches mms
Mies es es bies vss nmos_lvt nfin=512 l=200n   ; mirror load, so mas and mms see the same drain voltage
Ries bies vss {29k*rscale}
Mils ds es bils vss nmos_lvt nfin=512 l=200n   ; matches mies
Rils bils vss {29k*rscale}
Mcls ds rss vs vdd pmos_lvt nfin=1 l=3000n     ; matches mcl
Mshs vss ds vs vdd pmos_lvt nfin=12 l=20n      ; shunt, as msh, so ds sits low enough to keep mas saturated
Cvs vs vss {2p*cscale}
Cffs vs sa {150f*cscale}

* tap ladder, span of eight branch currents on rh and 24 on rl
* vm sits a pmos vsg times (1 + rt2/rt1) and a ptat drop on rt2 under vs, so
* the taps follow vb - |vtp| and move down with temperature as the span grows
Mpd vm g vs vdd pmos_lvt nfin=180 l=40n         ; same length and current density as the oscillator's triode pmos
Rt1 vs g {172k*rscale}
Mgx g ps agx vdd pmos_lvt nfin=512 l=200n      ; one branch into rt2 for the ptat drop
Rgx vs agx {58k*rscale}
Rt2 g vm {48k*rscale}
Mpsd ps ps aps vdd pmos_lvt nfin=512 l=200n    ; diode on vs, so the ladder's pmos are referred to their own source
Rpsd vs aps {58k*rscale}
Cps vs ps {0.2p*cscale}
Mps ps nx bps vss nmos_lvt nfin=512 l=200n     ; one branch current
Rps bps vss {29k*rscale}
Mtop vh ps atop vdd pmos_lvt nfin=4096 l=200n  ; eight branch currents, rh about three times rl so vm stays centred
Rtop vs atop {7.25k*rscale}
Rh vh vm {2.55k*rscale}
Rl vm vl {0.795k*rscale}
Mpl nl ps al vdd pmos_lvt nfin=4096 l=200n     ; eight branches into mld
Rpl vs al {7.25k*rscale}
Mld nl nl cl vss nmos_lvt nfin=1024 l=200n     ; diode of mlad, 30 mv on its source resistor, so mlad keeps its saturation at vl of 0.15 v
Rld cl vss {1.83k*rscale}
Mlad vl nl cla vss nmos_lvt nfin=3072 l=200n   ; 24 branch currents, three times mld
Rlad cla vss {0.61k*rscale}

Cwn1 n1 vss {0.15f*wscale}
Cwp1 p1 vss {0.15f*wscale}
Cwns ns vss {0.15f*wscale}
Cwa1 a1 vss {0.15f*wscale}
Cwa2 a2 vss {0.15f*wscale}
Cwnx nx vss {0.15f*wscale}
Cwax ax vss {0.15f*wscale}
Cwbx bx vss {0.15f*wscale}
Cwpf pf vss {0.15f*wscale}
Cwbpf bpf vss {0.15f*wscale}
Cwz z vss {0.15f*wscale}
Cwgc gc vss {0.15f*wscale}
Cwbgc bgc vss {0.15f*wscale}
Cwsk sk vss {0.15f*wscale}
Cwbo bo vss {0.15f*wscale}
Cwr r vss {0.15f*wscale}
Cwar ar vss {0.15f*wscale}
Cwrs rs vss {0.15f*wscale}
Cwas as vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwbil bil vss {0.15f*wscale}
Cwu u vss {0.15f*wscale}
Cwgq gq vss {0.15f*wscale}
Cwt t vss {0.15f*wscale}
Cwbc bc vss {0.15f*wscale}
Cwvb vb vss {0.15f*wscale}
Cwvs vs vss {0.15f*wscale}
Cwra ra vss {0.15f*wscale}
Cwsa sa vss {0.15f*wscale}
Cwrss rss vss {0.15f*wscale}
Cwass ass vss {0.15f*wscale}
Cwds ds vss {0.15f*wscale}
Cwes es vss {0.15f*wscale}
Cwbies bies vss {0.15f*wscale}
Cwbils bils vss {0.15f*wscale}
Cwg g vss {0.15f*wscale}
Cwagx agx vss {0.15f*wscale}
Cwps ps vss {0.15f*wscale}
Cwaps aps vss {0.15f*wscale}
Cwbps bps vss {0.15f*wscale}
Cwatop atop vss {0.15f*wscale}
Cwal al vss {0.15f*wscale}
Cwnl nl vss {0.15f*wscale}
Cwcl cl vss {0.15f*wscale}
Cwcla cla vss {0.15f*wscale}
Cwvh vh vss {0.15f*wscale}
Cwvm vm vss {0.15f*wscale}
Cwvl vl vss {0.15f*wscale}
Cwir iref vss {0.15f*wscale}
.ends bias
