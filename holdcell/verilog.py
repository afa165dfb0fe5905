import re
import tomllib
from pathlib import Path

from holdcell.files import write_text

SUPPLY_PINS = ("VDD", "VSS")
STATE = "IQ"

KEYWORDS = frozenset("""
always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign
default defparam design disable edge else end endcase endconfig endfunction endgenerate endmodule
endprimitive endspecify endtable endtask event for force forever fork function generate genvar
highz0 highz1 if ifnone incdir include initial inout input instance integer join large liblist
library localparam macromodule medium module nand negedge nmos nor noshowcancelled not notif0
notif1 or output parameter pmos posedge primitive pull0 pull1 pulldown pullup pulsestyle_onevent
pulsestyle_ondetect rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
scalared showcancelled signed small specify specparam strong0 strong1 supply0 supply1 table task
time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use vectored wait wand weak0
weak1 while wire wor xnor xor
""".split())

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")

TOKEN = re.compile(
    r"""\s*(?:
        (?P<number>(?:\d*'[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)(?![A-Za-z0-9_$']))
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<operator>~\^|\^~|~&|~\||&&|\|\||==|!=|[~!&|^?:()])
    )""",
    re.VERBOSE,
)


# binary operators from loosest to tightest
LEVELS = (("||",), ("&&",), ("|", "~|"), ("^", "~^", "^~"), ("&", "~&"), ("==", "!="))
UNARY = ("~", "!")


class VerilogError(Exception):
    pass


class ExpressionError(VerilogError):
    def __init__(self, expression: str, column: int):
        self.column = column
        super().__init__(f"expression {expression!r} cannot be parsed at column {column}")


class _Parser:
    """Recursive descent over the tokens. A tree is a name or number string,
    (op, operand), (op, left, right) or ("?", condition, then, otherwise)."""

    def __init__(self, expression: str):
        self.expression = expression
        self.tokens = []
        position, end = 0, len(expression.rstrip())
        while position < end:
            match = TOKEN.match(expression, position)
            if match is None or match.end() == position:
                column = len(expression) - len(expression[position:].lstrip()) + 1
                raise ExpressionError(expression, column)
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind), match.start(kind) + 1))
            position = match.end()
        self.tokens.append(("end", "", end + 1))
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, *texts):
        token = self.peek()
        if token[0] != "operator" or token[1] not in texts:
            raise ExpressionError(self.expression, token[2])
        self.index += 1
        return token[1]

    def parse(self):
        tree = self.conditional()
        if self.peek()[0] != "end":
            raise ExpressionError(self.expression, self.peek()[2])
        return tree

    def conditional(self):
        condition = self.binary(0)
        if self.peek()[1] != "?":
            return condition
        self.take("?")
        then = self.conditional()
        self.take(":")
        return ("?", condition, then, self.conditional())

    def binary(self, level):
        if level == len(LEVELS):
            return self.unary()
        left = self.binary(level + 1)
        while self.peek()[0] == "operator" and self.peek()[1] in LEVELS[level]:
            operator = self.take(*LEVELS[level])
            left = (operator, left, self.binary(level + 1))
        return left

    # Verilog applies a unary operator to a primary only, so ~~A needs parentheses
    def unary(self):
        if self.peek()[0] == "operator" and self.peek()[1] in UNARY:
            return (self.take(*UNARY), self.primary())
        return self.primary()

    def primary(self):
        kind, text, _ = self.peek()
        if kind in ("name", "number"):
            self.index += 1
            return text
        self.take("(")
        tree = self.conditional()
        self.take(")")
        return tree

    def names(self):
        return [text for kind, text, _ in self.tokens if kind == "name"]


def parse_expression(expression: str):
    return _Parser(expression).parse()


def _check_name(cell: str, name: str, what: str) -> None:
    if not isinstance(name, str) or not IDENTIFIER.match(name) or name in KEYWORDS:
        raise VerilogError(f"{cell}: {what} name {name!r} is not a legal Verilog identifier")


def evaluate(tree, values):
    """The level of an expression tree, with values {name: 0 or 1}."""
    if isinstance(tree, str):
        if tree in values:
            return values[tree]
        if tree.isdigit():
            return int(int(tree) != 0)
        match = re.fullmatch(r"\d*'([bBoOdDhH])([0-9a-fA-F_]+)", tree)
        if match:
            base = {"b": 2, "o": 8, "d": 10, "h": 16}[match[1].lower()]
            return int(int(match[2].replace("_", ""), base) != 0)
        raise VerilogError(f"cannot evaluate {tree!r}")
    operator, *operands = tree
    if operator == "?":
        condition, then, otherwise = operands
        return evaluate(then if evaluate(condition, values) else otherwise, values)
    levels = [evaluate(operand, values) for operand in operands]
    if operator in ("~", "!"):
        return 1 - levels[0]
    left, right = levels
    return {"&": left & right, "&&": left & right, "|": left | right, "||": left | right, "^": left ^ right,
            "!=": left ^ right, "~^": 1 - (left ^ right), "^~": 1 - (left ^ right), "==": 1 - (left ^ right),
            "~&": 1 - (left & right), "~|": 1 - (left | right)}[operator]


def _check_expression(cell: str, pin: str, expression: str, inputs: list[str]) -> bool:
    """Whether the expression stores a level, that is names its own output."""
    if not isinstance(expression, str) or not expression.strip():
        raise VerilogError(f"{cell}: output {pin} has an empty expression")

    try:
        parser = _Parser(expression)
        parser.parse()
    except ExpressionError as error:
        raise VerilogError(f"{cell}: output {pin} {error}") from None
    for name in parser.names():
        if name not in inputs and name != pin:
            raise VerilogError(f"{cell}: output {pin} expression names unknown signal {name}")
    return pin in parser.names()


def _renamed(expression: str, old: str, new: str) -> str:
    parser = _Parser(expression)
    text = expression
    for kind, name, column in reversed(parser.tokens):
        if kind == "name" and name == old:
            text = text[:column - 1] + new + text[column - 1 + len(name):]
    return text.strip()


def _hysteresis(cell: str, pin: str, expression: str, inputs: list[str]) -> list[str]:
    """A stored level that powers up as all-low inputs leave it and then follows its next-state expression."""
    if STATE in inputs:
        raise VerilogError(f"{cell}: {STATE}, the model's stored level, is also a port")
    tree = parse_expression(expression)
    low = {name: 0 for name in inputs}
    power_up = {evaluate(tree, low | {pin: level}) for level in (0, 1)}
    if len(power_up) != 1:
        raise VerilogError(f"{cell}: all-low inputs do not reset {pin}, so the model has no power-up level")
    return ["", "  // all-low inputs reset the gate, so the model powers up in that state", f"  reg {STATE};",
            f"  initial {STATE} = 1'b{power_up.pop()};", "", f"  always @({' or '.join(inputs)})",
            f"    {STATE} = {_renamed(expression, pin, STATE)};", "", f"  assign {pin} = {STATE};"]


def arcs(inputs: list[str], outputs: dict[str, str]) -> set[tuple[str, str]]:
    """(input, output) pairs where an input edge moves the output, over the states that all-low inputs reach."""
    trees = {pin: parse_expression(expression) for pin, expression in outputs.items()}

    def settle(vector, levels):
        values = dict(levels) | dict(zip(inputs, vector))
        return tuple((pin, evaluate(tree, values)) for pin, tree in trees.items())

    low = (0,) * len(inputs)
    start = (low, settle(low, {pin: 0 for pin in outputs}))
    seen, waiting, found = {start}, [start], set()
    while waiting:
        vector, levels = waiting.pop()
        for at, pin in enumerate(inputs):
            moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            after = settle(moved, levels)
            found.update((pin, output) for (output, level), (_, before) in zip(after, levels) if level != before)
            if (moved, after) not in seen:
                seen.add((moved, after))
                waiting.append((moved, after))
    return found


def _specify(cell: str, inputs: list[str], outputs: dict[str, str], delays: dict) -> list[str]:
    needed = arcs(inputs, outputs)
    lines = []
    for (related, pin), edges in sorted(delays.items()):
        if related not in inputs or pin not in outputs:
            raise VerilogError(f"{cell}: a delay from {related} to {pin} names no input to output path")
        if (related, pin) not in needed:
            raise VerilogError(f"{cell}: a delay from {related} to {pin}, which the logic has no arc for")
        if set(edges) != {"rise", "fall"}:
            raise VerilogError(f"{cell}: the delay from {related} to {pin} needs a rise and a fall")
        lines.append(f"    ({related} => {pin}) = ({edges['rise'] * 1e9:.3f}, {edges['fall'] * 1e9:.3f});")
    missing = sorted(needed - set(delays))
    if missing:
        raise VerilogError(f"{cell}: the delays give no arc from {missing[0][0]} to {missing[0][1]}")
    return ["", "  specify", *lines, "  endspecify"] if lines else []


def write_model(path: Path, cell: str, inputs: list[str], outputs: dict[str, str], delays: dict | None = None) -> None:
    """delays, where given, holds {(input, output): {"rise": s, "fall": s}} for the specify block, with
    every arc of the logic. Without delays the model has no specify block."""
    path = Path(path)
    _check_name(cell, cell, "cell")

    ports = list(inputs) + list(outputs)
    for port in ports:
        _check_name(cell, port, "port")
        if port in SUPPLY_PINS:
            raise VerilogError(f"{cell}: supply pin {port} must not be a port of the model")
    if len(set(ports)) != len(ports):
        raise VerilogError(f"{cell}: port names are not unique")
    stored = [pin for pin, expression in outputs.items() if _check_expression(cell, pin, expression, list(inputs))]
    if len(stored) > 1:
        raise VerilogError(f"{cell}: outputs {' '.join(stored)} each store a level, and a model holds one")
    state = _hysteresis(cell, stored[0], outputs[stored[0]], list(inputs)) if stored else []
    specify = _specify(cell, list(inputs), outputs, delays) if delays is not None else []

    lines = ["// generated by holdcell.verilog", "`timescale 1ns/1ps", ""]
    if not ports:
        lines += [f"module {cell};", "endmodule"]
    else:
        lines.append(f"module {cell} ({', '.join(ports)});")
        lines += [f"  input {name};" for name in inputs]
        lines += [f"  output {name};" for name in outputs]
        combinational = [f"  assign {pin} = {expression.strip()};" for pin, expression in outputs.items() if pin not in stored]
        if combinational:
            lines += ["", *combinational]
        lines += state
        lines += specify
        lines.append("endmodule")

    write_text(path, "\n".join(lines) + "\n")


def stage(root) -> int:
    """Models of every cell, with the middle delays of the typical Liberty of this build. A cell with logic
    whose delays are missing or incomplete gets no model and is listed in build/misses.txt."""
    # liberty and characterise import this module
    from holdcell import liberty
    from holdcell.characterise import CharacterisationError, record_misses

    root = Path(root)
    with open(root / "cells" / "library.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    try:
        path = liberty.typical_library(root)
    except CharacterisationError as error:
        print(f"verilog: {error}")
        return 1
    try:
        delays, refused = liberty.middle_delays(path), None
    except liberty.LibertyError as error:
        delays, refused = {}, str(error)

    misses = []
    for cell in cells:
        name = cell["name"]
        model = root / "build" / "views" / "verilog" / f"{name}.v"
        try:
            if cell["outputs"] and name not in delays:
                raise VerilogError(refused or f"{name} is not in {path.name}")
            write_model(model, name, cell["inputs"], cell["outputs"], delays.get(name, {}))
        except VerilogError as error:
            model.unlink(missing_ok=True)
            misses.append(f"{name}\tverilog\tno model: {error}")
    record_misses(root / "build" / "misses.txt", "verilog", misses)
    for line in misses:
        print(f"miss: {line}")
    return 0
