* sram_array: 16 rows on shared bitlines, xr0 beside the column periphery
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Bitlines run on Metal3 across the rows, 1.66 ohm a row, with a 35 ohm tap
* to each cell and a dummy row at each end. The VSS spine feeds the rows from
* the row 0 end, 0.28 ohm a row.

.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ VDD VSS

* column 0
rbl0_d BL0 bl0_d 1.66
cbl0_d bl0_d VSS 1.0f
rbl0_0 bl0_d bl0_0 1.66
rbl0_1 bl0_0 bl0_1 1.66
rbl0_2 bl0_1 bl0_2 1.66
rbl0_3 bl0_2 bl0_3 1.66
rbl0_4 bl0_3 bl0_4 1.66
rbl0_5 bl0_4 bl0_5 1.66
rbl0_6 bl0_5 bl0_6 1.66
rbl0_7 bl0_6 bl0_7 1.66
rbl0_8 bl0_7 bl0_8 1.66
rbl0_9 bl0_8 bl0_9 1.66
rbl0_10 bl0_9 bl0_10 1.66
rbl0_11 bl0_10 bl0_11 1.66
rbl0_12 bl0_11 bl0_12 1.66
rbl0_13 bl0_12 bl0_13 1.66
rbl0_14 bl0_13 bl0_14 1.66
rbl0_15 bl0_14 bl0_15 1.66
cbl0_e bl0_15 VSS 1.0f
rblb0_d BLB0 blb0_d 1.66
cblb0_d blb0_d VSS 1.0f
rblb0_0 blb0_d blb0_0 1.66
rblb0_1 blb0_0 blb0_1 1.66
rblb0_2 blb0_1 blb0_2 1.66
rblb0_3 blb0_2 blb0_3 1.66
rblb0_4 blb0_3 blb0_4 1.66
rblb0_5 blb0_4 blb0_5 1.66
rblb0_6 blb0_5 blb0_6 1.66
rblb0_7 blb0_6 blb0_7 1.66
rblb0_8 blb0_7 blb0_8 1.66
rblb0_9 blb0_8 blb0_9 1.66
rblb0_10 blb0_9 blb0_10 1.66
rblb0_11 blb0_10 blb0_11 1.66
rblb0_12 blb0_11 blb0_12 1.66
rblb0_13 blb0_12 blb0_13 1.66
rblb0_14 blb0_13 blb0_14 1.66
rblb0_15 blb0_14 blb0_15 1.66
cblb0_e blb0_15 VSS 1.0f

* column 1
rbl1_d BL1 bl1_d 1.66
cbl1_d bl1_d VSS 1.0f
rbl1_0 bl1_d bl1_0 1.66
rbl1_1 bl1_0 bl1_1 1.66
rbl1_2 bl1_1 bl1_2 1.66
rbl1_3 bl1_2 bl1_3 1.66
rbl1_4 bl1_3 bl1_4 1.66
rbl1_5 bl1_4 bl1_5 1.66
rbl1_6 bl1_5 bl1_6 1.66
rbl1_7 bl1_6 bl1_7 1.66
rbl1_8 bl1_7 bl1_8 1.66
rbl1_9 bl1_8 bl1_9 1.66
rbl1_10 bl1_9 bl1_10 1.66
rbl1_11 bl1_10 bl1_11 1.66
rbl1_12 bl1_11 bl1_12 1.66
rbl1_13 bl1_12 bl1_13 1.66
rbl1_14 bl1_13 bl1_14 1.66
rbl1_15 bl1_14 bl1_15 1.66
cbl1_e bl1_15 VSS 1.0f
rblb1_d BLB1 blb1_d 1.66
cblb1_d blb1_d VSS 1.0f
rblb1_0 blb1_d blb1_0 1.66
rblb1_1 blb1_0 blb1_1 1.66
rblb1_2 blb1_1 blb1_2 1.66
rblb1_3 blb1_2 blb1_3 1.66
rblb1_4 blb1_3 blb1_4 1.66
rblb1_5 blb1_4 blb1_5 1.66
rblb1_6 blb1_5 blb1_6 1.66
rblb1_7 blb1_6 blb1_7 1.66
rblb1_8 blb1_7 blb1_8 1.66
rblb1_9 blb1_8 blb1_9 1.66
rblb1_10 blb1_9 blb1_10 1.66
rblb1_11 blb1_10 blb1_11 1.66
rblb1_12 blb1_11 blb1_12 1.66
rblb1_13 blb1_12 blb1_13 1.66
rblb1_14 blb1_13 blb1_14 1.66
rblb1_15 blb1_14 blb1_15 1.66
cblb1_e blb1_15 VSS 1.0f

* column 2
rbl2_d BL2 bl2_d 1.66
cbl2_d bl2_d VSS 1.0f
rbl2_0 bl2_d bl2_0 1.66
rbl2_1 bl2_0 bl2_1 1.66
rbl2_2 bl2_1 bl2_2 1.66
rbl2_3 bl2_2 bl2_3 1.66
rbl2_4 bl2_3 bl2_4 1.66
rbl2_5 bl2_4 bl2_5 1.66
rbl2_6 bl2_5 bl2_6 1.66
rbl2_7 bl2_6 bl2_7 1.66
rbl2_8 bl2_7 bl2_8 1.66
rbl2_9 bl2_8 bl2_9 1.66
rbl2_10 bl2_9 bl2_10 1.66
rbl2_11 bl2_10 bl2_11 1.66
rbl2_12 bl2_11 bl2_12 1.66
rbl2_13 bl2_12 bl2_13 1.66
rbl2_14 bl2_13 bl2_14 1.66
rbl2_15 bl2_14 bl2_15 1.66
cbl2_e bl2_15 VSS 1.0f
rblb2_d BLB2 blb2_d 1.66
cblb2_d blb2_d VSS 1.0f
rblb2_0 blb2_d blb2_0 1.66
rblb2_1 blb2_0 blb2_1 1.66
rblb2_2 blb2_1 blb2_2 1.66
rblb2_3 blb2_2 blb2_3 1.66
rblb2_4 blb2_3 blb2_4 1.66
rblb2_5 blb2_4 blb2_5 1.66
rblb2_6 blb2_5 blb2_6 1.66
rblb2_7 blb2_6 blb2_7 1.66
rblb2_8 blb2_7 blb2_8 1.66
rblb2_9 blb2_8 blb2_9 1.66
rblb2_10 blb2_9 blb2_10 1.66
rblb2_11 blb2_10 blb2_11 1.66
rblb2_12 blb2_11 blb2_12 1.66
rblb2_13 blb2_12 blb2_13 1.66
rblb2_14 blb2_13 blb2_14 1.66
rblb2_15 blb2_14 blb2_15 1.66
cblb2_e blb2_15 VSS 1.0f

* column 3
rbl3_d BL3 bl3_d 1.66
cbl3_d bl3_d VSS 1.0f
rbl3_0 bl3_d bl3_0 1.66
rbl3_1 bl3_0 bl3_1 1.66
rbl3_2 bl3_1 bl3_2 1.66
rbl3_3 bl3_2 bl3_3 1.66
rbl3_4 bl3_3 bl3_4 1.66
rbl3_5 bl3_4 bl3_5 1.66
rbl3_6 bl3_5 bl3_6 1.66
rbl3_7 bl3_6 bl3_7 1.66
rbl3_8 bl3_7 bl3_8 1.66
rbl3_9 bl3_8 bl3_9 1.66
rbl3_10 bl3_9 bl3_10 1.66
rbl3_11 bl3_10 bl3_11 1.66
rbl3_12 bl3_11 bl3_12 1.66
rbl3_13 bl3_12 bl3_13 1.66
rbl3_14 bl3_13 bl3_14 1.66
rbl3_15 bl3_14 bl3_15 1.66
cbl3_e bl3_15 VSS 1.0f
rblb3_d BLB3 blb3_d 1.66
cblb3_d blb3_d VSS 1.0f
rblb3_0 blb3_d blb3_0 1.66
rblb3_1 blb3_0 blb3_1 1.66
rblb3_2 blb3_1 blb3_2 1.66
rblb3_3 blb3_2 blb3_3 1.66
rblb3_4 blb3_3 blb3_4 1.66
rblb3_5 blb3_4 blb3_5 1.66
rblb3_6 blb3_5 blb3_6 1.66
rblb3_7 blb3_6 blb3_7 1.66
rblb3_8 blb3_7 blb3_8 1.66
rblb3_9 blb3_8 blb3_9 1.66
rblb3_10 blb3_9 blb3_10 1.66
rblb3_11 blb3_10 blb3_11 1.66
rblb3_12 blb3_11 blb3_12 1.66
rblb3_13 blb3_12 blb3_13 1.66
rblb3_14 blb3_13 blb3_14 1.66
rblb3_15 blb3_14 blb3_15 1.66
cblb3_e blb3_15 VSS 1.0f

* column 4
rbl4_d BL4 bl4_d 1.66
cbl4_d bl4_d VSS 1.0f
rbl4_0 bl4_d bl4_0 1.66
rbl4_1 bl4_0 bl4_1 1.66
rbl4_2 bl4_1 bl4_2 1.66
rbl4_3 bl4_2 bl4_3 1.66
rbl4_4 bl4_3 bl4_4 1.66
rbl4_5 bl4_4 bl4_5 1.66
rbl4_6 bl4_5 bl4_6 1.66
rbl4_7 bl4_6 bl4_7 1.66
rbl4_8 bl4_7 bl4_8 1.66
rbl4_9 bl4_8 bl4_9 1.66
rbl4_10 bl4_9 bl4_10 1.66
rbl4_11 bl4_10 bl4_11 1.66
rbl4_12 bl4_11 bl4_12 1.66
rbl4_13 bl4_12 bl4_13 1.66
rbl4_14 bl4_13 bl4_14 1.66
rbl4_15 bl4_14 bl4_15 1.66
cbl4_e bl4_15 VSS 1.0f
rblb4_d BLB4 blb4_d 1.66
cblb4_d blb4_d VSS 1.0f
rblb4_0 blb4_d blb4_0 1.66
rblb4_1 blb4_0 blb4_1 1.66
rblb4_2 blb4_1 blb4_2 1.66
rblb4_3 blb4_2 blb4_3 1.66
rblb4_4 blb4_3 blb4_4 1.66
rblb4_5 blb4_4 blb4_5 1.66
rblb4_6 blb4_5 blb4_6 1.66
rblb4_7 blb4_6 blb4_7 1.66
rblb4_8 blb4_7 blb4_8 1.66
rblb4_9 blb4_8 blb4_9 1.66
rblb4_10 blb4_9 blb4_10 1.66
rblb4_11 blb4_10 blb4_11 1.66
rblb4_12 blb4_11 blb4_12 1.66
rblb4_13 blb4_12 blb4_13 1.66
rblb4_14 blb4_13 blb4_14 1.66
rblb4_15 blb4_14 blb4_15 1.66
cblb4_e blb4_15 VSS 1.0f

* column 5
rbl5_d BL5 bl5_d 1.66
cbl5_d bl5_d VSS 1.0f
rbl5_0 bl5_d bl5_0 1.66
rbl5_1 bl5_0 bl5_1 1.66
rbl5_2 bl5_1 bl5_2 1.66
rbl5_3 bl5_2 bl5_3 1.66
rbl5_4 bl5_3 bl5_4 1.66
rbl5_5 bl5_4 bl5_5 1.66
rbl5_6 bl5_5 bl5_6 1.66
rbl5_7 bl5_6 bl5_7 1.66
rbl5_8 bl5_7 bl5_8 1.66
rbl5_9 bl5_8 bl5_9 1.66
rbl5_10 bl5_9 bl5_10 1.66
rbl5_11 bl5_10 bl5_11 1.66
rbl5_12 bl5_11 bl5_12 1.66
rbl5_13 bl5_12 bl5_13 1.66
rbl5_14 bl5_13 bl5_14 1.66
rbl5_15 bl5_14 bl5_15 1.66
cbl5_e bl5_15 VSS 1.0f
rblb5_d BLB5 blb5_d 1.66
cblb5_d blb5_d VSS 1.0f
rblb5_0 blb5_d blb5_0 1.66
rblb5_1 blb5_0 blb5_1 1.66
rblb5_2 blb5_1 blb5_2 1.66
rblb5_3 blb5_2 blb5_3 1.66
rblb5_4 blb5_3 blb5_4 1.66
rblb5_5 blb5_4 blb5_5 1.66
rblb5_6 blb5_5 blb5_6 1.66
rblb5_7 blb5_6 blb5_7 1.66
rblb5_8 blb5_7 blb5_8 1.66
rblb5_9 blb5_8 blb5_9 1.66
rblb5_10 blb5_9 blb5_10 1.66
rblb5_11 blb5_10 blb5_11 1.66
rblb5_12 blb5_11 blb5_12 1.66
rblb5_13 blb5_12 blb5_13 1.66
rblb5_14 blb5_13 blb5_14 1.66
rblb5_15 blb5_14 blb5_15 1.66
cblb5_e blb5_15 VSS 1.0f

* column 6
rbl6_d BL6 bl6_d 1.66
cbl6_d bl6_d VSS 1.0f
rbl6_0 bl6_d bl6_0 1.66
rbl6_1 bl6_0 bl6_1 1.66
rbl6_2 bl6_1 bl6_2 1.66
rbl6_3 bl6_2 bl6_3 1.66
rbl6_4 bl6_3 bl6_4 1.66
rbl6_5 bl6_4 bl6_5 1.66
rbl6_6 bl6_5 bl6_6 1.66
rbl6_7 bl6_6 bl6_7 1.66
rbl6_8 bl6_7 bl6_8 1.66
rbl6_9 bl6_8 bl6_9 1.66
rbl6_10 bl6_9 bl6_10 1.66
rbl6_11 bl6_10 bl6_11 1.66
rbl6_12 bl6_11 bl6_12 1.66
rbl6_13 bl6_12 bl6_13 1.66
rbl6_14 bl6_13 bl6_14 1.66
rbl6_15 bl6_14 bl6_15 1.66
cbl6_e bl6_15 VSS 1.0f
rblb6_d BLB6 blb6_d 1.66
cblb6_d blb6_d VSS 1.0f
rblb6_0 blb6_d blb6_0 1.66
rblb6_1 blb6_0 blb6_1 1.66
rblb6_2 blb6_1 blb6_2 1.66
rblb6_3 blb6_2 blb6_3 1.66
rblb6_4 blb6_3 blb6_4 1.66
rblb6_5 blb6_4 blb6_5 1.66
rblb6_6 blb6_5 blb6_6 1.66
rblb6_7 blb6_6 blb6_7 1.66
rblb6_8 blb6_7 blb6_8 1.66
rblb6_9 blb6_8 blb6_9 1.66
rblb6_10 blb6_9 blb6_10 1.66
rblb6_11 blb6_10 blb6_11 1.66
rblb6_12 blb6_11 blb6_12 1.66
rblb6_13 blb6_12 blb6_13 1.66
rblb6_14 blb6_13 blb6_14 1.66
rblb6_15 blb6_14 blb6_15 1.66
cblb6_e blb6_15 VSS 1.0f

* column 7
rbl7_d BL7 bl7_d 1.66
cbl7_d bl7_d VSS 1.0f
rbl7_0 bl7_d bl7_0 1.66
rbl7_1 bl7_0 bl7_1 1.66
rbl7_2 bl7_1 bl7_2 1.66
rbl7_3 bl7_2 bl7_3 1.66
rbl7_4 bl7_3 bl7_4 1.66
rbl7_5 bl7_4 bl7_5 1.66
rbl7_6 bl7_5 bl7_6 1.66
rbl7_7 bl7_6 bl7_7 1.66
rbl7_8 bl7_7 bl7_8 1.66
rbl7_9 bl7_8 bl7_9 1.66
rbl7_10 bl7_9 bl7_10 1.66
rbl7_11 bl7_10 bl7_11 1.66
rbl7_12 bl7_11 bl7_12 1.66
rbl7_13 bl7_12 bl7_13 1.66
rbl7_14 bl7_13 bl7_14 1.66
rbl7_15 bl7_14 bl7_15 1.66
cbl7_e bl7_15 VSS 1.0f
rblb7_d BLB7 blb7_d 1.66
cblb7_d blb7_d VSS 1.0f
rblb7_0 blb7_d blb7_0 1.66
rblb7_1 blb7_0 blb7_1 1.66
rblb7_2 blb7_1 blb7_2 1.66
rblb7_3 blb7_2 blb7_3 1.66
rblb7_4 blb7_3 blb7_4 1.66
rblb7_5 blb7_4 blb7_5 1.66
rblb7_6 blb7_5 blb7_6 1.66
rblb7_7 blb7_6 blb7_7 1.66
rblb7_8 blb7_7 blb7_8 1.66
rblb7_9 blb7_8 blb7_9 1.66
rblb7_10 blb7_9 blb7_10 1.66
rblb7_11 blb7_10 blb7_11 1.66
rblb7_12 blb7_11 blb7_12 1.66
rblb7_13 blb7_12 blb7_13 1.66
rblb7_14 blb7_13 blb7_14 1.66
rblb7_15 blb7_14 blb7_15 1.66
cblb7_e blb7_15 VSS 1.0f

* column 8
rbl8_d BL8 bl8_d 1.66
cbl8_d bl8_d VSS 1.0f
rbl8_0 bl8_d bl8_0 1.66
rbl8_1 bl8_0 bl8_1 1.66
rbl8_2 bl8_1 bl8_2 1.66
rbl8_3 bl8_2 bl8_3 1.66
rbl8_4 bl8_3 bl8_4 1.66
rbl8_5 bl8_4 bl8_5 1.66
rbl8_6 bl8_5 bl8_6 1.66
rbl8_7 bl8_6 bl8_7 1.66
rbl8_8 bl8_7 bl8_8 1.66
rbl8_9 bl8_8 bl8_9 1.66
rbl8_10 bl8_9 bl8_10 1.66
rbl8_11 bl8_10 bl8_11 1.66
rbl8_12 bl8_11 bl8_12 1.66
rbl8_13 bl8_12 bl8_13 1.66
rbl8_14 bl8_13 bl8_14 1.66
rbl8_15 bl8_14 bl8_15 1.66
cbl8_e bl8_15 VSS 1.0f
rblb8_d BLB8 blb8_d 1.66
cblb8_d blb8_d VSS 1.0f
rblb8_0 blb8_d blb8_0 1.66
rblb8_1 blb8_0 blb8_1 1.66
rblb8_2 blb8_1 blb8_2 1.66
rblb8_3 blb8_2 blb8_3 1.66
rblb8_4 blb8_3 blb8_4 1.66
rblb8_5 blb8_4 blb8_5 1.66
rblb8_6 blb8_5 blb8_6 1.66
rblb8_7 blb8_6 blb8_7 1.66
rblb8_8 blb8_7 blb8_8 1.66
rblb8_9 blb8_8 blb8_9 1.66
rblb8_10 blb8_9 blb8_10 1.66
rblb8_11 blb8_10 blb8_11 1.66
rblb8_12 blb8_11 blb8_12 1.66
rblb8_13 blb8_12 blb8_13 1.66
rblb8_14 blb8_13 blb8_14 1.66
rblb8_15 blb8_14 blb8_15 1.66
cblb8_e blb8_15 VSS 1.0f

* column 9
rbl9_d BL9 bl9_d 1.66
cbl9_d bl9_d VSS 1.0f
rbl9_0 bl9_d bl9_0 1.66
rbl9_1 bl9_0 bl9_1 1.66
rbl9_2 bl9_1 bl9_2 1.66
rbl9_3 bl9_2 bl9_3 1.66
rbl9_4 bl9_3 bl9_4 1.66
rbl9_5 bl9_4 bl9_5 1.66
rbl9_6 bl9_5 bl9_6 1.66
rbl9_7 bl9_6 bl9_7 1.66
rbl9_8 bl9_7 bl9_8 1.66
rbl9_9 bl9_8 bl9_9 1.66
rbl9_10 bl9_9 bl9_10 1.66
rbl9_11 bl9_10 bl9_11 1.66
rbl9_12 bl9_11 bl9_12 1.66
rbl9_13 bl9_12 bl9_13 1.66
rbl9_14 bl9_13 bl9_14 1.66
rbl9_15 bl9_14 bl9_15 1.66
cbl9_e bl9_15 VSS 1.0f
rblb9_d BLB9 blb9_d 1.66
cblb9_d blb9_d VSS 1.0f
rblb9_0 blb9_d blb9_0 1.66
rblb9_1 blb9_0 blb9_1 1.66
rblb9_2 blb9_1 blb9_2 1.66
rblb9_3 blb9_2 blb9_3 1.66
rblb9_4 blb9_3 blb9_4 1.66
rblb9_5 blb9_4 blb9_5 1.66
rblb9_6 blb9_5 blb9_6 1.66
rblb9_7 blb9_6 blb9_7 1.66
rblb9_8 blb9_7 blb9_8 1.66
rblb9_9 blb9_8 blb9_9 1.66
rblb9_10 blb9_9 blb9_10 1.66
rblb9_11 blb9_10 blb9_11 1.66
rblb9_12 blb9_11 blb9_12 1.66
rblb9_13 blb9_12 blb9_13 1.66
rblb9_14 blb9_13 blb9_14 1.66
rblb9_15 blb9_14 blb9_15 1.66
cblb9_e blb9_15 VSS 1.0f

* column 10
rbl10_d BL10 bl10_d 1.66
cbl10_d bl10_d VSS 1.0f
rbl10_0 bl10_d bl10_0 1.66
rbl10_1 bl10_0 bl10_1 1.66
rbl10_2 bl10_1 bl10_2 1.66
rbl10_3 bl10_2 bl10_3 1.66
rbl10_4 bl10_3 bl10_4 1.66
rbl10_5 bl10_4 bl10_5 1.66
rbl10_6 bl10_5 bl10_6 1.66
rbl10_7 bl10_6 bl10_7 1.66
rbl10_8 bl10_7 bl10_8 1.66
rbl10_9 bl10_8 bl10_9 1.66
rbl10_10 bl10_9 bl10_10 1.66
rbl10_11 bl10_10 bl10_11 1.66
rbl10_12 bl10_11 bl10_12 1.66
rbl10_13 bl10_12 bl10_13 1.66
rbl10_14 bl10_13 bl10_14 1.66
rbl10_15 bl10_14 bl10_15 1.66
cbl10_e bl10_15 VSS 1.0f
rblb10_d BLB10 blb10_d 1.66
cblb10_d blb10_d VSS 1.0f
rblb10_0 blb10_d blb10_0 1.66
rblb10_1 blb10_0 blb10_1 1.66
rblb10_2 blb10_1 blb10_2 1.66
rblb10_3 blb10_2 blb10_3 1.66
rblb10_4 blb10_3 blb10_4 1.66
rblb10_5 blb10_4 blb10_5 1.66
rblb10_6 blb10_5 blb10_6 1.66
rblb10_7 blb10_6 blb10_7 1.66
rblb10_8 blb10_7 blb10_8 1.66
rblb10_9 blb10_8 blb10_9 1.66
rblb10_10 blb10_9 blb10_10 1.66
rblb10_11 blb10_10 blb10_11 1.66
rblb10_12 blb10_11 blb10_12 1.66
rblb10_13 blb10_12 blb10_13 1.66
rblb10_14 blb10_13 blb10_14 1.66
rblb10_15 blb10_14 blb10_15 1.66
cblb10_e blb10_15 VSS 1.0f

* column 11
rbl11_d BL11 bl11_d 1.66
cbl11_d bl11_d VSS 1.0f
rbl11_0 bl11_d bl11_0 1.66
rbl11_1 bl11_0 bl11_1 1.66
rbl11_2 bl11_1 bl11_2 1.66
rbl11_3 bl11_2 bl11_3 1.66
rbl11_4 bl11_3 bl11_4 1.66
rbl11_5 bl11_4 bl11_5 1.66
rbl11_6 bl11_5 bl11_6 1.66
rbl11_7 bl11_6 bl11_7 1.66
rbl11_8 bl11_7 bl11_8 1.66
rbl11_9 bl11_8 bl11_9 1.66
rbl11_10 bl11_9 bl11_10 1.66
rbl11_11 bl11_10 bl11_11 1.66
rbl11_12 bl11_11 bl11_12 1.66
rbl11_13 bl11_12 bl11_13 1.66
rbl11_14 bl11_13 bl11_14 1.66
rbl11_15 bl11_14 bl11_15 1.66
cbl11_e bl11_15 VSS 1.0f
rblb11_d BLB11 blb11_d 1.66
cblb11_d blb11_d VSS 1.0f
rblb11_0 blb11_d blb11_0 1.66
rblb11_1 blb11_0 blb11_1 1.66
rblb11_2 blb11_1 blb11_2 1.66
rblb11_3 blb11_2 blb11_3 1.66
rblb11_4 blb11_3 blb11_4 1.66
rblb11_5 blb11_4 blb11_5 1.66
rblb11_6 blb11_5 blb11_6 1.66
rblb11_7 blb11_6 blb11_7 1.66
rblb11_8 blb11_7 blb11_8 1.66
rblb11_9 blb11_8 blb11_9 1.66
rblb11_10 blb11_9 blb11_10 1.66
rblb11_11 blb11_10 blb11_11 1.66
rblb11_12 blb11_11 blb11_12 1.66
rblb11_13 blb11_12 blb11_13 1.66
rblb11_14 blb11_13 blb11_14 1.66
rblb11_15 blb11_14 blb11_15 1.66
cblb11_e blb11_15 VSS 1.0f

* column 12
rbl12_d BL12 bl12_d 1.66
cbl12_d bl12_d VSS 1.0f
rbl12_0 bl12_d bl12_0 1.66
rbl12_1 bl12_0 bl12_1 1.66
rbl12_2 bl12_1 bl12_2 1.66
rbl12_3 bl12_2 bl12_3 1.66
rbl12_4 bl12_3 bl12_4 1.66
rbl12_5 bl12_4 bl12_5 1.66
rbl12_6 bl12_5 bl12_6 1.66
rbl12_7 bl12_6 bl12_7 1.66
rbl12_8 bl12_7 bl12_8 1.66
rbl12_9 bl12_8 bl12_9 1.66
rbl12_10 bl12_9 bl12_10 1.66
rbl12_11 bl12_10 bl12_11 1.66
rbl12_12 bl12_11 bl12_12 1.66
rbl12_13 bl12_12 bl12_13 1.66
rbl12_14 bl12_13 bl12_14 1.66
rbl12_15 bl12_14 bl12_15 1.66
cbl12_e bl12_15 VSS 1.0f
rblb12_d BLB12 blb12_d 1.66
cblb12_d blb12_d VSS 1.0f
rblb12_0 blb12_d blb12_0 1.66
rblb12_1 blb12_0 blb12_1 1.66
rblb12_2 blb12_1 blb12_2 1.66
rblb12_3 blb12_2 blb12_3 1.66
rblb12_4 blb12_3 blb12_4 1.66
rblb12_5 blb12_4 blb12_5 1.66
rblb12_6 blb12_5 blb12_6 1.66
rblb12_7 blb12_6 blb12_7 1.66
rblb12_8 blb12_7 blb12_8 1.66
rblb12_9 blb12_8 blb12_9 1.66
rblb12_10 blb12_9 blb12_10 1.66
rblb12_11 blb12_10 blb12_11 1.66
rblb12_12 blb12_11 blb12_12 1.66
rblb12_13 blb12_12 blb12_13 1.66
rblb12_14 blb12_13 blb12_14 1.66
rblb12_15 blb12_14 blb12_15 1.66
cblb12_e blb12_15 VSS 1.0f

* column 13
rbl13_d BL13 bl13_d 1.66
cbl13_d bl13_d VSS 1.0f
rbl13_0 bl13_d bl13_0 1.66
rbl13_1 bl13_0 bl13_1 1.66
rbl13_2 bl13_1 bl13_2 1.66
rbl13_3 bl13_2 bl13_3 1.66
rbl13_4 bl13_3 bl13_4 1.66
rbl13_5 bl13_4 bl13_5 1.66
rbl13_6 bl13_5 bl13_6 1.66
rbl13_7 bl13_6 bl13_7 1.66
rbl13_8 bl13_7 bl13_8 1.66
rbl13_9 bl13_8 bl13_9 1.66
rbl13_10 bl13_9 bl13_10 1.66
rbl13_11 bl13_10 bl13_11 1.66
rbl13_12 bl13_11 bl13_12 1.66
rbl13_13 bl13_12 bl13_13 1.66
rbl13_14 bl13_13 bl13_14 1.66
rbl13_15 bl13_14 bl13_15 1.66
cbl13_e bl13_15 VSS 1.0f
rblb13_d BLB13 blb13_d 1.66
cblb13_d blb13_d VSS 1.0f
rblb13_0 blb13_d blb13_0 1.66
rblb13_1 blb13_0 blb13_1 1.66
rblb13_2 blb13_1 blb13_2 1.66
rblb13_3 blb13_2 blb13_3 1.66
rblb13_4 blb13_3 blb13_4 1.66
rblb13_5 blb13_4 blb13_5 1.66
rblb13_6 blb13_5 blb13_6 1.66
rblb13_7 blb13_6 blb13_7 1.66
rblb13_8 blb13_7 blb13_8 1.66
rblb13_9 blb13_8 blb13_9 1.66
rblb13_10 blb13_9 blb13_10 1.66
rblb13_11 blb13_10 blb13_11 1.66
rblb13_12 blb13_11 blb13_12 1.66
rblb13_13 blb13_12 blb13_13 1.66
rblb13_14 blb13_13 blb13_14 1.66
rblb13_15 blb13_14 blb13_15 1.66
cblb13_e blb13_15 VSS 1.0f

* column 14
rbl14_d BL14 bl14_d 1.66
cbl14_d bl14_d VSS 1.0f
rbl14_0 bl14_d bl14_0 1.66
rbl14_1 bl14_0 bl14_1 1.66
rbl14_2 bl14_1 bl14_2 1.66
rbl14_3 bl14_2 bl14_3 1.66
rbl14_4 bl14_3 bl14_4 1.66
rbl14_5 bl14_4 bl14_5 1.66
rbl14_6 bl14_5 bl14_6 1.66
rbl14_7 bl14_6 bl14_7 1.66
rbl14_8 bl14_7 bl14_8 1.66
rbl14_9 bl14_8 bl14_9 1.66
rbl14_10 bl14_9 bl14_10 1.66
rbl14_11 bl14_10 bl14_11 1.66
rbl14_12 bl14_11 bl14_12 1.66
rbl14_13 bl14_12 bl14_13 1.66
rbl14_14 bl14_13 bl14_14 1.66
rbl14_15 bl14_14 bl14_15 1.66
cbl14_e bl14_15 VSS 1.0f
rblb14_d BLB14 blb14_d 1.66
cblb14_d blb14_d VSS 1.0f
rblb14_0 blb14_d blb14_0 1.66
rblb14_1 blb14_0 blb14_1 1.66
rblb14_2 blb14_1 blb14_2 1.66
rblb14_3 blb14_2 blb14_3 1.66
rblb14_4 blb14_3 blb14_4 1.66
rblb14_5 blb14_4 blb14_5 1.66
rblb14_6 blb14_5 blb14_6 1.66
rblb14_7 blb14_6 blb14_7 1.66
rblb14_8 blb14_7 blb14_8 1.66
rblb14_9 blb14_8 blb14_9 1.66
rblb14_10 blb14_9 blb14_10 1.66
rblb14_11 blb14_10 blb14_11 1.66
rblb14_12 blb14_11 blb14_12 1.66
rblb14_13 blb14_12 blb14_13 1.66
rblb14_14 blb14_13 blb14_14 1.66
rblb14_15 blb14_14 blb14_15 1.66
cblb14_e blb14_15 VSS 1.0f

* column 15
rbl15_d BL15 bl15_d 1.66
cbl15_d bl15_d VSS 1.0f
rbl15_0 bl15_d bl15_0 1.66
rbl15_1 bl15_0 bl15_1 1.66
rbl15_2 bl15_1 bl15_2 1.66
rbl15_3 bl15_2 bl15_3 1.66
rbl15_4 bl15_3 bl15_4 1.66
rbl15_5 bl15_4 bl15_5 1.66
rbl15_6 bl15_5 bl15_6 1.66
rbl15_7 bl15_6 bl15_7 1.66
rbl15_8 bl15_7 bl15_8 1.66
rbl15_9 bl15_8 bl15_9 1.66
rbl15_10 bl15_9 bl15_10 1.66
rbl15_11 bl15_10 bl15_11 1.66
rbl15_12 bl15_11 bl15_12 1.66
rbl15_13 bl15_12 bl15_13 1.66
rbl15_14 bl15_13 bl15_14 1.66
rbl15_15 bl15_14 bl15_15 1.66
cbl15_e bl15_15 VSS 1.0f
rblb15_d BLB15 blb15_d 1.66
cblb15_d blb15_d VSS 1.0f
rblb15_0 blb15_d blb15_0 1.66
rblb15_1 blb15_0 blb15_1 1.66
rblb15_2 blb15_1 blb15_2 1.66
rblb15_3 blb15_2 blb15_3 1.66
rblb15_4 blb15_3 blb15_4 1.66
rblb15_5 blb15_4 blb15_5 1.66
rblb15_6 blb15_5 blb15_6 1.66
rblb15_7 blb15_6 blb15_7 1.66
rblb15_8 blb15_7 blb15_8 1.66
rblb15_9 blb15_8 blb15_9 1.66
rblb15_10 blb15_9 blb15_10 1.66
rblb15_11 blb15_10 blb15_11 1.66
rblb15_12 blb15_11 blb15_12 1.66
rblb15_13 blb15_12 blb15_13 1.66
rblb15_14 blb15_13 blb15_14 1.66
rblb15_15 blb15_14 blb15_15 1.66
cblb15_e blb15_15 VSS 1.0f

* VSS spine
rspine_d VSS vss_d 0.28
rspine0 vss_d vss_s0 0.28
rspine1 vss_s0 vss_s1 0.28
rspine2 vss_s1 vss_s2 0.28
rspine3 vss_s2 vss_s3 0.28
rspine4 vss_s3 vss_s4 0.28
rspine5 vss_s4 vss_s5 0.28
rspine6 vss_s5 vss_s6 0.28
rspine7 vss_s6 vss_s7 0.28
rspine8 vss_s7 vss_s8 0.28
rspine9 vss_s8 vss_s9 0.28
rspine10 vss_s9 vss_s10 0.28
rspine11 vss_s10 vss_s11 0.28
rspine12 vss_s11 vss_s12 0.28
rspine13 vss_s12 vss_s13 0.28
rspine14 vss_s13 vss_s14 0.28
rspine15 vss_s14 vss_s15 0.28

xr0 bl0_0 bl1_0 bl2_0 bl3_0 bl4_0 bl5_0 bl6_0 bl7_0 bl8_0 bl9_0 bl10_0 bl11_0 bl12_0 bl13_0 bl14_0 bl15_0
+ blb0_0 blb1_0 blb2_0 blb3_0 blb4_0 blb5_0 blb6_0 blb7_0 blb8_0 blb9_0 blb10_0 blb11_0 blb12_0 blb13_0 blb14_0 blb15_0
+ WL0 SL0 VDD vss_s0 sram_row

xr1 bl0_1 bl1_1 bl2_1 bl3_1 bl4_1 bl5_1 bl6_1 bl7_1 bl8_1 bl9_1 bl10_1 bl11_1 bl12_1 bl13_1 bl14_1 bl15_1
+ blb0_1 blb1_1 blb2_1 blb3_1 blb4_1 blb5_1 blb6_1 blb7_1 blb8_1 blb9_1 blb10_1 blb11_1 blb12_1 blb13_1 blb14_1 blb15_1
+ WL1 SL1 VDD vss_s1 sram_row

xr2 bl0_2 bl1_2 bl2_2 bl3_2 bl4_2 bl5_2 bl6_2 bl7_2 bl8_2 bl9_2 bl10_2 bl11_2 bl12_2 bl13_2 bl14_2 bl15_2
+ blb0_2 blb1_2 blb2_2 blb3_2 blb4_2 blb5_2 blb6_2 blb7_2 blb8_2 blb9_2 blb10_2 blb11_2 blb12_2 blb13_2 blb14_2 blb15_2
+ WL2 SL2 VDD vss_s2 sram_row

xr3 bl0_3 bl1_3 bl2_3 bl3_3 bl4_3 bl5_3 bl6_3 bl7_3 bl8_3 bl9_3 bl10_3 bl11_3 bl12_3 bl13_3 bl14_3 bl15_3
+ blb0_3 blb1_3 blb2_3 blb3_3 blb4_3 blb5_3 blb6_3 blb7_3 blb8_3 blb9_3 blb10_3 blb11_3 blb12_3 blb13_3 blb14_3 blb15_3
+ WL3 SL3 VDD vss_s3 sram_row

xr4 bl0_4 bl1_4 bl2_4 bl3_4 bl4_4 bl5_4 bl6_4 bl7_4 bl8_4 bl9_4 bl10_4 bl11_4 bl12_4 bl13_4 bl14_4 bl15_4
+ blb0_4 blb1_4 blb2_4 blb3_4 blb4_4 blb5_4 blb6_4 blb7_4 blb8_4 blb9_4 blb10_4 blb11_4 blb12_4 blb13_4 blb14_4 blb15_4
+ WL4 SL4 VDD vss_s4 sram_row

xr5 bl0_5 bl1_5 bl2_5 bl3_5 bl4_5 bl5_5 bl6_5 bl7_5 bl8_5 bl9_5 bl10_5 bl11_5 bl12_5 bl13_5 bl14_5 bl15_5
+ blb0_5 blb1_5 blb2_5 blb3_5 blb4_5 blb5_5 blb6_5 blb7_5 blb8_5 blb9_5 blb10_5 blb11_5 blb12_5 blb13_5 blb14_5 blb15_5
+ WL5 SL5 VDD vss_s5 sram_row

xr6 bl0_6 bl1_6 bl2_6 bl3_6 bl4_6 bl5_6 bl6_6 bl7_6 bl8_6 bl9_6 bl10_6 bl11_6 bl12_6 bl13_6 bl14_6 bl15_6
+ blb0_6 blb1_6 blb2_6 blb3_6 blb4_6 blb5_6 blb6_6 blb7_6 blb8_6 blb9_6 blb10_6 blb11_6 blb12_6 blb13_6 blb14_6 blb15_6
+ WL6 SL6 VDD vss_s6 sram_row

xr7 bl0_7 bl1_7 bl2_7 bl3_7 bl4_7 bl5_7 bl6_7 bl7_7 bl8_7 bl9_7 bl10_7 bl11_7 bl12_7 bl13_7 bl14_7 bl15_7
+ blb0_7 blb1_7 blb2_7 blb3_7 blb4_7 blb5_7 blb6_7 blb7_7 blb8_7 blb9_7 blb10_7 blb11_7 blb12_7 blb13_7 blb14_7 blb15_7
+ WL7 SL7 VDD vss_s7 sram_row

xr8 bl0_8 bl1_8 bl2_8 bl3_8 bl4_8 bl5_8 bl6_8 bl7_8 bl8_8 bl9_8 bl10_8 bl11_8 bl12_8 bl13_8 bl14_8 bl15_8
+ blb0_8 blb1_8 blb2_8 blb3_8 blb4_8 blb5_8 blb6_8 blb7_8 blb8_8 blb9_8 blb10_8 blb11_8 blb12_8 blb13_8 blb14_8 blb15_8
+ WL8 SL8 VDD vss_s8 sram_row

xr9 bl0_9 bl1_9 bl2_9 bl3_9 bl4_9 bl5_9 bl6_9 bl7_9 bl8_9 bl9_9 bl10_9 bl11_9 bl12_9 bl13_9 bl14_9 bl15_9
+ blb0_9 blb1_9 blb2_9 blb3_9 blb4_9 blb5_9 blb6_9 blb7_9 blb8_9 blb9_9 blb10_9 blb11_9 blb12_9 blb13_9 blb14_9 blb15_9
+ WL9 SL9 VDD vss_s9 sram_row

xr10 bl0_10 bl1_10 bl2_10 bl3_10 bl4_10 bl5_10 bl6_10 bl7_10 bl8_10 bl9_10 bl10_10 bl11_10 bl12_10 bl13_10 bl14_10 bl15_10
+ blb0_10 blb1_10 blb2_10 blb3_10 blb4_10 blb5_10 blb6_10 blb7_10 blb8_10 blb9_10 blb10_10 blb11_10 blb12_10 blb13_10 blb14_10 blb15_10
+ WL10 SL10 VDD vss_s10 sram_row

xr11 bl0_11 bl1_11 bl2_11 bl3_11 bl4_11 bl5_11 bl6_11 bl7_11 bl8_11 bl9_11 bl10_11 bl11_11 bl12_11 bl13_11 bl14_11 bl15_11
+ blb0_11 blb1_11 blb2_11 blb3_11 blb4_11 blb5_11 blb6_11 blb7_11 blb8_11 blb9_11 blb10_11 blb11_11 blb12_11 blb13_11 blb14_11 blb15_11
+ WL11 SL11 VDD vss_s11 sram_row

xr12 bl0_12 bl1_12 bl2_12 bl3_12 bl4_12 bl5_12 bl6_12 bl7_12 bl8_12 bl9_12 bl10_12 bl11_12 bl12_12 bl13_12 bl14_12 bl15_12
+ blb0_12 blb1_12 blb2_12 blb3_12 blb4_12 blb5_12 blb6_12 blb7_12 blb8_12 blb9_12 blb10_12 blb11_12 blb12_12 blb13_12 blb14_12 blb15_12
+ WL12 SL12 VDD vss_s12 sram_row

xr13 bl0_13 bl1_13 bl2_13 bl3_13 bl4_13 bl5_13 bl6_13 bl7_13 bl8_13 bl9_13 bl10_13 bl11_13 bl12_13 bl13_13 bl14_13 bl15_13
+ blb0_13 blb1_13 blb2_13 blb3_13 blb4_13 blb5_13 blb6_13 blb7_13 blb8_13 blb9_13 blb10_13 blb11_13 blb12_13 blb13_13 blb14_13 blb15_13
+ WL13 SL13 VDD vss_s13 sram_row

xr14 bl0_14 bl1_14 bl2_14 bl3_14 bl4_14 bl5_14 bl6_14 bl7_14 bl8_14 bl9_14 bl10_14 bl11_14 bl12_14 bl13_14 bl14_14 bl15_14
+ blb0_14 blb1_14 blb2_14 blb3_14 blb4_14 blb5_14 blb6_14 blb7_14 blb8_14 blb9_14 blb10_14 blb11_14 blb12_14 blb13_14 blb14_14 blb15_14
+ WL14 SL14 VDD vss_s14 sram_row

xr15 bl0_15 bl1_15 bl2_15 bl3_15 bl4_15 bl5_15 bl6_15 bl7_15 bl8_15 bl9_15 bl10_15 bl11_15 bl12_15 bl13_15 bl14_15 bl15_15
+ blb0_15 blb1_15 blb2_15 blb3_15 blb4_15 blb5_15 blb6_15 blb7_15 blb8_15 blb9_15 blb10_15 blb11_15 blb12_15 blb13_15 blb14_15 blb15_15
+ WL15 SL15 VDD vss_s15 sram_row

.ends sram_array
