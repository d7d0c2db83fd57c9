# ------------------------------------------------------------------
# modelsim.py   Icarus runs of the real-number model
# ------------------------------------------------------------------

import re
import subprocess
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["model_params.sv", "bias.sv", "ring.sv", "mmd.sv", "dtc.sv", "pfd.sv", "cp.sv",
               "lpf.sv", "bbpd.sv", "dac.sv", "atiwakeclock_model.sv"]
SCENARIOS = ("cold", "relock", "spur", "step")
RUN_SECONDS = 1800
FIGURE = re.compile(r"^(\w+) = (.*)$")

# Figures each scenario must print
REQUIRED = {
    "cold":   ["cold_start_us", "pump_code", "band", "dac_code", "kv_ghz_per_v"],
    "relock": ["relock_us", "relock_phase_ps", "case_standby_us", "case_restart_phase", "case_relock_us",
               "case_phase_ps"],
    "spur":   ["output_phase_cycles", "period_cycles"],
    "step":   ["step_error_ps", "step_cycles", "step_start_hz"],
}


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

def parse_figures(text):
    """name = value lines into a dict; a name printed more than once gives a list."""
    figures, repeated = {}, set()
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, raw = found.groups()
        try:
            value = float(raw)
        except ValueError:
            value = raw.strip()
        if name in figures:
            if name not in repeated:
                figures[name] = [figures[name]]
                repeated.add(name)
            figures[name].append(value)
        else:
            figures[name] = value
    return figures


def check_figures(figures, scenario, log=""):
    """Raise unless the run finished and printed every figure of its scenario as a number."""
    if "model_error" in figures:
        raise ModelError(f"{scenario}: {figures['model_error']}\n{log[-2000:]}")
    if figures.get("model_done") != 1.0:
        raise ModelError(f"{scenario}: the model run did not finish\n{log[-2000:]}")
    for name in REQUIRED[scenario]:
        if name not in figures:
            raise ModelError(f"{scenario}: the model printed no {name}\n{log[-2000:]}")
        values = figures[name] if isinstance(figures[name], list) else [figures[name]]
        if not all(isinstance(value, float) and np.isfinite(value) for value in values):
            raise ModelError(f"{scenario}: {name} is not a number: {figures[name]!r}")
    return figures


# ------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------

def spur_dbc(phase_cycles, period):
    """Largest fractional spur (dBc) from the output phase sampled once a REF cycle.

    The phase is taken over whole periods of the fraction. Its mean slope
    (frequency offset) is removed, the deviation in radians goes through an
    FFT, and each line of amplitude phi_peak gives 20 log10(phi_peak / 2).
    Only the lines at multiples of the fraction's frequency count.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    period = int(period)
    if period < 2:
        raise ModelError(f"spur: a fraction period of {period} REF cycles has no spur")
    periods = phase.size // period
    if periods < 2 or not np.all(np.isfinite(phase)):
        raise ModelError(f"spur: need two whole periods of {period} finite samples, got {phase.size}")
    phase = phase[:periods * period]
    index = np.arange(phase.size)
    slope, offset = np.polyfit(index, phase, 1)
    deviation = 2 * np.pi * (phase - (slope * index + offset))
    spectrum = np.fft.rfft(deviation) / phase.size
    lines = np.arange(periods, spectrum.size, periods)
    if lines.size == 0:
        raise ModelError("spur: no fractional line in the spectrum")
    amplitude = 2 * np.abs(spectrum[lines])
    if period % 2 == 0 and lines[-1] == phase.size // 2:
        amplitude[-1] /= 2
    largest = float(np.max(amplitude))
    if largest <= 0:
        raise ModelError("spur: the phase has no fractional line at all")
    return float(20 * np.log10(largest / 2))


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def ratio(n, denominator_limit=255):
    """N as NINT, K and M for the registers."""
    fraction = Fraction(n).limit_denominator(denominator_limit)
    nint = int(fraction)
    rest = fraction - nint
    if not 16 <= nint <= 19:
        raise ModelError(f"N = {n} is outside 16 to 19.99")
    if rest == 0:
        return nint, 0, 5
    return nint, rest.numerator, rest.denominator


def compile_model(workdir, rtl=None):
    """Compile the model bench with the RTL into workdir, once."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    program = workdir / "model_bench.vvp"
    if program.exists():
        return program
    rtl_files = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not rtl_files:
        raise ModelError("no RTL found for the model")
    sources = [ROOT / "model" / name for name in MODEL_FILES] + rtl_files + [ROOT / "model" / "model_bench.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "model_bench"] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        program.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{done.stderr[-3000:]}")
    return program


def run(params_path, scenario, workdir, seed=1, **options):
    """Run one scenario of the model and return its figures.

    options: n (N, default 18.4, 18 + 1/64 for spur), jitter (0 or 1), timeout_us,
    lms_step (written to LMS_STEP when given), periods and settle_us (spur), and
    for step: vctrl, vc1, band, pump_code, trim, dtc_gain, start_ps, cycles, and
    ring_error_hz with ring_vctrl (a measured ring frequency less N F_REF, and
    the VCTRL it was measured at) to start the ring off its own table.
    """
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario}")
    params_path = Path(params_path)
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    program = compile_model(workdir)

    n = options.pop("n", 18 + Fraction(1, 64) if scenario == "spur" else 18.4)
    nint, frac_k, frac_m = ratio(n)
    arguments = [f"+params={params_path}", f"+scenario={scenario}", f"+seed={int(seed)}",
                 f"+nint={nint}", f"+frac_k={frac_k}", f"+frac_m={frac_m}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]

    log = Path(workdir) / f"{scenario}_{seed}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(program)] + arguments, capture_output=True, text=True,
                              timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{scenario}: the model ran past {RUN_SECONDS} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{scenario}: vvp exited with {done.returncode}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    errors = [line for line in done.stdout.splitlines() if line.startswith(("ERROR", "FATAL"))]
    if errors:
        raise ModelError(f"{scenario}: {len(errors)} model assertions failed, first: {errors[0]}")

    figures = check_figures(parse_figures(done.stdout), scenario, done.stdout)
    if scenario == "spur":
        figures["spur_dbc"] = spur_dbc(figures["output_phase_cycles"], figures["period_cycles"])
    return figures
