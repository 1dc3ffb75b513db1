* sram_array: 16 rows on shared bitlines, xr0 beside the column periphery
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Bitlines run 40 um on Metal2 across the rows, 2.5 um a row, 0.2 um wide:
* 1.1 ohm and 1.3 fF a row (0.53 fF/um from the kit's Magic extraction rules).

.subckt sram_array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ VDD VSS

* column 0
rbl0_0 BL0 bl0_0 1.1
cbl0_0 bl0_0 VSS 1.3f
rbl0_1 bl0_0 bl0_1 1.1
cbl0_1 bl0_1 VSS 1.3f
rbl0_2 bl0_1 bl0_2 1.1
cbl0_2 bl0_2 VSS 1.3f
rbl0_3 bl0_2 bl0_3 1.1
cbl0_3 bl0_3 VSS 1.3f
rbl0_4 bl0_3 bl0_4 1.1
cbl0_4 bl0_4 VSS 1.3f
rbl0_5 bl0_4 bl0_5 1.1
cbl0_5 bl0_5 VSS 1.3f
rbl0_6 bl0_5 bl0_6 1.1
cbl0_6 bl0_6 VSS 1.3f
rbl0_7 bl0_6 bl0_7 1.1
cbl0_7 bl0_7 VSS 1.3f
rbl0_8 bl0_7 bl0_8 1.1
cbl0_8 bl0_8 VSS 1.3f
rbl0_9 bl0_8 bl0_9 1.1
cbl0_9 bl0_9 VSS 1.3f
rbl0_10 bl0_9 bl0_10 1.1
cbl0_10 bl0_10 VSS 1.3f
rbl0_11 bl0_10 bl0_11 1.1
cbl0_11 bl0_11 VSS 1.3f
rbl0_12 bl0_11 bl0_12 1.1
cbl0_12 bl0_12 VSS 1.3f
rbl0_13 bl0_12 bl0_13 1.1
cbl0_13 bl0_13 VSS 1.3f
rbl0_14 bl0_13 bl0_14 1.1
cbl0_14 bl0_14 VSS 1.3f
rbl0_15 bl0_14 bl0_15 1.1
cbl0_15 bl0_15 VSS 1.3f
rblb0_0 BLB0 blb0_0 1.1
cblb0_0 blb0_0 VSS 1.3f
rblb0_1 blb0_0 blb0_1 1.1
cblb0_1 blb0_1 VSS 1.3f
rblb0_2 blb0_1 blb0_2 1.1
cblb0_2 blb0_2 VSS 1.3f
rblb0_3 blb0_2 blb0_3 1.1
cblb0_3 blb0_3 VSS 1.3f
rblb0_4 blb0_3 blb0_4 1.1
cblb0_4 blb0_4 VSS 1.3f
rblb0_5 blb0_4 blb0_5 1.1
cblb0_5 blb0_5 VSS 1.3f
rblb0_6 blb0_5 blb0_6 1.1
cblb0_6 blb0_6 VSS 1.3f
rblb0_7 blb0_6 blb0_7 1.1
cblb0_7 blb0_7 VSS 1.3f
rblb0_8 blb0_7 blb0_8 1.1
cblb0_8 blb0_8 VSS 1.3f
rblb0_9 blb0_8 blb0_9 1.1
cblb0_9 blb0_9 VSS 1.3f
rblb0_10 blb0_9 blb0_10 1.1
cblb0_10 blb0_10 VSS 1.3f
rblb0_11 blb0_10 blb0_11 1.1
cblb0_11 blb0_11 VSS 1.3f
rblb0_12 blb0_11 blb0_12 1.1
cblb0_12 blb0_12 VSS 1.3f
rblb0_13 blb0_12 blb0_13 1.1
cblb0_13 blb0_13 VSS 1.3f
rblb0_14 blb0_13 blb0_14 1.1
cblb0_14 blb0_14 VSS 1.3f
rblb0_15 blb0_14 blb0_15 1.1
cblb0_15 blb0_15 VSS 1.3f

* column 1
rbl1_0 BL1 bl1_0 1.1
cbl1_0 bl1_0 VSS 1.3f
rbl1_1 bl1_0 bl1_1 1.1
cbl1_1 bl1_1 VSS 1.3f
rbl1_2 bl1_1 bl1_2 1.1
cbl1_2 bl1_2 VSS 1.3f
rbl1_3 bl1_2 bl1_3 1.1
cbl1_3 bl1_3 VSS 1.3f
rbl1_4 bl1_3 bl1_4 1.1
cbl1_4 bl1_4 VSS 1.3f
rbl1_5 bl1_4 bl1_5 1.1
cbl1_5 bl1_5 VSS 1.3f
rbl1_6 bl1_5 bl1_6 1.1
cbl1_6 bl1_6 VSS 1.3f
rbl1_7 bl1_6 bl1_7 1.1
cbl1_7 bl1_7 VSS 1.3f
rbl1_8 bl1_7 bl1_8 1.1
cbl1_8 bl1_8 VSS 1.3f
rbl1_9 bl1_8 bl1_9 1.1
cbl1_9 bl1_9 VSS 1.3f
rbl1_10 bl1_9 bl1_10 1.1
cbl1_10 bl1_10 VSS 1.3f
rbl1_11 bl1_10 bl1_11 1.1
cbl1_11 bl1_11 VSS 1.3f
rbl1_12 bl1_11 bl1_12 1.1
cbl1_12 bl1_12 VSS 1.3f
rbl1_13 bl1_12 bl1_13 1.1
cbl1_13 bl1_13 VSS 1.3f
rbl1_14 bl1_13 bl1_14 1.1
cbl1_14 bl1_14 VSS 1.3f
rbl1_15 bl1_14 bl1_15 1.1
cbl1_15 bl1_15 VSS 1.3f
rblb1_0 BLB1 blb1_0 1.1
cblb1_0 blb1_0 VSS 1.3f
rblb1_1 blb1_0 blb1_1 1.1
cblb1_1 blb1_1 VSS 1.3f
rblb1_2 blb1_1 blb1_2 1.1
cblb1_2 blb1_2 VSS 1.3f
rblb1_3 blb1_2 blb1_3 1.1
cblb1_3 blb1_3 VSS 1.3f
rblb1_4 blb1_3 blb1_4 1.1
cblb1_4 blb1_4 VSS 1.3f
rblb1_5 blb1_4 blb1_5 1.1
cblb1_5 blb1_5 VSS 1.3f
rblb1_6 blb1_5 blb1_6 1.1
cblb1_6 blb1_6 VSS 1.3f
rblb1_7 blb1_6 blb1_7 1.1
cblb1_7 blb1_7 VSS 1.3f
rblb1_8 blb1_7 blb1_8 1.1
cblb1_8 blb1_8 VSS 1.3f
rblb1_9 blb1_8 blb1_9 1.1
cblb1_9 blb1_9 VSS 1.3f
rblb1_10 blb1_9 blb1_10 1.1
cblb1_10 blb1_10 VSS 1.3f
rblb1_11 blb1_10 blb1_11 1.1
cblb1_11 blb1_11 VSS 1.3f
rblb1_12 blb1_11 blb1_12 1.1
cblb1_12 blb1_12 VSS 1.3f
rblb1_13 blb1_12 blb1_13 1.1
cblb1_13 blb1_13 VSS 1.3f
rblb1_14 blb1_13 blb1_14 1.1
cblb1_14 blb1_14 VSS 1.3f
rblb1_15 blb1_14 blb1_15 1.1
cblb1_15 blb1_15 VSS 1.3f

* column 2
rbl2_0 BL2 bl2_0 1.1
cbl2_0 bl2_0 VSS 1.3f
rbl2_1 bl2_0 bl2_1 1.1
cbl2_1 bl2_1 VSS 1.3f
rbl2_2 bl2_1 bl2_2 1.1
cbl2_2 bl2_2 VSS 1.3f
rbl2_3 bl2_2 bl2_3 1.1
cbl2_3 bl2_3 VSS 1.3f
rbl2_4 bl2_3 bl2_4 1.1
cbl2_4 bl2_4 VSS 1.3f
rbl2_5 bl2_4 bl2_5 1.1
cbl2_5 bl2_5 VSS 1.3f
rbl2_6 bl2_5 bl2_6 1.1
cbl2_6 bl2_6 VSS 1.3f
rbl2_7 bl2_6 bl2_7 1.1
cbl2_7 bl2_7 VSS 1.3f
rbl2_8 bl2_7 bl2_8 1.1
cbl2_8 bl2_8 VSS 1.3f
rbl2_9 bl2_8 bl2_9 1.1
cbl2_9 bl2_9 VSS 1.3f
rbl2_10 bl2_9 bl2_10 1.1
cbl2_10 bl2_10 VSS 1.3f
rbl2_11 bl2_10 bl2_11 1.1
cbl2_11 bl2_11 VSS 1.3f
rbl2_12 bl2_11 bl2_12 1.1
cbl2_12 bl2_12 VSS 1.3f
rbl2_13 bl2_12 bl2_13 1.1
cbl2_13 bl2_13 VSS 1.3f
rbl2_14 bl2_13 bl2_14 1.1
cbl2_14 bl2_14 VSS 1.3f
rbl2_15 bl2_14 bl2_15 1.1
cbl2_15 bl2_15 VSS 1.3f
rblb2_0 BLB2 blb2_0 1.1
cblb2_0 blb2_0 VSS 1.3f
rblb2_1 blb2_0 blb2_1 1.1
cblb2_1 blb2_1 VSS 1.3f
rblb2_2 blb2_1 blb2_2 1.1
cblb2_2 blb2_2 VSS 1.3f
rblb2_3 blb2_2 blb2_3 1.1
cblb2_3 blb2_3 VSS 1.3f
rblb2_4 blb2_3 blb2_4 1.1
cblb2_4 blb2_4 VSS 1.3f
rblb2_5 blb2_4 blb2_5 1.1
cblb2_5 blb2_5 VSS 1.3f
rblb2_6 blb2_5 blb2_6 1.1
cblb2_6 blb2_6 VSS 1.3f
rblb2_7 blb2_6 blb2_7 1.1
cblb2_7 blb2_7 VSS 1.3f
rblb2_8 blb2_7 blb2_8 1.1
cblb2_8 blb2_8 VSS 1.3f
rblb2_9 blb2_8 blb2_9 1.1
cblb2_9 blb2_9 VSS 1.3f
rblb2_10 blb2_9 blb2_10 1.1
cblb2_10 blb2_10 VSS 1.3f
rblb2_11 blb2_10 blb2_11 1.1
cblb2_11 blb2_11 VSS 1.3f
rblb2_12 blb2_11 blb2_12 1.1
cblb2_12 blb2_12 VSS 1.3f
rblb2_13 blb2_12 blb2_13 1.1
cblb2_13 blb2_13 VSS 1.3f
rblb2_14 blb2_13 blb2_14 1.1
cblb2_14 blb2_14 VSS 1.3f
rblb2_15 blb2_14 blb2_15 1.1
cblb2_15 blb2_15 VSS 1.3f

* column 3
rbl3_0 BL3 bl3_0 1.1
cbl3_0 bl3_0 VSS 1.3f
rbl3_1 bl3_0 bl3_1 1.1
cbl3_1 bl3_1 VSS 1.3f
rbl3_2 bl3_1 bl3_2 1.1
cbl3_2 bl3_2 VSS 1.3f
rbl3_3 bl3_2 bl3_3 1.1
cbl3_3 bl3_3 VSS 1.3f
rbl3_4 bl3_3 bl3_4 1.1
cbl3_4 bl3_4 VSS 1.3f
rbl3_5 bl3_4 bl3_5 1.1
cbl3_5 bl3_5 VSS 1.3f
rbl3_6 bl3_5 bl3_6 1.1
cbl3_6 bl3_6 VSS 1.3f
rbl3_7 bl3_6 bl3_7 1.1
cbl3_7 bl3_7 VSS 1.3f
rbl3_8 bl3_7 bl3_8 1.1
cbl3_8 bl3_8 VSS 1.3f
rbl3_9 bl3_8 bl3_9 1.1
cbl3_9 bl3_9 VSS 1.3f
rbl3_10 bl3_9 bl3_10 1.1
cbl3_10 bl3_10 VSS 1.3f
rbl3_11 bl3_10 bl3_11 1.1
cbl3_11 bl3_11 VSS 1.3f
rbl3_12 bl3_11 bl3_12 1.1
cbl3_12 bl3_12 VSS 1.3f
rbl3_13 bl3_12 bl3_13 1.1
cbl3_13 bl3_13 VSS 1.3f
rbl3_14 bl3_13 bl3_14 1.1
cbl3_14 bl3_14 VSS 1.3f
rbl3_15 bl3_14 bl3_15 1.1
cbl3_15 bl3_15 VSS 1.3f
rblb3_0 BLB3 blb3_0 1.1
cblb3_0 blb3_0 VSS 1.3f
rblb3_1 blb3_0 blb3_1 1.1
cblb3_1 blb3_1 VSS 1.3f
rblb3_2 blb3_1 blb3_2 1.1
cblb3_2 blb3_2 VSS 1.3f
rblb3_3 blb3_2 blb3_3 1.1
cblb3_3 blb3_3 VSS 1.3f
rblb3_4 blb3_3 blb3_4 1.1
cblb3_4 blb3_4 VSS 1.3f
rblb3_5 blb3_4 blb3_5 1.1
cblb3_5 blb3_5 VSS 1.3f
rblb3_6 blb3_5 blb3_6 1.1
cblb3_6 blb3_6 VSS 1.3f
rblb3_7 blb3_6 blb3_7 1.1
cblb3_7 blb3_7 VSS 1.3f
rblb3_8 blb3_7 blb3_8 1.1
cblb3_8 blb3_8 VSS 1.3f
rblb3_9 blb3_8 blb3_9 1.1
cblb3_9 blb3_9 VSS 1.3f
rblb3_10 blb3_9 blb3_10 1.1
cblb3_10 blb3_10 VSS 1.3f
rblb3_11 blb3_10 blb3_11 1.1
cblb3_11 blb3_11 VSS 1.3f
rblb3_12 blb3_11 blb3_12 1.1
cblb3_12 blb3_12 VSS 1.3f
rblb3_13 blb3_12 blb3_13 1.1
cblb3_13 blb3_13 VSS 1.3f
rblb3_14 blb3_13 blb3_14 1.1
cblb3_14 blb3_14 VSS 1.3f
rblb3_15 blb3_14 blb3_15 1.1
cblb3_15 blb3_15 VSS 1.3f

* column 4
rbl4_0 BL4 bl4_0 1.1
cbl4_0 bl4_0 VSS 1.3f
rbl4_1 bl4_0 bl4_1 1.1
cbl4_1 bl4_1 VSS 1.3f
rbl4_2 bl4_1 bl4_2 1.1
cbl4_2 bl4_2 VSS 1.3f
rbl4_3 bl4_2 bl4_3 1.1
cbl4_3 bl4_3 VSS 1.3f
rbl4_4 bl4_3 bl4_4 1.1
cbl4_4 bl4_4 VSS 1.3f
rbl4_5 bl4_4 bl4_5 1.1
cbl4_5 bl4_5 VSS 1.3f
rbl4_6 bl4_5 bl4_6 1.1
cbl4_6 bl4_6 VSS 1.3f
rbl4_7 bl4_6 bl4_7 1.1
cbl4_7 bl4_7 VSS 1.3f
rbl4_8 bl4_7 bl4_8 1.1
cbl4_8 bl4_8 VSS 1.3f
rbl4_9 bl4_8 bl4_9 1.1
cbl4_9 bl4_9 VSS 1.3f
rbl4_10 bl4_9 bl4_10 1.1
cbl4_10 bl4_10 VSS 1.3f
rbl4_11 bl4_10 bl4_11 1.1
cbl4_11 bl4_11 VSS 1.3f
rbl4_12 bl4_11 bl4_12 1.1
cbl4_12 bl4_12 VSS 1.3f
rbl4_13 bl4_12 bl4_13 1.1
cbl4_13 bl4_13 VSS 1.3f
rbl4_14 bl4_13 bl4_14 1.1
cbl4_14 bl4_14 VSS 1.3f
rbl4_15 bl4_14 bl4_15 1.1
cbl4_15 bl4_15 VSS 1.3f
rblb4_0 BLB4 blb4_0 1.1
cblb4_0 blb4_0 VSS 1.3f
rblb4_1 blb4_0 blb4_1 1.1
cblb4_1 blb4_1 VSS 1.3f
rblb4_2 blb4_1 blb4_2 1.1
cblb4_2 blb4_2 VSS 1.3f
rblb4_3 blb4_2 blb4_3 1.1
cblb4_3 blb4_3 VSS 1.3f
rblb4_4 blb4_3 blb4_4 1.1
cblb4_4 blb4_4 VSS 1.3f
rblb4_5 blb4_4 blb4_5 1.1
cblb4_5 blb4_5 VSS 1.3f
rblb4_6 blb4_5 blb4_6 1.1
cblb4_6 blb4_6 VSS 1.3f
rblb4_7 blb4_6 blb4_7 1.1
cblb4_7 blb4_7 VSS 1.3f
rblb4_8 blb4_7 blb4_8 1.1
cblb4_8 blb4_8 VSS 1.3f
rblb4_9 blb4_8 blb4_9 1.1
cblb4_9 blb4_9 VSS 1.3f
rblb4_10 blb4_9 blb4_10 1.1
cblb4_10 blb4_10 VSS 1.3f
rblb4_11 blb4_10 blb4_11 1.1
cblb4_11 blb4_11 VSS 1.3f
rblb4_12 blb4_11 blb4_12 1.1
cblb4_12 blb4_12 VSS 1.3f
rblb4_13 blb4_12 blb4_13 1.1
cblb4_13 blb4_13 VSS 1.3f
rblb4_14 blb4_13 blb4_14 1.1
cblb4_14 blb4_14 VSS 1.3f
rblb4_15 blb4_14 blb4_15 1.1
cblb4_15 blb4_15 VSS 1.3f

* column 5
rbl5_0 BL5 bl5_0 1.1
cbl5_0 bl5_0 VSS 1.3f
rbl5_1 bl5_0 bl5_1 1.1
cbl5_1 bl5_1 VSS 1.3f
rbl5_2 bl5_1 bl5_2 1.1
cbl5_2 bl5_2 VSS 1.3f
rbl5_3 bl5_2 bl5_3 1.1
cbl5_3 bl5_3 VSS 1.3f
rbl5_4 bl5_3 bl5_4 1.1
cbl5_4 bl5_4 VSS 1.3f
rbl5_5 bl5_4 bl5_5 1.1
cbl5_5 bl5_5 VSS 1.3f
rbl5_6 bl5_5 bl5_6 1.1
cbl5_6 bl5_6 VSS 1.3f
rbl5_7 bl5_6 bl5_7 1.1
cbl5_7 bl5_7 VSS 1.3f
rbl5_8 bl5_7 bl5_8 1.1
cbl5_8 bl5_8 VSS 1.3f
rbl5_9 bl5_8 bl5_9 1.1
cbl5_9 bl5_9 VSS 1.3f
rbl5_10 bl5_9 bl5_10 1.1
cbl5_10 bl5_10 VSS 1.3f
rbl5_11 bl5_10 bl5_11 1.1
cbl5_11 bl5_11 VSS 1.3f
rbl5_12 bl5_11 bl5_12 1.1
cbl5_12 bl5_12 VSS 1.3f
rbl5_13 bl5_12 bl5_13 1.1
cbl5_13 bl5_13 VSS 1.3f
rbl5_14 bl5_13 bl5_14 1.1
cbl5_14 bl5_14 VSS 1.3f
rbl5_15 bl5_14 bl5_15 1.1
cbl5_15 bl5_15 VSS 1.3f
rblb5_0 BLB5 blb5_0 1.1
cblb5_0 blb5_0 VSS 1.3f
rblb5_1 blb5_0 blb5_1 1.1
cblb5_1 blb5_1 VSS 1.3f
rblb5_2 blb5_1 blb5_2 1.1
cblb5_2 blb5_2 VSS 1.3f
rblb5_3 blb5_2 blb5_3 1.1
cblb5_3 blb5_3 VSS 1.3f
rblb5_4 blb5_3 blb5_4 1.1
cblb5_4 blb5_4 VSS 1.3f
rblb5_5 blb5_4 blb5_5 1.1
cblb5_5 blb5_5 VSS 1.3f
rblb5_6 blb5_5 blb5_6 1.1
cblb5_6 blb5_6 VSS 1.3f
rblb5_7 blb5_6 blb5_7 1.1
cblb5_7 blb5_7 VSS 1.3f
rblb5_8 blb5_7 blb5_8 1.1
cblb5_8 blb5_8 VSS 1.3f
rblb5_9 blb5_8 blb5_9 1.1
cblb5_9 blb5_9 VSS 1.3f
rblb5_10 blb5_9 blb5_10 1.1
cblb5_10 blb5_10 VSS 1.3f
rblb5_11 blb5_10 blb5_11 1.1
cblb5_11 blb5_11 VSS 1.3f
rblb5_12 blb5_11 blb5_12 1.1
cblb5_12 blb5_12 VSS 1.3f
rblb5_13 blb5_12 blb5_13 1.1
cblb5_13 blb5_13 VSS 1.3f
rblb5_14 blb5_13 blb5_14 1.1
cblb5_14 blb5_14 VSS 1.3f
rblb5_15 blb5_14 blb5_15 1.1
cblb5_15 blb5_15 VSS 1.3f

* column 6
rbl6_0 BL6 bl6_0 1.1
cbl6_0 bl6_0 VSS 1.3f
rbl6_1 bl6_0 bl6_1 1.1
cbl6_1 bl6_1 VSS 1.3f
rbl6_2 bl6_1 bl6_2 1.1
cbl6_2 bl6_2 VSS 1.3f
rbl6_3 bl6_2 bl6_3 1.1
cbl6_3 bl6_3 VSS 1.3f
rbl6_4 bl6_3 bl6_4 1.1
cbl6_4 bl6_4 VSS 1.3f
rbl6_5 bl6_4 bl6_5 1.1
cbl6_5 bl6_5 VSS 1.3f
rbl6_6 bl6_5 bl6_6 1.1
cbl6_6 bl6_6 VSS 1.3f
rbl6_7 bl6_6 bl6_7 1.1
cbl6_7 bl6_7 VSS 1.3f
rbl6_8 bl6_7 bl6_8 1.1
cbl6_8 bl6_8 VSS 1.3f
rbl6_9 bl6_8 bl6_9 1.1
cbl6_9 bl6_9 VSS 1.3f
rbl6_10 bl6_9 bl6_10 1.1
cbl6_10 bl6_10 VSS 1.3f
rbl6_11 bl6_10 bl6_11 1.1
cbl6_11 bl6_11 VSS 1.3f
rbl6_12 bl6_11 bl6_12 1.1
cbl6_12 bl6_12 VSS 1.3f
rbl6_13 bl6_12 bl6_13 1.1
cbl6_13 bl6_13 VSS 1.3f
rbl6_14 bl6_13 bl6_14 1.1
cbl6_14 bl6_14 VSS 1.3f
rbl6_15 bl6_14 bl6_15 1.1
cbl6_15 bl6_15 VSS 1.3f
rblb6_0 BLB6 blb6_0 1.1
cblb6_0 blb6_0 VSS 1.3f
rblb6_1 blb6_0 blb6_1 1.1
cblb6_1 blb6_1 VSS 1.3f
rblb6_2 blb6_1 blb6_2 1.1
cblb6_2 blb6_2 VSS 1.3f
rblb6_3 blb6_2 blb6_3 1.1
cblb6_3 blb6_3 VSS 1.3f
rblb6_4 blb6_3 blb6_4 1.1
cblb6_4 blb6_4 VSS 1.3f
rblb6_5 blb6_4 blb6_5 1.1
cblb6_5 blb6_5 VSS 1.3f
rblb6_6 blb6_5 blb6_6 1.1
cblb6_6 blb6_6 VSS 1.3f
rblb6_7 blb6_6 blb6_7 1.1
cblb6_7 blb6_7 VSS 1.3f
rblb6_8 blb6_7 blb6_8 1.1
cblb6_8 blb6_8 VSS 1.3f
rblb6_9 blb6_8 blb6_9 1.1
cblb6_9 blb6_9 VSS 1.3f
rblb6_10 blb6_9 blb6_10 1.1
cblb6_10 blb6_10 VSS 1.3f
rblb6_11 blb6_10 blb6_11 1.1
cblb6_11 blb6_11 VSS 1.3f
rblb6_12 blb6_11 blb6_12 1.1
cblb6_12 blb6_12 VSS 1.3f
rblb6_13 blb6_12 blb6_13 1.1
cblb6_13 blb6_13 VSS 1.3f
rblb6_14 blb6_13 blb6_14 1.1
cblb6_14 blb6_14 VSS 1.3f
rblb6_15 blb6_14 blb6_15 1.1
cblb6_15 blb6_15 VSS 1.3f

* column 7
rbl7_0 BL7 bl7_0 1.1
cbl7_0 bl7_0 VSS 1.3f
rbl7_1 bl7_0 bl7_1 1.1
cbl7_1 bl7_1 VSS 1.3f
rbl7_2 bl7_1 bl7_2 1.1
cbl7_2 bl7_2 VSS 1.3f
rbl7_3 bl7_2 bl7_3 1.1
cbl7_3 bl7_3 VSS 1.3f
rbl7_4 bl7_3 bl7_4 1.1
cbl7_4 bl7_4 VSS 1.3f
rbl7_5 bl7_4 bl7_5 1.1
cbl7_5 bl7_5 VSS 1.3f
rbl7_6 bl7_5 bl7_6 1.1
cbl7_6 bl7_6 VSS 1.3f
rbl7_7 bl7_6 bl7_7 1.1
cbl7_7 bl7_7 VSS 1.3f
rbl7_8 bl7_7 bl7_8 1.1
cbl7_8 bl7_8 VSS 1.3f
rbl7_9 bl7_8 bl7_9 1.1
cbl7_9 bl7_9 VSS 1.3f
rbl7_10 bl7_9 bl7_10 1.1
cbl7_10 bl7_10 VSS 1.3f
rbl7_11 bl7_10 bl7_11 1.1
cbl7_11 bl7_11 VSS 1.3f
rbl7_12 bl7_11 bl7_12 1.1
cbl7_12 bl7_12 VSS 1.3f
rbl7_13 bl7_12 bl7_13 1.1
cbl7_13 bl7_13 VSS 1.3f
rbl7_14 bl7_13 bl7_14 1.1
cbl7_14 bl7_14 VSS 1.3f
rbl7_15 bl7_14 bl7_15 1.1
cbl7_15 bl7_15 VSS 1.3f
rblb7_0 BLB7 blb7_0 1.1
cblb7_0 blb7_0 VSS 1.3f
rblb7_1 blb7_0 blb7_1 1.1
cblb7_1 blb7_1 VSS 1.3f
rblb7_2 blb7_1 blb7_2 1.1
cblb7_2 blb7_2 VSS 1.3f
rblb7_3 blb7_2 blb7_3 1.1
cblb7_3 blb7_3 VSS 1.3f
rblb7_4 blb7_3 blb7_4 1.1
cblb7_4 blb7_4 VSS 1.3f
rblb7_5 blb7_4 blb7_5 1.1
cblb7_5 blb7_5 VSS 1.3f
rblb7_6 blb7_5 blb7_6 1.1
cblb7_6 blb7_6 VSS 1.3f
rblb7_7 blb7_6 blb7_7 1.1
cblb7_7 blb7_7 VSS 1.3f
rblb7_8 blb7_7 blb7_8 1.1
cblb7_8 blb7_8 VSS 1.3f
rblb7_9 blb7_8 blb7_9 1.1
cblb7_9 blb7_9 VSS 1.3f
rblb7_10 blb7_9 blb7_10 1.1
cblb7_10 blb7_10 VSS 1.3f
rblb7_11 blb7_10 blb7_11 1.1
cblb7_11 blb7_11 VSS 1.3f
rblb7_12 blb7_11 blb7_12 1.1
cblb7_12 blb7_12 VSS 1.3f
rblb7_13 blb7_12 blb7_13 1.1
cblb7_13 blb7_13 VSS 1.3f
rblb7_14 blb7_13 blb7_14 1.1
cblb7_14 blb7_14 VSS 1.3f
rblb7_15 blb7_14 blb7_15 1.1
cblb7_15 blb7_15 VSS 1.3f

* column 8
rbl8_0 BL8 bl8_0 1.1
cbl8_0 bl8_0 VSS 1.3f
rbl8_1 bl8_0 bl8_1 1.1
cbl8_1 bl8_1 VSS 1.3f
rbl8_2 bl8_1 bl8_2 1.1
cbl8_2 bl8_2 VSS 1.3f
rbl8_3 bl8_2 bl8_3 1.1
cbl8_3 bl8_3 VSS 1.3f
rbl8_4 bl8_3 bl8_4 1.1
cbl8_4 bl8_4 VSS 1.3f
rbl8_5 bl8_4 bl8_5 1.1
cbl8_5 bl8_5 VSS 1.3f
rbl8_6 bl8_5 bl8_6 1.1
cbl8_6 bl8_6 VSS 1.3f
rbl8_7 bl8_6 bl8_7 1.1
cbl8_7 bl8_7 VSS 1.3f
rbl8_8 bl8_7 bl8_8 1.1
cbl8_8 bl8_8 VSS 1.3f
rbl8_9 bl8_8 bl8_9 1.1
cbl8_9 bl8_9 VSS 1.3f
rbl8_10 bl8_9 bl8_10 1.1
cbl8_10 bl8_10 VSS 1.3f
rbl8_11 bl8_10 bl8_11 1.1
cbl8_11 bl8_11 VSS 1.3f
rbl8_12 bl8_11 bl8_12 1.1
cbl8_12 bl8_12 VSS 1.3f
rbl8_13 bl8_12 bl8_13 1.1
cbl8_13 bl8_13 VSS 1.3f
rbl8_14 bl8_13 bl8_14 1.1
cbl8_14 bl8_14 VSS 1.3f
rbl8_15 bl8_14 bl8_15 1.1
cbl8_15 bl8_15 VSS 1.3f
rblb8_0 BLB8 blb8_0 1.1
cblb8_0 blb8_0 VSS 1.3f
rblb8_1 blb8_0 blb8_1 1.1
cblb8_1 blb8_1 VSS 1.3f
rblb8_2 blb8_1 blb8_2 1.1
cblb8_2 blb8_2 VSS 1.3f
rblb8_3 blb8_2 blb8_3 1.1
cblb8_3 blb8_3 VSS 1.3f
rblb8_4 blb8_3 blb8_4 1.1
cblb8_4 blb8_4 VSS 1.3f
rblb8_5 blb8_4 blb8_5 1.1
cblb8_5 blb8_5 VSS 1.3f
rblb8_6 blb8_5 blb8_6 1.1
cblb8_6 blb8_6 VSS 1.3f
rblb8_7 blb8_6 blb8_7 1.1
cblb8_7 blb8_7 VSS 1.3f
rblb8_8 blb8_7 blb8_8 1.1
cblb8_8 blb8_8 VSS 1.3f
rblb8_9 blb8_8 blb8_9 1.1
cblb8_9 blb8_9 VSS 1.3f
rblb8_10 blb8_9 blb8_10 1.1
cblb8_10 blb8_10 VSS 1.3f
rblb8_11 blb8_10 blb8_11 1.1
cblb8_11 blb8_11 VSS 1.3f
rblb8_12 blb8_11 blb8_12 1.1
cblb8_12 blb8_12 VSS 1.3f
rblb8_13 blb8_12 blb8_13 1.1
cblb8_13 blb8_13 VSS 1.3f
rblb8_14 blb8_13 blb8_14 1.1
cblb8_14 blb8_14 VSS 1.3f
rblb8_15 blb8_14 blb8_15 1.1
cblb8_15 blb8_15 VSS 1.3f

* column 9
rbl9_0 BL9 bl9_0 1.1
cbl9_0 bl9_0 VSS 1.3f
rbl9_1 bl9_0 bl9_1 1.1
cbl9_1 bl9_1 VSS 1.3f
rbl9_2 bl9_1 bl9_2 1.1
cbl9_2 bl9_2 VSS 1.3f
rbl9_3 bl9_2 bl9_3 1.1
cbl9_3 bl9_3 VSS 1.3f
rbl9_4 bl9_3 bl9_4 1.1
cbl9_4 bl9_4 VSS 1.3f
rbl9_5 bl9_4 bl9_5 1.1
cbl9_5 bl9_5 VSS 1.3f
rbl9_6 bl9_5 bl9_6 1.1
cbl9_6 bl9_6 VSS 1.3f
rbl9_7 bl9_6 bl9_7 1.1
cbl9_7 bl9_7 VSS 1.3f
rbl9_8 bl9_7 bl9_8 1.1
cbl9_8 bl9_8 VSS 1.3f
rbl9_9 bl9_8 bl9_9 1.1
cbl9_9 bl9_9 VSS 1.3f
rbl9_10 bl9_9 bl9_10 1.1
cbl9_10 bl9_10 VSS 1.3f
rbl9_11 bl9_10 bl9_11 1.1
cbl9_11 bl9_11 VSS 1.3f
rbl9_12 bl9_11 bl9_12 1.1
cbl9_12 bl9_12 VSS 1.3f
rbl9_13 bl9_12 bl9_13 1.1
cbl9_13 bl9_13 VSS 1.3f
rbl9_14 bl9_13 bl9_14 1.1
cbl9_14 bl9_14 VSS 1.3f
rbl9_15 bl9_14 bl9_15 1.1
cbl9_15 bl9_15 VSS 1.3f
rblb9_0 BLB9 blb9_0 1.1
cblb9_0 blb9_0 VSS 1.3f
rblb9_1 blb9_0 blb9_1 1.1
cblb9_1 blb9_1 VSS 1.3f
rblb9_2 blb9_1 blb9_2 1.1
cblb9_2 blb9_2 VSS 1.3f
rblb9_3 blb9_2 blb9_3 1.1
cblb9_3 blb9_3 VSS 1.3f
rblb9_4 blb9_3 blb9_4 1.1
cblb9_4 blb9_4 VSS 1.3f
rblb9_5 blb9_4 blb9_5 1.1
cblb9_5 blb9_5 VSS 1.3f
rblb9_6 blb9_5 blb9_6 1.1
cblb9_6 blb9_6 VSS 1.3f
rblb9_7 blb9_6 blb9_7 1.1
cblb9_7 blb9_7 VSS 1.3f
rblb9_8 blb9_7 blb9_8 1.1
cblb9_8 blb9_8 VSS 1.3f
rblb9_9 blb9_8 blb9_9 1.1
cblb9_9 blb9_9 VSS 1.3f
rblb9_10 blb9_9 blb9_10 1.1
cblb9_10 blb9_10 VSS 1.3f
rblb9_11 blb9_10 blb9_11 1.1
cblb9_11 blb9_11 VSS 1.3f
rblb9_12 blb9_11 blb9_12 1.1
cblb9_12 blb9_12 VSS 1.3f
rblb9_13 blb9_12 blb9_13 1.1
cblb9_13 blb9_13 VSS 1.3f
rblb9_14 blb9_13 blb9_14 1.1
cblb9_14 blb9_14 VSS 1.3f
rblb9_15 blb9_14 blb9_15 1.1
cblb9_15 blb9_15 VSS 1.3f

* column 10
rbl10_0 BL10 bl10_0 1.1
cbl10_0 bl10_0 VSS 1.3f
rbl10_1 bl10_0 bl10_1 1.1
cbl10_1 bl10_1 VSS 1.3f
rbl10_2 bl10_1 bl10_2 1.1
cbl10_2 bl10_2 VSS 1.3f
rbl10_3 bl10_2 bl10_3 1.1
cbl10_3 bl10_3 VSS 1.3f
rbl10_4 bl10_3 bl10_4 1.1
cbl10_4 bl10_4 VSS 1.3f
rbl10_5 bl10_4 bl10_5 1.1
cbl10_5 bl10_5 VSS 1.3f
rbl10_6 bl10_5 bl10_6 1.1
cbl10_6 bl10_6 VSS 1.3f
rbl10_7 bl10_6 bl10_7 1.1
cbl10_7 bl10_7 VSS 1.3f
rbl10_8 bl10_7 bl10_8 1.1
cbl10_8 bl10_8 VSS 1.3f
rbl10_9 bl10_8 bl10_9 1.1
cbl10_9 bl10_9 VSS 1.3f
rbl10_10 bl10_9 bl10_10 1.1
cbl10_10 bl10_10 VSS 1.3f
rbl10_11 bl10_10 bl10_11 1.1
cbl10_11 bl10_11 VSS 1.3f
rbl10_12 bl10_11 bl10_12 1.1
cbl10_12 bl10_12 VSS 1.3f
rbl10_13 bl10_12 bl10_13 1.1
cbl10_13 bl10_13 VSS 1.3f
rbl10_14 bl10_13 bl10_14 1.1
cbl10_14 bl10_14 VSS 1.3f
rbl10_15 bl10_14 bl10_15 1.1
cbl10_15 bl10_15 VSS 1.3f
rblb10_0 BLB10 blb10_0 1.1
cblb10_0 blb10_0 VSS 1.3f
rblb10_1 blb10_0 blb10_1 1.1
cblb10_1 blb10_1 VSS 1.3f
rblb10_2 blb10_1 blb10_2 1.1
cblb10_2 blb10_2 VSS 1.3f
rblb10_3 blb10_2 blb10_3 1.1
cblb10_3 blb10_3 VSS 1.3f
rblb10_4 blb10_3 blb10_4 1.1
cblb10_4 blb10_4 VSS 1.3f
rblb10_5 blb10_4 blb10_5 1.1
cblb10_5 blb10_5 VSS 1.3f
rblb10_6 blb10_5 blb10_6 1.1
cblb10_6 blb10_6 VSS 1.3f
rblb10_7 blb10_6 blb10_7 1.1
cblb10_7 blb10_7 VSS 1.3f
rblb10_8 blb10_7 blb10_8 1.1
cblb10_8 blb10_8 VSS 1.3f
rblb10_9 blb10_8 blb10_9 1.1
cblb10_9 blb10_9 VSS 1.3f
rblb10_10 blb10_9 blb10_10 1.1
cblb10_10 blb10_10 VSS 1.3f
rblb10_11 blb10_10 blb10_11 1.1
cblb10_11 blb10_11 VSS 1.3f
rblb10_12 blb10_11 blb10_12 1.1
cblb10_12 blb10_12 VSS 1.3f
rblb10_13 blb10_12 blb10_13 1.1
cblb10_13 blb10_13 VSS 1.3f
rblb10_14 blb10_13 blb10_14 1.1
cblb10_14 blb10_14 VSS 1.3f
rblb10_15 blb10_14 blb10_15 1.1
cblb10_15 blb10_15 VSS 1.3f

* column 11
rbl11_0 BL11 bl11_0 1.1
cbl11_0 bl11_0 VSS 1.3f
rbl11_1 bl11_0 bl11_1 1.1
cbl11_1 bl11_1 VSS 1.3f
rbl11_2 bl11_1 bl11_2 1.1
cbl11_2 bl11_2 VSS 1.3f
rbl11_3 bl11_2 bl11_3 1.1
cbl11_3 bl11_3 VSS 1.3f
rbl11_4 bl11_3 bl11_4 1.1
cbl11_4 bl11_4 VSS 1.3f
rbl11_5 bl11_4 bl11_5 1.1
cbl11_5 bl11_5 VSS 1.3f
rbl11_6 bl11_5 bl11_6 1.1
cbl11_6 bl11_6 VSS 1.3f
rbl11_7 bl11_6 bl11_7 1.1
cbl11_7 bl11_7 VSS 1.3f
rbl11_8 bl11_7 bl11_8 1.1
cbl11_8 bl11_8 VSS 1.3f
rbl11_9 bl11_8 bl11_9 1.1
cbl11_9 bl11_9 VSS 1.3f
rbl11_10 bl11_9 bl11_10 1.1
cbl11_10 bl11_10 VSS 1.3f
rbl11_11 bl11_10 bl11_11 1.1
cbl11_11 bl11_11 VSS 1.3f
rbl11_12 bl11_11 bl11_12 1.1
cbl11_12 bl11_12 VSS 1.3f
rbl11_13 bl11_12 bl11_13 1.1
cbl11_13 bl11_13 VSS 1.3f
rbl11_14 bl11_13 bl11_14 1.1
cbl11_14 bl11_14 VSS 1.3f
rbl11_15 bl11_14 bl11_15 1.1
cbl11_15 bl11_15 VSS 1.3f
rblb11_0 BLB11 blb11_0 1.1
cblb11_0 blb11_0 VSS 1.3f
rblb11_1 blb11_0 blb11_1 1.1
cblb11_1 blb11_1 VSS 1.3f
rblb11_2 blb11_1 blb11_2 1.1
cblb11_2 blb11_2 VSS 1.3f
rblb11_3 blb11_2 blb11_3 1.1
cblb11_3 blb11_3 VSS 1.3f
rblb11_4 blb11_3 blb11_4 1.1
cblb11_4 blb11_4 VSS 1.3f
rblb11_5 blb11_4 blb11_5 1.1
cblb11_5 blb11_5 VSS 1.3f
rblb11_6 blb11_5 blb11_6 1.1
cblb11_6 blb11_6 VSS 1.3f
rblb11_7 blb11_6 blb11_7 1.1
cblb11_7 blb11_7 VSS 1.3f
rblb11_8 blb11_7 blb11_8 1.1
cblb11_8 blb11_8 VSS 1.3f
rblb11_9 blb11_8 blb11_9 1.1
cblb11_9 blb11_9 VSS 1.3f
rblb11_10 blb11_9 blb11_10 1.1
cblb11_10 blb11_10 VSS 1.3f
rblb11_11 blb11_10 blb11_11 1.1
cblb11_11 blb11_11 VSS 1.3f
rblb11_12 blb11_11 blb11_12 1.1
cblb11_12 blb11_12 VSS 1.3f
rblb11_13 blb11_12 blb11_13 1.1
cblb11_13 blb11_13 VSS 1.3f
rblb11_14 blb11_13 blb11_14 1.1
cblb11_14 blb11_14 VSS 1.3f
rblb11_15 blb11_14 blb11_15 1.1
cblb11_15 blb11_15 VSS 1.3f

* column 12
rbl12_0 BL12 bl12_0 1.1
cbl12_0 bl12_0 VSS 1.3f
rbl12_1 bl12_0 bl12_1 1.1
cbl12_1 bl12_1 VSS 1.3f
rbl12_2 bl12_1 bl12_2 1.1
cbl12_2 bl12_2 VSS 1.3f
rbl12_3 bl12_2 bl12_3 1.1
cbl12_3 bl12_3 VSS 1.3f
rbl12_4 bl12_3 bl12_4 1.1
cbl12_4 bl12_4 VSS 1.3f
rbl12_5 bl12_4 bl12_5 1.1
cbl12_5 bl12_5 VSS 1.3f
rbl12_6 bl12_5 bl12_6 1.1
cbl12_6 bl12_6 VSS 1.3f
rbl12_7 bl12_6 bl12_7 1.1
cbl12_7 bl12_7 VSS 1.3f
rbl12_8 bl12_7 bl12_8 1.1
cbl12_8 bl12_8 VSS 1.3f
rbl12_9 bl12_8 bl12_9 1.1
cbl12_9 bl12_9 VSS 1.3f
rbl12_10 bl12_9 bl12_10 1.1
cbl12_10 bl12_10 VSS 1.3f
rbl12_11 bl12_10 bl12_11 1.1
cbl12_11 bl12_11 VSS 1.3f
rbl12_12 bl12_11 bl12_12 1.1
cbl12_12 bl12_12 VSS 1.3f
rbl12_13 bl12_12 bl12_13 1.1
cbl12_13 bl12_13 VSS 1.3f
rbl12_14 bl12_13 bl12_14 1.1
cbl12_14 bl12_14 VSS 1.3f
rbl12_15 bl12_14 bl12_15 1.1
cbl12_15 bl12_15 VSS 1.3f
rblb12_0 BLB12 blb12_0 1.1
cblb12_0 blb12_0 VSS 1.3f
rblb12_1 blb12_0 blb12_1 1.1
cblb12_1 blb12_1 VSS 1.3f
rblb12_2 blb12_1 blb12_2 1.1
cblb12_2 blb12_2 VSS 1.3f
rblb12_3 blb12_2 blb12_3 1.1
cblb12_3 blb12_3 VSS 1.3f
rblb12_4 blb12_3 blb12_4 1.1
cblb12_4 blb12_4 VSS 1.3f
rblb12_5 blb12_4 blb12_5 1.1
cblb12_5 blb12_5 VSS 1.3f
rblb12_6 blb12_5 blb12_6 1.1
cblb12_6 blb12_6 VSS 1.3f
rblb12_7 blb12_6 blb12_7 1.1
cblb12_7 blb12_7 VSS 1.3f
rblb12_8 blb12_7 blb12_8 1.1
cblb12_8 blb12_8 VSS 1.3f
rblb12_9 blb12_8 blb12_9 1.1
cblb12_9 blb12_9 VSS 1.3f
rblb12_10 blb12_9 blb12_10 1.1
cblb12_10 blb12_10 VSS 1.3f
rblb12_11 blb12_10 blb12_11 1.1
cblb12_11 blb12_11 VSS 1.3f
rblb12_12 blb12_11 blb12_12 1.1
cblb12_12 blb12_12 VSS 1.3f
rblb12_13 blb12_12 blb12_13 1.1
cblb12_13 blb12_13 VSS 1.3f
rblb12_14 blb12_13 blb12_14 1.1
cblb12_14 blb12_14 VSS 1.3f
rblb12_15 blb12_14 blb12_15 1.1
cblb12_15 blb12_15 VSS 1.3f

* column 13
rbl13_0 BL13 bl13_0 1.1
cbl13_0 bl13_0 VSS 1.3f
rbl13_1 bl13_0 bl13_1 1.1
cbl13_1 bl13_1 VSS 1.3f
rbl13_2 bl13_1 bl13_2 1.1
cbl13_2 bl13_2 VSS 1.3f
rbl13_3 bl13_2 bl13_3 1.1
cbl13_3 bl13_3 VSS 1.3f
rbl13_4 bl13_3 bl13_4 1.1
cbl13_4 bl13_4 VSS 1.3f
rbl13_5 bl13_4 bl13_5 1.1
cbl13_5 bl13_5 VSS 1.3f
rbl13_6 bl13_5 bl13_6 1.1
cbl13_6 bl13_6 VSS 1.3f
rbl13_7 bl13_6 bl13_7 1.1
cbl13_7 bl13_7 VSS 1.3f
rbl13_8 bl13_7 bl13_8 1.1
cbl13_8 bl13_8 VSS 1.3f
rbl13_9 bl13_8 bl13_9 1.1
cbl13_9 bl13_9 VSS 1.3f
rbl13_10 bl13_9 bl13_10 1.1
cbl13_10 bl13_10 VSS 1.3f
rbl13_11 bl13_10 bl13_11 1.1
cbl13_11 bl13_11 VSS 1.3f
rbl13_12 bl13_11 bl13_12 1.1
cbl13_12 bl13_12 VSS 1.3f
rbl13_13 bl13_12 bl13_13 1.1
cbl13_13 bl13_13 VSS 1.3f
rbl13_14 bl13_13 bl13_14 1.1
cbl13_14 bl13_14 VSS 1.3f
rbl13_15 bl13_14 bl13_15 1.1
cbl13_15 bl13_15 VSS 1.3f
rblb13_0 BLB13 blb13_0 1.1
cblb13_0 blb13_0 VSS 1.3f
rblb13_1 blb13_0 blb13_1 1.1
cblb13_1 blb13_1 VSS 1.3f
rblb13_2 blb13_1 blb13_2 1.1
cblb13_2 blb13_2 VSS 1.3f
rblb13_3 blb13_2 blb13_3 1.1
cblb13_3 blb13_3 VSS 1.3f
rblb13_4 blb13_3 blb13_4 1.1
cblb13_4 blb13_4 VSS 1.3f
rblb13_5 blb13_4 blb13_5 1.1
cblb13_5 blb13_5 VSS 1.3f
rblb13_6 blb13_5 blb13_6 1.1
cblb13_6 blb13_6 VSS 1.3f
rblb13_7 blb13_6 blb13_7 1.1
cblb13_7 blb13_7 VSS 1.3f
rblb13_8 blb13_7 blb13_8 1.1
cblb13_8 blb13_8 VSS 1.3f
rblb13_9 blb13_8 blb13_9 1.1
cblb13_9 blb13_9 VSS 1.3f
rblb13_10 blb13_9 blb13_10 1.1
cblb13_10 blb13_10 VSS 1.3f
rblb13_11 blb13_10 blb13_11 1.1
cblb13_11 blb13_11 VSS 1.3f
rblb13_12 blb13_11 blb13_12 1.1
cblb13_12 blb13_12 VSS 1.3f
rblb13_13 blb13_12 blb13_13 1.1
cblb13_13 blb13_13 VSS 1.3f
rblb13_14 blb13_13 blb13_14 1.1
cblb13_14 blb13_14 VSS 1.3f
rblb13_15 blb13_14 blb13_15 1.1
cblb13_15 blb13_15 VSS 1.3f

* column 14
rbl14_0 BL14 bl14_0 1.1
cbl14_0 bl14_0 VSS 1.3f
rbl14_1 bl14_0 bl14_1 1.1
cbl14_1 bl14_1 VSS 1.3f
rbl14_2 bl14_1 bl14_2 1.1
cbl14_2 bl14_2 VSS 1.3f
rbl14_3 bl14_2 bl14_3 1.1
cbl14_3 bl14_3 VSS 1.3f
rbl14_4 bl14_3 bl14_4 1.1
cbl14_4 bl14_4 VSS 1.3f
rbl14_5 bl14_4 bl14_5 1.1
cbl14_5 bl14_5 VSS 1.3f
rbl14_6 bl14_5 bl14_6 1.1
cbl14_6 bl14_6 VSS 1.3f
rbl14_7 bl14_6 bl14_7 1.1
cbl14_7 bl14_7 VSS 1.3f
rbl14_8 bl14_7 bl14_8 1.1
cbl14_8 bl14_8 VSS 1.3f
rbl14_9 bl14_8 bl14_9 1.1
cbl14_9 bl14_9 VSS 1.3f
rbl14_10 bl14_9 bl14_10 1.1
cbl14_10 bl14_10 VSS 1.3f
rbl14_11 bl14_10 bl14_11 1.1
cbl14_11 bl14_11 VSS 1.3f
rbl14_12 bl14_11 bl14_12 1.1
cbl14_12 bl14_12 VSS 1.3f
rbl14_13 bl14_12 bl14_13 1.1
cbl14_13 bl14_13 VSS 1.3f
rbl14_14 bl14_13 bl14_14 1.1
cbl14_14 bl14_14 VSS 1.3f
rbl14_15 bl14_14 bl14_15 1.1
cbl14_15 bl14_15 VSS 1.3f
rblb14_0 BLB14 blb14_0 1.1
cblb14_0 blb14_0 VSS 1.3f
rblb14_1 blb14_0 blb14_1 1.1
cblb14_1 blb14_1 VSS 1.3f
rblb14_2 blb14_1 blb14_2 1.1
cblb14_2 blb14_2 VSS 1.3f
rblb14_3 blb14_2 blb14_3 1.1
cblb14_3 blb14_3 VSS 1.3f
rblb14_4 blb14_3 blb14_4 1.1
cblb14_4 blb14_4 VSS 1.3f
rblb14_5 blb14_4 blb14_5 1.1
cblb14_5 blb14_5 VSS 1.3f
rblb14_6 blb14_5 blb14_6 1.1
cblb14_6 blb14_6 VSS 1.3f
rblb14_7 blb14_6 blb14_7 1.1
cblb14_7 blb14_7 VSS 1.3f
rblb14_8 blb14_7 blb14_8 1.1
cblb14_8 blb14_8 VSS 1.3f
rblb14_9 blb14_8 blb14_9 1.1
cblb14_9 blb14_9 VSS 1.3f
rblb14_10 blb14_9 blb14_10 1.1
cblb14_10 blb14_10 VSS 1.3f
rblb14_11 blb14_10 blb14_11 1.1
cblb14_11 blb14_11 VSS 1.3f
rblb14_12 blb14_11 blb14_12 1.1
cblb14_12 blb14_12 VSS 1.3f
rblb14_13 blb14_12 blb14_13 1.1
cblb14_13 blb14_13 VSS 1.3f
rblb14_14 blb14_13 blb14_14 1.1
cblb14_14 blb14_14 VSS 1.3f
rblb14_15 blb14_14 blb14_15 1.1
cblb14_15 blb14_15 VSS 1.3f

* column 15
rbl15_0 BL15 bl15_0 1.1
cbl15_0 bl15_0 VSS 1.3f
rbl15_1 bl15_0 bl15_1 1.1
cbl15_1 bl15_1 VSS 1.3f
rbl15_2 bl15_1 bl15_2 1.1
cbl15_2 bl15_2 VSS 1.3f
rbl15_3 bl15_2 bl15_3 1.1
cbl15_3 bl15_3 VSS 1.3f
rbl15_4 bl15_3 bl15_4 1.1
cbl15_4 bl15_4 VSS 1.3f
rbl15_5 bl15_4 bl15_5 1.1
cbl15_5 bl15_5 VSS 1.3f
rbl15_6 bl15_5 bl15_6 1.1
cbl15_6 bl15_6 VSS 1.3f
rbl15_7 bl15_6 bl15_7 1.1
cbl15_7 bl15_7 VSS 1.3f
rbl15_8 bl15_7 bl15_8 1.1
cbl15_8 bl15_8 VSS 1.3f
rbl15_9 bl15_8 bl15_9 1.1
cbl15_9 bl15_9 VSS 1.3f
rbl15_10 bl15_9 bl15_10 1.1
cbl15_10 bl15_10 VSS 1.3f
rbl15_11 bl15_10 bl15_11 1.1
cbl15_11 bl15_11 VSS 1.3f
rbl15_12 bl15_11 bl15_12 1.1
cbl15_12 bl15_12 VSS 1.3f
rbl15_13 bl15_12 bl15_13 1.1
cbl15_13 bl15_13 VSS 1.3f
rbl15_14 bl15_13 bl15_14 1.1
cbl15_14 bl15_14 VSS 1.3f
rbl15_15 bl15_14 bl15_15 1.1
cbl15_15 bl15_15 VSS 1.3f
rblb15_0 BLB15 blb15_0 1.1
cblb15_0 blb15_0 VSS 1.3f
rblb15_1 blb15_0 blb15_1 1.1
cblb15_1 blb15_1 VSS 1.3f
rblb15_2 blb15_1 blb15_2 1.1
cblb15_2 blb15_2 VSS 1.3f
rblb15_3 blb15_2 blb15_3 1.1
cblb15_3 blb15_3 VSS 1.3f
rblb15_4 blb15_3 blb15_4 1.1
cblb15_4 blb15_4 VSS 1.3f
rblb15_5 blb15_4 blb15_5 1.1
cblb15_5 blb15_5 VSS 1.3f
rblb15_6 blb15_5 blb15_6 1.1
cblb15_6 blb15_6 VSS 1.3f
rblb15_7 blb15_6 blb15_7 1.1
cblb15_7 blb15_7 VSS 1.3f
rblb15_8 blb15_7 blb15_8 1.1
cblb15_8 blb15_8 VSS 1.3f
rblb15_9 blb15_8 blb15_9 1.1
cblb15_9 blb15_9 VSS 1.3f
rblb15_10 blb15_9 blb15_10 1.1
cblb15_10 blb15_10 VSS 1.3f
rblb15_11 blb15_10 blb15_11 1.1
cblb15_11 blb15_11 VSS 1.3f
rblb15_12 blb15_11 blb15_12 1.1
cblb15_12 blb15_12 VSS 1.3f
rblb15_13 blb15_12 blb15_13 1.1
cblb15_13 blb15_13 VSS 1.3f
rblb15_14 blb15_13 blb15_14 1.1
cblb15_14 blb15_14 VSS 1.3f
rblb15_15 blb15_14 blb15_15 1.1
cblb15_15 blb15_15 VSS 1.3f

xr0 bl0_0 bl1_0 bl2_0 bl3_0 bl4_0 bl5_0 bl6_0 bl7_0 bl8_0 bl9_0 bl10_0 bl11_0 bl12_0 bl13_0 bl14_0 bl15_0
+ blb0_0 blb1_0 blb2_0 blb3_0 blb4_0 blb5_0 blb6_0 blb7_0 blb8_0 blb9_0 blb10_0 blb11_0 blb12_0 blb13_0 blb14_0 blb15_0
+ WL0 SL0 VDD VSS sram_row

xr1 bl0_1 bl1_1 bl2_1 bl3_1 bl4_1 bl5_1 bl6_1 bl7_1 bl8_1 bl9_1 bl10_1 bl11_1 bl12_1 bl13_1 bl14_1 bl15_1
+ blb0_1 blb1_1 blb2_1 blb3_1 blb4_1 blb5_1 blb6_1 blb7_1 blb8_1 blb9_1 blb10_1 blb11_1 blb12_1 blb13_1 blb14_1 blb15_1
+ WL1 SL1 VDD VSS sram_row

xr2 bl0_2 bl1_2 bl2_2 bl3_2 bl4_2 bl5_2 bl6_2 bl7_2 bl8_2 bl9_2 bl10_2 bl11_2 bl12_2 bl13_2 bl14_2 bl15_2
+ blb0_2 blb1_2 blb2_2 blb3_2 blb4_2 blb5_2 blb6_2 blb7_2 blb8_2 blb9_2 blb10_2 blb11_2 blb12_2 blb13_2 blb14_2 blb15_2
+ WL2 SL2 VDD VSS sram_row

xr3 bl0_3 bl1_3 bl2_3 bl3_3 bl4_3 bl5_3 bl6_3 bl7_3 bl8_3 bl9_3 bl10_3 bl11_3 bl12_3 bl13_3 bl14_3 bl15_3
+ blb0_3 blb1_3 blb2_3 blb3_3 blb4_3 blb5_3 blb6_3 blb7_3 blb8_3 blb9_3 blb10_3 blb11_3 blb12_3 blb13_3 blb14_3 blb15_3
+ WL3 SL3 VDD VSS sram_row

xr4 bl0_4 bl1_4 bl2_4 bl3_4 bl4_4 bl5_4 bl6_4 bl7_4 bl8_4 bl9_4 bl10_4 bl11_4 bl12_4 bl13_4 bl14_4 bl15_4
+ blb0_4 blb1_4 blb2_4 blb3_4 blb4_4 blb5_4 blb6_4 blb7_4 blb8_4 blb9_4 blb10_4 blb11_4 blb12_4 blb13_4 blb14_4 blb15_4
+ WL4 SL4 VDD VSS sram_row

xr5 bl0_5 bl1_5 bl2_5 bl3_5 bl4_5 bl5_5 bl6_5 bl7_5 bl8_5 bl9_5 bl10_5 bl11_5 bl12_5 bl13_5 bl14_5 bl15_5
+ blb0_5 blb1_5 blb2_5 blb3_5 blb4_5 blb5_5 blb6_5 blb7_5 blb8_5 blb9_5 blb10_5 blb11_5 blb12_5 blb13_5 blb14_5 blb15_5
+ WL5 SL5 VDD VSS sram_row

xr6 bl0_6 bl1_6 bl2_6 bl3_6 bl4_6 bl5_6 bl6_6 bl7_6 bl8_6 bl9_6 bl10_6 bl11_6 bl12_6 bl13_6 bl14_6 bl15_6
+ blb0_6 blb1_6 blb2_6 blb3_6 blb4_6 blb5_6 blb6_6 blb7_6 blb8_6 blb9_6 blb10_6 blb11_6 blb12_6 blb13_6 blb14_6 blb15_6
+ WL6 SL6 VDD VSS sram_row

xr7 bl0_7 bl1_7 bl2_7 bl3_7 bl4_7 bl5_7 bl6_7 bl7_7 bl8_7 bl9_7 bl10_7 bl11_7 bl12_7 bl13_7 bl14_7 bl15_7
+ blb0_7 blb1_7 blb2_7 blb3_7 blb4_7 blb5_7 blb6_7 blb7_7 blb8_7 blb9_7 blb10_7 blb11_7 blb12_7 blb13_7 blb14_7 blb15_7
+ WL7 SL7 VDD VSS sram_row

xr8 bl0_8 bl1_8 bl2_8 bl3_8 bl4_8 bl5_8 bl6_8 bl7_8 bl8_8 bl9_8 bl10_8 bl11_8 bl12_8 bl13_8 bl14_8 bl15_8
+ blb0_8 blb1_8 blb2_8 blb3_8 blb4_8 blb5_8 blb6_8 blb7_8 blb8_8 blb9_8 blb10_8 blb11_8 blb12_8 blb13_8 blb14_8 blb15_8
+ WL8 SL8 VDD VSS sram_row

xr9 bl0_9 bl1_9 bl2_9 bl3_9 bl4_9 bl5_9 bl6_9 bl7_9 bl8_9 bl9_9 bl10_9 bl11_9 bl12_9 bl13_9 bl14_9 bl15_9
+ blb0_9 blb1_9 blb2_9 blb3_9 blb4_9 blb5_9 blb6_9 blb7_9 blb8_9 blb9_9 blb10_9 blb11_9 blb12_9 blb13_9 blb14_9 blb15_9
+ WL9 SL9 VDD VSS sram_row

xr10 bl0_10 bl1_10 bl2_10 bl3_10 bl4_10 bl5_10 bl6_10 bl7_10 bl8_10 bl9_10 bl10_10 bl11_10 bl12_10 bl13_10 bl14_10 bl15_10
+ blb0_10 blb1_10 blb2_10 blb3_10 blb4_10 blb5_10 blb6_10 blb7_10 blb8_10 blb9_10 blb10_10 blb11_10 blb12_10 blb13_10 blb14_10 blb15_10
+ WL10 SL10 VDD VSS sram_row

xr11 bl0_11 bl1_11 bl2_11 bl3_11 bl4_11 bl5_11 bl6_11 bl7_11 bl8_11 bl9_11 bl10_11 bl11_11 bl12_11 bl13_11 bl14_11 bl15_11
+ blb0_11 blb1_11 blb2_11 blb3_11 blb4_11 blb5_11 blb6_11 blb7_11 blb8_11 blb9_11 blb10_11 blb11_11 blb12_11 blb13_11 blb14_11 blb15_11
+ WL11 SL11 VDD VSS sram_row

xr12 bl0_12 bl1_12 bl2_12 bl3_12 bl4_12 bl5_12 bl6_12 bl7_12 bl8_12 bl9_12 bl10_12 bl11_12 bl12_12 bl13_12 bl14_12 bl15_12
+ blb0_12 blb1_12 blb2_12 blb3_12 blb4_12 blb5_12 blb6_12 blb7_12 blb8_12 blb9_12 blb10_12 blb11_12 blb12_12 blb13_12 blb14_12 blb15_12
+ WL12 SL12 VDD VSS sram_row

xr13 bl0_13 bl1_13 bl2_13 bl3_13 bl4_13 bl5_13 bl6_13 bl7_13 bl8_13 bl9_13 bl10_13 bl11_13 bl12_13 bl13_13 bl14_13 bl15_13
+ blb0_13 blb1_13 blb2_13 blb3_13 blb4_13 blb5_13 blb6_13 blb7_13 blb8_13 blb9_13 blb10_13 blb11_13 blb12_13 blb13_13 blb14_13 blb15_13
+ WL13 SL13 VDD VSS sram_row

xr14 bl0_14 bl1_14 bl2_14 bl3_14 bl4_14 bl5_14 bl6_14 bl7_14 bl8_14 bl9_14 bl10_14 bl11_14 bl12_14 bl13_14 bl14_14 bl15_14
+ blb0_14 blb1_14 blb2_14 blb3_14 blb4_14 blb5_14 blb6_14 blb7_14 blb8_14 blb9_14 blb10_14 blb11_14 blb12_14 blb13_14 blb14_14 blb15_14
+ WL14 SL14 VDD VSS sram_row

xr15 bl0_15 bl1_15 bl2_15 bl3_15 bl4_15 bl5_15 bl6_15 bl7_15 bl8_15 bl9_15 bl10_15 bl11_15 bl12_15 bl13_15 bl14_15 bl15_15
+ blb0_15 blb1_15 blb2_15 blb3_15 blb4_15 blb5_15 blb6_15 blb7_15 blb8_15 blb9_15 blb10_15 blb11_15 blb12_15 blb13_15 blb14_15 blb15_15
+ WL15 SL15 VDD VSS sram_row

.ends sram_array
