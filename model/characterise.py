# numpix model parameters and agreement

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))

import waveform  # noqa: E402
from waveform import ExtractError  # noqa: E402

SCRIPT = "model"
ELECTRON = 1.602176634e-19
HIT_TIME = 1e-6 + 1.5e-9
TRANSFER_CHARGES = [*range(5, 100, 5), *range(100, 3000, 100)]
DISCHARGE_LEVEL_MV = 100
FAST_STEP_V = 0.28
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MODEL_SOURCES = [ROOT / "model" / "numpix_model.sv", ROOT / "model" / "numpix_scan.sv"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ExtractError(f"${name} is not set: run this bench through signoff")
    return value


def write_spiceinit(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck",
             f"osdi {osdi / 'psp103.osdi'}", f"osdi {osdi / 'psp103_nqs.osdi'}",
             f"setcs sourcepath = ( $sourcepath {kit / 'libs.tech/ngspice/models'} "
             f"{kit / 'libs.ref/sg13g2_stdcell/spice'} {ROOT} )",
             # a failed Newton falls back to a transient in 20 ns steps, as in the sign-off configuration
             "optran 1 1 1 20n 2m 0"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def local_netlist_names(netlist, text):
    """Inner names of xcore as the netlist spells them: flattened extractions join levels with '_'."""
    tokens = set(re.findall(r"[\w.]+", netlist))

    def rename(match):
        inner = match.group(1)
        flat = inner.replace(".", "_")
        return f"xcore.{flat}" if "." in inner and flat in tokens else match.group(0)
    return re.sub(r"xcore\.([\w.]+)", rename, text)


def write_core_frame(folder, netlist):
    """The core bench's frame, start levels and replica, with inner names that the netlist has."""
    frame = (ROOT / "benches" / "frame.spice").read_text().replace("benches/nodeset.spice", "nodeset.spice")
    (folder / "frame.spice").write_text(frame)
    for name in ("nodeset.spice", "replicas.spice"):
        text = (ROOT / "benches" / name).read_text()
        (folder / name).write_text(local_netlist_names(netlist, text))


def simulate(folder, name, parameters, wanted, minutes):
    """Run one deck body through the corner's header and netlist; return its printed figures."""
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    lines = [f"numpix model {name}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {kit / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
             f".include {ROOT / 'benches' / 'model' / (name + '.spice')}",
             *(f".param {key}={value:.9g}" for key, value in parameters.items()),
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    waveform.progress(SCRIPT, f"simulating {name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{name}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise ExtractError(f"{name}: ngspice exited {done.returncode}; see {name}.log")
    for line in log.splitlines():
        if re.search(r"\berror\b|failed|timestep too small", line, re.IGNORECASE):
            raise ExtractError(f"{name}: {line.strip()}")

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = waveform.number(match[2], f"{name}.log", line)
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise ExtractError(f"{name}: no figure {', '.join(missing)} in {name}.log")
    return figures


def discharge_time(record, base_v, level_mv):
    """Last time outa falls through level_mv above its baseline."""
    t, outa = waveform.read_wrdata(record)
    times = waveform.crossings(t, 1000 * (outa - base_v), level_mv, rising=False)
    if times.size == 0:
        raise ExtractError(f"{record.name}: outa never falls through {level_mv:g} mV above its baseline")
    return float(times[-1])


def reset_current(folder, base_v, small_e, large_e):
    """Reset current at the input node, from how much later the larger hit is discharged."""
    lag = discharge_time(folder / "transfer.txt", base_v, DISCHARGE_LEVEL_MV) \
        - discharge_time(folder / "discharge.txt", base_v, DISCHARGE_LEVEL_MV)
    if lag <= 0:
        raise ExtractError(f"{large_e:g} e- is discharged no later than {small_e:g} e-")
    return (large_e - small_e) * ELECTRON / lag * 1e12


def transfer_table(record, base_v, charge_e, reset_pa):
    """Output above the baseline against the charge still held, from a hit discharged at the reset current."""
    t, outa = waveform.read_wrdata(record)
    rate = reset_pa * 1e-12 / ELECTRON
    settled = HIT_TIME + 1e-6
    charges = np.array([q for q in TRANSFER_CHARGES if q < charge_e - rate * (settled - HIT_TIME)], float)
    if charges.size == 0:
        raise ExtractError(f"{charge_e:g} e- is discharged within the microsecond the amplifier takes to settle")
    times = HIT_TIME + (charge_e - charges) / rate
    if times.max() > t[-1]:
        raise ExtractError(f"{record.name} ends at {t[-1]:g} s, before the charge is back at {times.max():g} s")
    volts_mv = 1000 * (np.interp(times, t, outa) - base_v)

    # Drop the last few electrons, which M7 takes back before the linear discharge ends (fast, hot corners).
    above = np.flatnonzero(volts_mv > 0)
    if above.size < 10:
        raise ExtractError(f"{record.name}: outa is above its baseline at only {above.size} charges")
    charges, volts_mv = charges[above[0]:], volts_mv[above[0]:]

    # The record may wobble by a fraction of a millivolt; the model needs a transfer that never falls.
    rising = np.maximum.accumulate(volts_mv)
    if np.max(rising - volts_mv) > 2:
        raise ExtractError(f"{record.name}: outa falls by {np.max(rising - volts_mv):.3g} mV as the charge rises")
    return charges, rising


def interpolate(x, xs, ys):
    return float(np.interp(x, xs, ys))


def time_constant(peaking_ns, charge_e, ireset_pa):
    """First-order lag whose output peaks at peaking_ns on a charge discharged at IRESET."""
    rate_per_ns = ireset_pa * 1e-12 / ELECTRON * 1e-9

    def peak(tau):
        return tau * math.log(1 + charge_e / (rate_per_ns * tau))
    low, high = 1e-3, peaking_ns
    for _ in range(100):
        tau = (low + high) / 2
        low, high = (tau, high) if peak(tau) < peaking_ns else (low, tau)
    tau = (low + high) / 2
    if abs(peak(tau) - peaking_ns) > 0.01 * peaking_ns:
        raise ExtractError(f"no first-order lag peaks at {peaking_ns:g} ns on {charge_e:g} e-")
    return tau


def peak_table(figures):
    """Peak of outa above its baseline for each fast hit of the amplifier bench."""
    rows = sorted((int(match[1]), value) for name, value in figures.items()
                  if (match := re.fullmatch(r"peak_(\d+)_mv", name)))
    if len(rows) < 8:
        raise ExtractError(f"amp: only {len(rows)} peak figures, need at least 8")
    charges, volts_mv = (np.array(column, float) for column in zip(*rows))
    if np.any(np.diff(volts_mv) <= 0) or volts_mv[0] <= 0:
        raise ExtractError(f"amp: peaks do not rise with charge: {', '.join(f'{v:.1f}' for v in volts_mv)} mV")
    return charges, volts_mv


def write_parameters(path, parameters, charges, volts_mv, peak_charges, peak_mv):
    lines = [f"{name} {value:.6g}" for name, value in parameters.items()]
    lines += [f"transfer {q:g} {v:.4f}" for q, v in zip(charges, volts_mv)]
    lines += [f"peak {q:g} {v:.4f}" for q, v in zip(peak_charges, peak_mv)]
    path.write_text("\n".join(lines) + "\n")


def bench_figures(log):
    """Every 'name = value' line of a bench's log."""
    found = {}
    for line, words in waveform.read_lines(log):
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = waveform.number(words[2], log, line)
    return found


def first_firing(charges, rows):
    """Lowest charge of a noiseless scan that fires, where every higher one fires too."""
    fired = rows[:, 5] > 0
    if fired.all() or not fired.any() or not fired[np.argmax(fired):].all():
        raise ExtractError(f"the model's threshold is not inside {charges[0]:g} to {charges[-1]:g} e- "
                           "or it fires unevenly")
    return float(charges[np.argmax(fired)])


def run_model(folder, parameters_file, stimulus_rows):
    """Charges through the model in Icarus: fired count and mean time over threshold for each row."""
    binary = folder / "numpix_scan.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ExtractError(f"iverilog: {compiled.stderr.strip()}")
    stimulus, results = folder / "model_stimulus.txt", folder / "model_results.txt"
    stimulus.write_text("".join(f"{row}\n" for row in stimulus_rows))
    done = subprocess.run(["vvp", "-n", str(binary), f"+numpix_params={parameters_file}", f"+stimulus={stimulus}",
                           f"+results={results}"], capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ExtractError(f"vvp: {(done.stdout + done.stderr).strip().splitlines()[-1]}")
    rows = []
    for line, words in waveform.read_lines(results):
        if words[0].startswith("#"):
            continue
        if len(words) != 7:
            raise ExtractError(f"{results.name}:{line}: {len(words)} columns, expected 7")
        rows.append([waveform.number(word, results.name, line) for word in words])
    if len(rows) != len(stimulus_rows):
        raise ExtractError(f"{results.name}: {len(rows)} rows for {len(stimulus_rows)} stimulus rows")
    return np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="numpix model parameters from block benches, and its agreement")
    parser.add_argument("--charge", type=float, default=float(os.environ.get("SIGNOFF_QHIT", 1200)),
                        help="hit for the agreement, e- (default $SIGNOFF_QHIT, else 1200)")
    parser.add_argument("--minutes", type=float, default=20, help="time-out of each simulation")
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder()
        netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
        write_spiceinit(folder)

        # Amplifier with its reset loop: reset current, peaking, transfer
        amp = simulate(folder, "amp", {}, ["ireset_pa", "outa_base_v", "peaking_ns", "slope_q_e", "transfer_q_e"],
                       args.minutes)
        reset_pa = reset_current(folder, amp["outa_base_v"], amp["slope_q_e"], amp["transfer_q_e"])
        charges, volts_mv = transfer_table(folder / "transfer.txt", amp["outa_base_v"], amp["transfer_q_e"], reset_pa)
        peak_charges, peak_mv = peak_table(amp)
        tau_ns = time_constant(amp["peaking_ns"], 100, reset_pa)

        # Reset slope near the bottom of the pulse sets the trip bench's ramp down
        rate_per_us = reset_pa * 1e-12 / ELECTRON * 1e-6
        q_low = interpolate(50, volts_mv, charges)
        slope_mv_per_us = rate_per_us * (interpolate(q_low + 20, charges, volts_mv)
                                         - interpolate(q_low - 20, charges, volts_mv)) / 40

        # Stage 2 and discriminator: trip, release, droop, delay
        trip = simulate(folder, "trip", {"base": amp["outa_base_v"], "slope": slope_mv_per_us, "fast": FAST_STEP_V},
                        ["delay_ns", "trip_mv", "release_seen_mv", "high_us", "droop_mv_per_us", "coupling"],
                        args.minutes)
        if trip["trip_mv"] > 0.9 * 1000 * FAST_STEP_V:
            raise ExtractError(f"trip at {trip['trip_mv']:.1f} mV is too close to the {1000 * FAST_STEP_V:g} mV "
                               "fast step")
        release_mv = trip["release_seen_mv"] - trip["droop_mv_per_us"] * trip["high_us"]

        parameters = {"reset_pa": reset_pa, "tau_ns": tau_ns, "delay_ns": trip["delay_ns"],
                      "vtrip_mv": trip["trip_mv"], "vrelease_mv": release_mv,
                      "droop_mv_per_us": trip["droop_mv_per_us"], "step_ns": 10}
        parameters_file = folder / "numpix_params.txt"
        write_parameters(parameters_file, parameters, charges, volts_mv, peak_charges, peak_mv)

        # Model: the agreement hit, then a noiseless scan for its threshold
        scan = np.arange(100, 802, 2)
        rows = run_model(folder, parameters_file, [f"0 0 0 {args.charge:g} 1", *(f"0 0 0 {q} 1" for q in scan)])
        tot_model_us = rows[0, 6]
        if rows[0, 5] != 1:
            raise ExtractError(f"the model did not fire on {args.charge:g} e-")
        thr_model_e = first_firing(scan, rows[1:])

        # Whole core on transistors at the same corner
        write_core_frame(folder, netlist)
        core = simulate(folder, "core", {"qhit": args.charge},
                        ["ireset_core_pa", "tot_transistor_us", "delay_core_ns"], args.minutes)

        tot_transistor_us = core["tot_transistor_us"]
        figures = {"charge_e": args.charge,
                   "tot_error_pct": 100 * abs(tot_model_us - tot_transistor_us) / tot_transistor_us,
                   "tot_model_us": tot_model_us, "tot_transistor_us": tot_transistor_us,
                   "reset_pa": reset_pa, "ireset_pa": amp["ireset_pa"], "ireset_core_pa": core["ireset_core_pa"],
                   "peaking_ns": amp["peaking_ns"], "tau_ns": tau_ns,
                   "gain_trip_mv_per_e": (interpolate(thr_model_e + 50, peak_charges, peak_mv)
                                          - interpolate(thr_model_e - 50, peak_charges, peak_mv)) / 100,
                   "vtrip_mv": trip["trip_mv"], "vrelease_mv": release_mv,
                   "droop_mv_per_us": trip["droop_mv_per_us"], "delay_ns": trip["delay_ns"],
                   "delay_core_ns": core["delay_core_ns"], "thr_model_e": thr_model_e,
                   "outa_top_mv": float(volts_mv[-1])}
        waveform.progress(SCRIPT, f"model {tot_model_us:.3f} us against transistors {tot_transistor_us:.3f} us")
        waveform.print_figures(figures)
    except ExtractError as error:
        waveform.fail(SCRIPT, error)


if __name__ == "__main__":
    sys.exit(main())
