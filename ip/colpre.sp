* column precharge and write driver
.subckt colpre BL BLB PRE_N DONE WREN DW VDD VSS

* precharge gate: on while PRE_N is low, or DONE is high and no write is on
* DONE falls with SAE at the CLK fall that also raises WREN, so WREN holds precharge off in case
* DONE lags, because otherwise a read followed by a write runs its write drivers against precharge.
XAP PRE PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ one NOR input, delay_inv.csv W=0.5u into 5 fF
XAN PRE PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWIP WRENB WREN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ local inverse of WREN, delay_inv.csv W=0.5u into 5 fF
XWIN WRENB WREN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNP1 NM PRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ series pair drives 2.5 um of precharge gates, delay_inv.csv
XNP2 PCB DONE NM VDD sg13_lv_pmos w=1.2u l=0.13u
XNPW PCB WRENB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ holds precharge off through a write
XNN1 PCB PRE VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ turns precharge on, 5 fF of gates
XNN2 PCB DONE NW VSS sg13_lv_nmos w=0.8u l=0.13u $ twice XNN1 for the series pair
XNNW NW WRENB VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* precharge and equaliser
XPB BL PCB VDD VDD sg13_lv_pmos w=1u l=0.13u $ 100 uA at ss restores 22 fF in 0.3 ns, gmid_lv_pmos.csv ss
XPBB BLB PCB VDD VDD sg13_lv_pmos w=1u l=0.13u
XEQ BL PCB BLB VDD sg13_lv_pmos w=0.5u l=0.13u $ equalises the last millivolts only

* write data inversion
XDP DWB DW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDN DWB DW VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* write stacks: DW high pulls BLB low and writes a 1
XWT BL WREN WM VSS sg13_lv_nmos w=2u l=0.13u $ stack of two at 200 uA/um at ss flips 22 fF in 0.2 ns, gmid_lv_nmos.csv ss
XWD WM DWB VSS VSS sg13_lv_nmos w=2u l=0.13u
XWTB BLB WREN WMB VSS sg13_lv_nmos w=2u l=0.13u
XWDB WMB DW VSS VSS sg13_lv_nmos w=2u l=0.13u

* wire loads
XCPCB PCB VSS cparasitic c=1f
XCBL BL VSS cparasitic c=2f
XCBLB BLB VSS cparasitic c=2f
.ends colpre
