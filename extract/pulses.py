# Hit pulse checks

import argparse
import os
import re
import sys

import waveform
from waveform import ExtractError

SCRIPT = "pulses"
PREFIXES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(word):
    """A time in seconds, plain or with a SPICE prefix: 2e-6, 2u, 2us."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", word.strip(), re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"'{word}' is not a time")
    return float(match[1]) * PREFIXES[match[2].lower()]


def span(word):
    parts = word.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{word}' is not a window T0:T1")
    start, end = map(seconds, parts)
    if not start < end:
        raise argparse.ArgumentTypeError(f"window '{word}' does not end after it starts")
    return start, end


def supply(given):
    if given is None:
        try:
            given = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise ExtractError("no supply: give --vdd or set SIGNOFF_VDD to a number") from None
    if not given > 0:
        raise ExtractError(f"supply {given:g} V is not positive")
    return given


def first_width(t, v, vdd):
    """Width of the first complete pulse above vdd/2, in s."""
    rises = waveform.crossings(t, v, vdd / 2, rising=True)
    falls = waveform.crossings(t, v, vdd / 2, rising=False)
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            return float(later[0] - rise)
    raise ExtractError(f"no complete pulse above {vdd / 2:g} V ({len(rises)} rising edges)")


def judge(t, v, vdd, quiet=(), expect=(), rest=None):
    """hit_ok and pulses for one hit record."""
    half, checks = vdd / 2, []

    # Check silent windows
    for start, end in quiet:
        edges, peak = waveform.rising_edges(t, v, vdd, start, end), waveform.window(t, v, start, end).max()
        checks.append((f"quiet {start:g} to {end:g} s: {edges} edges, peak {peak:.3g} V", edges == 0 and peak < half))

    # Check one pulse per expected window
    for start, end in expect:
        edges, peak = waveform.rising_edges(t, v, vdd, start, end), waveform.window(t, v, start, end).max()
        checks.append((f"expect {start:g} to {end:g} s: {edges} edges, peak {peak:.3g} V", edges == 1 and peak >= half))

    # Check the output is back low
    if rest is not None:
        level = waveform.level_at(t, v, rest)
        checks.append((f"rest at {rest:g} s: {level:.3g} V", level < half))

    for label, passed in checks:
        waveform.progress(SCRIPT, f"{label}, {'pass' if passed else 'FAIL'}")
    good = all(passed for _, passed in checks)
    return {"hit_ok": int(good), "pulses": waveform.rising_edges(t, v, vdd)}


def case(words):
    """A record with its own windows: 'FILE quiet=T0:T1 expect=T0:T1 rest=T', windows repeatable."""
    name, *settings = words.split()
    windows = {"quiet": [], "expect": [], "rest": None}
    for setting in settings:
        key, _, value = setting.partition("=")
        if key in ("quiet", "expect"):
            windows[key].append(span(value))
        elif key == "rest" and windows["rest"] is None:
            windows["rest"] = seconds(value)
        else:
            raise argparse.ArgumentTypeError(f"'{setting}' is not quiet=, expect= or a single rest=")
    if not windows["quiet"] and not windows["expect"]:
        raise argparse.ArgumentTypeError(f"case '{name}' has no quiet= or expect= window")
    return name, windows


def transient_fallbacks(path):
    """How often ngspice fell back to a transient operating point, from its log."""
    lines = waveform.read_lines(path)
    count = sum(1 for _, words in lines if " ".join(words[:3]) == "Transient op started")
    waveform.progress(SCRIPT, f"{path.name}: {count} transient operating points")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="hit pulse checks on hit.txt; times in s, SPICE prefixes allowed")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--quiet", type=span, action="append", default=[], help="T0:T1 with no pulse")
    parser.add_argument("--expect", type=span, action="append", default=[], help="T0:T1 with exactly one pulse")
    parser.add_argument("--rest", type=seconds, help="time at which hit must be low")
    parser.add_argument("--file", action="append", default=[],
                        help="hit record judged on the windows above, repeatable; hit_ok is the worst of all "
                             "records, pulses and tot_us the first's")
    parser.add_argument("--case", type=case, action="append", default=[],
                        help="hit record with its own windows: 'FILE quiet=T0:T1 expect=T0:T1 rest=T'")
    parser.add_argument("--extra-case", type=case, action="append", default=[],
                        help="hit record with its own windows, judged into cases_ok instead of hit_ok")
    parser.add_argument("--log", help="ngspice log in the run folder; a transient operating point fails cases_ok, "
                                      "or hit_ok where there are no extra cases")
    args = parser.parse_args(argv)
    try:
        vdd = supply(args.vdd)
        records = [(name, {"quiet": args.quiet, "expect": args.expect, "rest": args.rest})
                   for name in args.file or ([] if args.case else ["hit.txt"])] + args.case
        if not all(windows["quiet"] or windows["expect"] for _, windows in records):
            raise ExtractError("no --quiet or --expect window to judge hit_ok on")
        folder = waveform.run_folder(args.dir)
        results = []
        for name, windows in records + args.extra_case:
            waveform.progress(SCRIPT, f"judging {name}")
            t, v = waveform.read_wrdata(folder / name)
            results.append(judge(t, v, vdd, **windows))
            if len(results) == 1:
                results[0]["tot_us"] = first_width(t, v, vdd) * 1e6
        results, extras = results[:len(records)], results[len(records):]
        figures = dict(results[0], hit_ok=min(result["hit_ok"] for result in results))
        if extras:
            figures["cases_ok"] = min(result["hit_ok"] for result in extras)
        if args.log:
            figures["op_fallbacks"] = transient_fallbacks(folder / args.log)
            if figures["op_fallbacks"]:
                figures["cases_ok" if extras else "hit_ok"] = 0
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
