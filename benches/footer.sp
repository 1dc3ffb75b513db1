* footer: idle source level and footer off current, then the source line under a full row's read

.include spice/sram_row.sp

vdd vdd 0 {vdd}
vss vss 0 0

* A second footer and clamp on their own, SRC forced to the row's idle
* level. The extracted leaf has no device names that a probe could trust,
* so the footer's share is the current that goes when its gate is taken
* 0.15 V below VSS. That cuts the footer's subthreshold current about 70
* times and leaves the clamp's current as it was; a deeper step lets the
* drain's gate-induced leakage in at -40 C.
vsrc_probe src_probe 0 0
vsl_probe sl_probe 0 0
xprobe src_probe sl_probe vss row_footer

* SL and WL drivers, low in retention
vsl sl_drv 0 0
rsl sl_drv sl 300
vwl wl_drv 0 0
rwl wl_drv wl 300

* precharge and the drawn bitlines to the far row: a dummy row and 16
* rows of Metal3 at 1.66 ohm
vpre pre_drv 0 0
rpre pre_drv pre_n 300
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

* retention
op
let supply = v(vdd)
let src = v(xrow.src)
set top = "$&supply"
let unsettled = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q = v(xrow.xc{$k}.q)
  let qb = v(xrow.xc{$k}.qb)
  if ((q > supply - 0.02) & (qb < src + 0.02)) | ((qb > supply - 0.02) & (q < src + 0.02))
  else
    let unsettled = unsettled + 1
  end
end

echo "footer_unsettled = $&unsettled"
if unsettled > 0
  echo "error: retention point has $&unsettled unsettled cells"
  quit 1
end
let src_mv = 1000 * src
echo "src_idle_mv = $&src_mv"

* Every cell current in the row leaves SRC through the footer or the clamp,
* so the leaf's current at the idle level is the row's leakage.
set src_idle = "$&src"
alter vsrc_probe dc = $src_idle
op
let leaf = -i(vsrc_probe)
set leaf_kept = "$&leaf"
alter vsl_probe dc = -0.15
op
let clamp = -i(vsrc_probe)
let ratio = ($leaf_kept - clamp) / $leaf_kept
let leak_na = 1e9 * $leaf_kept
echo "row_leak_na = $&leak_na"
echo "footer_off_ratio = $&ratio"
alter vsrc_probe dc = 0
alter vsl_probe dc = 0

* full row read, bitlines held by the precharge
alter vsl dc = $top
alter vwl dc = $top
op
let src_mv = 1000 * v(xrow.src)
let far_mv = 1000 * v(xrow.src_far)
let read_ua = -1e6 * i(vpchg)
echo "src_read_mv = $&src_mv"
echo "src_far_mv = $&far_mv"
echo "row_read_ua = $&read_ua"
.endc

.end
