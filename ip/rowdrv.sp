* row decoder and word driver
.subckt rowdrv AT0 AT1 AT2 AT3 AC0 AC1 AC2 AC3 WLEN MKOK SEL WL VDD VDDS VSSS VSS

* decode with a NAND4
XDP0 SELB AT0 VDD VDD sg13_hv_pmos w=1u l=0.45u $ on in idle, so thick oxide; SELB 0.9 ns after the address at tt, 1.7 ns at ss, 5.6 uA/um (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075)
XDP1 SELB AT1 VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XDP0
XDP2 SELB AT2 VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XDP0
XDP3 SELB AT3 VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XDP0
XDN0 SELB AT0 DM1 VSS sg13_hv_nmos w=2.4u l=0.45u ng=2 $ top of the stack faces SELB at VDD in idle, so thick oxide; 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XDN1 DM1 AT1 DM2 VSS sg13_lv_nmos w=1.2u l=0.13u $ drains stay low behind XDN0, so no overlap current; 202 uA/um at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075)
XDN2 DM2 AT2 DM3 VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XDN1
XDN3 DM3 AT3 VSSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as XDN1

* drive SEL
XSP SEL SELB VDDS VDD sg13_lv_pmos w=1u l=0.13u $ SEL 0.54 ns after the address at ss; its overlap faces SELB at VDD in idle, 0.86 pA/um (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XSN SEL SELB VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ holds SEL low once SELB is high, 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)

* drop SEL from the complement lines
* The NAND4's thick-oxide pull-ups are too slow at ss to deselect a row within 2 ns, so the
* complement line of the bit that changed pulls SEL down at once. XSP fights it until SELB rises.
XSA0 SEL AC0 VSS VSS sg13_hv_nmos w=3u l=0.45u $ overpowers XSP into 35.7 fF of extracted SEL wiring, SEL at half VDD 1.84 ns after the CLK rise at ss (decode), 70 uA (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); no bias in idle, with AC0 and SEL low
XSA1 SEL AC1 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as XSA0
XSA2 SEL AC2 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as XSA0
XSA3 SEL AC3 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as XSA0

* gate the word line with WLEN, SEL and MKOK
XGP0 WLB WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ holds WLB high in idle; alone it took 1.6 ns at ss to end a word line, 5.6 uA/um (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075)
XGP1 WLB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u $ holds WLB high in idle; no gate current (gate_on_hv_pmos.csv, L=0.45)
XGP2 WLB MKOK VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XGP1
XGN1 WLB SEL GM1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ top of the stack faces WLB at VDD in idle, so thick oxide; SEL settles long before WLEN, so the width loads no shared line (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XGN0 GM1 WLEN GM2 VSS sg13_lv_nmos w=2u l=0.13u $ drains stay low behind XGN1, so no overlap current; WL rises 0.37 ns after WLEN at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075)
XGN2 GM2 MKOK VSSS VSS sg13_lv_nmos w=2u l=0.13u $ same as XGN0

* drive the word line
XWP WL WLB VDDS VDD sg13_lv_pmos w=1u l=0.13u $ 100 uA/um at ss (gmid_lv_pmos.csv, ss, L=0.13, VGS=-1.075) into 16 pass gates; its overlap faces WLB at VDD in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XWN WL WLB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ holds WL low; 3 um pulls 500 fF to 10 % in 6.7 ns at ss (delay_hv.csv, ss), far above the word line's load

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
