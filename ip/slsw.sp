* row select rails
.subckt slsw SEL SELB VDDS VSSS VDD VSSH VSS

* switch the rails
XHDR VDDS SELB VDD VDD sg13_hv_pmos w=48u l=0.45u ng=12 $ carries MK's charge through XMKP at ss, 5.6 uA/um (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075); 12.8 pA/um off at ff 85 C (off_hv_pmos_ff.csv, W=1, L=0.45, VDS=-0.7), 446 pA a row in idle
XFTR VSSS SEL VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6 $ sinks HD's fall through XHN and XHNS, 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); 40 um put 61 fF of gate on SEL
* Both clamps of VDDS are needed. The thick-oxide pMOS has the whole rail as gate drive while
* VDDS is high, and the thin-oxide nMOS, whose source is on VSSH, takes the last few hundred mV.
XCDP VDDS SEL VSSH VDD sg13_hv_pmos w=2u l=0.45u $ removes the charge that slctl's rising gates push into VDDS after deselection, which took the rail to 1.18 V at ss
XCDN VDDS SELB VSSH VSS sg13_lv_nmos w=0.15u l=0.13u $ VDDS at VSSH within 130 ns at ss; 0.04 pA of gate current at tt (gate_on_lv_nmos.csv, W=0.15, VGS=0.7, VSB=0.5)
XCSN VSSH SELB VSSS VSS sg13_hv_nmos w=2u l=0.45u $ on in idle, so thick oxide; VSSS starts below VSSH, where its gate drive is largest

* rail wire loads
XCVDDS VDDS VSS cparasitic c=20f
XCVSSS VSSS VSS cparasitic c=20f
.ends slsw
