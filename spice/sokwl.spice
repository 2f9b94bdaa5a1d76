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

* array; its sources are tied to the substrate until the macro has a footer
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDA VSS VSS bit_array

* bit slices, each the periphery of four adjacent columns
xslice0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW0 DWB0 SAE SAE_B Q0 VDDP VDDA VSS bit_slice
xslice1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW1 DWB1 SAE SAE_B Q1 VDDP VDDA VSS bit_slice
xslice2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW2 DWB2 SAE SAE_B Q2 VDDP VDDA VSS bit_slice
xslice3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW3 DWB3 SAE SAE_B Q3 VDDP VDDA VSS bit_slice

.ends sokwl
