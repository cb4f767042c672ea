* two columns, BLB0 beside BL1
.subckt row BL0 BLB0 BL1 BLB1 VSS
C0 BL0 BLB0 0.5f
C1 BLB0 BL1 1e-15
C2 BL0 VSS 2f
C3 BLB0 VSS 1.0e-15
C4 BL1 VSS 3f
C5 BLB1 VSS 2f
C6 BL1 BLB1 0.25f
.ends row
