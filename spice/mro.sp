.subckt mro i q ib qb vb vctrl b0 b1 b2 b3 vdd vss
* each cell follows the phase before it and latches against its complement
Xi  i  qb q  vb vctrl b0 b1 b2 b3 vdd vss mro_cell
Xq  q  i  ib vb vctrl b0 b1 b2 b3 vdd vss mro_cell
Xib ib q  qb vb vctrl b0 b1 b2 b3 vdd vss mro_cell
Xqb qb ib i  vb vctrl b0 b1 b2 b3 vdd vss mro_cell
.ends mro
