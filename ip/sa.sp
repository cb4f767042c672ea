* StrongARM sense amplifier
.subckt sa BL BLB SAE Q DONE VDD VSS

* switch the tail
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 $ limits the pair's current so it integrates near VGS 0.6 V, gm/ID 7 (gmid_lv_nmos.csv, tt, L=0.26, VGS=0.6); 150 ps to resolve 100 mV at tt

* compare the bitlines
XINN XN BL TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2 of gate for 2.8 mV of Vt sigma from the kit's 3.9 mV um (sg13g2_moslv_mismatch.lib); 4/0.5 rather than 2/1 resolves 0.59 V against VSS in 0.79 ns instead of 1.34 ns at ss (one amplifier, SAE to DONE)
XINP XP BLB TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 $ same as XINN

* regenerate
XLNN OUTN OUTP XN VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ largest offset term: 1.0 (tt) to 1.3 (ff) mV a mV of its Vt, so area for 3.1 mV sigma (sg13g2_moslv_mismatch.lib)
XLNP OUTP OUTN XP VSS sg13_lv_nmos w=4u l=0.4u ng=4 $ same as XLNN
XLPN OUTN OUTP VDD VDD sg13_lv_pmos w=3u l=0.26u ng=4 $ holds the losing output above 0.57 V; 2.5 mV Vt sigma at 0.25 to 0.5 mV a mV (sg13g2_moslv_mismatch.lib)
XLPP OUTP OUTN VDD VDD sg13_lv_pmos w=3u l=0.26u ng=4 $ same as XLPN

* reset while SAE is low
XRON OUTN SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ returns OUTN to 90 % of VDD within 0.5 ns at tt (gmid_lv_pmos.csv, tt, L=0.13, VGS=-1.2)
XROP OUTP SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ same as XRON
XRXN XN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ returns XN to 90 % of VDD within 0.55 ns at tt; small for its load on XN
XRXP XP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ same as XRXN

* buffer both outputs alike
* Equal loads keep the offset free of the last bit read.
XSETP SET OUTN VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ threshold 0.51 to 0.55 V at 1.08 V, under the losing output's lowest dip (0.57 V at fs)
XSETN SET OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ light load on OUTN; sets the threshold with XSETP
XRSTP RST OUTP VDD VDD sg13_lv_pmos w=0.45u l=0.13u $ same as XSETP
XRSTN RST OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XSETN

* raise DONE once either side has fired, and only while SAE is high
* DONE turns its column's precharge on, so it must fall with SAE and not wait for the reset of
* OUTN and OUTP, which ends about 1 ns later, while the next word line may already be rising.
XDPE DONEB SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ ends DONE with SAE's fall
XDP1 DM SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ series pair at twice the nMOS width (delay_inv.csv, wp=2 wn)
XDP2 DONEB RST DM VDD sg13_lv_pmos w=0.6u l=0.13u $ same as XDP1
XDNE DONEB SAE DN VSS sg13_lv_nmos w=0.6u l=0.13u $ stacked on XDN1 or XDN2, so all three at twice the single nMOS width
XDN1 DN SET VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ light load on SET
XDN2 DN RST VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ same as XDN1
XDOP DONE DONEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives one colpre gate pair, about 3 fF (delay_inv.csv, 5 fF row)
XDON DONE DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same as XDOP

* hold the result after SAE falls
* This latch has no reset, so an operating point can leave it balanced and drawing about 40 uA.
* Read once, or set QL with .ic, before a bench measures supply current.
XSP1 SM RST VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pull-up of the NOR at twice the nMOS width (delay_inv.csv, wp=2 wn)
XSP2 QL QLB SM VDD sg13_lv_pmos w=1u l=0.13u $ same as XSP1
XSN1 QL RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ smallest table inverter, wn=0.5 (delay_inv.csv)
XSN2 QL QLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XSN1
XRP1 RM SET VDD VDD sg13_lv_pmos w=1u l=0.13u $ same as XSP1
XRP2 QLB QL RM VDD sg13_lv_pmos w=1u l=0.13u $ same as XSP1
XRN1 QLB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XSN1
XRN2 QLB QL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ same as XSN1

* drive Q
XQP Q QLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 20 fF in 55 ps at tt, 86 ps at ss (delay_inv.csv, wn=1 wp=2, 20 fF)
XQN Q QLB VSS VSS sg13_lv_nmos w=1u l=0.13u $ same as XQP

* add wire loads
XCTAIL TAIL VSS cparasitic c=1f
XCXN XN VSS cparasitic c=1f
XCXP XP VSS cparasitic c=1f
XCON OUTN VSS cparasitic c=1.5f
XCOP OUTP VSS cparasitic c=1.5f
XCSET SET VSS cparasitic c=0.5f
XCRST RST VSS cparasitic c=0.5f
XCQL QL VSS cparasitic c=0.5f
XCQLB QLB VSS cparasitic c=0.5f
XCSAE SAE VSS cparasitic c=1f
.ends sa
