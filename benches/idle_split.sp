* Menvig idle current split by block and by leakage path, at retention and with every footer on
* Run outside CI by make idle-split. The macro is menvig_macro_split, the same
* netlist with one supply for the array, the decoder, the columns and the pin
* buffers. Device currents are the PSP drain-source currents of the off
* devices at the last point of each sweep.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include build/benches/menvig_macro_split.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/idle.force

* one supply, and an ammeter for each block (four separate sources leave the
* operating point without convergence at tt and ss_cold)
vdd vdd 0 {vdd}
varr vdd vdd_arr 0
vdec vdd vdd_dec 0
vcol vdd vdd_col 0
vbuf vdd vdd_buf 0
vdrv vdrv 0 {vdd}
vlow low 0 0

* idle levels at the pins
xdrv_a0 a0 low vdrv 0 sg13g2_buf_1
xdrv_a1 a1 low vdrv 0 sg13g2_buf_1
xdrv_a2 a2 low vdrv 0 sg13g2_buf_1
xdrv_a3 a3 low vdrv 0 sg13g2_buf_1
xdrv_d0 d0 low vdrv 0 sg13g2_buf_1
xdrv_d1 d1 low vdrv 0 sg13g2_buf_1
xdrv_d2 d2 low vdrv 0 sg13g2_buf_1
xdrv_d3 d3 low vdrv 0 sg13g2_buf_1
xdrv_d4 d4 low vdrv 0 sg13g2_buf_1
xdrv_d5 d5 low vdrv 0 sg13g2_buf_1
xdrv_d6 d6 low vdrv 0 sg13g2_buf_1
xdrv_d7 d7 low vdrv 0 sg13g2_buf_1
xdrv_d8 d8 low vdrv 0 sg13g2_buf_1
xdrv_d9 d9 low vdrv 0 sg13g2_buf_1
xdrv_d10 d10 low vdrv 0 sg13g2_buf_1
xdrv_d11 d11 low vdrv 0 sg13g2_buf_1
xdrv_d12 d12 low vdrv 0 sg13g2_buf_1
xdrv_d13 d13 low vdrv 0 sg13g2_buf_1
xdrv_d14 d14 low vdrv 0 sg13g2_buf_1
xdrv_d15 d15 low vdrv 0 sg13g2_buf_1
xdrv_sel sel_en low vdrv 0 sg13g2_buf_1
xdrv_wl wl_en low vdrv 0 sg13g2_buf_1
xdrv_pre pre_n low vdrv 0 sg13g2_buf_1
xdrv_wen wen low vdrv 0 sg13g2_buf_1
xdrv_sae sae low vdrv 0 sg13g2_buf_1

xm a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sel_en wl_en pre_n wen sae vdd_arr vdd_dec vdd_col vdd_buf 0 menvig_macro_split

.param force_ohm=1e15
vforce force 0 {vdd}
rforce0 xm.sl0 force {force_ohm}
rforce1 xm.sl1 force {force_ohm}
rforce2 xm.sl2 force {force_ohm}
rforce3 xm.sl3 force {force_ohm}
rforce4 xm.sl4 force {force_ohm}
rforce5 xm.sl5 force {force_ohm}
rforce6 xm.sl6 force {force_ohm}
rforce7 xm.sl7 force {force_ohm}
rforce8 xm.sl8 force {force_ohm}
rforce9 xm.sl9 force {force_ohm}
rforce10 xm.sl10 force {force_ohm}
rforce11 xm.sl11 force {force_ohm}
rforce12 xm.sl12 force {force_ohm}
rforce13 xm.sl13 force {force_ohm}
rforce14 xm.sl14 force {force_ohm}
rforce15 xm.sl15 force {force_ohm}

.control
set num_threads=1

* as in the idle bench
option itl1=1000 rshunt=1e15
let footers_on = 0
foreach point idle footers_on
  if footers_on
    alterparam force_ohm=1
    reset
  end
  dc vset 1 0 -0.25

  * block supplies, nA
  let array_na = 1e9*i(varr)[4]
  let decoder_na = 1e9*i(vdec)[4]
  let columns_na = 1e9*i(vcol)[4]
  let buffers_na = 1e9*i(vbuf)[4]
  let total_na = array_na + decoder_na + columns_na + buffers_na

  * cells by path: the off pull-down, the off pull-up and the access device
  * on the low node (extracted cell: x3 and x1 on q, x4 and x2 on qb, x5 and x0 access)
  let pull_down_na = 0
  let pull_up_na = 0
  let access_na = 0
  let src_mean_mv = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let src_mean_mv = src_mean_mv + 1000*v(xm.xarr.xr{$r}.src)[4]/16
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(xm.xarr.xr{$r}.xc{$c}.q)[4]
      let qb = v(xm.xarr.xr{$r}.xc{$c}.qb)[4]
      if q > qb
        let pull_down_na = pull_down_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x3.nsg13_lv_nmos[ids])
        let pull_up_na = pull_up_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x2.nsg13_lv_pmos[ids])
        let access_na = access_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x0.nsg13_lv_nmos[ids])
      else
        let pull_down_na = pull_down_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x4.nsg13_lv_nmos[ids])
        let pull_up_na = pull_up_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x1.nsg13_lv_pmos[ids])
        let access_na = access_na + 1e9*abs(@n.xm.xarr.xr{$r}.xc{$c}.x5.nsg13_lv_nmos[ids])
      end
    end
  end
  let array_other_na = array_na - pull_down_na - pull_up_na

  * footers and clamps: what returns through each
  let footer_na = 0
  let clamp_na = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let clamp_na = clamp_na + 1e9*abs(@n.xm.xarr.xr{$r}.xf.x0.nsg13_lv_nmos[ids])
    foreach k 1 2 3 4
      let footer_na = footer_na + 1e9*abs(@n.xm.xarr.xr{$r}.xf.x{$k}.nsg13_lv_nmos[ids])
    end
  end

  * decoder: the driver pull-ups, off with their outputs low
  let wl_driver_na = 0
  let sl_driver_na = 0
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wl_driver_na = wl_driver_na + 1e9*abs(@n.xm.xdec.xwl{$r}.xm1.nsg13_lv_pmos[ids])
    let sl_driver_na = sl_driver_na + 1e9*abs(@n.xm.xdec.xsl{$r}.xm1.nsg13_lv_pmos[ids])
  end
  let decoder_other_na = decoder_na - wl_driver_na - sl_driver_na

  * columns: sense tail, write driver stacks, the rest
  let sense_tail_na = 0
  let write_stack_na = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sense_tail_na = sense_tail_na + 1e9*abs(@n.xm.xcol{$c}.xsa.xm1.nsg13_lv_nmos[ids])
    let write_stack_na = write_stack_na + 1e9*abs(@n.xm.xcol{$c}.xwd.xm3.nsg13_lv_nmos[ids])
    let write_stack_na = write_stack_na + 1e9*abs(@n.xm.xcol{$c}.xwd.xm6.nsg13_lv_nmos[ids])
  end
  let latch_na = 0
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach k 1 5
      let latch_na = latch_na + 1e9*abs(@n.xm.xcol{$c}.xlat.xm{$k}.nsg13_lv_pmos[ids])
    end
  end
  let columns_other_na = columns_na - access_na - sense_tail_na - write_stack_na - latch_na

  echo "point $point"
  print total_na array_na pull_down_na pull_up_na array_other_na access_na src_mean_mv
  print footer_na clamp_na decoder_na wl_driver_na sl_driver_na decoder_other_na
  print columns_na sense_tail_na write_stack_na latch_na columns_other_na buffers_na
  let footers_on = 1
end
.endc

.end
