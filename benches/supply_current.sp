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

* the sequencer's outputs leave it after the flip-flop's clock-to-output fall (0.398 ns)
.model sequencer d_cosim simulation="ivlng" delay=0.398282n
+ sim_args=["$ROOT/build/rtl/menvig_drive.vvp" "+program:$ROOT/build/benches/supply_current.hex"
+ "+memory:$ROOT/build/benches/checkerboard.mem" "+reads:8" "+writes:8"]

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.control
set num_threads=1

* ngspice drops trtol to 1 when an XSPICE device is present; 7 is its usual
* value. With reltol 1e-3 this halves the run and moves no figure by more
* than a few percent (design notes, CPU time of the transient benches).
set xtrtol=7
option reltol=1e-3
save vdd edge_mark i(vdd) xm.wen_15 xm.pre_n_15 xm.sae_15
tran 20p 175n 0 0.2n

* the program must make eight reads and eight writes
let half = v(vdd)[0]/2
let sae_on = v(xm.sae_15) gt half
let wen_on = v(xm.wen_15) gt half
let points = length(sae_on)
let sae_rises = (sae_on[1,points-1] - sae_on[0,points-2]) gt 0.5
let wen_rises = (wen_on[1,points-1] - wen_on[0,points-2]) gt 0.5
let sense_pulses = mean(sae_rises)*length(sae_rises)
let write_pulses = mean(wen_rises)*length(wen_rises)
print sense_pulses write_pulses

* sixteen access periods from the first access edge
meas tran t_first when v(edge_mark)=0.5 rise=1
meas tran t_last when v(edge_mark)=0.5 rise=16
let span = t_last - t_first
* a mean times a length comes back a hair off a whole number
let program_ran = (abs(sense_pulses - 8) lt 0.5) and (abs(write_pulses - 8) lt 0.5)
if (span gt 149n) and (span lt 151n) and program_ran
  let t_end = t_first + 160e-9
  meas tran i_avg avg i(vdd) from=$&t_first to=$&t_end
  let avg_ua = -1e6*i_avg
  print avg_ua
else
  echo "supply_current: not eight reads and eight writes in sixteen access periods"
end

let fight = (v(xm.wen_15) gt half) and (v(xm.pre_n_15) lt half)
let wen_pre_overlap_points = mean(fight)*length(fight)
print wen_pre_overlap_points
.endc

.end
