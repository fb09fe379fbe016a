# Pass or fail of one mismatch sample

import argparse
import sys

import waveform
from waveform import ExtractError

SCRIPT = "yield_decision"
NAMES = ("vsd_m1_mv", "temp_c", "quiet_pulses", "t_fire_ns")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FIRE_LIMIT_NS = 1000


def read_sample(path):
    sample = {}
    for line, words in waveform.read_lines(path):
        if len(words) != 2:
            raise ExtractError(f"{path}:{line}: expected 'name value', found {len(words)} words")
        name, word = words
        if name not in NAMES:
            raise ExtractError(f"{path}:{line}: unknown name {name}")
        if name in sample:
            raise ExtractError(f"{path}:{line}: {name} given twice")
        sample[name] = waveform.number(word, path, line)
    missing = [name for name in NAMES if name not in sample]
    if missing:
        raise ExtractError(f"{path}: {', '.join(missing)} missing")

    # Check counts and the never-fired marker
    pulses, fire = sample["quiet_pulses"], sample["t_fire_ns"]
    if pulses < 0 or pulses != int(pulses):
        raise ExtractError(f"{path}: quiet_pulses must be a count, found {pulses:g}")
    if fire < 0 and fire != -1:
        raise ExtractError(f"{path}: t_fire_ns must be -1 (never fired) or a time, found {fire:g}")
    if sample["temp_c"] <= -273.15:
        raise ExtractError(f"{path}: temp_c {sample['temp_c']:g} is below absolute zero")
    return sample


def saturation_limit_mv(temp_c):
    return 5 * BOLTZMANN * (temp_c + 273.15) / CHARGE * 1e3


def decide(sample):
    margin = sample["vsd_m1_mv"] - saturation_limit_mv(sample["temp_c"])
    fired = 0 <= sample["t_fire_ns"] <= FIRE_LIMIT_NS
    good = margin >= 0 and sample["quiet_pulses"] == 0 and fired
    return {"ok": int(good), "vsd_margin_mv": margin}


def main(argv=None):
    parser = argparse.ArgumentParser(description="yield decision from yield.txt")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        sample = read_sample(waveform.run_folder(args.dir) / "yield.txt")
        figures = decide(sample)
        margin, pulses, fire = figures["vsd_margin_mv"], sample["quiet_pulses"], sample["t_fire_ns"]
        waveform.progress(SCRIPT, f"vsd margin {margin:+.4g} mV, {pulses:g} quiet pulses, fired at {fire:g} ns")
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
