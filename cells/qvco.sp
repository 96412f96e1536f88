* Quadrature LC VCO
.subckt qvco vdd vss ip in qp qn vctrl vvar b0 b1 b2 b3 b4
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 ib_swi ib_cpli ib_swq ib_cplq en tail_short

* Cores, Q driven by the inverted I tank
XcoreI vdd vss ip in qp qn vctrl vvar ib_swi ib_cpli en tail_short vco_core
XcoreQ vdd vss qp qn in ip vctrl vvar ib_swq ib_cplq en tail_short vco_core

* Banks
XbankI ip in b0 b1 b2 b3 b4 ti0 ti1 ti2 ti3 ti4 ti5 vdd vss bank
XbankQ qp qn b0 b1 b2 b3 b4 tq0 tq1 tq2 tq3 tq4 tq5 vdd vss bank

* Coil pi models, 2 nH differential, Q = 11 at 3.2 GHz, centre tap open
RsIp ip lip 1.675
LcI lip lin 2n
RsIn lin in 1.675
CoxIp ip xip 50f
RsubIp xip vss 300
CoxIn in xin 50f
RsubIn xin vss 300

RsQp qp lqp 1.675
LcQ lqp lqn 2n
RsQn lqn qn 1.675
CoxQp qp xqp 50f
RsubQp xqp vss 300
CoxQn qn xqn 50f
RsubQn xqn vss 300
.ends qvco
