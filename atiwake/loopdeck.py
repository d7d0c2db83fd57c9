# ------------------------------------------------------------------
# loopdeck.py   netlists of the closed loop and its probes
# ------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

REF_PERIOD = 4e-9
KIT_BUF = "BUFx2_ASAP7_75t_R"
KIT_TIEHI = "TIEHIx1_ASAP7_75t_R"
KIT_TIELO = "TIELOx1_ASAP7_75t_R"
KIT_INV = "INVx1_ASAP7_75t_R"
PHASES = ["p0", "p45", "p90", "p135", "p180", "p225", "p270", "p315"]
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]


@dataclass
class Preset:
    """Codes and voltages that the loop starts from."""
    band: int
    pump_code: int
    vctrl: float
    nint: int = 18
    frac_k: int = 2
    frac_m: int = 5
    dtc_gain: int = 0
    bleed: int = 64
    vcode: int = 128
    ref_delay: float = 10e-9
    lead: float = 0.0
    pump_enable: bool = True


@dataclass
class Deck:
    lines: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    alias: dict = field(default_factory=dict)

    def add(self, *lines):
        self.lines.extend(lines)

    def wire(self, *nets):
        self.wires.extend(nets)

    def text(self):
        body = [self._rename(line) for line in self.lines]
        body.append("")
        body.append("* wire loads of the nets between blocks")
        nets = [net for net in dict.fromkeys(self.wires) if net not in self.alias]
        body.extend(f"Cw_{net} {net} 0 {{cwire}}" for net in nets)
        return "\n".join(body) + "\n"

    def _rename(self, line):
        """Instance pins on a tied net go to the tie cell's output."""
        if not line[:1] in "Xx" or not self.alias:
            return line
        return " ".join(self.alias.get(token, token) for token in line.split())


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def tie(deck, net, level):
    """Tie a static input high or low through the deck's shared kit tie cells."""
    rail = "tie_high" if level else "tie_low"
    if rail not in deck.wires:
        cell = KIT_TIEHI if level else KIT_TIELO
        deck.add(f"X{rail} 0 vdd {rail} {cell}")
        deck.wire(rail)
    deck.alias[net] = rail


def tie_word(deck, prefix, value, width):
    for index, level in enumerate(bits(value, width)):
        tie(deck, f"{prefix}{index}", level)


def header(deck, title, header_path, netlist_path, root):
    deck.add(
        title,
        f".include {header_path}",
        f".include {netlist_path}",
        f".include {Path(root) / 'spice' / 'mmd.sp'}",
        f".include {Path(root) / 'spice' / 'atiwakeclock.sp'}",
        f".include {Path(root) / 'spice' / 'mismatch.inc'}",
        ".option method=trap",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* Under uic the supply node would start at 0 V, and every capacitor",
        "* to VDD would then lift its inner node by VDD at the first step.",
        ".ic v(vdd)={vdd}",
    )


def reference(deck, delay):
    """250 MHz reference through a kit buffer, first edge at delay."""
    deck.add(
        "",
        "* reference",
        f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} 15p 15p {REF_PERIOD / 2 - 15e-12:.6e} {REF_PERIOD:.6e})",
        f"Xref_buffer 0 vdd ref_source ref {KIT_BUF}",
    )
    deck.wire("ref")


def stimulus(deck, net, rise_time):
    """Bench-level control that rises once, through a kit buffer."""
    deck.add(
        f"v{net} {net}_source 0 pwl(0 0 {rise_time:.6e} 0 {rise_time + 20e-12:.6e} {{vdd}})",
        f"X{net}_buffer 0 vdd {net}_source {net} {KIT_BUF}",
    )
    deck.wire(net)


def analog_blocks(deck, pump_enable_net="en", ring=True):
    """The analog top, or its core without the ring, its buffers and the MMD.

    Bias and pump follow pump_enable_net, every other block EN. The 8-bit
    loop code drives the upper bits of the 10-bit DAC, and the comparator is
    clocked in every REF cycle. PRESET holds VCTRL through the plain ladder
    switch, as in the first loop, because the strong drive throws VCTRL
    about 0.2 V for some 25 ns while it starts with EN.
    """
    controls = (
        [f"d{index}" for index in range(8)]
        + [f"c{index}" for index in range(4)]
        + ["cp_low"]
        + [f"t{index}" for index in range(7)]
        + [f"v{index}" for index in range(10)]
    )
    enables = {"bias_en": pump_enable_net, "ring_en": "en", "cp_en": pump_enable_net, "dtc_en": "en",
               "dac_en": "en", "preset": "preset", "strong": "strong", "hold": "hold", "cmp_en": "cmp_en",
               "zero": "zero"}
    tie(deck, "strong", 0)
    tie(deck, "cmp_en", 1)
    tie(deck, "zero", 0)
    deck.add("", "* analog top" if ring else "* analog core")
    if ring:
        order = ["bias_en", "ring_en", "cp_en", "dtc_en", "dac_en", "preset", "strong", "hold", "cmp_en", "zero"]
        deck.add(
            "Xtop vdd 0 ref " + " ".join(OUTPUTS) + " div early higher b0 b1 b2 b3 mp0 mp1 mp2 mp3 mmd_rst "
            + " ".join(controls) + " " + " ".join(enables[name] for name in order) + " atiwakeclock",
            "",
            "* output loads",
            *(f"Cload_{net} {net} 0 30f" for net in OUTPUTS),
        )
        deck.wire(*OUTPUTS)
    else:
        order = ["bias_en", "cp_en", "dtc_en", "dac_en", "preset", "strong", "hold", "cmp_en", "zero"]
        deck.add(
            "Xcore vdd 0 ref div vctrl ddiv early higher " + " ".join(controls) + " "
            + " ".join(enables[name] for name in order) + " atiwakeclock_core",
        )
        deck.wire("div")


def node(name, ring=True):
    """Deck name of a net of the analog top: vctrl, vc1, ddiv, divin, iref, or BLOCK.NODE of the core."""
    if name in ("vctrl", "ddiv"):
        return f"xtop.{name}" if ring else name
    if name == "divin":
        if not ring:
            raise ValueError("the settling deck has no ring divider input")
        return "xtop.divin"
    return ("xtop.xcore." if ring else "xcore.") + name


def phase_oscillator(deck, fit, lead, vdd, width=13):
    """Behavioural ring, buffers and MMD around the phase of the ring.

    The phase is held in VCO cycles on a 1 pF capacitor, charged by the
    fitted frequency against VCTRL, so the ring's own edges never reach
    the solver. DIV is high while the phase is past the logic's count
    RISE_AT, less lead cycles, and FALL_DUE rises 8 cycles after that.
    fit is the polynomial of frequency (Hz) against VCTRL, highest power first.
    """
    frequency = " + ".join(f"({coefficient:.9e})*pow(v(vctrl),{len(fit) - 1 - power})"
                           for power, coefficient in enumerate(fit))
    count = " + ".join(f"{1 << bit}*v(rise{bit})" for bit in range(width))
    deck.add(
        "",
        "* behavioural oscillator and divider",
        f"Bphase 0 phase i = 1p*({frequency})",
        "Cphase phase 0 1p",
        f"Brise_at rise_at 0 v = ({count})/{vdd:.6f}",
        f"Bdiv div_raw 0 v = {vdd / 2:.6f}*(1 + tanh(40*(v(phase) - v(rise_at) + {lead:.6f})))",
        f"Bfall fall_due 0 v = {vdd / 2:.6f}*(1 + tanh(40*(v(phase) - v(rise_at) - 8 + {lead:.6f})))",
        f"Xdiv_buffer 0 vdd div_raw div {KIT_BUF}",
    )
    deck.wire("div_raw")


def settle_logic(deck, vvp, bridge, release, vdd, width=13):
    """Accumulator and phase divider in d_cosim, with kit buffers on the DTC code.

    One input vector {FALL_DUE, DIV, RST_N} and one output vector
    {RISE_AT[12:0], D[7:0]}, most significant bit first.
    """
    counts = [f"rise{bit}" for bit in range(width - 1, -1, -1)]
    codes = [f"d{index}" for index in range(7, -1, -1)]
    deck.add(
        "",
        "* logic and phase divider",
        f"vrst_n rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})",
        "Abridge_in [fall_due div rst_n] [fall_logic div_logic rst_n_logic] logic_input",
        "Alogic [fall_logic div_logic rst_n_logic] ["
        + " ".join(f"{net}_logic" for net in counts + codes) + "] logic",
        "Abridge_count [" + " ".join(f"{net}_logic" for net in counts) + "] [" + " ".join(counts) + "] count_output",
        "Abridge_code [" + " ".join(f"{net}_logic" for net in codes) + "] ["
        + " ".join(f"{net}_flop" for net in codes) + "] logic_output",
    )
    deck.add(*(f"X{net}_buffer 0 vdd {net}_flop {net} {KIT_BUF}" for net in codes))
    bridge_models(deck, vvp, bridge, vdd)
    deck.add(f".model count_output dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p")
    deck.wire(*codes, *(f"{net}_flop" for net in codes))


def bridge_models(deck, vvp, bridge, vdd):
    """Bridge and d_cosim models, with the kit flop's timing on every logic output."""
    deck.add(
        f".model logic_input  adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f".model logic_output dac_bridge out_low=0 out_high={vdd:.4f} t_rise={bridge['ramp']:.4e} t_fall={bridge['ramp']:.4e}",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={bridge["delay"]:.4e} irreversible=1',
    )


def logic(deck, vvp, bridge, release, vdd):
    """DIV-domain logic in d_cosim, its bridges and the kit buffers to the analog inputs.

    One input vector {DIV, RST_N} and one output vector {P[3:0], D[7:0]},
    most significant bit first. The output bridges carry the kit flop's
    clock to Q, and each output reaches its block through a kit buffer.
    """
    outputs = [f"mp{index}" for index in (3, 2, 1, 0)] + [f"d{index}" for index in range(7, -1, -1)]
    deck.add(
        "",
        "* DIV-domain logic",
        f"vrst_n rst_n 0 pwl(0 0 {release:.4e} 0 {release + 20e-12:.4e} {{vdd}})",
        "Abridge_in [div rst_n] [div_logic rst_n_logic] logic_input",
        "Alogic [div_logic rst_n_logic] [" + " ".join(f"{net}_logic" for net in outputs) + "] logic",
        "Abridge_out [" + " ".join(f"{net}_logic" for net in outputs) + "] ["
        + " ".join(f"{net}_flop" for net in outputs) + "] logic_output",
    )
    deck.add(*(f"X{net}_buffer 0 vdd {net}_flop {net} {KIT_BUF}" for net in outputs))
    bridge_models(deck, vvp, bridge, vdd)
    deck.wire(*outputs, *(f"{net}_flop" for net in outputs))
