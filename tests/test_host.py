"""Known-answer tests of the typ bench's host (lavra.host)."""
import re

import pytest

from lavra import host


def test_schedule_of_known_requests():
    # frames at their fixed edges; every queued operation starts one idle cycle after the last
    ops = host.schedule()
    assert [(op["accept"], op["start"], op["end"]) for op in ops] == [
        (510, 510, 1390), (5150, 5150, 6030), (5250, 6050, 6370), (6250, 6390, 6710),
        (6410, 6730, 7210), (6750, 7230, 10550), (7250, 10570, 11890), (10590, 11910, 13430)]


def test_operations_never_overlap_and_fit_the_run():
    ops = host.schedule()
    for before, after in zip(ops, ops[1:]):
        assert after["start"] > before["end"]
        assert after["accept"] > before["start"]
    assert host.t_stop() <= 13.61e-6


@pytest.mark.parametrize("request_, cycles", [
    (("single", 3, 1, "signal"), 16), (("burst", 3, 1, "signal"), 16),
    (("burst", 3, 8, "signal"), 44), (("window", 3, 1, "signal"), 16),
    (("window", 3, 16, "signal"), 166), (("frame", "sampling"), 44), (("frame", "offset"), 66)])
def test_cycles_of_each_operation(request_, cycles):
    assert host.cycles(request_) == cycles


def test_window_wraps_and_valids_count():
    rows = [v[0] for v in host.valids() if v[1] == "window" and v[2] == "signal"]
    assert rows == [9, 10, 11, 12, 13, 14, 15, 0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert len(host.valids()) == 2 + 3 + 16 + 7


def _high_at(deck, name, t_ns):
    line = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", deck, re.S | re.M)[1]
    return f"{t_ns - 10:.1f}n 0 {t_ns - 10 + 0.2:.1f}n {{vddd}}" in line


def test_request_bits_decode_back():
    deck = host.spice()
    for op in host.schedule():
        request, t = op["request"], op["accept"]
        if request[0] == "frame":
            assert _high_at(deck, "Vframe", t) and not _high_at(deck, "Vrd", t)
            assert _high_at(deck, "Voffset", t) == (request[1] == "offset")
            continue
        assert _high_at(deck, "Vrd", t) and not _high_at(deck, "Vframe", t)
        row = sum(_high_at(deck, f"Va{b}", t) << b for b in range(4))
        mode = sum(_high_at(deck, f"Vm{b}", t) << b for b in range(2))
        count = sum(_high_at(deck, f"Vn{b}", t) << b for b in range(4))
        assert (row, mode, count + 1) == (request[1], host.MODES[request[0]], request[2])


def test_light_is_off_from_the_offset_frame():
    deck = host.spice()
    dark = host.t_dark() * 1e9
    assert host.schedule()[6]["start"] < dark < host.frame_end("offset") * 1e9 - 480
    for r in range(16):
        if host.photocurrent_fraction(r) == 0.0:
            continue
        line = re.search(rf"^Ilight{r} pd{r} 0 pwl\((.*)\)$", deck, re.M)[1]
        assert line.endswith(f"{dark + 1:.1f}n {{-{host._current(host.photocurrent_fraction(r))}}}")
