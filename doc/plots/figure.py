import argparse
import os
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

SIZE = (8, 4.5)
DPI = 100
CORNERS = ("tt", "slow_cold", "fast_hot")


class PlotError(Exception):
    pass


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def source_note(run, paths):
    """Footnote naming the run and the files the figure was drawn from, with their times."""
    stamps = sorted(time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(path))) for path in paths)
    written = stamps[0] if stamps[0] == stamps[-1] else f"{stamps[0]} to {stamps[-1]}"
    folders = sorted({relative(os.path.dirname(path)) for path in paths})
    names = sorted({os.path.basename(path) for path in paths})
    where = folders[0] if len(folders) == 1 else os.path.commonpath(folders) + "/{" + ",".join(
        os.path.relpath(folder, os.path.commonpath(folders)) for folder in folders) + "}"
    return f"{run}: {where}/{','.join(names)}, written {written}"


def new_figure(**options):
    return plt.subplots(figsize=SIZE, **options)


def save(figure, png, note):
    figure.text(0.005, 0.005, note, fontsize=6.5, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def require(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def corner_options(argv, description, folder, png, corners):
    """Command line of a plot over corners: the run folder, --corner (repeatable) and --png."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=folder)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--png", default=png)
    options = parser.parse_args(argv)
    options.corner = options.corner or list(corners)
    return options


def run_main(main):
    try:
        return main(sys.argv[1:])
    except PlotError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        return 1
