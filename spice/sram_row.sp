* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py; edit that script, not this file.

* The cells are drawn and simulated as extracted, with their own wire
* capacitance. Only the resistance of the row's lines is added here, from the
* drawn widths: word line 2.45 ohm a cell after a 13.6 ohm entry, source line
* 0.19 ohm a cell with a 9.1 ohm tap to each cell and 4.5 ohm to the footer,
* and the footer's source 6.5 ohm from the VSS spine.

.subckt sram_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL SL VDD VSS

* footer and clamp
xf src SL vss_ft row_footer
rft vss_ft VSS 6.5

* word line
rwl_in WL wl_in 13.6
cwl_in wl_in VSS 1.2f
rwl0 wl_in wl0 2.45
rwl1 wl0 wl1 2.45
rwl2 wl1 wl2 2.45
rwl3 wl2 wl3 2.45
rwl4 wl3 wl4 2.45
rwl5 wl4 wl5 2.45
rwl6 wl5 wl6 2.45
rwl7 wl6 wl7 2.45
rwl8 wl7 wl8 2.45
rwl9 wl8 wl9 2.45
rwl10 wl9 wl10 2.45
rwl11 wl10 wl11 2.45
rwl12 wl11 wl12 2.45
rwl13 wl12 wl13 2.45
rwl14 wl13 wl14 2.45
rwl15 wl14 wl15 2.45

* source line, src at the footer
rsl0 src src_l0 4.5
csl_dummy src_l0 VSS 1.5f
rsl1 src_l0 src_l1 0.19
rsl2 src_l1 src_l2 0.19
rsl3 src_l2 src_l3 0.19
rsl4 src_l3 src_l4 0.19
rsl5 src_l4 src_l5 0.19
rsl6 src_l5 src_l6 0.19
rsl7 src_l6 src_l7 0.19
rsl8 src_l7 src_l8 0.19
rsl9 src_l8 src_l9 0.19
rsl10 src_l9 src_l10 0.19
rsl11 src_l10 src_l11 0.19
rsl12 src_l11 src_l12 0.19
rsl13 src_l12 src_l13 0.19
rsl14 src_l13 src_l14 0.19
rsl15 src_l14 src_l15 0.19

* VSS line
rvl0 VSS vss0 1.8
rvl1 vss0 vss1 1.8
rvl2 vss1 vss2 1.8
rvl3 vss2 vss3 1.8
rvl4 vss3 vss4 1.8
rvl5 vss4 vss5 1.8
rvl6 vss5 vss6 1.8
rvl7 vss6 vss7 1.8
rvl8 vss7 vss8 1.8
rvl9 vss8 vss9 1.8
rvl10 vss9 vss10 1.8
rvl11 vss10 vss11 1.8
rvl12 vss11 vss12 1.8
rvl13 vss12 vss13 1.8
rvl14 vss13 vss14 1.8
rvl15 vss14 vss15 1.8

* cells, xc0 beside the footer
rbl0 BL0 bl_c0 35
rblb0 BLB0 blb_c0 35
rsc0 src_l0 src_c0 9.1
xc0 bl_c0 blb_c0 wl0 src_c0 VDD vss0 sram_cell

rbl1 BL1 bl_c1 35
rblb1 BLB1 blb_c1 35
rsc1 src_l1 src_c1 9.1
xc1 bl_c1 blb_c1 wl1 src_c1 VDD vss1 sram_cell

rbl2 BL2 bl_c2 35
rblb2 BLB2 blb_c2 35
rsc2 src_l2 src_c2 9.1
xc2 bl_c2 blb_c2 wl2 src_c2 VDD vss2 sram_cell

rbl3 BL3 bl_c3 35
rblb3 BLB3 blb_c3 35
rsc3 src_l3 src_c3 9.1
xc3 bl_c3 blb_c3 wl3 src_c3 VDD vss3 sram_cell

rbl4 BL4 bl_c4 35
rblb4 BLB4 blb_c4 35
rsc4 src_l4 src_c4 9.1
xc4 bl_c4 blb_c4 wl4 src_c4 VDD vss4 sram_cell

rbl5 BL5 bl_c5 35
rblb5 BLB5 blb_c5 35
rsc5 src_l5 src_c5 9.1
xc5 bl_c5 blb_c5 wl5 src_c5 VDD vss5 sram_cell

rbl6 BL6 bl_c6 35
rblb6 BLB6 blb_c6 35
rsc6 src_l6 src_c6 9.1
xc6 bl_c6 blb_c6 wl6 src_c6 VDD vss6 sram_cell

rbl7 BL7 bl_c7 35
rblb7 BLB7 blb_c7 35
rsc7 src_l7 src_c7 9.1
xc7 bl_c7 blb_c7 wl7 src_c7 VDD vss7 sram_cell

rbl8 BL8 bl_c8 35
rblb8 BLB8 blb_c8 35
rsc8 src_l8 src_c8 9.1
xc8 bl_c8 blb_c8 wl8 src_c8 VDD vss8 sram_cell

rbl9 BL9 bl_c9 35
rblb9 BLB9 blb_c9 35
rsc9 src_l9 src_c9 9.1
xc9 bl_c9 blb_c9 wl9 src_c9 VDD vss9 sram_cell

rbl10 BL10 bl_c10 35
rblb10 BLB10 blb_c10 35
rsc10 src_l10 src_c10 9.1
xc10 bl_c10 blb_c10 wl10 src_c10 VDD vss10 sram_cell

rbl11 BL11 bl_c11 35
rblb11 BLB11 blb_c11 35
rsc11 src_l11 src_c11 9.1
xc11 bl_c11 blb_c11 wl11 src_c11 VDD vss11 sram_cell

rbl12 BL12 bl_c12 35
rblb12 BLB12 blb_c12 35
rsc12 src_l12 src_c12 9.1
xc12 bl_c12 blb_c12 wl12 src_c12 VDD vss12 sram_cell

rbl13 BL13 bl_c13 35
rblb13 BLB13 blb_c13 35
rsc13 src_l13 src_c13 9.1
xc13 bl_c13 blb_c13 wl13 src_c13 VDD vss13 sram_cell

rbl14 BL14 bl_c14 35
rblb14 BLB14 blb_c14 35
rsc14 src_l14 src_c14 9.1
xc14 bl_c14 blb_c14 wl14 src_c14 VDD vss14 sram_cell

rbl15 BL15 bl_c15 35
rblb15 BLB15 blb_c15 35
rsc15 src_l15 src_far 9.1
xc15 bl_c15 blb_c15 wl15 src_far VDD vss15 sram_cell

.ends sram_row
