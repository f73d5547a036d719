.subckt cntload in vdd vss
* dummy phase load with the clock-gate fins of the prescaler; an inverter
* rather than tied-off gates, which leave the osdi devices singular
Mp out in vdd vdd pmos_lvt nfin=3 l=20n ; three clocked pmos gates of the prescaler
Mn out in vss vss nmos_lvt nfin=3 l=20n ; three clocked nmos gates of the prescaler
Cwo out vss {0.15f*wscale}
.ends cntload
