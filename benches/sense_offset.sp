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

* SAE: pin buffer, the macro's column buffer (one inverter, then four in
* parallel) and 88 um of Metal2 past the other 15 tails, this column last.
* A segment spans two columns: 4.8 ohm, and 7.7 fF of wire and two tail gates
* of 1.5 x 0.13 um.
vsae_in sae_in 0 pwl(0 0 0.1n 0 0.15n {vdd})
xdrv_sae sae_pin sae_in vdrv vss sg13g2_buf_1
xsae_1 sae_pin sae_b vdd vss inv
xsae_2_0 sae_b sae_0 vdd vss inv
xsae_2_1 sae_b sae_0 vdd vss inv
xsae_2_2 sae_b sae_0 vdd vss inv
xsae_2_3 sae_b sae_0 vdd vss inv
rsae_1 sae_0 sae_1 4.8
csae_1 sae_1 vss 7.7f
rsae_2 sae_1 sae_2 4.8
csae_2 sae_2 vss 7.7f
rsae_3 sae_2 sae_3 4.8
csae_3 sae_3 vss 7.7f
rsae_4 sae_3 sae_4 4.8
csae_4 sae_4 vss 7.7f
rsae_5 sae_4 sae_5 4.8
csae_5 sae_5 vss 7.7f
rsae_6 sae_5 sae_6 4.8
csae_6 sae_6 vss 7.7f
rsae_7 sae_6 sae_7 4.8
csae_7 sae_7 vss 7.7f
rsae_8 sae_7 sae 4.8
csae_8 sae vss 3.9f

* bitlines: 16 extracted cells at about 1.25 fF each (Metal3 and the access
* drain) and two dummy rows, about 22 fF each. Nothing drives them once the
* bench starts.
cbl bl vss 22f
cblb blb vss 22f
.ic v(bl)={vdd-max(0,-split)} v(blb)={vdd-max(0,split)}

* the output latch starts holding a 0, as after an earlier read
.ic v(q)=0

* held at their read levels from the rails: precharge off, write driver off
xcol bl blb vdd vss sae vss q vdd vss column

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
