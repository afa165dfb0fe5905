import itertools
from dataclasses import dataclass


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """An NCL gate with hysteresis: Q is set when the weighted sum of the high inputs
    reaches the threshold, reset when every input is low, and held otherwise. A gate
    given products instead (AO2-of-4: A·B + C·D) is set when every input of one of
    them is high; its weights are then all 1 and its threshold None."""
    name: str
    weights: tuple[tuple[str, int], ...]
    threshold: int | None
    output: str = "Q"
    products: tuple[tuple[str, ...], ...] = ()

    def __post_init__(self):
        if self.products:
            self._check_products()
            return
        if not self.weights:
            raise GateError(f"gate {self.name} has no inputs")
        names = [pin for pin, _ in self.weights]
        if len(set(names)) != len(names) or self.output in names:
            raise GateError(f"gate {self.name} names a pin twice")
        for pin, weight in self.weights:
            if isinstance(weight, bool) or not isinstance(weight, int) or weight < 1:
                raise GateError(f"gate {self.name}: input {pin} has weight {weight!r}, not a whole number of at least 1")
        if self.threshold is None:
            raise GateError(f"gate {self.name} has neither a threshold nor products")
        total = sum(weight for _, weight in self.weights)
        if isinstance(self.threshold, bool) or not isinstance(self.threshold, int) or not 1 <= self.threshold <= total:
            raise GateError(f"gate {self.name}: threshold {self.threshold!r} is not between 1 and the summed weight {total}")

    def _check_products(self):
        if not self.weights:
            raise GateError(f"gate {self.name} has no inputs")
        names = [pin for pin, _ in self.weights]
        if len(set(names)) != len(names) or self.output in names:
            raise GateError(f"gate {self.name} names a pin twice")
        if any(weight != 1 for _, weight in self.weights) or self.threshold is not None:
            raise GateError(f"gate {self.name} has products, so it takes no weights or threshold")
        for product in self.products:
            if not isinstance(product, tuple) or not product or len(set(product)) != len(product):
                raise GateError(f"gate {self.name}: product {product!r} is not a list of distinct inputs")
            unknown = [pin for pin in product if pin not in names]
            if unknown:
                raise GateError(f"gate {self.name}: product {' '.join(product)} names {unknown[0]}, which is no input")
        used = {pin for product in self.products for pin in product}
        if used != set(names):
            raise GateError(f"gate {self.name}: input {sorted(set(names) - used)[0]} is in no product")

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(pin for pin, _ in self.weights)

    def sets(self, levels: dict) -> bool:
        if self.products:
            return any(all(levels[pin] for pin in product) for product in self.products)
        return sum(weight for pin, weight in self.weights if levels[pin]) >= self.threshold

    def resets(self, levels: dict) -> bool:
        return not any(levels[pin] for pin in self.inputs)

    def next_state(self, levels: dict, state: bool) -> bool:
        if self.sets(levels):
            return True
        if self.resets(levels):
            return False
        return state

    def set_products(self) -> list[tuple[str, ...]]:
        """Minimal sets of inputs that set the gate, in input order."""
        found = []
        for size in range(1, len(self.inputs) + 1):
            for group in itertools.combinations(self.inputs, size):
                if not self.sets({pin: pin in group for pin in self.inputs}):
                    continue
                if any(set(smaller) <= set(group) for smaller in found):
                    continue
                found.append(group)
        return found

    def set_expression(self) -> str:
        return " | ".join(" & ".join(group) for group in self.set_products())

    def next_expression(self) -> str:
        """Verilog expression of the next state, with the output as the stored state."""
        products = [f"({' & '.join(group)})" if len(group) > 1 else group[0] for group in self.set_products()]
        return f"{' | '.join(products)} | {self.output} & ({' | '.join(self.inputs)})"


def gate_of(library: dict, cell: dict) -> Gate | None:
    """The gate of a cell of cells/library.toml, or None for a cell without one."""
    if "gate" not in cell:
        return None
    name = cell["gate"]
    table = library.get("gate", {}).get(name)
    if table is None:
        raise GateError(f"cell {cell['name']} names gate {name}, which cells/library.toml does not define")
    if "products" in table:
        inputs, products = table.get("inputs"), table["products"]
        if not isinstance(inputs, list) or not isinstance(products, list) or not all(
                isinstance(product, list) for product in products) or not products:
            raise GateError(f"gate {name}: products must be a list of lists of inputs, with the inputs listed")
        if "weights" in table or "threshold" in table:
            raise GateError(f"gate {name} has products, so it takes no weights or threshold")
        gate = Gate(name, tuple((pin, 1) for pin in inputs), None, table.get("output", "Q"),
                    tuple(tuple(product) for product in products))
    else:
        weights = table.get("weights")
        if not isinstance(weights, dict):
            raise GateError(f"gate {name} has no weights table")
        gate = Gate(name, tuple(weights.items()), table.get("threshold"), table.get("output", "Q"))
    if list(cell.get("inputs", [])) != list(gate.inputs):
        raise GateError(f"cell {cell['name']} lists inputs {cell.get('inputs')} but gate {name} has {list(gate.inputs)}")
    return gate
