* Menvig read access of the far cell
* One read of row 15 from retention, in two macros on the same control pins.
* Every q starts opposite to the word read. The first macro's row holds 0x5555,
* so column 15 (the far end of the word line, a stored 0) must fall and column
* 14 (a stored 1) must rise. The second holds 0xFFFF, the word that the
* coupling of each BLB to the next column's BL hurts most, and both columns
* must rise. Access time runs from the access clock edge, and each figure is
* the worse of the two words.

.include spice/sram_row.sp
.include spice/sram_array.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include spice/menvig_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/benches/harness.inc
.include build/benches/read_access.ic
.include build/benches/read_access_coupled.inc

* the sequencer's outputs leave it after the flip-flop's clock-to-output fall (0.398 ns)
.model sequencer d_cosim simulation="ivlng" delay=0.398282n
+ sim_args=["$ROOT/build/rtl/menvig_drive.vvp" "+program:$ROOT/build/benches/read_access.hex"
+ "+memory:$ROOT/build/benches/checkerboard.mem" "+reads:1" "+writes:0"]

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

.control
set num_threads=1

* ngspice drops trtol to 1 when an XSPICE device is present; 7 is its usual
* value. With reltol 1e-3 this halves the run and moves no figure by more
* than a few percent (design notes, CPU time of the transient benches).
set xtrtol=7
option reltol=1e-3

* The held start state always needs gmin stepping, so the Newton iterations
* before it are skipped. That halves the operating point of the two macros
* and moves no figure.
option noopiter
save vdd edge_mark xm.wen_15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xm.xarr.xr15.wl15 xm.xarr.xr15.src_far xm.sae_15 xm.bl14 xm.blb14 xm.bl15 xm.blb15
+ qc0 qc1 qc2 qc3 qc4 qc5 qc6 qc7 qc8 qc9 qc10 qc11 qc12 qc13 qc14 qc15 xmc.sae_15 xmc.bl14 xmc.blb14 xmc.bl15 xmc.blb15
tran 20p 20n 0 0.2n

* waveforms of the far column's read, for the datasheet
wrdata read_wave.dat v(edge_mark) v(xm.xarr.xr15.wl15) v(xm.xarr.xr15.src_far) v(xm.sae_15) v(xm.bl15) v(xm.blb15) v(q15)

let supply = v(vdd)[0]
let half = supply/2
* the marker leaves the sequencer model 398 ps after the clock edge and
* ramps over 100 ps
meas tran t_mark when v(edge_mark)=0.5 rise=1
let t_edge = t_mark - 0.398282e-9 - 50e-12

* the program must make exactly one read and no write
let sae_on = v(xm.sae_15) gt half
let wen_on = v(xm.wen_15) gt half
let points = length(sae_on)
let sae_rises = (sae_on[1,points-1] - sae_on[0,points-2]) gt 0.5
let wen_rises = (wen_on[1,points-1] - wen_on[0,points-2]) gt 0.5
* a mean times a length comes back a hair off a whole number
let sense_pulses = mean(sae_rises)*length(sae_rises)
let write_pulses = mean(wen_rises)*length(wen_rises)
print sense_pulses write_pulses

* a crossing that never comes leaves these at zero, before the edge
let t_fall = 0
let t_rise = 0
let t_rise_c15 = 0
let t_rise_c14 = 0
meas tran t_fall when v(q15)=$&half fall=1
meas tran t_rise when v(q14)=$&half rise=1
meas tran t_rise_c15 when v(qc15)=$&half rise=1
meas tran t_rise_c14 when v(qc14)=$&half rise=1
meas tran q15_end find v(q15) at=19n
meas tran q14_end find v(q14) at=19n
meas tran qc15_end find v(qc15) at=19n
meas tran qc14_end find v(qc14) at=19n

* guard: every crossing after the edge, in its direction, and final levels at the rails
let valid = 0
if (t_fall gt t_edge) and (t_rise gt t_edge) and (q15_end lt 0.1*supply) and (q14_end gt 0.9*supply)
  if (t_rise_c15 gt t_edge) and (t_rise_c14 gt t_edge) and (qc15_end gt 0.9*supply) and (qc14_end gt 0.9*supply)
    let valid = (abs(sense_pulses - 1) lt 0.5) and (write_pulses lt 0.5)
  end
end
if valid
  let access_fall_ns = 1e9*(t_fall - t_edge)
  let access_rise_ns = 1e9*(t_rise - t_edge)
  let access_coupled_ns = 1e9*(max(t_rise_c15, t_rise_c14) - t_edge)
  let access_ns = max(max(access_fall_ns, access_rise_ns), access_coupled_ns)
  print access_fall_ns access_rise_ns access_coupled_ns access_ns
else
  echo "read_access: no valid crossing of q14, q15, qc14 and qc15, or not one read alone"
end

* every output at its final level: the first macro's row 15 holds 0x5555
* (even columns 1), the second's 0xFFFF
let q_errors = 0
let expect_high = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_end find v(q{$c}) at=19n
  meas tran qc_end find v(qc{$c}) at=19n
  if expect_high
    let q_errors = q_errors + (q_end lt 0.9*supply)
  else
    let q_errors = q_errors + (q_end gt 0.1*supply)
  end
  let q_errors = q_errors + (qc_end lt 0.9*supply)
  let expect_high = 1 - expect_high
end
print q_errors

* first output to move a tenth of the supply from its old level, which sets
* the hold time that a user of q needs
let low_level = 0.1*supply
let high_level = 0.9*supply
let t_first = 1
let expect_high = 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_q = 1
  let t_qc = 1
  if expect_high
    meas tran t_q when v(q{$c})=$&low_level rise=1
  else
    meas tran t_q when v(q{$c})=$&high_level fall=1
  end
  meas tran t_qc when v(qc{$c})=$&low_level rise=1
  let t_first = min(t_first, min(t_q, t_qc))
  let expect_high = 1 - expect_high
end
if valid
  let q_first_ns = 1e9*(t_first - t_edge)
  print q_first_ns
end

* SRC of the read row as its far word line rises
meas tran t_wl when v(xm.xarr.xr15.wl15)=$&half rise=1
meas tran src_wl find v(xm.xarr.xr15.src_far) at=$&t_wl
let src_at_wl_mv = 1000*src_wl
print src_at_wl_mv

* bitline split as SAE reaches the last two columns; in the first macro
* column 15 reads a 0 (BL falls) and column 14 a 1 (BLB falls), in the
* second both read a 1
let t_sae = 0
let t_sae_c = 0
meas tran t_sae when v(xm.sae_15)=$&half rise=1
meas tran t_sae_c when v(xmc.sae_15)=$&half rise=1
if (t_sae gt t_edge) and (t_sae_c gt t_edge)
  meas tran bl15_sae find v(xm.bl15) at=$&t_sae
  meas tran blb15_sae find v(xm.blb15) at=$&t_sae
  meas tran bl14_sae find v(xm.bl14) at=$&t_sae
  meas tran blb14_sae find v(xm.blb14) at=$&t_sae
  meas tran bl15_c_sae find v(xmc.bl15) at=$&t_sae_c
  meas tran blb15_c_sae find v(xmc.blb15) at=$&t_sae_c
  meas tran bl14_c_sae find v(xmc.bl14) at=$&t_sae_c
  meas tran blb14_c_sae find v(xmc.blb14) at=$&t_sae_c
  let split_word_mv = 1000*min(blb15_sae - bl15_sae, bl14_sae - blb14_sae)
  let split_coupled_mv = 1000*min(bl15_c_sae - blb15_c_sae, bl14_c_sae - blb14_c_sae)
  let split_at_sae_mv = min(split_word_mv, split_coupled_mv)
  print split_word_mv split_coupled_mv split_at_sae_mv
else
  echo "read_access: no SAE edge in both macros after the access edge"
end
.endc

.end
