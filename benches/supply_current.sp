* Menvig supply current at 100 MHz
* Sixteen accesses back to back, writes of inverse data alternating with
* reads, averaged over the macro's own supply.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include spice/menvig_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/harness.inc
.include build/benches/supply_current.ic

.model sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/menvig_drive.vvp" "+program:$ROOT/build/benches/supply_current.hex" "+memory:$ROOT/build/benches/checkerboard.mem"]

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.control
set num_threads=1
save vdd edge_mark i(vdd) xm.wen_15 xm.pre_n_15
tran 20p 175n 0 0.2n

* sixteen access periods from the first access edge
meas tran t_first when v(edge_mark)=0.5 rise=1
meas tran t_last when v(edge_mark)=0.5 rise=16
let span = t_last - t_first
if (span gt 149n) and (span lt 151n)
  let t_end = t_first + 160e-9
  meas tran i_avg avg i(vdd) from=$&t_first to=$&t_end
  let avg_ua = -1e6*i_avg
  print avg_ua
else
  echo "supply_current: sixteen accesses not found"
end

let half = v(vdd)[0]/2
let fight = (v(xm.wen_15) gt half) and (v(xm.pre_n_15) lt half)
let wen_pre_overlap_points = mean(fight)*length(fight)
print wen_pre_overlap_points
.endc

.end
