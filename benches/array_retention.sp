* Menvig drawn array in retention
* The extracted core alone holds a checkerboard with every select and word
* line low and the bitlines at VDD, as the precharge holds them in idle. The
* operating point is the last of a sweep of `set` from 1 to 0 (array.force),
* so values are read at index 4.

.include build/benches/array.force

vdd vdd 0 {vdd}
vss vss 0 0

xarr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss sram_array

.control
set num_threads=1
dc vset 1 0 -0.25
let supply = v(vdd)[4]
let array_idle_ua = -1e6*i(vdd)[4]

* SRC of every row, storage nodes not at a rail (a 1 within 20 mV of VDD, a
* 0 within 20 mV of its SRC), and bits that are not the checkerboard
let src_min = supply
let src_max = 0
let unsettled_nodes = 0
let flipped_bits = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let s = v(xarr.src{$r})[4]
  let src_min = min(src_min, s)
  let src_max = max(src_max, s)
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q = v(xarr.xc{$r}_{$c}_q)[4]
    let qb = v(xarr.xc{$r}_{$c}_qb)[4]
    let high = max(q, qb)
    let low = min(q, qb)
    let unsettled_nodes = unsettled_nodes + (abs(high - supply) gt 0.02) + (abs(low - s) gt 0.02)
    let stored_one = ($r + $c) - 2*floor(($r + $c)/2)
    let flipped_bits = flipped_bits + ((q gt qb) ne stored_one)
  end
end
let array_src_min_mv = 1000*src_min
let array_src_max_mv = 1000*src_max
print array_idle_ua array_src_min_mv array_src_max_mv unsettled_nodes flipped_bits
.endc

.end
