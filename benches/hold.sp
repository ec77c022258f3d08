* hold static noise margin of the bit cell

* BROKEN LOOP
* Both halves take the same swept input. Their bitlines are low, so access
* leakage pulls on every high output.
XT U Q BL WWL VDD VSS rf_half
XB U QB BL WWL VDD VSS rf_half

* SUPPLIES
VDD VDD 0 {vdd}
VSS VSS 0 0
VWWL WWL 0 0
VBL BL 0 0
VU U 0 0

.dc VU 0 {vdd} 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata hold_butterfly.txt v(q) v(qb)
.endc
.end
