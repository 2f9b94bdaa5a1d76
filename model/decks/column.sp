* sokwl one column, cell current and bitline capacitance

.include header.spice
.include supplies.spice
.include netlist.spice

* supplies and forced bitlines; the BL ramp is for the capacitance run
vvdda vdda 0 {vdda}
vbl bl 0 dc {vdda} pwl(0 {vdda} 1n {vdda} 2n 0)
vblb blb 0 {vdda}
vwl wl 0 0

* row 0 reads 0 on BL, rows 1 to 15 hold 1 and leak into BLB
xr0 bl blb wl vdda 0 0 bitcell
.include column_rows.spice

* precharge off, column selected for read, amplifier idle
vpch pch_b 0 {vdda}
xpch bl blb pch_b vdda precharge
xmux0 bl blb rbl rblb wbl wblb 0 0 vdda 0 column_mux
vidle idle 0 {vdda}
xmux1 idle idle rbl rblb wbl wblb vdda 0 vdda 0 column_mux
xmux2 idle idle rbl rblb wbl wblb vdda 0 vdda 0 column_mux
xmux3 idle idle rbl rblb wbl wblb vdda 0 vdda 0 column_mux
xsa rbl rblb 0 vdda so sob vdda 0 sense_amp
xwd wbl wblb 0 0 0 write_driver
cw_rbl rbl 0 {0.15f*20*cwire}
cw_rblb rblb 0 {0.15f*20*cwire}
cw_wbl wbl 0 {0.15f*20*cwire}
cw_wblb wblb 0 {0.15f*20*cwire}

.nodeset v(xr0.q)=0 v(xr0.qb)={vdda}

.control
set num_threads=1
op
let va = v(vdda)
echo "vdda_run = $&va"
let low = 0
let least = va - 0.2
set top = "$&va"
set bottom = "$&low"
set bottom_blb = "$&least"

* cell current into BL against wordline and bitline voltage
dc vbl $bottom $top 0.02 vwl 0 $top 0.02
wrdata bl_current.txt v(wl) v(bl) i(vbl)

* leakage into BLB, which falls little
dc vblb $bottom_blb $top 0.02 vwl 0 $top 0.02
wrdata blb_current.txt v(wl) v(blb) i(vblb)

* BL ramped down to 0 V at about the rate at which the read current would
* discharge 20 fF, because the read mux and the amplifier input follow the
* bitline through the mux's resistance and add less than their full capacitance.
alter vwl dc = $top
op
let i_read = -i(vbl)
alter vwl dc = 0
echo "read_current = $&i_read"
let t_end = 1e-9 + 20e-15 * $top / i_read
let t_stop = t_end + 0.2e-9
set t_end = "$&t_end"
set t_stop = "$&t_stop"
alter @vbl[pwl] = [ 0 $top 1n $top $t_end 0 ]
tran 1p $t_stop 0 2p
wrdata ramp.txt v(bl) i(vbl)
.endc
.end
