* source-line control
.subckt slctl SEL WL MK HD MKOK VDD VDDS VSSS VSS

* sense HD
XHSP HDB HD VDDS VDD sg13_lv_pmos w=1u l=0.13u $ on the extracted row HD's fall is slow near its end, so 1 um (100 uA/um at ss, gmid_lv_pmos.csv, L=0.13, VGS=-1.075) raises HDB 0.4 ns after HD instead of 0.8 ns; its overlap faces HD at VDD in idle, 0.86 pA/um (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XHSN HDB HD VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds HDB low in idle; smallest valid hv width, no gate current (gate_on_hv_nmos.csv, W=0.3, L=0.45, VGS=1.2)

* set MK once SEL is high and HD is sensed low
XSP1 MKSETB SEL VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ holds MKSETB high against XMKP's overlap current, 2.8 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075); small load on SEL
XSP2 MKSETB HDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ same as XSP1
XSN1 MKSETB SEL SETM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ top of the stack faces MKSETB at VDD in idle, so thick oxide; 94 uA at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075) drops MKSETB 0.4 ns after HDB
XSN2 SETM HDB VSSS VSS sg13_lv_nmos w=2u l=0.13u $ drain stays near VSSS behind XSN1, so no overlap current; twice XSN1's current at ss, 202 uA/um (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075)

* reset MK once SEL and WL are low
XRP1 RSTM SEL VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 $ MKRST into XMKN and XUNR, 40 fF with their gates and wiring; 3 um took 3.7 ns after SEL at ss on the extracted row, 8 um 2.3 ns (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075: 5.6 uA/um); no wider, because SEL carries it
XRP2 MKRST WL RSTM VDD sg13_hv_pmos w=10u l=0.45u ng=2 $ as XRP1, but on WL, which has the current to spare, so wider to lift the stack
XRN1 MKRST SEL VSSS VSS sg13_lv_nmos w=1u l=0.13u $ drops MKRST 0.6 ns after SEL at ss, which turns XHP off; 1.08 pA/um of overlap in idle (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2)
XRN2 MKRST WL VSSS VSS sg13_hv_nmos w=0.3u l=0.45u $ acts only while WL outlasts SEL, so thick oxide at the smallest width (off_hv_nmos_tt.csv, W=0.3, L=0.45, ig_pa 0)

* drive MK
* At deselection MK is pulled through XMKD, whose own gate is MK, so MK slows near MN1's threshold
* and waits there for HD. XMKH then takes MK to VSS while HD rises, so their edges on SL cancel.
XMKP MK MKSETB VDDS VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ MK carries 0.3 pF of MN1 gate and 52.8 fF of extracted wiring; 5 um raises MK to MN1's threshold 0.6 ns after MKSETB at ss (gmid_lv_pmos.csv, ss, L=0.13, VGS=-1.075: 100 uA/um); its overlap faces MK in idle, 0.86 pA/um (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2), so no wider within the leakage ratio
XMKN MK MKRST MKD VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 187 uA at ss in full (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075) into the extracted MK
XMKD MKD MK VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ a decade of current each 75 mV below 0.75 V at ss (gmid_hv_nmos.csv, ss, L=0.45, gm/ID 31), so MK lingers near 0.75 V; 16 um brings the extracted MK there within 5 ns of MKRST at ss
XMKH MK HD VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ holds MK low in idle; 70 uA at ss takes MK from 0.7 V to VSS within HD's rise (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)

* sense MK at the row's far end with an hv input that tracks MN1
XKSP MKB MK VDD VDD sg13_hv_pmos w=0.3u l=2u $ weak keeper, 1.1 uA/um at ss (gmid_hv_pmos.csv, ss, L=1.8, VGS=-1.075), so MKB falls near MN1's threshold
XKSN MKB MK VSSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 0.36 uA/um at VGS 0.7 V and ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=0.7) outweighs XKSP once MK passes MN1's threshold

* raise MKB at deselection once MK is near MN1's threshold
* XKSW is cut off as MKOK falls, so MKB snaps high instead of following MK's slow tail.
XKDP MKB SEL VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ 22 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075) against 8 um of sense devices, so MKB rises once they carry under 2.8 uA/um, MK near 0.78 V at ss (gmid_hv_nmos.csv, ss, L=0.45)
XKSW MKB MK KSM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ same as XKSN
XKSE KSM MKOK VSSS VSS sg13_hv_nmos w=1u l=0.45u $ passes XKSW's 6 uA with VDS under 0.1 V (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); thick oxide, no gate current

* buffer MKOK
XKOP MKOK MKB VDDS VDD sg13_lv_pmos w=1u l=0.13u $ raises MKOK into the word gate and 10 fF of extracted coupling 0.5 ns after MKB at ss (gmid_lv_pmos.csv, ss, L=0.13); its overlap faces MKB at VDD in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XKON MKOK MKB VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ drops MKOK 0.4 ns after MKB at ss, which closes the hysteresis; thick oxide, no gate current (gate_on_hv_nmos.csv)

* enable HD's pull-up once SEL and WL are low and MK is sensed low
XUPR HDUP MKRST VDDS VDD sg13_lv_pmos w=0.6u l=0.13u $ turns XHP off within 0.4 ns of MKRST at ss, 100 uA/um (gmid_lv_pmos.csv, ss, L=0.13, VGS=-1.075); its overlap faces MKRST at VDD in idle
XUPB HDUP MKB VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ holds HDUP high until MKB rises; no gate current (gate_on_hv_pmos.csv, L=0.45)
XUNR HDUP MKRST UNM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ top of the stack faces HDUP at VDD during select, so thick oxide; 94 uA at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075) into XHP's wider gate
XUNB UNM MKB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ same as XUNR

* drive HD
XHP HD HDUP VDD VDD sg13_hv_pmos w=14u l=0.45u ng=2 $ on in idle, so thick oxide; 78 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075) raises HD, 40 fF of extracted wiring and the four coupling capacitors in 1.4 ns
XHNU HD HDUP VSS VSS sg13_hv_nmos w=3u l=0.45u $ completes HD's fall once XHP is off; thick oxide, no gate current (gate_on_hv_nmos.csv)
XHN HD SEL VSSS VSS sg13_lv_nmos w=0.8u l=0.13u $ starts HD's fall as SEL rises, 160 uA at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075); its overlap faces HD at VDD in idle, 1.08 pA/um (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2), so no wider
XHNS HD SEL VSSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ helps XHN against XHP until HDUP turns it off, 94 uA at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); thick oxide, so no overlap current in idle

* wire loads
XCMK MK VSS cparasitic c=53f $ extracted row, 52.8 fF
XCHD HD VSS cparasitic c=40f $ extracted row, 39.6 fF
.ends slctl
