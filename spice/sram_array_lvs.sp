* sram_array for LVS: the drawn core's cells and footers, with no wire loads
* Typed out by spice/array_netlists.py; edit that script, not this file.

.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ VDD VSS

xf0 src0 SL0 VSS row_footer
xc0_0 BL0 BLB0 WL0 src0 VDD VSS sram_cell
xc0_1 BL1 BLB1 WL0 src0 VDD VSS sram_cell
xc0_2 BL2 BLB2 WL0 src0 VDD VSS sram_cell
xc0_3 BL3 BLB3 WL0 src0 VDD VSS sram_cell
xc0_4 BL4 BLB4 WL0 src0 VDD VSS sram_cell
xc0_5 BL5 BLB5 WL0 src0 VDD VSS sram_cell
xc0_6 BL6 BLB6 WL0 src0 VDD VSS sram_cell
xc0_7 BL7 BLB7 WL0 src0 VDD VSS sram_cell
xc0_8 BL8 BLB8 WL0 src0 VDD VSS sram_cell
xc0_9 BL9 BLB9 WL0 src0 VDD VSS sram_cell
xc0_10 BL10 BLB10 WL0 src0 VDD VSS sram_cell
xc0_11 BL11 BLB11 WL0 src0 VDD VSS sram_cell
xc0_12 BL12 BLB12 WL0 src0 VDD VSS sram_cell
xc0_13 BL13 BLB13 WL0 src0 VDD VSS sram_cell
xc0_14 BL14 BLB14 WL0 src0 VDD VSS sram_cell
xc0_15 BL15 BLB15 WL0 src0 VDD VSS sram_cell

xf1 src1 SL1 VSS row_footer
xc1_0 BL0 BLB0 WL1 src1 VDD VSS sram_cell
xc1_1 BL1 BLB1 WL1 src1 VDD VSS sram_cell
xc1_2 BL2 BLB2 WL1 src1 VDD VSS sram_cell
xc1_3 BL3 BLB3 WL1 src1 VDD VSS sram_cell
xc1_4 BL4 BLB4 WL1 src1 VDD VSS sram_cell
xc1_5 BL5 BLB5 WL1 src1 VDD VSS sram_cell
xc1_6 BL6 BLB6 WL1 src1 VDD VSS sram_cell
xc1_7 BL7 BLB7 WL1 src1 VDD VSS sram_cell
xc1_8 BL8 BLB8 WL1 src1 VDD VSS sram_cell
xc1_9 BL9 BLB9 WL1 src1 VDD VSS sram_cell
xc1_10 BL10 BLB10 WL1 src1 VDD VSS sram_cell
xc1_11 BL11 BLB11 WL1 src1 VDD VSS sram_cell
xc1_12 BL12 BLB12 WL1 src1 VDD VSS sram_cell
xc1_13 BL13 BLB13 WL1 src1 VDD VSS sram_cell
xc1_14 BL14 BLB14 WL1 src1 VDD VSS sram_cell
xc1_15 BL15 BLB15 WL1 src1 VDD VSS sram_cell

xf2 src2 SL2 VSS row_footer
xc2_0 BL0 BLB0 WL2 src2 VDD VSS sram_cell
xc2_1 BL1 BLB1 WL2 src2 VDD VSS sram_cell
xc2_2 BL2 BLB2 WL2 src2 VDD VSS sram_cell
xc2_3 BL3 BLB3 WL2 src2 VDD VSS sram_cell
xc2_4 BL4 BLB4 WL2 src2 VDD VSS sram_cell
xc2_5 BL5 BLB5 WL2 src2 VDD VSS sram_cell
xc2_6 BL6 BLB6 WL2 src2 VDD VSS sram_cell
xc2_7 BL7 BLB7 WL2 src2 VDD VSS sram_cell
xc2_8 BL8 BLB8 WL2 src2 VDD VSS sram_cell
xc2_9 BL9 BLB9 WL2 src2 VDD VSS sram_cell
xc2_10 BL10 BLB10 WL2 src2 VDD VSS sram_cell
xc2_11 BL11 BLB11 WL2 src2 VDD VSS sram_cell
xc2_12 BL12 BLB12 WL2 src2 VDD VSS sram_cell
xc2_13 BL13 BLB13 WL2 src2 VDD VSS sram_cell
xc2_14 BL14 BLB14 WL2 src2 VDD VSS sram_cell
xc2_15 BL15 BLB15 WL2 src2 VDD VSS sram_cell

xf3 src3 SL3 VSS row_footer
xc3_0 BL0 BLB0 WL3 src3 VDD VSS sram_cell
xc3_1 BL1 BLB1 WL3 src3 VDD VSS sram_cell
xc3_2 BL2 BLB2 WL3 src3 VDD VSS sram_cell
xc3_3 BL3 BLB3 WL3 src3 VDD VSS sram_cell
xc3_4 BL4 BLB4 WL3 src3 VDD VSS sram_cell
xc3_5 BL5 BLB5 WL3 src3 VDD VSS sram_cell
xc3_6 BL6 BLB6 WL3 src3 VDD VSS sram_cell
xc3_7 BL7 BLB7 WL3 src3 VDD VSS sram_cell
xc3_8 BL8 BLB8 WL3 src3 VDD VSS sram_cell
xc3_9 BL9 BLB9 WL3 src3 VDD VSS sram_cell
xc3_10 BL10 BLB10 WL3 src3 VDD VSS sram_cell
xc3_11 BL11 BLB11 WL3 src3 VDD VSS sram_cell
xc3_12 BL12 BLB12 WL3 src3 VDD VSS sram_cell
xc3_13 BL13 BLB13 WL3 src3 VDD VSS sram_cell
xc3_14 BL14 BLB14 WL3 src3 VDD VSS sram_cell
xc3_15 BL15 BLB15 WL3 src3 VDD VSS sram_cell

xf4 src4 SL4 VSS row_footer
xc4_0 BL0 BLB0 WL4 src4 VDD VSS sram_cell
xc4_1 BL1 BLB1 WL4 src4 VDD VSS sram_cell
xc4_2 BL2 BLB2 WL4 src4 VDD VSS sram_cell
xc4_3 BL3 BLB3 WL4 src4 VDD VSS sram_cell
xc4_4 BL4 BLB4 WL4 src4 VDD VSS sram_cell
xc4_5 BL5 BLB5 WL4 src4 VDD VSS sram_cell
xc4_6 BL6 BLB6 WL4 src4 VDD VSS sram_cell
xc4_7 BL7 BLB7 WL4 src4 VDD VSS sram_cell
xc4_8 BL8 BLB8 WL4 src4 VDD VSS sram_cell
xc4_9 BL9 BLB9 WL4 src4 VDD VSS sram_cell
xc4_10 BL10 BLB10 WL4 src4 VDD VSS sram_cell
xc4_11 BL11 BLB11 WL4 src4 VDD VSS sram_cell
xc4_12 BL12 BLB12 WL4 src4 VDD VSS sram_cell
xc4_13 BL13 BLB13 WL4 src4 VDD VSS sram_cell
xc4_14 BL14 BLB14 WL4 src4 VDD VSS sram_cell
xc4_15 BL15 BLB15 WL4 src4 VDD VSS sram_cell

xf5 src5 SL5 VSS row_footer
xc5_0 BL0 BLB0 WL5 src5 VDD VSS sram_cell
xc5_1 BL1 BLB1 WL5 src5 VDD VSS sram_cell
xc5_2 BL2 BLB2 WL5 src5 VDD VSS sram_cell
xc5_3 BL3 BLB3 WL5 src5 VDD VSS sram_cell
xc5_4 BL4 BLB4 WL5 src5 VDD VSS sram_cell
xc5_5 BL5 BLB5 WL5 src5 VDD VSS sram_cell
xc5_6 BL6 BLB6 WL5 src5 VDD VSS sram_cell
xc5_7 BL7 BLB7 WL5 src5 VDD VSS sram_cell
xc5_8 BL8 BLB8 WL5 src5 VDD VSS sram_cell
xc5_9 BL9 BLB9 WL5 src5 VDD VSS sram_cell
xc5_10 BL10 BLB10 WL5 src5 VDD VSS sram_cell
xc5_11 BL11 BLB11 WL5 src5 VDD VSS sram_cell
xc5_12 BL12 BLB12 WL5 src5 VDD VSS sram_cell
xc5_13 BL13 BLB13 WL5 src5 VDD VSS sram_cell
xc5_14 BL14 BLB14 WL5 src5 VDD VSS sram_cell
xc5_15 BL15 BLB15 WL5 src5 VDD VSS sram_cell

xf6 src6 SL6 VSS row_footer
xc6_0 BL0 BLB0 WL6 src6 VDD VSS sram_cell
xc6_1 BL1 BLB1 WL6 src6 VDD VSS sram_cell
xc6_2 BL2 BLB2 WL6 src6 VDD VSS sram_cell
xc6_3 BL3 BLB3 WL6 src6 VDD VSS sram_cell
xc6_4 BL4 BLB4 WL6 src6 VDD VSS sram_cell
xc6_5 BL5 BLB5 WL6 src6 VDD VSS sram_cell
xc6_6 BL6 BLB6 WL6 src6 VDD VSS sram_cell
xc6_7 BL7 BLB7 WL6 src6 VDD VSS sram_cell
xc6_8 BL8 BLB8 WL6 src6 VDD VSS sram_cell
xc6_9 BL9 BLB9 WL6 src6 VDD VSS sram_cell
xc6_10 BL10 BLB10 WL6 src6 VDD VSS sram_cell
xc6_11 BL11 BLB11 WL6 src6 VDD VSS sram_cell
xc6_12 BL12 BLB12 WL6 src6 VDD VSS sram_cell
xc6_13 BL13 BLB13 WL6 src6 VDD VSS sram_cell
xc6_14 BL14 BLB14 WL6 src6 VDD VSS sram_cell
xc6_15 BL15 BLB15 WL6 src6 VDD VSS sram_cell

xf7 src7 SL7 VSS row_footer
xc7_0 BL0 BLB0 WL7 src7 VDD VSS sram_cell
xc7_1 BL1 BLB1 WL7 src7 VDD VSS sram_cell
xc7_2 BL2 BLB2 WL7 src7 VDD VSS sram_cell
xc7_3 BL3 BLB3 WL7 src7 VDD VSS sram_cell
xc7_4 BL4 BLB4 WL7 src7 VDD VSS sram_cell
xc7_5 BL5 BLB5 WL7 src7 VDD VSS sram_cell
xc7_6 BL6 BLB6 WL7 src7 VDD VSS sram_cell
xc7_7 BL7 BLB7 WL7 src7 VDD VSS sram_cell
xc7_8 BL8 BLB8 WL7 src7 VDD VSS sram_cell
xc7_9 BL9 BLB9 WL7 src7 VDD VSS sram_cell
xc7_10 BL10 BLB10 WL7 src7 VDD VSS sram_cell
xc7_11 BL11 BLB11 WL7 src7 VDD VSS sram_cell
xc7_12 BL12 BLB12 WL7 src7 VDD VSS sram_cell
xc7_13 BL13 BLB13 WL7 src7 VDD VSS sram_cell
xc7_14 BL14 BLB14 WL7 src7 VDD VSS sram_cell
xc7_15 BL15 BLB15 WL7 src7 VDD VSS sram_cell

xf8 src8 SL8 VSS row_footer
xc8_0 BL0 BLB0 WL8 src8 VDD VSS sram_cell
xc8_1 BL1 BLB1 WL8 src8 VDD VSS sram_cell
xc8_2 BL2 BLB2 WL8 src8 VDD VSS sram_cell
xc8_3 BL3 BLB3 WL8 src8 VDD VSS sram_cell
xc8_4 BL4 BLB4 WL8 src8 VDD VSS sram_cell
xc8_5 BL5 BLB5 WL8 src8 VDD VSS sram_cell
xc8_6 BL6 BLB6 WL8 src8 VDD VSS sram_cell
xc8_7 BL7 BLB7 WL8 src8 VDD VSS sram_cell
xc8_8 BL8 BLB8 WL8 src8 VDD VSS sram_cell
xc8_9 BL9 BLB9 WL8 src8 VDD VSS sram_cell
xc8_10 BL10 BLB10 WL8 src8 VDD VSS sram_cell
xc8_11 BL11 BLB11 WL8 src8 VDD VSS sram_cell
xc8_12 BL12 BLB12 WL8 src8 VDD VSS sram_cell
xc8_13 BL13 BLB13 WL8 src8 VDD VSS sram_cell
xc8_14 BL14 BLB14 WL8 src8 VDD VSS sram_cell
xc8_15 BL15 BLB15 WL8 src8 VDD VSS sram_cell

xf9 src9 SL9 VSS row_footer
xc9_0 BL0 BLB0 WL9 src9 VDD VSS sram_cell
xc9_1 BL1 BLB1 WL9 src9 VDD VSS sram_cell
xc9_2 BL2 BLB2 WL9 src9 VDD VSS sram_cell
xc9_3 BL3 BLB3 WL9 src9 VDD VSS sram_cell
xc9_4 BL4 BLB4 WL9 src9 VDD VSS sram_cell
xc9_5 BL5 BLB5 WL9 src9 VDD VSS sram_cell
xc9_6 BL6 BLB6 WL9 src9 VDD VSS sram_cell
xc9_7 BL7 BLB7 WL9 src9 VDD VSS sram_cell
xc9_8 BL8 BLB8 WL9 src9 VDD VSS sram_cell
xc9_9 BL9 BLB9 WL9 src9 VDD VSS sram_cell
xc9_10 BL10 BLB10 WL9 src9 VDD VSS sram_cell
xc9_11 BL11 BLB11 WL9 src9 VDD VSS sram_cell
xc9_12 BL12 BLB12 WL9 src9 VDD VSS sram_cell
xc9_13 BL13 BLB13 WL9 src9 VDD VSS sram_cell
xc9_14 BL14 BLB14 WL9 src9 VDD VSS sram_cell
xc9_15 BL15 BLB15 WL9 src9 VDD VSS sram_cell

xf10 src10 SL10 VSS row_footer
xc10_0 BL0 BLB0 WL10 src10 VDD VSS sram_cell
xc10_1 BL1 BLB1 WL10 src10 VDD VSS sram_cell
xc10_2 BL2 BLB2 WL10 src10 VDD VSS sram_cell
xc10_3 BL3 BLB3 WL10 src10 VDD VSS sram_cell
xc10_4 BL4 BLB4 WL10 src10 VDD VSS sram_cell
xc10_5 BL5 BLB5 WL10 src10 VDD VSS sram_cell
xc10_6 BL6 BLB6 WL10 src10 VDD VSS sram_cell
xc10_7 BL7 BLB7 WL10 src10 VDD VSS sram_cell
xc10_8 BL8 BLB8 WL10 src10 VDD VSS sram_cell
xc10_9 BL9 BLB9 WL10 src10 VDD VSS sram_cell
xc10_10 BL10 BLB10 WL10 src10 VDD VSS sram_cell
xc10_11 BL11 BLB11 WL10 src10 VDD VSS sram_cell
xc10_12 BL12 BLB12 WL10 src10 VDD VSS sram_cell
xc10_13 BL13 BLB13 WL10 src10 VDD VSS sram_cell
xc10_14 BL14 BLB14 WL10 src10 VDD VSS sram_cell
xc10_15 BL15 BLB15 WL10 src10 VDD VSS sram_cell

xf11 src11 SL11 VSS row_footer
xc11_0 BL0 BLB0 WL11 src11 VDD VSS sram_cell
xc11_1 BL1 BLB1 WL11 src11 VDD VSS sram_cell
xc11_2 BL2 BLB2 WL11 src11 VDD VSS sram_cell
xc11_3 BL3 BLB3 WL11 src11 VDD VSS sram_cell
xc11_4 BL4 BLB4 WL11 src11 VDD VSS sram_cell
xc11_5 BL5 BLB5 WL11 src11 VDD VSS sram_cell
xc11_6 BL6 BLB6 WL11 src11 VDD VSS sram_cell
xc11_7 BL7 BLB7 WL11 src11 VDD VSS sram_cell
xc11_8 BL8 BLB8 WL11 src11 VDD VSS sram_cell
xc11_9 BL9 BLB9 WL11 src11 VDD VSS sram_cell
xc11_10 BL10 BLB10 WL11 src11 VDD VSS sram_cell
xc11_11 BL11 BLB11 WL11 src11 VDD VSS sram_cell
xc11_12 BL12 BLB12 WL11 src11 VDD VSS sram_cell
xc11_13 BL13 BLB13 WL11 src11 VDD VSS sram_cell
xc11_14 BL14 BLB14 WL11 src11 VDD VSS sram_cell
xc11_15 BL15 BLB15 WL11 src11 VDD VSS sram_cell

xf12 src12 SL12 VSS row_footer
xc12_0 BL0 BLB0 WL12 src12 VDD VSS sram_cell
xc12_1 BL1 BLB1 WL12 src12 VDD VSS sram_cell
xc12_2 BL2 BLB2 WL12 src12 VDD VSS sram_cell
xc12_3 BL3 BLB3 WL12 src12 VDD VSS sram_cell
xc12_4 BL4 BLB4 WL12 src12 VDD VSS sram_cell
xc12_5 BL5 BLB5 WL12 src12 VDD VSS sram_cell
xc12_6 BL6 BLB6 WL12 src12 VDD VSS sram_cell
xc12_7 BL7 BLB7 WL12 src12 VDD VSS sram_cell
xc12_8 BL8 BLB8 WL12 src12 VDD VSS sram_cell
xc12_9 BL9 BLB9 WL12 src12 VDD VSS sram_cell
xc12_10 BL10 BLB10 WL12 src12 VDD VSS sram_cell
xc12_11 BL11 BLB11 WL12 src12 VDD VSS sram_cell
xc12_12 BL12 BLB12 WL12 src12 VDD VSS sram_cell
xc12_13 BL13 BLB13 WL12 src12 VDD VSS sram_cell
xc12_14 BL14 BLB14 WL12 src12 VDD VSS sram_cell
xc12_15 BL15 BLB15 WL12 src12 VDD VSS sram_cell

xf13 src13 SL13 VSS row_footer
xc13_0 BL0 BLB0 WL13 src13 VDD VSS sram_cell
xc13_1 BL1 BLB1 WL13 src13 VDD VSS sram_cell
xc13_2 BL2 BLB2 WL13 src13 VDD VSS sram_cell
xc13_3 BL3 BLB3 WL13 src13 VDD VSS sram_cell
xc13_4 BL4 BLB4 WL13 src13 VDD VSS sram_cell
xc13_5 BL5 BLB5 WL13 src13 VDD VSS sram_cell
xc13_6 BL6 BLB6 WL13 src13 VDD VSS sram_cell
xc13_7 BL7 BLB7 WL13 src13 VDD VSS sram_cell
xc13_8 BL8 BLB8 WL13 src13 VDD VSS sram_cell
xc13_9 BL9 BLB9 WL13 src13 VDD VSS sram_cell
xc13_10 BL10 BLB10 WL13 src13 VDD VSS sram_cell
xc13_11 BL11 BLB11 WL13 src13 VDD VSS sram_cell
xc13_12 BL12 BLB12 WL13 src13 VDD VSS sram_cell
xc13_13 BL13 BLB13 WL13 src13 VDD VSS sram_cell
xc13_14 BL14 BLB14 WL13 src13 VDD VSS sram_cell
xc13_15 BL15 BLB15 WL13 src13 VDD VSS sram_cell

xf14 src14 SL14 VSS row_footer
xc14_0 BL0 BLB0 WL14 src14 VDD VSS sram_cell
xc14_1 BL1 BLB1 WL14 src14 VDD VSS sram_cell
xc14_2 BL2 BLB2 WL14 src14 VDD VSS sram_cell
xc14_3 BL3 BLB3 WL14 src14 VDD VSS sram_cell
xc14_4 BL4 BLB4 WL14 src14 VDD VSS sram_cell
xc14_5 BL5 BLB5 WL14 src14 VDD VSS sram_cell
xc14_6 BL6 BLB6 WL14 src14 VDD VSS sram_cell
xc14_7 BL7 BLB7 WL14 src14 VDD VSS sram_cell
xc14_8 BL8 BLB8 WL14 src14 VDD VSS sram_cell
xc14_9 BL9 BLB9 WL14 src14 VDD VSS sram_cell
xc14_10 BL10 BLB10 WL14 src14 VDD VSS sram_cell
xc14_11 BL11 BLB11 WL14 src14 VDD VSS sram_cell
xc14_12 BL12 BLB12 WL14 src14 VDD VSS sram_cell
xc14_13 BL13 BLB13 WL14 src14 VDD VSS sram_cell
xc14_14 BL14 BLB14 WL14 src14 VDD VSS sram_cell
xc14_15 BL15 BLB15 WL14 src14 VDD VSS sram_cell

xf15 src15 SL15 VSS row_footer
xc15_0 BL0 BLB0 WL15 src15 VDD VSS sram_cell
xc15_1 BL1 BLB1 WL15 src15 VDD VSS sram_cell
xc15_2 BL2 BLB2 WL15 src15 VDD VSS sram_cell
xc15_3 BL3 BLB3 WL15 src15 VDD VSS sram_cell
xc15_4 BL4 BLB4 WL15 src15 VDD VSS sram_cell
xc15_5 BL5 BLB5 WL15 src15 VDD VSS sram_cell
xc15_6 BL6 BLB6 WL15 src15 VDD VSS sram_cell
xc15_7 BL7 BLB7 WL15 src15 VDD VSS sram_cell
xc15_8 BL8 BLB8 WL15 src15 VDD VSS sram_cell
xc15_9 BL9 BLB9 WL15 src15 VDD VSS sram_cell
xc15_10 BL10 BLB10 WL15 src15 VDD VSS sram_cell
xc15_11 BL11 BLB11 WL15 src15 VDD VSS sram_cell
xc15_12 BL12 BLB12 WL15 src15 VDD VSS sram_cell
xc15_13 BL13 BLB13 WL15 src15 VDD VSS sram_cell
xc15_14 BL14 BLB14 WL15 src15 VDD VSS sram_cell
xc15_15 BL15 BLB15 WL15 src15 VDD VSS sram_cell

.ends sram_array
