#!/usr/bin/env python3
"""Area of each block from its devices, with a halo calibrated on the drawn blocks."""

import argparse
import csv
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# cell areas from signoff's LVS of the extracted layout, `signoff run signoff/pump.toml --only lvs`
# at commit 79a549b (signoff run of signoff/pump.toml)
DRAWN_UM2 = {"charge_pump": 3056.6, "cp_bias": 3987.7}

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_03v3_nvt",
}
RESISTOR = re.compile(r"sky130_fd_pr__res_(?:x?high|generic)_po_(\d+)p(\d+)$")
DIFFUSION_RESISTORS = {"sky130_fd_pr__res_generic_nd"}
MIM_LAYERS = {"sky130_fd_pr__cap_mim_m3_1": "m3", "sky130_fd_pr__cap_mim_m3_2": "m4"}
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
HALO_SEARCH_UM = (0.0, 20.0)


class AreaError(ValueError):
    """A netlist, LEF or model line that the estimate cannot read."""


@dataclass(frozen=True)
class Device:
    kind: str
    where: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    strip: float = 0.0
    count: float = 1.0
    layer: str = ""

    def active_um2(self):
        """Diffusion rectangle of a transistor, body of a resistor, plate of a capacitor, cell of a kit cell."""
        if self.kind == "mos":
            return self.count * self.width / self.fingers * self.run()
        return self.count * self.width * self.length

    def run(self):
        # gates and source/drain strips side by side along the channel
        return self.fingers * self.length + (self.fingers + 1) * self.strip

    def footprint_um2(self, halo):
        if self.kind == "mos":
            return self.count * (self.width / self.fingers + 2 * halo) * (self.run() + 2 * halo)
        if self.kind == "resistor":
            return self.count * (self.width + 2 * halo) * (self.length + 2 * halo)
        return self.active_um2()


@dataclass
class Subcircuit:
    name: str
    instances: list


def number(text, where):
    if not NUMBER.match(text):
        raise AreaError(f"{where}: {text!r} is not a plain number")
    return float(text)


def logical_lines(path):
    """(line number, text) of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for index, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{index}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((index, text))
    return lines


def read_subcircuits(paths):
    """Every subcircuit in the files, each with its instances as (model, parameters, where)."""
    subcircuits = {}
    for path in paths:
        current = None
        for index, text in logical_lines(path):
            where = f"{path}:{index}"
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise AreaError(f"{where}: .subckt with no name")
                current = Subcircuit(words[1], [])
                continue
            if keyword == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends with no .subckt")
                subcircuits[current.name] = current
                current = None
                continue
            if current is None:
                raise AreaError(f"{where}: {text!r} outside a subcircuit")
            if keyword.startswith("c") and len(words) == 4 and "=" not in text:
                continue  # estimated wire load, no device
            if not keyword.startswith("x"):
                raise AreaError(f"{where}: {text!r} is neither a kit device nor a wire load")
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise AreaError(f"{where}: instance with no nodes or no model")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = number(value, where)
            current.instances.append((names[-1], parameters, where))
        if current is not None:
            raise AreaError(f"{path}: {current.name} has no .ends")
    return subcircuits


def read_lef_sizes(path):
    """Width and height in um of every MACRO in a LEF file."""
    sizes = {}
    macro = None
    for index, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1] if len(words) > 1 else None
        elif words[0] == "SIZE" and macro is not None:
            if len(words) < 4 or words[2] != "BY":
                raise AreaError(f"{path}:{index}: SIZE line {line.strip()!r}")
            sizes[macro] = (number(words[1], f"{path}:{index}"), number(words[3], f"{path}:{index}"))
            macro = None
    if not sizes:
        raise AreaError(f"{path}: no MACRO with a SIZE")
    return sizes


def read_mim_density(path):
    """Area (F/um2) and perimeter (F/um) capacitance of the MIM capacitor from a kit corner file."""
    text = Path(path).read_text()
    values = {}
    for name in ("camimc", "cpmimc"):
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise AreaError(f"{path}: no {name}")
        values[name] = number(found.group(1), path)
    return values["camimc"], values["cpmimc"]


def devices(name, subcircuits, lef_sizes, stack=()):
    """Every device under a subcircuit, its own subcircuits expanded."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    if name in stack:
        raise AreaError(f"{name} instantiates itself")
    found = []
    for model, parameters, where in subcircuits[name].instances:
        count = parameters.get("m", 1.0) * parameters.get("mf", 1.0)

        def need(*keys):
            missing = [key for key in keys if key not in parameters]
            if missing:
                raise AreaError(f"{where}: {model} without {', '.join(missing)}")
            values = [parameters[key] for key in keys]
            if any(value <= 0 for value in values):
                raise AreaError(f"{where}: {model} with a size that is not positive")
            return values

        if model in MOS_MODELS:
            width, length, drain, source = need("w", "l", "ad", "as")
            fingers = parameters.get("nf", 1.0)
            if fingers < 1 or fingers != int(fingers):
                raise AreaError(f"{where}: nf={fingers:g}")
            # the netlists give every finger its own strip, ad = as = strip x w
            found.append(Device("mos", where, width, length, int(fingers), (drain + source) / (2 * width), count))
        elif RESISTOR.match(model):
            body = RESISTOR.match(model)
            (length,) = need("l")
            width = parameters.get("w", float(f"{body.group(1)}.{body.group(2)}"))
            found.append(Device("resistor", where, width, length, count=count))
        elif model in DIFFUSION_RESISTORS:
            width, length = need("w", "l")
            found.append(Device("resistor", where, width, length, count=count))
        elif model in MIM_LAYERS:
            width, length = need("w", "l")
            found.append(Device("mim", where, width, length, count=count, layer=MIM_LAYERS[model]))
        elif model.startswith(KIT_CELL_PREFIX):
            if model not in lef_sizes:
                raise AreaError(f"{where}: {model} has no SIZE in the LEF")
            width, height = lef_sizes[model]
            found.append(Device("kit", where, width, height, count=count))
        elif model in subcircuits:
            if parameters:
                raise AreaError(f"{where}: parameters on subcircuit {model}")
            found.extend(devices(model, subcircuits, lef_sizes, stack + (name,)))
        else:
            raise AreaError(f"{where}: unknown device {model}")
    return found


def mim_um2(found):
    """Plate footprint of a block's MIM capacitors; the second MIM layer is stacked over the first, so
    a block takes the larger of the two."""
    layers = {"m3": 0.0, "m4": 0.0}
    for device in found:
        if device.kind == "mim":
            layers[device.layer] += device.active_um2()
    return max(layers.values())


def mim_capacitance(found, density):
    area_f, perimeter_f = density
    return sum(device.count * (area_f * device.width * device.length + perimeter_f * 2 * (device.width + device.length))
               for device in found if device.kind == "mim")


def area_um2(found, halo):
    return sum(device.footprint_um2(halo) for device in found if device.kind != "mim") + mim_um2(found)


def overhead(found, halo):
    """Footprint of a block's transistors and resistors over their bare diffusion and bodies."""
    grown = [device for device in found if device.kind in ("mos", "resistor")]
    bare = sum(device.active_um2() for device in grown)
    return sum(device.footprint_um2(halo) for device in grown) / bare if bare else None


def calibrate(blocks, drawn):
    """Halo in um around every transistor's diffusion and every resistor's body that makes the drawn
    blocks' estimates add up to their measured total."""
    if not drawn:
        raise AreaError("no drawn block to calibrate on")

    def excess(halo):
        return sum(area_um2(blocks[name], halo) for name in drawn) - sum(drawn.values())

    low, high = HALO_SEARCH_UM
    if excess(low) > 0 or excess(high) < 0:
        raise AreaError(f"no halo between {low} and {high} um fits the drawn blocks")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


def leaf_counts(top, subcircuits, leaves):
    """How many times each leaf block is placed under top."""
    counts = dict.fromkeys(leaves, 0)

    def walk(name, times):
        for model, _, _ in subcircuits[name].instances:
            if model in counts:
                counts[model] += times
            elif model in subcircuits:
                walk(model, times)

    if top not in subcircuits:
        raise AreaError(f"no subcircuit {top}")
    walk(top, 1)
    return counts


def estimate(names, subcircuits, lef_sizes, density, drawn, top="pll"):
    blocks = {name: devices(name, subcircuits, lef_sizes) for name in names}
    halo = calibrate(blocks, drawn)
    counts = leaf_counts(top, subcircuits, names)
    rows = []
    for name in names:
        found = blocks[name]

        def total(kind):
            return sum(device.active_um2() for device in found if device.kind == kind)

        rows.append({
            "block": name,
            "placed": counts[name],
            "transistors": sum(device.kind == "mos" for device in found),
            "resistors": sum(device.kind == "resistor" for device in found),
            "mim_capacitors": sum(device.kind == "mim" for device in found),
            "kit_cells": sum(device.kind == "kit" for device in found),
            "active_um2": total("mos"),
            "resistor_um2": total("resistor"),
            "mim_um2": mim_um2(found),
            "mim_pf": mim_capacitance(found, density) * 1e12,
            "kit_cell_um2": total("kit"),
            "overhead": overhead(found, halo),
            "estimate_um2": area_um2(found, halo),
            "measured_um2": drawn.get(name),
        })
    return halo, rows


def total_um2(rows):
    """The IP's block area: measured for drawn blocks, estimated for the rest, times placements."""
    return sum(row["placed"] * (row["measured_um2"] if row["measured_um2"] is not None else row["estimate_um2"])
               for row in rows)


COLUMNS = ["block", "placed", "transistors", "resistors", "mim_capacitors", "kit_cells", "active_um2",
           "resistor_um2", "mim_um2", "mim_pf", "kit_cell_um2", "overhead", "estimate_um2", "measured_um2"]


def cell(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.1f}" if abs(value) >= 10 else f"{value:.3g}"
    return str(value)


def write_csv(path, halo, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/area_estimate.py (make area) from spice/*.spice, the kit's LEF and MIM "
                     f"density: every transistor's diffusion and resistor's body grown by a {halo:.3f} um halo on each "
                     f"side (calibrated on the drawn blocks) + MIM plate footprint + kit cell size; areas in um2, overhead is "
                     f"the grown transistors and resistors over their bare area\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([cell(row[column]) for column in COLUMNS])
        writer.writerow(["total"] + [""] * (len(COLUMNS) - 3) + [f"{total_um2(rows):.0f}", ""])


def print_table(halo, rows):
    print(f"halo around every transistor and resistor: {halo:.3f} um, calibrated on the drawn blocks together")
    print(f"{'block':14} {'placed':>6} {'devices':>7} {'active':>9} {'resistor':>9} {'mim':>9} {'mim pF':>8} "
          f"{'kit':>7} {'overhead':>8} {'estimate':>10} {'measured':>10} {'ratio':>6}")
    for row in rows:
        count = row["transistors"] + row["resistors"] + row["mim_capacitors"] + row["kit_cells"]
        measured = ratio = "-"
        if row["measured_um2"] is not None:
            measured = f"{row['measured_um2']:.1f}"
            ratio = f"{row['estimate_um2'] / row['measured_um2']:.2f}"
        print(f"{row['block']:14} {row['placed']:6d} {count:7d} {row['active_um2']:9.1f} "
              f"{row['resistor_um2']:9.1f} {row['mim_um2']:9.1f} {row['mim_pf']:8.2f} {row['kit_cell_um2']:7.1f} "
              f"{row['overhead'] or 0:8.2f} {row['estimate_um2']:10.1f} {measured:>10} {ratio:>6}")
    print(f"total, placements included, drawn blocks as measured: {total_um2(rows):.0f} um2")


def main(argv=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=ROOT / "signoff/hatchring.toml", type=Path)
    parser.add_argument("--lef", default=kit / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", type=Path)
    parser.add_argument("--mim", default=kit / "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice",
                        type=Path)
    parser.add_argument("--csv", default=ROOT / "doc/area.csv", type=Path)
    arguments = parser.parse_args(argv)

    with open(arguments.config, "rb") as handle:
        library = tomllib.load(handle)["library"]
    names = library["cells"]
    paths = [ROOT / library["schematic"].format(cell=name) for name in names]
    paths += [ROOT / "spice/ring.spice", ROOT / "spice/pll.spice"]
    subcircuits = read_subcircuits(paths)
    halo, rows = estimate(names, subcircuits, read_lef_sizes(arguments.lef), read_mim_density(arguments.mim),
                          DRAWN_UM2)
    print_table(halo, rows)
    write_csv(arguments.csv, halo, rows)


if __name__ == "__main__":
    try:
        main()
    except (AreaError, OSError, KeyError) as error:
        sys.exit(f"area_estimate: {error}")
