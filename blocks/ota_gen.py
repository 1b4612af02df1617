#!/usr/bin/env python3
"""Write blocks/ota.sp and blocks/ota_tail.sp from the unit sizes below."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# SEGMENTS
# tag, units, A port, B port, digital input (None for the base)
SEGMENTS = [
    ("base", 25, "TBA", "TBB", None),
    ("half", 0.5, "THA", "THB", "H"),
    ("bit0", 1, "T0A", "T0B", "D0"),
    ("bit1", 2, "T1A", "T1B", "D1"),
    ("bit2", 4, "T2A", "T2B", "D2"),
    ("bit3", 8, "T3A", "T3B", "D3"),
    ("bit4", 16, "T4A", "T4B", "D4"),
    ("bit5", 32, "T5A", "T5B", "D5"),
]

# OTA SIZES
PAIR_W, PAIR_L, PAIR_NF = 32, 0.5, 4
RS_UNIT = 497e3             # degeneration of one unit, ohm
RES_W = 0.35
RES_OHM_PER_UM = 995.0      # res_high_po at w=0.35, tt, from a .op of l=20..1000
RES_END_OHM = 955.0
PMOS_W, PMOS_L = 4, 0.18    # mirror unit
CASC_W, CASC_L = 4, 0.5
MIRROR_UNITS = 16
OP_UNITS = 4
NMOS_W, NMOS_L = 8, 4       # output mirror unit
NMOS_DEGEN_OHM = 1.5e3      # whole O- mirror side
DEGEN_W = 2
BIAS_W, BIAS_L = 0.42, 0.5    # cascode bias diode on IBO

# TAIL SIZES
SINK_W, SINK_L = 4, 2
REF_SINKS = 8
PREF_W, PREF_L = 4, 1
PREF_IN, PREF_OUT = 10, 12
SWITCH_W, PULL_W, LOGIC_L = 1, 0.42, 0.15
INV_NW, INV_PW = 0.42, 0.84


def fmt(value):
    return f"{value:.4g}"


def nfet(name, d, g, s, w, l, nf=1):
    return mos(name, d, g, s, "VSS", "nfet", w, l, nf)


def pfet(name, d, g, s, w, l, nf=1):
    return mos(name, d, g, s, "VDD", "pfet", w, l, nf)


def mos(name, d, g, s, b, kind, w, l, nf):
    finger = w / nf
    area = 0.29 * w
    perimeter = 2 * (w + 0.29 * nf) if nf > 1 else 2 * (finger + 0.29)
    extra = f" nf={nf}" if nf > 1 else ""
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={fmt(w)} l={fmt(l)}{extra} "
            f"ad={fmt(area)} as={fmt(area)} pd={fmt(perimeter)} ps={fmt(perimeter)}")


def resistor(name, a, b, ohms, width=RES_W):
    scale = RES_W / width
    length = (ohms - RES_END_OHM * scale) / (RES_OHM_PER_UM * scale)
    return f"{name} {a} {b} VSS sky130_fd_pr__res_high_po w={fmt(width)} l={fmt(length)}"


def units_of(units):
    """Whole unit devices and the width of a fractional one."""
    whole = int(units)
    return whole, units - whole


def ota():
    ports = ["INP", "INN", "OP", "ON"]
    for _, _, a, b, _ in SEGMENTS:
        ports += [a, b]
    ports += ["IBO", "VDD", "VSS"]
    lines = [f".subckt ota {' '.join(ports)}", ""]

    lines.append("* INPUT SEGMENTS")
    lines.append(f"* Unit pair W/L = {PAIR_W}/{PAIR_L} sits near gm/ID 25 so that the tail nodes keep headroom at slow_cold")
    for tag, units, a, b, _ in SEGMENTS:
        whole, part = units_of(units)
        for side, port, gate, drain in (("a", a, "INP", "da"), ("b", b, "INN", "db")):
            for index in range(whole):
                lines.append(nfet(f"xn{side}_{tag}_{index + 1}", drain, gate, port, PAIR_W, PAIR_L, PAIR_NF))
            if part:
                lines.append(nfet(f"xn{side}_{tag}_0", drain, gate, port, PAIR_W * part, PAIR_L, PAIR_NF // 2))
        lines.append(resistor(f"xrs_{tag}", a, b, RS_UNIT / units))
    lines.append("")

    lines.append("* PMOS MIRRORS")
    lines.append("* Low-voltage cascodes hold every mirror device at the same Vsd, which allows L = 0.18 and keeps")
    lines.append("* the pair drains high enough for Z at its peak at slow_cold.")
    groups = [("pa", "da", "sa", "da", MIRROR_UNITS),
              ("pb", "db", "sb", "db", MIRROR_UNITS),
              ("pc", "da", "sc", "ng", MIRROR_UNITS),
              ("pd", "db", "sd", "ON", MIRROR_UNITS),
              ("pe", "da", "se", "OP", OP_UNITS)]
    for tag, gate, mid, out, count in groups:
        for index in range(count):
            lines.append(pfet(f"xm{tag}_{index + 1}", mid, gate, "VDD", PMOS_W, PMOS_L))
        for index in range(count):
            lines.append(pfet(f"xc{tag}_{index + 1}", out, "IBO", mid, CASC_W, CASC_L))
    lines.append("")

    lines.append("* CASCODE BIAS")
    lines.append(pfet("xbias", "IBO", "IBO", "VDD", BIAS_W, BIAS_L))
    lines.append("")

    lines.append("* O- SINK MIRROR")
    for tag, gate, drain, count in (("nd", "ng", "ng", MIRROR_UNITS), ("no", "ng", "ON", MIRROR_UNITS)):
        for index in range(count):
            lines.append(nfet(f"x{tag}_{index + 1}", drain, gate, f"s{tag}", NMOS_W, NMOS_L))
        lines.append(resistor(f"xr{tag}", f"s{tag}", "VSS", NMOS_DEGEN_OHM, DEGEN_W))
    lines.append("")

    lines.append("* O+ LOAD")
    lines.append("* O+ is a quarter copy of the INP side and ends on a diode matched to the O- mirror")
    for index in range(OP_UNITS):
        lines.append(nfet(f"xnl_{index + 1}", "OP", "OP", "snl", NMOS_W, NMOS_L))
    lines.append(resistor("xrnl", "snl", "VSS", NMOS_DEGEN_OHM * MIRROR_UNITS / OP_UNITS, DEGEN_W))
    lines.append("")

    lines.append("* WIRE ESTIMATES")
    for net, cap in (("da", 50), ("db", 50), ("ng", 30), ("IBO", 50), ("ON", 30)):
        lines.append(f"cw_{net.lower()} {net} VSS {cap}f  $ wire estimate")
    lines += [".ends", ""]
    return "\n".join(lines)


def ota_tail():
    ports = [p for _, _, a, b, _ in SEGMENTS for p in (a, b)]
    ports += ["D0", "D1", "D2", "D3", "D4", "D5", "H", "IREFT", "VDD", "VSS"]
    lines = [f".subckt ota_tail {' '.join(ports)}", ""]

    lines.append("* REFERENCE")
    lines.append(f"* {PREF_OUT} of {PREF_IN} PMOS units feed {REF_SINKS} sink units, so each sink carries Iu/2 = 0.75 uA at tt")
    for index in range(PREF_IN):
        lines.append(pfet(f"xpr_{index + 1}", "IREFT", "IREFT", "VDD", PREF_W, PREF_L))
    for index in range(PREF_OUT):
        lines.append(pfet(f"xpc_{index + 1}", "vbn", "IREFT", "VDD", PREF_W, PREF_L))
    for index in range(REF_SINKS):
        lines.append(nfet(f"xnr_{index + 1}", "vbn", "vbn", "VSS", SINK_W, SINK_L))
    lines.append("")

    lines.append("* SEGMENT SINKS")
    lines.append(f"* Sink unit W/L = {SINK_W}/{SINK_L} is sized for matching at gm/ID near 18")
    for tag, units, a, b, enable in SEGMENTS:
        gate = "vbn" if enable is None else f"g_{tag}"
        whole, part = units_of(units)
        for side, port in (("a", a), ("b", b)):
            for index in range(whole):
                lines.append(nfet(f"xs{side}_{tag}_{index + 1}", port, gate, "VSS", SINK_W, SINK_L))
            if part:
                lines.append(nfet(f"xs{side}_{tag}_0", port, gate, "VSS", SINK_W * part, SINK_L))
    lines.append("")

    lines.append("* GATE SWITCHES")
    lines.append("* A disabled segment has its sink gates pulled to VSS, so its pair carries no current.")
    for tag, units, a, b, enable in SEGMENTS:
        if enable is None:
            continue
        low, high = f"{enable.lower()}_b", f"{enable.lower()}_t"
        lines.append(pfet(f"xip_{tag}", low, enable, "VDD", INV_PW, LOGIC_L))
        lines.append(nfet(f"xin_{tag}", low, enable, "VSS", INV_NW, LOGIC_L))
        lines.append(pfet(f"xtp_{tag}", high, low, "VDD", INV_PW, LOGIC_L))
        lines.append(nfet(f"xtn_{tag}", high, low, "VSS", INV_NW, LOGIC_L))
        lines.append(nfet(f"xsw_{tag}", f"g_{tag}", high, "vbn", SWITCH_W, LOGIC_L))
        lines.append(nfet(f"xpd_{tag}", f"g_{tag}", low, "VSS", PULL_W, LOGIC_L))
    lines.append("")

    lines.append("* WIRE ESTIMATES")
    lines.append("cw_vbn vbn VSS 100f  $ wire estimate, gate line along the sink row")
    for tag, _, _, _, enable in SEGMENTS:
        if enable is not None:
            lines.append(f"cw_{tag} g_{tag} VSS 20f  $ wire estimate")
    lines += [".ends", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    (HERE / "ota.sp").write_text(ota())
    (HERE / "ota_tail.sp").write_text(ota_tail())
