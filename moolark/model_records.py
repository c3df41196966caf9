"""Long records taken with the fitted channel model: linearity, noise spectrum and pile-up."""

import math
import sys
from pathlib import Path

import numpy as np

from moolark import measure, model_bench
from moolark.measure import MeasureError

CORNERS = ("tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c")

USAGE = """\
usage: python3 -m moolark.model_records linearity|spectrum|pileup RUN OUT

RUN is the --out folder of `signoff sim signoff/moolark.toml model` at the
three corners, whose model_params.json give the parameters. The records go
under OUT/KIND/CORNER, and the figures are printed as `name = value` lines.
"""

HIT = "{t:.12g} 0 {t1:.12g} {i:.6g} {t2:.12g} {i:.6g} {t3:.12g} 0"

LINEARITY_CHARGES = np.round(np.arange(1, 101) * 0.1, 1) * 1e-15
INL_FROM = 0.5e-15
FULL_SCALE = 10e-15

PILEUP_RATES = (20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
PILEUP_HITS = 200
PILEUP_SEEDS = (2026, 2027, 2028, 2029, 2030)
PILEUP_CHARGE = 2e-15
PILEUP_SHIFT_PCT = 1.0


def hit(t, charge):
    """The benches' 4 ns charge pulse as PWL points, starting at t."""
    return HIT.format(t=t, t1=t + 0.5e-9, t2=t + 4.5e-9, t3=t + 5e-9, i=charge / 4.5e-9)


def header(title, parameters):
    return f"{title}\n{model_bench.model_card(parameters)}"


def control(body):
    return f".control\npre_osdi {model_bench.OSDI}\n{body}\necho \"record_done = 1\"\n.endc\n.end\n"


def run_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)

    # ngspice starts more than one OSDI thread unless told otherwise
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "record.sp").write_text(text)
    model_bench.run_ngspice(folder, "record.sp", "record_done")


# linearity

def linearity(folder, parameters):
    lines = [header("moolark model record: peak against charge", parameters)]
    for k, charge in enumerate(LINEARITY_CHARGES):
        lines.append(f"i{k} in{k} 0 pwl({hit(200e-9, charge)})")
        lines.append(f"n{k} in{k} csa{k} out{k} {model_bench.MODEL_NAME}")
        lines.append(f"c{k} out{k} 0 0.5p")
    outputs = " ".join(f"v(out{k})" for k in range(LINEARITY_CHARGES.size))
    lines.append(control(f"tran 1n 1.5u\nwrdata peaks_raw.txt {outputs}"))
    run_deck(folder, "\n".join(lines))

    time, traces = measure.read_wrdata(folder / "peaks_raw.txt", LINEARITY_CHARGES.size)
    peaks = np.array([abs(measure.pulse_extremum(time, trace, 200e-9)[1]) for trace in traces])
    np.savetxt(folder / "peaks.txt", np.column_stack([LINEARITY_CHARGES, peaks]), header="charge_C peak_V")
    used = LINEARITY_CHARGES >= INL_FROM - 1e-20
    gain = peaks / LINEARITY_CHARGES * 1e-15 * 1e3
    return {
        "inl_pct": measure.inl_percent(LINEARITY_CHARGES[used], peaks[used], FULL_SCALE),
        "inl_from_0p1fc_pct": measure.inl_percent(LINEARITY_CHARGES, peaks, FULL_SCALE),
        "peak_10fc_mv": peaks[-1] * 1e3,
        "gain_min_mv_per_fc": float(np.min(gain[used])),
        "gain_max_mv_per_fc": float(np.max(gain[used])),
    }


# spectrum

def spectrum(folder, parameters):
    deck = header("moolark model record: output noise from 1 Hz to 1 GHz", parameters) + f"""
iq in 0 dc 0 ac 1 pwl({hit(200e-9, 2e-15)})
n1 in csa out {model_bench.MODEL_NAME}
cload out 0 0.5p
""" + control("tran 1n 1.5u\nwrdata pulse.txt v(out)\nnoise v(out) iq dec 50 1 1g 1\nsetplot previous\n"
              "wrdata noise.txt onoise_spectrum inoise_spectrum")
    run_deck(folder, deck)

    freq, (out_noise, _) = measure.read_wrdata(folder / "noise.txt", 2)
    time, out = measure.read_trace(folder / "pulse.txt")
    band = (freq >= 1e3) & (freq <= 100e6)
    low = freq <= 1e3
    high = freq >= 100e6
    shaped = freq >= 10e3
    top = int(np.argmax(np.where(shaped, out_noise, 0)))

    def enc(part):
        return measure.enc_electrons(freq[part], out_noise[part], 2e-15, time, out, 200e-9)

    return {
        "enc_e": enc(np.ones_like(band)),
        "enc_bench_band_e": enc(band),
        "enc_below_1khz_e": enc(low),
        "enc_above_100mhz_e": enc(high),
        "out_rms_uv": measure.rms_noise(freq, out_noise) * 1e6,
        "density_1hz_nv_rthz": float(out_noise[0]) * 1e9,
        "band_peak_density_nv_rthz": float(out_noise[top]) * 1e9,
        "band_peak_hz": float(freq[top]),
    }


# pile-up

def arrivals(rate, seed, hits=PILEUP_HITS):
    """Poisson arrival times of `hits` hits at `rate`, from the seed given, the first after 1 us.

    A gap shorter than one 5 ns pulse is stretched to 6 ns, because PWL times must rise.
    """
    gaps = np.maximum(np.random.default_rng(seed).exponential(1 / rate, hits), 6e-9)
    return 1e-6 + np.cumsum(gaps) - gaps[0]


def window_minimum(time, out, start, stop):
    """Lowest value of out between start and stop, refined by a parabola through the lowest sample."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    k = inside[int(np.argmin(out[inside]))]
    if 0 < k < time.size - 1:
        t = time[k - 1:k + 2] - time[k]
        curve = np.polyfit(t, out[k - 1:k + 2], 2)
        if curve[0] > 0:
            return min(out[k], float(np.polyval(curve, -curve[1] / (2 * curve[0]))))
    return float(out[k])


def pileup(folder, parameters):
    """Mean 2 fC peak against Poisson hit rate, against a lone hit, one transient for each rate and seed.

    The model's CSA has no output swing limit, so above the rate at which the
    hits' mean current passes the reset's saturation current its output
    climbs without bound where the transistors' would stop at a rail. That
    rate is printed as reset_limit_khz.
    """
    baseline = parameters["baseline"]
    card = model_bench.MODEL_NAME

    lone = [header("moolark model record: a lone 2 fC hit", parameters),
            f"i0 in 0 pwl({hit(1e-6, PILEUP_CHARGE)})", f"n0 in csa out {card}", "cload out 0 0.5p",
            control("tran 1n 3u\nwrdata lone.txt v(out)")]
    run_deck(folder / "lone", "\n".join(lone))
    time, out = measure.read_trace(folder / "lone" / "lone.txt")
    single = baseline - window_minimum(time, out, 1e-6, 3e-6)
    if single <= 0:
        raise MeasureError("the lone hit gives no pulse")

    figures = {"single_peak_mv": single * 1e3,
               "reset_limit_khz": parameters["i_reset"] / PILEUP_CHARGE / 1e3}
    rates_1pct = []
    for seed in PILEUP_SEEDS:
        shifts = []
        for rate in PILEUP_RATES:
            times = arrivals(rate, seed)
            points = "\n+ ".join(hit(t, PILEUP_CHARGE) for t in times)
            stop = times[-1] + 3e-6

            # a 10 ns step keeps the parabola at each peak well inside the figure's last digit
            deck = [header(f"moolark model record: 2 fC hits at {rate / 1e3:g} kHz, seed {seed}", parameters),
                    f"i0 in 0 pwl(\n+ {points})", f"n0 in csa out {card}", "cload out 0 0.5p",
                    control(f"tran 10n {stop:.6g} 0 10n\nwrdata hits.txt v(out)")]
            where = folder / f"seed_{seed}" / f"rate_{rate / 1e3:g}khz"
            run_deck(where, "\n".join(deck))
            time, out = measure.read_trace(where / "hits.txt")
            peaks = [baseline - window_minimum(time, out, t, t + 600e-9) for t in times]
            shift = 100 * (np.mean(peaks) - single) / single
            shifts.append(shift)
            figures[f"shift_{rate / 1e3:g}khz_seed{seed}_pct"] = shift
        rates_1pct.append(crossing(PILEUP_RATES, shifts, PILEUP_SHIFT_PCT))
        figures[f"rate_1pct_seed{seed}_khz"] = rates_1pct[-1] / 1e3
    for rate in PILEUP_RATES:
        values = [figures[f"shift_{rate / 1e3:g}khz_seed{seed}_pct"] for seed in PILEUP_SEEDS]
        figures[f"shift_{rate / 1e3:g}khz_mean_pct"] = float(np.mean(values))
        figures[f"shift_{rate / 1e3:g}khz_sigma_pct"] = float(np.std(values, ddof=1))
    figures["rate_1pct_mean_khz"] = float(np.mean(rates_1pct)) / 1e3
    figures["rate_1pct_sigma_khz"] = float(np.std(rates_1pct, ddof=1)) / 1e3
    figures["rate_1pct_min_khz"] = min(rates_1pct) / 1e3
    figures["rate_1pct_max_khz"] = max(rates_1pct) / 1e3
    return figures


def crossing(rates, shifts, level):
    """Rate at which |shift| first reaches level, interpolated on log rate; NaN when it never does."""
    size = [abs(value) for value in shifts]
    for k in range(1, len(rates)):
        if size[k - 1] < level <= size[k]:
            span = math.log(rates[k] / rates[k - 1])
            fraction = (level - size[k - 1]) / (size[k] - size[k - 1])
            return rates[k - 1] * math.exp(fraction * span)
    if size[0] >= level:
        return rates[0]
    return math.nan


KINDS = {"linearity": linearity, "spectrum": spectrum, "pileup": pileup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in KINDS:
        sys.stderr.write(USAGE)
        return 2
    kind, run, out = argv[0], Path(argv[1]), Path(argv[2])
    if not model_bench.OSDI.is_file():
        sys.stderr.write(f"moolark.model_records: {model_bench.OSDI} is missing; make model compiles it\n")
        return 1

    lines = []
    try:
        for corner in CORNERS:
            data = model_bench.load_parameters(run / "spec" / "model" / corner / "model_params.json")
            figures = KINDS[kind](out / kind / corner, data["parameters"])
            for name, value in figures.items():
                lines.append(f"{corner}.{name} = {value:.6g}")
    except MeasureError as err:
        sys.stderr.write(f"moolark.model_records {kind}: {err}\n")
        return 1

    text = "\n".join(lines) + "\n"
    (out / f"{kind}.txt").write_text(text)
    sys.stdout.write(text)
    if any("nan" in line for line in lines):
        sys.stderr.write(f"moolark.model_records {kind}: a figure is not a number\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
