* hold_margin: butterfly of every cell of a row in retention, at the row's own source level
* Typed out by benches/margin_benches.py; edit that script, not this file.

.include spice/sram_row.sp

vdd vdd 0 {vdd}
vss vss 0 0

* retention: SL and WL low, precharge on
vsl sl_drv 0 0
rsl sl_drv sl 300
vwl wl_drv 0 0
rwl wl_drv wl 300
vpre pre_drv 0 0
rpre pre_drv pre_n 300

* precharge and the drawn bitlines
vpchg pchg 0 {vdd}
xpre0 bp0 bbp0 pre_n pchg precharge
rbw0 bp0 bl0 28.2
rbbw0 bbp0 blb0 28.2
xpre1 bp1 bbp1 pre_n pchg precharge
rbw1 bp1 bl1 28.2
rbbw1 bbp1 blb1 28.2
xpre2 bp2 bbp2 pre_n pchg precharge
rbw2 bp2 bl2 28.2
rbbw2 bbp2 blb2 28.2
xpre3 bp3 bbp3 pre_n pchg precharge
rbw3 bp3 bl3 28.2
rbbw3 bbp3 blb3 28.2
xpre4 bp4 bbp4 pre_n pchg precharge
rbw4 bp4 bl4 28.2
rbbw4 bbp4 blb4 28.2
xpre5 bp5 bbp5 pre_n pchg precharge
rbw5 bp5 bl5 28.2
rbbw5 bbp5 blb5 28.2
xpre6 bp6 bbp6 pre_n pchg precharge
rbw6 bp6 bl6 28.2
rbbw6 bbp6 blb6 28.2
xpre7 bp7 bbp7 pre_n pchg precharge
rbw7 bp7 bl7 28.2
rbbw7 bbp7 blb7 28.2
xpre8 bp8 bbp8 pre_n pchg precharge
rbw8 bp8 bl8 28.2
rbbw8 bbp8 blb8 28.2
xpre9 bp9 bbp9 pre_n pchg precharge
rbw9 bp9 bl9 28.2
rbbw9 bbp9 blb9 28.2
xpre10 bp10 bbp10 pre_n pchg precharge
rbw10 bp10 bl10 28.2
rbbw10 bbp10 blb10 28.2
xpre11 bp11 bbp11 pre_n pchg precharge
rbw11 bp11 bl11 28.2
rbbw11 bbp11 blb11 28.2
xpre12 bp12 bbp12 pre_n pchg precharge
rbw12 bp12 bl12 28.2
rbbw12 bbp12 blb12 28.2
xpre13 bp13 bbp13 pre_n pchg precharge
rbw13 bp13 bl13 28.2
rbbw13 bbp13 blb13 28.2
xpre14 bp14 bbp14 pre_n pchg precharge
rbw14 bp14 bl14 28.2
rbbw14 bbp14 blb14 28.2
xpre15 bp15 bbp15 pre_n pchg precharge
rbw15 bp15 bl15 28.2
rbbw15 bbp15 blb15 28.2

xrow bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl sl vdd vss sram_row

* Every node of the source line is pinned at its solved level before the
* sweeps. Sixteen cells forced at once would otherwise load the line with
* sixteen times one cell's trip current. Pins and forcing resistors reach into
* the row by hierarchical node name, so each device keeps its own mismatch draw.
vpin0 pin0 0 0
rpin0 pin0 xrow.src 1e15
vpin1 pin1 0 0
rpin1 pin1 xrow.src_l1 1e15
vpin2 pin2 0 0
rpin2 pin2 xrow.src_l2 1e15
vpin3 pin3 0 0
rpin3 pin3 xrow.src_l3 1e15
vpin4 pin4 0 0
rpin4 pin4 xrow.src_l4 1e15
vpin5 pin5 0 0
rpin5 pin5 xrow.src_l5 1e15
vpin6 pin6 0 0
rpin6 pin6 xrow.src_l6 1e15
vpin7 pin7 0 0
rpin7 pin7 xrow.src_l7 1e15
vpin8 pin8 0 0
rpin8 pin8 xrow.src_l8 1e15
vpin9 pin9 0 0
rpin9 pin9 xrow.src_l9 1e15
vpin10 pin10 0 0
rpin10 pin10 xrow.src_l10 1e15
vpin11 pin11 0 0
rpin11 pin11 xrow.src_l11 1e15
vpin12 pin12 0 0
rpin12 pin12 xrow.src_l12 1e15
vpin13 pin13 0 0
rpin13 pin13 xrow.src_l13 1e15
vpin14 pin14 0 0
rpin14 pin14 xrow.src_l14 1e15
vpin15 pin15 0 0
rpin15 pin15 xrow.src_l15 1e15
vforce force 0 0
rfq0 force xrow.xc0.q 1e15
rfqb0 force xrow.xc0.qb 1e15
rfq1 force xrow.xc1.q 1e15
rfqb1 force xrow.xc1.qb 1e15
rfq2 force xrow.xc2.q 1e15
rfqb2 force xrow.xc2.qb 1e15
rfq3 force xrow.xc3.q 1e15
rfqb3 force xrow.xc3.qb 1e15
rfq4 force xrow.xc4.q 1e15
rfqb4 force xrow.xc4.qb 1e15
rfq5 force xrow.xc5.q 1e15
rfqb5 force xrow.xc5.qb 1e15
rfq6 force xrow.xc6.q 1e15
rfqb6 force xrow.xc6.qb 1e15
rfq7 force xrow.xc7.q 1e15
rfqb7 force xrow.xc7.qb 1e15
rfq8 force xrow.xc8.q 1e15
rfqb8 force xrow.xc8.qb 1e15
rfq9 force xrow.xc9.q 1e15
rfqb9 force xrow.xc9.qb 1e15
rfq10 force xrow.xc10.q 1e15
rfqb10 force xrow.xc10.qb 1e15
rfq11 force xrow.xc11.q 1e15
rfqb11 force xrow.xc11.qb 1e15
rfq12 force xrow.xc12.q 1e15
rfqb12 force xrow.xc12.qb 1e15
rfq13 force xrow.xc13.q 1e15
rfqb13 force xrow.xc13.qb 1e15
rfq14 force xrow.xc14.q 1e15
rfqb14 force xrow.xc14.qb 1e15
rfq15 force xrow.xc15.q 1e15
rfqb15 force xrow.xc15.qb 1e15

* checkerboard along the row
.nodeset v(xrow.xc0.q)=0 v(xrow.xc0.qb)={vdd} v(xrow.xc1.q)={vdd} v(xrow.xc1.qb)=0
.nodeset v(xrow.xc2.q)=0 v(xrow.xc2.qb)={vdd} v(xrow.xc3.q)={vdd} v(xrow.xc3.qb)=0
.nodeset v(xrow.xc4.q)=0 v(xrow.xc4.qb)={vdd} v(xrow.xc5.q)={vdd} v(xrow.xc5.qb)=0
.nodeset v(xrow.xc6.q)=0 v(xrow.xc6.qb)={vdd} v(xrow.xc7.q)={vdd} v(xrow.xc7.qb)=0
.nodeset v(xrow.xc8.q)=0 v(xrow.xc8.qb)={vdd} v(xrow.xc9.q)={vdd} v(xrow.xc9.qb)=0
.nodeset v(xrow.xc10.q)=0 v(xrow.xc10.qb)={vdd} v(xrow.xc11.q)={vdd} v(xrow.xc11.qb)=0
.nodeset v(xrow.xc12.q)=0 v(xrow.xc12.qb)={vdd} v(xrow.xc13.q)={vdd} v(xrow.xc13.qb)=0
.nodeset v(xrow.xc14.q)=0 v(xrow.xc14.qb)={vdd} v(xrow.xc15.q)={vdd} v(xrow.xc15.qb)=0

.control
set num_threads=1

* retention point of the whole row
op
let supply = v(vdd)
set top = "$&supply"
let unsettled = 0
set taps = ( src_c0 src_c1 src_c2 src_c3 src_c4 src_c5 src_c6 src_c7 src_c8 src_c9 src_c10 src_c11 src_c12 src_c13 src_c14 src_far )
let k = 0
foreach tap $taps
  set cell = "$&k"
  let q = v(xrow.xc{$cell}.q)
  let qb = v(xrow.xc{$cell}.qb)
  let low = v(xrow.$tap)
  if ((q > supply - 0.02) & (qb < low + 0.02)) | ((qb > supply - 0.02) & (q < low + 0.02))
  else
    let unsettled = unsettled + 1
  end
  let k = k + 1
end
let src_mv = 1000 * v(xrow.src)
let far_mv = 1000 * v(xrow.src_far)
echo "src_hold_mv = $&src_mv"
echo "src_far_mv = $&far_mv"
echo "hold_unsettled = $&unsettled"

* A cell lost to a failed operating point would leave SRC at a false level,
* so no curve is written and the margin script fails.
if unsettled > 0
  echo "error: hold point has $&unsettled unsettled cells"
  quit 1
end

* source line pinned
set line = ( src src_l1 src_l2 src_l3 src_l4 src_l5 src_l6 src_l7 src_l8 src_l9 src_l10 src_l11 src_l12 src_l13 src_l14 src_l15 )
let k = 0
foreach node $line
  let level = v(xrow.$node)
  set level = "$&level"
  set pin = "$&k"
  alter vpin$pin dc = $level
  alter rpin$pin = 1
  let k = k + 1
end

* transfer curves
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rfq{$k} = 1
end
dc vforce 0 $top 0.01
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  wrdata hold_q{$k}.dat v(xrow.xc{$k}.qb)
  alter rfq{$k} = 1e15
  alter rfqb{$k} = 1
end
dc vforce 0 $top 0.01
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  wrdata hold_qb{$k}.dat v(xrow.xc{$k}.q)
end
.endc

.end
