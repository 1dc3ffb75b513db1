* sram_row: 16 cells on one source line, footer and clamp at the word-line driver end
* Typed out by spice/array_netlists.py from spice/array_lines.json; edit neither.

* The cells and footer are simulated as extracted, with their own wire
* capacitance. The resistance of the row's lines, and the capacitance that
* the drawn array has beyond its tiled cells, are measured on the drawn core.
* Each resistor is written as squares of metal and cuts, so that it follows
* the kit's resistor corner.

.subckt sram_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL SL VDD VSS

* kit corner of the lines, and sheet and cut resistance in ohms (Magic's
* typical, high and low styles)
.param line_res = {rsh_rsil > 7.49 ? 1 : (rsh_rsil < 6.51 ? -1 : 0)}
.param line_cap = {cap_cpara > 1.05 ? 1 : (cap_cpara < 0.95 ? -1 : 0)}
.param ohm_m1 = {line_res > 0 ? 0.135 : (line_res < 0 ? 0.085 : 0.11)}
.param ohm_m2 = {line_res > 0 ? 0.103 : (line_res < 0 ? 0.073 : 0.088)}
.param ohm_m3 = {line_res > 0 ? 0.103 : (line_res < 0 ? 0.073 : 0.088)}
.param ohm_cont = {line_res > 0 ? 22 : (line_res < 0 ? 8 : 17)}
.param ohm_pc = {line_res > 0 ? 20 : (line_res < 0 ? 8 : 15)}
.param ohm_via1 = {line_res > 0 ? 20 : (line_res < 0 ? 5 : 9)}
.param ohm_via2 = {line_res > 0 ? 20 : (line_res < 0 ? 5 : 9)}

* select line to the footer's gate contacts
rsel SL sl_in {7.0455*ohm_m3 + ohm_via2 + ohm_via1 + 10.1714*ohm_m1 + ohm_pc/4}
csel sl_in VSS {line_cap > 0 ? 2.5119e-16 : (line_cap < 0 ? 2.075e-17 : 1.3609e-16)}

* footer and clamp, their sources through the rail to the spine's vias
xf src sl_in vss_ft row_footer
rvia VSS vss_rail {ohm_via1/4}
rft vss_ft vss_rail {ohm_cont/4 + 3.5134*ohm_m1}

* word line: Metal3 entry and via stack, then Metal1 from gate to gate
rwl_in WL wl_in {50.5*ohm_m3 + ohm_via2/2 + ohm_via1/2}
rwl0 wl_in wl0 {8.4091*ohm_m1}
rwl1 wl0 wl1 {22.2727*ohm_m1}
rwl2 wl1 wl2 {22.2727*ohm_m1}
rwl3 wl2 wl3 {22.2727*ohm_m1}
rwl4 wl3 wl4 {22.2727*ohm_m1}
rwl5 wl4 wl5 {22.2727*ohm_m1}
rwl6 wl5 wl6 {22.2727*ohm_m1}
rwl7 wl6 wl7 {22.2727*ohm_m1}
rwl8 wl7 wl8 {22.2727*ohm_m1}
rwl9 wl8 wl9 {22.2727*ohm_m1}
rwl10 wl9 wl10 {22.2727*ohm_m1}
rwl11 wl10 wl11 {22.2727*ohm_m1}
rwl12 wl11 wl12 {22.2727*ohm_m1}
rwl13 wl12 wl13 {22.2727*ohm_m1}
rwl14 wl13 wl14 {22.2727*ohm_m1}
rwl15 wl14 wl15 {22.2727*ohm_m1}
cwl_in wl_in VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl0 wl0 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl1 wl1 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl2 wl2 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl3 wl3 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl4 wl4 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl5 wl5 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl6 wl6 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl7 wl7 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl8 wl8 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl9 wl9 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl10 wl10 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl11 wl11 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl12 wl12 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl13 wl13 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl14 wl14 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}
cwl15 wl15 VSS {line_cap > 0 ? 3.16488e-16 : (line_cap < 0 ? -1.11194e-16 : 1.02154e-16)}

* source line, src at the footer's drains
rsl0 src src_l0 {1/(1/(ohm_cont/2 + ohm_via1/2) + 1/(ohm_cont/2 + ohm_via1/2) + 1/(ohm_cont/2 + ohm_via1/2)) + 4.055*ohm_m2}
rsl1 src_l0 src_l1 {2.1875*ohm_m2}
rsl2 src_l1 src_l2 {2.1875*ohm_m2}
rsl3 src_l2 src_l3 {2.1875*ohm_m2}
rsl4 src_l3 src_l4 {2.1875*ohm_m2}
rsl5 src_l4 src_l5 {2.1875*ohm_m2}
rsl6 src_l5 src_l6 {2.1875*ohm_m2}
rsl7 src_l6 src_l7 {2.1875*ohm_m2}
rsl8 src_l7 src_l8 {2.1875*ohm_m2}
rsl9 src_l8 src_l9 {2.1875*ohm_m2}
rsl10 src_l9 src_l10 {2.1875*ohm_m2}
rsl11 src_l10 src_l11 {2.1875*ohm_m2}
rsl12 src_l11 src_l12 {2.1875*ohm_m2}
rsl13 src_l12 src_l13 {2.1875*ohm_m2}
rsl14 src_l13 src_l14 {2.1875*ohm_m2}
rsl15 src_l14 src_l15 {2.1875*ohm_m2}
csl0 src_l0 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl1 src_l1 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl2 src_l2 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl3 src_l3 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl4 src_l4 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl5 src_l5 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl6 src_l6 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl7 src_l7 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl8 src_l8 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl9 src_l9 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl10 src_l10 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl11 src_l11 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl12 src_l12 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl13 src_l13 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl14 src_l14 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}
csl15 src_l15 VSS {line_cap > 0 ? 1.00429e-15 : (line_cap < 0 ? 1.4421e-16 : 5.71206e-16)}

* VSS rail from the spine's vias
rvl0 vss_rail vss0 {30.9328*ohm_m1}
rvl1 vss0 vss1 {16.3333*ohm_m1}
rvl2 vss1 vss2 {16.3333*ohm_m1}
rvl3 vss2 vss3 {16.3333*ohm_m1}
rvl4 vss3 vss4 {16.3333*ohm_m1}
rvl5 vss4 vss5 {16.3333*ohm_m1}
rvl6 vss5 vss6 {16.3333*ohm_m1}
rvl7 vss6 vss7 {16.3333*ohm_m1}
rvl8 vss7 vss8 {16.3333*ohm_m1}
rvl9 vss8 vss9 {16.3333*ohm_m1}
rvl10 vss9 vss10 {16.3333*ohm_m1}
rvl11 vss10 vss11 {16.3333*ohm_m1}
rvl12 vss11 vss12 {16.3333*ohm_m1}
rvl13 vss12 vss13 {16.3333*ohm_m1}
rvl14 vss13 vss14 {16.3333*ohm_m1}
rvl15 vss14 vss15 {16.3333*ohm_m1}

* cells, xc0 beside the footer
rbl0 BL0 bl_c0 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb0 BLB0 blb_c0 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc0 src_l0 src_c0 {ohm_cont/2 + ohm_via1/16}
xc0 bl_c0 blb_c0 wl0 src_c0 VDD vss0 sram_cell

rbl1 BL1 bl_c1 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb1 BLB1 blb_c1 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc1 src_l1 src_c1 {ohm_cont/2 + ohm_via1/16}
xc1 bl_c1 blb_c1 wl1 src_c1 VDD vss1 sram_cell

rbl2 BL2 bl_c2 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb2 BLB2 blb_c2 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc2 src_l2 src_c2 {ohm_cont/2 + ohm_via1/16}
xc2 bl_c2 blb_c2 wl2 src_c2 VDD vss2 sram_cell

rbl3 BL3 bl_c3 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb3 BLB3 blb_c3 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc3 src_l3 src_c3 {ohm_cont/2 + ohm_via1/16}
xc3 bl_c3 blb_c3 wl3 src_c3 VDD vss3 sram_cell

rbl4 BL4 bl_c4 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb4 BLB4 blb_c4 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc4 src_l4 src_c4 {ohm_cont/2 + ohm_via1/16}
xc4 bl_c4 blb_c4 wl4 src_c4 VDD vss4 sram_cell

rbl5 BL5 bl_c5 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb5 BLB5 blb_c5 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc5 src_l5 src_c5 {ohm_cont/2 + ohm_via1/16}
xc5 bl_c5 blb_c5 wl5 src_c5 VDD vss5 sram_cell

rbl6 BL6 bl_c6 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb6 BLB6 blb_c6 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc6 src_l6 src_c6 {ohm_cont/2 + ohm_via1/16}
xc6 bl_c6 blb_c6 wl6 src_c6 VDD vss6 sram_cell

rbl7 BL7 bl_c7 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb7 BLB7 blb_c7 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc7 src_l7 src_c7 {ohm_cont/2 + ohm_via1/16}
xc7 bl_c7 blb_c7 wl7 src_c7 VDD vss7 sram_cell

rbl8 BL8 bl_c8 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb8 BLB8 blb_c8 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc8 src_l8 src_c8 {ohm_cont/2 + ohm_via1/16}
xc8 bl_c8 blb_c8 wl8 src_c8 VDD vss8 sram_cell

rbl9 BL9 bl_c9 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb9 BLB9 blb_c9 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc9 src_l9 src_c9 {ohm_cont/2 + ohm_via1/16}
xc9 bl_c9 blb_c9 wl9 src_c9 VDD vss9 sram_cell

rbl10 BL10 bl_c10 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb10 BLB10 blb_c10 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc10 src_l10 src_c10 {ohm_cont/2 + ohm_via1/16}
xc10 bl_c10 blb_c10 wl10 src_c10 VDD vss10 sram_cell

rbl11 BL11 bl_c11 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb11 BLB11 blb_c11 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc11 src_l11 src_c11 {ohm_cont/2 + ohm_via1/16}
xc11 bl_c11 blb_c11 wl11 src_c11 VDD vss11 sram_cell

rbl12 BL12 bl_c12 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb12 BLB12 blb_c12 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc12 src_l12 src_c12 {ohm_cont/2 + ohm_via1/16}
xc12 bl_c12 blb_c12 wl12 src_c12 VDD vss12 sram_cell

rbl13 BL13 bl_c13 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb13 BLB13 blb_c13 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc13 src_l13 src_c13 {ohm_cont/2 + ohm_via1/16}
xc13 bl_c13 blb_c13 wl13 src_c13 VDD vss13 sram_cell

rbl14 BL14 bl_c14 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb14 BLB14 blb_c14 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc14 src_l14 src_c14 {ohm_cont/2 + ohm_via1/16}
xc14 bl_c14 blb_c14 wl14 src_c14 VDD vss14 sram_cell

rbl15 BL15 bl_c15 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rblb15 BLB15 blb_c15 {ohm_cont + ohm_via1 + ohm_via2 + 2.4167*ohm_m2}
rsc15 src_l15 src_far {ohm_cont/2 + ohm_via1/16}
xc15 bl_c15 blb_c15 wl15 src_far VDD vss15 sram_cell

.ends sram_row
