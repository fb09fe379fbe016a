#!/usr/bin/env python3
# Threshold sigma by block: mismatch on one group of devices at a time (make sigma-breakdown)

import argparse
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["numpix_amp", "numpix_rst", "numpix_gain2", "numpix_disc", "numpix_bias", "numpix_inj"]
DEVICE = re.compile(r"^(X\w+)\s.*\bsg13_lv_[np]mos\b", re.I)


def groups_of(text_by_cell, per_device):
    """Group name -> set of (cell, instance) that keep their mismatch."""
    groups = {}
    for cell, text in text_by_cell.items():
        devices = [match[1] for line in text.splitlines() if (match := DEVICE.match(line))]
        if not devices:
            continue
        if per_device:
            groups |= {f"{cell}.{device}": {(cell, device)} for device in devices}
        else:
            groups[cell] = {(cell, device) for device in devices}
    return groups


def variant(text, cell, keep):
    """The cell with mm_ok=0 on every kit MOS that is not kept."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and (cell, match[1]) not in keep:
            body, dollar, comment = line.partition("$")
            line = f"{body.rstrip()} mm_ok=0" + (f" {dollar}{comment}" if dollar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def thresholds(run):
    values = []
    for log in sorted(run.glob("spec/threshold/*_sample_*/post.log")):
        found = re.findall(r"^thr_e = (\S+)$", log.read_text(), re.M)
        if not found:
            raise SystemExit(f"sigma_breakdown: {log} has no thr_e line")
        values.append(float(found[-1]))
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description="threshold sigma with mismatch on one group of devices at a time")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--per-device", action="store_true", help="one group per device instead of per block")
    parser.add_argument("--only", nargs="*", help="group names to run (default: all)")
    parser.add_argument("--out", default="build/sigma")
    parser.add_argument("--cores", type=int, default=4, help="cores for each signoff run")
    args = parser.parse_args()

    texts = {cell: (ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS}
    config = (ROOT / "signoff" / "numpix.toml").read_text()
    groups = groups_of(texts, args.per_device)
    results = {}
    for name, keep in groups.items():
        if args.only and name not in args.only:
            continue

        # Write the cells with every other device matched, and a configuration that reads them
        folder = ROOT / args.out / name
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        for cell, text in texts.items():
            (folder / "cells" / f"{cell}.spice").write_text(variant(text, cell, keep))
        relative = folder.relative_to(ROOT)
        (folder / "config.toml").write_text(config.replace('schematic = "cells/{cell}.spice"',
                                                          f'schematic = "{relative}/cells/{{cell}}.spice"'))

        print(f"sigma_breakdown: {name}: {len(keep)} devices with mismatch, {args.samples} samples", flush=True)
        subprocess.run(["signoff", "sim", str(relative / "config.toml"), "threshold", "--corner", "tt",
                        "--samples", str(args.samples), "-j", str(args.cores), "--out", str(relative / "run")],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
        values = thresholds(folder / "run")
        if len(values) < 2:
            raise SystemExit(f"sigma_breakdown: {name}: {len(values)} samples gave a threshold")
        results[name] = (sigma(values), len(values))
        print(f"sigma_breakdown: {name}: sigma {results[name][0]:.1f} e- over {len(values)} samples", flush=True)

    total = math.sqrt(sum(value ** 2 for value, _ in results.values()))
    for name, (value, count) in sorted(results.items(), key=lambda item: -item[1][0]):
        print(f"{name:32s} {value:6.1f} e-  ({count} samples, {value ** 2 / total ** 2:.0%} of the variance)")
    print(f"{'quadrature sum':32s} {total:6.1f} e-")


if __name__ == "__main__":
    main()
