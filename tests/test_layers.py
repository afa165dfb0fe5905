import pytest

from holdcell.layers import LayerError, kit_file, read_layer_map


def test_kit_layers():
    layers = read_layer_map()
    assert layers["Activ.drawing"] == (1, 0)
    assert layers["Metal1.pin"] == (8, 2)
    assert layers["prBoundary.drawing"] == (189, 0)


def test_missing_file(tmp_path):
    with pytest.raises(LayerError, match="not found"):
        read_layer_map(tmp_path / "none.lyp")


def test_layer_missing_from_file(tmp_path):
    path = tmp_path / "short.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0@1</source>"
                    "</properties></layer-properties>")
    with pytest.raises(LayerError, match="no layer for GatPoly.drawing"):
        read_layer_map(path)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayerError, match="PDK_ROOT"):
        kit_file("ihp-sg13g2")
