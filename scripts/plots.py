#!/usr/bin/env python3
# ============================================================================
# plots.py    generates the datasheet's plots
# ============================================================================

import argparse
import datetime
import math
import os
import random
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import blocks, step                        # noqa: E402
from measure import runlog                               # noqa: E402
from measure.runlog import MeasureError, read_values    # noqa: E402
from model import padtrim_model                         # noqa: E402
from model.linearity import ModelError                  # noqa: E402

RECORDED = os.path.join(ROOT, "tests", "cases", "agreement_tt")
BLOCK_DECKS = ("array", "offset", "noise")
WIDTH_IN = 6.4
DPI = 100
SEARCH_SEED = 0
COPY_TIMEOUT = 3600

# What each plot's copy of a run writes, the lines that write it, and the line
# of the run's deck after which they go. The noise bench's summary run leaves
# its spectrum in the plot before the current one.
COPIES = {
    "loop": ("loop_gain.txt", ["wrdata loop_gain.txt loop_db loop_deg"], "let margin_db = -loop_db"),
    "calibration": ("calibration.txt",
                    ["wrdata calibration.txt v(out) v(done) v(rst_n) "
                     "v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)"],
                    "tran "),
    "noise": ("buffer_noise.txt",
              ["setplot previous", "wrdata buffer_noise.txt onoise_spectrum", "setplot next"],
              "noise v(buf_out)"),
}


class PlotError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Copies of signoff's run decks
# ----------------------------------------------------------------------------

def copy_run(kind, run_folder, work):
    """The run's deck with the plot's wrdata added, run by ngspice in work."""
    waveform, added, marker = COPIES[kind]
    deck = os.path.join(run_folder, "run.sp")
    if not os.path.isfile(deck):
        raise PlotError(f"no run deck at {deck}")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    places = [index for index, line in enumerate(lines) if line.strip().startswith(marker)]
    if len(places) != 1:
        raise PlotError(f"{deck} has {len(places)} lines starting '{marker}', not one")
    lines[places[0] + 1:places[0] + 1] = ["set wr_singlescale", "set wr_vecnames"] + added

    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    for name in os.listdir(run_folder):
        source = os.path.join(run_folder, name)
        if name == "cells.spice" or name.startswith("cosim"):
            target = os.path.join(work, name)
            if os.path.lexists(target):
                os.remove(target)
            os.symlink(os.path.realpath(source), target)

    path = os.path.join(work, waveform)
    if os.path.exists(path):
        os.remove(path)
    with open(os.path.join(work, "run.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, HOME=work), timeout=COPY_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise PlotError(f"the copy of {deck} ran past {COPY_TIMEOUT} s") from None
    if result.returncode != 0 or not os.path.isfile(path):
        raise PlotError(f"the copy of {deck} failed, see {os.path.join(work, 'run.log')}")
    with open(os.path.join(work, "run.log")) as handle:
        return read_values(handle.read())


def read_columns(path):
    """A wrdata file written with one scale and the vectors' names."""
    with open(path) as handle:
        return runlog.read_columns(handle.read())


def run_date(folder):
    """UTC date and time at which signoff's run in folder wrote its log."""
    stamp = os.path.getmtime(os.path.join(folder, "run.log"))
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_log(folder, name="run.log"):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"no log at {path}")
    with open(path) as handle:
        return read_values(handle.read())


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def git(*words):
    try:
        result = subprocess.run(["git", "-C", ROOT, *words], capture_output=True, text=True)
    except FileNotFoundError:
        return None
    return result.stdout.strip() if result.returncode == 0 else None


def revision():
    """The checkout's commit, marked dirty where files differ from it.

    A copy of the project that is not a checkout of its own (an exported
    tree) names its commit in PLOTS_REVISION.
    """
    top = git("rev-parse", "--show-toplevel")
    if top and os.path.realpath(top) == os.path.realpath(ROOT):
        return f"commit {git('describe', '--always', '--dirty')}"
    return os.environ.get("PLOTS_REVISION", "an unversioned copy")


def save(figure, png, description):
    """The PNG with its provenance in a tEXt chunk and under the axes."""
    description += f" Design at {revision()}."
    figure.text(0.01, 0.005, description, fontsize=5.5, color="0.35", ha="left", va="bottom", wrap=True)
    figure.savefig(png, dpi=DPI, metadata={"Comment": description, "Software": "scripts/plots.py"})
    size = os.path.getsize(png)
    print(f"{png}: {size // 1024} kB")


def block_values(source):
    """The block decks' values, from a model bench run folder or the recorded case."""
    values = {}
    for name in BLOCK_DECKS:
        recorded = os.path.join(source, f"{name}.txt")
        if os.path.isfile(recorded):
            with open(recorded) as handle:
                values[name] = read_values(handle.read())
        else:
            values[name] = run_log(os.path.join(source, name))
    return values


def linearity(arguments):
    source = arguments.run or RECORDED
    values = block_values(source)
    parameters = blocks.array_parameters(values["array"])

    array = padtrim_model.Array(**parameters)
    comparator = padtrim_model.Comparator(**blocks.comparator_parameters(values["offset"], values["noise"]))
    result = padtrim_model.search(array, comparator, random.Random(SEARCH_SEED))
    if result.failed:
        raise PlotError(f"the model's search fails at trim code {result.final_code}")

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.4), sharex=True)
    codes = range(padtrim_model.FULL_SCALE + 1)
    for trim, label, colour in ((0, "before trim (trim code 0)", "tab:red"),
                                (result.final_code, f"after trim (trim code {result.final_code})", "tab:blue")):
        inl, dnl = padtrim_model.linearity_profile(array, trim)
        layer = 3 if trim else 2
        top.plot(list(codes), inl, color=colour, label=label, zorder=layer)
        bottom.plot(list(codes[1:]), dnl, color=colour, linestyle="none", marker=".", markersize=1.5,
                    label=label, zorder=layer)
        print(f"trim {trim}: INL {max(inl, key=abs):+.3f} LSB, DNL {max(dnl, key=abs):+.3f} LSB")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, padtrim_model.FULL_SCALE)
    top.legend(loc="lower left")
    top.set_title("Endpoint INL and DNL at tt, nominal, from the model")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    where = ("the recorded nominal agreement run at tt in tests/cases/agreement_tt" if source == RECORDED
             else f"the model bench run of {run_date(os.path.join(source, 'array'))}")
    save(figure, arguments.out,
         f"Generated by scripts/plots.py linearity (make plots): model (model/padtrim_model.py, levels at "
         f"trim codes 0 and {result.final_code}, the final code of its search with seed {SEARCH_SEED}) on the "
         f"block decks' values of {where}, extracted core at tt, no mismatch and no kT/C or droop.")


def settle_times(path):
    """The two settle_ns lines of the step bench's post log, up then down."""
    if not os.path.isfile(path):
        raise PlotError(f"no log at {path}")
    with open(path) as handle:
        times = [float(line.split("=")[1]) for line in handle if line.startswith("settle_ns =")]
    if len(times) != 2:
        raise PlotError(f"{path} holds {len(times)} settling times, not two")
    return times


def step_plot(arguments):
    values = run_log(arguments.run)
    up, down = values.get("t_step_up"), values.get("t_step_down")
    if up is None or down is None:
        raise PlotError(f"{arguments.run} printed no step times")
    times, levels = step.read_waveform(os.path.join(arguments.run, "step_out.txt"))
    settle = settle_times(os.path.join(arguments.run, "post.log"))

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.0), sharey=True)
    for axis, start, name, settled in ((axes[0], up, "up", settle[0]), (axes[1], down, "down", settle[1])):
        window = [(1e9 * (time - start), level) for time, level in zip(times, levels)
                  if start - 0.2e-6 <= time <= start + 1.8e-6]
        if not window:
            raise PlotError(f"no samples around the step {name}")
        axis.plot([point[0] for point in window], [point[1] for point in window], color="tab:blue")
        axis.axvline(settled, color="0.5", linewidth=0.6, linestyle="--")
        axis.set_title(f"step {name}: within 1 LSB after {settled:.0f} ns", fontsize=8)
        axis.set_xlabel(f"time after the step {name} (ns)")
        axis.set_xlim(-200, 1800)
    axes[0].set_ylabel("OUT (V)")
    figure.suptitle("Full-scale steps into 5 pF at tt, codes 0 to 2047 and back")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, arguments.out,
         f"Generated by scripts/plots.py step (make plots) from step_out.txt of the step bench, "
         f"signoff sim signoff/padtrim.toml step --corner tt --samples 0, run of {run_date(arguments.run)}: "
         f"extracted core, other blocks from their schematics, logic through d_cosim.")


def loop_plot(arguments):
    work = arguments.work or os.path.join(os.path.dirname(arguments.out), "loop_copy")
    values = copy_run("loop", arguments.run, work)
    columns = read_columns(os.path.join(work, "loop_gain.txt"))
    frequency, gain, phase = columns["frequency"], columns["loop_db"], columns["loop_deg"]
    margin = values.get("phase_margin_deg")
    unity = values.get("unity_gain_hz")
    if margin is None or unity is None:
        raise PlotError("the copy of the loop run printed no phase margin")

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.2), sharex=True)
    top.semilogx(frequency, gain, color="tab:blue")
    top.set_ylabel("loop gain (dB)")
    top.axhline(0.0, color="0.5", linewidth=0.6)
    bottom.semilogx(frequency, phase, color="tab:blue")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(unity, color="0.5", linewidth=0.6, linestyle="--")
    bottom.set_xlim(frequency[0], frequency[-1])
    top.set_title(f"Buffer loop gain with 5 pF at tt: unity gain {unity / 1e6:.2f} MHz, "
                  f"phase margin {margin:.1f} deg")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, arguments.out,
         f"Generated by scripts/plots.py loop (make plots): a copy of the loop bench's deck from signoff sim "
         f"signoff/padtrim.toml loop --corner tt --samples 0 (run of {run_date(arguments.run)}) with a "
         f"wrdata of the loop gain, buffer from its schematic.")


def trim_codes(columns, rows, vdd=1.8):
    """The trim code at each row, held while any bit is between 10% and 90% of VDD.

    The four bits switch a few ns apart, so a code read mid-edge would show a
    code that the logic never held.
    """
    codes, code = [], 0
    for index in rows:
        levels = [columns[f"v(xdut.t{bit})"][index] / vdd for bit in range(4)]
        if all(level < 0.1 or level > 0.9 for level in levels):
            code = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
        codes.append(code)
    return codes


def calibration_plot(arguments):
    work = arguments.work or os.path.join(os.path.dirname(arguments.out), "calibration_copy")
    values = copy_run("calibration", arguments.run, work)
    original = run_log(arguments.run)
    columns = read_columns(os.path.join(work, "calibration.txt"))
    for name in ("t_done", "trim_b0", "trim_b1", "trim_b2", "trim_b3"):
        if name not in values or name not in original:
            raise PlotError(f"{name} was not printed by both runs")
        if not math.isclose(values[name], original[name], rel_tol=1e-3, abs_tol=1e-3):
            raise PlotError(f"the copy gave {name} = {values[name]:.6g}, the run {original[name]:.6g}")

    end = math.ceil(values["t_done"] * 1e6) + 2.0
    rows = [index for index, time in enumerate(columns["time"]) if time <= end * 1e-6]
    time = [1e6 * columns["time"][index] for index in rows]
    codes = trim_codes(columns, rows)
    final = codes[-1]

    plt = pyplot()
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(WIDTH_IN, 4.8), sharex=True,
                                                 gridspec_kw={"height_ratios": (3, 1.4, 1)})
    top.plot(time, [columns["v(out)"][index] for index in rows], color="tab:blue")
    top.set_ylabel("OUT (V)")
    middle.step(time, codes, where="post", color="tab:green")
    middle.set_ylabel("trim code")
    middle.set_ylim(-0.5, 15.5)
    middle.set_yticks(range(0, 16, 4))
    bottom.plot(time, [columns["v(rst_n)"][index] for index in rows], color="0.4", label="RST_N")
    bottom.plot(time, [columns["v(done)"][index] for index in rows], color="tab:red", label="DONE")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center left")
    bottom.set_xlim(0, end)
    top.set_title(f"Calibration of channel 0 at tt: DONE at {values['t_done'] * 1e6:.2f} us, "
                  f"final trim code {final}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, arguments.out,
         f"Generated by scripts/plots.py calibration (make plots): a copy of the channel bench's deck from "
         f"signoff sim signoff/padtrim.toml channel --corner tt --samples 0 (run of "
         f"{run_date(arguments.run)}) with a wrdata of its saved vectors, which gave the run's DONE time and "
         f"trim bits; extracted core, other blocks from their schematics, logic through d_cosim.")


def noise_plot(arguments):
    from tester import procedure

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 3.8))
    shares, corners = [], []
    for folder in arguments.runs:
        corner = os.path.basename(os.path.normpath(folder))
        corners.append(corner)
        base = arguments.work or os.path.join(os.path.dirname(arguments.out), "noise_copy")
        work = os.path.join(base, corner)
        values = copy_run("noise", folder, work)
        original = run_log(folder).get("output_uv")
        if original is None or not math.isclose(values.get("output_uv", math.nan), original, rel_tol=1e-4):
            raise PlotError(f"the copy at {corner} gave output_uv {values.get('output_uv')}, the run {original}")
        columns = read_columns(os.path.join(work, "buffer_noise.txt"))
        frequency, density = columns["frequency"], columns["onoise_spectrum"]
        share = procedure.difference_noise_share(frequency, density)
        shares.append(f"{corner} {original:.1f} uV rms, share {share:.3f}")
        print(f"{corner}: output_uv {original}, difference share {share:.4f}")
        axis.loglog(frequency, [value * 1e9 for value in density], label=f"{corner}")
        if arguments.record:
            os.makedirs(arguments.record, exist_ok=True)
            with open(os.path.join(arguments.record, f"buffer_noise_{corner}.txt"), "w") as handle:
                handle.write(f"* buffer output noise density (V/sqrt(Hz)) against frequency (Hz), noise bench "
                             f"at {corner},\n* buffer from its schematic: a copy of the deck of signoff sim "
                             f"signoff/padtrim.toml noise\n* --corner {corner} --samples 0 with a wrdata of "
                             f"the spectrum, written by scripts/plots.py noise\n")
                handle.writelines(f"{f:.10e} {d:.10e}\n" for f, d in zip(frequency, density))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT noise density (nV/sqrt(Hz))")
    axis.set_xlim(10, 1e6)
    axis.legend(loc="upper right")
    axis.set_title("Buffer output noise density with 5 pF, 10 Hz to 1 MHz")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    save(figure, arguments.out,
         f"Generated by scripts/plots.py noise (make plots): copies of the noise bench's deck from signoff sim "
         f"signoff/padtrim.toml noise --corner {' and '.join(corners)} --samples 0 (runs of "
         f"{run_date(arguments.runs[0])}) with a wrdata of the buffer's spectrum, buffer from its "
         f"schematic. Integrated, and the share kept by one difference "
         f"of two {procedure.AVERAGE_TIME * 1e6:.0f} us ATEST readings {procedure.SPACING_TIME * 1e6:.2f} us "
         f"apart: {'; '.join(shares)}.")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = {"linearity": linearity, "step": step_plot, "loop": loop_plot, "calibration": calibration_plot,
         "noise": noise_plot}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("--run", action="append", default=[],
                        help="signoff's run folder of the bench (for linearity, a model bench run); "
                             "the noise plot takes one a corner")
    parser.add_argument("--work", help="folder for the copy of the run's deck")
    parser.add_argument("--record", help="for the noise plot, a folder for the spectra as text")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args()
    arguments.runs = arguments.run
    if arguments.plot != "linearity" and not arguments.runs:
        parser.error(f"{arguments.plot} needs --run")
    if arguments.plot != "noise" and len(arguments.runs) > 1:
        parser.error(f"{arguments.plot} takes one --run")
    arguments.run = arguments.runs[0] if arguments.runs else None
    try:
        PLOTS[arguments.plot](arguments)
    except (PlotError, MeasureError, ModelError, OSError) as failure:
        print(f"plot {arguments.plot} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
