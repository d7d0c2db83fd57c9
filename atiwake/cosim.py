# ------------------------------------------------------------------
# cosim.py   logic build and bridge timing for d_cosim
# ------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class CosimError(RuntimeError):
    pass


def cpu_seconds():
    """CPU of this process and of every simulator run it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run(argv, folder, log):
    """Run a tool in folder, keep its output in log, and fail on a non-zero exit."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        done = subprocess.run([str(part) for part in argv], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode:
        raise CosimError(f"{argv[0]} failed, see {folder / log}:\n{text[-2000:]}")
    return text


def run_timed(argv, folder, log):
    """As run, and also the CPU seconds of that one process, so that runs can go side by side."""
    folder = Path(folder)
    with open(folder / log, "w") as handle:
        process = subprocess.Popen([str(part) for part in argv], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / log).read_text(errors="replace")
    if process.returncode:
        raise CosimError(f"{argv[0]} failed, see {folder / log}:\n{text[-2000:]}")
    return text, usage.ru_utime + usage.ru_stime


def check_ngspice_log(text, where):
    """An aborted ngspice run can still exit 0, so read its log."""
    if re.search(r"(?i)timestep too small|simulation\(s\) aborted|simulation interrupted|^\s*error\b", text, re.M):
        raise CosimError(f"ngspice reported a failure, see {where}")


# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------

def logic_vvp(folder, parameters, top="loop_logic"):
    """Compile a d_cosim top of benches/cosim with its parameters fixed by iverilog -P."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tag = "_".join(f"{value}" for value in parameters.values())
    target = folder / f"{top}_{tag}.vvp"
    argv = ["iverilog", "-g2012", "-o", target, "-s", top,
            *(f"-P{top}.{name}={value}" for name, value in parameters.items()),
            ROOT / "benches" / "cosim" / f"{top}.sv", ROOT / "rtl" / "accumulator.sv"]
    run(argv, folder, f"{top}_{tag}.log")
    return target


# ------------------------------------------------------------------
# Flop timing for the output bridges
# ------------------------------------------------------------------

FLOP_DECK = """flop timing for the logic bridges
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
.ic v(vdd)={{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 100p 10p 10p 390p 800p)
vd   d_src   0 pulse(0 {{vdd}} 500p 10p 10p 790p 1.6n)
xbc 0 vdd clk_src clk BUFx2_ASAP7_75t_R
xbd 0 vdd d_src d BUFx2_ASAP7_75t_R
xff 0 vdd clk d qn DFFHQNx1_ASAP7_75t_R
xld 0 vdd qn y BUFx2_ASAP7_75t_R
cw_clk clk 0 {{cwire}}
cw_d   d   0 {{cwire}}
cw_qn  qn  0 {{cwire}}
cw_y   y   0 {{cwire}}
* The operating point of the extracted cells fails at -40 C, so the run
* starts from zero and every measure waits until the flop has settled.
.option method=trap abstol=1e-11
.tran 1p 2.5n 0 1p uic
.control
run
meas tran clock_two when v(clk)={half} rise=1 td=0.5n
meas tran clock_three when v(clk)={half} rise=1 td=1.3n
meas tran qn_falls when v(qn)={half} fall=1 td=0.85n
meas tran qn_rises when v(qn)={half} rise=1 td=1.65n
meas tran qn_high_fall when v(qn)={high} fall=1 td=0.85n
meas tran qn_low_fall when v(qn)={low} fall=1 td=0.85n
meas tran qn_low_rise when v(qn)={low} rise=1 td=1.65n
meas tran qn_high_rise when v(qn)={high} rise=1 td=1.65n
let clk_to_qn_fall = qn_falls - clock_two
let clk_to_qn_rise = qn_rises - clock_three
let qn_fall_time = qn_low_fall - qn_high_fall
let qn_rise_time = qn_high_rise - qn_low_rise
echo clk_to_qn_fall = $&clk_to_qn_fall
echo clk_to_qn_rise = $&clk_to_qn_rise
echo qn_fall_time = $&qn_fall_time
echo qn_rise_time = $&qn_rise_time
.endc
.end
"""


def flop_timing(folder, header, netlist, vdd):
    """Clock to QN and the QN edge of the kit flop that the logic maps to."""
    folder = Path(folder)
    deck = folder / "flop.sp"
    deck.write_text(FLOP_DECK.format(header=header, netlist=netlist, half=vdd / 2, low=0.1 * vdd, high=0.9 * vdd))
    text = run(["ngspice", "-b", deck.name], folder, "flop.log")
    check_ngspice_log(text, folder / "flop.log")
    found = {}
    for name in ("clk_to_qn_fall", "clk_to_qn_rise", "qn_fall_time", "qn_rise_time"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise CosimError(f"{name} not measured, see {folder / 'flop.log'}")
        found[name] = float(match[1])
    if not all(0 < value < 200e-12 for value in found.values()):
        raise CosimError(f"flop timing out of range: {found}")
    return found


def bridge_timing(flop, input_delay=1e-12):
    """Output bridge ramp and d_cosim delay that put each output at clock to Q.

    The ramp carries the flop's 10-90% edge, and the model delay makes up the
    rest of clock to Q, less the input bridge's own delay.
    """
    ramp = max(flop["qn_fall_time"], flop["qn_rise_time"]) / 0.8
    clk_to_q = (flop["clk_to_qn_fall"] + flop["clk_to_qn_rise"]) / 2
    delay = clk_to_q - ramp / 2 - input_delay
    if delay <= 0:
        raise CosimError(f"clock to Q of {clk_to_q:.3g} s leaves no model delay")
    return {"ramp": ramp, "delay": delay, "clk_to_q": clk_to_q}
