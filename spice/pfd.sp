.subckt pfd ref fb up dn lock_sample vdd vss

* ref flop
Mua ua ref vdd vdd pmos_lvt nfin=1 l=20n    ; arm while ref low
Mub ux rst ua vdd pmos_lvt nfin=1 l=20n     ; and reset released
Muc ux rst vss vss nmos_lvt nfin=1 l=20n    ; disarm on reset
Mud uy ux vdd vdd pmos_lvt nfin=2 l=20n     ; clear up when disarmed
Mue uy ref uf vss nmos_lvt nfin=2 l=20n     ; ref edge sets up
Muf uf ux vss vss nmos_lvt nfin=2 l=20n     ; only when armed
Mug up uy vdd vdd pmos_lvt nfin=2 l=20n     ; up driver, cp switch and gates
Muh up uy vss vss nmos_lvt nfin=2 l=20n     ; up driver

* fb flop
Mda da fb vdd vdd pmos_lvt nfin=1 l=20n     ; arm while fb low
Mdb dx rst da vdd pmos_lvt nfin=1 l=20n     ; and reset released
Mdc dx rst vss vss nmos_lvt nfin=1 l=20n    ; disarm on reset
Mdd dy dx vdd vdd pmos_lvt nfin=2 l=20n     ; clear dn when disarmed
Mde dy fb df vss nmos_lvt nfin=2 l=20n      ; fb edge sets dn
Mdf df dx vss vss nmos_lvt nfin=2 l=20n     ; only when armed
Mdg dn dy vdd vdd pmos_lvt nfin=2 l=20n     ; dn driver, cp switch and gates
Mdh dn dy vss vss nmos_lvt nfin=2 l=20n     ; dn driver

* reset and, then delay
Mna both up vdd vdd pmos_lvt nfin=1 l=20n   ; nand, min size
Mnb both dn vdd vdd pmos_lvt nfin=1 l=20n   ; nand, min size
Mnc both up nn vss nmos_lvt nfin=1 l=20n    ; nand stack, up on top
Mnd nn dn vss vss nmos_lvt nfin=1 l=20n     ; nand stack
Mnc2 both dn nn2 vss nmos_lvt nfin=1 l=20n  ; mirrored stack, reset alike for either edge last
Mnd2 nn2 up vss vss nmos_lvt nfin=1 l=20n   ; mirrored stack
Mne sync both vdd vdd pmos_lvt nfin=1 l=20n ; and, also clocks the lock flop
Mnf sync both vss vss nmos_lvt nfin=1 l=20n ; and
Mr1p r1 sync vdd vdd pmos_lvt nfin=1 l=20n ; reset delay
Mr1n r1 sync vss vss nmos_lvt nfin=1 l=20n ; reset delay
Mr2p r2 r1 vdd vdd pmos_lvt nfin=1 l=20n   ; reset delay
Mr2n r2 r1 vss vss nmos_lvt nfin=1 l=20n   ; reset delay
Mr3p r3 r2 vdd vdd pmos_lvt nfin=1 l=20n   ; reset delay
Mr3n r3 r2 vss vss nmos_lvt nfin=1 l=20n   ; reset delay
Mr4p rst r3 vdd vdd pmos_lvt nfin=2 l=20n   ; drives both flops
Mr4n rst r3 vss vss nmos_lvt nfin=2 l=20n   ; drives both flops

* first edge, delayed by the lock window
Moa early uy vdd vdd pmos_lvt nfin=1 l=20n  ; nand of the bars gives up or dn
Mob early dy vdd vdd pmos_lvt nfin=1 l=20n  ; nand
Moc early uy ew vss nmos_lvt nfin=1 l=20n   ; nand stack
Mod ew dy vss vss nmos_lvt nfin=1 l=20n     ; nand stack
Mw1p w1 early vdd vdd pmos_lvt nfin=1 l=100n   ; window delay
Mw1n w1 early vss vss nmos_lvt nfin=1 l=100n   ; window delay
Mw2p w2 w1 vdd vdd pmos_lvt nfin=1 l=100n      ; window delay
Mw2n w2 w1 vss vss nmos_lvt nfin=1 l=100n      ; window delay
Mw3p w3 w2 vdd vdd pmos_lvt nfin=1 l=100n      ; window delay
Mw3n w3 w2 vss vss nmos_lvt nfin=1 l=100n      ; window delay
Mw4p late w3 vdd vdd pmos_lvt nfin=1 l=100n    ; window delay
Mw4n late w3 vss vss nmos_lvt nfin=1 l=100n    ; window delay

* lock flop, tspc, clocked by the second edge
Msa sa late vdd vdd pmos_lvt nfin=1 l=20n   ; input stage
Msb sx sync sa vdd pmos_lvt nfin=1 l=20n   ; input stage
Msc sx late vss vss nmos_lvt nfin=1 l=20n  ; input stage
Msd sp sync vdd vdd pmos_lvt nfin=1 l=20n   ; precharge
Mse sp sx sm vss nmos_lvt nfin=1 l=20n     ; evaluate
Msf sm sync vss vss nmos_lvt nfin=1 l=20n   ; evaluate
Msg sq sp vdd vdd pmos_lvt nfin=1 l=20n     ; output stage
Msh sq sync sn vss nmos_lvt nfin=1 l=20n    ; output stage
Msi sn sp vss vss nmos_lvt nfin=1 l=20n     ; output stage
Msj lock_sample sq vdd vdd pmos_lvt nfin=1 l=20n ; output buffer
Msk lock_sample sq vss vss nmos_lvt nfin=1 l=20n ; output buffer

Cw01 ua vss {0.15f*wscale}
Cw02 ux vss {0.15f*wscale}
Cw03 uy vss {0.15f*wscale}
Cw04 uf vss {0.15f*wscale}
Cw05 up vss {0.15f*wscale}
Cw06 da vss {0.15f*wscale}
Cw07 dx vss {0.15f*wscale}
Cw08 dy vss {0.15f*wscale}
Cw09 df vss {0.15f*wscale}
Cw10 dn vss {0.15f*wscale}
Cw11 both vss {0.15f*wscale}
Cw12 nn vss {0.15f*wscale}
Cw12b nn2 vss {0.15f*wscale}
Cw13 sync vss {0.15f*wscale}
Cw14 r1 vss {0.15f*wscale}
Cw15 r2 vss {0.15f*wscale}
Cw16 r3 vss {0.15f*wscale}
Cw17 rst vss {0.15f*wscale}
Cw18 early vss {0.15f*wscale}
Cw19 ew vss {0.15f*wscale}
Cw20 w1 vss {0.15f*wscale}
Cw21 w2 vss {0.15f*wscale}
Cw22 w3 vss {0.15f*wscale}
Cw23 late vss {0.15f*wscale}
Cw24 sa vss {0.15f*wscale}
Cw25 sx vss {0.15f*wscale}
Cw26 sp vss {0.15f*wscale}
Cw27 sm vss {0.15f*wscale}
Cw28 sq vss {0.15f*wscale}
Cw29 sn vss {0.15f*wscale}
Cw30 lock_sample vss {0.15f*wscale}
.ends pfd
