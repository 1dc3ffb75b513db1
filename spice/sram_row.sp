* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py; edit that script, not this file.

* Wire estimates for a 40 um row at a 2.5 um cell pitch. WL, SRC and the row's
* VSS run on Metal3, 0.2 um wide at 0.21 um spacing: 0.088 ohm/sq gives 1.1 ohm
* a cell (17.6 ohm end to end), and the kit's Magic extraction rules give about
* 0.53 fF/um with both neighbours, 1.3 fF a cell. Each cell reaches SRC through
* Cont, Via1 and Via2 (35 ohm) and its bitlines through Cont and Via1 (26 ohm).
* The footer source reaches VSS through four Via1-Via2 stacks (4.5 ohm).

.subckt sram_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL SL VDD VSS

* footer and clamp
xf src SL vss_ft row_footer
rft vss_ft VSS 4.5

* word line
rwl0 WL wl0 1.1
rwl1 wl0 wl1 1.1
rwl2 wl1 wl2 1.1
rwl3 wl2 wl3 1.1
rwl4 wl3 wl4 1.1
rwl5 wl4 wl5 1.1
rwl6 wl5 wl6 1.1
rwl7 wl6 wl7 1.1
rwl8 wl7 wl8 1.1
rwl9 wl8 wl9 1.1
rwl10 wl9 wl10 1.1
rwl11 wl10 wl11 1.1
rwl12 wl11 wl12 1.1
rwl13 wl12 wl13 1.1
rwl14 wl13 wl14 1.1
rwl15 wl14 wl15 1.1
cwl0 wl0 VSS 1.3f
cwl1 wl1 VSS 1.3f
cwl2 wl2 VSS 1.3f
cwl3 wl3 VSS 1.3f
cwl4 wl4 VSS 1.3f
cwl5 wl5 VSS 1.3f
cwl6 wl6 VSS 1.3f
cwl7 wl7 VSS 1.3f
cwl8 wl8 VSS 1.3f
cwl9 wl9 VSS 1.3f
cwl10 wl10 VSS 1.3f
cwl11 wl11 VSS 1.3f
cwl12 wl12 VSS 1.3f
cwl13 wl13 VSS 1.3f
cwl14 wl14 VSS 1.3f
cwl15 wl15 VSS 1.3f

* source line, src at the footer
rsl1 src src_l1 1.1
rsl2 src_l1 src_l2 1.1
rsl3 src_l2 src_l3 1.1
rsl4 src_l3 src_l4 1.1
rsl5 src_l4 src_l5 1.1
rsl6 src_l5 src_l6 1.1
rsl7 src_l6 src_l7 1.1
rsl8 src_l7 src_l8 1.1
rsl9 src_l8 src_l9 1.1
rsl10 src_l9 src_l10 1.1
rsl11 src_l10 src_l11 1.1
rsl12 src_l11 src_l12 1.1
rsl13 src_l12 src_l13 1.1
rsl14 src_l13 src_l14 1.1
rsl15 src_l14 src_l15 1.1
csl0 src VSS 1.3f
csl1 src_l1 VSS 1.3f
csl2 src_l2 VSS 1.3f
csl3 src_l3 VSS 1.3f
csl4 src_l4 VSS 1.3f
csl5 src_l5 VSS 1.3f
csl6 src_l6 VSS 1.3f
csl7 src_l7 VSS 1.3f
csl8 src_l8 VSS 1.3f
csl9 src_l9 VSS 1.3f
csl10 src_l10 VSS 1.3f
csl11 src_l11 VSS 1.3f
csl12 src_l12 VSS 1.3f
csl13 src_l13 VSS 1.3f
csl14 src_l14 VSS 1.3f
csl15 src_l15 VSS 1.3f

* VSS line
rvl0 VSS vss0 1.1
rvl1 vss0 vss1 1.1
rvl2 vss1 vss2 1.1
rvl3 vss2 vss3 1.1
rvl4 vss3 vss4 1.1
rvl5 vss4 vss5 1.1
rvl6 vss5 vss6 1.1
rvl7 vss6 vss7 1.1
rvl8 vss7 vss8 1.1
rvl9 vss8 vss9 1.1
rvl10 vss9 vss10 1.1
rvl11 vss10 vss11 1.1
rvl12 vss11 vss12 1.1
rvl13 vss12 vss13 1.1
rvl14 vss13 vss14 1.1
rvl15 vss14 vss15 1.1
cvl0 vss0 VSS 1.3f
cvl1 vss1 VSS 1.3f
cvl2 vss2 VSS 1.3f
cvl3 vss3 VSS 1.3f
cvl4 vss4 VSS 1.3f
cvl5 vss5 VSS 1.3f
cvl6 vss6 VSS 1.3f
cvl7 vss7 VSS 1.3f
cvl8 vss8 VSS 1.3f
cvl9 vss9 VSS 1.3f
cvl10 vss10 VSS 1.3f
cvl11 vss11 VSS 1.3f
cvl12 vss12 VSS 1.3f
cvl13 vss13 VSS 1.3f
cvl14 vss14 VSS 1.3f
cvl15 vss15 VSS 1.3f

* cells, xc0 beside the footer
rbl0 BL0 bl_c0 26
rblb0 BLB0 blb_c0 26
rsc0 src src_c0 35
xc0 bl_c0 blb_c0 wl0 src_c0 VDD vss0 sram_cell

rbl1 BL1 bl_c1 26
rblb1 BLB1 blb_c1 26
rsc1 src_l1 src_c1 35
xc1 bl_c1 blb_c1 wl1 src_c1 VDD vss1 sram_cell

rbl2 BL2 bl_c2 26
rblb2 BLB2 blb_c2 26
rsc2 src_l2 src_c2 35
xc2 bl_c2 blb_c2 wl2 src_c2 VDD vss2 sram_cell

rbl3 BL3 bl_c3 26
rblb3 BLB3 blb_c3 26
rsc3 src_l3 src_c3 35
xc3 bl_c3 blb_c3 wl3 src_c3 VDD vss3 sram_cell

rbl4 BL4 bl_c4 26
rblb4 BLB4 blb_c4 26
rsc4 src_l4 src_c4 35
xc4 bl_c4 blb_c4 wl4 src_c4 VDD vss4 sram_cell

rbl5 BL5 bl_c5 26
rblb5 BLB5 blb_c5 26
rsc5 src_l5 src_c5 35
xc5 bl_c5 blb_c5 wl5 src_c5 VDD vss5 sram_cell

rbl6 BL6 bl_c6 26
rblb6 BLB6 blb_c6 26
rsc6 src_l6 src_c6 35
xc6 bl_c6 blb_c6 wl6 src_c6 VDD vss6 sram_cell

rbl7 BL7 bl_c7 26
rblb7 BLB7 blb_c7 26
rsc7 src_l7 src_c7 35
xc7 bl_c7 blb_c7 wl7 src_c7 VDD vss7 sram_cell

rbl8 BL8 bl_c8 26
rblb8 BLB8 blb_c8 26
rsc8 src_l8 src_c8 35
xc8 bl_c8 blb_c8 wl8 src_c8 VDD vss8 sram_cell

rbl9 BL9 bl_c9 26
rblb9 BLB9 blb_c9 26
rsc9 src_l9 src_c9 35
xc9 bl_c9 blb_c9 wl9 src_c9 VDD vss9 sram_cell

rbl10 BL10 bl_c10 26
rblb10 BLB10 blb_c10 26
rsc10 src_l10 src_c10 35
xc10 bl_c10 blb_c10 wl10 src_c10 VDD vss10 sram_cell

rbl11 BL11 bl_c11 26
rblb11 BLB11 blb_c11 26
rsc11 src_l11 src_c11 35
xc11 bl_c11 blb_c11 wl11 src_c11 VDD vss11 sram_cell

rbl12 BL12 bl_c12 26
rblb12 BLB12 blb_c12 26
rsc12 src_l12 src_c12 35
xc12 bl_c12 blb_c12 wl12 src_c12 VDD vss12 sram_cell

rbl13 BL13 bl_c13 26
rblb13 BLB13 blb_c13 26
rsc13 src_l13 src_c13 35
xc13 bl_c13 blb_c13 wl13 src_c13 VDD vss13 sram_cell

rbl14 BL14 bl_c14 26
rblb14 BLB14 blb_c14 26
rsc14 src_l14 src_c14 35
xc14 bl_c14 blb_c14 wl14 src_c14 VDD vss14 sram_cell

rbl15 BL15 bl_c15 26
rblb15 BLB15 blb_c15 26
rsc15 src_l15 src_far 35
xc15 bl_c15 blb_c15 wl15 src_far VDD vss15 sram_cell

.ends sram_row
