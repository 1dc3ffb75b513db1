* Menvig sense amplifier offset
* One column's periphery with its output latch, floating bitlines and SAE
* through the macro's column buffer. The bitlines start apart by `split` and
* SAE fires; a bisection on `split` finds where the decision flips.

.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param split=0

vdd vdd 0 {vdd}
vss vss 0 0
vdrv vdrv 0 {vdd}

* read levels: precharge off, write driver off
vhigh high 0 {vdd}
xdrv_pre pre_n high vdrv vss sg13g2_buf_1
xdrv_wen wen vss vdrv vss sg13g2_buf_1
xdrv_d d vss vdrv vss sg13g2_buf_1

* SAE: pin buffer, the macro's column buffer (one inverter, then four in
* parallel) and 45 um of Metal2 past the other 15 tails, this column last.
* A segment spans two columns: 2.5 ohm, and 6.8 fF of wire and two tail gates
* of 1.5 x 0.13 um.
vsae_in sae_in 0 pwl(0 0 0.1n 0 0.15n {vdd})
xdrv_sae sae_pin sae_in vdrv vss sg13g2_buf_1
xsae_1 sae_pin sae_b vdd vss inv
xsae_2_0 sae_b sae_0 vdd vss inv
xsae_2_1 sae_b sae_0 vdd vss inv
xsae_2_2 sae_b sae_0 vdd vss inv
xsae_2_3 sae_b sae_0 vdd vss inv
rsae_1 sae_0 sae_1 2.5
csae_1 sae_1 vss 6.8f
rsae_2 sae_1 sae_2 2.5
csae_2 sae_2 vss 6.8f
rsae_3 sae_2 sae_3 2.5
csae_3 sae_3 vss 6.8f
rsae_4 sae_3 sae_4 2.5
csae_4 sae_4 vss 6.8f
rsae_5 sae_4 sae_5 2.5
csae_5 sae_5 vss 6.8f
rsae_6 sae_5 sae_6 2.5
csae_6 sae_6 vss 6.8f
rsae_7 sae_6 sae_7 2.5
csae_7 sae_7 vss 6.8f
rsae_8 sae_7 sae 2.5
csae_8 sae vss 3.4f

* bitlines: 16 rows of Metal2 at 1.3 fF and 16 access drains, about 35 fF
* each. Nothing drives them once the bench starts.
cbl bl vss 35f
cblb blb vss 35f
.ic v(bl)={vdd-max(0,-split)} v(blb)={vdd-max(0,split)}

* the output latch starts holding a 0, as after an earlier read
.ic v(q)=0

xcol bl blb pre_n wen sae d q vdd vss column

* output wire and the next stage
rq q q_out 19.8
cq q_out vss 6.75f
xload q_load q_out vdrv vss sg13g2_buf_1

.control
set num_threads=1
save sae xcol.sa_out xcol.sa_outb bl blb

* Vectors live in the plot of each run, so the bisection keeps its bounds in
* shell variables. Reading a 1 (OUT high) puts the flip point below the split.
set lo = -0.1
set hi = 0.1
repeat 7
  let middle = ($lo + $hi)/2
  set middle = $&middle
  alterparam split = $middle
  reset
  tran 10p 1.2n
  meas tran out_end find v(xcol.sa_out) at=1.19n
  meas tran outb_end find v(xcol.sa_outb) at=1.19n
  if out_end gt outb_end
    set hi = $middle
  else
    set lo = $middle
  end
end

* a bound that never moved means no flip inside +-100 mV
if ($lo gt -0.1) and ($hi lt 0.1)
  let offset_mv = 1000*($lo + $hi)/2
  print offset_mv
else
  echo "sense_offset: no flip between -100 and 100 mV"
end
.endc

.end
