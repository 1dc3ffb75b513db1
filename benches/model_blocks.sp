* model_blocks: idle current of each block over the model's supply and temperature grid
* Typed out by benches/model_benches.py; edit that script, not this file.

.include spice/sram_row.sp
.include spice/row_decoder.sp
.include spice/column.sp

* one supply for each block, so each current is read alone
vrow vdd_row 0 {vdd}
vpchg pchg 0 {vdd}
vdec vdd_dec 0 {vdd}
vcol vdd_col 0 {vdd}
vbuf vdd_buf 0 {vdd}
vss vss 0 0

* Row in retention: SL and WL low, each bitline held at the supply through
* its wire. The precharge devices are the column block's: here their gate
* current would flow from vpchg and be counted twice, so vpchg carries only
* the current that the row's access devices draw from the bitlines.
vsl sl 0 0
vwl wl 0 0
rbw0 pchg bl0 28.2
rbbw0 pchg blb0 28.2
rbw1 pchg bl1 28.2
rbbw1 pchg blb1 28.2
rbw2 pchg bl2 28.2
rbbw2 pchg blb2 28.2
rbw3 pchg bl3 28.2
rbbw3 pchg blb3 28.2
rbw4 pchg bl4 28.2
rbbw4 pchg blb4 28.2
rbw5 pchg bl5 28.2
rbbw5 pchg blb5 28.2
rbw6 pchg bl6 28.2
rbbw6 pchg blb6 28.2
rbw7 pchg bl7 28.2
rbbw7 pchg blb7 28.2
rbw8 pchg bl8 28.2
rbbw8 pchg blb8 28.2
rbw9 pchg bl9 28.2
rbbw9 pchg blb9 28.2
rbw10 pchg bl10 28.2
rbbw10 pchg blb10 28.2
rbw11 pchg bl11 28.2
rbbw11 pchg blb11 28.2
rbw12 pchg bl12 28.2
rbbw12 pchg blb12 28.2
rbw13 pchg bl13 28.2
rbbw13 pchg blb13 28.2
rbw14 pchg bl14 28.2
rbbw14 pchg blb14 28.2
rbw15 pchg bl15 28.2
rbbw15 pchg blb15 28.2

xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl sl vdd_row vss sram_row

* checkerboard along the row, set by pulls that the sweep of vset
* takes away, as in the idle bench
vset set 0 1
bset0 xrow.xc0.qb 0 i=v(set)*(v(xrow.xc0.qb)-v(vdd_row))
bset1 xrow.xc1.q 0 i=v(set)*(v(xrow.xc1.q)-v(vdd_row))
bset2 xrow.xc2.qb 0 i=v(set)*(v(xrow.xc2.qb)-v(vdd_row))
bset3 xrow.xc3.q 0 i=v(set)*(v(xrow.xc3.q)-v(vdd_row))
bset4 xrow.xc4.qb 0 i=v(set)*(v(xrow.xc4.qb)-v(vdd_row))
bset5 xrow.xc5.q 0 i=v(set)*(v(xrow.xc5.q)-v(vdd_row))
bset6 xrow.xc6.qb 0 i=v(set)*(v(xrow.xc6.qb)-v(vdd_row))
bset7 xrow.xc7.q 0 i=v(set)*(v(xrow.xc7.q)-v(vdd_row))
bset8 xrow.xc8.qb 0 i=v(set)*(v(xrow.xc8.qb)-v(vdd_row))
bset9 xrow.xc9.q 0 i=v(set)*(v(xrow.xc9.q)-v(vdd_row))
bset10 xrow.xc10.qb 0 i=v(set)*(v(xrow.xc10.qb)-v(vdd_row))
bset11 xrow.xc11.q 0 i=v(set)*(v(xrow.xc11.q)-v(vdd_row))
bset12 xrow.xc12.qb 0 i=v(set)*(v(xrow.xc12.qb)-v(vdd_row))
bset13 xrow.xc13.q 0 i=v(set)*(v(xrow.xc13.q)-v(vdd_row))
bset14 xrow.xc14.qb 0 i=v(set)*(v(xrow.xc14.qb)-v(vdd_row))
bset15 xrow.xc15.q 0 i=v(set)*(v(xrow.xc15.q)-v(vdd_row))

* The footer's share of the row current: two more footers and clamps
* whose source follows the row's SRC, one with its gate at VSS as in
* retention and one with its gate 0.15 V below VSS, as in the footer bench.
* The difference is the footer's own current.
vneg neg 0 -0.15
efoot_on foot_on 0 xrow.src 0 1
vfoot_on foot_on foot_on_src 0
xfoot_on foot_on_src vss vss row_footer
efoot_off foot_off 0 xrow.src 0 1
vfoot_off foot_off foot_off_src 0
xfoot_off foot_off_src neg vss row_footer

* decoder with every input low
xdec vss vss vss vss vss vss
+ dsl0 dsl1 dsl2 dsl3 dsl4 dsl5 dsl6 dsl7 dsl8 dsl9 dsl10 dsl11 dsl12 dsl13 dsl14 dsl15
+ dwl0 dwl1 dwl2 dwl3 dwl4 dwl5 dwl6 dwl7 dwl8 dwl9 dwl10 dwl11 dwl12 dwl13 dwl14 dwl15
+ vdd_dec vss row_decoder

* one column: precharge on, write driver and sense amplifier off
xcol cbl cblb vss vss vss vss cq vdd_col vss column
bset_latch cq 0 i=v(set)*v(cq)

* the macro's control buffers, every pin low
xaddr0_1 vss addr0_b vdd_buf vss inv
xaddr0_2_0 addr0_b a0_i vdd_buf vss inv
xaddr1_1 vss addr1_b vdd_buf vss inv
xaddr1_2_0 addr1_b a1_i vdd_buf vss inv
xaddr2_1 vss addr2_b vdd_buf vss inv
xaddr2_2_0 addr2_b a2_i vdd_buf vss inv
xaddr3_1 vss addr3_b vdd_buf vss inv
xaddr3_2_0 addr3_b a3_i vdd_buf vss inv
xsel_1 vss sel_b vdd_buf vss inv
xsel_2_0 sel_b sel_en_i vdd_buf vss inv
xsel_2_1 sel_b sel_en_i vdd_buf vss inv
xsel_2_2 sel_b sel_en_i vdd_buf vss inv
xwl_1 vss wl_b vdd_buf vss inv
xwl_1_1 vss wl_b vdd_buf vss inv
xwl_2_0 wl_b wl_en_i vdd_buf vss inv
xwl_2_1 wl_b wl_en_i vdd_buf vss inv
xwl_2_2 wl_b wl_en_i vdd_buf vss inv
xwl_2_3 wl_b wl_en_i vdd_buf vss inv
xwl_2_4 wl_b wl_en_i vdd_buf vss inv
xwl_2_5 wl_b wl_en_i vdd_buf vss inv
xwl_2_6 wl_b wl_en_i vdd_buf vss inv
xwl_2_7 wl_b wl_en_i vdd_buf vss inv
xpre_1 vss pre_b vdd_buf vss inv
xpre_2_0 pre_b pre_n_i vdd_buf vss inv
xpre_2_1 pre_b pre_n_i vdd_buf vss inv
xwen_1 vss wen_b vdd_buf vss inv
xwen_2_0 wen_b wen_i vdd_buf vss inv
xwen_2_1 wen_b wen_i vdd_buf vss inv
xsae_1 vss sae_b vdd_buf vss inv
xsae_2_0 sae_b sae_i vdd_buf vss inv
xsae_2_1 sae_b sae_i vdd_buf vss inv
xsae_2_2 sae_b sae_i vdd_buf vss inv
xsae_2_3 sae_b sae_i vdd_buf vss inv

.control
set num_threads=1

* only what the checks and currents below read; the look-ups take a third
* of the run with every node saved
save xrow.src xrow.xc0.q xrow.xc0.qb xrow.xc1.q xrow.xc1.qb xrow.xc2.q xrow.xc2.qb xrow.xc3.q
save xrow.xc3.qb xrow.xc4.q xrow.xc4.qb xrow.xc5.q xrow.xc5.qb xrow.xc6.q xrow.xc6.qb xrow.xc7.q
save xrow.xc7.qb xrow.xc8.q xrow.xc8.qb xrow.xc9.q xrow.xc9.qb xrow.xc10.q xrow.xc10.qb xrow.xc11.q
save xrow.xc11.qb xrow.xc12.q xrow.xc12.qb xrow.xc13.q xrow.xc13.qb xrow.xc14.q xrow.xc14.qb xrow.xc15.q
save xrow.xc15.qb vrow#branch vpchg#branch vfoot_on#branch vfoot_off#branch vdec#branch vcol#branch vbuf#branch

* Temperature is swept outside the release of the pulls, so every point
* starts from the last one and the cells keep their states. The points with
* the pulls released are the odd ones.
set supplies = ( 1.08 1.20 1.32 )
set temps = ( -40 0 25 55 85 125 )
let s = 0
foreach supply $supplies
  alter vrow dc = $supply
  alter vpchg dc = $supply
  alter vdec dc = $supply
  alter vcol dc = $supply
  alter vbuf dc = $supply
  dc vset 1 0 -1 temp -40 125 5
  let t = 0
  foreach celsius $temps
    let k = 2 * ($celsius + 40) / 5 + 1

    * every cell of the row at its rails
    let src = v(xrow.src)[k]
    let unsettled = 0
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(xrow.xc{$cell}.q)[k]
      let qb = v(xrow.xc{$cell}.qb)[k]
      if ((q > $supply - 0.02) & (qb < src + 0.02)) | ((qb > $supply - 0.02) & (q < src + 0.02))
      else
        let unsettled = unsettled + 1
      end
    end
    if unsettled > 0
      echo "error: $&unsettled unsettled cells at $supply V, $celsius C"
      quit 1
    end

    let row_na = -1e9 * (i(vrow)[k] + i(vpchg)[k])
    let footer_na = 1e9 * (i(vfoot_on)[k] - i(vfoot_off)[k])
    let decoder_na = -1e9 * i(vdec)[k]
    let column_na = -1e9 * i(vcol)[k]
    let buffer_na = -1e9 * i(vbuf)[k]
    let src_mv = 1000 * src
    echo "grid $&s $&t $supply $celsius row_na $&row_na footer_na $&footer_na decoder_na $&decoder_na column_na $&column_na buffer_na $&buffer_na src_mv $&src_mv"
    let t = t + 1
  end
  let s = s + 1
end
echo "grid done"
.endc

.end
