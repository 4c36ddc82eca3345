# Threshold study plot
import sys

import study

FIGURE = study.ROOT / "doc" / "threshold_study.png"
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
TICKS = (0.13, 0.2, 0.5, 1, 2, 5)


def draw(rows, path):
    try:
        import matplotlib
    except ImportError:
        raise study.StudyError(
            "matplotlib is not installed; run `build/venv/bin/python -m pip install -e '.[plot]'`") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, axes = pyplot.subplots(2, 2, figsize=(8, 6.4), sharex=True)
    for axis, device in zip(axes.flat, study.SHORT_NAMES):
        supply = study.SUPPLY["hv" if study.kit.device(device).thick_oxide else "lv"]
        lengths = study.lengths(device)
        for corner, temperature in study.CORNERS.items():
            for bias, style, drain in (("lin", "-", f"{study.LINEAR_DRAIN * 1e3:g} mV"), ("sat", "--", "supply")):
                values = [study.lookup(rows, device, corner, length, bias) for length in lengths]
                axis.plot(lengths, values, style, marker="o", markersize=3, color=COLOURS[corner],
                          label=f"{corner} {temperature} C, |Vds| {drain}")
        axis.set_xscale("log")
        axis.xaxis.set_major_locator(ticker.FixedLocator(TICKS))
        axis.xaxis.set_major_formatter(ticker.FixedFormatter([f"{tick:g}" for tick in TICKS]))
        axis.xaxis.set_minor_formatter(ticker.NullFormatter())
        axis.set_title(f"{device}, supply {supply:g} V", fontsize=10)
        axis.set_ylabel("|Vth| (V)")
        axis.grid(True, which="both", linewidth=0.3)
    for axis in axes[1]:
        axis.set_xlabel("L (um)")

    # Share one legend below the panels
    handles, labels = axes[0, 0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=3, fontsize=8, frameon=False)
    figure.suptitle(f"|Vth| at 100 nA x W/L, W = {study.WIDTH:g} um, 1 finger", fontsize=11)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main():
    try:
        rows = study.read_results(study.RESULTS)
        draw(rows, FIGURE)
    except (study.StudyError, study.kit.KitError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"wrote {FIGURE.relative_to(study.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
