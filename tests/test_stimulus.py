import pytest

from menvig import stimulus


def decode(step):
    return int(step[0], 16), int(step[1], 16), int(step[2:], 16)


def test_checkerboard_words():
    memory = stimulus.checkerboard_memory()
    assert memory[0] == 0xAAAA
    assert memory[1] == 0x5555
    assert memory[15] == 0x5555
    # neighbours differ in every bit, down a column too
    assert all(memory[r] ^ memory[r + 1] == 0xFFFF for r in range(15))


def test_critical_row_driver_writes_both_values():
    steps = [decode(s) for s in stimulus.checkerboard_program()]
    writes = [data for op, row, data in steps if op == stimulus.OP_WRITE and row == stimulus.CRITICAL_ROW]
    assert len(writes) == 2
    assert writes[0] ^ writes[1] == 0xFFFF


def test_every_row_is_checked_after_the_hold():
    steps = [decode(s) for s in stimulus.checkerboard_program()]
    hold = [i for i, (op, _, _) in enumerate(steps) if op == stimulus.OP_HOLD]
    assert len(hold) == 1
    read_after = {row for op, row, _ in steps[hold[0]:] if op == stimulus.OP_READ}
    assert read_after == {14, 15}
    assert set(stimulus.checkerboard_loads()) | read_after == set(range(16))


def read_words(steps, memory):
    """The word each read of a program returns, in order."""
    memory = list(memory)
    words = []
    for op, row, data in (decode(s) for s in steps):
        if op == stimulus.OP_WRITE:
            memory[row] = data
        elif op == stimulus.OP_READ:
            words.append(memory[row])
    return words


def test_every_read_flips_every_bit():
    memory = stimulus.checkerboard_memory()
    for name in ("checkerboard", "full_array", "read_access", "supply_current", "reset_access"):
        words = read_words(stimulus.PROGRAMS[name](), memory)
        q = words[0] ^ 0xFFFF
        for word in words:
            assert word ^ q == 0xFFFF, name
            q = word


def test_every_bit_read_both_ways():
    memory = stimulus.checkerboard_memory()
    for name in ("checkerboard", "full_array"):
        words = read_words(stimulus.PROGRAMS[name](), memory)
        for c in range(16):
            assert {(w >> c) & 1 for w in words} == {0, 1}, name


def test_first_read_word():
    memory = stimulus.checkerboard_memory()
    assert stimulus.first_read_word(stimulus.checkerboard_program(), memory) == 0x5555
    writes_first = [stimulus.step(stimulus.OP_WRITE, 3, 0x1234), stimulus.step(stimulus.OP_READ, 3)]
    assert stimulus.first_read_word(writes_first, memory) == 0x1234
    with pytest.raises(ValueError):
        stimulus.first_read_word([stimulus.step(stimulus.OP_HOLD, 0, 10)], memory)


def test_load_check_direction():
    lines = stimulus.load_check_lines({3: 0x0001})
    text = " ".join(lines)
    # column 0 stores a 1: an error when qb is above q; column 1 stores a 0
    assert "u(v(xm.xarr.xr3.xc0.qb)-v(xm.xarr.xr3.xc0.q))" in text
    assert "u(v(xm.xarr.xr3.xc1.q)-v(xm.xarr.xr3.xc1.qb))" in text
    assert text.count("u(") == 16


def test_supply_program_alternates():
    steps = [decode(s) for s in stimulus.supply_current_program()]
    assert len(steps) == 16
    assert [op for op, _, _ in steps[0::2]] == [stimulus.OP_WRITE] * 8
    assert [op for op, _, _ in steps[1::2]] == [stimulus.OP_READ] * 8
    # each read returns the row just written
    assert [row for _, row, _ in steps[0::2]] == [row for _, row, _ in steps[1::2]]


def test_read_access_starts_opposite():
    nodes = stimulus.high_nodes(stimulus.checkerboard_memory(), 0x5555 ^ 0xFFFF)
    # q15 reads a 0 and starts high; q14 reads a 1 and starts low
    assert "q15" in nodes
    assert "xm.xcol14.xlat.qb" in nodes
    assert "q14" not in nodes and "xm.xcol15.xlat.qb" not in nodes


def test_one_high_node_per_cell():
    nodes = stimulus.high_nodes(stimulus.checkerboard_memory(), 0)
    assert len(nodes) == 256 + 16
    # row 15 holds 0x5555: column 0 stores a 1 on q, column 1 a 0
    assert "xm.xarr.xr15.xc0.q" in nodes
    assert "xm.xarr.xr15.xc1.qb" in nodes
    assert "xm.xarr.xr15.xc0.qb" not in nodes


def test_reset_program_reads_every_row_after_the_cuts():
    steps = [decode(s) for s in stimulus.reset_access_program()]
    cuts = [(op, row) for op, row, _ in steps if op in (stimulus.OP_CUT_READ, stimulus.OP_CUT_WRITE)]
    assert cuts == [(stimulus.OP_CUT_READ, 15), (stimulus.OP_CUT_WRITE, 14)]
    last_cut = max(i for i, (op, _, _) in enumerate(steps) if op in (stimulus.OP_CUT_READ, stimulus.OP_CUT_WRITE))
    after = steps[last_cut + 1:]
    assert sorted(row for op, row, _ in after if op == stimulus.OP_READ) == list(range(16))
    # the row whose write was cut is written again before it is read
    rewrite = [i for i, (op, row, _) in enumerate(after) if op == stimulus.OP_WRITE and row == 14]
    read = [i for i, (op, row, _) in enumerate(after) if op == stimulus.OP_READ and row == 14]
    assert len(rewrite) == 1 and rewrite[0] < read[0]


def test_reset_program_cut_write_flips_its_row():
    memory = stimulus.checkerboard_memory()
    steps = [decode(s) for s in stimulus.reset_access_program()]
    cut_write = [(row, data) for op, row, data in steps if op == stimulus.OP_CUT_WRITE]
    assert cut_write == [(14, memory[14] ^ 0xFFFF)]


def test_reset_program_q_starts_at_the_cut_read():
    # the cut read is not a read that returns a word, so q starts at the
    # complement of the first full read, which is the cut row's own word
    memory = stimulus.checkerboard_memory()
    first = stimulus.first_read_word(stimulus.reset_access_program(), memory)
    assert first == memory[0]
    assert first ^ 0xFFFF == memory[15]


def coupled_pairs(word):
    """Column pairs whose BLB falls beside the next column's high BL: both read a 1."""
    return sum((word >> c) & (word >> (c + 1)) & 1 for c in range(15))


def test_coupled_word_is_the_worst_for_the_neighbours():
    assert coupled_pairs(stimulus.COUPLED_WORD) == 15
    assert coupled_pairs(stimulus.checkerboard_word(15)) == 0
    assert coupled_pairs(0x8000) == 0 and coupled_pairs(0xC000) == 1
    assert stimulus.coupled_memory()[15] == stimulus.COUPLED_WORD
    assert stimulus.coupled_memory()[14] == stimulus.checkerboard_word(14)


def test_coupled_macro_starts_opposite():
    lines = stimulus.coupled_lines()
    ic = [line for line in lines if line.startswith(".ic")]
    assert len(ic) == 256 + 16
    # row 15 stores 0xFFFF on q, every latch starts at 0, row 14 keeps 0xAAAA
    assert all(f".ic v(xmc.xarr.xr15.xc{c}.q)={{vdd}}" in ic for c in range(16))
    assert all(f".ic v(xmc.xcol{c}.xlat.qb)={{vdd}}" in ic for c in range(16))
    assert not any("v(qc" in line for line in ic)
    assert ".ic v(xmc.xarr.xr14.xc0.qb)={vdd}" in ic
    assert ".ic v(xmc.xarr.xr14.xc1.q)={vdd}" in ic


def test_coupled_macro_has_every_pin_driven():
    harness = [line.split()[2] for line in stimulus.harness_lines() if line.startswith("xdrv_")]
    coupled = [line.split()[2] for line in stimulus.coupled_lines() if line.startswith("xdrvc_")]
    assert sorted(harness) == sorted(coupled)
    macro = next(line for line in stimulus.coupled_lines() if line.startswith("xmc "))
    assert macro.split()[-1] == "menvig_macro" and len(macro.split()) == 1 + 4 + 16 + 16 + 5 + 2 + 1
