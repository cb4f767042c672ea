* source-line control
.subckt slctl SEL WL MK HD MKOK VDD VDDS VSSS VSS

* set MK once SEL is high and HD is low
* XSPG passes HD itself to XMKP's gate, so MK's pull-up follows HD without an inverter and a NAND
* in between. It conducts only once HD is an lv threshold below SEL, by which time MN2 is off.
XSP1 MKSETB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u $ holds MKSETB high in idle and raises it at deselection; 1 um, because 0.5 um left XMKP on 4.5 ns after SEL fell at ss (disturb, extracted row)
XSPG MKSETB SEL HD VSS sg13_lv_nmos w=0.6u l=0.13u $ faces HD and MKSETB at VDD with its gate low in idle, 1.08 pA/um a side (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2), so no wider; a 2 um thick-oxide pass device brought MKOK 0.27 ns later at ss (doc/select-timing.rst)

* reset MK once SEL and WL are low
XRP1 RSTM SEL VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 $ MKRST into XMKN and XUNR, 40 fF with their gates and wiring; 3 um took 3.7 ns after SEL at ss on the extracted row, 8 um 2.3 ns (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075: 5.6 uA/um); no wider, because SEL carries it
XRP2 MKRST WL RSTM VDD sg13_hv_pmos w=10u l=0.45u ng=2 $ as XRP1, but on WL, which has the current to spare, so wider to lift the stack
XRNS MKRST SEL VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ drops MKRST before VSSS is down, because the footer turns on with SEL itself; thick oxide on VSS, 0.04 pA/um off at tt and 11.5 pA/um at ff 85 C (off_hv_nmos_tt.csv, off_hv_nmos_ff.csv, W=1, L=0.45)
XRN2 MKRST WL VSSS VSS sg13_hv_nmos w=0.3u l=0.45u $ acts only while WL outlasts SEL, so thick oxide at the smallest width (off_hv_nmos_tt.csv, W=0.3, L=0.45, ig_pa 0)

* drive MK
* At deselection MK is pulled through XMKD, whose own gate is MK, so MK slows near MN1's threshold
* and waits there for HD. XMKH then takes MK to VSS while HD rises, so their edges on SL cancel.
XMKP MK MKSETB VDDS VDD sg13_lv_pmos w=5u l=0.13u ng=2 $ MK carries 0.26 pF of MN1 gate and 52.8 fF of extracted wiring; its gate tunnels 1.17 pA/um in idle (MKSETB at VDD, MK low, tt), so 5 um is what idle.swon_ratio leaves (doc/select-timing.rst)
XMKN MK MKRST MKD VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 187 uA at ss in full (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075) into the extracted MK
XMKD MKD MK VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ a decade of current each 75 mV below 0.75 V at ss (gmid_hv_nmos.csv, ss, L=0.45, gm/ID 31), so MK lingers near 0.75 V; 16 um brings the extracted MK there within 5 ns of MKRST at ss
XMKH MK HD VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ holds MK low in idle; 70 uA at ss takes MK from 0.7 V to VSS within HD's rise (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)

* sense MK at the row's far end with an hv input that tracks MN1
XKSP MKB MK VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ returns MKB to VDD after SEL and HDUP couple it up at select (6.5 and 6.3 fF, extracted row), and is off once MK passes 0.4 V at ss
XKSN MKB MK VSSS VSS sg13_hv_nmos w=12u l=0.45u ng=4 $ 1.1 uA/um at VGS 0.75 V and 4.7 uA/um at 0.85 V at ss (gmid_hv_nmos.csv, ss, L=0.45), so MKB falls once MK is past MN1's threshold

* raise MKB at deselection once MK is near MN1's threshold
* XKSW is cut off as MKOK falls, so MKB snaps high instead of following MK's slow tail.
XKDP MKB SEL VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ 22 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075) against the sense devices, which carry less once VSSS rises towards VSSH
XKSW MKB MK KSM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ adds to XKSN while MKOK is high
XKSE KSM MKOK VSSS VSS sg13_hv_nmos w=1u l=0.45u $ passes XKSW's 6 uA with VDS under 0.1 V (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075); thick oxide, no gate current

* buffer MKOK
XKOP MKOK MKB VDDS VDD sg13_lv_pmos w=1u l=0.13u $ raises MKOK into the word gate and 10 fF of extracted coupling 0.34 ns after MKB at ss (gmid_lv_pmos.csv, ss, L=0.13); its overlap faces MKB at VDD in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XKON MKOK MKB VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ drops MKOK 0.4 ns after MKB at ss, which closes the hysteresis; thick oxide, no gate current (gate_on_hv_nmos.csv)

* enable HD's pull-up once SEL and WL are low and MK is sensed low
XUPH HDUP MKRST VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2 $ turns XHP off as MKRST falls, 34 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075); thick oxide on VDD, so no gate current in idle, where a thin pMOS on VDDS tunnels 1.15 pA/um
XUPB HDUP MKB VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ holds HDUP high until MKB rises; no gate current (gate_on_hv_pmos.csv, L=0.45)
XUNR HDUP MKRST UNM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ top of the stack faces HDUP at VDD during select, so thick oxide; 94 uA at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075) into XHP's wider gate
XUNB UNM MKB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ same as XUNR

* drive HD
XHP HD HDUP VDD VDD sg13_hv_pmos w=14u l=0.45u ng=2 $ on in idle, so thick oxide; 78 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075) raises HD, 40 fF of extracted wiring and the four coupling capacitors in 1.4 ns
XHNU HD HDUP VSS VSS sg13_hv_nmos w=3u l=0.45u $ completes HD's fall once XHP is off; thick oxide, no gate current (gate_on_hv_nmos.csv)
XHN HD SEL VSSS VSS sg13_lv_nmos w=0.8u l=0.13u $ takes HD's fall over once VSSS is down, 160 uA at ss (gmid_lv_nmos.csv, ss, L=0.13, VGS=1.075); its overlap faces HD at VDD in idle, 1.08 pA/um (off_lv_nmos_tt.csv, W=1, L=0.13, VDS=1.2), so no wider
XHNS HD SEL VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 $ starts HD's fall against XHP before VSSS is down, 46 uA at SEL 0.9 V and ss (gmid_hv_nmos.csv, ss, L=0.45); thick oxide on VSS, 11.5 pA/um off at ff 85 C (off_hv_nmos_ff.csv, W=1, L=0.45, VDS=1.32)

* wire loads
XCMK MK VSS cparasitic c=53f $ extracted row, 52.8 fF
XCHD HD VSS cparasitic c=40f $ extracted row, 39.6 fF
.ends slctl
