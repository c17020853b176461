* div2: static CML divide-by-two with quadrature outputs

.subckt div2 vdd vss clkp clkn en_div iref_div ip in qp qn
xbias iref_div en_div nbias vdd vss div2_bias
xclock clkp clkn ckp ckn nbias vdd vss div2_clock
xmaster qn qp ip in ckp ckn nbias vdd vss div2_latch
xslave ip in qp qn ckn ckp nbias vdd vss div2_latch
.ends div2
