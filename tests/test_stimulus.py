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


def test_every_row_is_read_after_the_hold():
    steps = [decode(s) for s in stimulus.checkerboard_program()]
    hold = [i for i, (op, _, _) in enumerate(steps) if op == stimulus.OP_HOLD]
    assert len(hold) == 1
    after = {row for op, row, _ in steps[hold[0]:] if op == stimulus.OP_READ}
    assert after == set(range(16))


def test_supply_program_alternates():
    ops = [decode(s)[0] for s in stimulus.supply_current_program()]
    assert len(ops) == 16
    assert ops[0::2] == [stimulus.OP_WRITE] * 8
    assert ops[1::2] == [stimulus.OP_READ] * 8


def test_read_access_starts_opposite():
    lines = stimulus.nodeset_lines(stimulus.checkerboard_memory(), 0x5555 ^ 0xFFFF)
    latch = [line for line in lines if "v(q15)" in line or "v(q14)" in line]
    # q15 reads a 0 and starts high; q14 reads a 1 and starts low
    assert "v(q15)={vdd}" in latch[1]
    assert "v(q14)=0" in latch[0]
