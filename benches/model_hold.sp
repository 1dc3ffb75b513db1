* model_hold: hold butterflies of one cell at the row's idle SRC level, over the model's grid

* Two cells in retention with SRC at the level that model_blocks found: one
* with q forced, one with qb forced, so each sweep draws both curves. The
* sweeps, one for each grid point, are written by the model bench into
* hold_sweeps.inc from those levels.
vhold vdd 0 {vdd}
vsrc src 0 0
vss vss 0 0
vforce force 0 0
xhold_q vdd vdd vss src vdd vss sram_cell
xhold_qb vdd vdd vss src vdd vss sram_cell
rforce_q force xhold_q.q 1
rforce_qb force xhold_qb.qb 1

.include hold_sweeps.inc

.end
