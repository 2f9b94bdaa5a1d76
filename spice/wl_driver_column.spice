* wordline driver column

.subckt wl_driver_column P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 HOLD VDDP VDDA VSS

* rows, row 4*j+i on P1_j and P0_i
xrow0 P0_0 P1_0 WL0 HOLD VDDP VDDA VSS row_driver
xrow1 P0_1 P1_0 WL1 HOLD VDDP VDDA VSS row_driver
xrow2 P0_2 P1_0 WL2 HOLD VDDP VDDA VSS row_driver
xrow3 P0_3 P1_0 WL3 HOLD VDDP VDDA VSS row_driver
xrow4 P0_0 P1_1 WL4 HOLD VDDP VDDA VSS row_driver
xrow5 P0_1 P1_1 WL5 HOLD VDDP VDDA VSS row_driver
xrow6 P0_2 P1_1 WL6 HOLD VDDP VDDA VSS row_driver
xrow7 P0_3 P1_1 WL7 HOLD VDDP VDDA VSS row_driver
xrow8 P0_0 P1_2 WL8 HOLD VDDP VDDA VSS row_driver
xrow9 P0_1 P1_2 WL9 HOLD VDDP VDDA VSS row_driver
xrow10 P0_2 P1_2 WL10 HOLD VDDP VDDA VSS row_driver
xrow11 P0_3 P1_2 WL11 HOLD VDDP VDDA VSS row_driver
xrow12 P0_0 P1_3 WL12 HOLD VDDP VDDA VSS row_driver
xrow13 P0_1 P1_3 WL13 HOLD VDDP VDDA VSS row_driver
xrow14 P0_2 P1_3 WL14 HOLD VDDP VDDA VSS row_driver
xrow15 P0_3 P1_3 WL15 HOLD VDDP VDDA VSS row_driver

.ends wl_driver_column
