.subckt sauqpll ref out_i out_q out_ib out_qb band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 icp5 icp6 div_n0 div_n1 div_n2 div_n3 div_n4
+ cal_en cal_sel0 cal_sel1 cnt_gate cnt_clr fb cnt_clk cnt_lsb0 cnt_lsb1 cnt_lsb2
+ lock_sample vdd vss

Xbias iref vb vl vm vh vdd vss bias

Xmro i q ib qb vb vctrl band0 band1 band2 band3 vdd vss mro

Xbuf_i i ib out_i out_ib vdd vss clkbuf
Xbuf_q q qb out_q out_qb vdd vss clkbuf

* the divider on I and the prescaler on Q; dummies give every phase both loads
Xdiv out_i div_n0 div_n1 div_n2 div_n3 div_n4 fb vdd vss divider
Xcnt_i out_i vdd vss cntload
Xpre out_q cnt_gate cnt_clr cnt_clk cnt_lsb0 cnt_lsb1 cnt_lsb2 vdd vss prescaler
Xload_q out_q vdd vss clkload
Xload_ib out_ib vdd vss clkload
Xcnt_ib out_ib vdd vss cntload
Xload_qb out_qb vdd vss clkload
Xcnt_qb out_qb vdd vss cntload

Xpfd ref fb up dn lock_sample vdd vss pfd
Xcp up dn cal_en icp0 icp1 icp2 icp3 icp4 icp5 icp6 iref vctrl vdd vss cp
Xlf vctrl vl vm vh cal_en cal_sel0 cal_sel1 vdd vss loopfilter

.ends sauqpll
