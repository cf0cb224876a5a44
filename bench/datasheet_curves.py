# ---------------------------------------------------------------------------
# datasheet_curves.py  Datasheet tables and negative-resistance plot
# ---------------------------------------------------------------------------
"""Collect the datasheet sweeps from their signoff sim folders.

usage: python3 bench/datasheet_curves.py RUNS PNG
"""

import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS      = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NOMINAL_PF   = 10.0
ESR_OHM      = [20, 30, 40, 50, 60, 70, 80, 90, 100]
ESSENTIAL    = 5
DESIRABLE    = 10
SPEC_ESR_OHM = 50

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class MissingFigure(Exception):
    pass


# ---------------------------------------------------------------------------
# Run logs
# ---------------------------------------------------------------------------

def read_figures(log):
    if not log.is_file():
        raise MissingFigure(f"{log}: no run log")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MissingFigure(f"{log}: garbled figure '{line.strip()}'")
    return figures


def figure(log, name):
    figures = read_figures(log)
    if name not in figures:
        raise MissingFigure(f"{log}: no {name}")
    return figures[name]


def load_sweep(folder):
    sweep = {}
    for run in sorted(folder.glob("*_load_pf_*")):
        corner, load = run.name.rsplit("_load_pf_", 1)
        sweep.setdefault(corner, {})[float(load)] = figure(run / "run.log", "nr_ohm")
    for corner in CORNERS:
        if corner not in sweep:
            raise MissingFigure(f"{folder}: no load sweep at {corner}")
        if NOMINAL_PF not in sweep[corner]:
            raise MissingFigure(f"{folder}: no {NOMINAL_PF:g} pF point at {corner}")
    loads = sorted(sweep[CORNERS[0]])
    for corner in CORNERS:
        if sorted(sweep[corner]) != loads:
            raise MissingFigure(f"{folder}: {corner} has other loads than {CORNERS[0]}")
    return sweep, loads


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def margin_cell(margin):
    text = f"{margin:.1f}"
    return text + " (below 5)" if margin < ESSENTIAL else text


def print_load_tables(sweep, loads, extracted):
    header = ["Load (pF)"] + CORNERS
    rows = [[f"{load:g}"] + [f"{sweep[c][load]:.0f}" for c in CORNERS] for load in loads]
    print("Negative resistance at 25 MHz, full code, extracted core (ohm)\n")
    print(list_table(header, rows))

    nominal = {c: sweep[c][NOMINAL_PF] for c in CORNERS}
    rows = [[f"{esr}"] + [margin_cell(extracted[c] / esr) for c in CORNERS] for esr in ESR_OHM]
    print(f"\nMargin |Rn| / ESR at {NOMINAL_PF:g} pF, extracted core\n")
    print(list_table(["ESR (ohm)"] + CORNERS, rows))

    print("\nLargest ESR for a given margin, nominal load (ohm)\n")
    rows = []
    for margin in (ESSENTIAL, DESIRABLE):
        rows.append([f"{margin}, load sweep"] + [f"{nominal[c] / margin:.0f}" for c in CORNERS])
        rows.append([f"{margin}, negres bench"] + [f"{extracted[c] / margin:.0f}" for c in CORNERS])
    print(list_table(["Margin, run"] + CORNERS, rows))

    print("\nNegative resistance at the nominal load (ohm)\n")
    rows = [["load sweep"] + [f"{nominal[c]:.0f}" for c in CORNERS],
            ["negres bench"] + [f"{extracted[c]:.0f}" for c in CORNERS]]
    print(list_table(["Run"] + CORNERS, rows))


def print_noise_table(folder):
    names = [("trip_v", "Trip point (V)", "{:.3f}"),
             ("gain_25mhz", "Gain to the merge node at 25 MHz", "{:.0f}"),
             ("vn_in_uv", "Input-referred noise, 1 kHz to 10 GHz (uV rms)", "{:.0f}"),
             ("jitter_400mv_ps", "Added jitter at 0.4 V peak-to-peak (ps rms)", "{:.1f}"),
             ("jitter_700mv_ps", "Added jitter at 0.7 V peak-to-peak (ps rms)", "{:.1f}")]
    figures = {c: read_figures(folder / c / "run.log") for c in CORNERS}
    rows = []
    for name, label, form in names:
        for corner in CORNERS:
            if name not in figures[corner]:
                raise MissingFigure(f"{folder / corner}: no {name}")
        rows.append([label] + [form.format(figures[c][name]) for c in CORNERS])
    print("\nSquarer noise estimate, schematic\n")
    print(list_table(["Figure"] + CORNERS, rows))


def print_offset_table(folder):
    samples = sorted(folder.glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise MissingFigure(f"{folder}: fewer than two samples")
    values = [figure(run / "run.log", "cmp_offset_mv") for run in samples]
    rows = [[run.name.rsplit("_", 1)[1], f"{value:.2f}"] for run, value in zip(samples, values)]
    print("\nComparator input offset before trim, tt (mV)\n")
    print(list_table(["Sample", "Offset (mV)"], rows))
    print(f"\nmean = {statistics.mean(values):.2f} mV, "
          f"sigma = {statistics.stdev(values):.2f} mV over {len(values)} samples")


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(sweep, loads, png):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        ax.plot(loads, [sweep[corner][load] for load in loads], marker="o", ms=3, label=corner)
    ax.axhline(ESSENTIAL * SPEC_ESR_OHM, color="k", lw=0.8, ls="--")
    ax.text(loads[0], ESSENTIAL * SPEC_ESR_OHM + 5, "5 x 50 ohm ESR", fontsize=8)
    ax.axvline(NOMINAL_PF, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("Load capacitance (pF)")
    ax.set_ylabel("|Rn| at 25 MHz (ohm)")
    ax.set_title("Negative resistance, full code, extracted core", fontsize=10)
    ax.set_ylim(bottom=0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    runs, png = Path(argv[1]), Path(argv[2])

    try:
        sweep, loads = load_sweep(runs / "negres_load" / "spec" / "negres_load")

        extracted_folder = runs / "negres_extracted" / "spec" / "negres"
        extracted = {c: figure(extracted_folder / c / "run.log", "nr_ohm") for c in CORNERS}

        print_load_tables(sweep, loads, extracted)
        print_noise_table(runs / "squarer_noise" / "spec" / "squarer_noise")
        print_offset_table(runs / "comparator_offset" / "spec" / "comparator_offset")
    except MissingFigure as error:
        print(f"datasheet_curves: {error}", file=sys.stderr)
        return 1

    plot(sweep, loads, png)
    print(f"\nplot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
