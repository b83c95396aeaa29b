"""Host of the typ bench: its requests and light, written as PWL sources for the deck."""

CLOCK_NS = 20
T_ACCEPT_FRAME1 = 510e-9        # first rising edge after the reset flush (ready rises ~492 ns)
T_INT = 4e-6                    # the benches' t_int (benches/conditions.spice)
# the sampling frame's SMP starts t_int after the priming frame's DRST ends (frame 880 ns)
T_ACCEPT_FRAME2 = T_ACCEPT_FRAME1 + 880e-9 + T_INT - 240e-9

# sequencer timing in clock cycles (rtl/sequencer.sv)
FRAME_CYCLES = 44
OFFSET_FRAME_CYCLES = 66
LEAD_CYCLES = 5
SETTLE_CYCLES = 8               # CSEL up to the first valid
SPACE_CYCLES = 4                # burst: valid rise to valid rise
ROW_CYCLES = 10                 # window: row cycle
ROW_VALID_CYCLES = 7            # window: a later row's RSEL up to its valid

MODES = {"single": 0, "burst": 1, "window": 2}

OVERLIT_ROW = 9
DARK_ROW = 10                   # read right after the over-lit row in the window from row 9
# priming-frame light of the rows that change at T_LIGHT, as a fraction of i_bot ("over": i_over)
PRIMING_LIGHT = {10: "over", 9: 0.0, 3: 1.0, 14: 0.0}
# in the priming frame's DRST, so the new light is what the sampling frame integrates
T_LIGHT = T_ACCEPT_FRAME1 + 880e-9 - 200e-9

# The specification's reads (row 5, row 2, row 5 three more times, here as a burst), every row
# in one window from the over-lit row, then an offset frame and a window of its dark levels.
# Each request after the first waits in the pending slot; it is asked one cycle after the slot
# empties, so the sequencer never idles between them. Times in ns, the label marks what a read
# is checked against: the sampling frame's holds or the offset frame's.
REQUESTS = [
    ("frame", "priming"),
    ("frame", "sampling"),
    ("single", 5, 1, "signal"),
    ("single", 2, 1, "signal"),
    ("burst", 5, 3, "signal"),
    ("window", OVERLIT_ROW, 16, "signal"),
    ("frame", "offset"),
    ("window", OVERLIT_ROW, 7, "offset"),
]


def photocurrent_fraction(row):
    """Photocurrent of a row as a fraction of i_bot, None for the over-lit row."""
    if row == OVERLIT_ROW:
        return None
    in_span = [r for r in range(16) if r != OVERLIT_ROW]
    # neighbouring levels on rows far apart; the first lit level is 0.12, above the near-dark
    # compression, so the holds stay 40 mV apart
    order = [13, 7, 14, 3, 10, 5, 12, 1, 8, 0, 2, 9, 4, 11, 6]
    j = order[in_span.index(row)]
    return 0.0 if j == 0 else 0.12 + 0.88 * (j - 1) / 13


def cycles(request):
    """Length of an operation in clock cycles, to the edge where the sequencer is idle again."""
    kind = request[0]
    if kind == "frame":
        return OFFSET_FRAME_CYCLES if request[1] == "offset" else FRAME_CYCLES
    n = request[2]
    if kind == "burst":
        return 4 * n + 12
    if kind == "window":
        return 10 * n + 6
    return 16


def schedule():
    """Each request with its accepting edge, start and end (ns), in order.

    The two frames are asked at fixed edges. Row 5 is asked during the sampling frame and row 2
    during row 5's read (the second review's case); every later request is asked one cycle after
    the one before it has left the slot. A queued operation starts one idle cycle after the
    previous one ends.
    """
    frame1 = round(T_ACCEPT_FRAME1 * 1e9)
    frame2 = round(T_ACCEPT_FRAME2 * 1e9)
    out = []
    end = 0
    for i, request in enumerate(REQUESTS):
        if i == 0:
            accept = frame1
        elif i == 1:
            accept = frame2
        elif i == 2:
            accept = frame2 + 100
        elif i == 3:
            accept = out[-1]["start"] + 200
        else:
            accept = out[-1]["start"] + CLOCK_NS
        if out and accept <= out[-1]["start"]:
            raise ValueError(f"request {i} is asked before the slot is free")
        start = accept if accept > end else end + CLOCK_NS
        end = start + cycles(request) * CLOCK_NS
        out.append({"request": request, "accept": accept, "start": start, "end": end})
    return out


def frame_end(label):
    """End of the named frame (s): its DRST has fallen and no read has started."""
    for op in schedule():
        if op["request"] == ("frame", label):
            return op["end"] * 1e-9
    raise KeyError(label)


def valids():
    """One entry for each valid pulse, in order: (row, kind, label, place in its read)."""
    out = []
    for op in schedule():
        kind = op["request"][0]
        if kind == "frame":
            continue
        _, row, n, label = op["request"]
        rows = [(row + i) % 16 for i in range(n)] if kind == "window" else [row] * n
        out += [(r, kind, label, i) for i, r in enumerate(rows)]
    return out


def t_stop():
    return (schedule()[-1]["end"] + 100) * 1e-9


# The bench's photocurrents are about 1000 x a real frame's, because its integration is cut to
# 4 us, so the offset frame's 480 ns from DRST to the end of SMP would integrate a tenth of the
# span. The light is switched off for it, as the real frame's light would be negligible there.
def t_dark():
    for op in schedule():
        if op["request"] == ("frame", "offset"):
            return (op["start"] + CLOCK_NS) * 1e-9
    raise KeyError("offset")


def _pulse_points(times, level):
    pts = ["0 0"]
    for t in times:
        a, b = t - 10, t + 10
        pts.append(f"{a:.1f}n 0 {a + 0.2:.1f}n {level} {b:.1f}n {level} {b + 0.2:.1f}n 0")
    return pts


def _pwl(name, node, pts):
    lines = [f"{name} {node} 0 pwl({pts[0]}"]
    lines += [f"+ {p}" for p in pts[1:]]
    lines[-1] += ")"
    return "\n".join(lines)


def _current(fraction):
    return "i_over" if fraction in (None, "over") else f"{fraction:.6f}*i_bot"


def _light(row):
    """Light added to a row's own photocurrent: the priming frame's, then none after t_dark."""
    own = photocurrent_fraction(row)
    before = (f"{{{_current(PRIMING_LIGHT[row])}-{_current(own)}}}"
              if row in PRIMING_LIGHT else "0")
    after = "0" if own == 0.0 else f"{{-{_current(own)}}}"
    if before == "0" and after == "0":
        return None
    t1, t2 = T_LIGHT * 1e9, t_dark() * 1e9
    return (f"Ilight{row} pd{row} 0 pwl(0 {before} {t1:.1f}n {before} {t1 + 1:.1f}n 0 "
            f"{t2:.1f}n 0 {t2 + 1:.1f}n {after})")


def spice():
    ops = schedule()
    frames = [op for op in ops if op["request"][0] == "frame"]
    reads = [op for op in ops if op["request"][0] != "frame"]
    level = "{vddd}"
    out = ["* typ_host: the typ host's sources, generated by `python3 -m lavra.host` (lavra/host.py)",
           "* photocurrents",
           ".param " + " ".join(
               f"iph{r}={{i_over}}" if photocurrent_fraction(r) is None
               else f"iph{r}={{{photocurrent_fraction(r):.6f}*i_bot}}" for r in range(16)),
           f".csparam t_stop={t_stop() * 1e9:.0f}n",
           "* clock and reset",
           "Vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n 9.8n 20n)",
           "Vrst_n rst_n 0 pwl(0 0 40n 0 40.2n {vddd})",
           "* light: priming frame, and dark from the offset frame on",
           *(line for line in (_light(r) for r in range(16)) if line),
           "* frame and read requests, offset bit, address, mode and count bits",
           _pwl("Vframe", "frame", _pulse_points([op["accept"] for op in frames], level)),
           _pwl("Vrd", "rd", _pulse_points([op["accept"] for op in reads], level)),
           _pwl("Voffset", "offset", _pulse_points(
               [op["accept"] for op in frames if op["request"][1] == "offset"], level))]
    for bit in range(4):
        times = [op["accept"] for op in reads if (op["request"][1] >> bit) & 1]
        out.append(_pwl(f"Va{bit}", f"a{bit}", _pulse_points(times, level)))
    for bit in range(2):
        times = [op["accept"] for op in reads if (MODES[op["request"][0]] >> bit) & 1]
        out.append(_pwl(f"Vm{bit}", f"m{bit}", _pulse_points(times, level)))
    for bit in range(4):
        times = [op["accept"] for op in reads if ((op["request"][2] - 1) >> bit) & 1]
        out.append(_pwl(f"Vn{bit}", f"n{bit}", _pulse_points(times, level)))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    print(spice(), end="")
