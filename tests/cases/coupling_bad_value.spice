* a capacitor value that is not a number
.subckt row BL0 BLB0 VSS
C0 BL0 VSS 2f
C1 BLB0 VSS twof
.ends row
