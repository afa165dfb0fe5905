import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the holdcell package of this checkout, before any installed one
sys.path.insert(0, str(ROOT))
from holdcell.verilog import STATE, VerilogError, evaluate, parse_expression  # noqa: E402

EVENTS = ("set", "hold at 0", "hold at 1", "reset")


class CoverageError(Exception):
    pass


def hysteresis_models(texts):
    """{module: (inputs, next-state tree)} of every model that stores a level."""
    found = {}
    for text in texts:
        for name, body in re.findall(r"^module\s+(\w+)\b(.*?)^endmodule", text, re.M | re.S):
            update = re.search(rf"^\s*{STATE}\s*=\s*([^;]+);", body, re.M)
            if not update:
                continue
            inputs = re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M)
            try:
                tree = parse_expression(update[1])
            except VerilogError as error:
                raise CoverageError(f"model {name}: {error}") from None
            found[name] = (inputs, tree)
    return found


def instances(netlist):
    """(cell, instance) of every instance of the netlist; the routed one escapes no name of these cells."""
    return re.findall(r"^\s*(hc_\w+)\s+\\?([\w.\[\]]+)\s*\(", netlist, re.M)


def read_vcd(text):
    """{(scope, name): [(time, level)]} of every 1-bit variable."""
    if "$enddefinitions" not in text:
        raise CoverageError("the VCD has no $enddefinitions")
    header, body = text.split("$enddefinitions", 1)
    scopes, codes = [], {}
    for match in re.finditer(r"\$scope\s+\w+\s+(\S+)\s+\$end|\$upscope\s+\$end|\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)"
                             r"(?:\s+\[[^\]]*\])?\s+\$end", header):
        if match[1]:
            scopes.append(match[1])
        elif match[0].startswith("$upscope"):
            if not scopes:
                raise CoverageError("the VCD closes a scope that it never opened")
            scopes.pop()
        elif match[2] == "1":
            codes.setdefault(match[3], []).append((".".join(scopes), match[4]))
    changes = {key: [] for keys in codes.values() for key in keys}
    time = None
    for line in body.split("$end", 1)[-1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise CoverageError(f"the VCD has a garbled time {line!r}")
            time = int(line[1:])
        elif line[0] in "01xzXZ" and line[1:] in codes and time is not None:
            for key in codes[line[1:]]:
                changes[key].append((time, line[0].lower()))
        elif line[0] in "bBrR":
            continue
        else:
            raise CoverageError(f"the VCD has a line that cannot be read: {line!r}")
    return changes


def gate_events(changes, scope, inputs, tree):
    """The events of one gate: its stored level and inputs, taken at the end of every time step."""
    keys = [(scope, pin) for pin in inputs] + [(scope, STATE)]
    missing = [name for _, name in keys if not changes.get((scope, name))]
    if missing:
        raise CoverageError(f"{scope} has no {', '.join(missing)} in the VCD")
    steps = sorted({time for key in keys for time, _ in changes[key]})
    levels, position = {}, {key: 0 for key in keys}
    seen, before = set(), None
    for time in steps:
        for key in keys:
            series = changes[key]
            while position[key] < len(series) and series[position[key]][0] <= time:
                levels[key] = series[position[key]][1]
                position[key] += 1
        values = {pin: levels.get((scope, pin), "x") for pin in inputs}
        state = levels.get((scope, STATE), "x")
        if state not in "01" or any(level not in "01" for level in values.values()):
            before = None
            continue
        values = {pin: int(level) for pin, level in values.items()}
        setting = evaluate(tree, values | {STATE: 0})
        resetting = not any(values.values())
        if before == "0" and state == "1":
            seen.add("set")
        if before == "1" and state == "0":
            seen.add("reset")
        if not setting and not resetting:
            seen.add(f"hold at {state}")
        before = state
    return seen


def coverage(vcd_text, netlist_text, model_texts, top):
    models = hysteresis_models(model_texts)
    gates = [(cell, name) for cell, name in instances(netlist_text) if cell in models]
    if not gates:
        raise CoverageError("the netlist holds no gate with a stored level")
    changes = read_vcd(vcd_text)
    misses = []
    for cell, name in gates:
        inputs, tree = models[cell]
        seen = gate_events(changes, f"{top}.{name}", inputs, tree)
        lacking = [event for event in EVENTS if event not in seen]
        if lacking:
            misses.append(f"{name} ({cell}) never saw {', '.join(lacking)}")
    return len(gates), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="set, hold and reset of every NCL gate in a bench's VCD")
    parser.add_argument("--vcd", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--top", default="tb_ncl_pipe.dut")
    parser.add_argument("models", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in [args.vcd, args.netlist, *args.models]:
            if not path.is_file():
                raise CoverageError(f"{path} is missing")
        count, misses = coverage(args.vcd.read_text(), args.netlist.read_text(),
                                 [path.read_text() for path in args.models], args.top)
    except CoverageError as error:
        print(f"FAIL: coverage: {error}")
        return 1
    for line in misses:
        print(f"coverage: {line}")
    if misses:
        print(f"FAIL: coverage: {len(misses)} of {count} gates never set, held at 0 and at 1, and reset")
        return 1
    print(f"PASS: coverage: every one of {count} gates set, held at 0 and at 1, and reset")
    return 0


if __name__ == "__main__":
    sys.exit(main())
