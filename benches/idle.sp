* Menvig idle current with every row in retention
* Operating point with the array holding a checkerboard and every control pin
* at its idle level, then a second point with every select line held high.
* Each point is the last of a sweep of `set` from 1 to 0 (see idle.force), so
* values are read at index 4.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include spice/menvig_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/idle.force

* The checks read some 560 vectors one at a time, which took half the run
* with every node saved. A node left out stops the run with an error.
.include build/benches/idle.save

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vlow low 0 0

* idle levels: no select, no word line, precharge on, drivers and sense off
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
+ sel_en wl_en pre_n wen sae vdd 0 menvig_macro

* every select line held high for the second point; open at the first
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

* At -40 C the first point's Newton iterations can run out before gmin
* stepping starts on a well-conditioned path, and then every stepping fails.
* In idle each row's source line reaches the rest of the circuit only
* through off footers, the clamp's subthreshold current and cell leakage,
* which leaves the first point near-singular at ss_cold, 125 C. Each node
* gets 1e15 ohm to ground: 10925 equations at 1.08 V draw at most 12 pA.
option itl1=1000 rshunt=1e15
dc vset 1 0 -0.25
let supply = v(vdd)[4]
let idle_ua = -1e6*i(vdd)[4]
print idle_ua
set idle_kept = "$&idle_ua"

* SRC of every row at the idle point
let src_min = supply
let src_max = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let s = v(xm.xarr.xr{$r}.src)[4]
  if s < src_min
    let src_min = s
  end
  if s > src_max
    let src_max = s
  end
end
let src_idle_mv = 1000*v(xm.xarr.xr15.src)[4]
let src_idle_min_mv = 1000*src_min
let src_idle_max_mv = 1000*src_max
print src_idle_mv src_idle_min_mv src_idle_max_mv

* storage nodes not at a rail: a 1 within 20 mV of VDD, a 0 within 20 mV of its SRC or VSS
let unsettled_nodes = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let s = v(xm.xarr.xr{$r}.src)[4]
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xm.xarr.xr{$r}.xc{$c}.q)[4]
    let qb = v(xm.xarr.xr{$r}.xc{$c}.qb)[4]
    let q_ok = (abs(q - supply) lt 0.02) or (abs(q - s) lt 0.02) or (abs(q) lt 0.02)
    let qb_ok = (abs(qb - supply) lt 0.02) or (abs(qb - s) lt 0.02) or (abs(qb) lt 0.02)
    let both = abs(q - qb) gt 0.5*supply
    let unsettled_nodes = unsettled_nodes + (1 - q_ok) + (1 - qb_ok) + (1 - both)
  end
end
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(q{$c})[4]
  let qb = v(xm.xcol{$c}.xlat.qb)[4]
  let q_ok = (abs(q - supply) lt 0.02) or (abs(q) lt 0.02)
  let both = abs(q - qb) gt 0.5*supply
  let unsettled_nodes = unsettled_nodes + (1 - q_ok) + (1 - both)
end
print unsettled_nodes

* every footer on
alterparam force_ohm=1
reset
dc vset 1 0 -0.25
let footers_on_ua = -1e6*i(vdd)[4]
let retention_ratio = $idle_kept/footers_on_ua
print footers_on_ua retention_ratio
.endc

.end
