# ------------------------------------------------------------------------------
# net_wiring.py    Extracted wiring of each net against its budget
# ------------------------------------------------------------------------------

import argparse
import sys

# wiring budget of the drawn detector (architecture, section 3), fF
BUDGET = {
    "ref": 2.5, "up": 2.5, "up_long": 2.5,
    "up_sharp": 1.5, "up_long_b": 1.5, "lead_raw": 1.5,
    "ref_n": 1.0, "up_pc": 1.0, "up_b": 1.0,
    "clear_pulse": 3.0,
}
OTHERS = 0.8
TWIN_WORDS = {"up": "dn", "dn": "up", "ref": "fb", "fb": "ref", "lead": "lag", "lag": "lead"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class InputError(Exception):
    pass


def twin(net):
    first, _, rest = net.partition("_")
    return "_".join(filter(None, [TWIN_WORDS.get(first, first), rest]))


def budget(net):
    return BUDGET.get(net, BUDGET.get(twin(net), OTHERS))


def spice_value(text):
    lower = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            number, scale = lower[: -len(suffix)], SCALE[suffix]
            break
    else:
        number, scale = lower, 1.0
    try:
        return float(number) * scale
    except ValueError:
        raise InputError(f"'{text}' is not a capacitance") from None


def read_wiring(path):
    """Wiring of each net in fF, summed over every capacitor touching it.
    Only C elements count: device junction and gate capacitance stays in the
    transistor models. Nets of placed kit cells (flattened as x<instance>_<node>)
    and the supplies are left out."""
    try:
        text = open(path).read()
    except OSError as error:
        raise InputError(str(error)) from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    wiring = {}
    count = 0
    for number, line in lines:
        fields = line.split("$")[0].split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise InputError(f"line {number}: capacitor without two nets and a value")
        try:
            value = spice_value(fields[3]) * 1e15
        except InputError as error:
            raise InputError(f"line {number}: {error}") from None
        count += 1
        for net in {fields[1], fields[2]}:
            wiring[net] = wiring.get(net, 0.0) + value
    if count == 0:
        raise InputError("no capacitors, so not an extracted netlist")
    return {net: value for net, value in wiring.items()
            if net.lower() not in SUPPLIES and not net.lower().startswith("x")}


def main():
    parser = argparse.ArgumentParser(description="Extracted wiring of each net against its budget")
    parser.add_argument("netlist", help="flat extracted netlist, Magic capacitance only")
    args = parser.parse_args()
    try:
        wiring = read_wiring(args.netlist)
    except InputError as error:
        print(f"net_wiring.py: {args.netlist}: {error}", file=sys.stderr)
        return 2

    print(f"{'net':<20} {'fF':>7} {'budget':>7}  {'twin':<20} {'fF':>7}  result")
    over = []
    for net in sorted(wiring):
        partner = twin(net)
        partner_text = f"{partner:<20} {wiring[partner]:7.2f}" if partner != net and partner in wiring \
            else f"{'-':<20} {'-':>7}"
        result = "over" if wiring[net] > budget(net) else "ok"
        if result == "over":
            over.append(net)
        print(f"{net:<20} {wiring[net]:7.2f} {budget(net):7.2f}  {partner_text}  {result}")
    worst = max(wiring, key=lambda net: (wiring[net] / budget(net), net))
    print(f"{len(over)} of {len(wiring)} nets over budget, worst {worst} "
          f"{wiring[worst]:.2f} fF against {budget(worst):.2f} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
