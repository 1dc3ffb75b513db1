* Menvig checkerboard through all 256 cells
* The array starts in retention holding a checkerboard. Every row is read,
* written inverse, held with the clock stopped and read again.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include spice/menvig_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/harness.inc
.include build/benches/full_array.ic

* the sequencer's outputs leave it after the flip-flop's clock-to-output fall (0.398 ns)
.model sequencer d_cosim simulation="ivlng" delay=0.398282n
+ sim_args=["$ROOT/build/rtl/menvig_drive.vvp" "+program:$ROOT/build/benches/full_array.hex"
+ "+memory:$ROOT/build/benches/checkerboard.mem" "+reads:32" "+writes:16"]

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.control
set num_threads=1

* ngspice drops trtol to 1 when an XSPICE device is present; 7 is its usual
* value. The read benches also run at reltol 1e-3, which stopped this one on a
* time step too small as a cell flipped at tt, -40 C, so it stays at 5e-4.
set xtrtol=7
option reltol=5e-4
save vdd edge_mark hold_mark xm.xarr.xr15.src xm.xarr.xr14.src xm.pre_n_15 xm.wen_15
tran 50p 100.6u 0 1u

* SRC of the critical row at the retention operating point and at the end of the window
meas tran t_window_end when v(hold_mark)=0.5 fall=1
meas tran src15_op find v(xm.xarr.xr15.src) at=0
meas tran src15_end find v(xm.xarr.xr15.src) at=$&t_window_end
meas tran src14_end find v(xm.xarr.xr14.src) at=$&t_window_end
let src_op_mv = 1000*src15_op
let src_hold_end_mv = 1000*src15_end
let src14_hold_end_mv = 1000*src14_end
print src_op_mv src_hold_end_mv src14_hold_end_mv

* write enable never high at a column while its precharge is on
let half = v(vdd)[0]/2
let fight = (v(xm.wen_15) gt half) and (v(xm.pre_n_15) lt half)
let wen_pre_overlap_points = mean(fight)*length(fight)
print wen_pre_overlap_points
.endc

.end
