# ---------------------------------------------------------------------------
# test_layers.py : package modules import only downward
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "zapcouple"

# Lowest first; a module may import only modules of its own or a lower layer.
LAYERS = [
    {"libparse", "kit", "configs", "measures", "verdicts", "folders"},
    {"runner", "cells", "spef", "steps"},
    {"structure", "liberty", "sta"},
    {"characterise", "crosstalk", "annotate", "hand", "study", "midpoints"},
    {"bench"},
    {"checks", "summary", "baseline", "drift"},
    {"cli", "__main__"},
]


def layer_of(name):
    for number, layer in enumerate(LAYERS):
        if name in layer:
            return number
    raise KeyError(name)


def imported_modules(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("zapcouple"):
            parts = node.module.split(".")
            found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
    return found


def modules():
    return sorted(path for path in PACKAGE.glob("*.py") if path.stem != "__init__")


def test_every_module_has_a_layer():
    assert [path.stem for path in modules() if not any(path.stem in layer for layer in LAYERS)] == []


@pytest.mark.parametrize("path", modules(), ids=lambda path: path.stem)
def test_imports_point_down(path):
    upward = [name for name in imported_modules(path) if layer_of(name) > layer_of(path.stem)]
    assert upward == [], f"{path.stem} imports {upward} from a higher layer"


def test_upward_import_is_found(tmp_path):
    planted = tmp_path / "kit.py"
    planted.write_text("from .bench import Setup\n")
    assert [name for name in imported_modules(planted) if layer_of(name) > layer_of("kit")] == ["bench"]
