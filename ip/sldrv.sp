* source-line driver
.subckt sldrv SL MK HD VSSH VSS
XMN1 SL MK VSS VSS sg13_hv_nmos w=28u l=0.45u ng=7 $ four cells read at once raise SL 36 mV at ss with 20 um, so 28 um for 26 mV against 30 (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075: 23.4 uA/um)
XMN2 SL HD VSSH VSS sg13_lv_nmos w=0.5u l=0.13u $ holds SL at VSSH against MN1's leakage; its gate at 0.7 V tunnels 0.96 pA/um (gate_on_lv_nmos.csv, tt, W=1, L=0.13, VGS=0.7, VSB=0.5)
XCSL SL VSS cparasitic c=2f
.ends sldrv
