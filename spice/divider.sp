.subckt divider clk n0 n1 n2 n3 n4 fb vdd vss

* 2/3 chain, fb is the first cell's modulus flop
Xcell0 clk mod1 n0 c1 fb vdd vss div23
Xcell1 c1 mod2 n1 c2 mod1 vdd vss div23
Xcell2 c2 mod2in n2 c3 mod2 vdd vss div23
Xcell3 c3 vdd n3 c4 mod3 vdd vss div23

* range extension, cell2 modin = mod3 or not n4
Mx1 mod3b mod3 vdd vdd pmos_lvt nfin=1 l=20n ; slow path, minimum
Mx2 mod3b mod3 vss vss nmos_lvt nfin=1 l=20n ; slow path, minimum
Mx3 mod2in n4 vdd vdd pmos_lvt nfin=1 l=20n ; slow path, minimum
Mx4 mod2in mod3b vdd vdd pmos_lvt nfin=1 l=20n ; slow path, minimum
Mx5 mod2in mod3b x1 vss nmos_lvt nfin=1 l=20n ; slow path, minimum
Mx6 x1 n4 vss vss nmos_lvt nfin=1 l=20n ; slow path, minimum

Cwc1 c1 vss {0.15f*wscale}
Cwc2 c2 vss {0.15f*wscale}
Cwc3 c3 vss {0.15f*wscale}
Cwc4 c4 vss {0.15f*wscale}
Cwmod1 mod1 vss {0.15f*wscale}
Cwmod2 mod2 vss {0.15f*wscale}
Cwmod2in mod2in vss {0.15f*wscale}
Cwmod3 mod3 vss {0.15f*wscale}
Cwmod3b mod3b vss {0.15f*wscale}
Cwx1 x1 vss {0.15f*wscale}
Cwfb fb vss {0.15f*wscale}
.ends divider
