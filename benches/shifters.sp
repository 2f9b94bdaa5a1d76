* control level shifters, each up, down and up into its load

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* input edges at 1, 5 and 9 ns
vstep step 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {vdd})

* shifter hold from the macro's detector, low while VDDP is up
xhold hold vddp vdda 0 hold_detector
cw_hold hold 0 {0.15f*40*cwire}

* precharge enable: EN from the latch enable, BUSY from its inverter
xdrive_en en step vddp 0 sg13g2_buf_2
xbusy en busy vddp 0 inv_x1
xpch_shift busy en pch_a pch_ab hold vdda 0 level_shifter
xpch_drive pch_ab pch_b vdda 0 inv_x4

* precharge gates of the four slices and the line's wire
XMPCH0 vdda pch_b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMPCH1 vdda pch_b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMPCH2 vdda pch_b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMPCH3 vdda pch_b vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 m=1
cw_pch_b pch_b 0 {0.15f*70*cwire}

* read column selects: COL from the column decoder, COL_B from its inverter
xdrive_col0 col0 step vddp 0 sg13g2_buf_2
xdrive_col1 col1 step vddp 0 sg13g2_buf_2
xdrive_col2 col2 step vddp 0 sg13g2_buf_2
xdrive_col3 col3 step vddp 0 sg13g2_buf_2
xcol_inv0 col0 col0_b vddp 0 inv_x1
xcol_inv1 col1 col1_b vddp 0 inv_x1
xcol_inv2 col2 col2_b vddp 0 inv_x1
xcol_inv3 col3 col3_b vddp 0 inv_x1
xcsr_shift0 col0 col0_b csr_a0 csr_ab0 hold vdda 0 level_shifter
xcsr_shift1 col1 col1_b csr_a1 csr_ab1 hold vdda 0 level_shifter
xcsr_shift2 col2 col2_b csr_a2 csr_ab2 hold vdda 0 level_shifter
xcsr_shift3 col3 col3_b csr_a3 csr_ab3 hold vdda 0 level_shifter
xcsr_drive0 csr_a0 csr_b0 vdda 0 inv_x4
xcsr_drive1 csr_a1 csr_b1 vdda 0 inv_x4
xcsr_drive2 csr_a2 csr_b2 vdda 0 inv_x4
xcsr_drive3 csr_a3 csr_b3 vdda 0 inv_x4
xcsr_balance0 csr_ab0 csr_open0 vdda 0 inv_x4
xcsr_balance1 csr_ab1 csr_open1 vdda 0 inv_x4
xcsr_balance2 csr_ab2 csr_open2 vdda 0 inv_x4
xcsr_balance3 csr_ab3 csr_open3 vdda 0 inv_x4

* write column selects also load COL
xcsw_gate0 col0 0 csw_n0 vddp 0 nand2_x1
xcsw_gate1 col1 0 csw_n1 vddp 0 nand2_x1
xcsw_gate2 col2 0 csw_n2 vddp 0 nand2_x1
xcsw_gate3 col3 0 csw_n3 vddp 0 nand2_x1

* read mux gates of the four slices and each line's wire
XMCSR0_0 vdda csr_b0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR0_1 vdda csr_b0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR0_2 vdda csr_b0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR0_3 vdda csr_b0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR1_0 vdda csr_b1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR1_1 vdda csr_b1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR1_2 vdda csr_b1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR1_3 vdda csr_b1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR2_0 vdda csr_b2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR2_1 vdda csr_b2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR2_2 vdda csr_b2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR2_3 vdda csr_b2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR3_0 vdda csr_b3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR3_1 vdda csr_b3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR3_2 vdda csr_b3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSR3_3 vdda csr_b3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
cw_csr_b0 csr_b0 0 {0.15f*70*cwire}
cw_csr_b1 csr_b1 0 {0.15f*70*cwire}
cw_csr_b2 csr_b2 0 {0.15f*70*cwire}
cw_csr_b3 csr_b3 0 {0.15f*70*cwire}

* sense chain read shifter: RD from the WE latch, RDN from its inverter
* RD moves only while the latches are open, when the delay chain holds DLY low,
* so the sense-enable gate's other input is tied low.
xdrive_rd rd step vddp 0 sg13g2_buf_2
xrdinv rd rdn vddp 0 inv_x1
xrdls rd rdn rda rdab hold vdda 0 level_shifter
xrdbuf rdab rdg vdda 0 inv_x1
xgate 0 rda saen vdda 0 nand2_x1

.control
set num_threads=1
save v(vddp) v(vdda) v(en) v(pch_ab) v(col0) v(col1) v(col2) v(col3)
save v(csr_a0) v(csr_a1) v(csr_a2) v(csr_a3) v(rd) v(rda)
tran 10p 13n 0 40p
let half = v(vddp)[0] / 2
let high = 0.9 * v(vdda)[0]
let low = 0.1 * v(vdda)[0]

* three levels of every shifter output between input edges
let flipped = 1
foreach out pch_ab csr_a0 csr_a1 csr_a2 csr_a3 rda
  meas tran first_high max v($out) from=1n to=5n
  meas tran between_low min v($out) from=5n to=9n
  meas tran second_high max v($out) from=9n to=13n
  let flipped = flipped and (first_high gt high) and (between_low lt low) and (second_high gt high)
end
echo "flipped = $&flipped"

* input at VDDP/2 to output at 90% or 10% of VDDA, timed only when every level was reached
if flipped
  let pch_flip = 0
  let csr_flip = 0
  let rd_flip = 0
  let failed = 0
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(en) val=$&half rise=1 targ v(pch_ab) val=$&high rise=1
  meas tran fall1 trig v(en) val=$&half fall=1 targ v(pch_ab) val=$&low fall=1
  meas tran rise2 trig v(en) val=$&half rise=2 targ v(pch_ab) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let pch_flip = max(pch_flip, max(rise1, max(fall1, rise2)))
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(col0) val=$&half rise=1 targ v(csr_a0) val=$&high rise=1
  meas tran fall1 trig v(col0) val=$&half fall=1 targ v(csr_a0) val=$&low fall=1
  meas tran rise2 trig v(col0) val=$&half rise=2 targ v(csr_a0) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let csr_flip = max(csr_flip, max(rise1, max(fall1, rise2)))
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(col1) val=$&half rise=1 targ v(csr_a1) val=$&high rise=1
  meas tran fall1 trig v(col1) val=$&half fall=1 targ v(csr_a1) val=$&low fall=1
  meas tran rise2 trig v(col1) val=$&half rise=2 targ v(csr_a1) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let csr_flip = max(csr_flip, max(rise1, max(fall1, rise2)))
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(col2) val=$&half rise=1 targ v(csr_a2) val=$&high rise=1
  meas tran fall1 trig v(col2) val=$&half fall=1 targ v(csr_a2) val=$&low fall=1
  meas tran rise2 trig v(col2) val=$&half rise=2 targ v(csr_a2) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let csr_flip = max(csr_flip, max(rise1, max(fall1, rise2)))
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(col3) val=$&half rise=1 targ v(csr_a3) val=$&high rise=1
  meas tran fall1 trig v(col3) val=$&half fall=1 targ v(csr_a3) val=$&low fall=1
  meas tran rise2 trig v(col3) val=$&half rise=2 targ v(csr_a3) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let csr_flip = max(csr_flip, max(rise1, max(fall1, rise2)))
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 trig v(rd) val=$&half rise=1 targ v(rda) val=$&high rise=1
  meas tran fall1 trig v(rd) val=$&half fall=1 targ v(rda) val=$&low fall=1
  meas tran rise2 trig v(rd) val=$&half rise=2 targ v(rda) val=$&high rise=2
  let failed = failed + (rise1 lt 0) + (fall1 lt 0) + (rise2 lt 0)
  let rd_flip = max(rd_flip, max(rise1, max(fall1, rise2)))
  if failed eq 0
    let slowest_flip_ns = 1e9 * max(pch_flip, max(csr_flip, rd_flip))
    let pch_flip_ns = 1e9 * pch_flip
    let csr_flip_ns = 1e9 * csr_flip
    let rd_flip_ns = 1e9 * rd_flip
    echo "slowest_flip_ns = $&slowest_flip_ns"
    echo "pch_flip_ns = $&pch_flip_ns"
    echo "csr_flip_ns = $&csr_flip_ns"
    echo "rd_flip_ns = $&rd_flip_ns"
  else
    echo shifters: an edge was not timed
  end
end
.endc

.end
