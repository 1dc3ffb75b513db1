* Menvig reset in the middle of an access
* The array starts in retention holding a checkerboard. A read of row 15 and
* a write of row 14 are each cut by rst_n 3 ns after their access edges,
* while the far word line is still up. The write's WL_EN is still high then;
* the read's fell on its own edge 0.5 ns before, and its sense amplifiers are
* on. Row 14 is then written again and every row is read back.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include spice/menvig_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/harness.inc
.include build/benches/reset_access.ic

* the sequencer's outputs leave it after the flip-flop's clock-to-output fall
* (0.398 ns); rst_n falls 3 ns after each cut access's edge
.model sequencer d_cosim simulation="ivlng" delay=0.398282n
+ sim_args=["$ROOT/build/rtl/menvig_drive.vvp" "+program:$ROOT/build/benches/reset_access.hex"
+ "+memory:$ROOT/build/benches/checkerboard.mem" "+reads:16" "+writes:1" "+resets:2" "+reset_ps:3000"]

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.control
set num_threads=1

* as in read_access: trtol back to its usual 7, and reltol 1e-3
set xtrtol=7
option reltol=1e-3
save vdd edge_mark xm.xarr.xr15.wl15 xm.xarr.xr14.wl15
tran 20p 201.5n 0 0.2n

* Far word line of each cut row as the reset leaves the sequencer. The
* marker rises 0.398 ns after each access edge and ramps over 100 ps, and the
* outputs move 0.398 ns after rst_n falls, which is reset_delay after the edge.
let supply = v(vdd)[0]
let reset_delay = 3e-9
let t_read_mark = 0
let t_write_mark = 0
meas tran t_read_mark when v(edge_mark)=0.5 rise=1
meas tran t_write_mark when v(edge_mark)=0.5 rise=2
if (t_read_mark gt 0) and (t_write_mark gt t_read_mark)
  let t_read_cut = t_read_mark - 50e-12 + reset_delay
  let t_write_cut = t_write_mark - 50e-12 + reset_delay
  meas tran wl_read_cut find v(xm.xarr.xr15.wl15) at=$&t_read_cut
  meas tran wl_write_cut find v(xm.xarr.xr14.wl15) at=$&t_write_cut
  let read_cut_wl_pct = 100*wl_read_cut/supply
  let write_cut_wl_pct = 100*wl_write_cut/supply
  let cut_wl_min_pct = min(read_cut_wl_pct, write_cut_wl_pct)
  print read_cut_wl_pct write_cut_wl_pct cut_wl_min_pct
else
  echo "reset_access: no access edges of the two cut accesses"
end
.endc

.end
