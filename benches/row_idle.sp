* row_idle: the drawn row alone in retention against its source lines tied to VSS
.include ../ip/row.sp
.include ../ip/rowdrv.sp
.include ../ip/slsw.sp
.include ../ip/colpre.sp

* one row with its own supplies, its decoder, select rails and column precharge, bitline current probed
.subckt row_copy ADDR ADDRN SL0 SL1 SL2 SL3 VDDA VDDR VDDD VDDW VDDC VSSH LOW
XSW SEL SELB VDDS VSSS VDDW VSSH 0 slsw
XRD ADDR ADDR ADDRN ADDRN LOW MKOK SEL SELB WL VDDD VDDS VSSS 0 rowdrv
XR WL SEL MKOK BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 VDDA VDDR VDDS VSSS VSSH 0 row
XC0 BLC0 BLBC0 LOW LOW LOW LOW VDDC 0 colpre
XC1 BLC1 BLBC1 LOW LOW LOW LOW VDDC 0 colpre
XC2 BLC2 BLBC2 LOW LOW LOW LOW VDDC 0 colpre
XC3 BLC3 BLBC3 LOW LOW LOW LOW VDDC 0 colpre
XC4 BLC4 BLBC4 LOW LOW LOW LOW VDDC 0 colpre
XC5 BLC5 BLBC5 LOW LOW LOW LOW VDDC 0 colpre
XC6 BLC6 BLBC6 LOW LOW LOW LOW VDDC 0 colpre
XC7 BLC7 BLBC7 LOW LOW LOW LOW VDDC 0 colpre
XC8 BLC8 BLBC8 LOW LOW LOW LOW VDDC 0 colpre
XC9 BLC9 BLBC9 LOW LOW LOW LOW VDDC 0 colpre
XC10 BLC10 BLBC10 LOW LOW LOW LOW VDDC 0 colpre
XC11 BLC11 BLBC11 LOW LOW LOW LOW VDDC 0 colpre
XC12 BLC12 BLBC12 LOW LOW LOW LOW VDDC 0 colpre
XC13 BLC13 BLBC13 LOW LOW LOW LOW VDDC 0 colpre
XC14 BLC14 BLBC14 LOW LOW LOW LOW VDDC 0 colpre
XC15 BLC15 BLBC15 LOW LOW LOW LOW VDDC 0 colpre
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
.ends row_copy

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
VVSSH2 VSSH2 0 {vssh}
VBENCH VB 0 {vdd}

* static inputs from kit buffers on the bench supply
XBLOW LOW 0 VB 0 sg13g2_buf_4
XBHIGH HIGH VB VB 0 sg13g2_buf_4

* retention, and the reference with its source lines tied to VSS
* The reference row is selected with WLEN low, so its HD is low and its MN1 on, and no MN2 joins
* VSSH to the grounded source lines.
XRRDSV LOW HIGH SLA0 SLA1 SLA2 SLA3 VDDA1 VDDR1 VDDD1 VDDW1 VDDC1 VSSH1 LOW row_copy
XREF HIGH LOW 0 0 0 0 VDDA2 VDDR2 VDDD2 VDDW2 VDDC2 VSSH2 LOW row_copy

* cell data, the word 0xB4E1 in both rows
* The cell nodes carry the extracted row's names (xc0_q), so this deck runs on the drawn row only.
.ic v(xrrdsv.xr.xc0_q)={vdd} v(xrrdsv.xr.xc0_qb)=0
+ v(xrrdsv.xr.xc1_q)=0 v(xrrdsv.xr.xc1_qb)={vdd}
+ v(xrrdsv.xr.xc2_q)=0 v(xrrdsv.xr.xc2_qb)={vdd}
+ v(xrrdsv.xr.xc3_q)=0 v(xrrdsv.xr.xc3_qb)={vdd}
+ v(xrrdsv.xr.xc4_q)=0 v(xrrdsv.xr.xc4_qb)={vdd}
+ v(xrrdsv.xr.xc5_q)={vdd} v(xrrdsv.xr.xc5_qb)=0
+ v(xrrdsv.xr.xc6_q)={vdd} v(xrrdsv.xr.xc6_qb)=0
+ v(xrrdsv.xr.xc7_q)={vdd} v(xrrdsv.xr.xc7_qb)=0
+ v(xrrdsv.xr.xc8_q)=0 v(xrrdsv.xr.xc8_qb)={vdd}
+ v(xrrdsv.xr.xc9_q)=0 v(xrrdsv.xr.xc9_qb)={vdd}
+ v(xrrdsv.xr.xc10_q)={vdd} v(xrrdsv.xr.xc10_qb)=0
+ v(xrrdsv.xr.xc11_q)=0 v(xrrdsv.xr.xc11_qb)={vdd}
+ v(xrrdsv.xr.xc12_q)={vdd} v(xrrdsv.xr.xc12_qb)=0
+ v(xrrdsv.xr.xc13_q)={vdd} v(xrrdsv.xr.xc13_qb)=0
+ v(xrrdsv.xr.xc14_q)=0 v(xrrdsv.xr.xc14_qb)={vdd}
+ v(xrrdsv.xr.xc15_q)={vdd} v(xrrdsv.xr.xc15_qb)=0
+ v(xref.xr.xc0_q)={vdd} v(xref.xr.xc0_qb)=0
+ v(xref.xr.xc1_q)=0 v(xref.xr.xc1_qb)={vdd}
+ v(xref.xr.xc2_q)=0 v(xref.xr.xc2_qb)={vdd}
+ v(xref.xr.xc3_q)=0 v(xref.xr.xc3_qb)={vdd}
+ v(xref.xr.xc4_q)=0 v(xref.xr.xc4_qb)={vdd}
+ v(xref.xr.xc5_q)={vdd} v(xref.xr.xc5_qb)=0
+ v(xref.xr.xc6_q)={vdd} v(xref.xr.xc6_qb)=0
+ v(xref.xr.xc7_q)={vdd} v(xref.xr.xc7_qb)=0
+ v(xref.xr.xc8_q)=0 v(xref.xr.xc8_qb)={vdd}
+ v(xref.xr.xc9_q)=0 v(xref.xr.xc9_qb)={vdd}
+ v(xref.xr.xc10_q)={vdd} v(xref.xr.xc10_qb)=0
+ v(xref.xr.xc11_q)=0 v(xref.xr.xc11_qb)={vdd}
+ v(xref.xr.xc12_q)={vdd} v(xref.xr.xc12_qb)=0
+ v(xref.xr.xc13_q)={vdd} v(xref.xr.xc13_qb)=0
+ v(xref.xr.xc14_q)=0 v(xref.xr.xc14_qb)={vdd}
+ v(xref.xr.xc15_q)={vdd} v(xref.xr.xc15_qb)=0

* Keep gmin far below the leakage conductances. With the default 1e-12 S the selected reference
* copy fails gmin stepping at the operating point, and the retention copy then draws twice its
* leakage through gmin for the whole transient.
.options abstol=1e-16 gmin=1e-15
.control
tran 1n 1.2u

* supply currents over the last 200 ns
let bl_rrdsv = i(v.xrrdsv.vbl0) + i(v.xrrdsv.vblb0) + i(v.xrrdsv.vbl1) + i(v.xrrdsv.vblb1) + i(v.xrrdsv.vbl2) + i(v.xrrdsv.vblb2) + i(v.xrrdsv.vbl3) + i(v.xrrdsv.vblb3) + i(v.xrrdsv.vbl4) + i(v.xrrdsv.vblb4) + i(v.xrrdsv.vbl5) + i(v.xrrdsv.vblb5) + i(v.xrrdsv.vbl6) + i(v.xrrdsv.vblb6) + i(v.xrrdsv.vbl7) + i(v.xrrdsv.vblb7) + i(v.xrrdsv.vbl8) + i(v.xrrdsv.vblb8) + i(v.xrrdsv.vbl9) + i(v.xrrdsv.vblb9) + i(v.xrrdsv.vbl10) + i(v.xrrdsv.vblb10) + i(v.xrrdsv.vbl11) + i(v.xrrdsv.vblb11) + i(v.xrrdsv.vbl12) + i(v.xrrdsv.vblb12) + i(v.xrrdsv.vbl13) + i(v.xrrdsv.vblb13) + i(v.xrrdsv.vbl14) + i(v.xrrdsv.vblb14) + i(v.xrrdsv.vbl15) + i(v.xrrdsv.vblb15)
meas tran cells_rrdsv avg i(vvdda1) from=1u to=1.2u
meas tran control_rrdsv avg i(vvddr1) from=1u to=1.2u
meas tran rails_rrdsv avg i(vvddw1) from=1u to=1.2u
meas tran vssh_rrdsv avg i(vvssh1) from=1u to=1.2u
meas tran bitline_rrdsv avg bl_rrdsv from=1u to=1.2u
let bl_ref = i(v.xref.vbl0) + i(v.xref.vblb0) + i(v.xref.vbl1) + i(v.xref.vblb1) + i(v.xref.vbl2) + i(v.xref.vblb2) + i(v.xref.vbl3) + i(v.xref.vblb3) + i(v.xref.vbl4) + i(v.xref.vblb4) + i(v.xref.vbl5) + i(v.xref.vblb5) + i(v.xref.vbl6) + i(v.xref.vblb6) + i(v.xref.vbl7) + i(v.xref.vblb7) + i(v.xref.vbl8) + i(v.xref.vblb8) + i(v.xref.vbl9) + i(v.xref.vblb9) + i(v.xref.vbl10) + i(v.xref.vblb10) + i(v.xref.vbl11) + i(v.xref.vblb11) + i(v.xref.vbl12) + i(v.xref.vblb12) + i(v.xref.vbl13) + i(v.xref.vblb13) + i(v.xref.vbl14) + i(v.xref.vblb14) + i(v.xref.vbl15) + i(v.xref.vblb15)
meas tran cells_ref avg i(vvdda2) from=1u to=1.2u
meas tran control_ref avg i(vvddr2) from=1u to=1.2u
meas tran rails_ref avg i(vvddw2) from=1u to=1.2u
meas tran vssh_ref avg i(vvssh2) from=1u to=1.2u
meas tran bitline_ref avg bl_ref from=1u to=1.2u

* stored difference of each cell at the end, positive while it holds its bit
let rrdsv_d0_v = v(xrrdsv.xr.xc0_q) - v(xrrdsv.xr.xc0_qb)
meas tran rrdsv_d0 find rrdsv_d0_v at=1.2u
let rrdsv_d1_v = v(xrrdsv.xr.xc1_qb) - v(xrrdsv.xr.xc1_q)
meas tran rrdsv_d1 find rrdsv_d1_v at=1.2u
let rrdsv_d2_v = v(xrrdsv.xr.xc2_qb) - v(xrrdsv.xr.xc2_q)
meas tran rrdsv_d2 find rrdsv_d2_v at=1.2u
let rrdsv_d3_v = v(xrrdsv.xr.xc3_qb) - v(xrrdsv.xr.xc3_q)
meas tran rrdsv_d3 find rrdsv_d3_v at=1.2u
let rrdsv_d4_v = v(xrrdsv.xr.xc4_qb) - v(xrrdsv.xr.xc4_q)
meas tran rrdsv_d4 find rrdsv_d4_v at=1.2u
let rrdsv_d5_v = v(xrrdsv.xr.xc5_q) - v(xrrdsv.xr.xc5_qb)
meas tran rrdsv_d5 find rrdsv_d5_v at=1.2u
let rrdsv_d6_v = v(xrrdsv.xr.xc6_q) - v(xrrdsv.xr.xc6_qb)
meas tran rrdsv_d6 find rrdsv_d6_v at=1.2u
let rrdsv_d7_v = v(xrrdsv.xr.xc7_q) - v(xrrdsv.xr.xc7_qb)
meas tran rrdsv_d7 find rrdsv_d7_v at=1.2u
let rrdsv_d8_v = v(xrrdsv.xr.xc8_qb) - v(xrrdsv.xr.xc8_q)
meas tran rrdsv_d8 find rrdsv_d8_v at=1.2u
let rrdsv_d9_v = v(xrrdsv.xr.xc9_qb) - v(xrrdsv.xr.xc9_q)
meas tran rrdsv_d9 find rrdsv_d9_v at=1.2u
let rrdsv_d10_v = v(xrrdsv.xr.xc10_q) - v(xrrdsv.xr.xc10_qb)
meas tran rrdsv_d10 find rrdsv_d10_v at=1.2u
let rrdsv_d11_v = v(xrrdsv.xr.xc11_qb) - v(xrrdsv.xr.xc11_q)
meas tran rrdsv_d11 find rrdsv_d11_v at=1.2u
let rrdsv_d12_v = v(xrrdsv.xr.xc12_q) - v(xrrdsv.xr.xc12_qb)
meas tran rrdsv_d12 find rrdsv_d12_v at=1.2u
let rrdsv_d13_v = v(xrrdsv.xr.xc13_q) - v(xrrdsv.xr.xc13_qb)
meas tran rrdsv_d13 find rrdsv_d13_v at=1.2u
let rrdsv_d14_v = v(xrrdsv.xr.xc14_qb) - v(xrrdsv.xr.xc14_q)
meas tran rrdsv_d14 find rrdsv_d14_v at=1.2u
let rrdsv_d15_v = v(xrrdsv.xr.xc15_q) - v(xrrdsv.xr.xc15_qb)
meas tran rrdsv_d15 find rrdsv_d15_v at=1.2u
let ref_d0_v = v(xref.xr.xc0_q) - v(xref.xr.xc0_qb)
meas tran ref_d0 find ref_d0_v at=1.2u
let ref_d1_v = v(xref.xr.xc1_qb) - v(xref.xr.xc1_q)
meas tran ref_d1 find ref_d1_v at=1.2u
let ref_d2_v = v(xref.xr.xc2_qb) - v(xref.xr.xc2_q)
meas tran ref_d2 find ref_d2_v at=1.2u
let ref_d3_v = v(xref.xr.xc3_qb) - v(xref.xr.xc3_q)
meas tran ref_d3 find ref_d3_v at=1.2u
let ref_d4_v = v(xref.xr.xc4_qb) - v(xref.xr.xc4_q)
meas tran ref_d4 find ref_d4_v at=1.2u
let ref_d5_v = v(xref.xr.xc5_q) - v(xref.xr.xc5_qb)
meas tran ref_d5 find ref_d5_v at=1.2u
let ref_d6_v = v(xref.xr.xc6_q) - v(xref.xr.xc6_qb)
meas tran ref_d6 find ref_d6_v at=1.2u
let ref_d7_v = v(xref.xr.xc7_q) - v(xref.xr.xc7_qb)
meas tran ref_d7 find ref_d7_v at=1.2u
let ref_d8_v = v(xref.xr.xc8_qb) - v(xref.xr.xc8_q)
meas tran ref_d8 find ref_d8_v at=1.2u
let ref_d9_v = v(xref.xr.xc9_qb) - v(xref.xr.xc9_q)
meas tran ref_d9 find ref_d9_v at=1.2u
let ref_d10_v = v(xref.xr.xc10_q) - v(xref.xr.xc10_qb)
meas tran ref_d10 find ref_d10_v at=1.2u
let ref_d11_v = v(xref.xr.xc11_qb) - v(xref.xr.xc11_q)
meas tran ref_d11 find ref_d11_v at=1.2u
let ref_d12_v = v(xref.xr.xc12_q) - v(xref.xr.xc12_qb)
meas tran ref_d12 find ref_d12_v at=1.2u
let ref_d13_v = v(xref.xr.xc13_q) - v(xref.xr.xc13_qb)
meas tran ref_d13 find ref_d13_v at=1.2u
let ref_d14_v = v(xref.xr.xc14_qb) - v(xref.xr.xc14_q)
meas tran ref_d14 find ref_d14_v at=1.2u
let ref_d15_v = v(xref.xr.xc15_q) - v(xref.xr.xc15_qb)
meas tran ref_d15 find ref_d15_v at=1.2u
let held_rrdsv = (rrdsv_d0 gt 0.3) + (rrdsv_d1 gt 0.3) + (rrdsv_d2 gt 0.3) + (rrdsv_d3 gt 0.3) + (rrdsv_d4 gt 0.3) + (rrdsv_d5 gt 0.3) + (rrdsv_d6 gt 0.3) + (rrdsv_d7 gt 0.3) + (rrdsv_d8 gt 0.3) + (rrdsv_d9 gt 0.3) + (rrdsv_d10 gt 0.3) + (rrdsv_d11 gt 0.3) + (rrdsv_d12 gt 0.3) + (rrdsv_d13 gt 0.3) + (rrdsv_d14 gt 0.3) + (rrdsv_d15 gt 0.3)
let held_ref = (ref_d0 gt 0.3) + (ref_d1 gt 0.3) + (ref_d2 gt 0.3) + (ref_d3 gt 0.3) + (ref_d4 gt 0.3) + (ref_d5 gt 0.3) + (ref_d6 gt 0.3) + (ref_d7 gt 0.3) + (ref_d8 gt 0.3) + (ref_d9 gt 0.3) + (ref_d10 gt 0.3) + (ref_d11 gt 0.3) + (ref_d12 gt 0.3) + (ref_d13 gt 0.3) + (ref_d14 gt 0.3) + (ref_d15 gt 0.3)

* source lines, largest distance from VSSH over the window
let sl0_v = abs(v(sla0) - v(vssh1))
meas tran sl0_offset max sl0_v from=1u to=1.2u
let sl1_v = abs(v(sla1) - v(vssh1))
meas tran sl1_offset max sl1_v from=1u to=1.2u
let sl2_v = abs(v(sla2) - v(vssh1))
meas tran sl2_offset max sl2_v from=1u to=1.2u
let sl3_v = abs(v(sla3) - v(vssh1))
meas tran sl3_offset max sl3_v from=1u to=1.2u
meas tran hd_rrdsv find v(xrrdsv.xr.hd) at=1.2u
meas tran hd_ref find v(xref.xr.hd) at=1.2u
meas tran mk_ref find v(xref.xr.mk) at=1.2u

* currents in pA, drawn from each supply
let rrdsv = -(cells_rrdsv + control_rrdsv + rails_rrdsv) + bitline_rrdsv
let reference = -cells_ref + bitline_ref
let ratio = reference / rrdsv
let pa_per_bit = rrdsv / 16 * 1e12
let cells_held = held_rrdsv + held_ref
let offset_01 = (sl0_offset + sl1_offset + abs(sl0_offset - sl1_offset)) / 2
let offset_23 = (sl2_offset + sl3_offset + abs(sl2_offset - sl3_offset)) / 2
let sl_offset_mv = (offset_01 + offset_23 + abs(offset_01 - offset_23)) / 2 * 1e3
let cells_pa = -cells_rrdsv * 1e12
let control_pa = -control_rrdsv * 1e12
let rails_pa = -rails_rrdsv * 1e12
let bitline_pa = bitline_rrdsv * 1e12
let vssh_pa = vssh_rrdsv * 1e12
let ref_cells_pa = -cells_ref * 1e12
let ref_bitline_pa = bitline_ref * 1e12
echo "ratio = $&ratio"
echo "pa_per_bit = $&pa_per_bit"
echo "cells_held = $&cells_held"
echo "sl_offset_mv = $&sl_offset_mv"
echo "cells_pa = $&cells_pa"
echo "control_pa = $&control_pa"
echo "rails_pa = $&rails_pa"
echo "bitline_pa = $&bitline_pa"
echo "vssh_pa = $&vssh_pa"
echo "ref_cells_pa = $&ref_cells_pa"
echo "ref_bitline_pa = $&ref_bitline_pa"
echo "hd_rrdsv = $&hd_rrdsv"
echo "hd_ref = $&hd_ref"
echo "mk_ref = $&mk_ref"
.endc
.end
