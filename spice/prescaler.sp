.subckt prescaler clk gate clr cnt_clk lsb0 lsb1 lsb2 vdd vss

* local clock for the gate flop
Mka ckb clk vdd vdd pmos_lvt nfin=2 l=20n     ; with the nor, the three clock fins of cntload
Mkb ckb clk vss vss nmos_lvt nfin=2 l=20n     ; with the nor, the three clock fins of cntload
Mkc ck ckb vdd vdd pmos_lvt nfin=1 l=20n      ; light load
Mkd ck ckb vss vss nmos_lvt nfin=1 l=20n      ; light load

* gate flop, static, sampled on the rising clk edge; hold high parks the clock
Mga ga gate vdd vdd pmos_lvt nfin=1 l=20n     ; input, open while clk low
Mgb gm ck ga vdd pmos_lvt nfin=1 l=20n        ; input, open while clk low
Mgc gm ckb gc vss nmos_lvt nfin=1 l=20n       ; input, open while clk low
Mgd gc gate vss vss nmos_lvt nfin=1 l=20n     ; input, open while clk low
Mge gmb gm vdd vdd pmos_lvt nfin=1 l=20n      ; master
Mgf gmb gm vss vss nmos_lvt nfin=1 l=20n      ; master
Mgg gd gmb vdd vdd pmos_lvt nfin=1 l=20n      ; master keeper, while clk high
Mgh gm ckb gd vdd pmos_lvt nfin=1 l=20n       ; master keeper, while clk high
Mgi gm ck ge vss nmos_lvt nfin=1 l=20n        ; master keeper, while clk high
Mgj ge gmb vss vss nmos_lvt nfin=1 l=20n      ; master keeper, while clk high
Mgk gs ck gmb vss nmos_lvt nfin=1 l=20n       ; slave pass gate, open while clk high
Mgl gs ckb gmb vdd pmos_lvt nfin=1 l=20n      ; slave pass gate, open while clk high
Mgm hold gs vdd vdd pmos_lvt nfin=2 l=20n     ; drives the nor
Mgn hold gs vss vss nmos_lvt nfin=2 l=20n     ; drives the nor
Mgo gf hold vdd vdd pmos_lvt nfin=1 l=20n     ; slave keeper, while clk low
Mgp gs ck gf vdd pmos_lvt nfin=1 l=20n        ; slave keeper, while clk low
Mgq gs ckb gg vss nmos_lvt nfin=1 l=20n       ; slave keeper, while clk low
Mgr gg hold vss vss nmos_lvt nfin=1 l=20n     ; slave keeper, while clk low

* gated clock c0, parked high. hold moves only while clk is high, so c0
* gets no runt pulse as long as clk to hold stays under half a cycle
Mna cb clk na vdd pmos_lvt nfin=1 l=20n       ; nor, clk on the inner pmos
Mnb na hold vdd vdd pmos_lvt nfin=1 l=20n     ; nor
Mnc cb clk vss vss nmos_lvt nfin=1 l=20n      ; nor
Mnd cb hold vss vss nmos_lvt nfin=1 l=20n     ; nor
Mne c0 cb vdd vdd pmos_lvt nfin=2 l=20n       ; drives the first stage
Mnf c0 cb vss vss nmos_lvt nfin=2 l=20n       ; drives the first stage
Mng c0b c0 vdd vdd pmos_lvt nfin=2 l=20n      ; drives the first stage
Mnh c0b c0 vss vss nmos_lvt nfin=2 l=20n      ; drives the first stage

* toggle t0, static master-slave on the rising edge of c0
Mt0a m0 c0b s0 vss nmos_lvt nfin=1 l=20n      ; master pass gate, open while c0 low
Mt0b m0 c0 s0 vdd pmos_lvt nfin=1 l=20n       ; master pass gate, open while c0 low
Mt0c mb0 m0 vdd vdd pmos_lvt nfin=1 l=20n     ; master
Mt0d mb0 m0 vss vss nmos_lvt nfin=1 l=20n     ; master
Mt0e t0d mb0 vdd vdd pmos_lvt nfin=1 l=20n    ; master keeper, while c0 high
Mt0f m0 c0b t0d vdd pmos_lvt nfin=1 l=20n     ; master keeper, while c0 high
Mt0g m0 c0 t0e vss nmos_lvt nfin=1 l=20n      ; master keeper, while c0 high
Mt0h t0e mb0 vss vss nmos_lvt nfin=1 l=20n    ; master keeper, while c0 high
Mt0i m0 clr vss vss nmos_lvt nfin=1 l=20n     ; clear, outdrives the keeper while c0 is parked high
Mt0j s0 c0 mb0 vss nmos_lvt nfin=1 l=20n      ; slave pass gate, open while c0 high
Mt0k s0 c0b mb0 vdd pmos_lvt nfin=1 l=20n     ; slave pass gate, open while c0 high
Mt0l sb0 s0 vdd vdd pmos_lvt nfin=1 l=20n     ; slave
Mt0m sb0 s0 vss vss nmos_lvt nfin=1 l=20n     ; slave
Mt0n t0f sb0 vdd vdd pmos_lvt nfin=1 l=20n    ; slave keeper, while c0 low
Mt0o s0 c0 t0f vdd pmos_lvt nfin=1 l=20n      ; slave keeper, while c0 low
Mt0p s0 c0b t0g vss nmos_lvt nfin=1 l=20n     ; slave keeper, while c0 low
Mt0q t0g sb0 vss vss nmos_lvt nfin=1 l=20n    ; slave keeper, while c0 low
Mt0r a0 sb0 vdd vdd pmos_lvt nfin=1 l=20n     ; copy of s0, clocks t1
Mt0s a0 sb0 vss vss nmos_lvt nfin=1 l=20n     ; copy of s0, clocks t1

* toggle t1, static, on the rising edge of a0 (lsb0 falling)
Mt1a m1 sb0 s1 vss nmos_lvt nfin=1 l=20n      ; master pass gate, open while a0 low
Mt1b m1 a0 s1 vdd pmos_lvt nfin=1 l=20n       ; master pass gate, open while a0 low
Mt1c mb1 m1 vdd vdd pmos_lvt nfin=1 l=20n     ; master
Mt1d mb1 m1 vss vss nmos_lvt nfin=1 l=20n     ; master
Mt1e t1d mb1 vdd vdd pmos_lvt nfin=1 l=20n    ; master keeper, while a0 high
Mt1f m1 sb0 t1d vdd pmos_lvt nfin=1 l=20n     ; master keeper, while a0 high
Mt1g m1 a0 t1e vss nmos_lvt nfin=1 l=20n      ; master keeper, while a0 high
Mt1h t1e mb1 vss vss nmos_lvt nfin=1 l=20n    ; master keeper, while a0 high
Mt1i m1 clr vss vss nmos_lvt nfin=1 l=20n     ; clear; a0 is high once t0 is clear
Mt1j s1 a0 mb1 vss nmos_lvt nfin=1 l=20n      ; slave pass gate, open while a0 high
Mt1k s1 sb0 mb1 vdd pmos_lvt nfin=1 l=20n     ; slave pass gate, open while a0 high
Mt1l sb1 s1 vdd vdd pmos_lvt nfin=1 l=20n     ; slave
Mt1m sb1 s1 vss vss nmos_lvt nfin=1 l=20n     ; slave
Mt1n t1f sb1 vdd vdd pmos_lvt nfin=1 l=20n    ; slave keeper, while a0 low
Mt1o s1 a0 t1f vdd pmos_lvt nfin=1 l=20n      ; slave keeper, while a0 low
Mt1p s1 sb0 t1g vss nmos_lvt nfin=1 l=20n     ; slave keeper, while a0 low
Mt1q t1g sb1 vss vss nmos_lvt nfin=1 l=20n    ; slave keeper, while a0 low

* toggle t2, static, on the rising edge of s1 (lsb1 falling)
Mt2a m2 sb1 s2 vss nmos_lvt nfin=1 l=20n      ; master pass gate, open while s1 low
Mt2b m2 s1 s2 vdd pmos_lvt nfin=1 l=20n       ; master pass gate, open while s1 low
Mt2c mb2 m2 vdd vdd pmos_lvt nfin=1 l=20n     ; master
Mt2d mb2 m2 vss vss nmos_lvt nfin=1 l=20n     ; master
Mt2e t2d mb2 vdd vdd pmos_lvt nfin=1 l=20n    ; master keeper, while s1 high
Mt2f m2 sb1 t2d vdd pmos_lvt nfin=1 l=20n     ; master keeper, while s1 high
Mt2g m2 s1 t2e vss nmos_lvt nfin=1 l=20n      ; master keeper, while s1 high
Mt2h t2e mb2 vss vss nmos_lvt nfin=1 l=20n    ; master keeper, while s1 high
Mt2i m2 clr vss vss nmos_lvt nfin=1 l=20n     ; clear; s1 is high once t1 is clear
Mt2j s2 s1 mb2 vss nmos_lvt nfin=1 l=20n      ; slave pass gate, open while s1 high
Mt2k s2 sb1 mb2 vdd pmos_lvt nfin=1 l=20n     ; slave pass gate, open while s1 high
Mt2l sb2 s2 vdd vdd pmos_lvt nfin=1 l=20n     ; slave
Mt2m sb2 s2 vss vss nmos_lvt nfin=1 l=20n     ; slave
Mt2n t2f sb2 vdd vdd pmos_lvt nfin=1 l=20n    ; slave keeper, while s1 low
Mt2o s2 s1 t2f vdd pmos_lvt nfin=1 l=20n      ; slave keeper, while s1 low
Mt2p s2 sb1 t2g vss nmos_lvt nfin=1 l=20n     ; slave keeper, while s1 low
Mt2q t2g sb2 vss vss nmos_lvt nfin=1 l=20n    ; slave keeper, while s1 low

* count bits are the complements of s0 to s2, so the ripple counts up
Mo0p lsb0 a0 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo0n lsb0 a0 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo1p lsb1 s1 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo1n lsb1 s1 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo2p lsb2 s2 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo2n lsb2 s2 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo3p cnt_clk lsb2 vdd vdd pmos_lvt nfin=2 l=20n  ; rises on the wrap from 7 to 0
Mo3n cnt_clk lsb2 vss vss nmos_lvt nfin=2 l=20n  ; counter clock driver

Cw01 ckb vss {0.15f*wscale}
Cw02 ck vss {0.15f*wscale}
Cw03 ga vss {0.15f*wscale}
Cw04 gc vss {0.15f*wscale}
Cw05 gm vss {0.15f*wscale}
Cw06 gmb vss {0.15f*wscale}
Cw07 gd vss {0.15f*wscale}
Cw08 ge vss {0.15f*wscale}
Cw09 gs vss {0.15f*wscale}
Cw10 gf vss {0.15f*wscale}
Cw11 gg vss {0.15f*wscale}
Cw12 hold vss {0.15f*wscale}
Cw13 cb vss {0.15f*wscale}
Cw14 na vss {0.15f*wscale}
Cw15 c0 vss {0.15f*wscale}
Cw16 c0b vss {0.15f*wscale}
Cw17 m0 vss {0.15f*wscale}
Cw18 mb0 vss {0.15f*wscale}
Cw19 t0d vss {0.15f*wscale}
Cw20 t0e vss {0.15f*wscale}
Cw21 s0 vss {0.15f*wscale}
Cw22 sb0 vss {0.15f*wscale}
Cw23 t0f vss {0.15f*wscale}
Cw24 t0g vss {0.15f*wscale}
Cw25 a0 vss {0.15f*wscale}
Cw26 m1 vss {0.15f*wscale}
Cw27 mb1 vss {0.15f*wscale}
Cw28 t1d vss {0.15f*wscale}
Cw29 t1e vss {0.15f*wscale}
Cw30 s1 vss {0.15f*wscale}
Cw31 sb1 vss {0.15f*wscale}
Cw32 t1f vss {0.15f*wscale}
Cw33 t1g vss {0.15f*wscale}
Cw35 m2 vss {0.15f*wscale}
Cw36 mb2 vss {0.15f*wscale}
Cw37 t2d vss {0.15f*wscale}
Cw38 t2e vss {0.15f*wscale}
Cw39 s2 vss {0.15f*wscale}
Cw40 sb2 vss {0.15f*wscale}
Cw41 t2f vss {0.15f*wscale}
Cw42 t2g vss {0.15f*wscale}
Cw44 lsb0 vss {0.15f*wscale}
Cw45 lsb1 vss {0.15f*wscale}
Cw46 lsb2 vss {0.15f*wscale}
Cw47 cnt_clk vss {0.15f*wscale}
.ends prescaler
