.subckt cp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref out vdd vss

* reference diode
Mref iref iref vdd vdd pmos_lvt nfin=10 l=40n ; 1 uA a fin from the 10 uA reference

* current dac, 1 uA lsb, pmos bits with nmos drain switches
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
Mndc bn bn ndm vss nmos_lvt nfin=192 l=20n ; self cascode, replica of the up cascode
Mndm ndm bn nds vss nmos_lvt nfin=48 l=20n ; replica of the up mirror
Mnds nds vdd vss vss nmos_lvt nfin=48 l=20n ; always on, replica of the up switch

* pmos diode fed by a copy of the dac current
Mncc bp bn ncm vss nmos_lvt nfin=184 l=20n ; cascode of the copy
Mncm ncm bn ncs vss nmos_lvt nfin=46 l=20n ; two fins short of 1:1, centres the up and dn mismatch over out
Mncs ncs vdd vss vss nmos_lvt nfin=46 l=20n ; same stack as the nmos diode
Mpdc bp bp pdm vdd pmos_lvt nfin=128 l=20n ; self cascode, wider and shorter than the mirror
Mpdm pdm bp pds vdd pmos_lvt nfin=64 l=40n ; replica of the dn mirror
Mpds pds vss vdd vdd pmos_lvt nfin=64 l=20n ; always on, replica of the dn switch

* pump enable, off while calibration drives vctrl
Meni1 en cal_en vdd vdd pmos_lvt nfin=2 l=20n ; static enable, minimum
Meni2 en cal_en vss vss nmos_lvt nfin=2 l=20n ; static enable, minimum

* switch drive
Mdna1 dng dn vdd vdd pmos_lvt nfin=4 l=20n ; nand of dn and en drives the dn switch
Mdna2 dng en vdd vdd pmos_lvt nfin=4 l=20n ; nand pull-up
Mdna3 dng dn dnx vss nmos_lvt nfin=4 l=20n ; nand pull-down
Mdna4 dnx en vss vss nmos_lvt nfin=4 l=20n ; nand pull-down
Mupa1 upb up vdd vdd pmos_lvt nfin=2 l=20n ; nand of up and en
Mupa2 upb en vdd vdd pmos_lvt nfin=2 l=20n ; nand pull-up
Mupa3 upb up upx vss nmos_lvt nfin=2 l=20n ; nand pull-down
Mupa4 upx en vss vss nmos_lvt nfin=2 l=20n ; nand pull-down
Mupi1 upg upb vdd vdd pmos_lvt nfin=4 l=20n ; inverter drives the up switch
Mupi2 upg upb vss vss nmos_lvt nfin=3 l=20n ; inverter pull-down

* output legs
Mdns dns dng vdd vdd pmos_lvt nfin=64 l=20n ; dn source switch, about 15 mV at 127 uA
Mdnm dnm bp dns vdd pmos_lvt nfin=64 l=40n ; dn mirror
Mdnc out bp dnm vdd pmos_lvt nfin=128 l=20n ; dn self cascode
Mupc out bn upm vss nmos_lvt nfin=192 l=20n ; up self cascode
Mupm upm bn ups vss nmos_lvt nfin=48 l=20n ; up mirror
Mups ups upg vss vss nmos_lvt nfin=48 l=20n ; up source switch, about 15 mV at 127 uA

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
Cwdng dng vss {0.15f*wscale}
Cwdnx dnx vss {0.15f*wscale}
Cwupb upb vss {0.15f*wscale}
Cwupx upx vss {0.15f*wscale}
Cwupg upg vss {0.15f*wscale}
Cwdns dns vss {0.15f*wscale}
Cwdnm dnm vss {0.15f*wscale}
Cwupm upm vss {0.15f*wscale}
Cwups ups vss {0.15f*wscale}
Cwen en vss {0.15f*wscale}
Cwout out vss {0.15f*wscale}
.ends cp
