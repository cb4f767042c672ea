* sense-amplifier input offset search

.csparam vsupply={vdd}

* set the supply and the bitline levels
VDD vdd 0 {vdd}
VLEVEL level 0 {vdd-0.05}
VLEVELB levelb 0 {vdd-0.05}

* precharge the bitlines through devices like colpre's
XPRE bl pre_n level vdd sg13_lv_pmos w=1u l=0.13u
XPREB blb pre_n levelb vdd sg13_lv_pmos w=1u l=0.13u
XCBL bl 0 cparasitic c=25f
XCBLB blb 0 cparasitic c=25f

* drive the controls through kit buffers
VPRE pre_in 0 PWL(0 0 1n 0 1.05n {vdd})
VSAE sae_in 0 PWL(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0)
XBPRE pre_n pre_in vdd 0 sg13g2_buf_2
XBSAE sae sae_in vdd 0 sg13g2_buf_2

* load the amplifier's output
XSA bl blb sae q done vdd 0 sa
XCQ q 0 cparasitic c=20f

.control
let common = $&vsupply - 0.05
let half = $&vsupply / 2
set common = "$&common"
set half = "$&half"
set failed = 0

* check that the search range brackets the flip
set diff = -0.1
alter vlevel dc = $common + $diff / 2
alter vlevelb dc = $common - $diff / 2
tran 5p 3.5n
let qend = v(q)[length(v(q)) - 1]
if qend > $half
  echo error: Q reads 1 with BLB 100 mV above BL
  set failed = 1
end
set diff = 0.1
alter vlevel dc = $common + $diff / 2
alter vlevelb dc = $common - $diff / 2
tran 5p 3.5n
let qend = v(q)[length(v(q)) - 1]
if qend < $half
  echo error: Q reads 0 with BL 100 mV above BLB
  set failed = 1
end

* halve the range ten times
* The offset is the BL minus BLB level at which Q turns to 1.
set low = -0.1
set high = 0.1
if $failed = 0
  repeat 10
    let middle = ($low + $high) / 2
    set diff = "$&middle"
    alter vlevel dc = $common + $diff / 2
    alter vlevelb dc = $common - $diff / 2
    tran 5p 3.5n
    let qend = v(q)[length(v(q)) - 1]
    if qend > $half
      set high = $diff
    else
      set low = $diff
    end
  end
  let offset = 500 * ($low + $high)
  echo offset_mv = $&offset
end
.endc
.end
