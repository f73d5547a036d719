.subckt cp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd vss

* reference diode
Mref iref iref vdd vdd pmos_lvt nfin=38 l=40n ; lsb near iref/35 centres the trim code in 20 to 101

* current dac, pmos bits with nmos drain switches
Mb0 d0 iref vdd vdd pmos_lvt nfin=1 l=40n ; bit 0, one unit
Ms0 bn icp0 d0 vss nmos_lvt nfin=2 l=20n ; bit switch, twice the fins to keep its drop small
Mb1 d1 iref vdd vdd pmos_lvt nfin=2 l=40n ; bit 1
Ms1 bn icp1 d1 vss nmos_lvt nfin=4 l=20n ; bit switch
Mb2 d2 iref vdd vdd pmos_lvt nfin=4 l=40n ; bit 2
Ms2 bn icp2 d2 vss nmos_lvt nfin=8 l=20n ; bit switch
Mb3 d3 iref vdd vdd pmos_lvt nfin=8 l=40n ; bit 3
Ms3 bn icp3 d3 vss nmos_lvt nfin=16 l=20n ; bit switch
Mb4 d4 iref vdd vdd pmos_lvt nfin=16 l=40n ; bit 4
Ms4 bn icp4 d4 vss nmos_lvt nfin=32 l=20n ; bit switch
Mb5 d5 iref vdd vdd pmos_lvt nfin=32 l=40n ; bit 5
Ms5 bn icp5 d5 vss nmos_lvt nfin=64 l=20n ; bit switch
Mb6 d6 iref vdd vdd pmos_lvt nfin=64 l=40n ; bit 6
Ms6 bn icp6 d6 vss nmos_lvt nfin=128 l=20n ; bit switch

* nmos diode, replica of the up leg
Mndc bn bn ndm vss nmos_lvt nfin=64 l=20n ; self cascode, replica of the up cascode
Mndm ndm bn nds vss nmos_lvt nfin=16 l=20n ; replica of the up mirror
Mnds nds vdd vss vss nmos_lvt nfin=8 l=40n ; always on, replica of the up switch

* pmos diode fed by a copy of the dac current
Mncc bp bn ncm vss nmos_lvt nfin=60 l=20n ; cascode of the copy, scaled with its mirror
Mncm ncm bn ncs vss nmos_lvt nfin=15 l=20n ; a fin short of 1:1, centres the up and dn mismatch over the corners
Mncs ncs vdd vss vss nmos_lvt nfin=8 l=40n ; switch replica, as in the nmos diode
Mpdc bp bp pdm vdd pmos_lvt nfin=42 l=20n ; self cascode, wider and shorter than the mirror
Mpdm pdm bp pds vdd pmos_lvt nfin=21 l=40n ; replica of the dn mirror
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
Mdns dns dng vdd vdd pmos_lvt nfin=8 l=40n ; dn source switch, long and narrow for 6 nA off at 105 C
Mdnm dnm bp dns vdd pmos_lvt nfin=21 l=40n ; dn mirror, legs small to keep their charge sharing small
Mdnc out bp dnm vdd pmos_lvt nfin=42 l=20n ; dn self cascode
Mupc out bn upm vss nmos_lvt nfin=64 l=20n ; up self cascode
Mupm upm bn ups vss nmos_lvt nfin=16 l=20n ; up mirror, about 1 uA a fin at the lock code
Mups ups upg vss vss nmos_lvt nfin=8 l=40n ; up source switch, same as dn
* once its switch opens, each leg's source node is recharged from out through
* its mirror, a tail that is part of every pulse's charge, and at 105 c the
* dn switch leaks about 6 na into out through its mirror. both favoured dn,
* 5.6 ps of static offset at tt and 7.6 ps at ss (code 32 and 36, vctrl at vm).
Mcu vdd ups vdd vdd pmos_lvt nfin=4 l=20n ; gate capacitor, inverted over the whole swing of ups, adds to the up tail
Mlk ups vss vss vss nmos_lvt nfin=5 l=20n ; off, its leakage matches the dn switch's at 105 c

* bias decoupling
Cbp bp vdd {100f*cscale}
Cbn bn vss {100f*cscale}

Cwiref iref vss {0.15f*wscale}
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
