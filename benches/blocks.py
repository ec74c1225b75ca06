"""Block benches of one corner: band table, bias start-up, divider and PFD."""


from deckrun import note, run, MeasureError, figure
from measure import bands, edges
from measure.spice import read_points, read_wrdata

WINDOW = (0.30, 0.80)


def oscillator(corner):
    log, cpu, _ = run(corner, "vco_tune")
    rows = read_points(log, "vco_point", ("band", "vctrl", "f", "icp", "vrd"))
    rail = read_points(log, "vco_rail", ("f",))
    table = bands.BandTable(rows)
    note("vco_tune ran in %.0f s of CPU" % cpu)
    return table, float(rail[0][0])


def bias_start(corner):
    _, cpu, folder = run(corner, "bias_start")
    wave = read_wrdata(folder / "bias_start.txt")
    t = wave["time"]
    worst = 0.0
    for name in ("i(vamp)", "i(vunit)"):
        if name not in wave:
            raise MeasureError("bias_start.txt has no column %s" % name)
        final = wave[name][-1]
        # counted from the start of the supply ramp
        worst = max(worst, edges.settle_time(t, wave[name], final, 0.05, 0.0))
    return worst


def divider(corner, f_rail):
    log, _, _ = run(corner, "div_ratio")
    for s, n in read_points(log, "div_ratio", ("s", "n")):
        note("divide ratio at S %d measured %g, expected %d" % (s, n, 16 + s))
    log, _, _ = run(corner, "div_fmax")
    points = read_points(log, "div_fmax_point", ("f", "s", "ok"))
    worst = None
    for s in sorted({int(p[1]) for p in points}):
        good = bands.highest_good_frequency([(p[0], p[2]) for p in points if int(p[1]) == s])
        note("divider counts right up to %.2f GHz at S %d" % (good / 1e9, s))
        worst = good if worst is None else min(worst, good)
    return bands.divider_margin_pct(worst, f_rail)


def pfd(corner):
    log, _, _ = run(corner, "pfd_reset")
    for dt, up, dn in read_points(log, "pfd_point", ("dt", "up", "dn")):
        note("pfd offset %.0f ps gives up %.0f ps and down %.0f ps" % (dt * 1e12, up * 1e12, dn * 1e12))


def blocks(corner, judged=True):
    """Run every block bench; print the model bench's figures when JUDGED, else notes."""
    table, f_rail = oscillator(corner)
    start = bias_start(corner)
    margin = divider(corner, f_rail)
    pfd(corner)

    results = [
        ("f_low_ghz", table.f_low_ghz()),
        ("f_high_ghz", table.f_high_ghz()),
        ("overlap_pct", table.overlap_pct()),
        ("band_step_pct", table.band_step_pct()),
        ("div_margin_pct", margin),
        ("bias_start_us", start * 1e6),
    ]
    for end in WINDOW:
        ge = [table.g_times_e(band, end)[2] for band in range(table.count)]
        kv = [table.kv_hz_per_v(band, end) for band in range(table.count)]
        tag = "low" if end == WINDOW[0] else "high"
        results.append(("ge_min_%s" % tag, min(ge)))
        results.append(("ge_max_%s" % tag, max(ge)))
        results.append(("kv_sign_%s" % tag, 1.0 if min(kv) > 0 else -1.0))
    for band in range(table.count):
        note("band %d spans %.3f to %.3f GHz, g*e %.2f at 0.30 V and %.2f at 0.80 V" % (
            band, table.f_at(band, WINDOW[0]) / 1e9, table.f_at(band, WINDOW[1]) / 1e9,
            table.g_times_e(band, WINDOW[0])[2], table.g_times_e(band, WINDOW[1])[2]))
    note("band 7 with vctrl at vdd runs at %.3f GHz" % (f_rail / 1e9))

    for name, value in results:
        if judged:
            figure(name, value)
        else:
            note("block bench %s %.4g" % (name, value))
    return table
