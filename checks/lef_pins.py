# LEF pin declaration check
# Each pin of a LEF macro must carry the direction of the cell's xschem symbol
# (in, out, inout) and its use: POWER for VDD, GROUND for GND, SIGNAL for the rest.
import argparse
import pathlib
import re
import sys

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
SUPPLIES = {"VDD": "POWER", "GND": "GROUND"}
# statements Magic's lef write and the LEF 5.7 pin syntax may put in a PIN block
PIN_WORDS = {"DIRECTION", "USE", "SHAPE", "PORT", "LAYER", "RECT", "POLYGON", "VIA", "END", "CLASS",
             "MUSTJOIN", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY"}
LEF_DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU", "OUTPUT TRISTATE"}
LEF_USES = {"SIGNAL", "POWER", "GROUND", "CLOCK", "ANALOG"}


class Unusable(Exception):
    pass


def read_symbol(path):
    # Port names and directions of an xschem symbol; a bus RST[0:3] gives RST[0] to RST[3]
    if not path.is_file():
        raise Unusable(f"{path}: file is missing")
    ports = {}
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        found = re.search(r"\{name=(\S+) dir=(\S+)\}", line)
        if found is None or found.group(2) not in DIRECTIONS:
            raise Unusable(f"{path}: pin line not understood: {line}")
        name, direction = found.groups()
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
        if bus:
            first, last = sorted((int(bus.group(2)), int(bus.group(3))))
            for index in range(first, last + 1):
                ports[f"{bus.group(1)}[{index}]"] = DIRECTIONS[direction]
        else:
            ports[name] = DIRECTIONS[direction]
    if not ports:
        raise Unusable(f"{path}: no pins")
    return ports


def read_lef(path, macro):
    # Each pin of the named macro with its DIRECTION and USE, None where absent
    if not path.is_file():
        raise Unusable(f"{path}: file is missing")
    lines = [line.split("#", 1)[0].strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    pins = {}
    inside = pin = None
    for line in lines:
        words = line.rstrip(";").split()
        if not words:
            raise Unusable(f"{path}: line not understood: {line}")
        if inside is None:
            if words[:2] == ["MACRO", macro]:
                inside = macro
            continue
        if pin is None:
            if words[0] == "PIN" and len(words) == 2:
                pin = words[1]
                if pin in pins:
                    raise Unusable(f"{path}: pin {pin} is declared twice")
                pins[pin] = {"DIRECTION": None, "USE": None}
            elif words == ["END", macro]:
                inside = "ended"
                break
            continue
        if words == ["END", pin]:
            pin = None
            continue
        if words[0] not in PIN_WORDS and not words[0].startswith("ANTENNA"):
            raise Unusable(f"{path}: line not understood in pin {pin}: {line}")
        if words[0] in ("DIRECTION", "USE") and not line.endswith(";"):
            raise Unusable(f"{path}: line not understood in pin {pin}: {line}")
        if words[0] == "DIRECTION":
            value = " ".join(words[1:])
            if value not in LEF_DIRECTIONS:
                raise Unusable(f"{path}: pin {pin} has an unknown direction {value}")
            pins[pin]["DIRECTION"] = value
        elif words[0] == "USE":
            value = " ".join(words[1:])
            if value not in LEF_USES:
                raise Unusable(f"{path}: pin {pin} has an unknown use {value}")
            pins[pin]["USE"] = value
    if inside is None:
        raise Unusable(f"{path}: no macro {macro}")
    if inside != "ended":
        raise Unusable(f"{path}: macro {macro} is not ended" + (f" (pin {pin} is open)" if pin else ""))
    if not pins:
        raise Unusable(f"{path}: macro {macro} has no pins")
    return pins


def check(pins, ports):
    # Faults, one line each, in the symbol's order
    faults = []
    for name in sorted(set(pins) - set(ports)):
        faults.append(f"pin {name} is not a port of the symbol")
    for name, direction in ports.items():
        if name not in pins:
            faults.append(f"port {name} has no pin")
            continue
        use = SUPPLIES.get(name, "SIGNAL")
        found = pins[name]
        if found["DIRECTION"] is None:
            faults.append(f"pin {name} has no DIRECTION (symbol: {direction})")
        elif found["DIRECTION"] != direction:
            faults.append(f"pin {name} has DIRECTION {found['DIRECTION']} (symbol: {direction})")
        if found["USE"] is None:
            faults.append(f"pin {name} has no USE (expected {use})")
        elif found["USE"] != use:
            faults.append(f"pin {name} has USE {found['USE']} (expected {use})")
    return faults


def main():
    parser = argparse.ArgumentParser(description="Check each LEF pin's DIRECTION and USE against the cell's xschem symbol.")
    parser.add_argument("lef", type=pathlib.Path)
    parser.add_argument("--symbol", type=pathlib.Path, help="xschem symbol; xschem/MACRO.sym unless given")
    parser.add_argument("--macro", help="macro name; the LEF file's stem unless given")
    arguments = parser.parse_args()
    macro = arguments.macro or arguments.lef.stem
    symbol = arguments.symbol or pathlib.Path("xschem") / f"{macro}.sym"
    try:
        faults = check(read_lef(arguments.lef, macro), read_symbol(symbol))
    except Unusable as error:
        print(f"lef pins: error: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(f"lef pins: fail: {arguments.lef}: {fault}")
    if not faults:
        print(f"lef pins: {arguments.lef}: every pin has the symbol's direction and its use")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
