* sokwl macro

.include control.spice
.include wl_driver_column.spice
.include bit_slice.spice

.subckt sokwl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDDP VDDA VSS

* control and decoders
xcontrol CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3
+ P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3
+ DW0 DW1 DW2 DW3 DWB0 DWB1 DWB2 DWB3 SAE SAE_B HOLD VDDP VDDA VSS control

* wordline drivers
xdrivers P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ HOLD VDDP VDDA VSS wl_driver_column

* bit slices
xslice0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW0 DWB0 SAE SAE_B Q0 VDDP VDDA VSS bit_slice
xslice1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW1 DWB1 SAE SAE_B Q1 VDDP VDDA VSS bit_slice
xslice2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW2 DWB2 SAE SAE_B Q2 VDDP VDDA VSS bit_slice
xslice3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW3 DWB3 SAE SAE_B Q3 VDDP VDDA VSS bit_slice

.ends sokwl
