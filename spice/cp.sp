.subckt cp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd vss

* reference diode
Mref iref iref sref vdd pmos_lvt nfin=1216 l=80n ; lsb near iref/35 centres the trim code in 20 to 101
Rref vdd sref {8.421k*rscale} ; the units' 320 kohm over 38

* current dac, pmos bits with nmos drain switches
* every unit has 32 fins and about 0.1 v on its source resistor, which
* divides a threshold offset by that drop plus n ut and holds the bits'
* weights as bn moves with the code. the switches scale with their bits, so
* their gate leakage adds the same share to every bit, and are long to keep
* their off leakage into bn small at 105 c, where it moves with bn
Mb0 d0 iref sb0 vdd pmos_lvt nfin=32 l=80n ; bit 0, one unit
Rb0 vdd sb0 {320k*rscale}
Ms0 bn icp0 d0 vss nmos_lvt nfin=1 l=160n ; bit switch
Mb1 d1 iref sb1 vdd pmos_lvt nfin=64 l=80n ; bit 1
Rb1 vdd sb1 {160k*rscale}
Ms1 bn icp1 d1 vss nmos_lvt nfin=2 l=160n ; bit switch
Mb2 d2 iref sb2 vdd pmos_lvt nfin=128 l=80n ; bit 2
Rb2 vdd sb2 {80k*rscale}
Ms2 bn icp2 d2 vss nmos_lvt nfin=4 l=160n ; bit switch
Mb3 d3 iref sb3 vdd pmos_lvt nfin=256 l=80n ; bit 3
Rb3 vdd sb3 {40k*rscale}
Ms3 bn icp3 d3 vss nmos_lvt nfin=8 l=160n ; bit switch
Mb4 d4 iref sb4 vdd pmos_lvt nfin=512 l=80n ; bit 4
Rb4 vdd sb4 {20k*rscale}
Ms4 bn icp4 d4 vss nmos_lvt nfin=16 l=160n ; bit switch
Mb5 d5 iref sb5 vdd pmos_lvt nfin=1024 l=80n ; bit 5
Rb5 vdd sb5 {10k*rscale}
Ms5 bn icp5 d5 vss nmos_lvt nfin=32 l=160n ; bit switch
Mb6 d6 iref sb6 vdd pmos_lvt nfin=2048 l=80n ; bit 6
Rb6 vdd sb6 {5k*rscale}
Ms6 bn icp6 d6 vss nmos_lvt nfin=64 l=160n ; bit switch

* nmos diode, replica of the up leg
Mndc bn bn ndm vss nmos_lvt nfin=512 l=20n ; self cascode, replica of the up cascode
Mndm ndm bn nds vss nmos_lvt nfin=128 l=20n ; replica of the up mirror
Mnds nds vdd vss vss nmos_lvt nfin=8 l=40n ; always on, replica of the up switch

* pmos diode fed by a copy of the dac current
Mncc bp bn ncm vss nmos_lvt nfin=500 l=25n ; cascode of the copy, a little long, as the copy sits at a higher drain voltage than the diode
Mncm ncm bn ncs vss nmos_lvt nfin=125 l=20n ; 125 of 128, centres the up and dn mismatch over the corners
Mncs ncs vdd vss vss nmos_lvt nfin=8 l=40n ; switch replica, as in the nmos diode
Mpdc bp bp pdm vdd pmos_lvt nfin=336 l=40n ; self cascode, twice the mirror's fins
Mpdm pdm bp pds vdd pmos_lvt nfin=168 l=40n ; replica of the dn mirror
Mpds pds vss vdd vdd pmos_lvt nfin=8 l=40n ; always on, replica of the dn switch

* pump enable, off while calibration drives vctrl
Meni1 en cal_en vdd vdd pmos_lvt nfin=2 l=20n ; static enable, minimum
Meni2 en cal_en vss vss nmos_lvt nfin=2 l=20n ; static enable, minimum

* switch drive
* the up switch needs an active-high gate and the dn switch an active-low
* one, so up has an always-on pass gate where dn has its middle inverter;
* both chains have three stages of equal fins into equal switch gates
Mupa1 upb up vdd vdd pmos_lvt nfin=4 l=20n ; nand of up and en
Mupa2 upb en vdd vdd pmos_lvt nfin=4 l=20n ; nand pull-up
Mupa3 upb up upx vss nmos_lvt nfin=4 l=20n ; signal on top, as in dn
Mupa4 upx en vss vss nmos_lvt nfin=4 l=20n ; static enable at the bottom
Mupt1 upt vdd upb vss nmos_lvt nfin=2 l=20n ; pass gate in place of the middle inverter
Mupt2 upt vss upb vdd pmos_lvt nfin=2 l=20n ; pmos half of the pass gate
Mupi1 upg upt vdd vdd pmos_lvt nfin=4 l=20n ; last stage, same as dn
Mupi2 upg upt vss vss nmos_lvt nfin=4 l=20n ; last stage pull-down
Mdna1 dnb dn vdd vdd pmos_lvt nfin=4 l=20n ; nand of dn and en
Mdna2 dnb en vdd vdd pmos_lvt nfin=4 l=20n ; nand pull-up
Mdna3 dnb dn dnx vss nmos_lvt nfin=4 l=20n ; signal on top
Mdna4 dnx en vss vss nmos_lvt nfin=4 l=20n ; static enable at the bottom
Mdni1 dnt dnb vdd vdd pmos_lvt nfin=2 l=20n ; middle inverter, in place of the up pass gate
Mdni2 dnt dnb vss vss nmos_lvt nfin=2 l=20n ; same fins as the up pass gate
Mdng1 dng dnt vdd vdd pmos_lvt nfin=4 l=20n ; last stage, same as up
Mdng2 dng dnt vss vss nmos_lvt nfin=4 l=20n ; last stage pull-down

* output legs
* the mirrors and their replicas are wide, so that they run in weak inversion
* up to code 127, where a threshold offset between a leg and its replica
* moves every code alike
Mdns dns dng vdd vdd pmos_lvt nfin=8 l=40n ; dn source switch, long and narrow for 6 nA off at 105 C
Mdnm dnm bp dns vdd pmos_lvt nfin=168 l=40n ; dn mirror
Mdnc out bp dnm vdd pmos_lvt nfin=336 l=40n ; dn self cascode
Mupc out bn upm vss nmos_lvt nfin=512 l=20n ; up self cascode
Mupm upm bn ups vss nmos_lvt nfin=128 l=20n ; up mirror, about 0.12 uA a fin at code 64
Mups ups upg vss vss nmos_lvt nfin=8 l=40n ; up source switch, same as dn
* once its switch opens, each leg's source node is recharged from out through
* its mirror, a tail that is part of every pulse's charge, and at 105 c the
* dn switch leaks about 6 na into out through its mirror. both favoured dn,
* 5.6 ps of static offset at tt and 7.6 ps at ss (code 32 and 36, vctrl at vm).
Mcu vdd ups vdd vdd pmos_lvt nfin=4 l=20n ; gate capacitor, inverted over the whole swing of ups, adds to the up tail
Mlk ups vss vss vss nmos_lvt nfin=5 l=20n ; off, its leakage matches the dn switch's at 105 c

* bias decoupling
Cbp bp vdd {800f*cscale}
Cbn bn vss {800f*cscale}

Cwiref iref vss {0.15f*wscale}
Cwsref sref vss {0.15f*wscale}
Cwsb0 sb0 vss {0.15f*wscale}
Cwsb1 sb1 vss {0.15f*wscale}
Cwsb2 sb2 vss {0.15f*wscale}
Cwsb3 sb3 vss {0.15f*wscale}
Cwsb4 sb4 vss {0.15f*wscale}
Cwsb5 sb5 vss {0.15f*wscale}
Cwsb6 sb6 vss {0.15f*wscale}
Cwd0 d0 vss {0.15f*wscale}
Cwd1 d1 vss {0.15f*wscale}
Cwd2 d2 vss {0.15f*wscale}
Cwd3 d3 vss {0.15f*wscale}
Cwd4 d4 vss {0.15f*wscale}
Cwd5 d5 vss {0.15f*wscale}
Cwd6 d6 vss {0.15f*wscale}
Cwbn bn vss {0.15f*wscale}
Cwndm ndm vss {0.15f*wscale}
Cwnds nds vss {0.15f*wscale}
Cwncm ncm vss {0.15f*wscale}
Cwncs ncs vss {0.15f*wscale}
Cwbp bp vss {0.15f*wscale}
Cwpdm pdm vss {0.15f*wscale}
Cwpds pds vss {0.15f*wscale}
Cwdnb dnb vss {0.15f*wscale}
Cwdnx dnx vss {0.15f*wscale}
Cwdnt dnt vss {0.15f*wscale}
Cwdng dng vss {0.15f*wscale}
Cwupb upb vss {0.15f*wscale}
Cwupx upx vss {0.15f*wscale}
Cwupt upt vss {0.15f*wscale}
Cwupg upg vss {0.15f*wscale}
Cwdns dns vss {0.15f*wscale}
Cwdnm dnm vss {0.15f*wscale}
Cwupm upm vss {0.15f*wscale}
Cwups ups vss {0.15f*wscale}
Cwen en vss {0.15f*wscale}
Cwout out vss {0.15f*wscale}
.ends cp
