* row decoder and word driver
.subckt rowdrv PA PB NA NB WLEN MKOK SEL SELB WL VDD VDDS VSSS VSS

* decode PA and PB for the rail switches
XDPA SELB PA VDD VDD sg13_hv_pmos w=4u l=0.45u $ on in idle, so thick oxide; raises SELB and the header's 73 fF of gate after deselection
XDPB SELB PB VDD VDD sg13_hv_pmos w=4u l=0.45u $ same as XDPA
XDNB SELB PB DM VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ either input can be high in idle, so thick oxide; SELB falls 0.6 ns after PA at ss into the header's gate (gmid_hv_nmos.csv, ss, L=0.45: 23.4 uA/um)
XDNA DM PA VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ same as XDNB
* The tie holds DM at VSSS, which is at VSSH in idle, once both PA and PB are low. Without it
* the falling inputs left DM at -0.18 V for microseconds and XDNB leaked from SELB.
XDTA DM NA DT VSS sg13_hv_nmos w=0.3u l=0.45u
XDTB DT NB VSSS VSS sg13_hv_nmos w=0.3u l=0.45u

* decode again for the SEL driver alone
* SELI carries no rail switch, so it rises fast at deselection and releases XSP early.
XIPA SELI PA VDD VDD sg13_hv_pmos w=1u l=0.45u $ on in idle, so thick oxide
XIPB SELI PB VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XIPA
XINB SELI PB IM VSS sg13_hv_nmos w=2u l=0.45u $ thick oxide as XDNB
XINA IM PA VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as XINB
XITA IM NA IT VSS sg13_hv_nmos w=0.3u l=0.45u
XITB IT NB VSSS VSS sg13_hv_nmos w=0.3u l=0.45u

* drive SEL
XSP SEL SELI VDDS VDD sg13_lv_pmos w=1u l=0.13u $ on VDDS, 0.7 V below its gate in idle; a thin-oxide pMOS on VDD with its gate at VDD leaks 4.3 nA/um at ff 85 C (off_lv_pmos_ff.csv, W=1, L=0.13, VDS=-1.32), and a thick-oxide one needs 18 times the width for 100 uA at ss (gmid_hv_pmos.csv, gmid_lv_pmos.csv); overlap faces SELI at VDD, 0.86 pA/um at tt
XSN SEL SELI VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ holds SEL low once SELI is high, 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XSNA SEL NA VSS VSS sg13_hv_nmos w=3u l=0.45u $ drops SEL against XSP as soon as the complement line rises, 70 uA at ss (gmid_hv_nmos.csv); on in idle, so thick oxide
XSNB SEL NB VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as XSNA

* gate the word line with WLEN, SEL and MKOK
XGP0 WLB WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ holds WLB high in idle; alone it took 1.6 ns at ss to end a word line, 5.6 uA/um (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075)
XGP1 WLB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u $ holds WLB high in idle; no gate current (gate_on_hv_pmos.csv, L=0.45)
XGP2 WLB MKOK VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XGP1
XGN1 WLB SEL GM1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ top of the stack faces WLB at VDD in idle, so thick oxide (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XGN0 GM1 WLEN GM2 VSS sg13_lv_nmos w=2u l=0.13u $ WL rises 0.37 ns after WLEN at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075)
XGN2 GM2 MKOK VSSS VSS sg13_lv_nmos w=2u l=0.13u $ same as XGN0
XGNT GM1 SELB VSSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds GM1 at VSSS in idle against WLEN's kicks, as XDTA does for DM

* drive the word line
XWP WL WLB VDDS VDD sg13_lv_pmos w=1u l=0.13u $ 100 uA/um at ss (gmid_lv_pmos.csv, ss, L=0.13, VGS=-1.075) into 16 pass gates; its overlap faces WLB at VDD in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XWN WL WLB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ holds WL low; 3 um pulls 500 fF to 10 % in 6.7 ns at ss (delay_hv.csv, ss), far above the word line's load

* wire loads
XCSELB SELB VSS cparasitic c=2f
XCSELI SELI VSS cparasitic c=1f
XCWLB WLB VSS cparasitic c=1f
.ends rowdrv
