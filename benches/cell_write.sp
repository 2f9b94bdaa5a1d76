* bitcell write through one column

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* cell under test on row 0, holding Q high
xcell bl blb wl0 vdda 0 0 bitcell
.ic v(xcell.q)={vdda} v(xcell.qb)=0

* the other 15 cells of the column, idle and holding Q low
xr1 bl blb 0 vdda 0 0 bitcell
xr2 bl blb 0 vdda 0 0 bitcell
xr3 bl blb 0 vdda 0 0 bitcell
xr4 bl blb 0 vdda 0 0 bitcell
xr5 bl blb 0 vdda 0 0 bitcell
xr6 bl blb 0 vdda 0 0 bitcell
xr7 bl blb 0 vdda 0 0 bitcell
xr8 bl blb 0 vdda 0 0 bitcell
xr9 bl blb 0 vdda 0 0 bitcell
xr10 bl blb 0 vdda 0 0 bitcell
xr11 bl blb 0 vdda 0 0 bitcell
xr12 bl blb 0 vdda 0 0 bitcell
xr13 bl blb 0 vdda 0 0 bitcell
xr14 bl blb 0 vdda 0 0 bitcell
xr15 bl blb 0 vdda 0 0 bitcell
.ic v(xr1.q)=0 v(xr2.q)=0 v(xr3.q)=0 v(xr4.q)=0 v(xr5.q)=0
.ic v(xr6.q)=0 v(xr7.q)=0 v(xr8.q)=0 v(xr9.q)=0 v(xr10.q)=0
.ic v(xr11.q)=0 v(xr12.q)=0 v(xr13.q)=0 v(xr14.q)=0 v(xr15.q)=0

* the other 15 cells of row 0 load the wordline, bitlines held precharged
xc1 vdda vdda wl0 vdda 0 0 bitcell
xc2 vdda vdda wl0 vdda 0 0 bitcell
xc3 vdda vdda wl0 vdda 0 0 bitcell
xc4 vdda vdda wl0 vdda 0 0 bitcell
xc5 vdda vdda wl0 vdda 0 0 bitcell
xc6 vdda vdda wl0 vdda 0 0 bitcell
xc7 vdda vdda wl0 vdda 0 0 bitcell
xc8 vdda vdda wl0 vdda 0 0 bitcell
xc9 vdda vdda wl0 vdda 0 0 bitcell
xc10 vdda vdda wl0 vdda 0 0 bitcell
xc11 vdda vdda wl0 vdda 0 0 bitcell
xc12 vdda vdda wl0 vdda 0 0 bitcell
xc13 vdda vdda wl0 vdda 0 0 bitcell
xc14 vdda vdda wl0 vdda 0 0 bitcell
xc15 vdda vdda wl0 vdda 0 0 bitcell
.ic v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0
.ic v(xc6.q)=0 v(xc7.q)=0 v(xc8.q)=0 v(xc9.q)=0 v(xc10.q)=0
.ic v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0

* column periphery: precharge, mux with the read side off, write driver
xpch bl blb pch_b vdda precharge
xmux bl blb rbl rblb wbl wblb csr_b csw vdda 0 column_mux
xwd wbl wblb dw dwb 0 write_driver
xsa rbl rblb 0 vdda so sob vdda 0 sense_amp

* VDDA controls through kit buffers on VDDA: precharge off for each write, read select off
vpch pch_in 0 pwl(0 0 1n 0 1.05n {vdda} 4.5n {vdda} 4.55n 0 5.5n 0 5.55n {vdda})
xbuf_pch pch_b pch_in vdda 0 sg13g2_buf_2
xbuf_csr csr_b vdda vdda 0 sg13g2_buf_2

* VDDP controls through kit buffers: write 0 from 1.5 ns, write 1 from 6 ns
vcsw csw_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0)
xbuf_csw csw csw_in vddp 0 sg13g2_buf_2
vdwb dwb_in 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0)
xbuf_dwb dwb dwb_in vddp 0 sg13g2_buf_2
vdw dw_in 0 pwl(0 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0)
xbuf_dw dw dw_in vddp 0 sg13g2_buf_2

* wordline driver: P0 held high, P1 pulsed for each write
vp1 p1_in 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0)
xbuf_p0 p0 vddp vddp 0 sg13g2_buf_2
xbuf_p1 p1 p1_in vddp 0 sg13g2_buf_2
xhold hold vddp vdda 0 hold_detector
xdriver p0 p1 wl0 hold vddp vdda 0 row_driver

.control
set num_threads=1
save v(wl0) v(xcell.q) v(xcell.qb) v(vdda)
tran 20p 11n
let va = v(vdda)[0]
let half = va/2
let high = 0.9*va
let low = 0.1*va

* the cell must hold each written value after its wordline has fallen
meas tran q_after_0 find v(xcell.q) at=6n
meas tran qb_after_0 find v(xcell.qb) at=6n
meas tran q_after_1 find v(xcell.q) at=10.5n
meas tran qb_after_1 find v(xcell.qb) at=10.5n
let written = 0
if q_after_0 < low
  if qb_after_0 > high
    if q_after_1 > high
      if qb_after_1 < low
        let written = 1
      end
    end
  end
end
echo "written = $&written"

* time each flip from the wordline at half VDDA to Q crossing QB
if written > 0
  meas tran wl_up0 when v(wl0)=$&half rise=1
  meas tran flip0 when v(xcell.q)=v(xcell.qb) fall=1
  meas tran wl_up1 when v(wl0)=$&half rise=2
  meas tran flip1 when v(xcell.q)=v(xcell.qb) rise=1
  let write0 = (flip0 - wl_up0) * 1e9
  let write1 = (flip1 - wl_up1) * 1e9
  let slowest = write0
  if write1 > write0
    let slowest = write1
  end
  echo "write0_ns = $&write0"
  echo "write1_ns = $&write1"
  echo "write_time_ns = $&slowest"
end
.endc
.end
