* bit slice load

.subckt slice_load WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B CSR_B0 CSR_B1 CSR_B2 CSR_B3 CSW0 CSW1 CSW2 CSW3 DW DWB SAE SAE_B Q VDDP VDDA VSS

* wordlines: four cells' access gates, half with a channel, and their wire
* The half whose storage node is low gets its channel at VSS, the half at VDDA none.
XMG0_0 VSS WL0 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_0 VDDA WL0 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL0 WL0 VSS {0.15f*4.0*4*cwire}
XMG0_1 VSS WL1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_1 VDDA WL1 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL1 WL1 VSS {0.15f*4.0*4*cwire}
XMG0_2 VSS WL2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_2 VDDA WL2 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL2 WL2 VSS {0.15f*4.0*4*cwire}
XMG0_3 VSS WL3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_3 VDDA WL3 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL3 WL3 VSS {0.15f*4.0*4*cwire}
XMG0_4 VSS WL4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_4 VDDA WL4 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL4 WL4 VSS {0.15f*4.0*4*cwire}
XMG0_5 VSS WL5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_5 VDDA WL5 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL5 WL5 VSS {0.15f*4.0*4*cwire}
XMG0_6 VSS WL6 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_6 VDDA WL6 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL6 WL6 VSS {0.15f*4.0*4*cwire}
XMG0_7 VSS WL7 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_7 VDDA WL7 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL7 WL7 VSS {0.15f*4.0*4*cwire}
XMG0_8 VSS WL8 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_8 VDDA WL8 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL8 WL8 VSS {0.15f*4.0*4*cwire}
XMG0_9 VSS WL9 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_9 VDDA WL9 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL9 WL9 VSS {0.15f*4.0*4*cwire}
XMG0_10 VSS WL10 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_10 VDDA WL10 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL10 WL10 VSS {0.15f*4.0*4*cwire}
XMG0_11 VSS WL11 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_11 VDDA WL11 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL11 WL11 VSS {0.15f*4.0*4*cwire}
XMG0_12 VSS WL12 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_12 VDDA WL12 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL12 WL12 VSS {0.15f*4.0*4*cwire}
XMG0_13 VSS WL13 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_13 VDDA WL13 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL13 WL13 VSS {0.15f*4.0*4*cwire}
XMG0_14 VSS WL14 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_14 VDDA WL14 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL14 WL14 VSS {0.15f*4.0*4*cwire}
XMG0_15 VSS WL15 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMG1_15 VDDA WL15 VDDA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
CW_WL15 WL15 VSS {0.15f*4.0*4*cwire}

* precharge gates of four columns
XMPCH VDDA PCH_B VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1 m=1

* read and write selects, one column each
XMCSR0 VDDA CSR_B0 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSW0 VSS CSW0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCSR1 VDDA CSR_B1 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSW1 VSS CSW1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCSR2 VDDA CSR_B2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSW2 VSS CSW2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMCSR3 VDDA CSR_B3 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCSW3 VSS CSW3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* sense enable: isolation pair and tail, output precharge
XMSAE_P VDDA SAE VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMSAE_N VSS SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSAEB_P VDDA SAE_B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMSAEB_N VSS SAE_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* write data and output, as in a live slice
xwd VSS VSS DW DWB VSS write_driver
xol VDDA VDDA Q VDDP VSS output_latch

.ends slice_load
