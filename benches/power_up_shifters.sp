* every kind of level shifter at power-up, VDDA first

* VDDA ramps over 2 us while VDDP stays at 0 V
vvdda vdda 0 pwl(0 0 2u {vdda})
vvddp vddp 0 0

* shifter hold
xhold hold vddp vdda 0 hold_detector
cw_hold hold 0 {0.15f*70*cwire}

* row driver, its predecode lines held low by buffers on VDDP
xdrive_p0 p0 0 vddp 0 sg13g2_buf_2
xdrive_p1 p1 0 vddp 0 sg13g2_buf_2
xrow p0 p1 wl hold vddp vdda 0 row_driver

* its wordline: 16 drawn bitcells with bitlines at VDDA, the wire in their extraction
xcell0 vdda vdda wl vdda 0 0 bitcell
xcell1 vdda vdda wl vdda 0 0 bitcell
xcell2 vdda vdda wl vdda 0 0 bitcell
xcell3 vdda vdda wl vdda 0 0 bitcell
xcell4 vdda vdda wl vdda 0 0 bitcell
xcell5 vdda vdda wl vdda 0 0 bitcell
xcell6 vdda vdda wl vdda 0 0 bitcell
xcell7 vdda vdda wl vdda 0 0 bitcell
xcell8 vdda vdda wl vdda 0 0 bitcell
xcell9 vdda vdda wl vdda 0 0 bitcell
xcell10 vdda vdda wl vdda 0 0 bitcell
xcell11 vdda vdda wl vdda 0 0 bitcell
xcell12 vdda vdda wl vdda 0 0 bitcell
xcell13 vdda vdda wl vdda 0 0 bitcell
xcell14 vdda vdda wl vdda 0 0 bitcell
xcell15 vdda vdda wl vdda 0 0 bitcell

* The simulator has no noise, so each cell starts with a 10 mV tilt, alternating along the row.
.ic v(xcell0.q)=0 v(xcell0.qb)=10m
.ic v(xcell1.q)=10m v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)=10m
.ic v(xcell3.q)=10m v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)=10m
.ic v(xcell5.q)=10m v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)=10m
.ic v(xcell7.q)=10m v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)=10m
.ic v(xcell9.q)=10m v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)=10m
.ic v(xcell11.q)=10m v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)=10m
.ic v(xcell13.q)=10m v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)=10m
.ic v(xcell15.q)=10m v(xcell15.qb)=0

* precharge enable: EN from the latch enable, BUSY from its inverter
xdrive_en en 0 vddp 0 sg13g2_buf_2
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
xdrive_col0 col0 0 vddp 0 sg13g2_buf_2
xdrive_col1 col1 0 vddp 0 sg13g2_buf_2
xdrive_col2 col2 0 vddp 0 sg13g2_buf_2
xdrive_col3 col3 0 vddp 0 sg13g2_buf_2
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

* sense chain read shifter into the sense-enable gate
* The delay chain is idle with VDDP at 0 V, so the gate's other input is tied high, the worse case.
xdrive_rd rd 0 vddp 0 sg13g2_buf_2
xrdinv rd rdn vddp 0 inv_x1
xrdls rd rdn rda rdab hold vdda 0 level_shifter
xrdbuf rdab rdg vdda 0 inv_x1
xgate vdda rda saen vdda 0 nand2_x1
xsae saen sae vdda 0 inv_x4
cw_sae sae 0 {0.15f*70*cwire}

.control
set num_threads=1
save v(vdda) v(hold) v(wl) v(sae) v(xrow.out) v(pch_a) v(rda)
save v(csr_a0) v(csr_a1) v(csr_a2) v(csr_a3) v(csr_b0) v(csr_b1) v(csr_b2) v(csr_b3)
tran 1n 3u 0 10n
let va = v(vdda)[length(v(vdda)) - 1]

* Below about half of VDDA every device is near or below its threshold, the
* outputs drift with leakage and nothing conducts, so the check starts there.
let check_from = 1u
let active = v(wl)
foreach out sae xrow.out pch_a rda csr_a0 csr_a1 csr_a2 csr_a3
  let active = max(active, v($out))
end
foreach column 0 1 2 3
  let active = max(active, v(vdda) - v(csr_b$column))
end

* highest output on its active side, from half of VDDA on and over the whole run
let active_top = -1
let active_peak = -1
meas tran active_top max active from=$&check_from to=3u
meas tran active_peak max active from=0 to=3u
if active_top gt -0.5 and active_peak gt -0.5
  let inactive = active_top lt 0.1 * va
  let active_max_mv = 1e3 * active_top
  let active_peak_mv = 1e3 * active_peak
  echo "inactive = $&inactive"
  echo "active_max_mv = $&active_max_mv"
  echo "active_peak_mv = $&active_peak_mv"
else
  echo power_up_shifters: a measure failed
end
.endc

.end
