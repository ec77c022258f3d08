.subckt ref_ladder SLEEP VREF VDD VSS

* LADDER
* 48 equal units of about 440 ohm, VREF three units below VDD, so VREF = 45/48 VDD = 0.9375 VDD.
* The tap's 1.2 kohm is set by the threshold switches, not the current: the 16 switches kick VREF up
* as they open and down as they close, when VREF carries the 16 threshold capacitors, and the tap
* must pull VREF back within the low phase for the slices to sample the tap's level, which the trim
* span in the core needs at sf_cold.
XR0 VDD N1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR1 N1 N2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR2 N2 VREF VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR3 VREF N3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR4 N3 N4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR5 N4 N5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR6 N5 N6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR7 N6 N7 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR8 N7 N8 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR9 N8 N9 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR10 N9 N10 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR11 N10 N11 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR12 N11 N12 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR13 N12 N13 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR14 N13 N14 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR15 N14 N15 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR16 N15 N16 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR17 N16 N17 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR18 N17 N18 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR19 N18 N19 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR20 N19 N20 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR21 N20 N21 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR22 N21 N22 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR23 N22 N23 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR24 N23 N24 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR25 N24 N25 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR26 N25 N26 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR27 N26 N27 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR28 N27 N28 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR29 N28 N29 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR30 N29 N30 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR31 N30 N31 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR32 N31 N32 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR33 N32 N33 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR34 N33 N34 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR35 N34 N35 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR36 N35 N36 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR37 N36 N37 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR38 N37 N38 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR39 N38 N39 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR40 N39 N40 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR41 N40 N41 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR42 N41 N42 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR43 N42 N43 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR44 N43 N44 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR45 N44 N45 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR46 N45 N46 VSS sky130_fd_pr__res_high_po w=2.85 l=2.6
XR47 N46 FOOT VSS sky130_fd_pr__res_high_po w=2.85 l=2.6

* FOOTER
* Cut at the bottom, so VREF rises to VDD in sleep. Cut at the top, it would start the wake-up 130 mV low.
XFOOT FOOT WAKE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 50 ohm on, 0.2% of the ladder
XWN WAKE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XWP WAKE SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* DECOUPLING
* The 16 threshold capacitors, 1.9 pF while the switches are closed, hold VREF between reads, so
* the decoupling is small; a larger one would slow the wake from sleep, where VREF starts at VDD.
XDEC VREF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ref_ladder
