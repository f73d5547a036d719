.subckt prescaler clk gate clr cnt_clk lsb0 lsb1 lsb2 vdd vss

* gate enable, sampled on the rising clk edge
Mga ga gate vdd vdd pmos_lvt nfin=1 l=20n     ; input stage
Mgb gx clk ga vdd pmos_lvt nfin=1 l=20n       ; input stage, open while clk low
Mgc gx gate vss vss nmos_lvt nfin=1 l=20n     ; input stage
Mgd gp clk vdd vdd pmos_lvt nfin=1 l=20n      ; precharge
Mge gp gx gm vss nmos_lvt nfin=1 l=20n        ; evaluate
Mgf gm clk vss vss nmos_lvt nfin=1 l=20n      ; evaluate
Mgg hold gp vdd vdd pmos_lvt nfin=1 l=20n     ; output stage, high parks the clock
Mgh hold clk gn vss nmos_lvt nfin=1 l=20n     ; output stage
Mgi gn gp vss vss nmos_lvt nfin=1 l=20n       ; output stage

* gated clock, parked high
Mna cb clk na vdd pmos_lvt nfin=1 l=20n       ; nor, clk on the inner pmos
Mnb na hold vdd vdd pmos_lvt nfin=1 l=20n     ; nor
Mnc cb clk vss vss nmos_lvt nfin=1 l=20n      ; nor
Mnd cb hold vss vss nmos_lvt nfin=1 l=20n     ; nor
Mne c0 cb vdd vdd pmos_lvt nfin=2 l=20n       ; drives four clock gates
Mnf c0 cb vss vss nmos_lvt nfin=2 l=20n       ; drives four clock gates

* toggle t0, tspc, rising edge of c0
Mt0a t0a s0 vdd vdd pmos_lvt nfin=1 l=20n    ; input stage
Mt0b t0x c0 t0a vdd pmos_lvt nfin=1 l=20n    ; input stage, open while clock low
Mt0c t0x s0 vss vss nmos_lvt nfin=1 l=20n     ; input stage
Mt0d t0p c0 vdd vdd pmos_lvt nfin=1 l=20n     ; precharge
Mt0e t0p t0x t0m vss nmos_lvt nfin=1 l=20n   ; evaluate
Mt0f t0m c0 vss vss nmos_lvt nfin=1 l=20n     ; evaluate
Mt0g s0 t0p vdd vdd pmos_lvt nfin=1 l=20n     ; output stage, also pulls up on clear
Mt0h s0 c0 t0n vss nmos_lvt nfin=1 l=20n     ; output stage
Mt0i t0n t0p vss vss nmos_lvt nfin=1 l=20n    ; output stage
Mt0j t0p clr vss vss nmos_lvt nfin=1 l=20n     ; clear, only while the clock is parked high

* toggle t1, tspc, rising edge of s0
Mt1a t1a s1 vdd vdd pmos_lvt nfin=1 l=20n    ; input stage
Mt1b t1x s0 t1a vdd pmos_lvt nfin=1 l=20n    ; input stage, open while clock low
Mt1c t1x s1 vss vss nmos_lvt nfin=1 l=20n     ; input stage
Mt1d t1p s0 vdd vdd pmos_lvt nfin=1 l=20n     ; precharge
Mt1e t1p t1x t1m vss nmos_lvt nfin=1 l=20n   ; evaluate
Mt1f t1m s0 vss vss nmos_lvt nfin=1 l=20n     ; evaluate
Mt1g s1 t1p vdd vdd pmos_lvt nfin=1 l=20n     ; output stage, also pulls up on clear
Mt1h s1 s0 t1n vss nmos_lvt nfin=1 l=20n     ; output stage
Mt1i t1n t1p vss vss nmos_lvt nfin=1 l=20n    ; output stage
Mt1j t1p clr vss vss nmos_lvt nfin=1 l=20n     ; clear, only while the clock is parked high

* toggle t2, tspc, rising edge of s1
Mt2a t2a s2 vdd vdd pmos_lvt nfin=1 l=20n    ; input stage
Mt2b t2x s1 t2a vdd pmos_lvt nfin=1 l=20n    ; input stage, open while clock low
Mt2c t2x s2 vss vss nmos_lvt nfin=1 l=20n     ; input stage
Mt2d t2p s1 vdd vdd pmos_lvt nfin=1 l=20n     ; precharge
Mt2e t2p t2x t2m vss nmos_lvt nfin=1 l=20n   ; evaluate
Mt2f t2m s1 vss vss nmos_lvt nfin=1 l=20n     ; evaluate
Mt2g s2 t2p vdd vdd pmos_lvt nfin=1 l=20n     ; output stage, also pulls up on clear
Mt2h s2 s1 t2n vss nmos_lvt nfin=1 l=20n     ; output stage
Mt2i t2n t2p vss vss nmos_lvt nfin=1 l=20n    ; output stage
Mt2j t2p clr vss vss nmos_lvt nfin=1 l=20n     ; clear, only while the clock is parked high

* count bits are the complements, so the ripple counts up
Mo0p lsb0 s0 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo0n lsb0 s0 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo1p lsb1 s1 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo1n lsb1 s1 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo2p lsb2 s2 vdd vdd pmos_lvt nfin=1 l=20n   ; readout
Mo2n lsb2 s2 vss vss nmos_lvt nfin=1 l=20n   ; readout
Mo3p cnt_clk lsb2 vdd vdd pmos_lvt nfin=2 l=20n  ; rises on the wrap from 7 to 0
Mo3n cnt_clk lsb2 vss vss nmos_lvt nfin=2 l=20n  ; counter clock driver

Cw01 ga vss {0.15f*wscale}
Cw02 gx vss {0.15f*wscale}
Cw03 gp vss {0.15f*wscale}
Cw04 gm vss {0.15f*wscale}
Cw05 gn vss {0.15f*wscale}
Cw06 hold vss {0.15f*wscale}
Cw07 cb vss {0.15f*wscale}
Cw08 na vss {0.15f*wscale}
Cw09 c0 vss {0.15f*wscale}
Cw10 t0a vss {0.15f*wscale}
Cw11 t0x vss {0.15f*wscale}
Cw12 t0p vss {0.15f*wscale}
Cw13 t0m vss {0.15f*wscale}
Cw14 t0n vss {0.15f*wscale}
Cw15 s0 vss {0.15f*wscale}
Cw16 t1a vss {0.15f*wscale}
Cw17 t1x vss {0.15f*wscale}
Cw18 t1p vss {0.15f*wscale}
Cw19 t1m vss {0.15f*wscale}
Cw20 t1n vss {0.15f*wscale}
Cw21 s1 vss {0.15f*wscale}
Cw22 t2a vss {0.15f*wscale}
Cw23 t2x vss {0.15f*wscale}
Cw24 t2p vss {0.15f*wscale}
Cw25 t2m vss {0.15f*wscale}
Cw26 t2n vss {0.15f*wscale}
Cw27 s2 vss {0.15f*wscale}
Cw28 lsb0 vss {0.15f*wscale}
Cw29 lsb1 vss {0.15f*wscale}
Cw30 lsb2 vss {0.15f*wscale}
Cw31 cnt_clk vss {0.15f*wscale}
.ends prescaler
