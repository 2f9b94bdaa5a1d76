* sokwl wordline driver delay, row 0

.include header.spice
.include supplies.spice
.include netlist.spice

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}

* row 0 selected by P0_0, then fired by P1_0 through buffers
vs0 s0 0 pwl(0 0 0.2n 0 0.25n {vdd})
vs1 s1 0 pwl(0 0 1n 0 1.05n {vdd})
xbuf0 p0_0 s0 vddp 0 sg13g2_buf_2
xbuf1 p1_0 s1 vddp 0 sg13g2_buf_2
xcol p0_0 0 0 0 p1_0 0 0 0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ hold vddp vdda 0 wl_driver_column

* shifter hold, low while VDDP is up
xhold hold vddp vdda 0 hold_detector

* wordline 0 drives the access gates of 16 cells
xcell0 vdda vdda wl0 vdda 0 0 bitcell
xcell1 vdda vdda wl0 vdda 0 0 bitcell
xcell2 vdda vdda wl0 vdda 0 0 bitcell
xcell3 vdda vdda wl0 vdda 0 0 bitcell
xcell4 vdda vdda wl0 vdda 0 0 bitcell
xcell5 vdda vdda wl0 vdda 0 0 bitcell
xcell6 vdda vdda wl0 vdda 0 0 bitcell
xcell7 vdda vdda wl0 vdda 0 0 bitcell
xcell8 vdda vdda wl0 vdda 0 0 bitcell
xcell9 vdda vdda wl0 vdda 0 0 bitcell
xcell10 vdda vdda wl0 vdda 0 0 bitcell
xcell11 vdda vdda wl0 vdda 0 0 bitcell
xcell12 vdda vdda wl0 vdda 0 0 bitcell
xcell13 vdda vdda wl0 vdda 0 0 bitcell
xcell14 vdda vdda wl0 vdda 0 0 bitcell
xcell15 vdda vdda wl0 vdda 0 0 bitcell

.control
set num_threads=1
save v(p1_0) v(wl0) v(vddp) v(vdda)
tran 10p 6n 0 0.05n
let p1_half = v(vddp)[0] / 2
let wl_half = v(vdda)[0] / 2
meas tran delay trig v(p1_0) val=$&p1_half rise=1 targ v(wl0) val=$&wl_half rise=1
let delay_ns = delay * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
