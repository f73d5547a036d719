.subckt cntload in vdd vss
* dummy phase load with the clock-input fins of the prescaler; an inverter
* rather than tied-off gates, which leave the osdi devices singular
Mp out in vdd vdd pmos_lvt nfin=3 l=20n ; the prescaler's nor pmos and clock inverter pmos
Mn out in vss vss nmos_lvt nfin=3 l=20n ; the prescaler's nor nmos and clock inverter nmos
Cwo out vss {0.15f*wscale}
.ends cntload
