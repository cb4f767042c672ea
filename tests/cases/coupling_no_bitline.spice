* capacitors on other nets only
.subckt row WL MK VSS
C0 WL VSS 2f
C1 MK VSS 3f
.ends row
