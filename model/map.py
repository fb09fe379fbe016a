# Firing and time over threshold against charge on the model

import argparse
import sys
from pathlib import Path

import characterise
from characterise import ROOT

sys.path.insert(0, str(ROOT / "extract"))

import waveform  # noqa: E402
from waveform import ExtractError  # noqa: E402

SCRIPT = "map"
CHARGES = [*range(0, 1000, 20), *range(1000, 2000, 100), *range(2000, 5000, 500), *range(5000, 20001, 1000)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="map of firing and ToT against charge on the model")
    parser.add_argument("--sim", type=Path, required=True, help="signoff sim folder of the model bench")
    parser.add_argument("--charges", type=Path, nargs="+", required=True,
                        help="signoff sim folders of the bench at other charges")
    parser.add_argument("--corners", default="tt,ss_hot,ff_hot")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        args.out.mkdir(parents=True, exist_ok=True)
        rows = []
        for corner in args.corners.split(","):
            folder = args.sim / "spec" / "model" / corner
            waveform.progress(SCRIPT, f"{corner}: {len(CHARGES)} charges on the model")
            work = args.out / corner
            work.mkdir(exist_ok=True)
            results = characterise.run_model(work, folder / "numpix_params.txt", [f"0 0 0 {q} 1" for q in CHARGES])
            rows += [f"{corner} {q:g} {int(fired)} {tot:.4f}" for q, fired, tot in zip(results[:, 3], results[:, 5],
                                                                                      results[:, 6])]
        (args.out / "map.txt").write_text("# corner charge_e fired tot_us\n" + "\n".join(rows) + "\n")

        # Compare with every transistor run of the model bench found below the folder
        compared = []
        logs = []
        for folder in (args.sim, *args.charges):
            found = sorted(folder.glob("spec/model/**/command.log"))
            if not found:
                raise ExtractError(f"no run of the model bench under {folder}")
            logs += found
        for log in logs:
            found = characterise.bench_figures(log)
            if "tot_transistor_us" not in found:
                raise ExtractError(f"{log}: the run printed no time over threshold")
            compared.append((log.parent.name, found["charge_e"], found["tot_model_us"],
                             found["tot_transistor_us"], found["tot_error_pct"]))
        (args.out / "compared.txt").write_text("# run charge_e tot_model_us tot_transistor_us error_pct\n" + "".join(
            f"{run} {q:g} {model:.3f} {transistors:.3f} {error:.2f}\n" for run, q, model, transistors, error in compared))
        for run, q, model, transistors, error in compared:
            waveform.progress(SCRIPT, f"{run}: {q:g} e-, model {model:.2f} us, transistors {transistors:.2f} us")
        waveform.print_figures({"runs_compared": len(compared),
                                "tot_error_max_pct": max(row[4] for row in compared)})
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
