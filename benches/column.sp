* Menvig column: read 0, write 1, read 1, write 0, read 0 and 0 again on the far cell

.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0
vdrv vdrv 0 {vdd}

* column supplies apart, so the idle figure holds only the periphery
vddcol vddcol 0 {vdd}
vsscol vsscol 0 0

* phase timing: 1.25 ns phases, accesses start at 2, 12, 22, 32, 42 and 52 ns
vpre_in pre_in 0 pwl(0n 0 2n 0 2.05n {vdd} 8.25n {vdd} 8.3n 0 12n 0 12.05n {vdd} 18.25n {vdd} 18.3n 0 22n 0 22.05n {vdd} 28.25n {vdd} 28.3n 0 32n 0 32.05n {vdd} 38.25n {vdd} 38.3n 0 42n 0 42.05n {vdd} 48.25n {vdd} 48.3n 0 52n 0 52.05n {vdd} 58.25n {vdd} 58.3n 0)
vwl_in wl_in 0 pwl(0n 0 3.25n 0 3.3n {vdd} 4.5n {vdd} 4.55n 0 13.25n 0 13.3n {vdd} 15.75n {vdd} 15.8n 0 23.25n 0 23.3n {vdd} 24.5n {vdd} 24.55n 0 33.25n 0 33.3n {vdd} 35.75n {vdd} 35.8n 0 43.25n 0 43.3n {vdd} 44.5n {vdd} 44.55n 0 53.25n 0 53.3n {vdd} 54.5n {vdd} 54.55n 0)
vsae_in sae_in 0 pwl(0n 0 4.5n 0 4.55n {vdd} 7.0n {vdd} 7.05n 0 24.5n 0 24.55n {vdd} 27.0n {vdd} 27.05n 0 44.5n 0 44.55n {vdd} 47.0n {vdd} 47.05n 0 54.5n 0 54.55n {vdd} 57.0n {vdd} 57.05n 0)
vwen_in wen_in 0 pwl(0n 0 13.25n 0 13.3n {vdd} 17.0n {vdd} 17.05n 0 33.25n 0 33.3n {vdd} 37.0n {vdd} 37.05n 0)
vd_in d_in 0 pwl(0n 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0)

* control drivers
xdrv_pre pre_n pre_in vdrv vss sg13g2_buf_1
xdrv_wen wen wen_in vdrv vss sg13g2_buf_1
xdrv_sae sae sae_in vdrv vss sg13g2_buf_1
xdrv_d d d_in vdrv vss sg13g2_buf_1

* The drawn word line: a 13.6 ohm entry and 16 cells of Metal1 (52.8 ohm in
* all), loaded by the other 15 cells' access gates and wire, about 9.3 fF
* each by the extracted cell and the access gate area.
xdrv_wl wl_drv wl_in vdrv vss sg13g2_buf_2
cwl_near wl_drv vss 70f
rwl wl_drv wl 52.8
cwl_far wl vss 70f

xcol bl blb pre_n wen sae d q vddcol vsscol column

* output wire and the next stage
rq q q_out 19.8
cq q_out vss 6.75f
xload q_load q_out vdrv vss sg13g2_buf_1

* bitlines: 16 rows of Metal3 at 1.66 ohm; the extracted cells carry their
* wire capacitance, and the far dummy row adds 1.0 fF
cbl_end bl15 vss 1.0f
cblb_end blb15 vss 1.0f
rbl0 bl bl0 1.66
rblb0 blb blb0 1.66
rbl1 bl0 bl1 1.66
rblb1 blb0 blb1 1.66
rbl2 bl1 bl2 1.66
rblb2 blb1 blb2 1.66
rbl3 bl2 bl3 1.66
rblb3 blb2 blb3 1.66
rbl4 bl3 bl4 1.66
rblb4 blb3 blb4 1.66
rbl5 bl4 bl5 1.66
rblb5 blb4 blb5 1.66
rbl6 bl5 bl6 1.66
rblb6 blb5 blb6 1.66
rbl7 bl6 bl7 1.66
rblb7 blb6 blb7 1.66
rbl8 bl7 bl8 1.66
rblb8 blb7 blb8 1.66
rbl9 bl8 bl9 1.66
rblb9 blb8 blb9 1.66
rbl10 bl9 bl10 1.66
rblb10 blb9 blb10 1.66
rbl11 bl10 bl11 1.66
rblb11 blb10 blb11 1.66
rbl12 bl11 bl12 1.66
rblb12 blb11 blb12 1.66
rbl13 bl12 bl13 1.66
rblb13 blb12 blb13 1.66
rbl14 bl13 bl14 1.66
rblb14 blb13 blb14 1.66
rbl15 bl14 bl15 1.66
rblb15 blb14 blb15 1.66

* array, far cell under test, sources on VSS as with the footer closed
xc0 bl0 blb0 vss vss vdd vss sram_cell
xc1 bl1 blb1 vss vss vdd vss sram_cell
xc2 bl2 blb2 vss vss vdd vss sram_cell
xc3 bl3 blb3 vss vss vdd vss sram_cell
xc4 bl4 blb4 vss vss vdd vss sram_cell
xc5 bl5 blb5 vss vss vdd vss sram_cell
xc6 bl6 blb6 vss vss vdd vss sram_cell
xc7 bl7 blb7 vss vss vdd vss sram_cell
xc8 bl8 blb8 vss vss vdd vss sram_cell
xc9 bl9 blb9 vss vss vdd vss sram_cell
xc10 bl10 blb10 vss vss vdd vss sram_cell
xc11 bl11 blb11 vss vss vdd vss sram_cell
xc12 bl12 blb12 vss vss vdd vss sram_cell
xc13 bl13 blb13 vss vss vdd vss sram_cell
xc14 bl14 blb14 vss vss vdd vss sram_cell
xc15 bl15 blb15 wl vss vdd vss sram_cell

* far cell holds 0, the others 1; q opposite to the first read
.nodeset v(xc15.q)=0 v(xc15.qb)={vdd}
.nodeset v(xc0.q)={vdd} v(xc0.qb)=0
.nodeset v(xc1.q)={vdd} v(xc1.qb)=0
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0
.nodeset v(xc3.q)={vdd} v(xc3.qb)=0
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0
.nodeset v(xc5.q)={vdd} v(xc5.qb)=0
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0
.nodeset v(xc7.q)={vdd} v(xc7.qb)=0
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0
.nodeset v(xc9.q)={vdd} v(xc9.qb)=0
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0
.nodeset v(xc11.q)={vdd} v(xc11.qb)=0
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0
.nodeset v(xc13.q)={vdd} v(xc13.qb)=0
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0
.nodeset v(xcol.xlat.qb)=0 v(q)={vdd}

.control
set num_threads=1

* idle operating point, every bistable node checked at its rail
op
let supply = v(vdd)
let half = supply/2
let unsettled = 0
if (v(xc15.q) > 0.02) | (v(xc15.qb) < supply - 0.02)
  let unsettled = unsettled + 1
end
if (v(q) < supply - 0.02) | (v(xcol.xlat.qb) > 0.02)
  let unsettled = unsettled + 1
end
if (v(xcol.sa_out) < supply - 0.02) | (v(xcol.sa_outb) < supply - 0.02)
  let unsettled = unsettled + 1
end
set supply_level = "$&supply"
print unsettled
if unsettled = 0
  let column_idle_na = 1e9*i(vsscol)
  print column_idle_na
else
  echo "column: idle operating point not settled"
end

save v(bl) v(blb) v(bl15) v(blb15) v(q) v(sae) v(pre_n) v(xc15.q) v(xc15.qb)
tran 5p 60n
let supply = $supply_level
let half = supply/2

* reads at 2, 22 and 42 ns, expecting 0, 1, 0
let q_errors = 0
let sa_ns = 0
let split_mv = 1e6
let valid = 1
let starts = vector(3)
let starts[0] = 2n
let starts[1] = 22n
let starts[2] = 42n
let expect = vector(3)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
foreach k 0 1 2
  let t0 = starts[$k]
  let t_sae = -1
  let t_q = -1
  meas tran t_sae when v(sae)=$&half rise=1 td=$&t0
  let t_end = t0 + 5n
  let q_end = half
  meas tran q_end find v(q) at=$&t_end
  if expect[$k] = 1
    meas tran t_q when v(q)=$&half rise=1 td=$&t_sae
    let q_errors = q_errors + (q_end lt 0.9*supply)
  else
    meas tran t_q when v(q)=$&half fall=1 td=$&t_sae
    let q_errors = q_errors + (q_end gt 0.1*supply)
  end
  if (t_sae gt t0 + 2.5n) and (t_sae lt t0 + 3.75n) and (t_q gt t_sae) and (t_q lt t0 + 5n)
    let sa_ns = max(sa_ns, 1e9*(t_q - t_sae))
    meas tran bl_sae find v(bl) at=$&t_sae
    meas tran blb_sae find v(blb) at=$&t_sae
    if expect[$k] = 1
      let split_mv = min(split_mv, 1000*(bl_sae - blb_sae))
    else
      let split_mv = min(split_mv, 1000*(blb_sae - bl_sae))
    end
  else
    let valid = 0
    echo "column: read at $&t0 s has no valid SAE edge or output crossing"
  end
end
* The read at 52 ns returns the 0 that q already holds. While the sense
* amplifier resolves, both of its outputs dip, and the latch must not move.
meas tran q_repeat_peak max v(q) from=52n to=59.9n
let q_errors = q_errors + (q_repeat_peak gt 0.1*supply)
let repeat_peak_mv = 1000*q_repeat_peak
print q_errors repeat_peak_mv
if valid
  print sa_ns split_mv
end

* precharge after the writes at 12 and 32 ns, far end of both bitlines
let precharge_ns = 0
let restored = 1
let level = supply - 0.05
foreach t0 12n 32n
  let t_pre = -1
  meas tran t_pre when v(pre_n)=$&half fall=1 td=$t0
  if (t_pre gt $t0 + 6n) and (t_pre lt $t0 + 7.5n)
    let t_done = t_pre
    foreach line bl15 blb15
      let v_start = 0
      meas tran v_start find v($line) at=$&t_pre
      if v_start lt level
        let t_up = -1
        meas tran t_up when v($line)=$&level rise=1 td=$&t_pre
        if t_up gt t_pre
          let t_done = max(t_done, t_up)
        else
          let restored = 0
          echo "column: $line not restored after the write at $t0"
        end
      end
    end
    if t_done gt t_pre
      let precharge_ns = max(precharge_ns, 1e9*(t_done - t_pre))
    else
      let restored = 0
      echo "column: no bitline was pulled low by the write at $t0"
    end
  else
    let restored = 0
    echo "column: no precharge edge after the write at $t0"
  end
end
if restored
  print precharge_ns
end
.endc

.end
