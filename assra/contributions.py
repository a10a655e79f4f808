"""Shares of the mismatch spread by device group: copies of the cells and a configuration per group.

`python3 -m assra.contributions setup` writes, for each group, copies of the schematic cells and of
the two extracted blocks in which every kit device outside the group has mm_ok=0 (the kit's switch
that leaves a device at its nominal values), a copy of signoff/common/macro.toml that points at
them and a copy of signoff/assra.toml that includes it, under build/mismatch/GROUP. `make
contributions` then runs the trim bench, which sweeps each trimmed die over temperature, on 10
samples of each, and `python3 -m assra.contributions table` summarises the runs.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy

from .extraction import logical_lines

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "assra.toml"
MACRO = ROOT / "signoff" / "common" / "macro.toml"
OUT = ROOT / "build" / "mismatch"
CELLS = ["prereference", "bandgap_core", "error_amp", "trim_ladder", "handover", "buffer"]
EXTRACTED = {"bandgap_core": ROOT / "build" / "netlist" / "bandgap_core.spice",
             "error_amp": ROOT / "build" / "extracted" / "error_amp.spice"}
# The kit's devices that draw mismatch and take mm_ok
MISMATCH_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
                   "rhigh", "rppd", "rsil", "npn13g2", "cap_cmim"}


def _length(params):
    match = re.search(r"\bl=([0-9.]+)(m|u)\b", params)
    if not match:
        return None
    return float(match.group(1)) * (1000 if match.group(2) == "m" else 1)


def amp_pair(model, nets, params):
    # the input pair's gates are the amplifier's inputs
    return model == "sg13_hv_pmos" and nets[1].upper() in ("INP", "INN")


def amp_mirror(model, nets, params):
    # the 30 um mirror devices and their 1838 um source resistors (drawn as 8 units)
    length = _length(params)
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return length == 30
    return model == "rhigh" and length is not None and (200 < length < 250 or length == 1838)


GROUPS = {
    "npn": ("npn array, Q1 and Q8", lambda cell, model, nets, params: cell == "bandgap_core" and model == "npn13g2"),
    "core_resistors": ("R1 and R2", lambda cell, model, nets, params: cell == "bandgap_core" and model == "rhigh"),
    "core_sources": ("core PMOS sources", lambda cell, model, nets, params: cell == "bandgap_core" and model == "sg13_hv_pmos"),
    "amp_pair": ("amplifier input pair", lambda cell, model, nets, params: cell == "error_amp" and amp_pair(model, nets, params)),
    "amp_mirrors": ("amplifier mirrors and their source resistors",
                    lambda cell, model, nets, params: cell == "error_amp" and amp_mirror(model, nets, params)),
    "ladder": ("trim ladder", lambda cell, model, nets, params: cell == "trim_ladder"),
    "buffer": ("buffer", lambda cell, model, nets, params: cell == "buffer"),
}


def _in_other_group(cell, model, nets, params):
    return any(test(cell, model, nets, params) for group, (_, test) in GROUPS.items() if group != "rest")


GROUPS["rest"] = ("the rest: pre-reference, handover, amplifier's second stage and bias",
                  lambda cell, model, nets, params: not _in_other_group(cell, model, nets, params))


class ContributionError(RuntimeError):
    """A file to copy is missing or has changed shape."""


def device(line):
    """(model, nets, params) of a kit device that draws mismatch, else None."""
    body = line.split("$", 1)[0].split(";", 1)[0]
    words = body.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    for position, word in enumerate(words[1:], 1):
        if "=" in word:
            return None
        if word.lower() in MISMATCH_MODELS:
            return word.lower(), words[1:position], " ".join(words[position + 1:])
    return None


def frozen_copy(text, cell, group):
    """text with mm_ok=0 on every device of cell outside group; the count of devices kept drawing."""
    lines, kept = [], 0
    test = GROUPS[group][1]
    for line in text.splitlines():
        found = device(line)
        if found and not test(cell, *found):
            comment = ""
            if "$" in line:
                line, comment = line.split("$", 1)
                comment = " $" + comment
            line = line.rstrip() + " mm_ok=0" + comment
        elif found:
            kept += 1
        lines.append(line)
    return "\n".join(lines) + "\n", kept


def _replace_once(text, old, new, name):
    if text.count(old) != 1:
        raise ContributionError(f"{name} no longer has exactly one '{old}'")
    return text.replace(old, new)


def setup(out=OUT):
    """Writes every group's copies and configuration; returns {group: devices that draw}."""
    config, macro = CONFIG.read_text(), MACRO.read_text()
    counts = {}
    for group in GROUPS:
        folder = out / group
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        (folder / "netlist").mkdir(parents=True, exist_ok=True)
        kept = 0
        # signoff reads every cell's schematic, and simulates the extracted netlist where there is one
        for cell in CELLS:
            text, count = frozen_copy((ROOT / "cells" / f"{cell}.spice").read_text(), cell, group)
            (folder / "cells" / f"{cell}.spice").write_text(text)
            kept += 0 if cell in EXTRACTED else count
        for cell, path in EXTRACTED.items():
            if not path.exists():
                raise ContributionError(f"{path} is missing: run make extracted and signoff extract of error_amp")
            text, count = frozen_copy("\n".join(logical_lines(path.read_text())) + "\n", cell, group)
            (folder / "netlist" / f"{cell}.spice").write_text(text)
            kept += count
        if kept == 0:
            raise ContributionError(f"group {group} matches no device")
        relative = folder.relative_to(ROOT)
        name = "signoff/common/macro.toml"
        text = _replace_once(macro, 'schematic = "cells/{cell}.spice"', f'schematic = "{relative}/cells/{{cell}}.spice"', name)
        text = _replace_once(text, 'extracted = "build/netlist/{cell}.spice"', f'extracted = "{relative}/netlist/{{cell}}.spice"', name)
        text = _replace_once(text, 'name = "error_amp"\nlayout = "build/gds/{cell}.gds"\n',
                             f'name = "error_amp"\nlayout = "build/gds/{{cell}}.gds"\nextracted = "{relative}/netlist/{{cell}}.spice"\n', name)
        header = (f"# Written by python3 -m assra.contributions from signoff/common/macro.toml: mismatch of the group "
                  f"'{group}' alone ({GROUPS[group][0]}), {kept} devices drawing.\n")
        (folder / "macro.toml").write_text(header + text)
        text = _replace_once(config, '"signoff/common/macro.toml"', f'"{relative}/macro.toml"', "signoff/assra.toml")
        header = f"# Written by python3 -m assra.contributions from signoff/assra.toml, with the cells of {relative}/macro.toml.\n"
        (out / f"{group}.toml").write_text(header + text)
        counts[group] = kept
    return counts


FIGURES = ["code", "pretrim_mv", "tc_ppm", "vref_0_mv", "vref_70_mv"]


def figures(log):
    found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ContributionError(f"{log} lacks {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def summary(runs):
    """{figure: values over the samples} of one group's run folder (…/spec/trim)."""
    samples = sorted(runs.glob("tt_sample_*"))
    if not samples:
        raise ContributionError(f"no samples in {runs}")
    rows = [figures(path / "command.log") for path in samples]
    table = {name: numpy.array([row[name] for row in rows]) for name in FIGURES}
    table["slope_uv_c"] = (table["vref_70_mv"] - table["vref_0_mv"]) / 70 * 1e3
    return table


def table(out=OUT, groups=None):
    lines = [f"{'group':16} {'n':>3} {'pretrim sigma mV':>17} {'slope sigma uV/C':>17} "
             f"{'tc mean':>8} {'tc sigma':>9} {'tc worst':>9}"]
    for group in groups or list(GROUPS) + ["all"]:
        values = summary(out / group / "run" / "spec" / "trim")
        lines.append(f"{group:16} {len(values['tc_ppm']):3d} {values['pretrim_mv'].std(ddof=1):17.2f} "
                     f"{values['slope_uv_c'].std(ddof=1):17.2f} {values['tc_ppm'].mean():8.1f} "
                     f"{values['tc_ppm'].std(ddof=1):9.1f} {values['tc_ppm'].max():9.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["setup", "table", "groups"])
    args = parser.parse_args(argv)
    try:
        if args.action == "setup":
            for group, count in setup().items():
                print(f"{group}: {count} devices drawing")
        elif args.action == "groups":
            print(" ".join(GROUPS))
        else:
            print(table())
    except (OSError, ContributionError) as problem:
        print(problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
