"""`make model`: the model's 4096-point spectrum and its magnitude sweep at both speeds, into
doc/results/model.md and two PNGs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import charge, measure, model

SPECTRUM_N = 4096
SPECTRUM_CYCLES = 64        # fs/64
SWEEP_N = 320               # fs/10 and fs/4 fall on bins 32 and 80
SWEEP_STEP = 2
SETTLE = 64                 # samples before each record: 0.675^64 leaves 1e-11 of a transient
LEAD = 8                    # samples at rest after reset, the presets among them
OUT_VPP = 1.0               # differential output of the spectrum's tone


def spectrum(vvp, params, folder):
    """THD, SFDR and the record of a coherent fs/64 tone at 1 Vpp differential output, 50 MS/s."""
    h = model.impulse_response(vvp, params, folder, tag="spectrum_gain")
    gain = float(np.abs(measure.spectrum(h, SPECTRUM_CYCLES / SPECTRUM_N))[0])
    amplitude = OUT_VPP / 2 / gain
    n = np.arange(SETTLE + SPECTRUM_N)
    vin = np.r_[np.zeros(LEAD), amplitude * np.sin(2 * np.pi * SPECTRUM_CYCLES * n / SPECTRUM_N)]
    _, _, out = model.simulate(vvp, params, vin, folder, tag="spectrum")
    x = out[LEAD + SETTLE:]
    thd = measure.thd(x, SPECTRUM_CYCLES)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    spurs = np.delete(power[1:], SPECTRUM_CYCLES - 1)
    sfdr = 10 * np.log10(power[SPECTRUM_CYCLES] / spurs.max())
    return dict(thd_dbc=thd, sfdr_db=sfdr, out_vpp=float(x.max() - x.min()), in_vpp=2 * amplitude), x


def sweep(vvp, params, folder, spd):
    """(f/fs, |H|) from DC to fs/2: a coherent cosine on every other bin of a 320-point record."""
    bins = np.arange(0, SWEEP_N // 2 + 1, SWEEP_STEP)
    n = np.arange(SETTLE + SWEEP_N)
    amplitude = 0.2
    vin = np.concatenate([np.zeros(LEAD)] + [amplitude * np.cos(2 * np.pi * k * n / SWEEP_N) for k in bins])
    _, _, out = model.simulate(vvp, params, vin, folder, spd=spd, tag=f"sweep{spd}")
    magnitudes = []
    for i, k in enumerate(bins):
        start = LEAD + i * len(n) + SETTLE
        x = out[start:start + SWEEP_N]
        line = np.fft.rfft(x)[k] / SWEEP_N
        magnitudes.append(abs(line) * (1 if k in (0, SWEEP_N // 2) else 2) / amplitude)
    return bins / SWEEP_N, np.array(magnitudes)


def at(f_rel, f, m):
    index = np.where(np.isclose(f, f_rel))[0]
    if not len(index):
        raise measure.MeasureError(f"the sweep has no point at {f_rel} fs")
    return float(m[index[0]])


def plots(png_dir, record, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    db = 10 * np.log10(np.maximum(power / power.max(), 1e-30))
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(np.arange(len(db)) / SPECTRUM_N, db, lw=0.7)
    ax.set_xlabel("f / fs")
    ax.set_ylabel("dBc")
    ax.set_ylim(-180, 5)
    ax.set_title("Model at tt, 50 MS/s: 4096 points, fs/64, 1 Vpp differential", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png_dir / "model_spectrum.png")
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    grid = np.linspace(0, 0.5, 501)
    ideal = np.abs(charge.response(charge.TARGET_NUM, charge.TARGET_DEN, grid))
    ax.plot(grid, 20 * np.log10(np.maximum(ideal, 1e-6)), "k-", lw=0.8, label="ideal H(z)")
    for spd, (f, m) in sweeps.items():
        label = "model, 50 MS/s" if spd == 0 else "model, 12.5 MS/s"
        ax.plot(f, 20 * np.log10(np.maximum(m, 1e-6)), "o" if spd == 0 else "x", ms=3, label=label)
    ax.set_xlabel("f / fs")
    ax.set_ylabel("|H| (dB)")
    ax.set_ylim(-60, 5)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    ax.set_title("Model at tt against the ideal H(z)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png_dir / "model_sweep.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="the model's parameter file (tt)")
    parser.add_argument("--work", default="build/model")
    parser.add_argument("--out", default="doc/results/model.md")
    parser.add_argument("--png-dir", default="doc")
    parser.add_argument("--command", default="make model")
    args = parser.parse_args(argv)
    work, png_dir = Path(args.work), Path(args.png_dir)
    work.mkdir(parents=True, exist_ok=True)
    failures = []
    record, sweeps, figures = None, {}, {}

    try:
        params = model.read_parameters(args.params)
        source = next((line[1:].strip() for line in Path(args.params).read_text().splitlines() if line.startswith("#")), "")
        vvp = model.compile_model(work)
    except model.ModelError as error:
        Path(args.out).write_text(f"# Model results\n\n`{args.command}` failed before any run: {error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        figures["spectrum"], record = spectrum(vvp, params, work)
    except (model.ModelError, measure.MeasureError) as error:
        failures.append(f"spectrum: {error}")
    for spd in (0, 1):
        try:
            sweeps[spd] = sweep(vvp, params, work, spd)
            h = model.impulse_response(vvp, params, work, spd=spd, tag=f"figures{spd}")
            figures[spd] = measure.response_figures(h, 50e6 if spd == 0 else 12.5e6)
        except (model.ModelError, measure.MeasureError) as error:
            failures.append(f"sweep at spd={spd}: {error}")
    try:
        if record is None or len(sweeps) < 2:
            raise RuntimeError("a run above failed, so its plot is not drawn")
        plots(png_dir, record, sweeps)
    except (ImportError, RuntimeError) as error:
        failures.append(f"plots: {error}")

    ideal_h = charge.Biquad(**charge.matched_capacitors()).run(np.r_[1.0, np.zeros(59)])
    ideal = measure.response_figures(ideal_h, 50e6)
    write_report(Path(args.out), args, source, params, figures, sweeps, ideal, failures)
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


def write_report(path, args, source, params, figures, sweeps, ideal, failures):
    db = lambda m: 20 * np.log10(m)
    lines = ["# Model results", "",
             "The real-number model (model/cunbiq_model.sv in Icarus Verilog, clkctl as RTL) runs with the "
             "parameters of the block benches at tt. These figures come from the model, not from the "
             "transistors.", "",
             "Per half, the model balances the charge at X1 and X2 in each transfer with the buffers' gain, "
             "offset and cubic term, the strays at X and at the switched plates, and the step that the "
             "switches' channel charge leaves on X1, X2 and the held Vh as p1 ends. Each loop settles over p1 "
             "as exp(-t/tau). The model leaves out the switches' and junctions' own nonlinearity, the kick that "
             "a sampling capacitor gives a floating X in p2, noise and mismatch, so its THD is that of the "
             "buffers alone.", "",
             f"Command: `{args.command}`. Parameters: {args.params}" + (f" ({source})." if source else "."), ""]
    if failures:
        lines += ["## Failures", ""] + [f"- {failure}" for failure in failures] + [""]
    if "spectrum" in figures:
        s = figures["spectrum"]
        lines += ["## Spectrum", "",
                  f"A coherent tone at fs/64 (64 cycles in {SPECTRUM_N} samples) at 50 MS/s, scaled for 1 Vpp "
                  f"differential at the output, is taken after {SETTLE} samples of settling "
                  "(doc/model_spectrum.png).", "",
                  "| Figure | Value |", "|---|---|",
                  f"| input, differential | {s['in_vpp']:.4f} Vpp |",
                  f"| output, differential | {s['out_vpp']:.4f} Vpp |",
                  f"| THD | {s['thd_dbc']:.1f} dBc |",
                  f"| SFDR | {s['sfdr_db']:.1f} dB |", ""]
    if sweeps:
        lines += ["## Magnitude", "",
                  f"Coherent cosines on every other bin of a {SWEEP_N}-point record, DC to fs/2, at each speed "
                  "(doc/model_sweep.png, which also shows the ideal H(z)). The -3 dB point and the peaking come "
                  "from the model's impulse response. At 12.5 MS/s the loops settle with their time constants at "
                  "quarter bias, while the buffers' gains and offsets and the hold steps are those at full bias.", "",
                  "| Figure | Ideal H(z) | 50 MS/s | 12.5 MS/s |", "|---|---|---|---|"]
        cell = lambda spd, fn: fn(spd) if spd in sweeps and spd in figures else "failed"
        ideal_at = lambda f: float(np.abs(charge.response(charge.TARGET_NUM, charge.TARGET_DEN, [f]))[0])
        lines += [
            f"| DC gain | {ideal_at(0):.4f} | " + " | ".join(cell(s, lambda s: f"{at(0.0, *sweeps[s]):.4f}") for s in (0, 1)) + " |",
            f"| gain at fs/10 less DC (dB) | {db(ideal_at(0.1) / ideal_at(0)):+.3f} | "
            + " | ".join(cell(s, lambda s: f"{db(at(0.1, *sweeps[s]) / at(0.0, *sweeps[s])):+.3f}") for s in (0, 1)) + " |",
            f"| gain at fs/10 (dB) | {db(ideal_at(0.1)):+.3f} | "
            + " | ".join(cell(s, lambda s: f"{db(at(0.1, *sweeps[s])):+.3f}") for s in (0, 1)) + " |",
            f"| gain at fs/4 less DC (dB) | {db(ideal_at(0.25) / ideal_at(0)):.2f} | "
            + " | ".join(cell(s, lambda s: f"{db(at(0.25, *sweeps[s]) / at(0.0, *sweeps[s])):.2f}") for s in (0, 1)) + " |",
            f"| -3 dB (f/fs) | {ideal['f3db_rel']:.4f} | "
            + " | ".join(cell(s, lambda s: f"{figures[s]['f3db_rel']:.4f}") for s in (0, 1)) + " |",
            f"| peaking (dB) | {ideal['peak_db']:.3f} | "
            + " | ".join(cell(s, lambda s: f"{figures[s]['peak_db']:.3f}") for s in (0, 1)) + " |", ""]
    lines += ["## Parameters", "",
              "Voltages are from VCM, capacitors and strays in units of Cu, times in ns. The capacitor units are "
              "the drawn ones (cunbiq/capacitors.py), and p1_extra_ns is the settling window of the settle bench at "
              "tt (10.7 ns) less half a period.", "",
              "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {params[name]:.6g} |" for name in model.PARAMETERS]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    raise SystemExit(main())
