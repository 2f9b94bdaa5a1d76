* sokwl one read from one clock edge

.include header.spice
.include supplies.spice
.include netlist.spice

* supplies
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdda}
vdrive vdrive 0 {vdd}

* macro reading word 0 (row 0, column 0)
xsokwl clk ce we 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 vddp vdda 0 sokwl
xload0 qload0 q0 vdrive 0 sg13g2_inv_1
cwire_q0 q0 0 {0.15f*50*cwire}

* pins; the clock rises once at 1 ns
vclk clk_in 0 pwl(0 0 1n 0 1.05n {vdd})
xdrive_clk clk clk_in vdrive 0 sg13g2_buf_2
xdrive_ce ce vdrive vdrive 0 sg13g2_buf_2
xdrive_we we 0 vdrive 0 sg13g2_buf_2

* read cell holds 0 on BL0, every other cell holds 1, so that BLB0 leaks; the
* extracted array names the storage nodes xr0c0_q and xr0c0_qb
.ic v(xsokwl.xarray.xr0c0_q)=0 v(xsokwl.xarray.xr0c0_qb)={vdda}
.include column_data.spice

.control
set num_threads=1
save v(clk) v(vdda) v(vddp) v(xsokwl.p1_0) v(xsokwl.wl0) v(xsokwl.sae) v(xsokwl.pch_b)
save v(xsokwl.bl0) v(xsokwl.blb0)
tran 10p 8n 0 0.05n

* supplies as requested
let vdd_run = v(vddp)[0]
let vdda_run = v(vdda)[0]
echo "vdd_run = $&vdd_run"
echo "vdda_run = $&vdda_run"

* sense enable and the transistors' split at that time
let half = vdda_run / 2
meas tran t_sae when v(xsokwl.sae)=$&half rise=1
let p1_half = vdd_run / 2
meas tran t_p1 when v(xsokwl.p1_0)=$&p1_half rise=1
meas tran t_wl when v(xsokwl.wl0)=$&half rise=1
meas tran v_bl find v(xsokwl.bl0) at=$&t_sae
meas tran v_blb find v(xsokwl.blb0) at=$&t_sae
let split_mv = (v_blb - v_bl) * 1000
let t_sae_ns = t_sae * 1e9
let shifter_delay_ns = (t_wl - t_p1) * 1e9
echo "t_sae_ns = $&t_sae_ns"
echo "shifter_delay_ns = $&shifter_delay_ns"
echo "split_mv = $&split_mv"

* waveforms for the model
wrdata waveforms.txt v(xsokwl.wl0) v(xsokwl.pch_b) v(xsokwl.bl0) v(xsokwl.blb0)
.endc
.end
