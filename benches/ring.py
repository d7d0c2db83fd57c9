# ------------------------------------------------------------------
# ring.py   tuning and quadrature bench of ring and outbuf
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from atiwake import edges, ring  # noqa: E402
from atiwake.cosim import cpu_seconds  # noqa: E402

WORKERS       = 1
SEEDS         = range(1, 31)
TARGET_HZ     = 4.8e9
OUTPUT_LOW    = 4.0e9
OUTPUT_HIGH   = 4.8e9
VCTRL_MARGIN  = 0.20
LEVELS        = 5
START_NS      = 0.15
SETTLE_NS     = 0.25
STARTUP_NS    = 0.45
QUAD_PERIODS  = 5
FLOOR_HZ      = 1.2e9
FLOOR_SLOPE   = 0.1
DONE          = "ring_bench_run_complete"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Setting
# ------------------------------------------------------------------

def setting():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error
    osdi = None
    for line in header.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)/ngspice/\S+\.pm", line, re.I)
        if found:
            osdi = Path(found.group(1)) / "osdi" / "bsimcmg.osdi"
    if osdi is None or not osdi.exists():
        raise BenchError(f"no BSIM-CMG osdi beside the models named in {header}")
    root = Path(__file__).resolve().parent.parent
    return dict(folder=folder, header=header, netlist=netlist, vdd=vdd, osdi=osdi,
                mismatch=root / "spice" / "mismatch.inc")


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def deck(setup, title, band, vctrl_source, stop_ns, step_ps, waves, seed=None):
    bits = "".join(f"vb{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else '0'}}}\n" for bit in range(4))
    mismatch = ".param mismatch=1\n" if seed is not None else ""
    # The first .option seed in a deck wins, so this line goes ahead of the header's.
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    return f"""* {title}
{seed_line}.include {setup['header']}
.include {setup['netlist']}
.include {setup['mismatch']}
{mismatch}
* supplies
vdd    vdd  0 {{vdd}}
vring  vdr  0 {{vdd}}
vbuf   vdb  0 {{vdd}}
Cw_vdd vdd  0 {{cwire}}

* enable through a kit buffer
ven    enp  0 pulse(0 {{vdd}} {START_NS}n 10p 10p 1u 2u)
xen    0 vdd enp en BUFx2_ASAP7_75t_R

* band code and control voltage, stiff for a static tuning point
{bits}vc     vctrl 0 {vctrl_source}

* ring and buffers
xring  vdr 0 vctrl en b0 b1 b2 b3 p0 p45 p90 p135 p180 p225 p270 p315 ring
xbuf   vdb 0 en p0 p45 p90 p135 p180 p225 p270 p315 ck0 ck90 ck180 ck270 divin outbuf

* wire loads of the nets between blocks
Cw_en    en    0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
Cw_p0    p0    0 {{cwire}}
Cw_p45   p45   0 {{cwire}}
Cw_p90   p90   0 {{cwire}}
Cw_p135  p135  0 {{cwire}}
Cw_p180  p180  0 {{cwire}}
Cw_p225  p225  0 {{cwire}}
Cw_p270  p270  0 {{cwire}}
Cw_p315  p315  0 {{cwire}}
Cw_divin divin 0 {{cwire}}

* output loads
Cl_ck0   ck0   0 {{30f*cfactor}}
Cl_ck90  ck90  0 {{30f*cfactor}}
Cl_ck180 ck180 0 {{30f*cfactor}}
Cl_ck270 ck270 0 {{30f*cfactor}}

* divider input stand-in. Three BUFx2 inputs carry the 12 gate fins of
* two INVx1, because the bench cell list holds no INVx1.
xdl1   0 vdd divin dl1 BUFx2_ASAP7_75t_R
xdl2   0 vdd divin dl2 BUFx2_ASAP7_75t_R
xdl3   0 vdd divin dl3 BUFx2_ASAP7_75t_R

* The operating point fails at ff and -40 C, so every run starts from
* zero with uic while EN is held low. The supplies get their own initial
* condition, because under uic they too would start at 0 V.
.ic v(vdd)={{vdd}} v(vdr)={{vdd}} v(vdb)={{vdd}}
.option method=trap abstol=1e-10 vntol=1e-5
.tran 0.5p {stop_ns:.3f}n 0 {step_ps}p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(ck0) v(ck90) v(ck180) v(ck270) i(vring) i(vbuf)
print @n.xring.xa1.nn1[delvtrand]
echo {DONE}
.endc
.end
"""


def simulate(setup, name, text, waves):
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {setup['osdi']}\n")
    (folder / "run.sp").write_text(text)
    waves_path = folder / waves
    if waves_path.exists():
        waves_path.unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or DONE not in log or re.search(r"timestep too small|simulation\(s\) aborted", log, re.I):
        raise BenchError(f"{folder}: ngspice run did not finish, see run.log")
    found = re.search(r"delvtrand\]\s*=\s*(\S+)", log)
    draw = float(found.group(1)) if found else float("nan")
    return edges.read_wrdata(waves_path), draw


# ------------------------------------------------------------------
# Tuning sweep
# ------------------------------------------------------------------

def tuning_run(setup, band, vctrl):
    # Each level holds for 1.4 periods of a frequency floor below the slowest
    # corner, which leaves one output with two rising edges after settling.
    # Windows are whole multiples of 10 ps. A stop time a fraction of a
    # femtosecond past the last step ends the run with "timestep too small".
    floor = FLOOR_HZ * (1 + FLOOR_SLOPE * band)
    window = round(SETTLE_NS + 1.4 / floor * 1e9, 2)
    first = START_NS + 0.15
    ends = [first + window * (index + 1) for index in range(len(vctrl))]
    points = [f"0 {vctrl[0]:.4f}"]
    for index in range(1, len(vctrl)):
        start = first + window * index
        points.append(f"{start:.3f}n {vctrl[index - 1]:.4f} {start + 0.01:.3f}n {vctrl[index]:.4f}")
    source = "pwl(" + " ".join(points) + ")"
    text = deck(setup, f"ring band {band}", band, source, ends[-1], 2, "waves.txt")
    waves, _ = simulate(setup, f"band{band:02d}", text, "waves.txt")

    time = waves["time"]
    result = []
    for index, level in enumerate(vctrl):
        keep = (time >= (ends[index] - window + SETTLE_NS) * 1e-9) & (time <= ends[index] * 1e-9)
        periods = []
        for phase in (0, 90, 180, 270):
            rising = edges.crossings(time[keep], waves[f"v(ck{phase})"][keep], setup["vdd"] / 2)
            if len(rising) >= 2:
                periods.append((rising[-1] - rising[0]) / (len(rising) - 1))
        if not periods:
            raise BenchError(f"band {band}: no output with two edges at VCTRL = {level:.3f} V")
        result.append(1.0 / np.mean(periods))
    return band, result


# ------------------------------------------------------------------
# Seeded quadrature runs at 4.8 GHz
# ------------------------------------------------------------------

def quadrature_run(setup, band, vctrl, seed):
    name = f"seed{seed:02d}" if seed is not None else "nominal"
    # Five periods, a whole number for the power average, gave the errors
    # of six within 0.01 deg on every seed.
    stop = round(START_NS + STARTUP_NS + QUAD_PERIODS / TARGET_HZ * 1e9, 2)
    waves, draw = simulate(setup, name, deck(setup, f"ring quadrature {name}", band, f"{vctrl:.4f}", stop, 1, "waves.txt", seed),
                           "waves.txt")
    time = waves["time"]
    keep = time >= (START_NS + STARTUP_NS) * 1e-9
    rising = [edges.crossings(time[keep], waves[f"v(ck{phase})"][keep], setup["vdd"] / 2) for phase in (0, 90, 180, 270)]
    error = ring.quadrature_error_deg(*rising)
    frequency = 1.0 / np.mean(np.diff(rising[0]))
    power = -setup["vdd"] * np.array([np.mean(waves["i(vring)"][keep]), np.mean(waves["i(vbuf)"][keep])])
    return seed, error, frequency, draw, power


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    setup = setting()
    vdd = setup["vdd"]
    vctrl = np.linspace(VCTRL_MARGIN, vdd - VCTRL_MARGIN, LEVELS)

    with ThreadPoolExecutor(WORKERS) as pool:
        table = dict(pool.map(lambda band: tuning_run(setup, band, vctrl), range(16)))
    lines = ["band,vctrl_v,frequency_ghz"]
    for band in range(16):
        curve = " ".join(f"{value / 1e9:.3f}" for value in table[band])
        print(f"band {band:2d}: {curve} GHz")
        lines += [f"{band},{level:.4f},{value / 1e9:.5f}" for level, value in zip(vctrl, table[band])]
    (setup["folder"] / "tuning.csv").write_text("\n".join(lines) + "\n")

    # Bands in use are those the search can keep for 4.0 to 4.8 GHz, the
    # first band at or above the target at mid VCTRL or the one below it.
    # Kv is the steepest segment of a band's curve over the whole control
    # range, because a band move can leave the lock point anywhere in it.
    used = ring.bands_in_use(table, OUTPUT_LOW, OUTPUT_HIGH)
    slopes = ring.kv_slopes(table, vctrl)
    fine = ring.fine_range_steps(table)
    for band in range(16):
        mark = "in use" if band in used else ""
        print(f"band {band:2d}: Kv {slopes[band].min() / 1e9:.3f} to {slopes[band].max() / 1e9:.3f} GHz/V, "
              f"fine range {fine[band]:.2f} steps {mark}")

    f_min = table[0][0]
    f_max = table[15][-1]
    overlap = ring.band_overlap_pct(table)
    kv_min, kv_max = ring.kv_range(table, vctrl, used)
    band, level = ring.operating_point(table, vctrl, TARGET_HZ)
    print(f"quadrature point: band {band}, VCTRL {level:.4f} V")

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda seed: quadrature_run(setup, band, level, seed), [None, *SEEDS]))
    nominal, seeded = runs[0], runs[1:]
    errors = [run[1] for run in seeded]
    # One device's offset is printed in every run. Equal values would mean
    # that the seed did not reach agauss.
    draws = [run[3] for run in seeded]
    if len(set(draws)) != len(draws) or not np.all(np.isfinite(draws)):
        raise BenchError("the seeds did not give distinct threshold draws")
    for seed, error, frequency, _, _ in seeded:
        print(f"seed {seed:2d}: quadrature error {error:.3f} deg at {frequency / 1e9:.3f} GHz")
    ring_mw, buffer_mw = nominal[4] * 1e3
    print(f"nominal: quadrature error {nominal[1]:.3f} deg at {nominal[2] / 1e9:.3f} GHz, "
          f"ring {ring_mw:.3f} mW, outbuf {buffer_mw:.3f} mW")

    print(f"f_min_ghz = {f_min / 1e9:.4f}")
    print(f"f_max_ghz = {f_max / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap:.2f}")
    print(f"bank_span = {ring.bank_span(table):.4f}")
    print(f"fine_range_min_steps = {min(fine.values()):.4f}")
    print(f"quad_error_3sigma_deg = {ring.three_sigma(errors):.4f}")
    print(f"kv_min_ghz_per_v = {kv_min / 1e9:.4f}")
    print(f"kv_max_ghz_per_v = {kv_max / 1e9:.4f}")
    print(f"power_mw = {ring_mw + buffer_mw:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ring.RingError, edges.WaveformError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
