* ridge-sense standby current, CLK stopped low and SLEEP high
.include $ROOT/cells/rf_array.spice
.include $ROOT/cells/ridge_sense.spice
.csparam vdd_level={vdd}

* SUPPLIES
Vsupply supply_source 0 PWL(0 0 10n {vdd})
Rsupply supply_source VDD 0.5
Vlogic logic_source 0 PWL(0 0 10n {vdd})

* PINS
* Two write-and-read cycles set the latches and cells, then CLK stops low and SLEEP rises.
Vclk clk_source 0 PWL(0 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 25n 0 25.1n {vdd} 27.5n {vdd} 27.6n 0)
Rclk clk_source CLK 500
Vsleep sleep_source 0 PWL(0 0 35n 0 35.1n {vdd})
Rsleep sleep_source SLEEP 500
Vre re_source 0 PWL(0 0 22.5n 0 22.6n {vdd} 27.5n {vdd} 27.6n 0)
Rre re_source RE 500
Vwe we_source 0 PWL(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0)
Rwe we_source WE 500
Rra0 RA0 0 500
Rra1 RA1 0 500
Rra2 RA2 0 500
Rra3 RA3 0 500
Rwa0 WA0 0 500
Rwa1 WA1 0 500
Rwa2 WA2 0 500
Rwa3 WA3 0 500
* D alternates across the word
Rd0 D0 0 500
Rd1 D1 logic_source 500
Rd2 D2 0 500
Rd3 D3 logic_source 500
Rd4 D4 0 500
Rd5 D5 logic_source 500
Rd6 D6 0 500
Rd7 D7 logic_source 500
Rd8 D8 0 500
Rd9 D9 logic_source 500
Rd10 D10 0 500
Rd11 D11 logic_source 500
Rd12 D12 0 500
Rd13 D13 logic_source 500
Rd14 D14 0 500
Rd15 D15 logic_source 500
Rcal CAL 0 500
* trim codes at mid-scale
Rtrim_high_source trim_high logic_source 1
Rtrim_low_source trim_low 0 1
Rtrim0 TRIM0 trim_low 500
Rtrim1 TRIM1 trim_low 500
Rtrim2 TRIM2 trim_low 500
Rtrim3 TRIM3 trim_low 500
Rtrim4 TRIM4 trim_low 500
Rtrim5 TRIM5 trim_high 500
Rtrim6 TRIM6 trim_low 500
Rtrim7 TRIM7 trim_low 500
Rtrim8 TRIM8 trim_low 500
Rtrim9 TRIM9 trim_low 500
Rtrim10 TRIM10 trim_low 500
Rtrim11 TRIM11 trim_high 500
Rtrim12 TRIM12 trim_low 500
Rtrim13 TRIM13 trim_low 500
Rtrim14 TRIM14 trim_low 500
Rtrim15 TRIM15 trim_low 500
Rtrim16 TRIM16 trim_low 500
Rtrim17 TRIM17 trim_high 500
Rtrim18 TRIM18 trim_low 500
Rtrim19 TRIM19 trim_low 500
Rtrim20 TRIM20 trim_low 500
Rtrim21 TRIM21 trim_low 500
Rtrim22 TRIM22 trim_low 500
Rtrim23 TRIM23 trim_high 500
Rtrim24 TRIM24 trim_low 500
Rtrim25 TRIM25 trim_low 500
Rtrim26 TRIM26 trim_low 500
Rtrim27 TRIM27 trim_low 500
Rtrim28 TRIM28 trim_low 500
Rtrim29 TRIM29 trim_high 500
Rtrim30 TRIM30 trim_low 500
Rtrim31 TRIM31 trim_low 500
Rtrim32 TRIM32 trim_low 500
Rtrim33 TRIM33 trim_low 500
Rtrim34 TRIM34 trim_low 500
Rtrim35 TRIM35 trim_high 500
Rtrim36 TRIM36 trim_low 500
Rtrim37 TRIM37 trim_low 500
Rtrim38 TRIM38 trim_low 500
Rtrim39 TRIM39 trim_low 500
Rtrim40 TRIM40 trim_low 500
Rtrim41 TRIM41 trim_high 500
Rtrim42 TRIM42 trim_low 500
Rtrim43 TRIM43 trim_low 500
Rtrim44 TRIM44 trim_low 500
Rtrim45 TRIM45 trim_low 500
Rtrim46 TRIM46 trim_low 500
Rtrim47 TRIM47 trim_high 500
Rtrim48 TRIM48 trim_low 500
Rtrim49 TRIM49 trim_low 500
Rtrim50 TRIM50 trim_low 500
Rtrim51 TRIM51 trim_low 500
Rtrim52 TRIM52 trim_low 500
Rtrim53 TRIM53 trim_high 500
Rtrim54 TRIM54 trim_low 500
Rtrim55 TRIM55 trim_low 500
Rtrim56 TRIM56 trim_low 500
Rtrim57 TRIM57 trim_low 500
Rtrim58 TRIM58 trim_low 500
Rtrim59 TRIM59 trim_high 500
Rtrim60 TRIM60 trim_low 500
Rtrim61 TRIM61 trim_low 500
Rtrim62 TRIM62 trim_low 500
Rtrim63 TRIM63 trim_low 500
Rtrim64 TRIM64 trim_low 500
Rtrim65 TRIM65 trim_high 500
Rtrim66 TRIM66 trim_low 500
Rtrim67 TRIM67 trim_low 500
Rtrim68 TRIM68 trim_low 500
Rtrim69 TRIM69 trim_low 500
Rtrim70 TRIM70 trim_low 500
Rtrim71 TRIM71 trim_high 500
Rtrim72 TRIM72 trim_low 500
Rtrim73 TRIM73 trim_low 500
Rtrim74 TRIM74 trim_low 500
Rtrim75 TRIM75 trim_low 500
Rtrim76 TRIM76 trim_low 500
Rtrim77 TRIM77 trim_high 500
Rtrim78 TRIM78 trim_low 500
Rtrim79 TRIM79 trim_low 500
Rtrim80 TRIM80 trim_low 500
Rtrim81 TRIM81 trim_low 500
Rtrim82 TRIM82 trim_low 500
Rtrim83 TRIM83 trim_high 500
Rtrim84 TRIM84 trim_low 500
Rtrim85 TRIM85 trim_low 500
Rtrim86 TRIM86 trim_low 500
Rtrim87 TRIM87 trim_low 500
Rtrim88 TRIM88 trim_low 500
Rtrim89 TRIM89 trim_high 500
Rtrim90 TRIM90 trim_low 500
Rtrim91 TRIM91 trim_low 500
Rtrim92 TRIM92 trim_low 500
Rtrim93 TRIM93 trim_low 500
Rtrim94 TRIM94 trim_low 500
Rtrim95 TRIM95 trim_high 500

* CORE
* one ammeter for each supply pin of the core
Vvdd_array VDD VDD_ARRAY 0
Vvdd_sense VDD VDD_SENSE 0
Vvdd_chain VDD VDD_CHAIN 0
Vvdd_read VDD VDD_READ 0
Vvdd_write VDD VDD_WRITE 0
Vvdd_ref VDD VDD_REF 0
Xcore VDD_ARRAY 0 VDD_SENSE VDD_CHAIN VDD_READ VDD_WRITE VDD_REF CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 TRIM90 TRIM91 TRIM92 TRIM93 TRIM94 TRIM95 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ridge_sense
Cload0 Q0 0 10f
Cload1 Q1 0 10f
Cload2 Q2 0 10f
Cload3 Q3 0 10f
Cload4 Q4 0 10f
Cload5 Q5 0 10f
Cload6 Q6 0 10f
Cload7 Q7 0 10f
Cload8 Q8 0 10f
Cload9 Q9 0 10f
Cload10 Q10 0 10f
Cload11 Q11 0 10f
Cload12 Q12 0 10f
Cload13 Q13 0 10f
Cload14 Q14 0 10f
Cload15 Q15 0 10f

* KLU, and long steps once the clock has stopped.
.option klu
.tran 50p 120n 0 500p
.control
save i(Vsupply) v(VDD) i(Vvdd_array) i(Vvdd_sense) i(Vvdd_chain) i(Vvdd_read) i(Vvdd_write) i(Vvdd_ref)
run
* The ladder's decoupling settles well before 90 ns, so the window holds leakage only.
meas tran supply_current avg i(Vsupply) from=90n to=120n
let current_ua = -supply_current*1e6
print current_ua
* leakage by supply pin
meas tran array_current avg i(Vvdd_array) from=90n to=120n
let array_ua = array_current*1e6
print array_ua
meas tran sense_current avg i(Vvdd_sense) from=90n to=120n
let sense_ua = sense_current*1e6
print sense_ua
meas tran chain_current avg i(Vvdd_chain) from=90n to=120n
let chain_ua = chain_current*1e6
print chain_ua
meas tran read_decoder_current avg i(Vvdd_read) from=90n to=120n
let read_decoder_ua = read_decoder_current*1e6
print read_decoder_ua
meas tran write_path_current avg i(Vvdd_write) from=90n to=120n
let write_path_ua = write_path_current*1e6
print write_path_ua
meas tran ladder_current avg i(Vvdd_ref) from=90n to=120n
let ladder_ua = ladder_current*1e6
print ladder_ua
.endc
.end
