"""Datasheet plots of a finished mmdac6 sign-off run."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import bench_post
import images_bench
import linearity_bench
import measure
from measure import fail

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (8, 5)
DPI = 100
INL_LIMIT = 0.5
DNL_LIMIT = 0.3
IMAGE_TOLERANCE_DB = 2.0
# Printed figures carry six significant digits, so a plot agrees with its run within these.
AGREEMENT = {"wake_ns": 0.5, "ready_ns": 0.5, "inl_lsb": 1e-3, "dnl_lsb": 1e-3,
             "rc_image_error_db": 0.01, "rcr_image_error_db": 0.01}
SPECTRUM_TOP = 1e9
GENERATOR = "scripts/plots.py"


def deck_parameters(folder):
    """The .param values that signoff wrote into a run's deck or header."""
    values = {}
    for path in (folder / "run.sp", folder / "header.spice", folder.parent / "header.spice"):
        if not path.is_file():
            continue
        for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([^\s]+)", path.read_text(), re.MULTILINE):
            values.setdefault(name.lower(), value)
    found = {}
    for name in ("vdd", "vterm"):
        if name not in values:
            fail(f"{folder}: no .param {name} in run.sp or header.spice")
        try:
            found[name] = float(values[name])
        except ValueError:
            fail(f"{folder}: .param {name}={values[name]} is not a number")
    return found


def printed_figures(folder):
    """Figures that the run printed as name = number in its post or command log, if it kept one."""
    figures = {}
    for name in ("post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for key, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE):
                figures[key] = float(value)
    return figures


def check_against_run(folder, name, value):
    """Fail when a figure drawn here differs from the one the run printed."""
    printed = printed_figures(folder).get(name)
    if printed is None:
        print(f"{folder.name}: the run printed no {name} to compare", flush=True)
        return
    if abs(printed - value) > AGREEMENT[name]:
        fail(f"{folder}: {name} is {value:.6g} here but {printed:.6g} in the run")


def wake_folder(rundir, corner):
    """The folder that holds a corner's wake.txt, for a deck bench or a command bench."""
    corner_folder = rundir / "spec" / "wake" / corner
    for folder in (corner_folder, corner_folder / "transistors"):
        if (folder / "wake.txt").is_file():
            return folder
    fail(f"no wake.txt in {corner_folder} or {corner_folder / 'transistors'}")


def wake_trace(folder):
    """Output current, ready and the wake and ready times of one wake run, from the pd release."""
    levels = deck_parameters(folder)
    data = measure.read_wrdata(folder / "wake.txt", ["v(outp)", "v(ready)"])
    _, release, _ = bench_post.read_numbers(folder / "timing.txt", 3)
    current = (levels["vterm"] - data["v(outp)"]) / bench_post.LOAD
    settle, final, band = measure.wake_settle(data["time"], current, release, bench_post.FINAL_WINDOW,
                                              bench_post.SAMPLE, bench_post.LSB_COUNT)
    ready = measure.crossings(data["time"], data["v(ready)"], levels["vdd"] / 2)
    if len(ready) == 0:
        fail(f"{folder}: ready never rose")
    grid, smooth = measure.moving_average(data["time"], current, bench_post.SAMPLE)
    return {"time": data["time"] - release, "ready_pin": data["v(ready)"], "smooth_time": grid - release,
            "smooth": smooth, "final": final, "band": band, "wake": settle, "ready": ready[0] - release,
            "vdd": levels["vdd"]}


def footer(figure, run, source):
    figure.text(0.01, 0.005, f"{run}, {source}. Drawn by {GENERATOR}.", fontsize=7, color="0.35",
                ha="left", va="bottom")


def save(figure, path, run):
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Source": run})
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)", flush=True)


def plot_wake(rundir, run, path):
    traces = {}
    for corner in CORNERS:
        folder = wake_folder(rundir, corner)
        traces[corner] = wake_trace(folder)
        trace = traces[corner]
        check_against_run(folder, "wake_ns", trace["wake"] * 1e9)
        check_against_run(folder, "ready_ns", trace["ready"] * 1e9)
        print(f"wake {corner}: settled {trace['wake'] * 1e9:.1f} ns, ready {trace['ready'] * 1e9:.1f} ns "
              f"after the pd release", flush=True)

    figure, (current_axis, error_axis, ready_axis) = plt.subplots(
        3, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [2, 2, 1]})
    span = max(trace["ready"] for trace in traces.values()) * 1.6e9
    for corner, trace in traces.items():
        colour = COLOURS[corner]
        shown = trace["smooth_time"] <= span * 1e-9
        error = (trace["smooth"] - trace["final"]) / (2 * trace["band"])
        label = f"{corner}: settled at {trace['wake'] * 1e9:.1f} ns, ready at {trace['ready'] * 1e9:.1f} ns"
        current_axis.plot(trace["smooth_time"][shown] * 1e9, trace["smooth"][shown] * 1e3, color=colour, lw=1,
                          label=label)
        error_axis.plot(trace["smooth_time"][shown] * 1e9, error[shown], color=colour, lw=1)
        shown = trace["time"] <= span * 1e-9
        ready_axis.plot(trace["time"][shown] * 1e9, trace["ready_pin"][shown], color=colour, lw=1)
        for axis in (current_axis, error_axis, ready_axis):
            axis.axvline(trace["wake"] * 1e9, color=colour, ls="--", lw=0.8)
            axis.axvline(trace["ready"] * 1e9, color=colour, ls=":", lw=0.8)
    error_axis.axhspan(-0.5, 0.5, color="0.85", zorder=0, label="0.5 LSB band")
    error_axis.legend(loc="lower right", fontsize=8)
    error_axis.set_ylim(-3, 3)
    current_axis.set_ylabel("outp (mA)")
    error_axis.set_ylabel("error (LSB)")
    ready_axis.set_ylabel("ready (V)")
    ready_axis.set_xlabel("time from the pd release (ns)")
    ready_axis.set_xlim(-5, span)
    current_axis.legend(loc="center right", fontsize=8)
    current_axis.set_title("Wake from power-down with a static full-scale NRZ code, outp smoothed over one sample\n"
                           "dashed: output within 0.5 LSB of its final value, dotted: ready rises", fontsize=9)
    footer(figure, run, "spec/wake/<corner>/wake.txt, transistors")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def mode_spectrum(folder, mode, bins):
    """Differential output amplitude of each bin over the tone record, its halves joined and checked."""
    levels = deck_parameters(folder / mode)
    time, value, _ = images_bench.mode_record(folder, mode, levels["vdd"])
    record = images_bench.RECORD_SAMPLES * images_bench.SAMPLE
    return np.array([measure.bin_amplitude(time, value, 0.0, record, index) for index in bins])


def plot_spectra(rundir, run, path, corner="tt"):
    folder = rundir / "spec" / "images" / corner
    if not folder.is_dir():
        fail(f"{folder}: missing")
    resolution = 1 / (images_bench.RECORD_SAMPLES * images_bench.SAMPLE)
    bins = np.arange(1, int(SPECTRUM_TOP / resolution) + 1)
    spectra = {mode: mode_spectrum(folder, mode, bins) for mode in images_bench.MODES}
    fundamental = spectra["nrz"][images_bench.HARMONICS["nrz"] - 1]
    if not fundamental > 0:
        fail(f"{folder}: no NRZ fundamental")
    print(f"spectra {corner}: NRZ fundamental {fundamental * 1e3:.4f} mA", flush=True)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=SIZE)
    frequency = bins * resolution / 1e6
    for axis, (mode, amplitude) in zip(axes, spectra.items()):
        level = 20 * np.log10(np.maximum(amplitude, 1e-12) / fundamental)
        axis.vlines(frequency, -90, level, color="tab:blue", lw=0.8)
        axis.set_ylim(-80, 8)
        axis.set_ylabel(f"{mode.upper()} (dB)")
        for zone in (1, 2):
            axis.axvline(zone * images_bench.SAMPLE_RATE / 1e6, color="0.6", lw=0.6, ls=":")
        if mode == "nrz":
            continue
        image, ratio = measure.expected_image_ratio(mode, images_bench.TONE, images_bench.SAMPLE_RATE)
        index = images_bench.HARMONICS[mode] - 1
        if abs(bins[index] * resolution - image) > resolution / 2:
            fail(f"{mode}: image bin {bins[index]} is not at {image / 1e6:.3f} MHz")
        expected = 20 * np.log10(ratio)
        measured = level[index]
        check_against_run(folder, f"{mode}_image_error_db", measured - expected)
        print(f"spectra {corner}: {mode} image {measured:.2f} dB, expected {expected:.2f} dB", flush=True)
        axis.add_patch(plt.Rectangle((image / 1e6 - 20, expected - IMAGE_TOLERANCE_DB), 40, 2 * IMAGE_TOLERANCE_DB,
                                     color="tab:orange", alpha=0.35, lw=0))
        axis.plot([image / 1e6], [expected], marker="_", ms=14, color="tab:orange")
        axis.text(0.99, 0.88, f"image at {image / 1e6:.1f} MHz: {measured:.2f} dB, expected {expected:.2f} dB",
                  transform=axis.transAxes, ha="right", fontsize=7, backgroundcolor="white")
    axes[0].set_title(f"Differential output spectra at {corner}, 46.875 MHz full-scale tone, one 128-sample record\n"
                      f"dB against the NRZ fundamental; orange: expected image level and its 2 dB limits", fontsize=9)
    axes[-1].set_xlabel("frequency (MHz)")
    axes[-1].set_xlim(0, SPECTRUM_TOP / 1e6)
    footer(figure, run, f"spec/images/{corner}/<mode>/<half>/record.txt, transistors, NRZ halves joined, RC and RCR "
                        f"from their first half with the second as its negative (even bins empty)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def sample_number(folder):
    match = re.fullmatch(r"tt_sample_(\d+)", folder.name)
    if not match:
        fail(f"{folder}: not a sample folder")
    return int(match.group(1))


def sample_errors(folder):
    """INL and DNL of every code of one mismatch sample, from its two operating points or from its ramp."""
    # A sample whose operating points did not converge played the ramp instead.
    if (folder / "linearity.txt").is_file():
        return ramp_errors(folder)
    levels = deck_parameters(folder)
    points = [linearity_bench.held_point(folder / f"code_{code}.txt") for code in (0, linearity_bench.CODES - 1)]
    codes = linearity_bench.static_levels(*points, levels["vdd"], levels["vterm"])
    return code_errors(folder, codes)


def code_errors(folder, codes):
    """INL and DNL of every code, checked against measure.inl_dnl."""
    worst_inl, worst_dnl, lsb, _, _ = measure.inl_dnl(codes)
    inl = (codes - codes[0]) / lsb - np.arange(len(codes))
    dnl = np.diff(codes) / lsb - 1
    if not np.isclose(np.max(np.abs(inl)), worst_inl) or not np.isclose(np.max(np.abs(dnl)), worst_dnl):
        fail(f"{folder}: INL or DNL disagrees with measure.inl_dnl")
    return inl, dnl


def ramp_errors(folder):
    """INL and DNL of every code of one ramp, read as the linearity bench reads it."""
    levels = deck_parameters(folder)
    ck, sync = "v(xdut.ck)", "v(xdut.xmodes.sync_q)"
    data = measure.read_wrdata(folder / "linearity.txt", ["v(outp)", "v(outn)", ck, sync])
    edge, first = bench_post.read_numbers(folder / "timing.txt", 2)
    measure.sample_schedule(data["time"], data[ck], data[sync], levels["vdd"], edge, first, bench_post.SAMPLE, 64,
                            bench_post.EDGE_TOLERANCE)
    positive, negative = bench_post.output_currents(data, levels["vterm"])
    codes = measure.sample_means(data["time"], positive - negative, first, bench_post.SAMPLE, 64,
                                 **bench_post.CODE_WINDOW)
    return code_errors(folder, codes)


def plot_linearity(rundir, run, path):
    folders = sorted((rundir / "spec" / "linearity").glob("tt_sample_*"), key=sample_number)
    if not folders:
        fail(f"{rundir / 'spec' / 'linearity'}: no tt_sample_* folders")
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(folders)))
    worst_inl = worst_dnl = 0.0
    for colour, folder in zip(colours, folders):
        inl, dnl = sample_errors(folder)
        check_against_run(folder, "inl_lsb", np.max(np.abs(inl)))
        check_against_run(folder, "dnl_lsb", np.max(np.abs(dnl)))
        worst_inl = max(worst_inl, np.max(np.abs(inl)))
        worst_dnl = max(worst_dnl, np.max(np.abs(dnl)))
        number = sample_number(folder)
        inl_axis.plot(np.arange(64), inl, color=colour, lw=0.8, marker=".", ms=2, label=str(number))
        dnl_axis.plot(np.arange(1, 64), dnl, color=colour, lw=0.8, marker=".", ms=2)
        print(f"linearity sample {number}: INL {np.max(np.abs(inl)):.4f} LSB, DNL {np.max(np.abs(dnl)):.4f} LSB",
              flush=True)
    for axis, limit, name in ((inl_axis, INL_LIMIT, "INL"), (dnl_axis, DNL_LIMIT, "DNL")):
        axis.axhline(limit, color="tab:red", lw=1)
        axis.axhline(-limit, color="tab:red", lw=1)
        axis.set_ylim(-1.2 * INL_LIMIT, 1.2 * INL_LIMIT)
        axis.set_ylabel(f"{name} (LSB)")
        axis.grid(True, lw=0.3)
    inl_axis.legend(title="sample", ncol=len(folders), fontsize=6, title_fontsize=7, loc="lower center")
    inl_axis.set_title(f"INL and DNL at tt over {len(folders)} mismatch samples, static levels of the core "
                       f"(worst {worst_inl:.3f} and {worst_dnl:.3f} LSB, limits {INL_LIMIT} and {DNL_LIMIT} LSB)",
                       fontsize=8)
    dnl_axis.set_xlabel("code (DNL at the step into the code)")
    footer(figure, run, "spec/linearity/tt_sample_*/code_*.txt, transistors with the extracted array")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, run)


def main():
    if len(sys.argv) != 4:
        fail("usage: plots.py RUNDIR RUN OUTDIR")
    rundir, run, outdir = Path(sys.argv[1]), sys.argv[2].strip(), Path(sys.argv[3])
    if not run:
        fail("name the run that made the figures (RUN)")
    if not (rundir / "spec").is_dir():
        fail(f"{rundir}: no spec folder, not a finished sign-off run")
    outdir.mkdir(parents=True, exist_ok=True)
    plot_wake(rundir, run, outdir / "wake.png")
    plot_spectra(rundir, run, outdir / "spectra.png")
    plot_linearity(rundir, run, outdir / "linearity.png")


if __name__ == "__main__":
    measure.main_guard(main)
