* wordline level shifter, one row up, down and up

.include $ROOT/spice/wl_driver_column.spice

* supplies
VP VDDP 0 {vdd}
VA VDDA 0 {vdda}

* predecode lines through buffers; row 0 has P0_0 high and P1_0 pulsed
VS0 S0 0 PWL(0 0 0.5n 0 0.6n {vdd})
VS1 S1 0 PWL(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 14n 0 14.1n {vdd})
xbuf0 P0_0 S0 VDDP 0 sg13g2_buf_2
xbuf1 P1_0 S1 VDDP 0 sg13g2_buf_2
xbuf2 P0_1 0 VDDP 0 sg13g2_buf_2
xbuf3 P0_2 0 VDDP 0 sg13g2_buf_2
xbuf4 P0_3 0 VDDP 0 sg13g2_buf_2
xbuf5 P1_1 0 VDDP 0 sg13g2_buf_2
xbuf6 P1_2 0 VDDP 0 sg13g2_buf_2
xbuf7 P1_3 0 VDDP 0 sg13g2_buf_2

xcol P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ HOLD VDDP VDDA 0 wl_driver_column

* shifter hold from the macro's detector, low while VDDP is up
xhold HOLD VDDP VDDA 0 hold_detector
CW_HOLD HOLD 0 {0.15f*40*cwire}

* row 0 of 16 bitcells, bitlines at VDDA
xcell0 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell1 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell2 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell3 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell4 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell5 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell6 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell7 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell8 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell9 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell10 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell11 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell12 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell13 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell14 VDDA VDDA WL0 VDDA 0 0 bitcell
xcell15 VDDA VDDA WL0 VDDA 0 0 bitcell

* stored data, alternating along the row
.ic v(xcell0.q)=0 v(xcell0.qb)={vdda}
.ic v(xcell1.q)={vdda} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdda}
.ic v(xcell3.q)={vdda} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdda}
.ic v(xcell5.q)={vdda} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdda}
.ic v(xcell7.q)={vdda} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdda}
.ic v(xcell9.q)={vdda} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdda}
.ic v(xcell11.q)={vdda} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdda}
.ic v(xcell13.q)={vdda} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdda}
.ic v(xcell15.q)={vdda} v(xcell15.qb)=0

* idle wordlines: one NMOS as wide and long as the 32 access gates of a row, and the wordline wire
XMG1 VDDA WL1 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL1 WL1 0 {0.15f*70*cwire}
XMG2 VDDA WL2 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL2 WL2 0 {0.15f*70*cwire}
XMG3 VDDA WL3 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL3 WL3 0 {0.15f*70*cwire}
XMG4 VDDA WL4 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL4 WL4 0 {0.15f*70*cwire}
XMG5 VDDA WL5 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL5 WL5 0 {0.15f*70*cwire}
XMG6 VDDA WL6 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL6 WL6 0 {0.15f*70*cwire}
XMG7 VDDA WL7 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL7 WL7 0 {0.15f*70*cwire}
XMG8 VDDA WL8 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL8 WL8 0 {0.15f*70*cwire}
XMG9 VDDA WL9 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL9 WL9 0 {0.15f*70*cwire}
XMG10 VDDA WL10 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL10 WL10 0 {0.15f*70*cwire}
XMG11 VDDA WL11 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL11 WL11 0 {0.15f*70*cwire}
XMG12 VDDA WL12 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL12 WL12 0 {0.15f*70*cwire}
XMG13 VDDA WL13 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL13 WL13 0 {0.15f*70*cwire}
XMG14 VDDA WL14 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL14 WL14 0 {0.15f*70*cwire}
XMG15 VDDA WL15 VDDA 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 m=1
CW_WL15 WL15 0 {0.15f*70*cwire}

.control
set num_threads=1
save v(p1_0) v(wl0) v(vddp) v(vdda)
tran 0.1n 20n
let vp = v(vddp)[0]
let va = v(vdda)[0]
let half = vp/2
let high = 0.9*va
let low = 0.1*va

* check the three wordline levels between predecode edges
meas tran first_high max v(wl0) from=2n to=8n
meas tran between_low min v(wl0) from=8n to=14n
meas tran second_high max v(wl0) from=14n to=20n
let flipped = 0
if first_high > high
  if between_low < low
    if second_high > high
      let flipped = 1
    end
  end
end
echo "flipped = $&flipped"

* time the edges only when all three levels were reached
if flipped > 0
  meas tran rise1 trig v(p1_0) val=$&half rise=1 targ v(wl0) val=$&high rise=1
  meas tran fall1 trig v(p1_0) val=$&half fall=1 targ v(wl0) val=$&low fall=1
  meas tran rise2 trig v(p1_0) val=$&half rise=2 targ v(wl0) val=$&high rise=2
  let wl_rise_ns = 1e9*rise1
  if rise2 > rise1
    let wl_rise_ns = 1e9*rise2
  end
  let wl_fall_ns = 1e9*fall1
  echo "wl_rise_ns = $&wl_rise_ns"
  echo "wl_fall_ns = $&wl_fall_ns"
end
.endc

.end
