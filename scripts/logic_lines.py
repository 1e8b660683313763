#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_lines.py    Model parameter sets of the logic bench
# ------------------------------------------------------------------------------
"""Lines for the logic bench, each made from the corner's model parameters."""

import argparse
import ast
import re
import sys
from pathlib import Path

ARRAYS = ("RECEIVER_NS", "SELECT_NS", "BUFFER_NS", "DIVIDER_NS", "TREE_NS", "TAP_NS", "FINE_NS")
SCALARS = ("DETECTOR_NS", "LEAD_SIDE_NS", "LAG_SIDE_NS", "OFFSET_NS")
PATH_DELAYS = ("RECEIVER_NS", "SELECT_NS", "BUFFER_NS", "DIVIDER_NS", "TREE_NS", "TAP_NS", "FINE_NS")

FAST_SCALE = 0.85
TOP_COARSE_PS = 45.0
NARROW_SIDE_NS = 0.0015
UNLEARNABLE_K = 36.0

# Corner lines from the tt parameters. Scale is the ratio of the mean coarse
# step, k the fine codes in it, and swing moves every cold and hot row about
# its nominal so that the loop delay changes over 40 C by about as much as the
# model bench found (21 ps at ss, 58 ps at ff, against 40 ps at tt). The
# detector sides and offset are the model bench's at ss_n40C_1v71 and
# ff_125C_1v89 (schematic).
CORNERS = {
    "ss": {"scale": 1.288, "swing": 0.40, "k": 27.2, "side_ns": 0.0080, "offset_ns": -0.0079},
    "ff": {"scale": 0.847, "swing": 1.68, "k": 23.9, "side_ns": 0.0016, "offset_ns": -0.0024},
}
SS_K = (29.0, 30.0, 31.0)


class LineError(Exception):
    """A parameter include that cannot be read as the model reads it."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_include(text):
    """The defines of a model parameter include, with the arrays as lists."""
    joined = re.sub(r"\\\n", " ", text)
    defines = {}
    for line in joined.splitlines():
        match = re.match(r"\s*`define\s+MODEL_(\w+)\s+(.*\S)\s*$", line)
        if match:
            defines[match.group(1)] = match.group(2)
    missing = [name for name in ("CORNER", "DIVIDER_EDGE") + ARRAYS + SCALARS if name not in defines]
    if missing:
        raise LineError("missing defines: " + ", ".join(missing))

    parameters = {"CORNER": defines["CORNER"].strip('"'), "DIVIDER_EDGE": defines["DIVIDER_EDGE"]}
    for name in ARRAYS + SCALARS:
        literal = defines[name].replace("'{", "[").replace("}", "]")
        try:
            value = ast.literal_eval(literal)
        except (ValueError, SyntaxError) as error:
            raise LineError(f"MODEL_{name}: unparsed value '{defines[name][:40]}'") from error
        parameters[name] = value
    check_shapes(parameters)
    return parameters


def check_shapes(parameters):
    for name in ("RECEIVER_NS", "SELECT_NS", "BUFFER_NS", "DIVIDER_NS", "TREE_NS"):
        if not (isinstance(parameters[name], list) and len(parameters[name]) == 3):
            raise LineError(f"MODEL_{name} is not a triple")
    for name, length in (("TAP_NS", 64), ("FINE_NS", 33)):
        rows = parameters[name]
        if len(rows) != 3 or any(len(row) != length for row in rows):
            raise LineError(f"MODEL_{name} is not three rows of {length}")
    for name in SCALARS:
        if not isinstance(parameters[name], (int, float)):
            raise LineError(f"MODEL_{name} is not a number")


# ------------------------------------------------------------------------------
# Transformations
# ------------------------------------------------------------------------------

def scaled(value, factor):
    if isinstance(value, list):
        return [scaled(item, factor) for item in value]
    return value * factor


def mean_k(parameters):
    """Fine codes in one mean coarse step at the corner's temperature."""
    taps = parameters["TAP_NS"][1]
    coarse_step = (taps[63] - taps[0]) / 63
    return 32 * coarse_step / parameters["FINE_NS"][1][32]


def fine_for_k(parameters, k_target):
    line = dict(parameters)
    line["FINE_NS"] = scaled(parameters["FINE_NS"], mean_k(parameters) / k_target)
    return line


def fast(parameters):
    line = dict(parameters)
    for name in PATH_DELAYS:
        line[name] = scaled(parameters[name], FAST_SCALE)
    return line


def narrow(parameters):
    line = fast(parameters)
    line["LEAD_SIDE_NS"] = NARROW_SIDE_NS
    line["LAG_SIDE_NS"] = NARROW_SIDE_NS
    return line


def swung(value, factor):
    """A cold, nominal, hot triple with both sides moved from nominal by the factor."""
    cold, nominal, hot = value
    if isinstance(nominal, list):
        return [[n + (c - n) * factor for c, n in zip(cold, nominal)], list(nominal),
                [n + (h - n) * factor for h, n in zip(hot, nominal)]]
    return [nominal + (cold - nominal) * factor, nominal, nominal + (hot - nominal) * factor]


def corner(parameters, name, k_target=None):
    settings = CORNERS[name]
    line = dict(parameters)
    for key in PATH_DELAYS:
        line[key] = swung(scaled(parameters[key], settings["scale"]), settings["swing"])
    line = fine_for_k(line, k_target or settings["k"])
    line["LEAD_SIDE_NS"] = settings["side_ns"]
    line["LAG_SIDE_NS"] = settings["side_ns"]
    line["OFFSET_NS"] = settings["offset_ns"]
    return line


def narrow_k28(parameters):
    line = fine_for_k(parameters, 28.0)
    line["LEAD_SIDE_NS"] = NARROW_SIDE_NS
    line["LAG_SIDE_NS"] = NARROW_SIDE_NS
    return line


def short_coarse(parameters):
    """Tap steps and fine curve scaled alike, so K is kept."""
    taps = parameters["TAP_NS"][1]
    factor = TOP_COARSE_PS / 1000 / ((taps[63] - taps[0]) / 63)
    line = dict(parameters)
    line["TAP_NS"] = [[row[0] + (delay - row[0]) * factor for delay in row]
                      for row in parameters["TAP_NS"]]
    line["FINE_NS"] = scaled(parameters["FINE_NS"], factor)
    return line


LINES = {
    "fast":   (fast, f"every delay of the line, divider and tree times {FAST_SCALE}"),
    "narrow": (narrow, f"as fast, with both detector sides at {NARROW_SIDE_NS * 1000:.1f} ps"),
    "k28":    (lambda p: fine_for_k(p, 28.0), "fine curve scaled to 28 codes in a mean coarse step"),
    "k40":    (lambda p: fine_for_k(p, 40.0), "fine curve scaled to 40 codes in a mean coarse step"),
    "k10":    (lambda p: fine_for_k(p, 10.0), "fine curve scaled to 10 codes in a mean coarse step"),
    "top":    (short_coarse, f"tap steps and fine curve scaled to a {TOP_COARSE_PS:.0f} ps mean "
                             "coarse step"),
    "k28_narrow": (narrow_k28, f"as k28, with both detector sides at {NARROW_SIDE_NS * 1000:.1f} ps"),
    "k36":    (lambda p: fine_for_k(p, UNLEARNABLE_K),
               f"fine curve scaled to {UNLEARNABLE_K:.0f} codes in a mean coarse step"),
    "ss_corner": (dict, "the source's own parameters, unchanged"),
}

for _name, _settings in CORNERS.items():
    LINES[_name] = (lambda p, n=_name: corner(p, n),
                    f"{_name}-like: every delay times {_settings['scale']}, its change over 40 C "
                    f"times {_settings['swing']}, K {_settings['k']}, detector sides "
                    f"{_settings['side_ns'] * 1000:.1f} ps, offset {_settings['offset_ns'] * 1000:.1f} ps")
for _k in SS_K:
    LINES[f"ss_k{_k:.0f}"] = (lambda p, k=_k: corner(p, "ss", k), f"as ss, with K {_k:.0f}")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def sv_list(values):
    if isinstance(values[0], list):
        return "'{ \\\n" + ", \\\n".join("  " + sv_list(row) for row in values) + " }"
    return "'{" + ", ".join(f"{value:.6f}" for value in values) + "}"


def write_include(path, name, parameters, source):
    transform, description = LINES[name]
    line = transform(parameters)
    rows = [
        "// " + "-" * 78,
        "// model_params.svh    Logic bench line " + name,
        "// " + "-" * 78,
        f"// Made by scripts/logic_lines.py from {source} ({parameters['CORNER']}):",
        f"// {description}.",
        "",
        f"`define MODEL_CORNER        \"{parameters['CORNER']} {name}\"",
    ]
    for key in ("RECEIVER_NS", "SELECT_NS", "BUFFER_NS", "DIVIDER_NS"):
        rows.append(f"`define MODEL_{key:<14}{sv_list(line[key])}")
    rows.append(f"`define MODEL_DIVIDER_EDGE  {line['DIVIDER_EDGE']}")
    rows.append(f"`define MODEL_TREE_NS       {sv_list(line['TREE_NS'])}")
    for key in SCALARS:
        rows.append(f"`define MODEL_{key:<14}{line[key]:.6f}")
    rows += ["", f"`define MODEL_TAP_NS {sv_list(line['TAP_NS'])}", "",
             f"`define MODEL_FINE_NS {sv_list(line['FINE_NS'])}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows))
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="the corner's model_params.svh")
    parser.add_argument("folder", help="one folder a line is written under")
    parser.add_argument("names", nargs="+", choices=sorted(LINES))
    arguments = parser.parse_args(argv)
    try:
        parameters = read_include(Path(arguments.source).read_text())
    except (OSError, LineError) as error:
        print(f"logic_lines: {error}", file=sys.stderr)
        return 1
    for name in arguments.names:
        write_include(Path(arguments.folder) / name / "model_params.svh", name, parameters,
                      Path(arguments.source).name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
