# ----------------------------------------------------------------------------
# plot_model.py : DNL, INL and spectrum plots of the model
# ----------------------------------------------------------------------------
import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import converter, figures, params  # noqa: E402
from model.__main__ import INSTANCES, SEED  # noqa: E402

SIZE_IN = (8.0, 5.0)
DPI = 100
FIGURE_LINE = re.compile(r"^model (\S+): (.*)$")
RUN_FOLDER = re.compile(r"(?:^|/)([^/]+)\.sim\.model/spec/model/([^/]+)/?$")


class PlotError(Exception):
    """A run log or parameter file that cannot be plotted."""


# ---- Run and corner ----------------------------------------------------------
def worst_corner(log_text):
    """Corner with the lowest printed sndr_db in the output of
    'signoff sim CONFIG model'. The lowest median SNDR is the rule because the
    sndr row is a lower bound and the plots must show its worst case."""
    sndr = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        values = dict(item.split("=", 1) for item in match.group(2).split(", ") if "=" in item)
        if "sndr_db" not in values:
            raise PlotError(f"corner {match.group(1)} printed no sndr_db: {match.group(2)[:300]}")
        try:
            sndr[match.group(1)] = float(values["sndr_db"])
        except ValueError:
            raise PlotError(f"sndr_db of corner {match.group(1)} is not a number") from None
    if not sndr:
        raise PlotError("the log holds no 'model CORNER: sndr_db=...' line")
    return min(sndr, key=sndr.get), sndr


def config_corners(path):
    """Corner names of a sign-off configuration and the files it includes."""
    config = tomllib.loads(Path(path).read_text())
    includes = config.get("include", [])
    names = [corner["name"] for corner in config.get("corner", [])]
    for include in [includes] if isinstance(includes, str) else includes:
        names += config_corners(ROOT / include)
    return names


def run_name(folder, values, note=""):
    """Two lines naming the run that wrote params.json: the view and corner,
    then the command and its date."""
    match = RUN_FOLDER.search(str(Path(folder).resolve()))
    if not match:
        raise PlotError(f"{folder} is not a run folder NAME.sim.model/spec/model/CORNER")
    config, corner = match.groups()
    if corner != values.corner:
        raise PlotError(f"{folder} holds the parameters of corner {values.corner}")
    if "nominal" in values.runs:
        raise PlotError(f"{folder} is a --nominal run, with no mismatch or noise")
    view = re.search(r"on the (extracted|schematic) cdac", values.runs.get("array", ""))
    if not view:
        raise PlotError(f"{folder}/params.json does not say which array view it was run on")
    day = datetime.date.fromtimestamp((Path(folder) / "params.json").stat().st_mtime)
    return (f"model on the {view.group(1)} array at {corner}{note}",
            f"signoff sim signoff/{config}.toml model, its {corner} run, {day}")


# ---- Plots -------------------------------------------------------------------
# A palette of 64 colours keeps each file well under 100 kB. The run's name
# goes into the PNG's Description, from which doc/datasheet.py takes its caption.
def save(figure, run, output):
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", ", ".join(run))
    image.convert("RGB").quantize(64).save(output, pnginfo=text, optimize=True)
    plt.close(figure)


def plot_static(values, run, output):
    transfer = figures.nominal_transfer(values)
    dnl, inl = transfer["dnl_lsb"], transfer["inl_lsb"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    top.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.6, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    top.grid(alpha=0.3)
    bottom.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.6, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    top.set_title(f"Nominal instance, endpoint fit: |DNL| {np.abs(dnl).max():.2f} LSB, "
                  f"|INL| {np.abs(inl).max():.2f} LSB, missing codes {transfer['missing']}", fontsize=9)
    figure.suptitle("\n".join(run), fontsize=9)
    figure.tight_layout()
    save(figure, run, output)


def plot_spectrum(values, run, output):
    drawn = converter.mismatch_instances(values, INSTANCES, SEED)
    sndr = figures.instance_sndr_db(values, drawn, seed=SEED)
    index = int(np.argsort(sndr)[len(sndr) // 2])
    frequency, power = figures.spectrum(values, drawn, index, seed=SEED)
    cycles = figures.sine(values)[0]

    # The record is drawn again for one instance, so its noise differs from
    # the 200-instance run; its own SNDR is given beside the median.
    linear = 10 ** (power / 10)
    record_sndr = 10 * np.log10(linear[cycles] / (linear[1:].sum() - linear[cycles]))

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(frequency / 1e3, power, linewidth=0.5, color="black")
    axes.set_xlim(0, frequency[-1] / 1e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(alpha=0.3)
    axes.set_title(f"Instance {index} of {INSTANCES} (median SNDR {figures.median(sndr):.2f} dB), "
                   f"{figures.SAMPLES}-point record at {figures.LEVEL_DBFS:g} dBFS, "
                   f"{frequency[cycles] / 1e3:.2f} kHz: SNDR {record_sndr:.2f} dB", fontsize=9)
    figure.suptitle("\n".join(run), fontsize=9)
    figure.tight_layout()
    save(figure, run, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL, INL and spectrum plots of one model run")
    parser.add_argument("folder", help="run folder with params.json, or with --worst the sim's out folder")
    parser.add_argument("--worst", metavar="LOG", help="output of 'signoff sim CONFIG model'; plot its lowest-SNDR corner")
    parser.add_argument("--static", default="doc/model_inl_dnl.png")
    parser.add_argument("--spectrum", default="doc/model_spectrum.png")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.folder)
        if arguments.worst:
            corner, sndr = worst_corner(Path(arguments.worst).read_text())
            config = re.fullmatch(r"(.+)\.sim\.model", folder.resolve().name)
            expected = config_corners(ROOT / "signoff" / f"{config.group(1)}.toml") if config else []
            if sorted(sndr) != sorted(expected):
                raise PlotError(f"the log has sndr_db at {', '.join(sorted(sndr))}, "
                                f"where the configuration has {', '.join(sorted(expected)) or 'no corner'}")
            print(f"plot_model: worst corner {corner} of " + ", ".join(f"{name} {value:g} dB" for name, value in sndr.items()))
            folder = folder / "spec" / "model" / corner
        values = params.load(folder / "params.json")
        note = f" (lowest median SNDR of {len(sndr)} corners)" if arguments.worst else ""
        run = run_name(folder, values, note)
    except (OSError, PlotError, params.ParamError, tomllib.TOMLDecodeError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    plot_static(values, run, arguments.static)
    plot_spectrum(values, run, arguments.spectrum)
    return 0


if __name__ == "__main__":
    sys.exit(main())
