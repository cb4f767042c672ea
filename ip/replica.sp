* word-line replica
.subckt replica WLEN WLOFF VDD VSS

* copy the word gate, select inputs held on
* The stack takes WLEN on every gate, so that no thin-oxide device of it is biased in idle.
XGP0 RWLB WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ as rowdrv XGP0, which starts the word line's fall
XGP1 RWLB VDD VDD VDD sg13_hv_pmos w=1u l=0.45u $ rowdrv XGP1 held off, for its drain on RWLB
XGP2 RWLB VDD VDD VDD sg13_hv_pmos w=1u l=0.45u $ same as XGP1
XGN1 RWLB WLEN RGM1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as rowdrv XGN1
XGN0 RGM1 WLEN RGM2 VSS sg13_lv_nmos w=2u l=0.13u $ as rowdrv XGN0
XGN2 RGM2 WLEN VSS VSS sg13_lv_nmos w=2u l=0.13u $ as rowdrv XGN2

* copy the word driver
XWP RWL RWLB VDD VDD sg13_hv_pmos w=1u l=0.45u $ thick oxide, because on the real rail it would leak 4.3 nA at ff 85 C as rowdrv's thin 1 um (off_lv_pmos_ff.csv, W=1, L=0.13, VDS=-1.32); its gate loads RWLB about alike
XWN RWL RWLB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ as rowdrv XWN, which sets the word line's fall

* raise the replica word line while WLEN is high
* XWP alone is too weak to raise RWL within the phase, so XWH helps it and lets go as WLEN falls,
* before RWLB has risen far enough to turn XWN on.
XEP WLENB WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ on in idle, so thick oxide
XEN WLENB WLEN VSS VSS sg13_hv_nmos w=1u l=0.45u
XWH RWL WLENB VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2 $ 34 uA at ss (gmid_hv_pmos.csv, ss, L=0.45, VGS=-1.075) raises RWL within 2 ns

* load the replica word line like a row's
XCRWL RWL VSS cparasitic c=46f $ extracted word-line wire 28.9 fF and 32 pass-gate gates, 40 fF, and 15 % so that RWL falls behind WL

* sense the replica word line low while WLEN is low
* XSP2's thick oxide sets the trip point, because it conducts only once RWL is within about
* 0.3 V of VSS at ss, so WLOFF waits for the tail of the fall.
XSP1 OFFM WLEN VDD VDD sg13_hv_pmos w=6u l=0.45u ng=2 $ on in idle, so thick oxide
XSP2 WLOFF RWL OFFM VDD sg13_hv_pmos w=6u l=0.45u ng=2 $ same as XSP1
XSN1 WLOFF WLEN VSS VSS sg13_hv_nmos w=1u l=0.45u $ 23 uA at ss drops WLOFF well within the WLEN phase (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XSN2 WLOFF RWL OFFF VSS sg13_lv_nmos w=1u l=0.26u $ holds WLOFF low while RWL is high
XSNF OFFF OFFN VSS VSS sg13_hv_nmos w=1u l=0.45u $ cuts XSN2 off once WLOFF is up, so that XSN2 carries no drain current in idle
XOP OFFN WLOFF VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XON OFFN WLOFF VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ on in idle, so thick oxide

* wire loads
XCRWLB RWLB VSS cparasitic c=1f
XCWLENB WLENB VSS cparasitic c=1f
XCOFFN OFFN VSS cparasitic c=1f
XCWLOFF WLOFF VSS cparasitic c=5f
.ends replica
