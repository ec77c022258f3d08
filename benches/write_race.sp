* write-enable race, unselected wordlines while the write row and data change
* Typed out by benches/write_race.py
.csparam vdd_level={vdd}

* SUPPLIES
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
VSS VSS 0 0

* PINS
Vclk clk_source 0 PULSE(0 {vdd} 5n 0.1n 0.1n 2.4n 5n 11)
Rclk clk_source CLK 500
Vwe we_source 0 PWL(0 {vdd} 52.5n {vdd} 52.6n 0)
Rwe we_source WE 500
Vwa0 wa0_source 0 PWL(0 0 7.5n 0 7.6n {vdd} 17.5n {vdd} 17.6n 0 32.5n 0 32.6n {vdd} 37.5n {vdd} 37.6n 0 42.5n 0 42.6n {vdd} 47.5n {vdd} 47.6n 0 52.5n 0 52.6n {vdd})
Rwa0 wa0_source WA0 500
Vwa1 wa1_source 0 PWL(0 0 12.5n 0 12.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd})
Rwa1 wa1_source WA1 500
Vwa2 wa2_source 0 PWL(0 0 22.5n 0 22.6n {vdd} 37.5n {vdd} 37.6n 0 42.5n 0 42.6n {vdd} 47.5n {vdd} 47.6n 0)
Rwa2 wa2_source WA2 500
Vwa3 wa3_source 0 PWL(0 0 27.5n 0 27.6n {vdd} 37.5n {vdd} 37.6n 0 47.5n 0 47.6n {vdd})
Rwa3 wa3_source WA3 500
Vdata data_source 0 PWL(0 0 7.5n 0 7.6n {vdd} 12.5n {vdd} 12.6n 0 17.5n 0 17.6n {vdd} 22.5n {vdd} 22.6n 0 27.5n 0 27.6n {vdd} 32.5n {vdd} 32.6n 0 37.5n 0 37.6n {vdd} 42.5n {vdd} 42.6n 0 47.5n 0 47.6n {vdd} 52.5n {vdd} 52.6n 0)
Rdata data_source D0 500
Vdata_inverse data_inverse_source 0 PWL(0 {vdd} 7.5n {vdd} 7.6n 0 12.5n 0 12.6n {vdd} 17.5n {vdd} 17.6n 0 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0 32.5n 0 32.6n {vdd} 37.5n {vdd} 37.6n 0 42.5n 0 42.6n {vdd} 47.5n {vdd} 47.6n 0 52.5n 0 52.6n {vdd})
Rdata_inverse data_inverse_source D1 500

* WRITE PATH
Xwrite_decoder CLK WE WA0 WA1 WA2 WA3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS write_decoder
Xdriver0 CLK D0 WBL0 WBLB0 VDD VSS write_driver
Xdriver1 CLK D1 WBL1 WBLB1 VDD VSS write_driver

* CELLS
* Read port idle, RWL low and RBL at VDD as after precharge.
Xr0c0 WBL0 WBLB0 WWL0 VSS VDD VDD VSS rf_cell
Xr0c1 WBL1 WBLB1 WWL0 VSS VDD VDD VSS rf_cell
Xr1c0 WBL0 WBLB0 WWL1 VSS VDD VDD VSS rf_cell
Xr1c1 WBL1 WBLB1 WWL1 VSS VDD VDD VSS rf_cell
Xr2c0 WBL0 WBLB0 WWL2 VSS VDD VDD VSS rf_cell
Xr2c1 WBL1 WBLB1 WWL2 VSS VDD VDD VSS rf_cell
Xr3c0 WBL0 WBLB0 WWL3 VSS VDD VDD VSS rf_cell
Xr3c1 WBL1 WBLB1 WWL3 VSS VDD VDD VSS rf_cell
Xr4c0 WBL0 WBLB0 WWL4 VSS VDD VDD VSS rf_cell
Xr4c1 WBL1 WBLB1 WWL4 VSS VDD VDD VSS rf_cell
Xr5c0 WBL0 WBLB0 WWL5 VSS VDD VDD VSS rf_cell
Xr5c1 WBL1 WBLB1 WWL5 VSS VDD VDD VSS rf_cell
Xr6c0 WBL0 WBLB0 WWL6 VSS VDD VDD VSS rf_cell
Xr6c1 WBL1 WBLB1 WWL6 VSS VDD VDD VSS rf_cell
Xr7c0 WBL0 WBLB0 WWL7 VSS VDD VDD VSS rf_cell
Xr7c1 WBL1 WBLB1 WWL7 VSS VDD VDD VSS rf_cell
Xr8c0 WBL0 WBLB0 WWL8 VSS VDD VDD VSS rf_cell
Xr8c1 WBL1 WBLB1 WWL8 VSS VDD VDD VSS rf_cell
Xr9c0 WBL0 WBLB0 WWL9 VSS VDD VDD VSS rf_cell
Xr9c1 WBL1 WBLB1 WWL9 VSS VDD VDD VSS rf_cell
Xr10c0 WBL0 WBLB0 WWL10 VSS VDD VDD VSS rf_cell
Xr10c1 WBL1 WBLB1 WWL10 VSS VDD VDD VSS rf_cell
Xr11c0 WBL0 WBLB0 WWL11 VSS VDD VDD VSS rf_cell
Xr11c1 WBL1 WBLB1 WWL11 VSS VDD VDD VSS rf_cell
Xr12c0 WBL0 WBLB0 WWL12 VSS VDD VDD VSS rf_cell
Xr12c1 WBL1 WBLB1 WWL12 VSS VDD VDD VSS rf_cell
Xr13c0 WBL0 WBLB0 WWL13 VSS VDD VDD VSS rf_cell
Xr13c1 WBL1 WBLB1 WWL13 VSS VDD VDD VSS rf_cell
Xr14c0 WBL0 WBLB0 WWL14 VSS VDD VDD VSS rf_cell
Xr14c1 WBL1 WBLB1 WWL14 VSS VDD VDD VSS rf_cell
Xr15c0 WBL0 WBLB0 WWL15 VSS VDD VDD VSS rf_cell
Xr15c1 WBL1 WBLB1 WWL15 VSS VDD VDD VSS rf_cell

* OTHER COLUMNS' ACCESS GATES
Xaccess_high0 VDD WWL0 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low0 VSS WWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high1 VDD WWL1 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high2 VDD WWL2 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high3 VDD WWL3 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high4 VDD WWL4 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high5 VDD WWL5 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high6 VDD WWL6 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high7 VDD WWL7 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high8 VDD WWL8 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high9 VDD WWL9 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high10 VDD WWL10 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high11 VDD WWL11 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high12 VDD WWL12 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high13 VDD WWL13 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high14 VDD WWL14 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_high15 VDD WWL15 VDD VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
Xaccess_low15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34

* WIRE LOADS
C_CLK CLK VSS 30.4f
C_WE WE VSS 2f
C_WA0 WA0 VSS 2f
C_WA1 WA1 VSS 2f
C_WA2 WA2 VSS 2f
C_WA3 WA3 VSS 2f
C_D0 D0 VSS 2f
C_D1 D1 VSS 2f
C_WBL0 WBL0 VSS 8f
C_WBLB0 WBLB0 VSS 8f
C_WBL1 WBL1 VSS 8f
C_WBLB1 WBLB1 VSS 8f
C_WWL0 WWL0 VSS 11.2f
C_WWL1 WWL1 VSS 11.2f
C_WWL2 WWL2 VSS 11.2f
C_WWL3 WWL3 VSS 11.2f
C_WWL4 WWL4 VSS 11.2f
C_WWL5 WWL5 VSS 11.2f
C_WWL6 WWL6 VSS 11.2f
C_WWL7 WWL7 VSS 11.2f
C_WWL8 WWL8 VSS 11.2f
C_WWL9 WWL9 VSS 11.2f
C_WWL10 WWL10 VSS 11.2f
C_WWL11 WWL11 VSS 11.2f
C_WWL12 WWL12 VSS 11.2f
C_WWL13 WWL13 VSS 11.2f
C_WWL14 WWL14 VSS 11.2f
C_WWL15 WWL15 VSS 11.2f

.option klu
.tran 20p 60n 0 100p
.control
set num_threads=1
save v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7) v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
run

* WINDOWS
* Cycle k runs from its CLK rise to the next one and writes rows[k], or none for 16.
* The first cycle is left out because the flops start from the operating point.
compose rows values 0 1 3 2 6 14 15 0 5 10 16
let unselected_peak = 0
let selected_peak = vdd_level
let cycle = 1
while cycle < 11
  let start = 5e-9 + 5e-9*cycle
  let inside = (time ge start) * (time lt start + 5e-9)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let peak = vecmax(v(WWL$row) * inside)
    if rows[cycle] = $row
      if peak < selected_peak
        let selected_peak = peak
      end
    else
      if peak > unselected_peak
        let unselected_peak = peak
      end
    end
  end
  let cycle = cycle + 1
end

* A write path that never raised its row would pass the race, so the race figure is
* printed only when every written row rose past half the supply.
let selected_wwl_mv = selected_peak*1000
print selected_wwl_mv
if selected_peak > vdd_level/2
  let unselected_wwl_mv = unselected_peak*1000
  print unselected_wwl_mv
end
.endc
.end
