# Inputs are the run folders under build/plots, made by `make plots`
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SOURCE = "drawn blocks extracted, pre-driver and receiver from their schematics"
CLOCK_PERIOD = 10e-9
UI = 1.25e-9
EYE_START = 400e-9
EYE_SKIP = 7
PRBS7_BITS = 127


def fail(message):
    print(f"plots.py: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder(runs, out, bench, corner):
    return Path(runs) / out / "spec" / bench / corner


def read_data(path, names):
    if not path.is_file():
        fail(f"no data file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        fail(f"data file {path} is empty")
    header = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        fail(f"unreadable row in {path}: {error}")
    if rows.shape[1] != len(header):
        fail(f"{path} has {len(header)} names but {rows.shape[1]} columns")
    columns = {}
    for name in names:
        if name not in header:
            fail(f"{path} has no column {name}")
        columns[name] = rows[:, header.index(name)]
    return columns


def read_figures(path, names):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"no run log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match and match.group(1) in names:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{path} prints no {', '.join(missing)}")
    return figures


def new_figure():
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(figure, output, name):
    figure.tight_layout()
    path = Path(output) / name
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def decode(data, prefix, supply):
    code = np.zeros(len(data["time"]), dtype=int)
    for bit in range(5):
        code += (data[f"v(xdut.{prefix}{bit})"] > supply / 2).astype(int) << bit
    return code


# codes against clock cycle during calibration
def plot_codes(runs, output):
    folder = run_folder(runs, "tt", "calibration", "tt")
    figures = read_figures(folder / "run.log", ["trelease", "done_cycles", "pu_code", "pd_code"])
    buses = {"pdt": "pd_try", "put": "pu_try", "pd": "pd_code", "pu": "pu_code"}
    names = ["time", "v(vdd)"] + [f"v(xdut.{prefix}{bit})" for prefix in buses for bit in range(5)]
    data = read_data(folder / "calibration.dat", names)

    # Codes are sampled once a period from reset release. The deck releases
    # reset 3 ns before a rising edge, so every sample lands on settled codes.
    cycles = np.arange(int((data["time"][-1] - figures["trelease"]) / CLOCK_PERIOD) + 1)
    times = figures["trelease"] + cycles * CLOCK_PERIOD
    index = np.searchsorted(data["time"], times)
    figure, axes = new_figure()
    styles = {"pdt": ("C0", "-", 2.2), "put": ("C1", "-", 2.2), "pd": ("C0", "--", 1.2), "pu": ("C1", "--", 1.2)}
    for prefix, label in buses.items():
        code = decode(data, prefix, data["v(vdd)"])[index]
        color, line, width = styles[prefix]
        axes.step(cycles, code, where="post", color=color, linestyle=line, linewidth=width, label=label)
    axes.axvline(figures["done_cycles"], color="gray", linestyle=":", label="DONE")
    axes.set_xlabel("clock cycle from reset release (100 MHz)")
    axes.set_ylabel("code")
    axes.set_ylim(-1, 32)
    axes.set_yticks(range(0, 33, 4))
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", bbox_to_anchor=(1, 0.06), fontsize=8)
    axes.set_title(f"Calibration codes at tt, final PU {figures['pu_code']:.0f} and PD {figures['pd_code']:.0f}\n"
                   f"{SOURCE}", fontsize=10)
    save(figure, output, "calibration_codes.png")


# 800 Mb/s eye folded over two unit intervals
def plot_eye(runs, output):
    folder = run_folder(runs, "tt", "eye", "tt")
    read_figures(folder / "run.log", ["idd_ma"])
    data = read_data(folder / "eye.dat", ["time", "v(pad)"])
    if data["time"][-1] < EYE_START + PRBS7_BITS * UI:
        fail(f"{folder / 'eye.dat'} ends before the 800 Mb/s period")
    offsets = np.linspace(0, 2 * UI, 401)
    figure, axes = new_figure()
    for bit in range(EYE_SKIP, PRBS7_BITS - 1):
        start = EYE_START + bit * UI
        trace = np.interp(start + offsets, data["time"], data["v(pad)"])
        axes.plot(offsets * 1e9, trace, color="C0", linewidth=0.6, alpha=0.5)
    axes.set_xlim(0, 2 * UI * 1e9)
    axes.set_xlabel("time from the bit start at the data source (ns)")
    axes.set_ylabel("v(pad) (V)")
    axes.grid(alpha=0.3)
    axes.set_title("PAD at 800 Mb/s, PRBS7 into 3 pF and 50 ohm to VDD/2, tt\n"
                   f"{SOURCE}", fontsize=10)
    save(figure, output, "eye_800.png")


# impedance against code, three corners
def plot_zcode(runs, output):
    figures = read_figures(run_folder(runs, "tt", "calibration", "tt") / "run.log", ["pu_code", "pd_code"])
    data = {}
    for corner in ["tt", "slow", "fast"]:
        folder = run_folder(runs, "zcode", "zcode", corner)
        read_figures(folder / "run.log", ["zpu_code31_ohm", "zpd_code31_ohm"])
        data[corner] = read_data(folder / "zcode.dat", ["code", "zpu", "zpd"])
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=True)
    sides = [("zpu", "pu_code", "pull-up"), ("zpd", "pd_code", "pull-down")]
    for axes, (column, code_name, side) in zip(panels, sides):
        # fast is dashed because its pull-down lies on the tt curve
        for color, line, corner in [("C0", "-", "tt"), ("C1", "-", "slow"), ("C2", "--", "fast")]:
            axes.plot(data[corner]["code"], data[corner][column], color=color, linestyle=line, label=corner)
        code = int(figures[code_name])
        if not 0 <= code < len(data["tt"]["code"]):
            fail(f"calibrated {side} code {code} lies outside the zcode run")
        impedance = data["tt"][column][code]
        axes.plot(code, impedance, "ko", markersize=4, label="calibrated, tt")
        print(f"zcode at tt: {side} {impedance:.3f} ohm at calibrated code {code}")
        axes.set_yscale("log")
        axes.set_xlim(0, 31)
        axes.set_xlabel(f"{side} code")
        axes.set_title(side, fontsize=9)
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("impedance at PAD = VDD/2 (ohm)")
    panels[1].legend(fontsize=8)
    figure.suptitle(f"Driver impedance against code at tt, slow and fast\n{SOURCE}", fontsize=10)
    save(figure, output, "zcode.png")


# impedance against pad voltage at the calibrated codes
def plot_zcurve(runs, output):
    folder = run_folder(runs, "zcurve", "zcurve", "tt")
    read_figures(folder / "run.log", ["zpu_min_ohm", "zpd_min_ohm"])
    data = read_data(folder / "zcurve.dat", ["dc1.vpad_pu", "dc1.zpu", "vpad_pd", "zpd"])
    with open(Path(runs) / "codes.spice") as codes:
        match = re.search(r"pu_code=(\d+) pd_code=(\d+)", codes.read())
    if not match:
        fail(f"no codes in {Path(runs) / 'codes.spice'}")
    figure, axes = new_figure()
    axes.plot(data["dc1.vpad_pu"], data["dc1.zpu"], label=f"pull-up, code {match.group(1)}")
    axes.plot(data["vpad_pd"], data["zpd"], linestyle="--", label=f"pull-down, code {match.group(2)}")
    axes.set_xlabel("v(pad) (V)")
    axes.set_ylabel("impedance (ohm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Driver impedance from 0.2 to 0.8 VDD at the calibrated codes, tt\n{SOURCE}", fontsize=10)
    save(figure, output, "zcurve.png")


# HBM waveforms for the +1 kV pulse on PAD
def plot_hbm(runs, output):
    folder = run_folder(runs, "tt", "hbm", "tt")
    read_figures(folder / "run.log", ["rail_peak_v"])
    data = read_data(folder / "hbm_pad.dat", ["time", "v(pad)", "v(vdd)", "v(xdut.xrx.rxg)"])
    figure, (early, whole) = plt.subplots(1, 2, figsize=(6.4, 4.0), dpi=100, sharey=True,
                                          gridspec_kw={"width_ratios": [1, 2]})
    time = data["time"] * 1e9
    for axes in (early, whole):
        axes.plot(time, data["v(pad)"], linewidth=2.0, label="PAD")
        axes.plot(time, data["v(xdut.xrx.rxg)"], linewidth=1.0, label="receiver gate")
        axes.plot(time, data["v(vdd)"], linewidth=1.0, label="rail (VDD - VSS)")
        axes.set_xlabel("time (ns)")
        axes.grid(alpha=0.3)
    early.set_xlim(0, 20)
    whole.set_xlim(0, time[-1])
    early.set_ylabel("voltage to VSS (V)")
    whole.legend(fontsize=8)
    figure.suptitle(f"+1 kV HBM pulse from PAD to VSS, unpowered, tt\n{SOURCE}", fontsize=10)
    save(figure, output, "hbm_pad.png")


# TLP curve of the clamp alone, three corners
def plot_tlp(runs, output):
    figure, axes = new_figure()
    for color, corner in [("C0", "tt"), ("C1", "slow"), ("C2", "fast")]:
        folder = run_folder(runs, "tlp", "tlp", corner)
        figures = read_figures(folder / "run.log", ["clamp_v_at_067a"])
        data = read_data(folder / "tlp.dat", ["current_a", "clamp_v"])
        axes.plot(data["clamp_v"], data["current_a"], "o-", color=color, markersize=3,
                  label=f"{corner}, {figures['clamp_v_at_067a']:.2f} V at 0.67 A")
    axes.axhline(0.67, color="gray", linestyle=":", label="1 kV HBM peak")
    axes.axhline(1.3, color="gray", linestyle="--", label="2 kV HBM peak")
    axes.set_xlabel("clamp voltage, mean over 70 to 90 % of the pulse (V)")
    axes.set_ylabel("pulse current (A)")
    axes.set_xlim(left=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title("escal_clamp under 100 ns TLP pulses into VDD, unpowered\n"
                   "extracted layout", fontsize=10)
    save(figure, output, "tlp.png")


PLOTS = {"codes": plot_codes, "eye": plot_eye, "zcode": plot_zcode, "zcurve": plot_zcurve, "hbm": plot_hbm,
         "tlp": plot_tlp}


def main():
    if len(sys.argv) not in (3, 4):
        fail("usage: python3 doc/plots.py RUNS OUTPUT [PLOT,...]")
    runs, output = sys.argv[1:3]
    names = sys.argv[3].split(",") if len(sys.argv) == 4 else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        fail(f"no plot named {', '.join(unknown)}")
    Path(output).mkdir(parents=True, exist_ok=True)
    for name in names:
        PLOTS[name](runs, output)


if __name__ == "__main__":
    main()
