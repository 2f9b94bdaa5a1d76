* decoder paths, address latch and clock to wordline

.include $ROOT/spice/wl_driver_column.spice

* supplies
VP VDDP 0 {vdd}
VA VDDA 0 {vdda}
VD vdrive 0 {vdd}

* CLK rises at 2 ns and selects row 1 through P1_0. A2 then falls at 5 ns and
* rises at 15 ns. The fall selects row 0 through the predecoder's own
* inverter, the rise selects row 1 again without it.
VCLK clk_in 0 PWL(0 0 2n 0 2.05n {vdd})
xdrive_clk clk clk_in vdrive 0 sg13g2_buf_2
VA2 a2_in 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd})
xdrive_a2 a2 a2_in vdrive 0 sg13g2_buf_2

* address latches held open, A3, A4 and A5 low
xlatch_a2 a2 VDDP a2l a2l_b VDDP 0 input_latch
xlatch_a3 0 VDDP a3l a3l_b VDDP 0 input_latch
xlatch_a4 0 VDDP a4l a4l_b VDDP 0 input_latch
xlatch_a5 0 VDDP a5l a5l_b VDDP 0 input_latch

* clock gate with CE high, and the other loads of CLK and CLKI in a read
xclk_gate clk VDDP clki_b VDDP 0 nand2_x1
xclk_drive clki_b clki VDDP 0 inv_x4
xenable clk VDDP clkd en VDDP 0 aoi21_x4
xwrite_gate 0 clki wclk_b VDDP 0 nand2_x1
xsense clki VDDP sae sae_b clkd hold VDDP VDDA 0 sense_chain
CW_CLKI clki 0 {0.15f*40*cwire}

* row predecoders, P0 with its enable high and P1 gated by the clock
xpre a2l a3l VDDP P0_0 P0_1 P0_2 P0_3 VDDP 0 predecoder
xpre1 a4l a5l clki P1_0 P1_1 P1_2 P1_3 VDDP 0 predecoder

xcol P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ hold VDDP VDDA 0 wl_driver_column

* shifter hold, low while VDDP is up
xhold hold VDDP VDDA 0 hold_detector
CW_HOLD hold 0 {0.15f*40*cwire}

* rows 0 and 1, 16 bitcells each with bitlines at VDDA. The other
* wordlines stay low and carry no load.
xr0c0 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c1 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c2 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c3 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c4 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c5 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c6 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c7 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c8 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c9 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c10 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c11 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c12 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c13 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c14 VDDA VDDA WL0 VDDA 0 0 bitcell
xr0c15 VDDA VDDA WL0 VDDA 0 0 bitcell
xr1c0 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c1 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c2 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c3 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c4 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c5 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c6 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c7 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c8 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c9 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c10 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c11 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c12 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c13 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c14 VDDA VDDA WL1 VDDA 0 0 bitcell
xr1c15 VDDA VDDA WL1 VDDA 0 0 bitcell

* gate charge of single devices, gates swung over their rail from 0.5 to 1.5 ns
* The 1 um devices give figures per um, the 0.2 um NMOS is the cell access
* gate and the 0.22/0.5 um PMOS the shifter's cross-coupled load.
VGN1 gn1 0 PWL(0 0 0.5n 0 1.5n {vdd})
XGN1 0 gn1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VGP1 gp1 0 PWL(0 {vdd} 0.5n {vdd} 1.5n 0)
XGP1 VDDP gp1 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 m=1
VGN2 gn2 0 PWL(0 0 0.5n 0 1.5n {vdda})
XGN2 0 gn2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VGP2 gp2 0 PWL(0 {vdda} 0.5n {vdda} 1.5n 0)
XGP2 VDDA gp2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1
VGA ga 0 PWL(0 0 0.5n 0 1.5n {vdda})
XGA 0 ga 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
VGK gk 0 PWL(0 {vdda} 0.5n {vdda} 1.5n 0)
XGK VDDA gk VDDA VDDA sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1

* on current of single devices and of the row's stacks
VDN1 dn1 0 {vdd}
XDN1 dn1 VDDP 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VDP1 dp1 0 0
XDP1 dp1 0 VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 m=1
VDN2 dn2 0 {vdda}
XDN2 dn2 VDDA 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VDP2 dp2 0 0
XDP2 dp2 0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* predecoder NAND3 pull-down, three 1.8 um devices in series
VDS3 ds3 0 {vdd}
XDS3A ds3 VDDP s3a 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XDS3B s3a VDDP s3b 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
XDS3C s3b VDDP 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1

* shifter set stack against its PMOS, output held at VDDA/2
VDS2 ds2 0 {vdda/2}
XDS2A ds2 VDDP s2a 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XDS2B s2a VDDP 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
VDK dk 0 {vdda/2}
XDK dk 0 VDDA VDDA sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1

.control
set num_threads=1
save v(vddp) v(vdda) v(clk) v(clki_b) v(clki) v(xpre1.y0b) v(p1_0)
save v(a2) v(xlatch_a2.qn) v(a2l) v(xpre.a0b) v(xpre.y0b) v(xpre.y1b)
save v(p0_0) v(p0_1) v(xcol.xrow0_outb) v(xcol.xrow1_outb) v(wl0) v(wl1)
save i(vgn1) i(vgp1) i(vgn2) i(vgp2) i(vga) i(vgk)
save i(vdn1) i(vdp1) i(vdn2) i(vdp2) i(vds3) i(vds2) i(vdk)
tran 0.01n 25n 0 0.05n
let vp = v(vddp)[0]
let va = v(vdda)[0]
let hp = vp/2
let ha = va/2
let top = 0.9*va

* gate capacitance in fF, charge over swing
meas tran qn1 integ i(vgn1) from=0.3n to=1.8n
meas tran qp1 integ i(vgp1) from=0.3n to=1.8n
meas tran qn2 integ i(vgn2) from=0.3n to=1.8n
meas tran qp2 integ i(vgp2) from=0.3n to=1.8n
meas tran qa integ i(vga) from=0.3n to=1.8n
meas tran qk integ i(vgk) from=0.3n to=1.8n
let cg_n_vddp_ff_per_um = 1e15*abs(qn1)/vp
let cg_p_vddp_ff_per_um = 1e15*abs(qp1)/vp
let cg_n_vdda_ff_per_um = 1e15*abs(qn2)/va
let cg_p_vdda_ff_per_um = 1e15*abs(qp2)/va
let cg_access_ff = 1e15*abs(qa)/va
let cg_shifter_pmos_ff = 1e15*abs(qk)/va
echo "cg_n_vddp_ff_per_um = $&cg_n_vddp_ff_per_um"
echo "cg_p_vddp_ff_per_um = $&cg_p_vddp_ff_per_um"
echo "cg_n_vdda_ff_per_um = $&cg_n_vdda_ff_per_um"
echo "cg_p_vdda_ff_per_um = $&cg_p_vdda_ff_per_um"
echo "cg_access_ff = $&cg_access_ff"
echo "cg_shifter_pmos_ff = $&cg_shifter_pmos_ff"

* on currents in uA
meas tran in1 avg i(vdn1) from=0 to=0.3n
meas tran ip1 avg i(vdp1) from=0 to=0.3n
meas tran in2 avg i(vdn2) from=0 to=0.3n
meas tran ip2 avg i(vdp2) from=0 to=0.3n
meas tran is3 avg i(vds3) from=0 to=0.3n
meas tran is2 avg i(vds2) from=0 to=0.3n
meas tran ik avg i(vdk) from=0 to=0.3n
let ion_n_vddp_ua_per_um = 1e6*abs(in1)
let ion_p_vddp_ua_per_um = 1e6*abs(ip1)
let ion_n_vdda_ua_per_um = 1e6*abs(in2)
let ion_p_vdda_ua_per_um = 1e6*abs(ip2)
let ion_nand3_stack_ua = 1e6*abs(is3)
let ion_set_stack_ua = 1e6*abs(is2)
let ion_shifter_pmos_ua = 1e6*abs(ik)
echo "ion_n_vddp_ua_per_um = $&ion_n_vddp_ua_per_um"
echo "ion_p_vddp_ua_per_um = $&ion_p_vddp_ua_per_um"
echo "ion_n_vdda_ua_per_um = $&ion_n_vdda_ua_per_um"
echo "ion_p_vdda_ua_per_um = $&ion_p_vdda_ua_per_um"
echo "ion_nand3_stack_ua = $&ion_nand3_stack_ua"
echo "ion_set_stack_ua = $&ion_set_stack_ua"
echo "ion_shifter_pmos_ua = $&ion_shifter_pmos_ua"

* clock path to row 1
meas tran k0 trig v(clk) val=$&hp rise=1 targ v(clki_b) val=$&hp fall=1
meas tran k1 trig v(clki_b) val=$&hp fall=1 targ v(clki) val=$&hp rise=1
meas tran k2 trig v(clki) val=$&hp rise=1 targ v(xpre1.y0b) val=$&hp fall=1
meas tran k3 trig v(xpre1.y0b) val=$&hp fall=1 targ v(p1_0) val=$&hp rise=1
meas tran k4 trig v(p1_0) val=$&hp rise=1 targ v(xcol.xrow1_outb) val=$&ha fall=1
meas tran k5 trig v(xcol.xrow1_outb) val=$&ha fall=1 targ v(wl1) val=$&ha rise=1
meas tran kk trig v(clk) val=$&hp rise=1 targ v(wl1) val=$&ha rise=1
let clock_gate_ps = 1e12*k0
let clock_driver_ps = 1e12*k1
let clock_nand3_ps = 1e12*k2
let clock_predecode_driver_ps = 1e12*k3
let clock_set_stack_ps = 1e12*k4
let clock_wordline_inverter_ps = 1e12*k5
let clock_clk_to_wl_ps = 1e12*kk
echo "clock_gate_ps = $&clock_gate_ps"
echo "clock_driver_ps = $&clock_driver_ps"
echo "clock_nand3_ps = $&clock_nand3_ps"
echo "clock_predecode_driver_ps = $&clock_predecode_driver_ps"
echo "clock_set_stack_ps = $&clock_set_stack_ps"
echo "clock_wordline_inverter_ps = $&clock_wordline_inverter_ps"
echo "clock_clk_to_wl_ps = $&clock_clk_to_wl_ps"

* row 0 path, A2 falling, stage delays in ps at half of each stage's rail
meas tran t0 trig v(a2) val=$&hp fall=1 targ v(xlatch_a2.qn) val=$&hp rise=1
meas tran t1 trig v(xlatch_a2.qn) val=$&hp rise=1 targ v(a2l) val=$&hp fall=1
meas tran t2 trig v(a2l) val=$&hp fall=1 targ v(xpre.a0b) val=$&hp rise=1
meas tran t3 trig v(xpre.a0b) val=$&hp rise=1 targ v(xpre.y0b) val=$&hp fall=1
meas tran t4 trig v(xpre.y0b) val=$&hp fall=1 targ v(p0_0) val=$&hp rise=1
meas tran t5 trig v(p0_0) val=$&hp rise=1 targ v(xcol.xrow0_outb) val=$&ha fall=1
meas tran t6 trig v(xcol.xrow0_outb) val=$&ha fall=1 targ v(wl0) val=$&ha rise=1
meas tran tw trig v(p0_0) val=$&hp rise=1 targ v(wl0) val=$&top rise=1
meas tran tt0 trig v(a2) val=$&hp fall=1 targ v(wl0) val=$&ha rise=1
let row0_latch_in_ps = 1e12*t0
let row0_latch_out_ps = 1e12*t1
let row0_address_inverter_ps = 1e12*t2
let row0_nand3_ps = 1e12*t3
let row0_predecode_driver_ps = 1e12*t4
let row0_set_stack_ps = 1e12*t5
let row0_wordline_inverter_ps = 1e12*t6
let row0_p0_to_wl90_ps = 1e12*tw
let row0_a2_to_wl_ps = 1e12*tt0
echo "row0_latch_in_ps = $&row0_latch_in_ps"
echo "row0_latch_out_ps = $&row0_latch_out_ps"
echo "row0_address_inverter_ps = $&row0_address_inverter_ps"
echo "row0_nand3_ps = $&row0_nand3_ps"
echo "row0_predecode_driver_ps = $&row0_predecode_driver_ps"
echo "row0_set_stack_ps = $&row0_set_stack_ps"
echo "row0_wordline_inverter_ps = $&row0_wordline_inverter_ps"
echo "row0_p0_to_wl90_ps = $&row0_p0_to_wl90_ps"
echo "row0_a2_to_wl_ps = $&row0_a2_to_wl_ps"

* row 1 path, A2 rising, the second select of row 1
meas tran u0 trig v(a2) val=$&hp rise=1 targ v(xlatch_a2.qn) val=$&hp fall=1
meas tran u1 trig v(xlatch_a2.qn) val=$&hp fall=1 targ v(a2l) val=$&hp rise=1
meas tran u3 trig v(a2l) val=$&hp rise=1 targ v(xpre.y1b) val=$&hp fall=1
meas tran u4 trig v(xpre.y1b) val=$&hp fall=1 targ v(p0_1) val=$&hp rise=1
meas tran u5 trig v(p0_1) val=$&hp rise=1 targ v(xcol.xrow1_outb) val=$&ha fall=2
meas tran u6 trig v(xcol.xrow1_outb) val=$&ha fall=2 targ v(wl1) val=$&ha rise=2
meas tran uu0 trig v(a2) val=$&hp rise=1 targ v(wl1) val=$&ha rise=2
let row1_latch_in_ps = 1e12*u0
let row1_latch_out_ps = 1e12*u1
let row1_nand3_ps = 1e12*u3
let row1_predecode_driver_ps = 1e12*u4
let row1_set_stack_ps = 1e12*u5
let row1_wordline_inverter_ps = 1e12*u6
let row1_a2_to_wl_ps = 1e12*uu0
echo "row1_latch_in_ps = $&row1_latch_in_ps"
echo "row1_latch_out_ps = $&row1_latch_out_ps"
echo "row1_nand3_ps = $&row1_nand3_ps"
echo "row1_predecode_driver_ps = $&row1_predecode_driver_ps"
echo "row1_set_stack_ps = $&row1_set_stack_ps"
echo "row1_wordline_inverter_ps = $&row1_wordline_inverter_ps"
echo "row1_a2_to_wl_ps = $&row1_a2_to_wl_ps"
.endc

.end
