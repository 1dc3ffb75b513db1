#!/usr/bin/env python3
"""Types out benches/model_blocks.sp and benches/model_read.sp, the block decks of the model bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
from menvig_macro import COLUMNS, COLUMN_CONTROL_UM, FANOUT, WL_FIRST, buffer, ladder  # noqa: E402

N = 16
BITLINE_OHM = 28.2
ROW_OHM = 1.66


def macro_buffers(supply, pins):
    """The macro's control buffers, as its top level has them, on the given pin nodes."""
    lines = []
    for k in range(4):
        buffer(lines, f"addr{k}", pins.get(f"a{k}", "vss"), f"a{k}_i", 1)
    buffer(lines, "sel", pins.get("sel_en", "vss"), "sel_en_i", FANOUT["sel"])
    buffer(lines, "wl", pins.get("wl_en", "vss"), "wl_en_i", FANOUT["wl"], first=WL_FIRST)
    buffer(lines, "pre", pins.get("pre_n", "vss"), "pre_n_i", FANOUT["pre"])
    if "wen" in pins or not pins:
        buffer(lines, "wen", pins.get("wen", "vss"), "wen_i", FANOUT["wen"])
    buffer(lines, "sae", pins.get("sae", "vss"), "sae_i", FANOUT["sae"])
    return [line.replace(" VDD VSS ", f" {supply} vss ") for line in lines]


def blocks():
    out = ["* model_blocks: idle current of each block over the model's supply and temperature grid",
           "* Typed out by benches/model_benches.py; edit that script, not this file.",
           "",
           ".include spice/sram_row.sp",
           ".include spice/row_decoder.sp",
           ".include spice/column.sp",
           "",
           "* one supply for each block, so each current is read alone",
           "vrow vdd_row 0 {vdd}",
           "vpchg pchg 0 {vdd}",
           "vdec vdd_dec 0 {vdd}",
           "vcol vdd_col 0 {vdd}",
           "vbuf vdd_buf 0 {vdd}",
           "vss vss 0 0",
           "",
           "* Row in retention: SL and WL low, each bitline held at the supply through",
           "* its wire. The precharge devices are the column block's: here their gate",
           "* current would flow from vpchg and be counted twice, so vpchg carries only",
           "* the current that the row's access devices draw from the bitlines.",
           "vsl sl 0 0",
           "vwl wl 0 0"]
    for c in range(N):
        out.append(f"rbw{c} pchg bl{c} {BITLINE_OHM}")
        out.append(f"rbbw{c} pchg blb{c} {BITLINE_OHM}")
    out += ["",
            "xrow " + " ".join(f"bl{c}" for c in range(N)),
            "+ " + " ".join(f"blb{c}" for c in range(N)),
            "+ wl sl vdd_row vss sram_row",
            "",
            "* checkerboard along the row, set by pulls that the sweep of vset",
            "* takes away, as in the idle bench",
            "vset set 0 1"]
    for c in range(N):
        node = f"xrow.xc{c}.qb" if c % 2 == 0 else f"xrow.xc{c}.q"
        out.append(f"bset{c} {node} 0 i=v(set)*(v({node})-v(vdd_row))")
    out += ["", BLOCK_FIXED.rstrip("\n"), "", "* the macro's control buffers, every pin low"]
    out += macro_buffers("vdd_buf", {})
    out += ["", ".control", "set num_threads=1", "",
            "* only what the checks and currents below read; the look-ups take a third",
            "* of the run with every node saved"]
    sources = ("vrow", "vpchg", "vfoot_on", "vfoot_off", "vdec", "vcol", "vbuf")
    nodes = (["xrow.src"] + [f"xrow.xc{c}.{side}" for c in range(N) for side in ("q", "qb")]
             + [f"{source}#branch" for source in sources])
    out += ["save " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
    out += ["", BLOCK_CONTROL.rstrip("\n")]
    return "\n".join(out) + "\n"


def read():
    out = READ_HEAD.rstrip("\n").split("\n")
    out += ["", "* kit drivers at the macro's pins, as in the transistor benches"]
    for k in range(4):
        out.append(f"xdrv_a{k} a{k} a_seq vdrv vss sg13g2_buf_1")
    for pin, source in (("sel_en", "sel_seq"), ("pre_n", "pre_seq"), ("wl_en", "wl_seq"), ("sae", "sae_seq")):
        out.append(f"xdrv_{pin} {pin} {source} vdrv vss sg13g2_buf_1")
    out += ["", "* the macro's control buffers; WEN stays low and is left out"]
    out += macro_buffers("vdd", {f"a{k}": f"a{k}" for k in range(4)}
                         | {"sel_en": "sel_en", "pre_n": "pre_n", "wl_en": "wl_en", "sae": "sae"})
    out += ["",
            "* column control lines across the 16 columns, column 15 at the far end,",
            "* the other columns' precharge and sense amplifiers as their loads"]
    lines = []
    pre = ladder(lines, "pre_n", "pre_n_i", COLUMNS, COLUMN_CONTROL_UM)
    sae = ladder(lines, "sae", "sae_i", COLUMNS, COLUMN_CONTROL_UM)
    out += [line.replace(" VSS ", " vss ") for line in lines]
    for c in range(COLUMNS - 1):
        out.append(f"xpre_load{c} bit bit {pre[c]} vdd precharge")
        out.append(f"xsa_load{c} bit bit {sae[c]} sa_out{c} sa_outb{c} vdd vss sense_amp")
    out += ["",
            "* row decoder, address 15",
            "xdec a0_i a1_i a2_i a3_i sel_en_i wl_en_i",
            "+ " + " ".join(f"sl{r}" for r in range(N)),
            "+ " + " ".join(f"wl{r}" for r in range(N)),
            "+ vdd vss row_decoder",
            "",
            "* Other rows: the decoder bench's loads. Their SL and WL stay low, so",
            "* these set no delay of the read."]
    for r in range(N - 1):
        out.append(f"csl{r} sl{r} vss 13f")
        out.append(f"cwl{r} wl{r} vss 42f")
    out += ["",
            "* the far row, its bitlines held high except in column 15",
            "xrow " + " ".join(["bit"] * (N - 1) + ["bl_15"]),
            "+ " + " ".join(["bit"] * (N - 1) + ["blb_15"]),
            "+ wl15 sl15 vdd vss sram_row",
            "",
            "* Column 15's bitlines: 16 rows of Metal3 at 1.66 ohm and the far dummy",
            "* row's 1.0 fF. Rows 0 to 14 hold a 1 with their sources on VSS.",
            f"rbl_col bl bl_0 {ROW_OHM}",
            f"rblb_col blb blb_0 {ROW_OHM}"]
    for r in range(N - 1):
        out.append(f"xload{r} bl_{r} blb_{r} vss vss vdd vss sram_cell")
        out.append(f"rbl{r} bl_{r} bl_{r + 1} {ROW_OHM}")
        out.append(f"rblb{r} blb_{r} blb_{r + 1} {ROW_OHM}")
    out += ["cbl_end bl_15 vss 1.0f",
            "cblb_end blb_15 vss 1.0f",
            "",
            "* column 15 and its output wire",
            "xcol bl blb pre_n_15 vss sae_15 vss q_i vdd vss column",
            "rq q_i q 19.800",
            "cq q vss 6.750f",
            "",
            "* Start states: the far cell holds 0 and q the opposite, the far row a",
            "* checkerboard. Only the high nodes are set, because a low node held at",
            "* 0 V would pull the row's SRC down from its idle level.",
            ".ic v(xrow.xc15.qb)={vdd} v(q_i)={vdd}"]
    for c in range(N - 1):
        out.append(f".ic v(xrow.xc{c}.{'qb' if c % 2 else 'q'})={{vdd}}")
    for r in range(N - 1):
        out.append(f".ic v(xload{r}.q)={{vdd}}")
    out += ["", READ_CONTROL.rstrip("\n")]
    return "\n".join(out) + "\n"


BLOCK_FIXED = """\
* The footer's share of the row current: two more footers and clamps
* whose source follows the row's SRC, one with its gate at VSS as in
* retention and one with its gate 0.15 V below VSS, as in the footer bench.
* The difference is the footer's own current.
vneg neg 0 -0.15
efoot_on foot_on 0 xrow.src 0 1
vfoot_on foot_on foot_on_src 0
xfoot_on foot_on_src vss vss row_footer
efoot_off foot_off 0 xrow.src 0 1
vfoot_off foot_off foot_off_src 0
xfoot_off foot_off_src neg vss row_footer

* decoder with every input low
xdec vss vss vss vss vss vss
+ dsl0 dsl1 dsl2 dsl3 dsl4 dsl5 dsl6 dsl7 dsl8 dsl9 dsl10 dsl11 dsl12 dsl13 dsl14 dsl15
+ dwl0 dwl1 dwl2 dwl3 dwl4 dwl5 dwl6 dwl7 dwl8 dwl9 dwl10 dwl11 dwl12 dwl13 dwl14 dwl15
+ vdd_dec vss row_decoder

* one column: precharge on, write driver and sense amplifier off
xcol cbl cblb vss vss vss vss cq vdd_col vss column
bset_latch cq 0 i=v(set)*v(cq)
"""

BLOCK_CONTROL = """\
* Temperature is swept outside the release of the pulls, so every point
* starts from the last one and the cells keep their states. The points with
* the pulls released are the odd ones.
set supplies = ( 1.08 1.20 1.32 )
set temps = ( -40 0 25 55 85 125 )
let s = 0
foreach supply $supplies
  alter vrow dc = $supply
  alter vpchg dc = $supply
  alter vdec dc = $supply
  alter vcol dc = $supply
  alter vbuf dc = $supply
  dc vset 1 0 -1 temp -40 125 5
  let t = 0
  foreach celsius $temps
    let k = 2 * ($celsius + 40) / 5 + 1

    * every cell of the row at its rails
    let src = v(xrow.src)[k]
    let unsettled = 0
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q = v(xrow.xc{$cell}.q)[k]
      let qb = v(xrow.xc{$cell}.qb)[k]
      if ((q > $supply - 0.02) & (qb < src + 0.02)) | ((qb > $supply - 0.02) & (q < src + 0.02))
      else
        let unsettled = unsettled + 1
      end
    end
    if unsettled > 0
      echo "error: $&unsettled unsettled cells at $supply V, $celsius C"
      quit 1
    end

    let row_na = -1e9 * (i(vrow)[k] + i(vpchg)[k])
    let footer_na = 1e9 * (i(vfoot_on)[k] - i(vfoot_off)[k])
    let decoder_na = -1e9 * i(vdec)[k]
    let column_na = -1e9 * i(vcol)[k]
    let buffer_na = -1e9 * i(vbuf)[k]
    let src_mv = 1000 * src
    echo "grid $&s $&t $supply $celsius row_na $&row_na footer_na $&footer_na decoder_na $&decoder_na column_na $&column_na buffer_na $&buffer_na src_mv $&src_mv"
    let t = t + 1
  end
  let s = s + 1
end
echo "grid done"
.endc

.end
"""

READ_HEAD = """\
* model_read: the read path of the far cell, block by block, for the real-number model
* Typed out by benches/model_benches.py; edit that script, not this file.

.include spice/sram_row.sp
.include spice/row_decoder.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbit bit 0 {vdd}
vss vss 0 0

* Sequencer outputs as the d_cosim bridges give them: a 160 ps ramp that
* starts one clock-to-output (0.398 ns) after the clock edge. The access
* edge is at 0.602 ns, so the phase edges start at 1, 2.25, 3.5 and 6 ns.
.param start=1n ph=1.25n ramp=160p
va_seq a_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vsel_seq sel_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vpre_seq pre_seq 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
vwl_seq wl_seq 0 pwl(0 0 {start+ph} 0 {start+ph+ramp} {vdd} {start+2*ph} {vdd} {start+2*ph+ramp} 0)
vsae_seq sae_seq 0 pwl(0 0 {start+2*ph} 0 {start+2*ph+ramp} {vdd} {start+4*ph} {vdd} {start+4*ph+ramp} 0)
"""

READ_CONTROL = """\
.control
set num_threads=1
set xtrtol=7
option reltol=1e-3

save vdd sel_en wl_en sae a0_i sel_en_i wl_en_i sae_i sae_15 wl15 xrow.wl15 xrow.src_far bl blb q q_i
tran 10p 6n
let supply = v(vdd)[0]
let half = supply / 2
meas tran sel_pin when v(sel_en)=$&half rise=1
meas tran sel_inner when v(sel_en_i)=$&half rise=1
meas tran wl_pin when v(wl_en)=$&half rise=1
meas tran wl_inner when v(wl_en_i)=$&half rise=1
meas tran wl_near when v(wl15)=$&half rise=1
meas tran wl_far when v(xrow.wl15)=$&half rise=1
meas tran src_low when v(xrow.src_far)=0.05 fall=1
let bitline_split = v(blb) - v(bl)
let split_peak = vecmax(bitline_split)

* A split that never reaches 92 mV is given the end of the run, so it
* counts as late rather than stopping the bench.
if split_peak > 0.092
  meas tran split when bitline_split=0.092 rise=1
else
  let split = 6e-9
end
meas tran sae_pin when v(sae)=$&half rise=1
meas tran sae_inner when v(sae_i)=$&half rise=1
meas tran sae_far when v(sae_15)=$&half rise=1
meas tran latch when v(q_i)=$&half fall=1
meas tran data when v(q)=$&half fall=1
meas tran q_end find v(q) at=5.9n
echo "edges sel_pin $&sel_pin sel_inner $&sel_inner wl_pin $&wl_pin wl_inner $&wl_inner wl_near $&wl_near wl_far $&wl_far src_low $&src_low split $&split sae_pin $&sae_pin sae_inner $&sae_inner sae_far $&sae_far latch $&latch data $&data q_end $&q_end supply $&supply"
.endc

.end
"""


def main(folder):
    folder = Path(folder)
    (folder / "model_blocks.sp").write_text(blocks())
    (folder / "model_read.sp").write_text(read())
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: model_benches.py FOLDER")
    sys.exit(main(sys.argv[1]))
