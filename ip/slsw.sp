* switched select rails
.subckt slsw SWON VDDS VSSS VDD VSS

* local SWON inverter, held states on the real rails
XIP SWONB SWON VDD VDD sg13_hv_pmos w=3u l=0.45u
XIN SWONB SWON VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2

* header and footer
XHDR VDDS SWONB VDD VDD sg13_hv_pmos w=60u l=0.45u ng=12
XFTR VSSS SWON VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8

* rail wire loads
XCVDDS VDDS VSS cparasitic c=50f
XCVSSS VSSS VSS cparasitic c=50f
.ends slsw
