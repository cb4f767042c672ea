* column precharge and write driver
.subckt colpre BL BLB PRE_N DONE WREN DW VDD VSS

* precharge gate: on while PRE_N is low or DONE is high
XAP PRE PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XAN PRE PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNP1 NM PRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNP2 PCB DONE NM VDD sg13_lv_pmos w=1.2u l=0.13u
XNN1 PCB PRE VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XNN2 PCB DONE VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* precharge and equaliser
XPB BL PCB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPBB BLB PCB VDD VDD sg13_lv_pmos w=1u l=0.13u
XEQ BL PCB BLB VDD sg13_lv_pmos w=0.5u l=0.13u

* write data inversion
XDP DWB DW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XDN DWB DW VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* write stacks: DW high pulls BLB low and writes a 1
XWT BL WREN WM VSS sg13_lv_nmos w=2u l=0.13u
XWD WM DWB VSS VSS sg13_lv_nmos w=2u l=0.13u
XWTB BLB WREN WMB VSS sg13_lv_nmos w=2u l=0.13u
XWDB WMB DW VSS VSS sg13_lv_nmos w=2u l=0.13u

* wire loads
XCPCB PCB VSS cparasitic c=1f
XCBL BL VSS cparasitic c=2f
XCBLB BLB VSS cparasitic c=2f
.ends colpre
