* idle: one row in retention after an access, with its rowdrv, slsw and column precharge
.include ../ip/row.sp
.include ../ip/rowdrv.sp
.include ../ip/slsw.sp
.include ../ip/colpre.sp

* one column's precharge, its bitline current probed
.subckt column BL BLB VDDC
XC BLC BLBC 0 0 0 0 VDDC 0 colpre
VBL BLC BL 0
VBLB BLBC BLB 0
.ends column

* one row with its own decoder, select rails and columns; the complement lines' current probed
.subckt idle_row PA PB NA NB WLEN SL0 SL1 SL2 SL3 VDDA VDDR VDDD VDDW VDDC VSSH
VNA NA NAR 0
VNB NB NBR 0
XSW SEL SELB VDDS VSSS VDDW VSSH 0 slsw
XRD PA PB NAR NBR WLEN MKOK SEL SELB WL VDDD VDDS VSSS 0 rowdrv
XR WL SEL MKOK BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 VDDA VDDR VDDS VSSS VSSH 0 row
XB0 BL0 BLB0 VDDC column
XB1 BL1 BLB1 VDDC column
XB2 BL2 BLB2 VDDC column
XB3 BL3 BLB3 VDDC column
XB4 BL4 BLB4 VDDC column
XB5 BL5 BLB5 VDDC column
XB6 BL6 BLB6 VDDC column
XB7 BL7 BLB7 VDDC column
XB8 BL8 BLB8 VDDC column
XB9 BL9 BLB9 VDDC column
XB10 BL10 BLB10 VDDC column
XB11 BL11 BLB11 VDDC column
XB12 BL12 BLB12 VDDC column
XB13 BL13 BLB13 VDDC column
XB14 BL14 BLB14 VDDC column
XB15 BL15 BLB15 VDDC column
.ends idle_row

* supplies of each copy: 1 retention, 2 reference, 3 retention while another row is accessed, 4 settled
.param sw_start=9u sw_end=9.4u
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
VVDDA4 VDDA4 0 {vdd}
VVDDR4 VDDR4 0 {vdd}
VVDDD4 VDDD4 0 {vdd}
VVDDW4 VDDW4 0 {vdd}
VVDDC4 VDDC4 0 {vdd}
VVSSH4 VSSH4 0 {vssh}
VBENCH VB 0 {vdd}

* select the row at 5 ns and deselect it with the word line's end at 15 ns, as a CE-low edge does
VSELECT SELECT 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)
VSELECTB SELECTB 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd})
VWORD WORD 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)

* accesses to rows on the same PA line from sw_start to sw_end: PA and NA every 20 ns, WLEN every
* 10 ns; then the lines stay as in an access with the word line open
VOTHER1 OTHERM SELECT pulse(0 {vdd} {sw_start} 50p 50p 9.95n 20n)
VOTHER2 OTHERN OTHERM pulse(0 {-vdd} {sw_end} 50p 50p 9.95n 20n)
VOTHER3 OTHER OTHERN pwl(0 0 {sw_end} 0 {sw_end+50p} {vdd})
VOTHERB1 OTHERBM SELECTB pulse(0 {-vdd} {sw_start} 50p 50p 9.95n 20n)
VOTHERB2 OTHERBN OTHERBM pulse(0 {vdd} {sw_end} 50p 50p 9.95n 20n)
VOTHERB3 OTHERB OTHERBN pwl(0 0 {sw_end} 0 {sw_end+50p} {-vdd})
VOTHERW1 OTHERWM WORD pulse(0 {vdd} {sw_start+5n} 50p 50p 4.95n 10n)
VOTHERW2 OTHERWN OTHERWM pulse(0 {-vdd} {sw_end+5n} 50p 50p 4.95n 10n)
VOTHERW3 OTHERW OTHERWN pwl(0 0 {sw_end+5n} 0 {sw_end+5.05n} {vdd})

* predecoded lines through kit buffers
XBPA PA SELECT VB 0 sg13g2_buf_4
XBNA NA SELECTB VB 0 sg13g2_buf_4
XBWL WLEN WORD VB 0 sg13g2_buf_4
XBPA3 PA3 OTHER VB 0 sg13g2_buf_4
XBNA3 NA3 OTHERB VB 0 sg13g2_buf_4
XBPB3 PB3 SELECT VB 0 sg13g2_buf_4
XBNB3 NB3 SELECTB VB 0 sg13g2_buf_4
XBWL3 WLEN3 OTHERW VB 0 sg13g2_buf_4

* rows: retention after the access, source lines tied to VSS as the reference, retention with no
* access since the operating point, and PB low while PA toggles
XRRDSV PA PA NA NA WLEN SLA0 SLA1 SLA2 SLA3 VDDA1 VDDR1 VDDD1 VDDW1 VDDC1 VSSH1 idle_row
XREF 0 0 VB VB 0 0 0 0 0 VDDA2 VDDR2 VDDD2 VDDW2 VDDC2 VSSH2 idle_row
XSETTLED 0 0 VB VB 0 SLD0 SLD1 SLD2 SLD3 VDDA4 VDDR4 VDDD4 VDDW4 VDDC4 VSSH4 idle_row
XSWON PA3 PB3 NA3 NB3 WLEN3 SLC0 SLC1 SLC2 SLC3 VDDA3 VDDR3 VDDD3 VDDW3 VDDC3 VSSH3 idle_row

* cell data, a checkerboard
.ic v(xrrdsv.xr.xc0_q)=0 v(xrrdsv.xr.xc0_qb)={vdd} v(xrrdsv.xr.xc1_q)={vdd} v(xrrdsv.xr.xc1_qb)=0 v(xrrdsv.xr.xc2_q)=0 v(xrrdsv.xr.xc2_qb)={vdd} v(xrrdsv.xr.xc3_q)={vdd} v(xrrdsv.xr.xc3_qb)=0
+ v(xrrdsv.xr.xc4_q)=0 v(xrrdsv.xr.xc4_qb)={vdd} v(xrrdsv.xr.xc5_q)={vdd} v(xrrdsv.xr.xc5_qb)=0 v(xrrdsv.xr.xc6_q)=0 v(xrrdsv.xr.xc6_qb)={vdd} v(xrrdsv.xr.xc7_q)={vdd} v(xrrdsv.xr.xc7_qb)=0
+ v(xrrdsv.xr.xc8_q)=0 v(xrrdsv.xr.xc8_qb)={vdd} v(xrrdsv.xr.xc9_q)={vdd} v(xrrdsv.xr.xc9_qb)=0 v(xrrdsv.xr.xc10_q)=0 v(xrrdsv.xr.xc10_qb)={vdd} v(xrrdsv.xr.xc11_q)={vdd} v(xrrdsv.xr.xc11_qb)=0
+ v(xrrdsv.xr.xc12_q)=0 v(xrrdsv.xr.xc12_qb)={vdd} v(xrrdsv.xr.xc13_q)={vdd} v(xrrdsv.xr.xc13_qb)=0 v(xrrdsv.xr.xc14_q)=0 v(xrrdsv.xr.xc14_qb)={vdd} v(xrrdsv.xr.xc15_q)={vdd} v(xrrdsv.xr.xc15_qb)=0
+ v(xref.xr.xc0_q)=0 v(xref.xr.xc0_qb)={vdd} v(xref.xr.xc1_q)={vdd} v(xref.xr.xc1_qb)=0 v(xref.xr.xc2_q)=0 v(xref.xr.xc2_qb)={vdd} v(xref.xr.xc3_q)={vdd} v(xref.xr.xc3_qb)=0
+ v(xref.xr.xc4_q)=0 v(xref.xr.xc4_qb)={vdd} v(xref.xr.xc5_q)={vdd} v(xref.xr.xc5_qb)=0 v(xref.xr.xc6_q)=0 v(xref.xr.xc6_qb)={vdd} v(xref.xr.xc7_q)={vdd} v(xref.xr.xc7_qb)=0
+ v(xref.xr.xc8_q)=0 v(xref.xr.xc8_qb)={vdd} v(xref.xr.xc9_q)={vdd} v(xref.xr.xc9_qb)=0 v(xref.xr.xc10_q)=0 v(xref.xr.xc10_qb)={vdd} v(xref.xr.xc11_q)={vdd} v(xref.xr.xc11_qb)=0
+ v(xref.xr.xc12_q)=0 v(xref.xr.xc12_qb)={vdd} v(xref.xr.xc13_q)={vdd} v(xref.xr.xc13_qb)=0 v(xref.xr.xc14_q)=0 v(xref.xr.xc14_qb)={vdd} v(xref.xr.xc15_q)={vdd} v(xref.xr.xc15_qb)=0
+ v(xswon.xr.xc0_q)=0 v(xswon.xr.xc0_qb)={vdd} v(xswon.xr.xc1_q)={vdd} v(xswon.xr.xc1_qb)=0 v(xswon.xr.xc2_q)=0 v(xswon.xr.xc2_qb)={vdd} v(xswon.xr.xc3_q)={vdd} v(xswon.xr.xc3_qb)=0
+ v(xswon.xr.xc4_q)=0 v(xswon.xr.xc4_qb)={vdd} v(xswon.xr.xc5_q)={vdd} v(xswon.xr.xc5_qb)=0 v(xswon.xr.xc6_q)=0 v(xswon.xr.xc6_qb)={vdd} v(xswon.xr.xc7_q)={vdd} v(xswon.xr.xc7_qb)=0
+ v(xswon.xr.xc8_q)=0 v(xswon.xr.xc8_qb)={vdd} v(xswon.xr.xc9_q)={vdd} v(xswon.xr.xc9_qb)=0 v(xswon.xr.xc10_q)=0 v(xswon.xr.xc10_qb)={vdd} v(xswon.xr.xc11_q)={vdd} v(xswon.xr.xc11_qb)=0
+ v(xswon.xr.xc12_q)=0 v(xswon.xr.xc12_qb)={vdd} v(xswon.xr.xc13_q)={vdd} v(xswon.xr.xc13_qb)=0 v(xswon.xr.xc14_q)=0 v(xswon.xr.xc14_qb)={vdd} v(xswon.xr.xc15_q)={vdd} v(xswon.xr.xc15_qb)=0
+ v(xsettled.xr.xc0_q)=0 v(xsettled.xr.xc0_qb)={vdd} v(xsettled.xr.xc1_q)={vdd} v(xsettled.xr.xc1_qb)=0 v(xsettled.xr.xc2_q)=0 v(xsettled.xr.xc2_qb)={vdd} v(xsettled.xr.xc3_q)={vdd} v(xsettled.xr.xc3_qb)=0
+ v(xsettled.xr.xc4_q)=0 v(xsettled.xr.xc4_qb)={vdd} v(xsettled.xr.xc5_q)={vdd} v(xsettled.xr.xc5_qb)=0 v(xsettled.xr.xc6_q)=0 v(xsettled.xr.xc6_qb)={vdd} v(xsettled.xr.xc7_q)={vdd} v(xsettled.xr.xc7_qb)=0
+ v(xsettled.xr.xc8_q)=0 v(xsettled.xr.xc8_qb)={vdd} v(xsettled.xr.xc9_q)={vdd} v(xsettled.xr.xc9_qb)=0 v(xsettled.xr.xc10_q)=0 v(xsettled.xr.xc10_qb)={vdd} v(xsettled.xr.xc11_q)={vdd} v(xsettled.xr.xc11_qb)=0
+ v(xsettled.xr.xc12_q)=0 v(xsettled.xr.xc12_qb)={vdd} v(xsettled.xr.xc13_q)={vdd} v(xsettled.xr.xc13_qb)=0 v(xsettled.xr.xc14_q)=0 v(xsettled.xr.xc14_qb)={vdd} v(xsettled.xr.xc15_q)={vdd} v(xsettled.xr.xc15_qb)=0

* Hold abstol at 1 fA, far under the pA figures. At 0.1 fA a row whose cells draw nA
* (pull-down sources on VSS) stalls Newton at rounding level.
.options abstol=1e-15 reltol=1e-3
.control
save vvdda1#branch vvddr1#branch vvddd1#branch vvddw1#branch vvssh1#branch
save vvdda2#branch vvddd2#branch vvdda3#branch vvddr3#branch vvddd3#branch vvddw3#branch
save vvdda4#branch vvddr4#branch vvddd4#branch vvddw4#branch
save xrrdsv.vdds xrrdsv.vsss xswon.vdds xswon.vsss
foreach copy xrrdsv xref xswon xsettled
  save v.{$copy}.vna#branch v.{$copy}.vnb#branch
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v.{$copy}.xb{$k}.vbl#branch v.{$copy}.xb{$k}.vblb#branch
  end
end
tran 10n 10.2u 0 20n

* sum each copy's current from VDD, with its bitlines and complement lines
foreach copy xrrdsv xref xswon xsettled
  let bitline_{$copy} = i(v.{$copy}.vna) + i(v.{$copy}.vnb)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bitline_{$copy} = bitline_{$copy} + i(v.{$copy}.xb{$k}.vbl) + i(v.{$copy}.xb{$k}.vblb)
  end
end
let rrdsv = -(i(vvdda1) + i(vvddr1) + i(vvddd1) + i(vvddw1)) + bitline_xrrdsv
let reference = -(i(vvdda2) + i(vvddd2)) + bitline_xref
let swon = -(i(vvdda3) + i(vvddr3) + i(vvddd3) + i(vvddw3)) + bitline_xswon
let settled = -(i(vvdda4) + i(vvddr4) + i(vvddd4) + i(vvddw4)) + bitline_xsettled

* average over windows after the deselection at 15 ns; the figures take 9 to 10 us
let after = 15.05e-9
compose starts values 0.05e-6 0.1e-6 0.2e-6 0.5e-6 1e-6 2e-6 5e-6 9e-6
compose ends values 0.1e-6 0.2e-6 0.5e-6 1e-6 2e-6 5e-6 9e-6 10e-6
let index = 0
while index < length(starts)
  let from = after + starts[index]
  let to = after + ends[index]
  meas tran window_rrdsv avg rrdsv from=$&from to=$&to
  meas tran window_reference avg reference from=$&from to=$&to
  let window_ratio = window_reference / window_rrdsv
  let window_pa = window_rrdsv / 16 * 1e12
  let middle = (starts[index] + ends[index]) / 2 * 1e6
  echo "trace after_us $&middle ratio $&window_ratio pa_per_bit $&window_pa"
  let index = index + 1
end

* the figures' window, by part, and the copy that was never accessed
let from = after + 9e-6
let to = after + 10e-6
meas tran reference_9us avg reference from=$&from to=$&to
meas tran rrdsv_9us avg rrdsv from=$&from to=$&to
meas tran settled_9us avg settled from=$&from to=$&to
meas tran cells_9us avg i(vvdda1) from=$&from to=$&to
meas tran slctl_9us avg i(vvddr1) from=$&from to=$&to
meas tran rowdrv_9us avg i(vvddd1) from=$&from to=$&to
meas tran slsw_9us avg i(vvddw1) from=$&from to=$&to
meas tran bitline_9us avg bitline_xrrdsv from=$&from to=$&to
meas tran vssh_9us avg i(vvssh1) from=$&from to=$&to
meas tran settled_rowdrv_9us avg i(vvddd4) from=$&from to=$&to
meas tran settled_slctl_9us avg i(vvddr4) from=$&from to=$&to
let ratio = reference_9us / rrdsv_9us
let pa_per_bit = rrdsv_9us / 16 * 1e12
let ratio_settled = reference_9us / settled_9us
let pa_per_bit_settled = settled_9us / 16 * 1e12
echo "trace after_us settled ratio $&ratio_settled pa_per_bit $&pa_per_bit_settled"

* the other rows' accesses, static once they stop with PA high and the word line open
* Switching charge is left out: what an edge moves through the lines' gate capacitance is hundreds
* of times a cycle's leakage, and its integral over the time steps is not exact to the part in a
* thousand that a cycle average would need.
let from = 9.6e-6
let to = 10e-6
meas tran reference_swon avg reference from=$&from to=$&to
meas tran swon_window avg swon from=$&from to=$&to
meas tran swon_vdds_peak max v(xswon.vdds) from=9e-6 to=$&to
meas tran swon_vsss_least min v(xswon.vsss) from=9e-6 to=$&to

* rail levels within 1 us of the deselection
let at = after + 1e-6
meas tran vdds_peak max v(xrrdsv.vdds) from=$&after to=$&at
meas tran vsss_least min v(xrrdsv.vsss) from=$&after to=$&at
meas tran vdds_1us find v(xrrdsv.vdds) at=$&at
meas tran vsss_1us find v(xrrdsv.vsss) at=$&at

* currents in pA, drawn from each supply
let swon_ratio = reference_swon / swon_window
let swon_pa_per_bit = swon_window / 16 * 1e12
let reference_pa = reference_9us * 1e12
let vssh_pa = vssh_9us * 1e12
let cells_pa = -cells_9us * 1e12
let slctl_pa = -slctl_9us * 1e12
let rowdrv_pa = -rowdrv_9us * 1e12
let slsw_pa = -slsw_9us * 1e12
let bitline_pa = bitline_9us * 1e12
let settled_rowdrv_pa = -settled_rowdrv_9us * 1e12
let settled_slctl_pa = -settled_slctl_9us * 1e12
echo "ratio = $&ratio"
echo "pa_per_bit = $&pa_per_bit"
echo "ratio_settled = $&ratio_settled"
echo "pa_per_bit_settled = $&pa_per_bit_settled"
echo "swon_ratio = $&swon_ratio"
echo "swon_pa_per_bit = $&swon_pa_per_bit"
echo "reference_pa = $&reference_pa"
echo "vssh_pa = $&vssh_pa"
echo "cells_pa = $&cells_pa"
echo "slctl_pa = $&slctl_pa"
echo "rowdrv_pa = $&rowdrv_pa"
echo "slsw_pa = $&slsw_pa"
echo "bitline_pa = $&bitline_pa"
echo "settled_rowdrv_pa = $&settled_rowdrv_pa"
echo "settled_slctl_pa = $&settled_slctl_pa"
echo "vdds_peak = $&vdds_peak"
echo "vsss_least = $&vsss_least"
echo "vdds_1us = $&vdds_1us"
echo "vsss_1us = $&vsss_1us"
echo "swon_vdds_peak = $&swon_vdds_peak"
echo "swon_vsss_least = $&swon_vsss_least"
.endc
.end
