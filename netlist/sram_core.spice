.subckt sram_core WL0 WL1 WL2 WL3 BL0 BLB0 BL1 BLB1 PCHB SAE Q0 VDD VDDA VSS

* CELLS
Xcell_0_0 BL0 BLB0 WL0 VDDA VSS dice_cell
Xcell_0_1 BL1 BLB1 WL0 VDDA VSS dice_cell
Xcell_1_0 BL0 BLB0 WL1 VDDA VSS dice_cell
Xcell_1_1 BL1 BLB1 WL1 VDDA VSS dice_cell
Xcell_2_0 BL0 BLB0 WL2 VDDA VSS dice_cell
Xcell_2_1 BL1 BLB1 WL2 VDDA VSS dice_cell
Xcell_3_0 BL0 BLB0 WL3 VDDA VSS dice_cell
Xcell_3_1 BL1 BLB1 WL3 VDDA VSS dice_cell

* COLUMN 0 PERIPHERY
Xprecharge0 BL0 BLB0 PCHB VDDA precharge
Xsense0 BL0 BLB0 SAE Q0 VDD VSS sense_amp
.ends sram_core
