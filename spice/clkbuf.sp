.subckt clkbuf in inb out outb vdd vss

* ac coupling and self-biased input inverters, one on each phase of the pair
* the input inverters' own offset is held out by their feedback, so their fins are set by the delay mismatch they add
Cc in a {3f*cscale} ; about 70 % of the phase reaches a past the gate of the input inverter
Ccb inb ab {3f*cscale} ; same as cc
* rf is kept at 500k on purpose. its phase lead at a shrinks as the input grows and offsets most of the extra delay of small inputs.
Rf a b {500k*rscale}
Rfb ab bb {500k*rscale}
Mp1 b a vdd vdd pmos_lvt nfin=8 l=20n ; twice the old input, for less delay mismatch
Mn1 b a vss vss nmos_lvt nfin=8 l=20n ; same as mp1, trip point near mid-rail
Mp1b bb ab vdd vdd pmos_lvt nfin=8 l=20n ; same as mp1
Mn1b bb ab vss vss nmos_lvt nfin=8 l=20n ; same as mn1

* cross-coupled inverters slice the pair at its crossing
* they are kept weak, so they pull the difference without latching it. a pair as strong as the input inverter nearly doubled the buffers' share of the quadrature error through its hysteresis
Mxp b bb vdd vdd pmos_lvt nfin=1 l=20n ; an eighth of the input inverter
Mxn b bb vss vss nmos_lvt nfin=1 l=20n ; same as mxp
Mxpb bb b vdd vdd pmos_lvt nfin=1 l=20n ; same as mxp
Mxnb bb b vss vss nmos_lvt nfin=1 l=20n ; same as mxp

* second stage, coupled again where the edges are sharp
Mp2 c b vdd vdd pmos_lvt nfin=8 l=20n ; fanout of one from the input inverter
Mn2 c b vss vss nmos_lvt nfin=8 l=20n ; same as mp2
Mp2b cb bb vdd vdd pmos_lvt nfin=8 l=20n ; same as mp2
Mn2b cb bb vss vss nmos_lvt nfin=8 l=20n ; same as mn2
Myp c cb vdd vdd pmos_lvt nfin=4 l=20n ; half of the second stage, holds c and cb complementary
Myn c cb vss vss nmos_lvt nfin=4 l=20n ; same as myp
Mypb cb c vdd vdd pmos_lvt nfin=4 l=20n ; same as myp
Mynb cb c vss vss nmos_lvt nfin=4 l=20n ; same as myp

* taper into the lane
* the pmos of the third stage is wider than its nmos to cancel the rise and fall skew of the last stage, so the duty cycle without mismatch holds 50 +-0.35 % at every corner
Mp3 d c vdd vdd pmos_lvt nfin=9 l=20n ; fanout of about three
Mn3 d c vss vss nmos_lvt nfin=8 l=20n ; fanout of about three
Mp3b db cb vdd vdd pmos_lvt nfin=9 l=20n ; same as mp3
Mn3b db cb vss vss nmos_lvt nfin=8 l=20n ; same as mn3
Mp4 out d vdd vdd pmos_lvt nfin=28 l=20n ; rise under 20 ps into the lane and both clock loads at ss
Mn4 out d vss vss nmos_lvt nfin=24 l=20n ; fall matched to the rise
Mp4b outb db vdd vdd pmos_lvt nfin=28 l=20n ; same as mp4
Mn4b outb db vss vss nmos_lvt nfin=24 l=20n ; same as mn4

Cwa a vss {0.15f*wscale}
Cwb b vss {0.15f*wscale}
Cwc c vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwo out vss {0.15f*wscale}
Cwab ab vss {0.15f*wscale}
Cwbb bb vss {0.15f*wscale}
Cwcb cb vss {0.15f*wscale}
Cwdb db vss {0.15f*wscale}
Cwob outb vss {0.15f*wscale}
.ends clkbuf
