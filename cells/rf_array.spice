* typed out by cells/rf_array.py
.subckt rf_array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 VDD VSS

* CELLS
Xr0c0 WBL0 WBLB0 WWL0 RWL0 RBL0 VDD VSS rf_cell
Xr0c1 WBL1 WBLB1 WWL0 RWL0 RBL1 VDD VSS rf_cell
Xr0c2 WBL2 WBLB2 WWL0 RWL0 RBL2 VDD VSS rf_cell
Xr0c3 WBL3 WBLB3 WWL0 RWL0 RBL3 VDD VSS rf_cell
Xr0c4 WBL4 WBLB4 WWL0 RWL0 RBL4 VDD VSS rf_cell
Xr0c5 WBL5 WBLB5 WWL0 RWL0 RBL5 VDD VSS rf_cell
Xr0c6 WBL6 WBLB6 WWL0 RWL0 RBL6 VDD VSS rf_cell
Xr0c7 WBL7 WBLB7 WWL0 RWL0 RBL7 VDD VSS rf_cell
Xr0c8 WBL8 WBLB8 WWL0 RWL0 RBL8 VDD VSS rf_cell
Xr0c9 WBL9 WBLB9 WWL0 RWL0 RBL9 VDD VSS rf_cell
Xr0c10 WBL10 WBLB10 WWL0 RWL0 RBL10 VDD VSS rf_cell
Xr0c11 WBL11 WBLB11 WWL0 RWL0 RBL11 VDD VSS rf_cell
Xr0c12 WBL12 WBLB12 WWL0 RWL0 RBL12 VDD VSS rf_cell
Xr0c13 WBL13 WBLB13 WWL0 RWL0 RBL13 VDD VSS rf_cell
Xr0c14 WBL14 WBLB14 WWL0 RWL0 RBL14 VDD VSS rf_cell
Xr0c15 WBL15 WBLB15 WWL0 RWL0 RBL15 VDD VSS rf_cell
Xr1c0 WBL0 WBLB0 WWL1 RWL1 RBL0 VDD VSS rf_cell
Xr1c1 WBL1 WBLB1 WWL1 RWL1 RBL1 VDD VSS rf_cell
Xr1c2 WBL2 WBLB2 WWL1 RWL1 RBL2 VDD VSS rf_cell
Xr1c3 WBL3 WBLB3 WWL1 RWL1 RBL3 VDD VSS rf_cell
Xr1c4 WBL4 WBLB4 WWL1 RWL1 RBL4 VDD VSS rf_cell
Xr1c5 WBL5 WBLB5 WWL1 RWL1 RBL5 VDD VSS rf_cell
Xr1c6 WBL6 WBLB6 WWL1 RWL1 RBL6 VDD VSS rf_cell
Xr1c7 WBL7 WBLB7 WWL1 RWL1 RBL7 VDD VSS rf_cell
Xr1c8 WBL8 WBLB8 WWL1 RWL1 RBL8 VDD VSS rf_cell
Xr1c9 WBL9 WBLB9 WWL1 RWL1 RBL9 VDD VSS rf_cell
Xr1c10 WBL10 WBLB10 WWL1 RWL1 RBL10 VDD VSS rf_cell
Xr1c11 WBL11 WBLB11 WWL1 RWL1 RBL11 VDD VSS rf_cell
Xr1c12 WBL12 WBLB12 WWL1 RWL1 RBL12 VDD VSS rf_cell
Xr1c13 WBL13 WBLB13 WWL1 RWL1 RBL13 VDD VSS rf_cell
Xr1c14 WBL14 WBLB14 WWL1 RWL1 RBL14 VDD VSS rf_cell
Xr1c15 WBL15 WBLB15 WWL1 RWL1 RBL15 VDD VSS rf_cell
Xr2c0 WBL0 WBLB0 WWL2 RWL2 RBL0 VDD VSS rf_cell
Xr2c1 WBL1 WBLB1 WWL2 RWL2 RBL1 VDD VSS rf_cell
Xr2c2 WBL2 WBLB2 WWL2 RWL2 RBL2 VDD VSS rf_cell
Xr2c3 WBL3 WBLB3 WWL2 RWL2 RBL3 VDD VSS rf_cell
Xr2c4 WBL4 WBLB4 WWL2 RWL2 RBL4 VDD VSS rf_cell
Xr2c5 WBL5 WBLB5 WWL2 RWL2 RBL5 VDD VSS rf_cell
Xr2c6 WBL6 WBLB6 WWL2 RWL2 RBL6 VDD VSS rf_cell
Xr2c7 WBL7 WBLB7 WWL2 RWL2 RBL7 VDD VSS rf_cell
Xr2c8 WBL8 WBLB8 WWL2 RWL2 RBL8 VDD VSS rf_cell
Xr2c9 WBL9 WBLB9 WWL2 RWL2 RBL9 VDD VSS rf_cell
Xr2c10 WBL10 WBLB10 WWL2 RWL2 RBL10 VDD VSS rf_cell
Xr2c11 WBL11 WBLB11 WWL2 RWL2 RBL11 VDD VSS rf_cell
Xr2c12 WBL12 WBLB12 WWL2 RWL2 RBL12 VDD VSS rf_cell
Xr2c13 WBL13 WBLB13 WWL2 RWL2 RBL13 VDD VSS rf_cell
Xr2c14 WBL14 WBLB14 WWL2 RWL2 RBL14 VDD VSS rf_cell
Xr2c15 WBL15 WBLB15 WWL2 RWL2 RBL15 VDD VSS rf_cell
Xr3c0 WBL0 WBLB0 WWL3 RWL3 RBL0 VDD VSS rf_cell
Xr3c1 WBL1 WBLB1 WWL3 RWL3 RBL1 VDD VSS rf_cell
Xr3c2 WBL2 WBLB2 WWL3 RWL3 RBL2 VDD VSS rf_cell
Xr3c3 WBL3 WBLB3 WWL3 RWL3 RBL3 VDD VSS rf_cell
Xr3c4 WBL4 WBLB4 WWL3 RWL3 RBL4 VDD VSS rf_cell
Xr3c5 WBL5 WBLB5 WWL3 RWL3 RBL5 VDD VSS rf_cell
Xr3c6 WBL6 WBLB6 WWL3 RWL3 RBL6 VDD VSS rf_cell
Xr3c7 WBL7 WBLB7 WWL3 RWL3 RBL7 VDD VSS rf_cell
Xr3c8 WBL8 WBLB8 WWL3 RWL3 RBL8 VDD VSS rf_cell
Xr3c9 WBL9 WBLB9 WWL3 RWL3 RBL9 VDD VSS rf_cell
Xr3c10 WBL10 WBLB10 WWL3 RWL3 RBL10 VDD VSS rf_cell
Xr3c11 WBL11 WBLB11 WWL3 RWL3 RBL11 VDD VSS rf_cell
Xr3c12 WBL12 WBLB12 WWL3 RWL3 RBL12 VDD VSS rf_cell
Xr3c13 WBL13 WBLB13 WWL3 RWL3 RBL13 VDD VSS rf_cell
Xr3c14 WBL14 WBLB14 WWL3 RWL3 RBL14 VDD VSS rf_cell
Xr3c15 WBL15 WBLB15 WWL3 RWL3 RBL15 VDD VSS rf_cell
Xr4c0 WBL0 WBLB0 WWL4 RWL4 RBL0 VDD VSS rf_cell
Xr4c1 WBL1 WBLB1 WWL4 RWL4 RBL1 VDD VSS rf_cell
Xr4c2 WBL2 WBLB2 WWL4 RWL4 RBL2 VDD VSS rf_cell
Xr4c3 WBL3 WBLB3 WWL4 RWL4 RBL3 VDD VSS rf_cell
Xr4c4 WBL4 WBLB4 WWL4 RWL4 RBL4 VDD VSS rf_cell
Xr4c5 WBL5 WBLB5 WWL4 RWL4 RBL5 VDD VSS rf_cell
Xr4c6 WBL6 WBLB6 WWL4 RWL4 RBL6 VDD VSS rf_cell
Xr4c7 WBL7 WBLB7 WWL4 RWL4 RBL7 VDD VSS rf_cell
Xr4c8 WBL8 WBLB8 WWL4 RWL4 RBL8 VDD VSS rf_cell
Xr4c9 WBL9 WBLB9 WWL4 RWL4 RBL9 VDD VSS rf_cell
Xr4c10 WBL10 WBLB10 WWL4 RWL4 RBL10 VDD VSS rf_cell
Xr4c11 WBL11 WBLB11 WWL4 RWL4 RBL11 VDD VSS rf_cell
Xr4c12 WBL12 WBLB12 WWL4 RWL4 RBL12 VDD VSS rf_cell
Xr4c13 WBL13 WBLB13 WWL4 RWL4 RBL13 VDD VSS rf_cell
Xr4c14 WBL14 WBLB14 WWL4 RWL4 RBL14 VDD VSS rf_cell
Xr4c15 WBL15 WBLB15 WWL4 RWL4 RBL15 VDD VSS rf_cell
Xr5c0 WBL0 WBLB0 WWL5 RWL5 RBL0 VDD VSS rf_cell
Xr5c1 WBL1 WBLB1 WWL5 RWL5 RBL1 VDD VSS rf_cell
Xr5c2 WBL2 WBLB2 WWL5 RWL5 RBL2 VDD VSS rf_cell
Xr5c3 WBL3 WBLB3 WWL5 RWL5 RBL3 VDD VSS rf_cell
Xr5c4 WBL4 WBLB4 WWL5 RWL5 RBL4 VDD VSS rf_cell
Xr5c5 WBL5 WBLB5 WWL5 RWL5 RBL5 VDD VSS rf_cell
Xr5c6 WBL6 WBLB6 WWL5 RWL5 RBL6 VDD VSS rf_cell
Xr5c7 WBL7 WBLB7 WWL5 RWL5 RBL7 VDD VSS rf_cell
Xr5c8 WBL8 WBLB8 WWL5 RWL5 RBL8 VDD VSS rf_cell
Xr5c9 WBL9 WBLB9 WWL5 RWL5 RBL9 VDD VSS rf_cell
Xr5c10 WBL10 WBLB10 WWL5 RWL5 RBL10 VDD VSS rf_cell
Xr5c11 WBL11 WBLB11 WWL5 RWL5 RBL11 VDD VSS rf_cell
Xr5c12 WBL12 WBLB12 WWL5 RWL5 RBL12 VDD VSS rf_cell
Xr5c13 WBL13 WBLB13 WWL5 RWL5 RBL13 VDD VSS rf_cell
Xr5c14 WBL14 WBLB14 WWL5 RWL5 RBL14 VDD VSS rf_cell
Xr5c15 WBL15 WBLB15 WWL5 RWL5 RBL15 VDD VSS rf_cell
Xr6c0 WBL0 WBLB0 WWL6 RWL6 RBL0 VDD VSS rf_cell
Xr6c1 WBL1 WBLB1 WWL6 RWL6 RBL1 VDD VSS rf_cell
Xr6c2 WBL2 WBLB2 WWL6 RWL6 RBL2 VDD VSS rf_cell
Xr6c3 WBL3 WBLB3 WWL6 RWL6 RBL3 VDD VSS rf_cell
Xr6c4 WBL4 WBLB4 WWL6 RWL6 RBL4 VDD VSS rf_cell
Xr6c5 WBL5 WBLB5 WWL6 RWL6 RBL5 VDD VSS rf_cell
Xr6c6 WBL6 WBLB6 WWL6 RWL6 RBL6 VDD VSS rf_cell
Xr6c7 WBL7 WBLB7 WWL6 RWL6 RBL7 VDD VSS rf_cell
Xr6c8 WBL8 WBLB8 WWL6 RWL6 RBL8 VDD VSS rf_cell
Xr6c9 WBL9 WBLB9 WWL6 RWL6 RBL9 VDD VSS rf_cell
Xr6c10 WBL10 WBLB10 WWL6 RWL6 RBL10 VDD VSS rf_cell
Xr6c11 WBL11 WBLB11 WWL6 RWL6 RBL11 VDD VSS rf_cell
Xr6c12 WBL12 WBLB12 WWL6 RWL6 RBL12 VDD VSS rf_cell
Xr6c13 WBL13 WBLB13 WWL6 RWL6 RBL13 VDD VSS rf_cell
Xr6c14 WBL14 WBLB14 WWL6 RWL6 RBL14 VDD VSS rf_cell
Xr6c15 WBL15 WBLB15 WWL6 RWL6 RBL15 VDD VSS rf_cell
Xr7c0 WBL0 WBLB0 WWL7 RWL7 RBL0 VDD VSS rf_cell
Xr7c1 WBL1 WBLB1 WWL7 RWL7 RBL1 VDD VSS rf_cell
Xr7c2 WBL2 WBLB2 WWL7 RWL7 RBL2 VDD VSS rf_cell
Xr7c3 WBL3 WBLB3 WWL7 RWL7 RBL3 VDD VSS rf_cell
Xr7c4 WBL4 WBLB4 WWL7 RWL7 RBL4 VDD VSS rf_cell
Xr7c5 WBL5 WBLB5 WWL7 RWL7 RBL5 VDD VSS rf_cell
Xr7c6 WBL6 WBLB6 WWL7 RWL7 RBL6 VDD VSS rf_cell
Xr7c7 WBL7 WBLB7 WWL7 RWL7 RBL7 VDD VSS rf_cell
Xr7c8 WBL8 WBLB8 WWL7 RWL7 RBL8 VDD VSS rf_cell
Xr7c9 WBL9 WBLB9 WWL7 RWL7 RBL9 VDD VSS rf_cell
Xr7c10 WBL10 WBLB10 WWL7 RWL7 RBL10 VDD VSS rf_cell
Xr7c11 WBL11 WBLB11 WWL7 RWL7 RBL11 VDD VSS rf_cell
Xr7c12 WBL12 WBLB12 WWL7 RWL7 RBL12 VDD VSS rf_cell
Xr7c13 WBL13 WBLB13 WWL7 RWL7 RBL13 VDD VSS rf_cell
Xr7c14 WBL14 WBLB14 WWL7 RWL7 RBL14 VDD VSS rf_cell
Xr7c15 WBL15 WBLB15 WWL7 RWL7 RBL15 VDD VSS rf_cell
Xr8c0 WBL0 WBLB0 WWL8 RWL8 RBL0 VDD VSS rf_cell
Xr8c1 WBL1 WBLB1 WWL8 RWL8 RBL1 VDD VSS rf_cell
Xr8c2 WBL2 WBLB2 WWL8 RWL8 RBL2 VDD VSS rf_cell
Xr8c3 WBL3 WBLB3 WWL8 RWL8 RBL3 VDD VSS rf_cell
Xr8c4 WBL4 WBLB4 WWL8 RWL8 RBL4 VDD VSS rf_cell
Xr8c5 WBL5 WBLB5 WWL8 RWL8 RBL5 VDD VSS rf_cell
Xr8c6 WBL6 WBLB6 WWL8 RWL8 RBL6 VDD VSS rf_cell
Xr8c7 WBL7 WBLB7 WWL8 RWL8 RBL7 VDD VSS rf_cell
Xr8c8 WBL8 WBLB8 WWL8 RWL8 RBL8 VDD VSS rf_cell
Xr8c9 WBL9 WBLB9 WWL8 RWL8 RBL9 VDD VSS rf_cell
Xr8c10 WBL10 WBLB10 WWL8 RWL8 RBL10 VDD VSS rf_cell
Xr8c11 WBL11 WBLB11 WWL8 RWL8 RBL11 VDD VSS rf_cell
Xr8c12 WBL12 WBLB12 WWL8 RWL8 RBL12 VDD VSS rf_cell
Xr8c13 WBL13 WBLB13 WWL8 RWL8 RBL13 VDD VSS rf_cell
Xr8c14 WBL14 WBLB14 WWL8 RWL8 RBL14 VDD VSS rf_cell
Xr8c15 WBL15 WBLB15 WWL8 RWL8 RBL15 VDD VSS rf_cell
Xr9c0 WBL0 WBLB0 WWL9 RWL9 RBL0 VDD VSS rf_cell
Xr9c1 WBL1 WBLB1 WWL9 RWL9 RBL1 VDD VSS rf_cell
Xr9c2 WBL2 WBLB2 WWL9 RWL9 RBL2 VDD VSS rf_cell
Xr9c3 WBL3 WBLB3 WWL9 RWL9 RBL3 VDD VSS rf_cell
Xr9c4 WBL4 WBLB4 WWL9 RWL9 RBL4 VDD VSS rf_cell
Xr9c5 WBL5 WBLB5 WWL9 RWL9 RBL5 VDD VSS rf_cell
Xr9c6 WBL6 WBLB6 WWL9 RWL9 RBL6 VDD VSS rf_cell
Xr9c7 WBL7 WBLB7 WWL9 RWL9 RBL7 VDD VSS rf_cell
Xr9c8 WBL8 WBLB8 WWL9 RWL9 RBL8 VDD VSS rf_cell
Xr9c9 WBL9 WBLB9 WWL9 RWL9 RBL9 VDD VSS rf_cell
Xr9c10 WBL10 WBLB10 WWL9 RWL9 RBL10 VDD VSS rf_cell
Xr9c11 WBL11 WBLB11 WWL9 RWL9 RBL11 VDD VSS rf_cell
Xr9c12 WBL12 WBLB12 WWL9 RWL9 RBL12 VDD VSS rf_cell
Xr9c13 WBL13 WBLB13 WWL9 RWL9 RBL13 VDD VSS rf_cell
Xr9c14 WBL14 WBLB14 WWL9 RWL9 RBL14 VDD VSS rf_cell
Xr9c15 WBL15 WBLB15 WWL9 RWL9 RBL15 VDD VSS rf_cell
Xr10c0 WBL0 WBLB0 WWL10 RWL10 RBL0 VDD VSS rf_cell
Xr10c1 WBL1 WBLB1 WWL10 RWL10 RBL1 VDD VSS rf_cell
Xr10c2 WBL2 WBLB2 WWL10 RWL10 RBL2 VDD VSS rf_cell
Xr10c3 WBL3 WBLB3 WWL10 RWL10 RBL3 VDD VSS rf_cell
Xr10c4 WBL4 WBLB4 WWL10 RWL10 RBL4 VDD VSS rf_cell
Xr10c5 WBL5 WBLB5 WWL10 RWL10 RBL5 VDD VSS rf_cell
Xr10c6 WBL6 WBLB6 WWL10 RWL10 RBL6 VDD VSS rf_cell
Xr10c7 WBL7 WBLB7 WWL10 RWL10 RBL7 VDD VSS rf_cell
Xr10c8 WBL8 WBLB8 WWL10 RWL10 RBL8 VDD VSS rf_cell
Xr10c9 WBL9 WBLB9 WWL10 RWL10 RBL9 VDD VSS rf_cell
Xr10c10 WBL10 WBLB10 WWL10 RWL10 RBL10 VDD VSS rf_cell
Xr10c11 WBL11 WBLB11 WWL10 RWL10 RBL11 VDD VSS rf_cell
Xr10c12 WBL12 WBLB12 WWL10 RWL10 RBL12 VDD VSS rf_cell
Xr10c13 WBL13 WBLB13 WWL10 RWL10 RBL13 VDD VSS rf_cell
Xr10c14 WBL14 WBLB14 WWL10 RWL10 RBL14 VDD VSS rf_cell
Xr10c15 WBL15 WBLB15 WWL10 RWL10 RBL15 VDD VSS rf_cell
Xr11c0 WBL0 WBLB0 WWL11 RWL11 RBL0 VDD VSS rf_cell
Xr11c1 WBL1 WBLB1 WWL11 RWL11 RBL1 VDD VSS rf_cell
Xr11c2 WBL2 WBLB2 WWL11 RWL11 RBL2 VDD VSS rf_cell
Xr11c3 WBL3 WBLB3 WWL11 RWL11 RBL3 VDD VSS rf_cell
Xr11c4 WBL4 WBLB4 WWL11 RWL11 RBL4 VDD VSS rf_cell
Xr11c5 WBL5 WBLB5 WWL11 RWL11 RBL5 VDD VSS rf_cell
Xr11c6 WBL6 WBLB6 WWL11 RWL11 RBL6 VDD VSS rf_cell
Xr11c7 WBL7 WBLB7 WWL11 RWL11 RBL7 VDD VSS rf_cell
Xr11c8 WBL8 WBLB8 WWL11 RWL11 RBL8 VDD VSS rf_cell
Xr11c9 WBL9 WBLB9 WWL11 RWL11 RBL9 VDD VSS rf_cell
Xr11c10 WBL10 WBLB10 WWL11 RWL11 RBL10 VDD VSS rf_cell
Xr11c11 WBL11 WBLB11 WWL11 RWL11 RBL11 VDD VSS rf_cell
Xr11c12 WBL12 WBLB12 WWL11 RWL11 RBL12 VDD VSS rf_cell
Xr11c13 WBL13 WBLB13 WWL11 RWL11 RBL13 VDD VSS rf_cell
Xr11c14 WBL14 WBLB14 WWL11 RWL11 RBL14 VDD VSS rf_cell
Xr11c15 WBL15 WBLB15 WWL11 RWL11 RBL15 VDD VSS rf_cell
Xr12c0 WBL0 WBLB0 WWL12 RWL12 RBL0 VDD VSS rf_cell
Xr12c1 WBL1 WBLB1 WWL12 RWL12 RBL1 VDD VSS rf_cell
Xr12c2 WBL2 WBLB2 WWL12 RWL12 RBL2 VDD VSS rf_cell
Xr12c3 WBL3 WBLB3 WWL12 RWL12 RBL3 VDD VSS rf_cell
Xr12c4 WBL4 WBLB4 WWL12 RWL12 RBL4 VDD VSS rf_cell
Xr12c5 WBL5 WBLB5 WWL12 RWL12 RBL5 VDD VSS rf_cell
Xr12c6 WBL6 WBLB6 WWL12 RWL12 RBL6 VDD VSS rf_cell
Xr12c7 WBL7 WBLB7 WWL12 RWL12 RBL7 VDD VSS rf_cell
Xr12c8 WBL8 WBLB8 WWL12 RWL12 RBL8 VDD VSS rf_cell
Xr12c9 WBL9 WBLB9 WWL12 RWL12 RBL9 VDD VSS rf_cell
Xr12c10 WBL10 WBLB10 WWL12 RWL12 RBL10 VDD VSS rf_cell
Xr12c11 WBL11 WBLB11 WWL12 RWL12 RBL11 VDD VSS rf_cell
Xr12c12 WBL12 WBLB12 WWL12 RWL12 RBL12 VDD VSS rf_cell
Xr12c13 WBL13 WBLB13 WWL12 RWL12 RBL13 VDD VSS rf_cell
Xr12c14 WBL14 WBLB14 WWL12 RWL12 RBL14 VDD VSS rf_cell
Xr12c15 WBL15 WBLB15 WWL12 RWL12 RBL15 VDD VSS rf_cell
Xr13c0 WBL0 WBLB0 WWL13 RWL13 RBL0 VDD VSS rf_cell
Xr13c1 WBL1 WBLB1 WWL13 RWL13 RBL1 VDD VSS rf_cell
Xr13c2 WBL2 WBLB2 WWL13 RWL13 RBL2 VDD VSS rf_cell
Xr13c3 WBL3 WBLB3 WWL13 RWL13 RBL3 VDD VSS rf_cell
Xr13c4 WBL4 WBLB4 WWL13 RWL13 RBL4 VDD VSS rf_cell
Xr13c5 WBL5 WBLB5 WWL13 RWL13 RBL5 VDD VSS rf_cell
Xr13c6 WBL6 WBLB6 WWL13 RWL13 RBL6 VDD VSS rf_cell
Xr13c7 WBL7 WBLB7 WWL13 RWL13 RBL7 VDD VSS rf_cell
Xr13c8 WBL8 WBLB8 WWL13 RWL13 RBL8 VDD VSS rf_cell
Xr13c9 WBL9 WBLB9 WWL13 RWL13 RBL9 VDD VSS rf_cell
Xr13c10 WBL10 WBLB10 WWL13 RWL13 RBL10 VDD VSS rf_cell
Xr13c11 WBL11 WBLB11 WWL13 RWL13 RBL11 VDD VSS rf_cell
Xr13c12 WBL12 WBLB12 WWL13 RWL13 RBL12 VDD VSS rf_cell
Xr13c13 WBL13 WBLB13 WWL13 RWL13 RBL13 VDD VSS rf_cell
Xr13c14 WBL14 WBLB14 WWL13 RWL13 RBL14 VDD VSS rf_cell
Xr13c15 WBL15 WBLB15 WWL13 RWL13 RBL15 VDD VSS rf_cell
Xr14c0 WBL0 WBLB0 WWL14 RWL14 RBL0 VDD VSS rf_cell
Xr14c1 WBL1 WBLB1 WWL14 RWL14 RBL1 VDD VSS rf_cell
Xr14c2 WBL2 WBLB2 WWL14 RWL14 RBL2 VDD VSS rf_cell
Xr14c3 WBL3 WBLB3 WWL14 RWL14 RBL3 VDD VSS rf_cell
Xr14c4 WBL4 WBLB4 WWL14 RWL14 RBL4 VDD VSS rf_cell
Xr14c5 WBL5 WBLB5 WWL14 RWL14 RBL5 VDD VSS rf_cell
Xr14c6 WBL6 WBLB6 WWL14 RWL14 RBL6 VDD VSS rf_cell
Xr14c7 WBL7 WBLB7 WWL14 RWL14 RBL7 VDD VSS rf_cell
Xr14c8 WBL8 WBLB8 WWL14 RWL14 RBL8 VDD VSS rf_cell
Xr14c9 WBL9 WBLB9 WWL14 RWL14 RBL9 VDD VSS rf_cell
Xr14c10 WBL10 WBLB10 WWL14 RWL14 RBL10 VDD VSS rf_cell
Xr14c11 WBL11 WBLB11 WWL14 RWL14 RBL11 VDD VSS rf_cell
Xr14c12 WBL12 WBLB12 WWL14 RWL14 RBL12 VDD VSS rf_cell
Xr14c13 WBL13 WBLB13 WWL14 RWL14 RBL13 VDD VSS rf_cell
Xr14c14 WBL14 WBLB14 WWL14 RWL14 RBL14 VDD VSS rf_cell
Xr14c15 WBL15 WBLB15 WWL14 RWL14 RBL15 VDD VSS rf_cell
Xr15c0 WBL0 WBLB0 WWL15 RWL15 RBL0 VDD VSS rf_cell
Xr15c1 WBL1 WBLB1 WWL15 RWL15 RBL1 VDD VSS rf_cell
Xr15c2 WBL2 WBLB2 WWL15 RWL15 RBL2 VDD VSS rf_cell
Xr15c3 WBL3 WBLB3 WWL15 RWL15 RBL3 VDD VSS rf_cell
Xr15c4 WBL4 WBLB4 WWL15 RWL15 RBL4 VDD VSS rf_cell
Xr15c5 WBL5 WBLB5 WWL15 RWL15 RBL5 VDD VSS rf_cell
Xr15c6 WBL6 WBLB6 WWL15 RWL15 RBL6 VDD VSS rf_cell
Xr15c7 WBL7 WBLB7 WWL15 RWL15 RBL7 VDD VSS rf_cell
Xr15c8 WBL8 WBLB8 WWL15 RWL15 RBL8 VDD VSS rf_cell
Xr15c9 WBL9 WBLB9 WWL15 RWL15 RBL9 VDD VSS rf_cell
Xr15c10 WBL10 WBLB10 WWL15 RWL15 RBL10 VDD VSS rf_cell
Xr15c11 WBL11 WBLB11 WWL15 RWL15 RBL11 VDD VSS rf_cell
Xr15c12 WBL12 WBLB12 WWL15 RWL15 RBL12 VDD VSS rf_cell
Xr15c13 WBL13 WBLB13 WWL15 RWL15 RBL13 VDD VSS rf_cell
Xr15c14 WBL14 WBLB14 WWL15 RWL15 RBL14 VDD VSS rf_cell
Xr15c15 WBL15 WBLB15 WWL15 RWL15 RBL15 VDD VSS rf_cell

* COLUMN WIRES
C_RBL0 RBL0 VSS 8f
C_WBL0 WBL0 VSS 8f
C_WBLB0 WBLB0 VSS 8f
C_RBL0_WBL0 RBL0 WBL0 0.4f
C_RBL0_WBLB0 RBL0 WBLB0 0.4f
C_RBL1 RBL1 VSS 8f
C_WBL1 WBL1 VSS 8f
C_WBLB1 WBLB1 VSS 8f
C_RBL1_WBL1 RBL1 WBL1 0.4f
C_RBL1_WBLB1 RBL1 WBLB1 0.4f
C_RBL2 RBL2 VSS 8f
C_WBL2 WBL2 VSS 8f
C_WBLB2 WBLB2 VSS 8f
C_RBL2_WBL2 RBL2 WBL2 0.4f
C_RBL2_WBLB2 RBL2 WBLB2 0.4f
C_RBL3 RBL3 VSS 8f
C_WBL3 WBL3 VSS 8f
C_WBLB3 WBLB3 VSS 8f
C_RBL3_WBL3 RBL3 WBL3 0.4f
C_RBL3_WBLB3 RBL3 WBLB3 0.4f
C_RBL4 RBL4 VSS 8f
C_WBL4 WBL4 VSS 8f
C_WBLB4 WBLB4 VSS 8f
C_RBL4_WBL4 RBL4 WBL4 0.4f
C_RBL4_WBLB4 RBL4 WBLB4 0.4f
C_RBL5 RBL5 VSS 8f
C_WBL5 WBL5 VSS 8f
C_WBLB5 WBLB5 VSS 8f
C_RBL5_WBL5 RBL5 WBL5 0.4f
C_RBL5_WBLB5 RBL5 WBLB5 0.4f
C_RBL6 RBL6 VSS 8f
C_WBL6 WBL6 VSS 8f
C_WBLB6 WBLB6 VSS 8f
C_RBL6_WBL6 RBL6 WBL6 0.4f
C_RBL6_WBLB6 RBL6 WBLB6 0.4f
C_RBL7 RBL7 VSS 8f
C_WBL7 WBL7 VSS 8f
C_WBLB7 WBLB7 VSS 8f
C_RBL7_WBL7 RBL7 WBL7 0.4f
C_RBL7_WBLB7 RBL7 WBLB7 0.4f
C_RBL8 RBL8 VSS 8f
C_WBL8 WBL8 VSS 8f
C_WBLB8 WBLB8 VSS 8f
C_RBL8_WBL8 RBL8 WBL8 0.4f
C_RBL8_WBLB8 RBL8 WBLB8 0.4f
C_RBL9 RBL9 VSS 8f
C_WBL9 WBL9 VSS 8f
C_WBLB9 WBLB9 VSS 8f
C_RBL9_WBL9 RBL9 WBL9 0.4f
C_RBL9_WBLB9 RBL9 WBLB9 0.4f
C_RBL10 RBL10 VSS 8f
C_WBL10 WBL10 VSS 8f
C_WBLB10 WBLB10 VSS 8f
C_RBL10_WBL10 RBL10 WBL10 0.4f
C_RBL10_WBLB10 RBL10 WBLB10 0.4f
C_RBL11 RBL11 VSS 8f
C_WBL11 WBL11 VSS 8f
C_WBLB11 WBLB11 VSS 8f
C_RBL11_WBL11 RBL11 WBL11 0.4f
C_RBL11_WBLB11 RBL11 WBLB11 0.4f
C_RBL12 RBL12 VSS 8f
C_WBL12 WBL12 VSS 8f
C_WBLB12 WBLB12 VSS 8f
C_RBL12_WBL12 RBL12 WBL12 0.4f
C_RBL12_WBLB12 RBL12 WBLB12 0.4f
C_RBL13 RBL13 VSS 8f
C_WBL13 WBL13 VSS 8f
C_WBLB13 WBLB13 VSS 8f
C_RBL13_WBL13 RBL13 WBL13 0.4f
C_RBL13_WBLB13 RBL13 WBLB13 0.4f
C_RBL14 RBL14 VSS 8f
C_WBL14 WBL14 VSS 8f
C_WBLB14 WBLB14 VSS 8f
C_RBL14_WBL14 RBL14 WBL14 0.4f
C_RBL14_WBLB14 RBL14 WBLB14 0.4f
C_RBL15 RBL15 VSS 8f
C_WBL15 WBL15 VSS 8f
C_WBLB15 WBLB15 VSS 8f
C_RBL15_WBL15 RBL15 WBL15 0.4f
C_RBL15_WBLB15 RBL15 WBLB15 0.4f

* ROW WIRES
C_WWL0 WWL0 VSS 11.2f
C_RWL0 RWL0 VSS 11.2f
C_WWL1 WWL1 VSS 11.2f
C_RWL1 RWL1 VSS 11.2f
C_WWL2 WWL2 VSS 11.2f
C_RWL2 RWL2 VSS 11.2f
C_WWL3 WWL3 VSS 11.2f
C_RWL3 RWL3 VSS 11.2f
C_WWL4 WWL4 VSS 11.2f
C_RWL4 RWL4 VSS 11.2f
C_WWL5 WWL5 VSS 11.2f
C_RWL5 RWL5 VSS 11.2f
C_WWL6 WWL6 VSS 11.2f
C_RWL6 RWL6 VSS 11.2f
C_WWL7 WWL7 VSS 11.2f
C_RWL7 RWL7 VSS 11.2f
C_WWL8 WWL8 VSS 11.2f
C_RWL8 RWL8 VSS 11.2f
C_WWL9 WWL9 VSS 11.2f
C_RWL9 RWL9 VSS 11.2f
C_WWL10 WWL10 VSS 11.2f
C_RWL10 RWL10 VSS 11.2f
C_WWL11 WWL11 VSS 11.2f
C_RWL11 RWL11 VSS 11.2f
C_WWL12 WWL12 VSS 11.2f
C_RWL12 RWL12 VSS 11.2f
C_WWL13 WWL13 VSS 11.2f
C_RWL13 RWL13 VSS 11.2f
C_WWL14 WWL14 VSS 11.2f
C_RWL14 RWL14 VSS 11.2f
C_WWL15 WWL15 VSS 11.2f
C_RWL15 RWL15 VSS 11.2f
.ends rf_array
