.subckt rf_half IN OUT BL WWL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the weakest pull-up the access device must overpower in a write
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no read current passes through it, so no beta ratio to keep
XAX OUT WWL BL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, still flips the cell with WWL over 400 mV below VDD at fs cold
.ends rf_half

.subckt rf_cell WBL WBLB WWL RWL RBL VDD VSS
XT QB Q WBL WWL VDD VSS rf_half
XB Q QB WBLB WWL VDD VSS rf_half

* READ STACK
XRA RBL RWL S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72 $ minimum, keeps the RBL drain and the charge taken by S small, and still takes RBL 190 mV down in 0.17 ns at fs_hot
XRS S Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ minimum like the RWL device, shares its diffusion at S
.ends rf_cell
