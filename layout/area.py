#!/usr/bin/env python3
# Area estimate of the whole macro from its blocks' devices. Passives (MIM, resistors, bipolars) are
# taken at 1.3 times their own footprint; transistors and kit cells at the factor the drawn line needed
# Usage: python3 layout/area.py LINE_AREA_UM2
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["bias", "vreg", "refbuf", "coarse_dac", "replica", "pfd", "cp", "loopfilter", "sampler", "div4"]
LINE = ["vcdl"]
KIT_CELLS = {"inv_1": 1.38 * 2.72, "inv_2": 1.38 * 2.72, "inv_8": 4.14 * 2.72, "nor2_1": 1.38 * 2.72,
             "dfxtp_1": 7.36 * 2.72}


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def footprint(line):
    # one device with its guard ring, in um2; the MOS and MIM terms fit the line's Magic-drawn devices
    words = line.split()
    model = next((word for word in words if word.startswith("sky130_f")), None)
    if model is None:
        return None
    size = {key: number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
    w, l, nf = size.get("w", 0), size.get("l", 0), size.get("nf", 1)
    if "fet" in model:
        well = 0.72 if "pfet" in model else 0.0
        return (nf * (l + 0.29) + 1.9 + well) * (w / nf + 1.7 + well), 0.0
    if "res_" in model:
        return 0.0, (w + 1.3) * (l + 3.5)
    if "cap_mim" in model:
        return 0.0, (w + 1.86) * (l + 0.4)
    if "pnp" in model:
        return 0.0, 6.44 * 6.44
    if model.startswith("sky130_fd_sc_hd__"):
        return KIT_CELLS[model.split("__")[1]], 0.0
    raise ValueError(f"no footprint for {model}")


def subcircuits(names):
    # every .subckt in the blocks' files, with its devices and its instances of other subcircuits
    bodies = {}
    for name in names:
        current = None
        path = os.path.join(ROOT, "analog", f"{name}.spice")
        text = open(path).read().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                current = line.split()[1]
                bodies[current] = []
            elif line.lower().startswith(".ends"):
                current = None
            elif current and line and line[0] in "xX":
                bodies[current].append(line)
    return bodies


def area(name, bodies, memo):
    # transistor and passive footprints of one subcircuit, its children included
    if name in memo:
        return memo[name]
    active = passive = 0.0
    for line in bodies[name]:
        device = footprint(line)
        if device is None:
            words = [word for word in line.split() if "=" not in word]
            device = area(words[-1], bodies, memo)
        active += device[0]
        passive += device[1]
    memo[name] = (active, passive)
    return active, passive


def main():
    line_area = float(sys.argv[1])
    bodies = subcircuits(BLOCKS + LINE + ["delay_cell", "outbuf", "outbuf_bias"])
    memo = {}
    active, passive = area("vcdl", bodies, memo)
    factor = (line_area - 1.3 * passive) / active
    print(f"| block | transistors (um2) | passives (um2) | estimate (um2) |")
    print(f"|---|---|---|---|")
    print(f"| vcdl (drawn) | {active:.0f} | {passive:.0f} | {line_area:.0f} |")
    total = line_area
    for block in BLOCKS:
        active, passive = area(block, bodies, memo)
        estimate = factor * active + 1.3 * passive
        print(f"| {block} | {active:.0f} | {passive:.0f} | {estimate:.0f} |")
        total += estimate
    print(f"| macro, estimate | | | {total:.0f} |")
    print(f"transistor factor of the drawn line: {factor:.2f}")


if __name__ == "__main__":
    main()
