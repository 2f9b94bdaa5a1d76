* bit slice

.subckt bit_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW DWB SAE SAE_B Q VDDP VDDA VSS

* Each column's bitlines come from the drawn array, with their wire. The
* column mux keeps its own 5 um estimate of the stub down to its devices.

* column 0
xpch0 BL0 BLB0 PCH_B VDDA precharge
xmux0 BL0 BLB0 RBL RBLB WBL WBLB CSR_B0 CSW0 VDDA VSS column_mux

* column 1
xpch1 BL1 BLB1 PCH_B VDDA precharge
xmux1 BL1 BLB1 RBL RBLB WBL WBLB CSR_B1 CSW1 VDDA VSS column_mux

* column 2
xpch2 BL2 BLB2 PCH_B VDDA precharge
xmux2 BL2 BLB2 RBL RBLB WBL WBLB CSR_B2 CSW2 VDDA VSS column_mux

* column 3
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
