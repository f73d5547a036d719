.subckt div23 clk modin p out modout vdd vss

* toggle flop, next out = not(out or p and modout)
Mq1 q1 out vdd vdd pmos_lvt nfin=2 l=20n ; three-high pull-up, doubled
Mq2 q2 p q1 vdd pmos_lvt nfin=2 l=20n ; three-high pull-up, doubled
Mq3 q2 modout q1 vdd pmos_lvt nfin=2 l=20n ; three-high pull-up, doubled
* the clock device sits next to xq so that nothing can share charge onto it while clk is high
Mq4 xq clk q2 vdd pmos_lvt nfin=2 l=20n ; three-high pull-up, doubled
Mq5 xq out vss vss nmos_lvt nfin=1 l=20n ; single pull-down
Mq6 xq p q3 vss nmos_lvt nfin=2 l=20n ; two-high pull-down
Mq7 q3 modout vss vss nmos_lvt nfin=2 l=20n ; two-high pull-down
Mq8 yq clk vdd vdd pmos_lvt nfin=1 l=20n ; precharge has half a cycle
Mq9 yq xq eval vss nmos_lvt nfin=2 l=20n ; fast evaluate
Mq10 out yq vdd vdd pmos_lvt nfin=2 l=20n ; drives the next cell clock
Mq11 out clk q4 vss nmos_lvt nfin=2 l=20n ; drives the next cell clock
Mq12 q4 yq vss vss nmos_lvt nfin=2 l=20n ; drives the next cell clock

* shared evaluate foot
Me eval clk vss vss nmos_lvt nfin=2 l=20n ; carries both second stages

* end-of-cycle flop, modb = not(modin and out)
Mm1 m1 modin vdd vdd pmos_lvt nfin=1 l=20n ; parallel pull-up
Mm2 m1 out vdd vdd pmos_lvt nfin=1 l=20n ; parallel pull-up
Mm3 xm clk m1 vdd pmos_lvt nfin=2 l=20n ; series with the pull-up pair
Mm4 xm modin m2 vss nmos_lvt nfin=2 l=20n ; two-high pull-down
Mm5 m2 out vss vss nmos_lvt nfin=2 l=20n ; two-high pull-down
Mm6 ym clk vdd vdd pmos_lvt nfin=1 l=20n ; precharge has half a cycle
Mm7 ym xm eval vss nmos_lvt nfin=2 l=20n ; fast evaluate keeps the modb dip short
* modb rests high, so it dips at every clock edge until ym falls; the weak stack keeps the dip small
Mm8 modb ym vdd vdd pmos_lvt nfin=1 l=20n ; light load
Mm9 modb clk m3 vss nmos_lvt nfin=1 l=20n ; weak, limits the dip
Mm10 m3 ym vss vss nmos_lvt nfin=1 l=20n ; weak, limits the dip

* static modulus output
Mo1 modout modb vdd vdd pmos_lvt nfin=2 l=20n ; drives the previous cell or fb
Mo2 modout modb vss vss nmos_lvt nfin=2 l=20n ; drives the previous cell or fb

Cwq1 q1 vss {0.15f*wscale}
Cwq2 q2 vss {0.15f*wscale}
Cwq3 q3 vss {0.15f*wscale}
Cwq4 q4 vss {0.15f*wscale}
Cwxq xq vss {0.15f*wscale}
Cwyq yq vss {0.15f*wscale}
Cwout out vss {0.15f*wscale}
Cweval eval vss {0.15f*wscale}
Cwm1 m1 vss {0.15f*wscale}
Cwm2 m2 vss {0.15f*wscale}
Cwm3 m3 vss {0.15f*wscale}
Cwxm xm vss {0.15f*wscale}
Cwym ym vss {0.15f*wscale}
Cwmodb modb vss {0.15f*wscale}
Cwmodout modout vss {0.15f*wscale}
.ends div23
