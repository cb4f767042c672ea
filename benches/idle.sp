* idle: one row in retention with its rowdrv, slsw and column precharge
.include ../ip/row.sp
.include ../ip/rowdrv.sp
.include ../ip/slsw.sp
.include ../ip/colpre.sp

* one idle row with its own supplies, bitline current probed
.subckt idle_copy SWON SL0 SL1 SL2 SL3 VDDA VDDR VDDD VDDW VDDC VSSH
XSW SWON VDDS VSSS VDDW 0 slsw
XRD 0 0 0 0 0 0 0 0 0 MKOK SEL WL VDDD VDDS VSSS 0 rowdrv
XR WL SEL MKOK BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 VDDA VDDR VDDS VSSS VSSH 0 row
XC0 BLC0 BLBC0 0 0 0 0 VDDC 0 colpre
XC1 BLC1 BLBC1 0 0 0 0 VDDC 0 colpre
XC2 BLC2 BLBC2 0 0 0 0 VDDC 0 colpre
XC3 BLC3 BLBC3 0 0 0 0 VDDC 0 colpre
XC4 BLC4 BLBC4 0 0 0 0 VDDC 0 colpre
XC5 BLC5 BLBC5 0 0 0 0 VDDC 0 colpre
XC6 BLC6 BLBC6 0 0 0 0 VDDC 0 colpre
XC7 BLC7 BLBC7 0 0 0 0 VDDC 0 colpre
XC8 BLC8 BLBC8 0 0 0 0 VDDC 0 colpre
XC9 BLC9 BLBC9 0 0 0 0 VDDC 0 colpre
XC10 BLC10 BLBC10 0 0 0 0 VDDC 0 colpre
XC11 BLC11 BLBC11 0 0 0 0 VDDC 0 colpre
XC12 BLC12 BLBC12 0 0 0 0 VDDC 0 colpre
XC13 BLC13 BLBC13 0 0 0 0 VDDC 0 colpre
XC14 BLC14 BLBC14 0 0 0 0 VDDC 0 colpre
XC15 BLC15 BLBC15 0 0 0 0 VDDC 0 colpre
VBL0 BLC0 BL0 0
VBLB0 BLBC0 BLB0 0
VBL1 BLC1 BL1 0
VBLB1 BLBC1 BLB1 0
VBL2 BLC2 BL2 0
VBLB2 BLBC2 BLB2 0
VBL3 BLC3 BL3 0
VBLB3 BLBC3 BLB3 0
VBL4 BLC4 BL4 0
VBLB4 BLBC4 BLB4 0
VBL5 BLC5 BL5 0
VBLB5 BLBC5 BLB5 0
VBL6 BLC6 BL6 0
VBLB6 BLBC6 BLB6 0
VBL7 BLC7 BL7 0
VBLB7 BLBC7 BLB7 0
VBL8 BLC8 BL8 0
VBLB8 BLBC8 BLB8 0
VBL9 BLC9 BL9 0
VBLB9 BLBC9 BLB9 0
VBL10 BLC10 BL10 0
VBLB10 BLBC10 BLB10 0
VBL11 BLC11 BL11 0
VBLB11 BLBC11 BLB11 0
VBL12 BLC12 BL12 0
VBLB12 BLBC12 BLB12 0
VBL13 BLC13 BL13 0
VBLB13 BLBC13 BLB13 0
VBL14 BLC14 BL14 0
VBLB14 BLBC14 BLB14 0
VBL15 BLC15 BL15 0
VBLB15 BLBC15 BLB15 0
.ends idle_copy

* supplies of each copy
VVDDA1 VDDA1 0 {vdd}
VVDDR1 VDDR1 0 {vdd}
VVDDD1 VDDD1 0 {vdd}
VVDDW1 VDDW1 0 {vdd}
VVDDC1 VDDC1 0 {vdd}
VVSSH1 VSSH1 0 {vssh}
VVDDA2 VDDA2 0 {vdd}
VVDDR2 VDDR2 0 {vdd}
VVDDD2 VDDD2 0 {vdd}
VVDDW2 VDDW2 0 {vdd}
VVDDC2 VDDC2 0 {vdd}
* The reference row's MN2 sources sit on VSS with its source lines, because HD is high in idle
* and MN2 would otherwise drive VSSH into the grounded lines.
VVSSH2 VSSH2 0 0
VVDDA3 VDDA3 0 {vdd}
VVDDR3 VDDR3 0 {vdd}
VVDDD3 VDDD3 0 {vdd}
VVDDW3 VDDW3 0 {vdd}
VVDDC3 VDDC3 0 {vdd}
VVSSH3 VSSH3 0 {vssh}
VBENCH VB 0 {vdd}

* SWON low in idle, high while another row is accessed
XBOFF SWOFF 0 VB 0 sg13g2_buf_4
XBON SWHIGH VB VB 0 sg13g2_buf_4

* retention, source lines tied to VSS as the reference, retention with SWON on
XRRDSV SWOFF SLA0 SLA1 SLA2 SLA3 VDDA1 VDDR1 VDDD1 VDDW1 VDDC1 VSSH1 idle_copy
XREF SWOFF 0 0 0 0 VDDA2 VDDR2 VDDD2 VDDW2 VDDC2 VSSH2 idle_copy
XSWON SWHIGH SLC0 SLC1 SLC2 SLC3 VDDA3 VDDR3 VDDD3 VDDW3 VDDC3 VSSH3 idle_copy

* cell data, a checkerboard
.ic v(xrrdsv.xr.xc0_q)=0 v(xrrdsv.xr.xc0_qb)={vdd}
+ v(xrrdsv.xr.xc1_q)={vdd} v(xrrdsv.xr.xc1_qb)=0
+ v(xrrdsv.xr.xc2_q)=0 v(xrrdsv.xr.xc2_qb)={vdd}
+ v(xrrdsv.xr.xc3_q)={vdd} v(xrrdsv.xr.xc3_qb)=0
+ v(xrrdsv.xr.xc4_q)=0 v(xrrdsv.xr.xc4_qb)={vdd}
+ v(xrrdsv.xr.xc5_q)={vdd} v(xrrdsv.xr.xc5_qb)=0
+ v(xrrdsv.xr.xc6_q)=0 v(xrrdsv.xr.xc6_qb)={vdd}
+ v(xrrdsv.xr.xc7_q)={vdd} v(xrrdsv.xr.xc7_qb)=0
+ v(xrrdsv.xr.xc8_q)=0 v(xrrdsv.xr.xc8_qb)={vdd}
+ v(xrrdsv.xr.xc9_q)={vdd} v(xrrdsv.xr.xc9_qb)=0
+ v(xrrdsv.xr.xc10_q)=0 v(xrrdsv.xr.xc10_qb)={vdd}
+ v(xrrdsv.xr.xc11_q)={vdd} v(xrrdsv.xr.xc11_qb)=0
+ v(xrrdsv.xr.xc12_q)=0 v(xrrdsv.xr.xc12_qb)={vdd}
+ v(xrrdsv.xr.xc13_q)={vdd} v(xrrdsv.xr.xc13_qb)=0
+ v(xrrdsv.xr.xc14_q)=0 v(xrrdsv.xr.xc14_qb)={vdd}
+ v(xrrdsv.xr.xc15_q)={vdd} v(xrrdsv.xr.xc15_qb)=0
+ v(xref.xr.xc0_q)=0 v(xref.xr.xc0_qb)={vdd}
+ v(xref.xr.xc1_q)={vdd} v(xref.xr.xc1_qb)=0
+ v(xref.xr.xc2_q)=0 v(xref.xr.xc2_qb)={vdd}
+ v(xref.xr.xc3_q)={vdd} v(xref.xr.xc3_qb)=0
+ v(xref.xr.xc4_q)=0 v(xref.xr.xc4_qb)={vdd}
+ v(xref.xr.xc5_q)={vdd} v(xref.xr.xc5_qb)=0
+ v(xref.xr.xc6_q)=0 v(xref.xr.xc6_qb)={vdd}
+ v(xref.xr.xc7_q)={vdd} v(xref.xr.xc7_qb)=0
+ v(xref.xr.xc8_q)=0 v(xref.xr.xc8_qb)={vdd}
+ v(xref.xr.xc9_q)={vdd} v(xref.xr.xc9_qb)=0
+ v(xref.xr.xc10_q)=0 v(xref.xr.xc10_qb)={vdd}
+ v(xref.xr.xc11_q)={vdd} v(xref.xr.xc11_qb)=0
+ v(xref.xr.xc12_q)=0 v(xref.xr.xc12_qb)={vdd}
+ v(xref.xr.xc13_q)={vdd} v(xref.xr.xc13_qb)=0
+ v(xref.xr.xc14_q)=0 v(xref.xr.xc14_qb)={vdd}
+ v(xref.xr.xc15_q)={vdd} v(xref.xr.xc15_qb)=0
+ v(xswon.xr.xc0_q)=0 v(xswon.xr.xc0_qb)={vdd}
+ v(xswon.xr.xc1_q)={vdd} v(xswon.xr.xc1_qb)=0
+ v(xswon.xr.xc2_q)=0 v(xswon.xr.xc2_qb)={vdd}
+ v(xswon.xr.xc3_q)={vdd} v(xswon.xr.xc3_qb)=0
+ v(xswon.xr.xc4_q)=0 v(xswon.xr.xc4_qb)={vdd}
+ v(xswon.xr.xc5_q)={vdd} v(xswon.xr.xc5_qb)=0
+ v(xswon.xr.xc6_q)=0 v(xswon.xr.xc6_qb)={vdd}
+ v(xswon.xr.xc7_q)={vdd} v(xswon.xr.xc7_qb)=0
+ v(xswon.xr.xc8_q)=0 v(xswon.xr.xc8_qb)={vdd}
+ v(xswon.xr.xc9_q)={vdd} v(xswon.xr.xc9_qb)=0
+ v(xswon.xr.xc10_q)=0 v(xswon.xr.xc10_qb)={vdd}
+ v(xswon.xr.xc11_q)={vdd} v(xswon.xr.xc11_qb)=0
+ v(xswon.xr.xc12_q)=0 v(xswon.xr.xc12_qb)={vdd}
+ v(xswon.xr.xc13_q)={vdd} v(xswon.xr.xc13_qb)=0
+ v(xswon.xr.xc14_q)=0 v(xswon.xr.xc14_qb)={vdd}
+ v(xswon.xr.xc15_q)={vdd} v(xswon.xr.xc15_qb)=0

* Hold abstol at 1 fA, far under the pA figures. At 0.1 fA a row whose cells draw nA
* (pull-down sources on VSS) stalls Newton at rounding level.
.options abstol=1e-15
.control
tran 1n 1.2u
let bl_rrdsv = i(v.xrrdsv.vbl0) + i(v.xrrdsv.vblb0) + i(v.xrrdsv.vbl1) + i(v.xrrdsv.vblb1) + i(v.xrrdsv.vbl2) + i(v.xrrdsv.vblb2) + i(v.xrrdsv.vbl3) + i(v.xrrdsv.vblb3) + i(v.xrrdsv.vbl4) + i(v.xrrdsv.vblb4) + i(v.xrrdsv.vbl5) + i(v.xrrdsv.vblb5) + i(v.xrrdsv.vbl6) + i(v.xrrdsv.vblb6) + i(v.xrrdsv.vbl7) + i(v.xrrdsv.vblb7) + i(v.xrrdsv.vbl8) + i(v.xrrdsv.vblb8) + i(v.xrrdsv.vbl9) + i(v.xrrdsv.vblb9) + i(v.xrrdsv.vbl10) + i(v.xrrdsv.vblb10) + i(v.xrrdsv.vbl11) + i(v.xrrdsv.vblb11) + i(v.xrrdsv.vbl12) + i(v.xrrdsv.vblb12) + i(v.xrrdsv.vbl13) + i(v.xrrdsv.vblb13) + i(v.xrrdsv.vbl14) + i(v.xrrdsv.vblb14) + i(v.xrrdsv.vbl15) + i(v.xrrdsv.vblb15)
meas tran cells_rrdsv avg i(vvdda1) from=1u to=1.2u
meas tran slctl_rrdsv avg i(vvddr1) from=1u to=1.2u
meas tran rowdrv_rrdsv avg i(vvddd1) from=1u to=1.2u
meas tran slsw_rrdsv avg i(vvddw1) from=1u to=1.2u
meas tran colpre_rrdsv avg i(vvddc1) from=1u to=1.2u
meas tran vssh_rrdsv avg i(vvssh1) from=1u to=1.2u
meas tran bitline_rrdsv avg bl_rrdsv from=1u to=1.2u
let bl_ref = i(v.xref.vbl0) + i(v.xref.vblb0) + i(v.xref.vbl1) + i(v.xref.vblb1) + i(v.xref.vbl2) + i(v.xref.vblb2) + i(v.xref.vbl3) + i(v.xref.vblb3) + i(v.xref.vbl4) + i(v.xref.vblb4) + i(v.xref.vbl5) + i(v.xref.vblb5) + i(v.xref.vbl6) + i(v.xref.vblb6) + i(v.xref.vbl7) + i(v.xref.vblb7) + i(v.xref.vbl8) + i(v.xref.vblb8) + i(v.xref.vbl9) + i(v.xref.vblb9) + i(v.xref.vbl10) + i(v.xref.vblb10) + i(v.xref.vbl11) + i(v.xref.vblb11) + i(v.xref.vbl12) + i(v.xref.vblb12) + i(v.xref.vbl13) + i(v.xref.vblb13) + i(v.xref.vbl14) + i(v.xref.vblb14) + i(v.xref.vbl15) + i(v.xref.vblb15)
meas tran cells_ref avg i(vvdda2) from=1u to=1.2u
meas tran slctl_ref avg i(vvddr2) from=1u to=1.2u
meas tran rowdrv_ref avg i(vvddd2) from=1u to=1.2u
meas tran slsw_ref avg i(vvddw2) from=1u to=1.2u
meas tran colpre_ref avg i(vvddc2) from=1u to=1.2u
meas tran vssh_ref avg i(vvssh2) from=1u to=1.2u
meas tran bitline_ref avg bl_ref from=1u to=1.2u
let bl_swon = i(v.xswon.vbl0) + i(v.xswon.vblb0) + i(v.xswon.vbl1) + i(v.xswon.vblb1) + i(v.xswon.vbl2) + i(v.xswon.vblb2) + i(v.xswon.vbl3) + i(v.xswon.vblb3) + i(v.xswon.vbl4) + i(v.xswon.vblb4) + i(v.xswon.vbl5) + i(v.xswon.vblb5) + i(v.xswon.vbl6) + i(v.xswon.vblb6) + i(v.xswon.vbl7) + i(v.xswon.vblb7) + i(v.xswon.vbl8) + i(v.xswon.vblb8) + i(v.xswon.vbl9) + i(v.xswon.vblb9) + i(v.xswon.vbl10) + i(v.xswon.vblb10) + i(v.xswon.vbl11) + i(v.xswon.vblb11) + i(v.xswon.vbl12) + i(v.xswon.vblb12) + i(v.xswon.vbl13) + i(v.xswon.vblb13) + i(v.xswon.vbl14) + i(v.xswon.vblb14) + i(v.xswon.vbl15) + i(v.xswon.vblb15)
meas tran cells_swon avg i(vvdda3) from=1u to=1.2u
meas tran slctl_swon avg i(vvddr3) from=1u to=1.2u
meas tran rowdrv_swon avg i(vvddd3) from=1u to=1.2u
meas tran slsw_swon avg i(vvddw3) from=1u to=1.2u
meas tran colpre_swon avg i(vvddc3) from=1u to=1.2u
meas tran vssh_swon avg i(vvssh3) from=1u to=1.2u
meas tran bitline_swon avg bl_swon from=1u to=1.2u
* currents in pA, drawn from each supply
let rrdsv = -(cells_rrdsv + slctl_rrdsv + rowdrv_rrdsv + slsw_rrdsv) + bitline_rrdsv
let reference = -(cells_ref + rowdrv_ref) + bitline_ref
let swon = -(cells_swon + slctl_swon + rowdrv_swon + slsw_swon) + bitline_swon
let ratio = reference / rrdsv
let pa_per_bit = rrdsv / 16 * 1e12
let swon_ratio = reference / swon
let swon_pa_per_bit = swon / 16 * 1e12
let vssh_pa = vssh_rrdsv * 1e12
let cells_pa = -cells_rrdsv * 1e12
let slctl_pa = -slctl_rrdsv * 1e12
let rowdrv_pa = -rowdrv_rrdsv * 1e12
let slsw_pa = -slsw_rrdsv * 1e12
let bitline_pa = bitline_rrdsv * 1e12
let ref_cells_pa = -cells_ref * 1e12
let ref_rowdrv_pa = -rowdrv_ref * 1e12
let ref_bitline_pa = bitline_ref * 1e12
let swon_rowdrv_pa = -rowdrv_swon * 1e12
let swon_slctl_pa = -slctl_swon * 1e12
echo "ratio = $&ratio"
echo "pa_per_bit = $&pa_per_bit"
echo "swon_ratio = $&swon_ratio"
echo "swon_pa_per_bit = $&swon_pa_per_bit"
echo "vssh_pa = $&vssh_pa"
echo "cells_pa = $&cells_pa"
echo "slctl_pa = $&slctl_pa"
echo "rowdrv_pa = $&rowdrv_pa"
echo "slsw_pa = $&slsw_pa"
echo "bitline_pa = $&bitline_pa"
echo "ref_cells_pa = $&ref_cells_pa"
echo "ref_rowdrv_pa = $&ref_rowdrv_pa"
echo "ref_bitline_pa = $&ref_bitline_pa"
echo "swon_rowdrv_pa = $&swon_rowdrv_pa"
echo "swon_slctl_pa = $&swon_slctl_pa"
.endc
.end
