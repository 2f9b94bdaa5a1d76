* bit slice

.subckt bit_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW DWB SAE SAE_B Q VDDP VDDA VSS

* column 0
xr0c0 BL0 BLB0 WL0 VDDA VSS VSS bitcell
xr1c0 BL0 BLB0 WL1 VDDA VSS VSS bitcell
xr2c0 BL0 BLB0 WL2 VDDA VSS VSS bitcell
xr3c0 BL0 BLB0 WL3 VDDA VSS VSS bitcell
xr4c0 BL0 BLB0 WL4 VDDA VSS VSS bitcell
xr5c0 BL0 BLB0 WL5 VDDA VSS VSS bitcell
xr6c0 BL0 BLB0 WL6 VDDA VSS VSS bitcell
xr7c0 BL0 BLB0 WL7 VDDA VSS VSS bitcell
xr8c0 BL0 BLB0 WL8 VDDA VSS VSS bitcell
xr9c0 BL0 BLB0 WL9 VDDA VSS VSS bitcell
xr10c0 BL0 BLB0 WL10 VDDA VSS VSS bitcell
xr11c0 BL0 BLB0 WL11 VDDA VSS VSS bitcell
xr12c0 BL0 BLB0 WL12 VDDA VSS VSS bitcell
xr13c0 BL0 BLB0 WL13 VDDA VSS VSS bitcell
xr14c0 BL0 BLB0 WL14 VDDA VSS VSS bitcell
xr15c0 BL0 BLB0 WL15 VDDA VSS VSS bitcell
xpch0 BL0 BLB0 PCH_B VDDA precharge
xmux0 BL0 BLB0 RBL RBLB WBL WBLB CSR_B0 CSW0 VDDA VSS column_mux

* column 1
xr0c1 BL1 BLB1 WL0 VDDA VSS VSS bitcell
xr1c1 BL1 BLB1 WL1 VDDA VSS VSS bitcell
xr2c1 BL1 BLB1 WL2 VDDA VSS VSS bitcell
xr3c1 BL1 BLB1 WL3 VDDA VSS VSS bitcell
xr4c1 BL1 BLB1 WL4 VDDA VSS VSS bitcell
xr5c1 BL1 BLB1 WL5 VDDA VSS VSS bitcell
xr6c1 BL1 BLB1 WL6 VDDA VSS VSS bitcell
xr7c1 BL1 BLB1 WL7 VDDA VSS VSS bitcell
xr8c1 BL1 BLB1 WL8 VDDA VSS VSS bitcell
xr9c1 BL1 BLB1 WL9 VDDA VSS VSS bitcell
xr10c1 BL1 BLB1 WL10 VDDA VSS VSS bitcell
xr11c1 BL1 BLB1 WL11 VDDA VSS VSS bitcell
xr12c1 BL1 BLB1 WL12 VDDA VSS VSS bitcell
xr13c1 BL1 BLB1 WL13 VDDA VSS VSS bitcell
xr14c1 BL1 BLB1 WL14 VDDA VSS VSS bitcell
xr15c1 BL1 BLB1 WL15 VDDA VSS VSS bitcell
xpch1 BL1 BLB1 PCH_B VDDA precharge
xmux1 BL1 BLB1 RBL RBLB WBL WBLB CSR_B1 CSW1 VDDA VSS column_mux

* column 2
xr0c2 BL2 BLB2 WL0 VDDA VSS VSS bitcell
xr1c2 BL2 BLB2 WL1 VDDA VSS VSS bitcell
xr2c2 BL2 BLB2 WL2 VDDA VSS VSS bitcell
xr3c2 BL2 BLB2 WL3 VDDA VSS VSS bitcell
xr4c2 BL2 BLB2 WL4 VDDA VSS VSS bitcell
xr5c2 BL2 BLB2 WL5 VDDA VSS VSS bitcell
xr6c2 BL2 BLB2 WL6 VDDA VSS VSS bitcell
xr7c2 BL2 BLB2 WL7 VDDA VSS VSS bitcell
xr8c2 BL2 BLB2 WL8 VDDA VSS VSS bitcell
xr9c2 BL2 BLB2 WL9 VDDA VSS VSS bitcell
xr10c2 BL2 BLB2 WL10 VDDA VSS VSS bitcell
xr11c2 BL2 BLB2 WL11 VDDA VSS VSS bitcell
xr12c2 BL2 BLB2 WL12 VDDA VSS VSS bitcell
xr13c2 BL2 BLB2 WL13 VDDA VSS VSS bitcell
xr14c2 BL2 BLB2 WL14 VDDA VSS VSS bitcell
xr15c2 BL2 BLB2 WL15 VDDA VSS VSS bitcell
xpch2 BL2 BLB2 PCH_B VDDA precharge
xmux2 BL2 BLB2 RBL RBLB WBL WBLB CSR_B2 CSW2 VDDA VSS column_mux

* column 3
xr0c3 BL3 BLB3 WL0 VDDA VSS VSS bitcell
xr1c3 BL3 BLB3 WL1 VDDA VSS VSS bitcell
xr2c3 BL3 BLB3 WL2 VDDA VSS VSS bitcell
xr3c3 BL3 BLB3 WL3 VDDA VSS VSS bitcell
xr4c3 BL3 BLB3 WL4 VDDA VSS VSS bitcell
xr5c3 BL3 BLB3 WL5 VDDA VSS VSS bitcell
xr6c3 BL3 BLB3 WL6 VDDA VSS VSS bitcell
xr7c3 BL3 BLB3 WL7 VDDA VSS VSS bitcell
xr8c3 BL3 BLB3 WL8 VDDA VSS VSS bitcell
xr9c3 BL3 BLB3 WL9 VDDA VSS VSS bitcell
xr10c3 BL3 BLB3 WL10 VDDA VSS VSS bitcell
xr11c3 BL3 BLB3 WL11 VDDA VSS VSS bitcell
xr12c3 BL3 BLB3 WL12 VDDA VSS VSS bitcell
xr13c3 BL3 BLB3 WL13 VDDA VSS VSS bitcell
xr14c3 BL3 BLB3 WL14 VDDA VSS VSS bitcell
xr15c3 BL3 BLB3 WL15 VDDA VSS VSS bitcell
xpch3 BL3 BLB3 PCH_B VDDA precharge
xmux3 BL3 BLB3 RBL RBLB WBL WBLB CSR_B3 CSW3 VDDA VSS column_mux

* sense and write path
xsa RBL RBLB SAE SAE_B SO SOB VDDA VSS sense_amp
xwd WBL WBLB DW DWB VSS write_driver
xol SO SOB Q VDDP VSS output_latch

* shared read and write lines, four columns wide and down to the amplifier
CW_RBL RBL VSS {0.15f*20*cwire}
CW_RBLB RBLB VSS {0.15f*20*cwire}
CW_WBL WBL VSS {0.15f*20*cwire}
CW_WBLB WBLB VSS {0.15f*20*cwire}

.ends bit_slice
