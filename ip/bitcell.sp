* 6T bitcell
.subckt bitcell BL BLB WL VDDA SL VSS

* cross-coupled pair
XPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=2u $ least off current at ff 85 C, off_summary.csv lv_pmos W=0.15
XPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=2u $ same as XPU1
XPD1 Q QB SL VSS sg13_lv_nmos w=0.30u l=0.13u $ least off current at VSB 0.5 V is at Lmin, off_summary.csv; 2x PG for reads
XPD2 QB Q SL VSS sg13_lv_nmos w=0.30u l=0.13u $ same as XPD1

* pass gates
XPG1 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum width keeps overlap tunnelling low, off_lv_nmos_tt.csv ig_pa
XPG2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u $ same as XPG1

* wire loads
XCQ Q VSS cparasitic c=0.15f
XCQB QB VSS cparasitic c=0.15f
XCBL BL VSS cparasitic c=0.35f
XCBLB BLB VSS cparasitic c=0.35f
XCWL WL VSS cparasitic c=0.45f
.ends bitcell
