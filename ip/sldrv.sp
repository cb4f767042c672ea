* source-line driver
.subckt sldrv SL MK HD VSSH VSS
XMN1 SL MK VSS VSS sg13_hv_nmos w=20u l=0.45u ng=5 $ SL rises 10 mV in a read at ss against 30 mV allowed, 23.4 uA/um (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); half of 40 um, so MK charges faster
XMN2 SL HD VSSH VSS sg13_lv_nmos w=0.5u l=0.13u $ holds SL at VSSH against MN1's leakage; its gate at 0.7 V tunnels 0.96 pA/um (gate_on_lv_nmos.csv, tt, W=1, L=0.13, VGS=0.7, VSB=0.5)
XCSL SL VSS cparasitic c=2f
.ends sldrv
