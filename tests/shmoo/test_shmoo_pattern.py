import pytest

BOARD = [0xaaaa if row % 2 else 0x5555 for row in range(16)]


def test_board_is_written_first(shmoo):
    cycles = shmoo.checkerboard()
    assert len(cycles) == 65
    assert cycles[0] == (0, 0, 0, 0, None)
    assert cycles[1:17] == [(1, 1, row, BOARD[row], None) for row in range(16)]


def test_each_word_is_read_before_its_inverse_is_written(shmoo):
    cycles = shmoo.checkerboard()
    for row in range(16):
        read, write = cycles[17 + 2 * row], cycles[18 + 2 * row]
        assert read == (1, 0, row, 0, BOARD[row])
        assert write == (1, 1, row, BOARD[row] ^ 0xffff, None)


def test_inverse_is_read_back_in_a_row(shmoo):
    cycles = shmoo.checkerboard()
    assert cycles[49:] == [(1, 0, row, 0, BOARD[row] ^ 0xffff) for row in range(16)]


def test_every_bit_is_checked_in_both_polarities(shmoo):
    reads = [cycle for cycle in shmoo.checkerboard() if cycle[4] is not None]
    assert len(reads) * 16 == 512
    for row in range(16):
        words = [cycle[4] for cycle in reads if cycle[2] == row]
        assert words == [BOARD[row], BOARD[row] ^ 0xffff]


@pytest.mark.parametrize("variant, failing, passing", [
    ("complete/spec/model/tt_temp_25.0_vdd_1.2", 2.5, 4),
    ("slow_write", 4, 6),
    ("slow_precharge", 4, 6),
    ("slow_read", 6, 8),
])
def test_short_phase_fails_in_the_model(shmoo, case, tmp_path, variant, failing, passing):
    parameter_file = case(f"{variant}/weyline_params.svh")
    cycles = shmoo.checkerboard()
    short = shmoo.icarus.simulate(parameter_file, failing * 1e-9, cycles, tmp_path / "short")
    long = shmoo.icarus.simulate(parameter_file, passing * 1e-9, cycles, tmp_path / "long")
    assert not short.passed and short.failures
    assert long.passed and len(long.access) == 512
