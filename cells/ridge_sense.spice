* Typed out by cells/ridge_sense.py

.subckt ridge_sense VDD VSS VDD_SENSE VDD_CHAIN VDD_READ VDD_WRITE VDD_REF CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 TRIM90 TRIM91 TRIM92 TRIM93 TRIM94 TRIM95 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15

* READ PATH CONTROL
Xread_decoder CLK RE CAL RA0 RA1 RA2 RA3 RWLEN REL CALL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD_READ VSS read_decoder
Xsae_chain CLK REL CALL SAE PCHB CALB THB RWLEN VDD_CHAIN VSS sae_chain
Xladder SLEEP VREF VDD_REF VSS ref_ladder

* WRITE PATH
Xwrite_decoder CLK WE WA0 WA1 WA2 WA3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD_WRITE VSS write_decoder
Xdriver0 CLK D0 WBL0 WBLB0 VDD_WRITE VSS write_driver
Xdriver1 CLK D1 WBL1 WBLB1 VDD_WRITE VSS write_driver
Xdriver2 CLK D2 WBL2 WBLB2 VDD_WRITE VSS write_driver
Xdriver3 CLK D3 WBL3 WBLB3 VDD_WRITE VSS write_driver
Xdriver4 CLK D4 WBL4 WBLB4 VDD_WRITE VSS write_driver
Xdriver5 CLK D5 WBL5 WBLB5 VDD_WRITE VSS write_driver
Xdriver6 CLK D6 WBL6 WBLB6 VDD_WRITE VSS write_driver
Xdriver7 CLK D7 WBL7 WBLB7 VDD_WRITE VSS write_driver
Xdriver8 CLK D8 WBL8 WBLB8 VDD_WRITE VSS write_driver
Xdriver9 CLK D9 WBL9 WBLB9 VDD_WRITE VSS write_driver
Xdriver10 CLK D10 WBL10 WBLB10 VDD_WRITE VSS write_driver
Xdriver11 CLK D11 WBL11 WBLB11 VDD_WRITE VSS write_driver
Xdriver12 CLK D12 WBL12 WBLB12 VDD_WRITE VSS write_driver
Xdriver13 CLK D13 WBL13 WBLB13 VDD_WRITE VSS write_driver
Xdriver14 CLK D14 WBL14 WBLB14 VDD_WRITE VSS write_driver
Xdriver15 CLK D15 WBL15 WBLB15 VDD_WRITE VSS write_driver

* ARRAY
Xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS rf_array

* SENSE SLICES
Xslice0 RBL0 VREF PCHB CALB THB SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 Q0 VDD_SENSE VSS sense_slice
Xslice1 RBL1 VREF PCHB CALB THB SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 Q1 VDD_SENSE VSS sense_slice
Xslice2 RBL2 VREF PCHB CALB THB SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 Q2 VDD_SENSE VSS sense_slice
Xslice3 RBL3 VREF PCHB CALB THB SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 Q3 VDD_SENSE VSS sense_slice
Xslice4 RBL4 VREF PCHB CALB THB SAE TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 Q4 VDD_SENSE VSS sense_slice
Xslice5 RBL5 VREF PCHB CALB THB SAE TRIM30 TRIM31 TRIM32 TRIM33 TRIM34 TRIM35 Q5 VDD_SENSE VSS sense_slice
Xslice6 RBL6 VREF PCHB CALB THB SAE TRIM36 TRIM37 TRIM38 TRIM39 TRIM40 TRIM41 Q6 VDD_SENSE VSS sense_slice
Xslice7 RBL7 VREF PCHB CALB THB SAE TRIM42 TRIM43 TRIM44 TRIM45 TRIM46 TRIM47 Q7 VDD_SENSE VSS sense_slice
Xslice8 RBL8 VREF PCHB CALB THB SAE TRIM48 TRIM49 TRIM50 TRIM51 TRIM52 TRIM53 Q8 VDD_SENSE VSS sense_slice
Xslice9 RBL9 VREF PCHB CALB THB SAE TRIM54 TRIM55 TRIM56 TRIM57 TRIM58 TRIM59 Q9 VDD_SENSE VSS sense_slice
Xslice10 RBL10 VREF PCHB CALB THB SAE TRIM60 TRIM61 TRIM62 TRIM63 TRIM64 TRIM65 Q10 VDD_SENSE VSS sense_slice
Xslice11 RBL11 VREF PCHB CALB THB SAE TRIM66 TRIM67 TRIM68 TRIM69 TRIM70 TRIM71 Q11 VDD_SENSE VSS sense_slice
Xslice12 RBL12 VREF PCHB CALB THB SAE TRIM72 TRIM73 TRIM74 TRIM75 TRIM76 TRIM77 Q12 VDD_SENSE VSS sense_slice
Xslice13 RBL13 VREF PCHB CALB THB SAE TRIM78 TRIM79 TRIM80 TRIM81 TRIM82 TRIM83 Q13 VDD_SENSE VSS sense_slice
Xslice14 RBL14 VREF PCHB CALB THB SAE TRIM84 TRIM85 TRIM86 TRIM87 TRIM88 TRIM89 Q14 VDD_SENSE VSS sense_slice
Xslice15 RBL15 VREF PCHB CALB THB SAE TRIM90 TRIM91 TRIM92 TRIM93 TRIM94 TRIM95 Q15 VDD_SENSE VSS sense_slice

* WIRE LOADS
C_CLK CLK VSS 30.4f
C_SAE SAE VSS 44.8f
C_PCHB PCHB VSS 44.8f
C_CALB CALB VSS 44.8f
C_THB THB VSS 44.8f
C_VREF VREF VSS 46.8f
C_RWLEN RWLEN VSS 8.0f
C_REL REL VSS 8.0f
C_CALL CALL VSS 8.0f
C_RE RE VSS 2.0f
C_WE WE VSS 2.0f
C_SLEEP SLEEP VSS 2.0f
C_CAL CAL VSS 2.0f
C_RA0 RA0 VSS 2.0f
C_RA1 RA1 VSS 2.0f
C_RA2 RA2 VSS 2.0f
C_RA3 RA3 VSS 2.0f
C_WA0 WA0 VSS 2.0f
C_WA1 WA1 VSS 2.0f
C_WA2 WA2 VSS 2.0f
C_WA3 WA3 VSS 2.0f
C_D0 D0 VSS 2.0f
C_D1 D1 VSS 2.0f
C_D2 D2 VSS 2.0f
C_D3 D3 VSS 2.0f
C_D4 D4 VSS 2.0f
C_D5 D5 VSS 2.0f
C_D6 D6 VSS 2.0f
C_D7 D7 VSS 2.0f
C_D8 D8 VSS 2.0f
C_D9 D9 VSS 2.0f
C_D10 D10 VSS 2.0f
C_D11 D11 VSS 2.0f
C_D12 D12 VSS 2.0f
C_D13 D13 VSS 2.0f
C_D14 D14 VSS 2.0f
C_D15 D15 VSS 2.0f
C_Q0 Q0 VSS 2.0f
C_Q1 Q1 VSS 2.0f
C_Q2 Q2 VSS 2.0f
C_Q3 Q3 VSS 2.0f
C_Q4 Q4 VSS 2.0f
C_Q5 Q5 VSS 2.0f
C_Q6 Q6 VSS 2.0f
C_Q7 Q7 VSS 2.0f
C_Q8 Q8 VSS 2.0f
C_Q9 Q9 VSS 2.0f
C_Q10 Q10 VSS 2.0f
C_Q11 Q11 VSS 2.0f
C_Q12 Q12 VSS 2.0f
C_Q13 Q13 VSS 2.0f
C_Q14 Q14 VSS 2.0f
C_Q15 Q15 VSS 2.0f
C_TRIM0 TRIM0 VSS 22.4f
C_TRIM1 TRIM1 VSS 22.4f
C_TRIM2 TRIM2 VSS 22.4f
C_TRIM3 TRIM3 VSS 22.4f
C_TRIM4 TRIM4 VSS 22.4f
C_TRIM5 TRIM5 VSS 22.4f
C_TRIM6 TRIM6 VSS 22.4f
C_TRIM7 TRIM7 VSS 22.4f
C_TRIM8 TRIM8 VSS 22.4f
C_TRIM9 TRIM9 VSS 22.4f
C_TRIM10 TRIM10 VSS 22.4f
C_TRIM11 TRIM11 VSS 22.4f
C_TRIM12 TRIM12 VSS 22.4f
C_TRIM13 TRIM13 VSS 22.4f
C_TRIM14 TRIM14 VSS 22.4f
C_TRIM15 TRIM15 VSS 22.4f
C_TRIM16 TRIM16 VSS 22.4f
C_TRIM17 TRIM17 VSS 22.4f
C_TRIM18 TRIM18 VSS 22.4f
C_TRIM19 TRIM19 VSS 22.4f
C_TRIM20 TRIM20 VSS 22.4f
C_TRIM21 TRIM21 VSS 22.4f
C_TRIM22 TRIM22 VSS 22.4f
C_TRIM23 TRIM23 VSS 22.4f
C_TRIM24 TRIM24 VSS 22.4f
C_TRIM25 TRIM25 VSS 22.4f
C_TRIM26 TRIM26 VSS 22.4f
C_TRIM27 TRIM27 VSS 22.4f
C_TRIM28 TRIM28 VSS 22.4f
C_TRIM29 TRIM29 VSS 22.4f
C_TRIM30 TRIM30 VSS 22.4f
C_TRIM31 TRIM31 VSS 22.4f
C_TRIM32 TRIM32 VSS 22.4f
C_TRIM33 TRIM33 VSS 22.4f
C_TRIM34 TRIM34 VSS 22.4f
C_TRIM35 TRIM35 VSS 22.4f
C_TRIM36 TRIM36 VSS 22.4f
C_TRIM37 TRIM37 VSS 22.4f
C_TRIM38 TRIM38 VSS 22.4f
C_TRIM39 TRIM39 VSS 22.4f
C_TRIM40 TRIM40 VSS 22.4f
C_TRIM41 TRIM41 VSS 22.4f
C_TRIM42 TRIM42 VSS 22.4f
C_TRIM43 TRIM43 VSS 22.4f
C_TRIM44 TRIM44 VSS 22.4f
C_TRIM45 TRIM45 VSS 22.4f
C_TRIM46 TRIM46 VSS 22.4f
C_TRIM47 TRIM47 VSS 22.4f
C_TRIM48 TRIM48 VSS 22.4f
C_TRIM49 TRIM49 VSS 22.4f
C_TRIM50 TRIM50 VSS 22.4f
C_TRIM51 TRIM51 VSS 22.4f
C_TRIM52 TRIM52 VSS 22.4f
C_TRIM53 TRIM53 VSS 22.4f
C_TRIM54 TRIM54 VSS 22.4f
C_TRIM55 TRIM55 VSS 22.4f
C_TRIM56 TRIM56 VSS 22.4f
C_TRIM57 TRIM57 VSS 22.4f
C_TRIM58 TRIM58 VSS 22.4f
C_TRIM59 TRIM59 VSS 22.4f
C_TRIM60 TRIM60 VSS 22.4f
C_TRIM61 TRIM61 VSS 22.4f
C_TRIM62 TRIM62 VSS 22.4f
C_TRIM63 TRIM63 VSS 22.4f
C_TRIM64 TRIM64 VSS 22.4f
C_TRIM65 TRIM65 VSS 22.4f
C_TRIM66 TRIM66 VSS 22.4f
C_TRIM67 TRIM67 VSS 22.4f
C_TRIM68 TRIM68 VSS 22.4f
C_TRIM69 TRIM69 VSS 22.4f
C_TRIM70 TRIM70 VSS 22.4f
C_TRIM71 TRIM71 VSS 22.4f
C_TRIM72 TRIM72 VSS 22.4f
C_TRIM73 TRIM73 VSS 22.4f
C_TRIM74 TRIM74 VSS 22.4f
C_TRIM75 TRIM75 VSS 22.4f
C_TRIM76 TRIM76 VSS 22.4f
C_TRIM77 TRIM77 VSS 22.4f
C_TRIM78 TRIM78 VSS 22.4f
C_TRIM79 TRIM79 VSS 22.4f
C_TRIM80 TRIM80 VSS 22.4f
C_TRIM81 TRIM81 VSS 22.4f
C_TRIM82 TRIM82 VSS 22.4f
C_TRIM83 TRIM83 VSS 22.4f
C_TRIM84 TRIM84 VSS 22.4f
C_TRIM85 TRIM85 VSS 22.4f
C_TRIM86 TRIM86 VSS 22.4f
C_TRIM87 TRIM87 VSS 22.4f
C_TRIM88 TRIM88 VSS 22.4f
C_TRIM89 TRIM89 VSS 22.4f
C_TRIM90 TRIM90 VSS 22.4f
C_TRIM91 TRIM91 VSS 22.4f
C_TRIM92 TRIM92 VSS 22.4f
C_TRIM93 TRIM93 VSS 22.4f
C_TRIM94 TRIM94 VSS 22.4f
C_TRIM95 TRIM95 VSS 22.4f
C_RBL0 RBL0 VSS 19.8f
C_RBL1 RBL1 VSS 19.8f
C_RBL2 RBL2 VSS 19.8f
C_RBL3 RBL3 VSS 19.8f
C_RBL4 RBL4 VSS 19.8f
C_RBL5 RBL5 VSS 19.8f
C_RBL6 RBL6 VSS 19.8f
C_RBL7 RBL7 VSS 19.8f
C_RBL8 RBL8 VSS 19.8f
C_RBL9 RBL9 VSS 19.8f
C_RBL10 RBL10 VSS 19.8f
C_RBL11 RBL11 VSS 19.8f
C_RBL12 RBL12 VSS 19.8f
C_RBL13 RBL13 VSS 19.8f
C_RBL14 RBL14 VSS 19.8f
C_RBL15 RBL15 VSS 19.8f

.ends ridge_sense
