* source-line control
.subckt slctl SEL WL MK HD MKOK VDD VDDS VSSS VSS

* HD sense
XHSP HDB HD VDDS VDD sg13_lv_pmos w=0.3u l=0.13u
XHSN HDB HD VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* MK set: SEL high and HD sensed low
XSP1 MKSETB SEL VDD VDD sg13_hv_pmos w=1u l=0.45u
XSP2 MKSETB HDB VDD VDD sg13_hv_pmos w=1u l=0.45u
XSN1 MKSETB SEL SETM VSS sg13_lv_nmos w=1u l=0.13u
XSN2 SETM HDB VSSS VSS sg13_lv_nmos w=1u l=0.13u

* MK reset: SEL low and WL low
XRP1 RSTM SEL VDD VDD sg13_hv_pmos w=2u l=0.45u
XRP2 MKRST WL RSTM VDD sg13_hv_pmos w=2u l=0.45u
XRN1 MKRST SEL VSSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRN2 MKRST WL VSSS VSS sg13_lv_nmos w=0.3u l=0.13u

* MK driver
XMKP MK MKSETB VDDS VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMKN MK MKRST VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2

* MK sense at the row's far end, hv input tracks MN1
XKSP MKB MK VDD VDD sg13_hv_pmos w=0.3u l=2u
XKSN MKB MK VSSS VSS sg13_hv_nmos w=1u l=0.45u
XKOP MKOK MKB VDDS VDD sg13_lv_pmos w=0.6u l=0.13u
XKON MKOK MKB VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* HD driver: pull-up only once MK is sensed low
XHP1 HDM SEL VDD VDD sg13_hv_pmos w=2u l=0.45u
XHP2 HD MKOK HDM VDD sg13_hv_pmos w=2u l=0.45u
XHN HD SEL VSSS VSS sg13_lv_nmos w=1u l=0.13u

* wire loads
XCMK MK VSS cparasitic c=20f
XCHD HD VSS cparasitic c=8f
.ends slctl
