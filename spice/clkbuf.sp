.subckt clkbuf in out vdd vss
* first self-biased stage
Cc in a {1.5f*cscale} ; the oscillator sees it in series with the stage input
* rf is kept at 500k on purpose. its phase lead at a shrinks as the input grows and offsets most of the extra delay of small inputs.
Rf a b {500k*rscale}
Mp1 b a vdd vdd pmos_lvt nfin=4 l=20n ; minimum fins, keeps the input load low
Mn1 b a vss vss nmos_lvt nfin=4 l=20n ; same as mp1, trip point near mid-rail

* second self-biased stage
* b is coupled a second time so that the trip-point mismatch between the first two stages stays out of the duty cycle
Cc2 b e {2f*cscale} ; about half of b reaches e
Rf2 e c {1meg*rscale}
Mp2 c e vdd vdd pmos_lvt nfin=4 l=20n ; minimum, light load on b
Mn2 c e vss vss nmos_lvt nfin=4 l=20n ; same as mp2

* taper into the lane
Mp3 d c vdd vdd pmos_lvt nfin=8 l=20n ; fanout of about three
Mn3 d c vss vss nmos_lvt nfin=8 l=20n ; fanout of about three
Mp4 out d vdd vdd pmos_lvt nfin=28 l=20n ; rise under 20 ps into 20.5 ff at ss
Mn4 out d vss vss nmos_lvt nfin=24 l=20n ; fall matched to the rise

Cwa a vss {0.15f*wscale}
Cwb b vss {0.15f*wscale}
Cwe e vss {0.15f*wscale}
Cwc c vss {0.15f*wscale}
Cwd d vss {0.15f*wscale}
Cwo out vss {0.15f*wscale}
.ends clkbuf
