#!/usr/bin/env python3
"""Types out benches/hold_margin.sp and benches/read_margin.sp, whose row, pins and sweeps repeat for every cell."""

import sys

N = 16
ROW = ("xrow " + " ".join(f"bl{c}" for c in range(N)) + "\n+ " + " ".join(f"blb{c}" for c in range(N))
       + "\n+ wl sl vdd vss sram_row\n")
LINE = ["xrow.src"] + [f"xrow.src_l{k}" for k in range(1, N)]


# the drawn bitline from the precharge to the far row: a dummy row and 16
# rows of Metal3 at 1.66 ohm
BITLINE_OHM = 28.2


def bitlines(comment):
    out = [comment, "vpchg pchg 0 {vdd}"]
    for c in range(N):
        out.append(f"xpre{c} bp{c} bbp{c} pre_n pchg precharge")
        out.append(f"rbw{c} bp{c} bl{c} {BITLINE_OHM}")
        out.append(f"rbbw{c} bbp{c} blb{c} {BITLINE_OHM}")
    return "\n".join(out) + "\n"


def nodesets():
    out = ["* checkerboard along the row"]
    for c in range(0, N, 2):
        out.append(f".nodeset v(xrow.xc{c}.q)=0 v(xrow.xc{c}.qb)={{vdd}} "
                   f"v(xrow.xc{c+1}.q)={{vdd}} v(xrow.xc{c+1}.qb)=0")
    return "\n".join(out) + "\n"


def forcing():
    out = []
    for k, node in enumerate(LINE):
        out.append(f"vpin{k} pin{k} 0 0")
        out.append(f"rpin{k} pin{k} {node} 1e15")
    out.append("vforce force 0 0")
    for k in range(N):
        out.append(f"rfq{k} force xrow.xc{k}.q 1e15")
        out.append(f"rfqb{k} force xrow.xc{k}.qb 1e15")
    return "\n".join(out) + "\n"


SETTLE = """let supply = v(vdd)
set top = "$&supply"
let unsettled = 0
set taps = ( {} )
let k = 0
foreach tap $taps
  set cell = "$&k"
  let q = v(xrow.xc{{$cell}}.q)
  let qb = v(xrow.xc{{$cell}}.qb)
  let low = v(xrow.$tap)
  if ((q > supply - 0.02) & (qb < low + 0.02)) | ((qb > supply - 0.02) & (q < low + 0.02))
  else
    let unsettled = unsettled + 1
  end
  let k = k + 1
end
""".format(" ".join([f"src_c{k}" for k in range(N - 1)] + ["src_far"]))

PIN = """set line = ( src {} )
let k = 0
foreach node $line
  let level = v(xrow.$node)
  set level = "$&level"
  set pin = "$&k"
  alter vpin$pin dc = $level
  alter rpin$pin = 1
  let k = k + 1
end
""".format(" ".join(f"src_l{k}" for k in range(1, N)))

SWEEP = """foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter rfq{{$k}} = 1
end
dc vforce 0 $top 0.01
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  wrdata {mode}_q{{$k}}.dat v(xrow.xc{{$k}}.qb)
  alter rfq{{$k}} = 1e15
  alter rfqb{{$k}} = 1
end
dc vforce 0 $top 0.01
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  wrdata {mode}_qb{{$k}}.dat v(xrow.xc{{$k}}.q)
end
"""

PIN_NOTE = """* Every node of the source line is pinned at its solved level before the
* sweeps. Sixteen cells forced at once would otherwise load the line with
* sixteen times one cell's trip current. Pins and forcing resistors reach into
* the row by hierarchical node name, so each device keeps its own mismatch draw.
"""

def row_deck(bitline_comment):
    """The row, its bitlines, pins and forcing, up to the control block."""
    return f"""{bitlines(bitline_comment)}
{ROW}
{PIN_NOTE}{forcing()}
{nodesets()}
.control
set num_threads=1
"""


hold = f"""* hold_margin: butterfly of every cell of a row in retention, at the row's own source level
* Typed out by benches/margin_benches.py; edit that script, not this file.

.include spice/sram_row.sp

vdd vdd 0 {{vdd}}
vss vss 0 0

* retention: SL and WL low, precharge on
vsl sl_drv 0 0
rsl sl_drv sl 300
vwl wl_drv 0 0
rwl wl_drv wl 300
vpre pre_drv 0 0
rpre pre_drv pre_n 300

{row_deck("* precharge and the drawn bitlines")}
* retention point of the whole row
op
{SETTLE}let src_mv = 1000 * v(xrow.src)
let far_mv = 1000 * v(xrow.src_far)
echo "src_hold_mv = $&src_mv"
echo "src_far_mv = $&far_mv"
echo "hold_unsettled = $&unsettled"

* A cell lost to a failed operating point would leave SRC at a false level,
* so no curve is written and the margin script fails.
if unsettled > 0
  echo "error: hold point has $&unsettled unsettled cells"
  quit 1
end

* source line pinned
{PIN}
* transfer curves
{SWEEP.format(mode="hold")}.endc

.end
"""

read = f"""* read_margin: butterfly of every cell of a row while the whole row reads
* Typed out by benches/margin_benches.py; edit that script, not this file.

.include spice/sram_row.sp

vdd vdd 0 {{vdd}}
vss vss 0 0

* read: SL and WL high, bitlines held by the precharge
vsl sl_drv 0 {{vdd}}
rsl sl_drv sl 300
vwl wl_drv 0 {{vdd}}
rwl wl_drv wl 300
vpre pre_drv 0 0
rpre pre_drv pre_n 300

{row_deck("* precharge and the drawn bitlines, the row read sits farthest")}
* full row read
op
{SETTLE}let src_mv = 1000 * v(xrow.src)
let far_mv = 1000 * v(xrow.src_far)
let read_ua = -1e6 * i(vpchg)
echo "src_read_mv = $&src_mv"
echo "src_far_mv = $&far_mv"
echo "row_read_ua = $&read_ua"
echo "read_unsettled = $&unsettled"

* A cell lost to a failed operating point would leave SRC at a false level,
* so no curve is written and the margin script fails.
if unsettled > 0
  echo "error: read point has $&unsettled unsettled cells"
  quit 1
end

* source line pinned
{PIN}
* transfer curves
{SWEEP.format(mode="read")}.endc

.end
"""

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches"
    open(folder + "/hold_margin.sp", "w").write(hold)
    open(folder + "/read_margin.sp", "w").write(read)
