# ============================================================================
# orpin_dac.py  Types out the DAC netlist spice/orpin_dac.spice
# ============================================================================

import pathlib
import sys

NETLIST = pathlib.Path(__file__).resolve().parent.parent / "spice" / "orpin_dac.spice"

RULE = "* " + "=" * 76
SECTION = "* " + "-" * 76

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET_LV = "sky130_fd_pr__nfet_01v8"
PFET_LV = "sky130_fd_pr__pfet_01v8"

BITS = 6
SOURCE_UNITS = 32


def number(value):
    """Shortest plain form of a size in um."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text


def device(name, drain, gate, source, body, model, width, length, comment):
    """One MOS line with junction areas and perimeters for a single finger
    of 0.5 um diffusion."""
    area = number(width * 0.5)
    perimeter = number(2 * width + 1)
    sizes = (f"w={number(width)} l={number(length)} nf=1 ad={area} as={area} "
             f"pd={perimeter} ps={perimeter}")
    return (f"{name:<9} {drain:<8} {gate:<8} {source:<8} {body:<5} {model} "
            f"{sizes} $ {comment}")


def section(title):
    return ["", SECTION, f"* {title}", SECTION]


def inverters():
    lines = section("Code inverters")
    for bit in reversed(range(BITS)):
        lines.append(device(f"xinvn{bit}", f"db{bit}", f"d{bit}", "vss", "vss",
                            NFET_LV, 0.42, 0.15, "minimum"))
        lines.append(device(f"xinvp{bit}", f"db{bit}", f"d{bit}", "vddl", "vddl",
                            PFET_LV, 0.84, 0.15, "twice xinvn"))
    return lines


def sinks():
    lines = section("Binary sinks")
    lines += [
        "* A unit is two devices in series, 120 um^2 of gate in all, so that the",
        "* 31-to-32 carry stays within 0.06 uA at 3 sigma.",
    ]
    unit = 1
    for bit in range(BITS):
        count = 2 ** bit
        lines += ["", f"* bit {bit}, {count} unit{'s' if count > 1 else ''}"]
        for _ in range(count):
            lines.append(device(f"xu{unit}a", f"m{unit}", "ndac", "vss", "vss",
                                NFET, 3, 20, "unit, lower half"))
            lines.append(device(f"xu{unit}b", f"sink{bit}", "ndac", f"m{unit}", "vss",
                                NFET, 3, 20, "unit, upper half"))
            unit += 1
        switch = 0.5 * count
        lines.append(device(f"xon{bit}", "zi", f"d{bit}", f"sink{bit}", "vss",
                            NFET, switch, 1,
                            "steers to zi; 0.5 um a unit, near vt at 1.71 V drive"))
        lines.append(device(f"xoff{bit}", "vdd", f"db{bit}", f"sink{bit}", "vss",
                            NFET, switch, 1, "steers to the dump at vdd; matches xon"))
    return lines


def source():
    lines = section(f"Fixed source, {SOURCE_UNITS} units")
    for unit in range(1, SOURCE_UNITS + 1):
        lines.append(device(f"xp{unit}", "source", "pdac", "vdd", "vdd",
                            PFET, 1.5, 10, "DAC PMOS unit, 0.25 uA"))
    lines.append(device("xpc", "zi", "pcas", "source", "vdd", PFET, 32, 1,
                        "cascode, wide, so the units keep 0.3 V at ss_cold"))
    return lines


def half_unit():
    lines = section("Half unit while calh is high")
    series = "two DAC PMOS units in series, 0.125 uA"
    lines += [
        device("xh1", "half1", "pdac", "vdd", "vdd", PFET, 1.5, 10, series),
        device("xh2", "half2", "pdac", "half1", "vdd", PFET, 1.5, 10, series),
        device("xhc", "half3", "pcas", "half2", "vdd", PFET, 1, 1, "cascode"),
        device("xhon", "zi", "calhb", "half3", "vdd", PFET, 1, 1,
               "on to zi while calh is high"),
        device("xhoff", "vss", "calh", "half3", "vdd", PFET, 1, 1,
               "dumps to vss while calh is low"),
    ]
    return lines


def wire_loads():
    nodes = [(f"db{bit}", "2f") for bit in range(BITS)]
    nodes += [(f"sink{bit}", "5f") for bit in range(BITS)]
    nodes += [(f"m{unit}", "2f") for unit in range(1, 2 ** BITS)]
    nodes += [("source", "10f"), ("half1", "2f"), ("half2", "2f"), ("half3", "2f")]
    lines = ["", "* wire loads, estimated"]
    lines += [f"{'cw_' + node:<11} {node:<8} vss {value}" for node, value in nodes]
    return lines


def netlist():
    lines = [
        RULE,
        "* orpin_dac.spice  Six-bit offset-binary current DAC at ZI",
        RULE,
        "* typed out by scripts/orpin_dac.py; edit the script, not this file",
        ".subckt orpin_dac zi d5 d4 d3 d2 d1 d0 calh calhb vdd vddl vss ndac pdac pcas",
    ]
    lines += inverters() + sinks() + source() + half_unit() + wire_loads()
    lines.append(".ends orpin_dac")
    return "\n".join(lines) + "\n"


def main(arguments):
    text = netlist()
    if arguments == ["--check"]:
        if NETLIST.read_text() != text:
            sys.exit(f"error: {NETLIST} differs from the output of {__file__}")
        return
    if arguments:
        sys.exit("usage: orpin_dac.py [--check]")
    NETLIST.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
