* Menvig cell write trip
* The cell holds a 1 on q with its word line and BLB at VDD and its source on
* VSS, as under a closed footer. BL is swept down from VDD until the cell
* flips; the write trip is the BL level at the flip, so a higher trip is an
* easier write. The long access device and the long pull-up meet at sf.

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xc bl blb wl 0 vdd 0 sram_cell
.nodeset v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
op
set top = $&v(vdd)
dc vbl $top 0 -1m
let top = v(vdd)[0]
let start_q = v(xc.q)[0]
let start_qb = v(xc.qb)[0]

* the sweep must start from a held 1 and end with the cell flipped
let q_last = v(xc.q)[length(v(xc.q))-1]
if (start_q gt 0.9*top) and (start_qb lt 0.1*top) and (q_last lt 0.1*top)
  meas dc trip when v(xc.q)=v(xc.qb)
  let write_trip_mv = 1000*trip
  print write_trip_mv
else
  echo "write_margin: the cell did not start at 1 or never flipped"
end
.endc

.end
