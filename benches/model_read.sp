* model_read: the read path of the far cell, block by block, for the real-number model
* Typed out by benches/model_benches.py; edit that script, not this file.

.include spice/sram_row.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbit bit 0 {vdd}
vss vss 0 0

* Sequencer outputs as the d_cosim bridges give them: a 160 ps ramp that
* starts one clock-to-output (0.398 ns) after the clock edge. The access
* edge is at 0.602 ns, so the phase edges start at 1, 2.25, 3.5 and 6 ns.
.param start=1n ph=1.25n ramp=160p
va_seq a_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vsel_seq sel_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vpre_seq pre_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vwl_seq wl_seq 0 pwl(0 0 {start+ph} 0 {start+ph+ramp} {vdd} {start+2*ph} {vdd} {start+2*ph+ramp} 0)
vsae_seq sae_seq 0 pwl(0 0 {start+2*ph} 0 {start+2*ph+ramp} {vdd} {start+4*ph} {vdd} {start+4*ph+ramp} 0)

* kit drivers at the macro's pins, as in the transistor benches
xdrv_a0 a0 a_seq vdrv vss sg13g2_buf_1
xdrv_a1 a1 a_seq vdrv vss sg13g2_buf_1
xdrv_a2 a2 a_seq vdrv vss sg13g2_buf_1
xdrv_a3 a3 a_seq vdrv vss sg13g2_buf_1
xdrv_sel_en sel_en sel_seq vdrv vss sg13g2_buf_1
xdrv_pre_n pre_n pre_seq vdrv vss sg13g2_buf_1
xdrv_wl_en wl_en wl_seq vdrv vss sg13g2_buf_1
xdrv_sae sae sae_seq vdrv vss sg13g2_buf_1

* the macro's control buffers; WEN stays low and is left out
xaddr0_1 a0 addr0_b vdd vss inv
xaddr0_2_0 addr0_b a0_i vdd vss inv
xaddr1_1 a1 addr1_b vdd vss inv
xaddr1_2_0 addr1_b a1_i vdd vss inv
xaddr2_1 a2 addr2_b vdd vss inv
xaddr2_2_0 addr2_b a2_i vdd vss inv
xaddr3_1 a3 addr3_b vdd vss inv
xaddr3_2_0 addr3_b a3_i vdd vss inv
xsel_1 sel_en sel_b vdd vss inv
xsel_2_0 sel_b sel_en_i vdd vss inv
xsel_2_1 sel_b sel_en_i vdd vss inv
xsel_2_2 sel_b sel_en_i vdd vss inv
xwl_1 wl_en wl_b vdd vss inv
xwl_1_1 wl_en wl_b vdd vss inv
xwl_2_0 wl_b wl_en_i vdd vss inv
xwl_2_1 wl_b wl_en_i vdd vss inv
xwl_2_2 wl_b wl_en_i vdd vss inv
xwl_2_3 wl_b wl_en_i vdd vss inv
xwl_2_4 wl_b wl_en_i vdd vss inv
xwl_2_5 wl_b wl_en_i vdd vss inv
xwl_2_6 wl_b wl_en_i vdd vss inv
xwl_2_7 wl_b wl_en_i vdd vss inv
xpre_1 pre_n pre_b vdd vss inv
xpre_2_0 pre_b pre_n_i vdd vss inv
xpre_2_1 pre_b pre_n_i vdd vss inv
xsae_1 sae sae_b vdd vss inv
xsae_2_0 sae_b sae_i vdd vss inv
xsae_2_1 sae_b sae_i vdd vss inv
xsae_2_2 sae_b sae_i vdd vss inv
xsae_2_3 sae_b sae_i vdd vss inv

* column control lines across the 16 columns, column 15 at the far end,
* the other columns' precharge and sense amplifiers as their loads
rpre_n_0 pre_n_i pre_n_0 2.420
cpre_n_0 pre_n_0 vss 0.825f
rpre_n_1 pre_n_0 pre_n_1 2.420
cpre_n_1 pre_n_1 vss 0.825f
rpre_n_2 pre_n_1 pre_n_2 2.420
cpre_n_2 pre_n_2 vss 0.825f
rpre_n_3 pre_n_2 pre_n_3 2.420
cpre_n_3 pre_n_3 vss 0.825f
rpre_n_4 pre_n_3 pre_n_4 2.420
cpre_n_4 pre_n_4 vss 0.825f
rpre_n_5 pre_n_4 pre_n_5 2.420
cpre_n_5 pre_n_5 vss 0.825f
rpre_n_6 pre_n_5 pre_n_6 2.420
cpre_n_6 pre_n_6 vss 0.825f
rpre_n_7 pre_n_6 pre_n_7 2.420
cpre_n_7 pre_n_7 vss 0.825f
rpre_n_8 pre_n_7 pre_n_8 2.420
cpre_n_8 pre_n_8 vss 0.825f
rpre_n_9 pre_n_8 pre_n_9 2.420
cpre_n_9 pre_n_9 vss 0.825f
rpre_n_10 pre_n_9 pre_n_10 2.420
cpre_n_10 pre_n_10 vss 0.825f
rpre_n_11 pre_n_10 pre_n_11 2.420
cpre_n_11 pre_n_11 vss 0.825f
rpre_n_12 pre_n_11 pre_n_12 2.420
cpre_n_12 pre_n_12 vss 0.825f
rpre_n_13 pre_n_12 pre_n_13 2.420
cpre_n_13 pre_n_13 vss 0.825f
rpre_n_14 pre_n_13 pre_n_14 2.420
cpre_n_14 pre_n_14 vss 0.825f
rpre_n_15 pre_n_14 pre_n_15 2.420
cpre_n_15 pre_n_15 vss 0.825f
rsae_0 sae_i sae_0 2.420
csae_0 sae_0 vss 0.825f
rsae_1 sae_0 sae_1 2.420
csae_1 sae_1 vss 0.825f
rsae_2 sae_1 sae_2 2.420
csae_2 sae_2 vss 0.825f
rsae_3 sae_2 sae_3 2.420
csae_3 sae_3 vss 0.825f
rsae_4 sae_3 sae_4 2.420
csae_4 sae_4 vss 0.825f
rsae_5 sae_4 sae_5 2.420
csae_5 sae_5 vss 0.825f
rsae_6 sae_5 sae_6 2.420
csae_6 sae_6 vss 0.825f
rsae_7 sae_6 sae_7 2.420
csae_7 sae_7 vss 0.825f
rsae_8 sae_7 sae_8 2.420
csae_8 sae_8 vss 0.825f
rsae_9 sae_8 sae_9 2.420
csae_9 sae_9 vss 0.825f
rsae_10 sae_9 sae_10 2.420
csae_10 sae_10 vss 0.825f
rsae_11 sae_10 sae_11 2.420
csae_11 sae_11 vss 0.825f
rsae_12 sae_11 sae_12 2.420
csae_12 sae_12 vss 0.825f
rsae_13 sae_12 sae_13 2.420
csae_13 sae_13 vss 0.825f
rsae_14 sae_13 sae_14 2.420
csae_14 sae_14 vss 0.825f
rsae_15 sae_14 sae_15 2.420
csae_15 sae_15 vss 0.825f
xpre_load0 bit bit pre_n_0 vdd precharge
xsa_load0 bit bit sae_0 sa_out0 sa_outb0 vdd vss sense_amp
xpre_load1 bit bit pre_n_1 vdd precharge
xsa_load1 bit bit sae_1 sa_out1 sa_outb1 vdd vss sense_amp
xpre_load2 bit bit pre_n_2 vdd precharge
xsa_load2 bit bit sae_2 sa_out2 sa_outb2 vdd vss sense_amp
xpre_load3 bit bit pre_n_3 vdd precharge
xsa_load3 bit bit sae_3 sa_out3 sa_outb3 vdd vss sense_amp
xpre_load4 bit bit pre_n_4 vdd precharge
xsa_load4 bit bit sae_4 sa_out4 sa_outb4 vdd vss sense_amp
xpre_load5 bit bit pre_n_5 vdd precharge
xsa_load5 bit bit sae_5 sa_out5 sa_outb5 vdd vss sense_amp
xpre_load6 bit bit pre_n_6 vdd precharge
xsa_load6 bit bit sae_6 sa_out6 sa_outb6 vdd vss sense_amp
xpre_load7 bit bit pre_n_7 vdd precharge
xsa_load7 bit bit sae_7 sa_out7 sa_outb7 vdd vss sense_amp
xpre_load8 bit bit pre_n_8 vdd precharge
xsa_load8 bit bit sae_8 sa_out8 sa_outb8 vdd vss sense_amp
xpre_load9 bit bit pre_n_9 vdd precharge
xsa_load9 bit bit sae_9 sa_out9 sa_outb9 vdd vss sense_amp
xpre_load10 bit bit pre_n_10 vdd precharge
xsa_load10 bit bit sae_10 sa_out10 sa_outb10 vdd vss sense_amp
xpre_load11 bit bit pre_n_11 vdd precharge
xsa_load11 bit bit sae_11 sa_out11 sa_outb11 vdd vss sense_amp
xpre_load12 bit bit pre_n_12 vdd precharge
xsa_load12 bit bit sae_12 sa_out12 sa_outb12 vdd vss sense_amp
xpre_load13 bit bit pre_n_13 vdd precharge
xsa_load13 bit bit sae_13 sa_out13 sa_outb13 vdd vss sense_amp
xpre_load14 bit bit pre_n_14 vdd precharge
xsa_load14 bit bit sae_14 sa_out14 sa_outb14 vdd vss sense_amp

* row decoder, address 15
xdec a0_i a1_i a2_i a3_i sel_en_i wl_en_i
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* Other rows: the decoder bench's loads. Their SL and WL stay low, so
* these set no delay of the read.
csl0 sl0 vss 13f
cwl0 wl0 vss 42f
csl1 sl1 vss 13f
cwl1 wl1 vss 42f
csl2 sl2 vss 13f
cwl2 wl2 vss 42f
csl3 sl3 vss 13f
cwl3 wl3 vss 42f
csl4 sl4 vss 13f
cwl4 wl4 vss 42f
csl5 sl5 vss 13f
cwl5 wl5 vss 42f
csl6 sl6 vss 13f
cwl6 wl6 vss 42f
csl7 sl7 vss 13f
cwl7 wl7 vss 42f
csl8 sl8 vss 13f
cwl8 wl8 vss 42f
csl9 sl9 vss 13f
cwl9 wl9 vss 42f
csl10 sl10 vss 13f
cwl10 wl10 vss 42f
csl11 sl11 vss 13f
cwl11 wl11 vss 42f
csl12 sl12 vss 13f
cwl12 wl12 vss 42f
csl13 sl13 vss 13f
cwl13 wl13 vss 42f
csl14 sl14 vss 13f
cwl14 wl14 vss 42f

* the far row, its bitlines held high except in column 15
xrow bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit bl_15
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit bit blb_15
+ wl15 sl15 vdd vss sram_row

* Column 15's bitlines: 16 rows of Metal3 at 1.66 ohm and the far dummy
* row's 1.0 fF. Rows 0 to 14 hold a 1 with their sources on VSS.
rbl_col bl bl_0 1.66
rblb_col blb blb_0 1.66
xload0 bl_0 blb_0 vss vss vdd vss sram_cell
rbl0 bl_0 bl_1 1.66
rblb0 blb_0 blb_1 1.66
xload1 bl_1 blb_1 vss vss vdd vss sram_cell
rbl1 bl_1 bl_2 1.66
rblb1 blb_1 blb_2 1.66
xload2 bl_2 blb_2 vss vss vdd vss sram_cell
rbl2 bl_2 bl_3 1.66
rblb2 blb_2 blb_3 1.66
xload3 bl_3 blb_3 vss vss vdd vss sram_cell
rbl3 bl_3 bl_4 1.66
rblb3 blb_3 blb_4 1.66
xload4 bl_4 blb_4 vss vss vdd vss sram_cell
rbl4 bl_4 bl_5 1.66
rblb4 blb_4 blb_5 1.66
xload5 bl_5 blb_5 vss vss vdd vss sram_cell
rbl5 bl_5 bl_6 1.66
rblb5 blb_5 blb_6 1.66
xload6 bl_6 blb_6 vss vss vdd vss sram_cell
rbl6 bl_6 bl_7 1.66
rblb6 blb_6 blb_7 1.66
xload7 bl_7 blb_7 vss vss vdd vss sram_cell
rbl7 bl_7 bl_8 1.66
rblb7 blb_7 blb_8 1.66
xload8 bl_8 blb_8 vss vss vdd vss sram_cell
rbl8 bl_8 bl_9 1.66
rblb8 blb_8 blb_9 1.66
xload9 bl_9 blb_9 vss vss vdd vss sram_cell
rbl9 bl_9 bl_10 1.66
rblb9 blb_9 blb_10 1.66
xload10 bl_10 blb_10 vss vss vdd vss sram_cell
rbl10 bl_10 bl_11 1.66
rblb10 blb_10 blb_11 1.66
xload11 bl_11 blb_11 vss vss vdd vss sram_cell
rbl11 bl_11 bl_12 1.66
rblb11 blb_11 blb_12 1.66
xload12 bl_12 blb_12 vss vss vdd vss sram_cell
rbl12 bl_12 bl_13 1.66
rblb12 blb_12 blb_13 1.66
xload13 bl_13 blb_13 vss vss vdd vss sram_cell
rbl13 bl_13 bl_14 1.66
rblb13 blb_13 blb_14 1.66
xload14 bl_14 blb_14 vss vss vdd vss sram_cell
rbl14 bl_14 bl_15 1.66
rblb14 blb_14 blb_15 1.66
cbl_end bl_15 vss 1.0f
cblb_end blb_15 vss 1.0f

* column 15 and its output wire
xcol bl blb pre_n_15 vss sae_15 vss q_i vdd vss column
rq q_i q 19.800
cq q vss 6.750f

* Start states: the far cell holds 0 and q the opposite, the far row a
* checkerboard. Only the high nodes are set, because a low node held at
* 0 V would pull the row's SRC down from its idle level.
.ic v(xrow.xc15.qb)={vdd} v(q_i)={vdd}
.ic v(xrow.xc0.q)={vdd}
.ic v(xrow.xc1.qb)={vdd}
.ic v(xrow.xc2.q)={vdd}
.ic v(xrow.xc3.qb)={vdd}
.ic v(xrow.xc4.q)={vdd}
.ic v(xrow.xc5.qb)={vdd}
.ic v(xrow.xc6.q)={vdd}
.ic v(xrow.xc7.qb)={vdd}
.ic v(xrow.xc8.q)={vdd}
.ic v(xrow.xc9.qb)={vdd}
.ic v(xrow.xc10.q)={vdd}
.ic v(xrow.xc11.qb)={vdd}
.ic v(xrow.xc12.q)={vdd}
.ic v(xrow.xc13.qb)={vdd}
.ic v(xrow.xc14.q)={vdd}
.ic v(xload0.q)={vdd}
.ic v(xload1.q)={vdd}
.ic v(xload2.q)={vdd}
.ic v(xload3.q)={vdd}
.ic v(xload4.q)={vdd}
.ic v(xload5.q)={vdd}
.ic v(xload6.q)={vdd}
.ic v(xload7.q)={vdd}
.ic v(xload8.q)={vdd}
.ic v(xload9.q)={vdd}
.ic v(xload10.q)={vdd}
.ic v(xload11.q)={vdd}
.ic v(xload12.q)={vdd}
.ic v(xload13.q)={vdd}
.ic v(xload14.q)={vdd}

.control
set num_threads=1
set xtrtol=7
option reltol=1e-3

save vdd sel_en wl_en sae a0_i sel_en_i wl_en_i sae_i sae_15 wl15 xrow.wl15 xrow.src_far bl blb q q_i
tran 10p 6n
let supply = v(vdd)[0]
let half = supply / 2
meas tran sel_pin when v(sel_en)=$&half rise=1
meas tran sel_inner when v(sel_en_i)=$&half rise=1
meas tran wl_pin when v(wl_en)=$&half rise=1
meas tran wl_inner when v(wl_en_i)=$&half rise=1
meas tran wl_near when v(wl15)=$&half rise=1
meas tran wl_far when v(xrow.wl15)=$&half rise=1
meas tran src_low when v(xrow.src_far)=0.05 fall=1
let bitline_split = v(blb) - v(bl)
let split_peak = vecmax(bitline_split)

* A split that never reaches 92 mV is given the end of the run, so it
* counts as late rather than stopping the bench.
if split_peak > 0.092
  meas tran split when bitline_split=0.092 rise=1
else
  let split = 6e-9
end
meas tran sae_pin when v(sae)=$&half rise=1
meas tran sae_inner when v(sae_i)=$&half rise=1
meas tran sae_far when v(sae_15)=$&half rise=1
meas tran latch when v(q_i)=$&half fall=1
meas tran data when v(q)=$&half fall=1
meas tran q_end find v(q) at=5.9n
echo "edges sel_pin $&sel_pin sel_inner $&sel_inner wl_pin $&wl_pin wl_inner $&wl_inner wl_near $&wl_near wl_far $&wl_far src_low $&src_low split $&split sae_pin $&sae_pin sae_inner $&sae_inner sae_far $&sae_far latch $&latch data $&data q_end $&q_end supply $&supply"
.endc

.end
