import os

import numpy as np
import pytest

from kusan import model, spectrum

LSB = 0.4 / 1024
RESET = 0.6


def ideal_parameters(**changes):
    """A column with exact binary weights, one LSB of 0.4/1024 V, and no error terms."""
    grid_plate = np.array([0.0, 1.2])
    grid_col = np.array([0.0, 1.2])
    zero = np.zeros((2, 2))
    values = dict(
        temperature_k=300.0,
        pedestal=24,
        vref_v=0.4,
        weight_p=2.0 ** np.arange(10) / 2048,
        weight_n=2.0 ** np.arange(10) / 2048,
        cinv_p={"mp": 1 / 0.7e-12, "lp": 0.0},
        cinv_n={"mn": 1 / 0.7e-12, "ln": 0.0},
        threshold_v=(0.0, 0.0, 0.0),
        noise_v=(0.0, 0.0),
        injection_level_v=np.array([0.2, 0.7]),
        injection_p_v=np.zeros(2),
        injection_n_v=np.zeros(2),
        leakage=model.LeakageTable(grid_plate, grid_col, {node: zero for node in ("mp", "lp", "mn", "ln")}),
        comparator_input=model.InputTable(grid_plate, np.zeros(2), np.zeros(2)),
        signal_residue=0.0,
        plate_residue=0.0,
    )
    values.update(changes)
    return model.Parameters(**values)


def convert(parameters, steps, noise=False, reset=RESET):
    difference = (np.asarray(steps, dtype=float) + 0.5) * LSB
    frames = np.full(len(difference), reset)
    return model.Column(parameters, noise=noise, seed=3).convert(frames, frames - difference)


STEPS = [-10, 0, 100, 487, 511, 998]


def test_ideal_column_counts_from_the_pedestal():
    codes = convert(ideal_parameters(), STEPS)
    assert list(codes) == [24 + step for step in STEPS]


def test_threshold_lowers_the_codes():
    codes = convert(ideal_parameters(threshold_v=(3 * LSB, 3 * LSB, 3 * LSB)), STEPS)
    assert list(codes) == [24 + step - 3 for step in STEPS]


def test_threshold_follows_the_code():
    # 0 at code 64, 4 LSB at 512 and 0 again at 960: a straight line through the ends would read 0
    codes = convert(ideal_parameters(threshold_v=(0.0, 4 * LSB, 0.0)), [40, 288, 488, 936])
    assert list(codes) == [24 + 40, 24 + 288 - 2, 24 + 488 - 4, 24 + 936]


def test_threshold_is_interpolated_between_the_searched_codes():
    column = model.Column(ideal_parameters(threshold_v=(-1e-3, 1e-3, 3e-3)), noise=False)
    assert column.threshold(64) == pytest.approx(-1e-3)
    assert column.threshold(288) == pytest.approx(0.0)
    assert column.threshold(736) == pytest.approx(2e-3)
    assert column.threshold(1000) == pytest.approx(3e-3)


def test_injection_on_each_side_moves_the_codes_apart():
    raised_n = convert(ideal_parameters(injection_n_v=np.full(2, 2 * LSB)), STEPS)
    raised_p = convert(ideal_parameters(injection_p_v=np.full(2, 2 * LSB)), STEPS)
    assert list(raised_n) == [24 + step - 2 for step in STEPS]
    assert list(raised_p) == [min(24 + step + 2, 1023) for step in STEPS]


@pytest.mark.parametrize("sign", [1, -1])
def test_droop_follows_the_leakage_and_the_hold_time(sign):
    # 2.4 LSB on P by the last strobe, 12 clocks after P holds
    cap = 0.7e-12
    current = sign * 2.4 * LSB * cap / (12 * model.CLOCK_S)
    plate = np.array([0.0, 1.2])
    tables = {node: np.zeros((2, 2)) for node in ("lp", "mn", "ln")}
    tables["mp"] = np.full((2, 2), current)
    leakage = model.LeakageTable(plate, plate, tables)
    codes = convert(ideal_parameters(leakage=leakage), [100, 487, 700])
    assert list(codes) == [24 + step + 2 * sign for step in [100, 487, 700]]


@pytest.mark.parametrize("reset_pa, decided_pa", [(-50.0, 2000.0), (400.0, -30.0)])
def test_comparator_input_mixes_reset_and_decided_by_the_share(reset_pa, decided_pa):
    plate = np.array([0.2, 0.6])
    table = model.InputTable(plate, np.array([reset_pa, 0.0]) * 1e-12, np.array([decided_pa, 0.0]) * 1e-12)
    column = model.Column(ideal_parameters(comparator_input=table), noise=False)
    cap = 0.7e-12
    # at 0.3 V a quarter of each current is left, and only the MSB node sees the comparator
    held = column.droop_rate("n", 0.3, 0.5)
    evaluating = column.droop_rate("n", 0.3, 0.5, 0.5)
    assert held == pytest.approx(0.75 * reset_pa * 1e-12 / cap)
    assert evaluating == pytest.approx(0.75 * (reset_pa + decided_pa) / 2 * 1e-12 / cap)
    assert column.droop_rate("p", 0.6, 0.5, 0.5) == pytest.approx(0.0)


def test_equal_comparator_input_on_both_sides_leaves_the_codes():
    plate = np.array([0.0, 1.2])
    table = model.InputTable(plate, np.full(2, -40e-12), np.full(2, 3e-9))
    codes = convert(ideal_parameters(comparator_input=table), STEPS)
    assert list(codes) == [24 + step for step in STEPS]


def test_comparator_input_on_low_plates_lowers_large_differences():
    # 2 nA while decided below 0.4 V, none above 0.45 V. For the largest difference N's plate starts
    # at 0.23 V and ends near 0.41 V, so it droops by a few LSB; a small one keeps it above 0.45 V.
    plate = np.array([0.0, 0.4, 0.45, 1.2])
    table = model.InputTable(plate, np.zeros(4), np.array([2e-9, 2e-9, 0.0, 0.0]))
    codes = convert(ideal_parameters(comparator_input=table), [100, 950])
    assert codes[0] == 24 + 100
    assert 24 + 950 - 6 <= codes[1] <= 24 + 950 - 4


def test_signal_residue_leaves_part_of_the_step():
    # N keeps 1% of a 0.3 V fall from the reset level, 7.7 LSB
    difference = np.array([0.3])
    reset = np.array([RESET])
    settled = model.Column(ideal_parameters(), noise=False).convert(reset, reset - difference)
    slow = model.Column(ideal_parameters(signal_residue=0.01), noise=False).convert(reset, reset - difference)
    assert settled[0] - slow[0] in (7, 8)


def test_ktc_noise_of_both_sides():
    # 10 fF on each side gives 0.64 mV a side, 2.33 LSB together
    parameters = ideal_parameters(cinv_p={"mp": 1e14, "lp": 0.0}, cinv_n={"mn": 1e14, "ln": 0.0})
    codes = convert(parameters, np.full(20000, 400), noise=True)
    expected = np.sqrt(2 * model.BOLTZMANN * 300.0 * 1e14) / LSB
    assert np.std(codes) == pytest.approx(np.sqrt(expected ** 2 + 1 / 12), rel=0.04)
    assert np.mean(codes) == pytest.approx(24 + 400, abs=0.1)


def test_comparator_noise_follows_the_common_mode():
    parameters = ideal_parameters(noise_v=(0.0, 2e-3), cinv_p={"mp": 0.0, "lp": 0.0},
                                  cinv_n={"mn": 0.0, "ln": 0.0})
    quiet = convert(parameters, np.full(200, 20), noise=True, reset=0.40)
    loud = convert(parameters, np.full(200, 20), noise=True, reset=0.75)
    assert np.all(quiet == 44)
    assert np.std(loud) > 1.0


def test_sine_record_stays_unclipped_and_near_ten_bits():
    codes = model.sine_record(model.Column(ideal_parameters(), noise=False))
    assert 0 < codes.min() and codes.max() < 1023
    result = spectrum.analyse(codes)
    amplitude_lsb = model.SINE_AMPLITUDE_V / LSB
    assert result.amplitude_lsb == pytest.approx(amplitude_lsb, rel=0.01)
    ideal_sndr = 6.02 * 10 + 1.76 + 20 * np.log10(amplitude_lsb / 512)
    assert result.sndr_db == pytest.approx(ideal_sndr, abs=0.5)


def write_leakage(path, rows):
    header = "v-sweep col_v plate_v leak_mp leak_lp leak_mn leak_ln"
    with open(path, "w", encoding="ascii") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def leakage_rows():
    rows = []
    for col in (0.2, 0.7):
        for plate in (0.1, 0.5, 0.9):
            current = 1e-12 * plate + 1e-13 * col
            rows.append((plate, col, plate, current, 2 * current, -current, 0.0))
    return rows


def test_leakage_table_reads_its_grid(tmp_path):
    path = tmp_path / "leakage.txt"
    write_leakage(path, leakage_rows())
    table = model.read_leakage(str(path))
    assert table.current("mp", 0.5, 0.7) == pytest.approx(0.57e-12)
    assert table.current("lp", 0.3, 0.2) == pytest.approx(2 * 0.32e-12)
    assert table.current("mn", 0.9, 0.45) == pytest.approx(-(0.9e-12 + 0.45e-13))


def test_leakage_table_with_a_hole_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    write_leakage(path, leakage_rows()[:-1])
    with pytest.raises(model.ModelError):
        model.read_leakage(str(path))


def test_garbled_or_missing_tables_fail(tmp_path):
    path = tmp_path / "injection.txt"
    path.write_text("* injection\n0.2 0.1e-3 0.1e-3\n0.3 0.1e-3 garbled\n")
    with pytest.raises(model.ModelError):
        model.read_injection(str(path))
    path.write_text("* injection\n0.3 0.1e-3 0.1e-3\n0.2 0.1e-3 0.1e-3\n")
    with pytest.raises(model.ModelError):
        model.read_injection(str(path))
    with pytest.raises(model.ModelError):
        model.read_injection(str(tmp_path / "missing.txt"))
    with pytest.raises(model.ModelError):
        model.read_leakage(str(tmp_path / "missing.txt"))


def write_input(path, rows):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("v-sweep plate_v input_reset input_decided\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in (row[0],) + tuple(row)) + "\n")


def test_comparator_input_table_reads_its_columns(tmp_path):
    path = tmp_path / "input.txt"
    write_input(path, [(0.1, -2e-11, 3e-9), (0.5, -6e-11, 7e-10), (0.9, -1.6e-10, 1e-10)])
    table = model.read_comparator_input(str(path))
    assert table.current(0.3, 0.0) == pytest.approx(-4e-11)
    assert table.current(0.3, 1.0) == pytest.approx(1.85e-9)


def test_comparator_input_table_garbled_falling_or_missing_fails(tmp_path):
    path = tmp_path / "input.txt"
    path.write_text("v-sweep plate_v input_reset input_decided\n0.1 0.1 1e-12 2e-12\n0.5 0.5 nope 1e-12\n")
    with pytest.raises(model.ModelError):
        model.read_comparator_input(str(path))
    write_input(path, [(0.5, -6e-11, 7e-10), (0.1, -2e-11, 3e-9)])
    with pytest.raises(model.ModelError):
        model.read_comparator_input(str(path))
    path.write_text("v-sweep plate_v input_reset\n0.1 0.1 1e-12\n0.5 0.5 1e-12\n")
    with pytest.raises(model.ModelError):
        model.read_comparator_input(str(path))
    with pytest.raises(model.ModelError):
        model.read_comparator_input(str(tmp_path / "missing.txt"))


def test_pedestal_comes_from_the_logic(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    assert model.read_pedestal(root) == 24
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sar_control.sv").write_text("module sar_control; endmodule\n")
    with pytest.raises(model.ModelError):
        model.read_pedestal(str(tmp_path))
