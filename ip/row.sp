* row of 16 cells with its source-line drivers
.include bitcell.sp
.include sldrv.sp
.include slctl.sp
.subckt row WL SEL MKOK BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 VDDA VDD VDDS VSSS VSSH VSS

* cells, four to a source line
XC0 BL0 BLB0 WL VDDA SL0 VSS bitcell
XC1 BL1 BLB1 WL VDDA SL0 VSS bitcell
XC2 BL2 BLB2 WL VDDA SL0 VSS bitcell
XC3 BL3 BLB3 WL VDDA SL0 VSS bitcell
XC4 BL4 BLB4 WL VDDA SL1 VSS bitcell
XC5 BL5 BLB5 WL VDDA SL1 VSS bitcell
XC6 BL6 BLB6 WL VDDA SL1 VSS bitcell
XC7 BL7 BLB7 WL VDDA SL1 VSS bitcell
XC8 BL8 BLB8 WL VDDA SL2 VSS bitcell
XC9 BL9 BLB9 WL VDDA SL2 VSS bitcell
XC10 BL10 BLB10 WL VDDA SL2 VSS bitcell
XC11 BL11 BLB11 WL VDDA SL2 VSS bitcell
XC12 BL12 BLB12 WL VDDA SL3 VSS bitcell
XC13 BL13 BLB13 WL VDDA SL3 VSS bitcell
XC14 BL14 BLB14 WL VDDA SL3 VSS bitcell
XC15 BL15 BLB15 WL VDDA SL3 VSS bitcell

* source-line drivers
XD0 SL0 MK HD VSSH VSS sldrv
XD1 SL1 MK HD VSSH VSS sldrv
XD2 SL2 MK HD VSSH VSS sldrv
XD3 SL3 MK HD VSSH VSS sldrv

* control at the row end
XCTL SEL WL MK HD MKOK VDD VDDS VSSS VSS slctl
.ends row
