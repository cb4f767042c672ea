* source-line driver
.subckt sldrv SL MK HD VSSH VSS
XMN1 SL MK VSS VSS sg13_hv_nmos w=28u l=0.45u ng=7 $ with precharge off under the word line, 32 um gave 22.6 mV at ss (read, extracted row), so 28 um for about 26 mV against 30; 23.4 uA/um at ss (gmid_hv_nmos.csv, ss, L=0.45, VGS=1.075)
XMN2 SL HD VSSH VSS sg13_lv_nmos w=1.2u l=0.13u $ restores SL after deselection, 1.2 um for 15.4 against 17.2 ns at ss on the extracted row; its gate at 0.7 V tunnels 0.96 pA/um (gate_on_lv_nmos.csv, tt, W=1, L=0.13, VGS=0.7, VSB=0.5), so no wider within the leakage ratio

* couple HD's edges into SL against MK's
* MK's edges move SL through MN1's overlap while SL floats between MN1 and MN2. HD moves the other
* way first at select and together with MK's last 0.7 V at deselection, and its larger swing
* across 15 fF outweighs MK's, so SL dips below VSSH at select instead of rising.
XCC SL HD cap_cmim w=3.2u l=3.2u $ 15.4 fF at 1.5 fF/um2 (cornerCAP.lib, cap_carea); bottom plate on HD, which is driven
XCSL SL VSS cparasitic c=2f
.ends sldrv
