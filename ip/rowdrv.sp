* row decoder and word driver
.subckt rowdrv AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 WLEN MKOK SEL WL VDD VDDS VSSS VSS

* decode NAND4
XDP0 SELB AT0 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XDP1 SELB AT1 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XDP2 SELB AT2 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XDP3 SELB AT3 VDD VDD sg13_hv_pmos w=0.3u l=0.45u
XDN0 SELB AT0 DM1 VSS sg13_lv_nmos w=1.2u l=0.13u
XDN1 DM1 AT1 DM2 VSS sg13_lv_nmos w=1.2u l=0.13u
XDN2 DM2 AT2 DM3 VSS sg13_lv_nmos w=1.2u l=0.13u
XDN3 DM3 AT3 VSSS VSS sg13_lv_nmos w=1.2u l=0.13u

* select driver
XSP SEL SELB VDDS VDD sg13_lv_pmos w=1.5u l=0.13u
XSN SEL SELB VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* word-line gate: WLEN, SEL and MKOK
XGP0 WLB WLEN VDD VDD sg13_hv_pmos w=1u l=0.45u
XGP1 WLB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u
XGP2 WLB MKOK VDD VDD sg13_hv_pmos w=1u l=0.45u
XGN0 WLB WLEN GM1 VSS sg13_lv_nmos w=1u l=0.13u
XGN1 GM1 SEL GM2 VSS sg13_lv_nmos w=1u l=0.13u
XGN2 GM2 MKOK VSSS VSS sg13_lv_nmos w=1u l=0.13u

* word driver
XWP WL WLB VDDS VDD sg13_lv_pmos w=2u l=0.13u
XWN WL WLB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* wire loads
XCSELB SELB VSS cparasitic c=1f
XCWLB WLB VSS cparasitic c=1f
XCAT0 AT0 VSS cparasitic c=1f
XCAT1 AT1 VSS cparasitic c=1f
XCAT2 AT2 VSS cparasitic c=1f
XCAT3 AT3 VSS cparasitic c=1f
XCAC0 AC0 VSS cparasitic c=1f
XCAC1 AC1 VSS cparasitic c=1f
XCAC2 AC2 VSS cparasitic c=1f
XCAC3 AC3 VSS cparasitic c=1f
.ends rowdrv
