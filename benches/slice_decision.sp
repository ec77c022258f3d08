Sense slice decision time on the drawn slice

* SUPPLY AND REFERENCE
VVDD VDD 0 {vdd}
* VREF stands for the ladder's output, which its decoupling holds through a decision.
VREF VREF 0 {vdd - 0.02}

* CONTROLS
* Every control comes through 300 ohm.
* The first cycle pulls the bitline well below the threshold, so the second decision moves Q.
VSAE SAE_SRC 0 PWL(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd})
RSAE SAE_SRC SAE 300
VPCHB PCHB_SRC 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd} 10.5n {vdd} 10.55n 0 13.5n 0 13.55n {vdd})
RPCHB PCHB_SRC PCHB 300
VTHB THB_SRC 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 3.5n 0 3.55n {vdd} 10.5n {vdd} 10.55n 0 13.5n 0 13.55n {vdd})
RTHB THB_SRC THB 300
VCALB CALB_SRC 0 {vdd}
RCALB CALB_SRC CALB 300
VPULL PULL_SRC 0 PWL(0 0 3.8n 0 3.85n {vdd} 4.5n {vdd} 4.55n 0)
RPULL PULL_SRC PULL 300
VT0 T0_SRC 0 0
RT0 T0_SRC T0 300
VT1 T1_SRC 0 0
RT1 T1_SRC T1 300
VT2 T2_SRC 0 0
RT2 T2_SRC T2 300
VT3 T3_SRC 0 0
RT3 T3_SRC T3 300
VT4 T4_SRC 0 0
RT4 T4_SRC T4 300
VT5 T5_SRC 0 {vdd}
RT5 T5_SRC T5 300

* SLICE AND KIT LOADS
XDUT RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q VDD 0 sense_slice
XPULL RBL PULL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN QL Q 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQP QL Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCQ Q 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save v(q) v(sae) v(vdd)
tran 5p 20n
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran q_first find v(q) at=9.9n
meas tran q_second find v(q) at=19.9n
meas tran decision trig v(sae) val=$&half rise=2 targ v(q) val=$&half cross=last
if (abs(q_second - q_first) > half)
  let decision_ns = decision*1e9
  print decision_ns
else
  echo "decision_ns = 99"
end
.endc
.end
