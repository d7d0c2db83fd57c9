# ------------------------------------------------------------------
# modelsim.py   Verilator runs of the real-number model
# ------------------------------------------------------------------

import hashlib
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["model_params.sv", "bias.sv", "ring.sv", "mmd.sv", "dtc.sv", "pfd.sv", "cp.sv",
               "lpf.sv", "bbpd.sv", "dac.sv", "atiwakeclock_model.sv"]
SCENARIOS = ("cold", "relock", "wake_state", "spur", "locked", "step")
SPUR_N = 18 + Fraction(1, 64)
RUN_SECONDS = 1800
FIGURE = re.compile(r"^(\w+) = (.*)$")

# Figures each scenario must print
REQUIRED = {
    "cold":   ["cold_start_us", "pump_code", "band", "dac_code", "kv_ghz_per_v"],
    "relock": ["cold_start_us", "relock_us", "relock_phase_ps", "case_standby_us", "case_restart_phase",
               "case_relock_us", "case_phase_ps"],
    "wake_state": ["cold_start_us", "relock_us", "relock_phase_ps", "start_vctrl_error_mv", "start_vc1_error_mv",
                   "start_offset_ps", "case_relock_us", "case_phase_ps", "case_vctrl_before_v",
                   "case_vc1_before_v", "case_own_vctrl_error_mv", "case_own_vc1_error_mv", "case_own_offset_ps",
                   "case_start_offset_ps"],
    "spur":   ["cold_start_us", "output_phase_cycles", "period_cycles"],
    "locked": ["cold_start_us", "locked_span_us", "retests", "losses", "lock_at_end"],
    "step":   ["step_error_ps", "step_cycles", "step_start_hz"],
}


class ModelError(RuntimeError):
    """A failed model run. figures holds what a run printed before it reported its own failure."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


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
        raise ModelError(f"{scenario}: {figures['model_error']}\n{log[-2000:]}", figures)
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

MIN_PERIODS = 512
SLIP_LIMIT  = 0.5


def spur_lines(phase_cycles, period, min_periods=MIN_PERIODS):
    """Fractional spur lines and the noise floor beside each, from the output phase once a REF cycle.

    The phase (cycles) is taken over whole periods of the fraction, its mean
    slope (the frequency) is removed, and the rest is folded (averaged) over
    the period. Line j of the folded mean, of amplitude phi_peak radians,
    reads 20 log10(phi_peak / 2) dBc. The residual about the folded mean gives
    the floor: the rms of its spectrum within half a line spacing of line j,
    scaled as a line, which is the level a line would read from noise alone.
    Returns a list of (harmonic, level_dbc, floor_dbc), lowest harmonic first.
    """
    try:
        phase = np.asarray(phase_cycles, dtype=float)
        period = int(period)
    except (TypeError, ValueError) as error:
        raise ModelError(f"spur: the phase record or its period is not numeric ({error})") from error
    if phase.ndim != 1:
        raise ModelError("spur: the phase record is not one list of samples")
    if period < 2:
        raise ModelError(f"spur: a fraction period of {period} REF cycles has no spur")
    periods = phase.size // period
    if periods < min_periods:
        raise ModelError(f"spur: need {min_periods} whole periods of {period} samples, got {phase.size} samples")
    if not np.all(np.isfinite(phase)):
        raise ModelError("spur: the phase record holds a sample that is not a finite number")

    # Detrend and fold
    phase = phase[:periods * period]
    index = np.arange(phase.size)
    slope, offset = np.polyfit(index, phase, 1)
    deviation = 2 * np.pi * (phase - (slope * index + offset))
    folded = deviation.reshape(periods, period).mean(axis=0)
    residual = deviation - np.tile(folded, periods)

    # Lines and floor, both as peak amplitudes in radians
    lines = np.fft.rfft(folded) / period
    noise = np.abs(np.fft.rfft(residual) / phase.size)
    half = max(periods // 2, 1)
    found = []
    for harmonic in range(1, period // 2 + 1):
        nyquist = 2 * harmonic == period
        amplitude = np.abs(lines[harmonic]) * (1 if nyquist else 2)
        centre = harmonic * periods
        near = np.r_[max(centre - half + 1, 1):centre, centre + 1:min(centre + half, noise.size)]
        floor = np.sqrt(np.mean(noise[near] ** 2)) * (1 if nyquist else 2)
        found.append((harmonic, decibels(amplitude), decibels(floor)))
    if not found or all(level == -np.inf for _, level, _ in found):
        raise ModelError("spur: the phase has no fractional line at all")
    return found


def slip_cycles(phase_cycles, n):
    """Peak-to-peak excursion (cycles) of the output phase from N cycles a REF cycle.

    A locked loop stays within a small part of a cycle, and a slip of the loop
    moves the phase by whole cycles, which the folded spur alone would read as
    a raised floor.
    """
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)):
        raise ModelError("slip: the phase record is not a list of finite samples")
    deviation = phase - float(n) * np.arange(phase.size)
    return float(deviation.max() - deviation.min())


def spur_over_fractions(outcomes):
    """Worst spur case of each fraction and of all, from spur outcomes at several N.

    Returns ([(nint, k, m, worst outcome, case count)], worst outcome), fractions
    by rising M. Raises when a case has no spur figure, left N cycles a REF
    cycle by more than SLIP_LIMIT or ended with LOCK low, because a run that
    slipped or lost lock reads a line that the loop does not make in lock.
    """
    if not outcomes:
        raise ModelError("spur over fractions: no cases")
    groups = {}
    for outcome in outcomes:
        figures = outcome.figures
        values = [figures.get(name) for name in ("spur_dbc", "slip_cycles", "lock_at_end")]
        if outcome.error or not all(isinstance(value, float) and np.isfinite(value) for value in values):
            raise ModelError(f"spur over fractions: {outcome.case.label()} has no figure "
                             f"({outcome.error or 'spur_dbc, slip_cycles or lock_at_end missing'})")
        if values[1] > SLIP_LIMIT or values[2] != 1.0:
            raise ModelError(f"spur over fractions: {outcome.case.label()} left the phase by {values[1]:.3f} cycles "
                             f"with LOCK {values[2]:.0f} at the end")
        groups.setdefault(ratio(outcome.case.n), []).append(outcome)
    found = []
    for (nint, k, m), members in sorted(groups.items(), key=lambda item: (item[0][2], item[0][0], item[0][1])):
        found.append((nint, k, m, max(members, key=lambda outcome: outcome.figures["spur_dbc"]), len(members)))
    return found, max((row[3] for row in found), key=lambda outcome: outcome.figures["spur_dbc"])


def decibels(amplitude_rad):
    return float(20 * np.log10(amplitude_rad / 2)) if amplitude_rad > 0 else -np.inf


def spur_dbc(phase_cycles, period, min_periods=MIN_PERIODS):
    """Largest fractional line (dBc) and the floor beside it."""
    harmonic, level, floor = max(spur_lines(phase_cycles, period, min_periods), key=lambda line: line[1])
    return level, floor, harmonic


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


# Verilator builds the model bench with its timing support. The model's
# delays are computed at run time, which Verilator warns of (ZERODLY);
# lint and style warnings of the RTL are the logic flow's to judge.
VERILATOR_FLAGS = ["--binary", "--timing", "-O3", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
                   "--top-module", "model_bench", "-j", "2"]


def model_sources(rtl=None):
    """The model's files, the RTL and the model bench, in compile order."""
    rtl_files = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    if not rtl_files:
        raise ModelError("no RTL found for the model")
    return [ROOT / "model" / name for name in MODEL_FILES] + rtl_files + [ROOT / "model" / "model_bench.sv"]


# Programs built in this process, by the digest of their sources, so that
# runs in other work folders reuse a build of the same files
BUILT = {}
BUILD_LOCK = threading.Lock()


def sources_digest(sources):
    digest = hashlib.sha256()
    for source in sources:
        digest.update(str(source).encode() + b"\0" + Path(source).read_bytes() + b"\0")
    return digest.hexdigest()


def compile_model(workdir, rtl=None):
    """Build the model bench with the RTL into workdir, or reuse this process's build of the same sources."""
    sources = model_sources(rtl)
    key = sources_digest(sources)
    with BUILD_LOCK:
        built = BUILT.get(key)
        if built is not None and built.is_file():
            return built
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        program = workdir / "obj" / "Vmodel_bench"
        done = subprocess.run(["verilator"] + VERILATOR_FLAGS + ["-Mdir", str(workdir / "obj")]
                              + [str(s) for s in sources], capture_output=True, text=True)
        if done.returncode != 0 or not program.exists():
            program.unlink(missing_ok=True)
            raise ModelError(f"verilator failed:\n{done.stdout[-2000:]}{done.stderr[-3000:]}")
        BUILT[key] = program.resolve()
        return BUILT[key]


def run(params_path, scenario, workdir, seed=1, program=None, **options):
    """Run one scenario of the model and return its figures, cpu_s among them.

    options: n (N, default 18.4, 18 + 1/64 for spur), jitter (scale of the
    jitter estimates, default 1), timeout_us, lms_step (written to LMS_STEP
    when given), periods, settle_us and hold_us (spur), min_periods (spur,
    fewest fraction periods the spur is read from, default MIN_PERIODS; not
    passed to the model), hold_us (locked),
    vctrl_error_mv, vc1_error_mv and start_offset_ps (wake_state), and
    for step: vctrl, vc1, band, pump_code, trim, dtc_gain, start_ps, cycles,
    and ring_error_hz with ring_vctrl (a measured ring frequency less N F_REF,
    and the VCTRL it was measured at) to start the ring off its own table.
    The model is compiled into workdir unless program names a compiled one.
    """
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario}")
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise ModelError(f"no parameter file {params_path}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # the program runs in workdir, so its path must not be relative
    program = Path(program or compile_model(workdir)).resolve()

    n = options.pop("n", SPUR_N if scenario == "spur" else 18.4)
    min_periods = int(options.pop("min_periods", MIN_PERIODS))
    nint, frac_k, frac_m = ratio(n)
    arguments = [f"+params={params_path}", f"+scenario={scenario}", f"+seed={int(seed)}",
                 f"+nint={nint}", f"+frac_k={frac_k}", f"+frac_m={frac_m}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]

    log = workdir / f"{scenario}_{seed}.log"
    # Every $error is printed and the run goes on, as the model's checks count them
    arguments.append("+verilator+error+limit+1000000")
    stdout, cpu = timed([str(program)] + arguments, workdir, log, scenario)
    try:
        errors = assertion_lines(stdout)
        if errors:
            raise ModelError(f"{scenario}: {len(errors)} model assertions failed, first: {errors[0]}")
        figures = check_figures(parse_figures(stdout), scenario, stdout)
        if scenario == "spur":
            phase = figures.pop("output_phase_cycles")
            lines = spur_lines(phase, figures["period_cycles"], min_periods)
            figures["spur_lines"] = lines
            _, figures["spur_dbc"], figures["spur_floor_dbc"] = max(lines, key=lambda line: line[1])
            figures["slip_cycles"] = slip_cycles(phase, nint + Fraction(frac_k, frac_m))
    except ModelError as error:
        error.figures["cpu_s"] = cpu
        raise
    figures["cpu_s"] = cpu
    return figures


ASSERTION = re.compile(r"^(\[[^\]]*\] )?(%Error|%Fatal|ERROR|FATAL)")


def assertion_lines(text):
    """Lines in which a check of the model failed: Verilator's $error and $fatal ("[time] %Error: ..."), and Icarus's."""
    return [line for line in text.splitlines() if ASSERTION.match(line)]


def timed(argv, workdir, log, scenario):
    """Run argv in workdir with its output in log, and return that output and the CPU seconds of the run."""
    with open(log, "w") as handle:
        process = subprocess.Popen(argv, cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
        started = time.monotonic()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - started > RUN_SECONDS:
                process.kill()
                os.wait4(process.pid, 0)
                raise ModelError(f"{scenario}: the model ran past {RUN_SECONDS} s")
            time.sleep(0.05)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = Path(log).read_text(errors="replace")
    if process.returncode != 0:
        raise ModelError(f"{scenario}: the model exited with {process.returncode}\n{text[-2000:]}",
                         {"cpu_s": usage.ru_utime + usage.ru_stime})
    return text, usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One model run: a scenario at one N, seed and jitter scale, with its extra options."""
    scenario: str
    n: float
    seed: int
    jitter: float
    options: tuple = ()

    @property
    def name(self):
        return f"{self.scenario}_n{float(self.n):.4f}_s{self.seed}_j{self.jitter:g}".replace(".", "p")

    def label(self):
        return f"{self.scenario:6s} N {float(self.n):7.4f} seed {self.seed} jitter {self.jitter:g}"


@dataclass
class Outcome:
    """Figures of a case, or why it has none. locked is False only for a run that did not lock."""
    case: Case
    figures: dict = field(default_factory=dict)
    error: str = ""
    locked: bool = True

    @property
    def ok(self):
        return not self.error


NO_LOCK = re.compile(r"\bno (re)?lock\b")


def run_case(params_path, case, workdir, program):
    folder = Path(workdir) / case.name
    try:
        figures = run(params_path, case.scenario, folder, seed=case.seed, program=program, n=case.n,
                      jitter=case.jitter, **dict(case.options))
    except ModelError as error:
        text = str(error).splitlines()[0]
        return Outcome(case, dict(error.figures), error=text, locked=not NO_LOCK.search(text))
    return Outcome(case, figures)


def run_cases(params_path, cases, workdir, workers=4):
    """Run the cases side by side, each in a folder of its own, and return their outcomes in order."""
    if not cases:
        raise ModelError("no model cases to run")
    if len({case.name for case in cases}) != len(cases):
        raise ModelError("two model cases share a name")
    workdir = Path(workdir)
    program = compile_model(workdir / "build")
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        futures = [pool.submit(run_case, params_path, case, workdir, program) for case in cases]
        return [future.result() for future in futures]


def worst(outcomes, name, key=abs):
    """Outcome with the worst value of figure name (largest key), or None when any outcome lacks it.

    A run that reported its own failure keeps the figures it printed before,
    so a relock case that failed after its cold start still counts for the
    cold start.
    """
    values = [outcome.figures.get(name) for outcome in outcomes]
    if not outcomes or not all(isinstance(value, float) and np.isfinite(value) for value in values):
        return None
    return max(outcomes, key=lambda outcome: key(outcome.figures[name]))


def worst_bandwidth(values, low, high):
    """Of the bandwidths, the one furthest outside low to high, or nearest an edge when all are inside."""
    values = list(values)
    if not values or not all(np.isfinite(value) for value in values):
        raise ModelError("bandwidth: no figures, or one that is not a number")
    return min(values, key=lambda value: min(value - low, high - value))


def event_rate(figures, name):
    """Count of name a millisecond of locked time."""
    span_us = figures.get("locked_span_us")
    if name not in figures or not isinstance(span_us, float) or not span_us > 0:
        raise ModelError(f"locked run: no {name} or no locked time")
    return figures[name] / span_us * 1e3
