"""Known-answer tests of the carry bench's first pass, edge search and replay."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from kusan import carry, column_run

ROOT = Path(__file__).resolve().parent.parent

LSB = 0.4 / 1024
CARRY_V = 0.202


def transfer(moved=None, carry_v=CARRY_V):
    """Ideal codes with the edges 511 to 513 moved, given as {edge: new position in codes}."""
    offset = carry_v / LSB - 512

    def code(level):
        position = level / LSB - offset
        value = math.floor(position)
        for edge, new in (moved or {}).items():
            value += int(position >= new) - int(position >= edge)
        return value
    return code


def edge_level(position, carry_v=CARRY_V):
    return (position - 512) * LSB + carry_v


def record(code, digits=6):
    """Frames as the deck records them, its levels echoed to six digits."""
    frames = [(slot, level, code(level), 1) for slot, level in enumerate(carry.first_pass_levels())]
    search = carry.Search(carry.crossing(frames))
    while (step := search.next_step()) is not None:
        level = step[1]
        frames.append((len(frames), float(f"{level:.{digits}g}"), code(level), 1))
        search.record(level, code(level), 1)
    return frames


def figures(moved=None, carry_v=CARRY_V):
    return carry.figures_of(record(transfer(moved, carry_v)))


def write_record(path, frames):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("* slot level_v code valid\n")
        for frame in frames:
            handle.write(f"{frame[0]} {frame[1]:.6g} {frame[2]} {frame[3]}\n")
    return path


# known answers

def test_ideal_codes_are_one_lsb_wide_at_their_edges():
    result = figures()
    assert result["carry_missing_codes"] == 0
    assert result["code_511_lsb"] == pytest.approx(1, abs=1 / 16)
    assert result["code_512_lsb"] == pytest.approx(1, abs=1 / 16)
    for edge in (511, 512, 513):
        assert result[f"edge_{edge - 1}_{edge}_mv"] == pytest.approx(edge_level(edge) * 1e3, abs=LSB / 32 * 1e3)
    assert result["carry_frames"] <= carry.FIRST_PASS_FRAMES + 15


def test_narrow_codes_are_measured_to_a_sixteenth():
    result = figures({511: 511.3, 513: 512.6})
    assert result["code_511_lsb"] == pytest.approx(0.7, abs=1 / 16)
    assert result["code_512_lsb"] == pytest.approx(0.6, abs=1 / 16)
    assert result["edge_510_511_mv"] == pytest.approx(edge_level(511.3) * 1e3, abs=LSB / 32 * 1e3)
    assert result["edge_512_513_mv"] == pytest.approx(edge_level(512.6) * 1e3, abs=LSB / 32 * 1e3)
    assert result["carry_missing_codes"] == 0


@pytest.mark.parametrize("carry_v", [0.1994, 0.2024, 0.2039])
def test_carry_anywhere_in_the_corners_range(carry_v):
    result = figures({512: 511.6}, carry_v)
    assert result["code_511_lsb"] == pytest.approx(0.6, abs=1 / 16)
    assert result["code_512_lsb"] == pytest.approx(1.4, abs=1 / 16)
    assert result["edge_511_512_mv"] == pytest.approx(edge_level(511.6, carry_v) * 1e3, abs=LSB / 32 * 1e3)


def test_widest_and_narrowest_whichever_code_it_is():
    low_wide = figures({512: 512.8})
    high_wide = figures({512: 511.3})
    assert low_wide["carry_widest_lsb"] == low_wide["code_511_lsb"] == pytest.approx(1.8, abs=1 / 16)
    assert low_wide["carry_narrowest_lsb"] == low_wide["code_512_lsb"] == pytest.approx(0.2, abs=1 / 16)
    assert high_wide["carry_widest_lsb"] == high_wide["code_512_lsb"] == pytest.approx(1.7, abs=1 / 16)
    assert high_wide["carry_narrowest_lsb"] == high_wide["code_511_lsb"] == pytest.approx(0.3, abs=1 / 16)


@pytest.mark.parametrize("moved, code", [({511: 512.0}, 511), ({513: 512.0}, 512), ({512: 512.98}, 512)])
def test_missing_code(moved, code):
    frames = record(transfer(moved))
    result = carry.figures_of(frames)
    assert result["carry_missing_codes"] == 1
    assert result["carry_narrowest_lsb"] <= 1 / 16
    assert code not in [frame[2] for frame in frames[2:]]


def test_replay_file(tmp_path, capsys):
    path = write_record(tmp_path / "carry.txt", record(transfer({511: 511.3})))
    assert carry.main(["carry", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "carry_narrowest_lsb = " in printed and "edge_511_512_mv = " in printed


# searches that cannot close

def test_invalid_frame_fails():
    frames = record(transfer())
    frames[5] = frames[5][:3] + (0,)
    with pytest.raises(carry.CodesError, match="no valid code"):
        carry.figures_of(frames)


def test_code_outside_the_window_fails():
    frames = record(transfer())
    frames[4] = (frames[4][0], frames[4][1], 509, 1)
    with pytest.raises(carry.CodesError, match="outside 510 to 513"):
        carry.figures_of(frames)


def test_window_moves_to_an_edge_beyond_it():
    result = figures({512: 510.6, 511: 510.4})
    assert result["code_511_lsb"] == pytest.approx(0.2, abs=1 / 16)
    assert result["code_512_lsb"] == pytest.approx(2.4, abs=1 / 16)


def test_falling_code_fails():
    frames = record(transfer())
    step = [frame for frame in frames[2:] if frame[2] == 512][-1]
    frames = frames[:step[0]] + [(step[0], step[1], 510, 1)]
    with pytest.raises(carry.CodesError):
        carry.figures_of(frames)


def test_record_cut_short_fails(tmp_path):
    frames = record(transfer())
    with pytest.raises(carry.CodesError, match="still open"):
        carry.figures_of(frames[:-1])
    assert carry.main(["carry", str(write_record(tmp_path / "short.txt", frames[:1]))]) == 1


def test_extra_frame_fails():
    frames = record(transfer())
    with pytest.raises(carry.CodesError, match="closed"):
        carry.figures_of(frames + [(len(frames), frames[-1][1], frames[-1][2], 1)])


def test_step_at_the_wrong_level_fails():
    frames = record(transfer())
    frames[6] = (6, frames[6][1] + LSB / 16, frames[6][2], 1)
    with pytest.raises(carry.CodesError, match="steps edge"):
        carry.figures_of(frames)


def test_garbled_or_missing_record_fails(tmp_path):
    assert carry.main(["carry", str(tmp_path / "none.txt")]) == 1
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1964 497 1\n1 0.2084 five 1\n", encoding="ascii")
    assert carry.main(["carry", str(path)]) == 1


# first pass

def pass_frames(codes, levels=(0.1984, 0.2064), valid=(1, 1)):
    return [(slot, level, code, flag) for slot, (level, code, flag) in enumerate(zip(levels, codes, valid))]


def test_first_pass_interpolates_the_crossing():
    assert carry.crossing(pass_frames((491, 532))) == pytest.approx(0.2024, abs=1e-7)
    assert carry.crossing(pass_frames((501, 532))) == pytest.approx(0.1984 + 0.008 * 10.5 / 31, abs=1e-7)
    assert carry.crossing(pass_frames((511, 512))) == pytest.approx(0.2024, abs=1e-7)


def test_first_pass_in_either_order():
    forward = carry.crossing(pass_frames((495, 530)))
    backward = carry.crossing(pass_frames((530, 495), levels=(0.2064, 0.1984)))
    assert forward == pytest.approx(backward, abs=1e-12)
    assert forward == pytest.approx(0.1984 + 0.008 * 16.5 / 35, abs=1e-7)


@pytest.mark.parametrize("codes", [(513, 540), (480, 511), (511, 511), (530, 495)])
def test_first_pass_that_misses_the_carry_fails(codes):
    with pytest.raises(carry.CodesError, match="straddle"):
        carry.crossing(pass_frames(codes))


def test_first_pass_needs_two_valid_frames_at_two_levels():
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532), valid=(1, 0)))
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532), levels=(0.2, 0.2)))
    with pytest.raises(carry.CodesError):
        carry.crossing(pass_frames((491, 532))[:1])


def test_first_pass_at_other_levels_fails():
    frames = record(transfer())
    frames[0] = (0, frames[0][1] + 1e-4, frames[0][2], 1)
    with pytest.raises(carry.CodesError, match="first-pass"):
        carry.figures_of(frames)


# deck

def test_deck_gets_its_frames_and_first_pass():
    deck = carry.carry_deck(str(ROOT), "header.spice", "cells.spice", [0.2, 0.21])
    assert f".param frames = {carry.FRAMES}\n" in deck
    assert "compose first_pass values 0.200000000 0.210000000\n" in deck
    assert ".include header.spice" in deck and "$ROOT" not in deck


def test_deck_without_its_first_pass_line_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / carry.CARRY_DECK).read_text(encoding="ascii")
    (tmp_path / carry.CARRY_DECK).write_text(text.replace(carry.LEVELS_LINE, "let first_pass = "),
                                             encoding="ascii")
    with pytest.raises(column_run.RunError):
        carry.carry_deck(str(tmp_path), "header.spice", "cells.spice", [0.2, 0.21])


MOCK = """mock converter for the carry deck's control section
.param tclk = 625n
.param frames = {frames}
.csparam frames = {{frames}}
vdd vdd 0 1.2
vvalid valid 0 1.2
vdrive drive 0 pwl(0 1.2 1 1.2)
rdrive drive 0 1k
vdrive_replica drive_replica 0 pwl(0 0.6 2u 0.6 12u 2.0)
vshift shift 0 0.2
ecol col_replica 0 drive_replica shift 1
bcode code 0 v = {code}
{bits}
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("moved", [{511: 511.3, 513: 512.6}, {512: 511.4}])
def test_deck_search_matches_the_replay(tmp_path, moved):
    """The deck's control section on an ideal converter whose level is 0.85 V minus the drive."""
    offset = CARRY_V / LSB - 512
    position = f"((0.85 - v(drive))/{LSB!r} - {offset!r})"
    code = f"floor({position})" + "".join(f" + u({position} - {new}) - u({position} - {edge})"
                                           for edge, new in moved.items())
    bits = "\n".join(f"bbit{bit} code{bit} 0 v = 1.2*(floor(v(code)/{2 ** bit}) - 2*floor(v(code)/{2 ** (bit + 1)}))"
                     for bit in range(10))
    deck = (ROOT / carry.CARRY_DECK).read_text(encoding="ascii")
    control = deck[deck.index("\n.control") + 1:]
    (tmp_path / "mock.sp").write_text(MOCK.format(frames=carry.FRAMES, code=code, bits=bits) + control,
                                      encoding="ascii")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n", encoding="ascii")
    subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, check=True)
    frames = carry.read_record(str(tmp_path / "carry.txt"))
    assert [frame[2] for frame in frames] == [frame[2] for frame in record(transfer(moved))]
    assert carry.figures_of(frames) == figures(moved)


def test_bench_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert carry.main(["carry"]) == 1
