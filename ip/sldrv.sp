* source-line driver
.subckt sldrv SL MK HD VSSH VSS
XMN1 SL MK VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMN2 SL HD VSSH VSS sg13_lv_nmos w=1u l=0.13u
XCSL SL VSS cparasitic c=2f
.ends sldrv
