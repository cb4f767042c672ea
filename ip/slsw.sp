* switched select rails
.subckt slsw SWON VDDS VSSS VDD VSS

* invert SWON locally, holding both states on the real rails
XIP SWONB SWON VDD VDD sg13_hv_pmos w=3u l=0.45u $ holds SWONB high in idle; no gate current (gate_on_hv_pmos.csv, L=0.45)
XIN SWONB SWON VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 $ turns the header on before SEL loads VDDS, which brings MKOK 0.13 ns earlier at ss; 11.5 pA/um off at ff 85 C (off_hv_nmos_ff.csv, W=1, L=0.45, VDS=1.32)

* switch the rails
* In idle the header's off current sets what VDDS can draw, because its drain current barely changes with VDS.
XHDR VDDS SWONB VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12 $ 12.4 pA/um off at ff 85 C (off_hv_pmos_ff.csv, W=1, L=0.45, VDS=-0.5); keeps VDDS above 0.85 V while MK charges at ss
XFTR VSSS SWON VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ sinks the select stages' pull-down current, 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)

* rail wire loads
XCVDDS VDDS VSS cparasitic c=50f
XCVSSS VSSS VSS cparasitic c=50f
.ends slsw
