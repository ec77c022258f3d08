* write margin of the bit cell, wordline sweeps
X1 WBL1 WBLB1 WWL1 VSS RBL VDD VSS rf_cell
X0 WBL0 WBLB0 WWL0 VSS RBL VDD VSS rf_cell

* STORED STATES
* Each sweep starts from an operating point that the nodesets steer, and
* every later point starts from the one before, so the cell keeps its value
* until the access devices overpower it.
.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}

* WRITE DRIVE
* X1 holds 1 and is written 0, X0 holds 0 and is written 1. The resistors
* stand for the driver's output resistance.
VD1 D1 0 0
VD1B D1B 0 {vdd}
VD0 D0 0 {vdd}
VD0B D0B 0 0
RD1 D1 WBL1 300
RD1B D1B WBLB1 300
RD0 D0 WBL0 300
RD0B D0B WBLB0 300

* WORDLINES
* Each cell has its own wordline and is swept alone. A flip upsets the
* solver, and its restart from a large gmin can drop the state of any other
* cell in the same sweep.
VS1 WS1 0 0
VS0 WS0 0 0
RWWL1 WS1 WWL1 300
RWWL0 WS0 WWL0 300

* READ PORT IDLE
VRBL RBLS 0 {vdd}
RRBL RBLS RBL 300

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)
set top = $&level
dc VS1 0 $top 1m
wrdata write_zero.txt v(wwl1) v(vdd) v(x1.q) v(x1.qb)
dc VS0 0 $top 1m
wrdata write_one.txt v(wwl0) v(vdd) v(x0.q) v(x0.qb)
.endc
.end
