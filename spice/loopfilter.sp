.subckt loopfilter vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd vss r1=8k c1=22p c2=0.37p

* filter
C2 vctrl vss {c2*cscale}
R1 vctrl rc {r1*rscale}
C1 c1 vss {c1*cscale}

* series switch, open during calibration
Mrn rc calb c1 vss nmos_lvt nfin=32 l=20n ; about 300 ohm with the pmos at ss, small against r1
Mrp rc cal_en c1 vdd pmos_lvt nfin=32 l=20n ; pmos half of the series gate

* c1 held at vm during calibration
Mhn c1 cal_en vm vss nmos_lvt nfin=16 l=20n ; a few hundred ohms, small against the ladder
Mhp c1 calb vm vdd pmos_lvt nfin=16 l=20n ; pmos half of the hold gate

* tap tree, sel0 picks vm, else sel1 picks vh over vl
Mtn vctrl cal_en tap vss nmos_lvt nfin=8 l=20n ; the only switch on vctrl, kept small for c2
Mtp vctrl calb tap vdd pmos_lvt nfin=8 l=20n ; pmos half
Mmn tap cal_sel0 vm vss nmos_lvt nfin=8 l=20n ; vm branch
Mmp tap sel0b vm vdd pmos_lvt nfin=8 l=20n ; pmos half
Mqn tap sel0b side vss nmos_lvt nfin=8 l=20n ; vl or vh branch
Mqp tap cal_sel0 side vdd pmos_lvt nfin=8 l=20n ; pmos half
Mvln side sel1b vl vss nmos_lvt nfin=8 l=20n ; vl
Mvlp side cal_sel1 vl vdd pmos_lvt nfin=8 l=20n ; pmos half
Mvhn side cal_sel1 vh vss nmos_lvt nfin=8 l=20n ; vh
Mvhp side sel1b vh vdd pmos_lvt nfin=8 l=20n ; pmos half

* control inverters
Mci1 calb cal_en vdd vdd pmos_lvt nfin=4 l=20n ; drives the series and tap gates
Mci2 calb cal_en vss vss nmos_lvt nfin=4 l=20n ; inverter pull-down
Msi1 sel0b cal_sel0 vdd vdd pmos_lvt nfin=2 l=20n ; static select
Msi2 sel0b cal_sel0 vss vss nmos_lvt nfin=2 l=20n ; inverter pull-down
Msi3 sel1b cal_sel1 vdd vdd pmos_lvt nfin=2 l=20n ; static select
Msi4 sel1b cal_sel1 vss vss nmos_lvt nfin=2 l=20n ; inverter pull-down

Cwrc rc vss {0.15f*wscale}
Cwc1 c1 vss {0.15f*wscale}
Cwtap tap vss {0.15f*wscale}
Cwside side vss {0.15f*wscale}
Cwcalb calb vss {0.15f*wscale}
Cwsel0b sel0b vss {0.15f*wscale}
Cwsel1b sel1b vss {0.15f*wscale}
.ends loopfilter
