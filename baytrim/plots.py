"""Datasheet plots from a sign-off run: steps, loop gains, noise density and offsets."""

import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

from baytrim import loop, settle
from baytrim.measure import WaveformError, phase_value, read_waveform, settling_time
from baytrim.runs import CONFIG, RunError, load_config, read_printed, row_named, run_name, source_words, spec_folder
from baytrim.spice import ROOT

PLOTS = ("step", "step8", "loops", "noise", "offset", "chopped")
FILES = {"step": "settling.png", "step8": "settling_gain8.png", "loops": "loop_gain.png", "noise": "noise.png",
         "offset": "offset.png", "chopped": "chopped.png"}

# signoff's run folders of a row with at = {gain = 8} are named CORNER_gain_8
GAIN8_FOLDER = "_gain_8"

STATISTICS = "statistics.txt"
STATISTICS_COLUMNS = ["offset_untrimmed_mv", "residual_mv", "stage_offset_mv", "chopped_mean_mv"]
STATISTICS_ROWS_MIN = 10

NOISE_AT = 1e5
BAND = 1e-3
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green", "slow_cold": "tab:purple"}


class PlotError(RuntimeError):
    """A plot that cannot be drawn."""


# step

def step_of(path, rise=None):
    """The step that settles last (or the one starting nearest rise) as time from its start and output."""
    time, out, phi2, vin = read_waveform(path, settle.COLUMNS)
    try:
        steps = settle.amplifying_steps(time, out, phi2, vin)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None
    if rise is None:
        start, end = max(steps, key=lambda step: settling_time(time, out, *step, BAND))
    else:
        start, end = min(steps, key=lambda step: abs(step[0] - rise))
    inside = (time >= start) & (time <= end)
    return {"start": start, "time": time[inside] - start, "out": out[inside],
            "first": phase_value(time, out, start), "final": phase_value(time, out, end),
            "settle": settling_time(time, out, start, end, BAND)}


def read_steps(run, corners, suffix=""):
    """Tuned and monotonic steps at each corner, from the run folders CORNER + suffix."""
    folder = spec_folder(run) / "settle"
    steps = {}
    for corner in corners:
        tuned = step_of(folder / f"{corner}{suffix}" / "tuned" / "settle.txt")
        steps[corner] = {"tuned": tuned,
                         "monotonic": step_of(folder / f"{corner}{suffix}" / "monotonic" / "settle.txt", tuned["start"])}
    return steps


def draw_step(plt, steps, caption, path, title="0.4 V step, minimum-settling and monotonic tuning"):
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(7.5, 6.4), sharex=True, height_ratios=[1, 1.3])
    for corner, pair in steps.items():
        for name, style, marker in (("tuned", "-", "o"), ("monotonic", "--", "s")):
            step = pair[name]
            time = step["time"] * 1e6
            label = f"{corner}, {name}: {step['settle'] * 1e6:.2f} us"
            whole.plot(time, step["out"], style, color=COLOURS.get(corner), linewidth=1, label=label)
            error = 100 * (step["out"] - step["final"]) / abs(step["final"] - step["first"])
            zoom.plot(time, error, style, color=COLOURS.get(corner), linewidth=1)
            zoom.plot(step["settle"] * 1e6, math.copysign(100 * BAND, np.interp(step["settle"], step["time"], error)),
                      marker, color=COLOURS.get(corner), markerfacecolor="none", markersize=5)

    whole.set_ylabel("out (V)")
    whole.set_title(title)
    whole.legend(fontsize=7, ncol=2, loc="lower right", title="0.1% settling time", title_fontsize=7)
    zoom.axhspan(-100 * BAND, 100 * BAND, color="0.9")
    zoom.axhline(0, color="0.6", linewidth=0.5)
    zoom.set_ylim(-0.5, 0.5)
    zoom.set_xlim(0, max(pair["tuned"]["time"][-1] for pair in steps.values()) * 1e6)
    zoom.set_ylabel("error from final value (% of step)")
    zoom.set_xlabel("time from the start of the amplifying phase (us)")
    zoom.text(0.99, 0.9, "shaded: +/-0.1% band; markers: 0.1% settling time", transform=zoom.transAxes,
              ha="right", fontsize=7)
    for axes in (whole, zoom):
        axes.grid(True, linewidth=0.3)
    save(figure, caption, path)


# loop gain

def read_loop_curves(run, corners):
    folder = spec_folder(run) / "ac"
    curves = {}
    for corner in corners:
        path = folder / corner / "loops.txt"
        frequency, amplifying, reset, _ = loop.read_loop_gains(path)
        loops = {"amplifying": amplifying, "reset": reset}
        try:
            margins = {name: loop.phase_margin(frequency, gain) for name, gain in loops.items()}
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        curves[corner] = {"frequency": frequency, "loops": loops, "margins": margins}
    return curves


def draw_loops(plt, curves, caption, path):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.2), sharex=True)
    for column, name in enumerate(("amplifying", "reset")):
        magnitude, phase = axes[0][column], axes[1][column]
        for corner, curve in curves.items():
            gain = curve["loops"][name]
            crossing, margin = curve["margins"][name]
            colour = COLOURS.get(corner)
            magnitude.semilogx(curve["frequency"], 20 * np.log10(np.abs(gain)), color=colour, linewidth=1,
                               label=f"{corner}: {margin:.1f} deg at {crossing / 1e6:.2f} MHz")
            phase.semilogx(curve["frequency"], np.degrees(np.unwrap(np.angle(gain))), color=colour, linewidth=1)
            phase.plot(crossing, margin - 180, "o", color=colour, markerfacecolor="none", markersize=5)
        magnitude.axhline(0, color="0.5", linewidth=0.5)
        phase.axhline(-180, color="0.5", linewidth=0.5)
        magnitude.set_title(f"{name} phase loop")
        magnitude.legend(fontsize=7, title="phase margin", title_fontsize=7, loc="lower left")
        phase.set_ylim(-360, 90)
        phase.set_yticks(range(-360, 91, 90))
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("loop gain (dB)")
    axes[1][0].set_ylabel("loop phase (deg)")
    save(figure, caption, path)


# noise

def read_noise(run):
    path = spec_folder(run) / "noise" / "tt" / "noise.txt"
    frequency, density = read_waveform(path, ["inoise_spectrum"], first="frequency")
    if not frequency[0] <= NOISE_AT <= frequency[-1]:
        raise WaveformError(f"{path}: does not reach {NOISE_AT:.0f} Hz")
    if np.any(density <= 0):
        raise WaveformError(f"{path}: a noise density that is not positive")
    return frequency, density


def draw_noise(plt, spectrum, limit, caption, path):
    frequency, density = spectrum
    nanovolts = density * 1e9
    at = math.exp(np.interp(math.log(NOISE_AT), np.log(frequency), np.log(nanovolts)))
    figure, axes = plt.subplots(figsize=(6.5, 4.2))
    axes.loglog(frequency, nanovolts, color="tab:blue", linewidth=1.2)
    axes.plot(NOISE_AT, at, "o", color="tab:blue", label=f"{at:.1f} nV/rtHz at 100 kHz")
    if limit is not None:
        axes.plot(NOISE_AT, limit, "v", color="tab:red", label=f"limit at 100 kHz, {limit:g} nV/rtHz")
    axes.set_title("Op-amp input-referred noise density, tt")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.yaxis.set_major_formatter(plt.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(plt.FuncFormatter(lambda value, _: f"{value:g}" if str(value)[0] in "2357" else ""))
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, caption, path)


# offsets

def read_statistics(path):
    """The model's table of offsets: a header line and at least STATISTICS_ROWS_MIN rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: the model's statistics are missing (run the model bench, "
                       "or leave this plot out with --leave-out offset)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != STATISTICS_COLUMNS:
        raise RunError(f"{path}: header is not '{' '.join(STATISTICS_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(STATISTICS_COLUMNS):
            raise RunError(f"{path}:{number}: {len(line)} values for {len(STATISTICS_COLUMNS)} columns")
        try:
            rows.append([float(value) for value in line])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {' '.join(line)!r}") from None
    if len(rows) < STATISTICS_ROWS_MIN:
        raise RunError(f"{path}: {len(rows)} rows, at least {STATISTICS_ROWS_MIN} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path}: NaN or infinite value")
    return {name: table[:, index] for index, name in enumerate(STATISTICS_COLUMNS)}


def read_offsets(run, row):
    """Trimmed and untrimmed offsets of every transistor sample, and the model's, at each corner of the row."""
    folder = spec_folder(run)
    offsets = {}
    for corner in row.corners:
        samples = [read_printed(folder / "trim" / f"{corner}_sample_{sample}" / "command.log",
                                ["offset_mv", "offset_untrimmed_mv"]) for sample in range(1, row.samples + 1)]
        offsets[corner] = {
            "untrimmed": np.array([sample["offset_untrimmed_mv"] for sample in samples]),
            "trimmed": np.array([sample["offset_mv"] for sample in samples]),
            "model": read_statistics(folder / "model" / corner / STATISTICS)}
    return offsets


def draw_offset(plt, offsets, row, caption, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.6), sharey=True)
    panels = (("untrimmed", "offset_untrimmed_mv", "before trim, mid code"),
              ("trimmed", "residual_mv", "after trim"))
    for axis, (name, column, title) in zip(axes, panels):
        values = [offsets[corner][name] for corner in offsets] + [offsets[corner]["model"][column] for corner in offsets]
        low, high = min(v.min() for v in values), max(v.max() for v in values)
        if name == "trimmed":
            low, high = min(low, row.low), max(high, row.high)
        bins = np.linspace(low, high, 41)
        for level, corner in enumerate(offsets):
            model = offsets[corner]["model"][column]
            counts, _ = np.histogram(model, bins=bins)
            height = 0.75 * counts / counts.max()
            axis.fill_between(bins, level, level + np.append(height, height[-1]), step="post",
                              color=COLOURS.get(corner), alpha=0.35, linewidth=0)
            axis.plot(offsets[corner][name], np.full(offsets[corner][name].size, level), "|",
                      color="black", markersize=12, markeredgewidth=1.2)
        if name == "trimmed":
            for bound in (row.low, row.high):
                axis.axvline(bound, color="tab:red", linestyle="--", linewidth=0.8)
        axis.set_title(f"Op-amp offset {title}")
        axis.set_xlabel("input offset (mV)")
        axis.grid(True, axis="x", linewidth=0.3)
    corners = list(offsets)
    axes[0].set_yticks(range(len(corners)), corners)
    axes[0].set_ylim(-0.4, len(corners) + 0.5)
    model_size = min(offsets[corner]["model"]["residual_mv"].size for corner in corners)
    axes[1].text(0.98, 0.98, f"bars: {row.samples} transistor samples a corner\n"
                 f"shaded: model, {model_size} samples a corner\ndashed: limits of offset_trimmed",
                 transform=axes[1].transAxes, ha="right", va="top", fontsize=7)
    save(figure, caption, path)


def read_chopped(run, row):
    """Offsets in states A and B and their mean at the searched code of every transistor sample, and the model's means."""
    folder = spec_folder(run)
    found = {}
    for corner in row.corners:
        samples = [read_printed(folder / "trim" / f"{corner}_sample_{sample}" / "command.log",
                                ["offset_mv", "offset_b_mv", "offset_chopped_mv"]) for sample in range(1, row.samples + 1)]
        found[corner] = {
            "a": np.array([sample["offset_mv"] for sample in samples]),
            "b": np.array([sample["offset_b_mv"] for sample in samples]),
            "mean": np.array([sample["offset_chopped_mv"] for sample in samples]) * 1e3,
            "model": read_statistics(folder / "model" / corner / STATISTICS)["chopped_mean_mv"] * 1e3}
    return found


def draw_chopped(plt, found, row, caption, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.6), sharey=True)
    corners = list(found)
    for level, corner in enumerate(corners):
        axes[0].plot(found[corner]["a"], np.full(found[corner]["a"].size, level + 0.12), "|", color="tab:blue",
                     markersize=10, markeredgewidth=1.2, label="state A" if level == 0 else None)
        axes[0].plot(found[corner]["b"], np.full(found[corner]["b"].size, level - 0.12), "|", color="tab:orange",
                     markersize=10, markeredgewidth=1.2, label="state B" if level == 0 else None)
    axes[0].set_title("Op-amp offset at the searched code")
    axes[0].set_xlabel("input offset (mV)")
    axes[0].legend(fontsize=7, loc="lower right")

    values = [found[corner][name] for corner in corners for name in ("mean", "model")]
    low, high = min(min(v.min() for v in values), 1e3 * row.low), max(max(v.max() for v in values), 1e3 * row.high)
    bins = np.linspace(low, high, 41)
    for level, corner in enumerate(corners):
        counts, _ = np.histogram(found[corner]["model"], bins=bins)
        height = 0.75 * counts / counts.max()
        axes[1].fill_between(bins, level, level + np.append(height, height[-1]), step="post",
                             color=COLOURS.get(corner), alpha=0.35, linewidth=0)
        axes[1].plot(found[corner]["mean"], np.full(found[corner]["mean"].size, level), "|", color="black",
                     markersize=12, markeredgewidth=1.2)
    for bound in (row.low, row.high):
        axes[1].axvline(1e3 * bound, color="tab:red", linestyle="--", linewidth=0.8)
    axes[1].set_title("Two-state mean")
    axes[1].set_xlabel("input offset (uV)")
    model_size = min(found[corner]["model"].size for corner in corners)
    axes[1].text(0.98, 0.98, f"bars: {row.samples} transistor samples a corner\nshaded: model, {model_size} samples "
                 f"a corner\ndashed: target of {row.name}", transform=axes[1].transAxes, ha="right", va="top", fontsize=7)
    for axis in axes:
        axis.grid(True, axis="x", linewidth=0.3)
    axes[0].set_yticks(range(len(corners)), corners)
    axes[0].set_ylim(-0.5, len(corners) + 0.5)
    save(figure, caption, path)


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib); "
                        "only the plots need it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, caption, path):
    figure.text(0.01, 0.005, caption, fontsize=7, color="0.3", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=90)
    figure.clear()

    # A 64-colour palette keeps each picture at a few tens of kB for the repository.
    from PIL import Image, PngImagePlugin
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by python3 -m baytrim.plots. {caption}")
    picture = Image.open(image).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    picture.save(path, optimize=True, pnginfo=text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m baytrim.plots", description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "baytrim"),
                        help="sign-off run folder (default: build/signoff/baytrim)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures (default: doc)")
    parser.add_argument("--config", default=str(CONFIG), help="configuration with the corners and rows")
    parser.add_argument("--leave-out", action="append", default=[], choices=PLOTS, metavar="PLOT",
                        help=f"draw no such plot, one of {', '.join(PLOTS)}; may be repeated")
    arguments = parser.parse_args(argv)
    wanted = [name for name in PLOTS if name not in arguments.leave_out]
    left_out = [name for name in PLOTS if name in arguments.leave_out]
    run = Path(arguments.run)

    # Every input is read before the first picture is drawn, so a missing one leaves doc/ as it was.
    try:
        corners, rows = load_config(arguments.config)
        name = run_name(run)
        data, sources = {}, {}
        if "step" in wanted:
            data["step"] = read_steps(run, corners)
            sources["step"] = source_words(run, "settle")
        if "step8" in wanted:
            data["step8"] = read_steps(run, corners, GAIN8_FOLDER)
            sources["step8"] = source_words(run, "settle")
        if "loops" in wanted:
            data["loops"] = read_loop_curves(run, corners)
            sources["loops"] = source_words(run, "ac")
        if "noise" in wanted:
            data["noise"] = read_noise(run)
            sources["noise"] = source_words(run, "noise")
        if "offset" in wanted:
            offset_row = row_named(rows, "offset_trimmed")
            data["offset"] = read_offsets(run, offset_row)
            sources["offset"] = f"bars: {source_words(run, 'trim')}; shaded: model"
        if "chopped" in wanted:
            chopped_row = row_named(rows, "offset_chopped")
            data["chopped"] = read_chopped(run, chopped_row)
            sources["chopped"] = f"bars: {source_words(run, 'trim')}; shaded: model"
        plt = pyplot() if wanted else None
    except (WaveformError, RunError, PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in wanted:
        caption = f"From the {name}, {sources[plot]}."
        path = out / FILES[plot]
        if plot == "step":
            draw_step(plt, data[plot], caption, path)
        elif plot == "step8":
            draw_step(plt, data[plot], caption, path, "Gain 8: 0.4 V step, minimum-settling and monotonic tuning")
        elif plot == "loops":
            draw_loops(plt, data[plot], caption, path)
        elif plot == "noise":
            draw_noise(plt, data[plot], row_named(rows, "noise").high, caption, path)
        elif plot == "offset":
            draw_offset(plt, data[plot], offset_row, caption, path)
        else:
            draw_chopped(plt, data[plot], chopped_row, caption, path)
        print(f"plots: wrote {path}")
    for plot in left_out:
        print(f"plots: left out the {plot} plot (--leave-out {plot}), {FILES[plot]} not written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
