.subckt clkload in vdd vss
* dummy phase load with the gate fins of the divider's first 2/3 cell; an
* inverter rather than tied-off gates, which leave the osdi devices singular
Mp out in vdd vdd pmos_lvt nfin=6 l=20n ; four clocked pmos gates of the first cell
Mn out in vss vss nmos_lvt nfin=5 l=20n ; three clocked nmos gates of the first cell
Cwo out vss {0.15f*wscale}
.ends clkload
