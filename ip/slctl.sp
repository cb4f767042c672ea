* source-line control
.subckt slctl SEL WL MK HD MKOK VDD VDDS VSSS VSS

* sense HD
XHSP HDB HD VDDS VDD sg13_lv_pmos w=0.3u l=0.13u $ raises HDB 0.12 ns after HD at ss; its overlap faces HD at VDD in idle, 0.86 pA/um (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XHSN HDB HD VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds HDB low in idle; smallest valid hv width, no gate current (gate_on_hv_nmos.csv, W=0.3, L=0.45, VGS=1.2)

* set MK once SEL is high and HD is sensed low
XSP1 MKSETB SEL VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ holds MKSETB high against XMKP's overlap current, 2.8 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075); small load on SEL
XSP2 MKSETB HDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ same as XSP1
XSN1 MKSETB SEL SETM VSS sg13_hv_nmos w=2u l=0.45u $ top of the stack faces MKSETB at VDD in idle, so thick oxide; 47 uA at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XSN2 SETM HDB VSSS VSS sg13_lv_nmos w=1u l=0.13u $ drain stays near VSSS behind XSN1, so no overlap current; 202 uA/um at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075)

* reset MK once SEL and WL are low
XRP1 RSTM SEL VDD VDD sg13_hv_pmos w=2u l=0.45u $ MK falls 4 ns after WL at ss, 5.6 uA/um (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075)
XRP2 MKRST WL RSTM VDD sg13_hv_pmos w=2u l=0.45u $ same as XRP1
XRN1 MKRST SEL VSSS VSS sg13_lv_nmos w=0.3u l=0.13u $ turns XMKN off ahead of XMKP at select; smallest lv width, 1.08 pA/um of overlap in idle (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2)
XRN2 MKRST WL VSSS VSS sg13_hv_nmos w=0.3u l=0.45u $ acts only while WL outlasts SEL, so thick oxide at the smallest width (off_hv_nmos_tt.csv, W=0.3, L=0.45, ig_pa 0)

* drive MK
XMKP MK MKSETB VDDS VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ MKOK 2.2 ns after the address at ss; its overlap faces MK in idle, 0.86 pA/um (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2), so no wider
XMKN MK MKRST VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ holds MK low; 3 um pulls 500 fF to 10 % in 6.7 ns at ss (delay_hv.csv, ss)

* sense MK at the row's far end with an hv input that tracks MN1
XKSP MKB MK VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak keeper, 1.1 uA/um at ss (gmid_hv_pmos.csv, ss, L=1.8, VGS=-1.075), so MKB falls near MN1's threshold
XKSN MKB MK VSSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 0.36 uA/um at VGS 0.7 V and ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=0.7) outweighs XKSP once MK passes MN1's threshold
XKOP MKOK MKB VDDS VDD sg13_lv_pmos w=0.3u l=0.13u $ raises MKOK 0.2 ns after MKB at ss; its overlap faces MKB at VDD in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XKON MKOK MKB VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds MKOK low; smallest valid hv width (gate_on_hv_nmos.csv, W=0.3, L=0.45)

* raise HD only once MK is sensed low
XHP1 HDM SEL VDD VDD sg13_hv_pmos w=1u l=0.45u $ deselection only, 5.6 uA/um at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075); 1 um keeps SEL's load small
XHP2 HD MKOK HDM VDD sg13_hv_pmos w=1u l=0.45u $ same as XHP1
XHN HD SEL VSSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drops HD 0.17 ns after SEL at ss; its overlap faces HD at VDD in idle, 1.08 pA/um (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2)

* wire loads
XCMK MK VSS cparasitic c=20f
XCHD HD VSS cparasitic c=8f
.ends slctl
