* word-line pulse replica
.subckt replica WLEN SWON WLP KILL_N VDD VDDS VSSS VSSH VSS

* hold the replica source line
* Its cells sit at VSSH in idle like the array's, because stacks on VSS would leak more than a row.
XSIP SWONB SWON VDD VDD sg13_hv_pmos w=0.3u l=0.45u $ holds SWONB high in idle; smallest valid hv width, no gate current (gate_on_hv_pmos.csv)
XSIN SWONB SWON VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ SWON leads WLEN by half a cycle, so the smallest width is fast enough
XSLH RSL SWONB VSSH VSS sg13_lv_nmos w=0.3u l=0.13u $ returns RSL to VSSH between accesses, like MN2
XSLN RSL SWON VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ two stacks at 40 uA (ss) lift RSL 10 mV, 23.4 uA/um (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)

* copy the word driver, select inputs held high
XRGP RWLB WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ as XGP0 of rowdrv
XRGN1 RWLB SWON RGM1 VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as XGN1 of rowdrv, with SWON for SEL so the stack below is cut off in idle
XRGN0 RGM1 WLEN RGM2 VSS sg13_lv_nmos w=2u l=0.13u $ as XGN0 of rowdrv
XRGN2 RGM2 SWON VSSS VSS sg13_lv_nmos w=2u l=0.13u $ as XGN2 of rowdrv
XRWP RWL RWLB VDDS VDD sg13_hv_pmos w=2u l=0.45u $ thick oxide where rowdrv's XWP is thin, because its gate-drain overlap tunnelled 0.9 pA in idle; RWL rises later, which only lengthens the pulse
XRWN RWL RWLB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2 $ as XWN of rowdrv

* discharge the replica bitline with one cell stack
XPG0 RBL RWL RX0 VSS sg13_lv_nmos w=0.15u l=0.13u $ the cell's pass gate
XPD0 RX0 VDD RSL VSS sg13_lv_nmos w=0.30u l=0.13u $ the cell's pull-down, always on

* load the replica lines like a row and a column
* The other rows' pass gates are wire capacitance here, because as devices their overlap
* tunnelling in idle was a third of a row's current.
XCRBLG RBL VSS cparasitic c=2.5f $ drains of 15 idle pass gates, 0.16 fF each
XCRWLG RWL VSS cparasitic c=11f $ gates of the other 31 pass gates, 0.35 fF each

* precharge the replica bitline while WLEN is low
XRPB RBL WLEN VDD VDD sg13_hv_pmos w=2u l=0.45u $ on in idle, so thick oxide to avoid 6 pA of gate tunnelling; restores RBL well within the half cycle

* sense the replica bitline
* The first stage trips high, so the pulse ends once a real bitline has fallen about a quarter as far.
XK1P K1 RBL VDDS VDD sg13_hv_pmos w=1u l=0.45u $ thick oxide, because a thin one's gate-drain overlap tunnelled 0.9 pA in idle; trips near 0.5 V with XK1N
XK1N K1 RBL VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ holds K1 low in idle; no gate current (gate_on_hv_nmos.csv)
XK2P KILL_N K1 VDD VDD sg13_hv_pmos w=1u l=0.45u $ holds KILL_N high in idle; no gate current (gate_on_hv_pmos.csv)
XK2T KILL_N SWON KM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ faces KILL_N at VDD in idle, so thick oxide, and off in idle
XK2N KM K1 VSSS VSS sg13_lv_nmos w=2u l=0.13u $ 16 kill gates and the wire, about 35 fF, in 40 ps at tt (delay_inv.csv, wn=2, 20 fF)

* gate WLEN with the kill
XWGP1 WLPB WLEN VDD VDD sg13_hv_pmos w=1u l=0.45u $ holds WLPB high in idle
XWGP2 WLPB KILL_N VDD VDD sg13_lv_pmos w=1u l=0.13u $ acts on the kill edge, so thin oxide (an hv device took 1 ns); all its terminals are at VDD in idle
XWGN1 WLPB WLEN WGM VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ faces WLPB at VDD in idle, so thick oxide
XWGN2 WGM KILL_N VSSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ its gate is high in idle, so thick oxide to avoid tunnelling
XWLP WLP WLPB VDDS VDD sg13_lv_pmos w=2u l=0.13u $ 16 rowdrv inputs, about 80 fF, in 0.1 ns at tt (delay_inv.csv, wp=2, 100 fF); no wider, because its gate-drain overlap tunnels 0.86 pA/um in idle (off_lv_pmos_tt.csv, W=1, L=0.13, VDS=-1.2)
XWLN WLP WLPB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4 $ holds WLP low in idle and ends the pulse on 16 word gates in 0.3 ns at tt, 50 uA/um (gmid_hv_nmos.csv, tt, L=0.45, VGS=1.2); on in idle, so thick oxide

* wire loads
XCRWL RWL VSS cparasitic c=7.2f
XCRBL RBL VSS cparasitic c=25f
XCKILL KILL_N VSS cparasitic c=10f
XCWLP WLP VSS cparasitic c=10f
XCK1 K1 VSS cparasitic c=1f
XCWLPB WLPB VSS cparasitic c=1f
XCRWLB RWLB VSS cparasitic c=1f
XCSWONB SWONB VSS cparasitic c=1f
.ends replica
