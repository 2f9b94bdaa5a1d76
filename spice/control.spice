* sokwl control

.subckt control CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3
+ DW0 DW1 DW2 DW3 DWB0 DWB1 DWB2 DWB3 SAE SAE_B HOLD VDDP VDDA VSS

* shifter hold, high while VDDP is absent
xhold HOLD VDDP VDDA VSS hold_detector

* clock buffer and CE gating
xclk_gate CLK CE CLKI_B VDDP VSS nand2_x1
xclk_drive CLKI_B CLKI VDDP VSS inv_x4

* latch enable and precharge request
* EN = NOR(CLKI, CLKD), formed in one gate from the pins so that the latches
* close early and the input hold time stays short.
xenable CLK CE CLKD EN VDDP VSS aoi21_x4
xbusy EN BUSY VDDP VSS inv_x1

* input latches
xlatch_a0 A0 EN A0L A0L_B VDDP VSS input_latch
xlatch_a1 A1 EN A1L A1L_B VDDP VSS input_latch
xlatch_a2 A2 EN A2L A2L_B VDDP VSS input_latch
xlatch_a3 A3 EN A3L A3L_B VDDP VSS input_latch
xlatch_a4 A4 EN A4L A4L_B VDDP VSS input_latch
xlatch_a5 A5 EN A5L A5L_B VDDP VSS input_latch
xlatch_d0 D0 EN D0L D0L_B VDDP VSS input_latch
xlatch_d1 D1 EN D1L D1L_B VDDP VSS input_latch
xlatch_d2 D2 EN D2L D2L_B VDDP VSS input_latch
xlatch_d3 D3 EN D3L D3L_B VDDP VSS input_latch
xlatch_we WE EN WEL WEL_B VDDP VSS input_latch

* row predecoders, P1 gated by the clock
xpredecode0 A2L A3L VDDP P0_0 P0_1 P0_2 P0_3 VDDP VSS predecoder
xpredecode1 A4L A5L CLKI P1_0 P1_1 P1_2 P1_3 VDDP VSS predecoder

* column decoder
xcolumn A0L A1L VDDP COL0 COL1 COL2 COL3 VDDP VSS predecoder

* precharge enable
* PCH_B is taken from OUTB through one inverter, because the shifter pulls
* OUTB down through its NMOS, so the precharge turns off without waiting for
* the shifter's weak PMOS.
xpch_shift BUSY EN PCH_A PCH_AB HOLD VDDA VSS level_shifter
xpch_drive PCH_AB PCH_B VDDA VSS inv_x4

* read column selects, high (deselected) while HOLD is high
* CSR_B is taken from OUT, whose fall through the shifter's NMOS deselects a
* column at once. Taken from OUTB, the deselect waited for the weak PMOS and
* overlapped the next column's select at ss_cold. An equal inverter on OUTB,
* its output left open, keeps the two halves' loads matched at power-up.
xcol_inv0 COL0 COL0_B VDDP VSS inv_x1
xcol_inv1 COL1 COL1_B VDDP VSS inv_x1
xcol_inv2 COL2 COL2_B VDDP VSS inv_x1
xcol_inv3 COL3 COL3_B VDDP VSS inv_x1
xcsr_shift0 COL0 COL0_B CSR_A0 CSR_AB0 HOLD VDDA VSS level_shifter
xcsr_shift1 COL1 COL1_B CSR_A1 CSR_AB1 HOLD VDDA VSS level_shifter
xcsr_shift2 COL2 COL2_B CSR_A2 CSR_AB2 HOLD VDDA VSS level_shifter
xcsr_shift3 COL3 COL3_B CSR_A3 CSR_AB3 HOLD VDDA VSS level_shifter
xcsr_drive0 CSR_A0 CSR_B0 VDDA VSS inv_x4
xcsr_drive1 CSR_A1 CSR_B1 VDDA VSS inv_x4
xcsr_drive2 CSR_A2 CSR_B2 VDDA VSS inv_x4
xcsr_drive3 CSR_A3 CSR_B3 VDDA VSS inv_x4
xcsr_balance0 CSR_AB0 CSR_OPEN0 VDDA VSS inv_x4
xcsr_balance1 CSR_AB1 CSR_OPEN1 VDDA VSS inv_x4
xcsr_balance2 CSR_AB2 CSR_OPEN2 VDDA VSS inv_x4
xcsr_balance3 CSR_AB3 CSR_OPEN3 VDDA VSS inv_x4

* write clock
xwrite_gate WEL CLKI WCLK_B VDDP VSS nand2_x1
xwrite_drive WCLK_B WCLK VDDP VSS inv_x4

* write column selects
xcsw_gate0 COL0 WCLK CSW_N0 VDDP VSS nand2_x1
xcsw_gate1 COL1 WCLK CSW_N1 VDDP VSS nand2_x1
xcsw_gate2 COL2 WCLK CSW_N2 VDDP VSS nand2_x1
xcsw_gate3 COL3 WCLK CSW_N3 VDDP VSS nand2_x1
xcsw_drive0 CSW_N0 CSW0 VDDP VSS inv_x4
xcsw_drive1 CSW_N1 CSW1 VDDP VSS inv_x4
xcsw_drive2 CSW_N2 CSW2 VDDP VSS inv_x4
xcsw_drive3 CSW_N3 CSW3 VDDP VSS inv_x4

* write data
xdw_gate0 D0L WCLK DW_N0 VDDP VSS nand2_x1
xdw_gate1 D1L WCLK DW_N1 VDDP VSS nand2_x1
xdw_gate2 D2L WCLK DW_N2 VDDP VSS nand2_x1
xdw_gate3 D3L WCLK DW_N3 VDDP VSS nand2_x1
xdw_drive0 DW_N0 DW0 VDDP VSS inv_x4
xdw_drive1 DW_N1 DW1 VDDP VSS inv_x4
xdw_drive2 DW_N2 DW2 VDDP VSS inv_x4
xdw_drive3 DW_N3 DW3 VDDP VSS inv_x4
xdwb_gate0 D0L_B WCLK DWB_N0 VDDP VSS nand2_x1
xdwb_gate1 D1L_B WCLK DWB_N1 VDDP VSS nand2_x1
xdwb_gate2 D2L_B WCLK DWB_N2 VDDP VSS nand2_x1
xdwb_gate3 D3L_B WCLK DWB_N3 VDDP VSS nand2_x1
xdwb_drive0 DWB_N0 DWB0 VDDP VSS inv_x4
xdwb_drive1 DWB_N1 DWB1 VDDP VSS inv_x4
xdwb_drive2 DWB_N2 DWB2 VDDP VSS inv_x4
xdwb_drive3 DWB_N3 DWB3 VDDP VSS inv_x4

* sense enable, reads only
xsense CLKI WEL_B SAE SAE_B CLKD HOLD VDDP VDDA VSS sense_chain

* estimated wire, 0.15 fF/um
* Lines into the array run along the four slices (70 um), write data into one
* slice (20 um). The P lines carry their wire in the driver column.
CW_CLKI CLKI VSS {0.15f*40*cwire}
CW_EN EN VSS {0.15f*60*cwire}
CW_WCLK WCLK VSS {0.15f*40*cwire}
CW_PCH_B PCH_B VSS {0.15f*70*cwire}
CW_CSR_B0 CSR_B0 VSS {0.15f*70*cwire}
CW_CSR_B1 CSR_B1 VSS {0.15f*70*cwire}
CW_CSR_B2 CSR_B2 VSS {0.15f*70*cwire}
CW_CSR_B3 CSR_B3 VSS {0.15f*70*cwire}
CW_CSW0 CSW0 VSS {0.15f*70*cwire}
CW_CSW1 CSW1 VSS {0.15f*70*cwire}
CW_CSW2 CSW2 VSS {0.15f*70*cwire}
CW_CSW3 CSW3 VSS {0.15f*70*cwire}
CW_DW0 DW0 VSS {0.15f*20*cwire}
CW_DW1 DW1 VSS {0.15f*20*cwire}
CW_DW2 DW2 VSS {0.15f*20*cwire}
CW_DW3 DW3 VSS {0.15f*20*cwire}
CW_DWB0 DWB0 VSS {0.15f*20*cwire}
CW_DWB1 DWB1 VSS {0.15f*20*cwire}
CW_DWB2 DWB2 VSS {0.15f*20*cwire}
CW_DWB3 DWB3 VSS {0.15f*20*cwire}
CW_SAE SAE VSS {0.15f*70*cwire}
CW_SAE_B SAE_B VSS {0.15f*70*cwire}
CW_HOLD HOLD VSS {0.15f*40*cwire}

.ends control
