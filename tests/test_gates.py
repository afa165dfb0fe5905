import pytest

from holdcell.gates import Gate, GateError, gate_of

TH22 = Gate("th22", (("A", 1), ("B", 1)), 2)
TH34W22 = Gate("th34w22", (("A", 2), ("B", 2), ("C", 1), ("D", 1)), 3)


def test_two_of_two_sets_holds_and_resets():
    assert TH22.next_state({"A": 1, "B": 1}, False) is True
    assert TH22.next_state({"A": 1, "B": 0}, False) is False
    assert TH22.next_state({"A": 0, "B": 1}, True) is True
    assert TH22.next_state({"A": 0, "B": 0}, True) is False


def test_weighted_products():
    # weights 2, 2, 1, 1 against 3: any pair but C with D
    assert TH34W22.set_products() == [("A", "B"), ("A", "C"), ("A", "D"), ("B", "C"), ("B", "D")]
    assert TH34W22.next_state({"A": 0, "B": 0, "C": 1, "D": 1}, False) is False
    assert TH34W22.next_state({"A": 1, "B": 0, "C": 0, "D": 1}, False) is True


def test_threshold_at_and_past_its_limits():
    Gate("g", (("A", 1), ("B", 1)), 1)
    Gate("g", (("A", 1), ("B", 1)), 2)
    for threshold in (0, 3):
        with pytest.raises(GateError, match="threshold"):
            Gate("g", (("A", 1), ("B", 1)), threshold)


def test_garbled_gates():
    with pytest.raises(GateError, match="weight"):
        Gate("g", (("A", 0), ("B", 1)), 1)
    with pytest.raises(GateError, match="twice"):
        Gate("g", (("A", 1), ("A", 1)), 1)
    with pytest.raises(GateError, match="no inputs"):
        Gate("g", (), 1)


def test_next_expression():
    assert TH22.next_expression() == "(A & B) | Q & (A | B)"


def test_gate_of_library_cell():
    library = {"gate": {"th22": {"weights": {"A": 1, "B": 1}, "threshold": 2}}}
    assert gate_of(library, {"name": "hc_inv_x1"}) is None
    assert gate_of(library, {"name": "c", "gate": "th22", "inputs": ["A", "B"]}) == TH22
    with pytest.raises(GateError, match="does not define"):
        gate_of(library, {"name": "c", "gate": "th23", "inputs": ["A", "B"]})
    with pytest.raises(GateError, match="lists inputs"):
        gate_of(library, {"name": "c", "gate": "th22", "inputs": ["B", "A"]})


# gates given by their set products

AO24 = Gate("ao24", (("A", 1), ("B", 1), ("C", 1), ("D", 1)), None, "Q", (("A", "B"), ("C", "D")))


def test_and_or_sets_on_either_product_only():
    assert AO24.set_products() == [("A", "B"), ("C", "D")]
    assert AO24.next_state({"A": 1, "B": 1, "C": 0, "D": 0}, False) is True
    assert AO24.next_state({"A": 0, "B": 0, "C": 1, "D": 1}, False) is True
    assert AO24.next_state({"A": 1, "B": 0, "C": 1, "D": 0}, False) is False
    assert AO24.next_state({"A": 1, "B": 0, "C": 1, "D": 0}, True) is True
    assert AO24.next_state({"A": 0, "B": 0, "C": 0, "D": 0}, True) is False
    assert AO24.next_expression() == "(A & B) | (C & D) | Q & (A | B | C | D)"


def test_products_keep_only_the_least():
    # A·B·C is covered by A·B, so it sets nothing that A·B does not
    gate = Gate("g", (("A", 1), ("B", 1), ("C", 1)), None, "Q", (("A", "B", "C"), ("A", "B"), ("C",)))
    assert gate.set_products() == [("C",), ("A", "B")]


@pytest.mark.parametrize("products, threshold, reason", [
    ((("A", "B"), ("C", "E")), None, "names E, which is no input"),
    ((("A", "B"), ()), None, "not a list of distinct inputs"),
    ((("A", "A"), ("C", "D")), None, "not a list of distinct inputs"),
    ((("A", "B"), ("C",)), None, "input D is in no product"),
    ((("A", "B"), ("C", "D")), 2, "takes no weights or threshold"),
])
def test_garbled_products(products, threshold, reason):
    with pytest.raises(GateError, match=reason):
        Gate("g", (("A", 1), ("B", 1), ("C", 1), ("D", 1)), threshold, "Q", products)


def test_gate_without_threshold_or_products():
    with pytest.raises(GateError, match="neither a threshold nor products"):
        Gate("g", (("A", 1), ("B", 1)), None)


def test_gate_of_a_product_table():
    table = {"inputs": ["A", "B", "C", "D"], "products": [["A", "B"], ["C", "D"]]}
    cell = {"name": "c", "gate": "ao24", "inputs": ["A", "B", "C", "D"]}
    assert gate_of({"gate": {"ao24": table}}, cell) == AO24
    for garbled in ({"inputs": ["A", "B", "C", "D"], "products": "A B"},
                    {"inputs": ["A", "B", "C", "D"], "products": []},
                    {"inputs": "ABCD", "products": [["A", "B"], ["C", "D"]]},
                    dict(table, threshold=2)):
        with pytest.raises(GateError, match="products"):
            gate_of({"gate": {"ao24": garbled}}, cell)
