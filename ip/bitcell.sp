* 6T bitcell
.subckt bitcell BL BLB WL VDDA SL VSS

* cross-coupled pair
XPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XPD1 Q QB SL VSS sg13_lv_nmos w=0.30u l=0.13u
XPD2 QB Q SL VSS sg13_lv_nmos w=0.30u l=0.13u

* pass gates
XPG1 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads
XCQ Q VSS cparasitic c=0.15f
XCQB QB VSS cparasitic c=0.15f
XCBL BL VSS cparasitic c=0.35f
XCBLB BLB VSS cparasitic c=0.35f
XCWL WL VSS cparasitic c=0.45f
.ends bitcell
