* decoder: two row accesses with phase timing, wrong-row check and idle supply current

.include spice/sram_row.sp
.include spice/row_decoder.sp

vdd vdd 0 {vdd}
vdec vdd_dec 0 {vdd}
vss vss 0 0

* stimulus: address and SEL_EN at 1 ns, WL_EN a phase later for one phase,
* SEL_EN low at phase 5; then the same for the second address at 11 ns
.param t1=1n t2=11n ph=1.25n edge=50p
va0 a0_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
va1 a1_src 0 pwl(0 0 {t2} 0 {t2+edge} {vdd})
va2 a2_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0)
va3 a3_src 0 pwl(0 0 {t2} 0 {t2+edge} {vdd})
vsel sel_src 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+5*ph} {vdd} {t1+5*ph+edge} 0 {t2} 0 {t2+edge} {vdd} {t2+5*ph} {vdd} {t2+5*ph+edge} 0)
vwl wl_src 0 pwl(0 0 {t1+ph} 0 {t1+ph+edge} {vdd} {t1+2*ph} {vdd} {t1+2*ph+edge} 0 {t2+ph} 0 {t2+ph+edge} {vdd} {t2+2*ph} {vdd} {t2+2*ph+edge} 0)

* input drivers, as the macro's buffers
xa0_buf a0 a0_src vdd vss sg13g2_buf_1
xa1_buf a1 a1_src vdd vss sg13g2_buf_1
xa2_buf a2 a2_src vdd vss sg13g2_buf_1
xa3_buf a3 a3_src vdd vss sg13g2_buf_1
xsel_buf sel_en sel_src vdd vss sg13g2_buf_4
xwl_buf wl_en wl_src vdd vss sg13g2_buf_4

xdec a0 a1 a2 a3 sel_en wl_en
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_dec vss row_decoder

* bitlines held high through a precharge-like pull-up
vbit bit 0 {vdd}
rbl0_r5 bit bl0_r5 1k
rblb0_r5 bit blb0_r5 1k
rbl1_r5 bit bl1_r5 1k
rblb1_r5 bit blb1_r5 1k
rbl2_r5 bit bl2_r5 1k
rblb2_r5 bit blb2_r5 1k
rbl3_r5 bit bl3_r5 1k
rblb3_r5 bit blb3_r5 1k
rbl4_r5 bit bl4_r5 1k
rblb4_r5 bit blb4_r5 1k
rbl5_r5 bit bl5_r5 1k
rblb5_r5 bit blb5_r5 1k
rbl6_r5 bit bl6_r5 1k
rblb6_r5 bit blb6_r5 1k
rbl7_r5 bit bl7_r5 1k
rblb7_r5 bit blb7_r5 1k
rbl8_r5 bit bl8_r5 1k
rblb8_r5 bit blb8_r5 1k
rbl9_r5 bit bl9_r5 1k
rblb9_r5 bit blb9_r5 1k
rbl10_r5 bit bl10_r5 1k
rblb10_r5 bit blb10_r5 1k
rbl11_r5 bit bl11_r5 1k
rblb11_r5 bit blb11_r5 1k
rbl12_r5 bit bl12_r5 1k
rblb12_r5 bit blb12_r5 1k
rbl13_r5 bit bl13_r5 1k
rblb13_r5 bit blb13_r5 1k
rbl14_r5 bit bl14_r5 1k
rblb14_r5 bit blb14_r5 1k
rbl15_r5 bit bl15_r5 1k
rblb15_r5 bit blb15_r5 1k
rbl0_r10 bit bl0_r10 1k
rblb0_r10 bit blb0_r10 1k
rbl1_r10 bit bl1_r10 1k
rblb1_r10 bit blb1_r10 1k
rbl2_r10 bit bl2_r10 1k
rblb2_r10 bit blb2_r10 1k
rbl3_r10 bit bl3_r10 1k
rblb3_r10 bit blb3_r10 1k
rbl4_r10 bit bl4_r10 1k
rblb4_r10 bit blb4_r10 1k
rbl5_r10 bit bl5_r10 1k
rblb5_r10 bit blb5_r10 1k
rbl6_r10 bit bl6_r10 1k
rblb6_r10 bit blb6_r10 1k
rbl7_r10 bit bl7_r10 1k
rblb7_r10 bit blb7_r10 1k
rbl8_r10 bit bl8_r10 1k
rblb8_r10 bit blb8_r10 1k
rbl9_r10 bit bl9_r10 1k
rblb9_r10 bit blb9_r10 1k
rbl10_r10 bit bl10_r10 1k
rblb10_r10 bit blb10_r10 1k
rbl11_r10 bit bl11_r10 1k
rblb11_r10 bit blb11_r10 1k
rbl12_r10 bit bl12_r10 1k
rblb12_r10 bit blb12_r10 1k
rbl13_r10 bit bl13_r10 1k
rblb13_r10 bit blb13_r10 1k
rbl14_r10 bit bl14_r10 1k
rblb14_r10 bit blb14_r10 1k
rbl15_r10 bit bl15_r10 1k
rblb15_r10 bit blb15_r10 1k

* the two rows under test, SL through 40 um of wire to the footer
rsl_wire5 sl5 sl5_row 18
csl_wire5 sl5_row vss 6f
xrow5 bl0_r5 bl1_r5 bl2_r5 bl3_r5 bl4_r5 bl5_r5 bl6_r5 bl7_r5 bl8_r5 bl9_r5 bl10_r5 bl11_r5 bl12_r5 bl13_r5 bl14_r5 bl15_r5
+ blb0_r5 blb1_r5 blb2_r5 blb3_r5 blb4_r5 blb5_r5 blb6_r5 blb7_r5 blb8_r5 blb9_r5 blb10_r5 blb11_r5 blb12_r5 blb13_r5 blb14_r5 blb15_r5
+ wl5 sl5_row vdd vss sram_row
rsl_wire10 sl10 sl10_row 18
csl_wire10 sl10_row vss 6f
xrow10 bl0_r10 bl1_r10 bl2_r10 bl3_r10 bl4_r10 bl5_r10 bl6_r10 bl7_r10 bl8_r10 bl9_r10 bl10_r10 bl11_r10 bl12_r10 bl13_r10 bl14_r10 bl15_r10
+ blb0_r10 blb1_r10 blb2_r10 blb3_r10 blb4_r10 blb5_r10 blb6_r10 blb7_r10 blb8_r10 blb9_r10 blb10_r10 blb11_r10 blb12_r10 blb13_r10 blb14_r10 blb15_r10
+ wl10 sl10_row vdd vss sram_row

* other rows: footer gate and wire on SL, access gates and wire on WL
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
csl6 sl6 vss 13f
cwl6 wl6 vss 42f
csl7 sl7 vss 13f
cwl7 wl7 vss 42f
csl8 sl8 vss 13f
cwl8 wl8 vss 42f
csl9 sl9 vss 13f
cwl9 wl9 vss 42f
csl11 sl11 vss 13f
cwl11 wl11 vss 42f
csl12 sl12 vss 13f
cwl12 wl12 vss 42f
csl13 sl13 vss 13f
cwl13 wl13 vss 42f
csl14 sl14 vss 13f
cwl14 wl14 vss 42f
csl15 sl15 vss 13f
cwl15 wl15 vss 42f

* retention checkerboard in both rows
.nodeset v(xrow5.xc0.q)=0 v(xrow5.xc0.qb)={vdd} v(xrow5.xc1.q)={vdd} v(xrow5.xc1.qb)=0
.nodeset v(xrow5.xc2.q)=0 v(xrow5.xc2.qb)={vdd} v(xrow5.xc3.q)={vdd} v(xrow5.xc3.qb)=0
.nodeset v(xrow5.xc4.q)=0 v(xrow5.xc4.qb)={vdd} v(xrow5.xc5.q)={vdd} v(xrow5.xc5.qb)=0
.nodeset v(xrow5.xc6.q)=0 v(xrow5.xc6.qb)={vdd} v(xrow5.xc7.q)={vdd} v(xrow5.xc7.qb)=0
.nodeset v(xrow5.xc8.q)=0 v(xrow5.xc8.qb)={vdd} v(xrow5.xc9.q)={vdd} v(xrow5.xc9.qb)=0
.nodeset v(xrow5.xc10.q)=0 v(xrow5.xc10.qb)={vdd} v(xrow5.xc11.q)={vdd} v(xrow5.xc11.qb)=0
.nodeset v(xrow5.xc12.q)=0 v(xrow5.xc12.qb)={vdd} v(xrow5.xc13.q)={vdd} v(xrow5.xc13.qb)=0
.nodeset v(xrow5.xc14.q)=0 v(xrow5.xc14.qb)={vdd} v(xrow5.xc15.q)={vdd} v(xrow5.xc15.qb)=0
.nodeset v(xrow10.xc0.q)=0 v(xrow10.xc0.qb)={vdd} v(xrow10.xc1.q)={vdd} v(xrow10.xc1.qb)=0
.nodeset v(xrow10.xc2.q)=0 v(xrow10.xc2.qb)={vdd} v(xrow10.xc3.q)={vdd} v(xrow10.xc3.qb)=0
.nodeset v(xrow10.xc4.q)=0 v(xrow10.xc4.qb)={vdd} v(xrow10.xc5.q)={vdd} v(xrow10.xc5.qb)=0
.nodeset v(xrow10.xc6.q)=0 v(xrow10.xc6.qb)={vdd} v(xrow10.xc7.q)={vdd} v(xrow10.xc7.qb)=0
.nodeset v(xrow10.xc8.q)=0 v(xrow10.xc8.qb)={vdd} v(xrow10.xc9.q)={vdd} v(xrow10.xc9.qb)=0
.nodeset v(xrow10.xc10.q)=0 v(xrow10.xc10.qb)={vdd} v(xrow10.xc11.q)={vdd} v(xrow10.xc11.qb)=0
.nodeset v(xrow10.xc12.q)=0 v(xrow10.xc12.qb)={vdd} v(xrow10.xc13.q)={vdd} v(xrow10.xc13.qb)=0
.nodeset v(xrow10.xc14.q)=0 v(xrow10.xc14.qb)={vdd} v(xrow10.xc15.q)={vdd} v(xrow10.xc15.qb)=0

* decoder in its idle state for address 0; from a blank guess the operating point
* falls back to gmin stepping, which drops the cells' nodesets
.nodeset v(xdec.a0_n)={vdd} v(xdec.a1_n)={vdd} v(xdec.a2_n)={vdd} v(xdec.a3_n)={vdd}
.nodeset v(xdec.low0_n)=0 v(xdec.low0)={vdd} v(xdec.low1_n)={vdd} v(xdec.low1)=0 v(xdec.low2_n)={vdd} v(xdec.low2)=0 v(xdec.low3_n)={vdd} v(xdec.low3)=0
.nodeset v(xdec.high0_n)=0 v(xdec.high0)={vdd} v(xdec.high1_n)={vdd} v(xdec.high1)=0 v(xdec.high2_n)={vdd} v(xdec.high2)=0 v(xdec.high3_n)={vdd} v(xdec.high3)=0
.nodeset v(xdec.sl0_n)={vdd} v(xdec.wl0_n)={vdd} v(xdec.sl1_n)={vdd} v(xdec.wl1_n)={vdd} v(xdec.sl2_n)={vdd} v(xdec.wl2_n)={vdd} v(xdec.sl3_n)={vdd} v(xdec.wl3_n)={vdd}
.nodeset v(xdec.sl4_n)={vdd} v(xdec.wl4_n)={vdd} v(xdec.sl5_n)={vdd} v(xdec.wl5_n)={vdd} v(xdec.sl6_n)={vdd} v(xdec.wl6_n)={vdd} v(xdec.sl7_n)={vdd} v(xdec.wl7_n)={vdd}
.nodeset v(xdec.sl8_n)={vdd} v(xdec.wl8_n)={vdd} v(xdec.sl9_n)={vdd} v(xdec.wl9_n)={vdd} v(xdec.sl10_n)={vdd} v(xdec.wl10_n)={vdd} v(xdec.sl11_n)={vdd} v(xdec.wl11_n)={vdd}
.nodeset v(xdec.sl12_n)={vdd} v(xdec.wl12_n)={vdd} v(xdec.sl13_n)={vdd} v(xdec.wl13_n)={vdd} v(xdec.sl14_n)={vdd} v(xdec.wl14_n)={vdd} v(xdec.sl15_n)={vdd} v(xdec.wl15_n)={vdd}

.control
set num_threads=1

* idle point: all inputs low, every SL and WL low
op
let supply = v(vdd)
let half = supply / 2
let idle_na = -1e9 * i(vdec)
let unsettled = 0
let src = v(xrow5.src)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xrow5.xc{$k}.q)
  let qb = v(xrow5.xc{$k}.qb)
  if ((q > supply - 0.02) & (qb < src + 0.02)) | ((qb > supply - 0.02) & (q < src + 0.02))
  else
    let unsettled = unsettled + 1
  end
end
let src = v(xrow10.src)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xrow10.xc{$k}.q)
  let qb = v(xrow10.xc{$k}.qb)
  if ((q > supply - 0.02) & (qb < src + 0.02)) | ((qb > supply - 0.02) & (q < src + 0.02))
  else
    let unsettled = unsettled + 1
  end
end
echo "decoder_idle_na = $&idle_na"
echo "row_unsettled = $&unsettled"
set half = "$&half"

tran 10p 19n
let half = $half

* A failed meas keeps an old value, so every edge is measured into probe
* after a reset, and a result is printed only when its edges were found.
let sl_worst = -1
let wl_worst = -1
let fall_worst = -1
let src_worst = -1
let missing = 0
let wrong = 0

* access 1, row 5
let t_sel = -1
let t_sl = -1
let t_wl_on = -1
let t_wl = -1
let t_wl_off = -1
let t_wl_fall = -1
let t_src = -1
let probe = -1
meas tran probe when v(sel_en)=$half rise=1 td=0.5n
let t_sel = probe
if t_sel > 0
  let probe = -1
  meas tran probe when v(sl5)=$half rise=1 td=$&t_sel
  let t_sl = probe
  let probe = -1
  meas tran probe when v(xrow5.src_far)=0.05 fall=1 td=$&t_sel
  let t_src = probe
end
let probe = -1
meas tran probe when v(wl_en)=$half rise=1 td=0.5n
let t_wl_on = probe
let probe = -1
meas tran probe when v(wl_en)=$half fall=1 td=0.5n
let t_wl_off = probe
if t_wl_on > 0
  let probe = -1
  meas tran probe when v(xrow5.wl15)=$half rise=1 td=$&t_wl_on
  let t_wl = probe
end
if t_wl_off > 0
  let probe = -1
  meas tran probe when v(xrow5.wl15)=$half fall=1 td=$&t_wl_off
  let t_wl_fall = probe
end
if (t_sel > 0) & (t_sl > t_sel)
  let sl_worst = max(sl_worst, 1e9 * (t_sl - t_sel))
else
  let missing = missing + 1
end
if (t_wl_on > 0) & (t_wl > t_wl_on)
  let wl_worst = max(wl_worst, 1e9 * (t_wl - t_wl_on))
else
  let missing = missing + 1
end
if (t_wl_off > 0) & (t_wl_fall > t_wl_off)
  let fall_worst = max(fall_worst, 1e9 * (t_wl_fall - t_wl_off))
else
  let missing = missing + 1
end
* SRC already below 50 mV at SEL_EN counts as no delay
if t_sel > 0
  if t_src > t_sel
    let src_worst = max(src_worst, 1e9 * (t_src - t_sel))
  else
    let probe = 1
    meas tran probe find v(xrow5.src_far) at=$&t_sel
    let src_at_sel = probe
    if src_at_sel < 0.05
      let src_worst = max(src_worst, 0)
    else
      let missing = missing + 1
    end
  end
end

* unselected rows while WL_EN is high
if (t_wl_on > 0) & (t_wl_off > t_wl_on)
  foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    let probe = 10
    meas tran probe max v(sl{$row}) from=$&t_wl_on to=$&t_wl_off
    let peak_sl = probe
    let probe = 10
    meas tran probe max v(wl{$row}) from=$&t_wl_on to=$&t_wl_off
    let peak_wl = probe
    if (peak_sl > half) | (peak_wl > half)
      let wrong = wrong + 1
    end
  end
else
  let wrong = wrong + 100
end

* access 2, row 10
let t_sel = -1
let t_sl = -1
let t_wl_on = -1
let t_wl = -1
let t_wl_off = -1
let t_wl_fall = -1
let t_src = -1
let probe = -1
meas tran probe when v(sel_en)=$half rise=1 td=10.5n
let t_sel = probe
if t_sel > 0
  let probe = -1
  meas tran probe when v(sl10)=$half rise=1 td=$&t_sel
  let t_sl = probe
  let probe = -1
  meas tran probe when v(xrow10.src_far)=0.05 fall=1 td=$&t_sel
  let t_src = probe
end
let probe = -1
meas tran probe when v(wl_en)=$half rise=1 td=10.5n
let t_wl_on = probe
let probe = -1
meas tran probe when v(wl_en)=$half fall=1 td=10.5n
let t_wl_off = probe
if t_wl_on > 0
  let probe = -1
  meas tran probe when v(xrow10.wl15)=$half rise=1 td=$&t_wl_on
  let t_wl = probe
end
if t_wl_off > 0
  let probe = -1
  meas tran probe when v(xrow10.wl15)=$half fall=1 td=$&t_wl_off
  let t_wl_fall = probe
end
if (t_sel > 0) & (t_sl > t_sel)
  let sl_worst = max(sl_worst, 1e9 * (t_sl - t_sel))
else
  let missing = missing + 1
end
if (t_wl_on > 0) & (t_wl > t_wl_on)
  let wl_worst = max(wl_worst, 1e9 * (t_wl - t_wl_on))
else
  let missing = missing + 1
end
if (t_wl_off > 0) & (t_wl_fall > t_wl_off)
  let fall_worst = max(fall_worst, 1e9 * (t_wl_fall - t_wl_off))
else
  let missing = missing + 1
end
* SRC already below 50 mV at SEL_EN counts as no delay
if t_sel > 0
  if t_src > t_sel
    let src_worst = max(src_worst, 1e9 * (t_src - t_sel))
  else
    let probe = 1
    meas tran probe find v(xrow10.src_far) at=$&t_sel
    let src_at_sel = probe
    if src_at_sel < 0.05
      let src_worst = max(src_worst, 0)
    else
      let missing = missing + 1
    end
  end
end

* unselected rows while WL_EN is high
if (t_wl_on > 0) & (t_wl_off > t_wl_on)
  foreach row 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
    let probe = 10
    meas tran probe max v(sl{$row}) from=$&t_wl_on to=$&t_wl_off
    let peak_sl = probe
    let probe = 10
    meas tran probe max v(wl{$row}) from=$&t_wl_on to=$&t_wl_off
    let peak_wl = probe
    if (peak_sl > half) | (peak_wl > half)
      let wrong = wrong + 1
    end
  end
else
  let wrong = wrong + 100
end

* A select line may pulse while the address settles under SEL_EN, which
* only closes that row's footer for a moment and pulls its SRC toward VSS.
* A word line must never rise on a row that is not read.
let sl_glitch = 0
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let probe = 10
  meas tran probe max v(wl{$row}) from=0.5n to=18.9n
  if probe > half
    let wrong = wrong + 1
  end
  let probe = 10
  meas tran probe max v(sl{$row}) from=0.5n to=18.9n
  let sl_glitch = max(sl_glitch, probe)
end

if missing = 0
  echo "sl_glitch_v = $&sl_glitch"
  echo "sl_rise_ns = $&sl_worst"
  echo "wl_rise_ns = $&wl_worst"
  echo "wl_fall_ns = $&fall_worst"
  echo "src_low_ns = $&src_worst"
  echo "wrong_rows = $&wrong"
else
  echo "error: $&missing edges not found, no timing figures"
end
.endc

.end
