import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_cycle  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_extracted_cells_are_named(tmp_path):
    cells = write(tmp_path, "* The cells of bench cycle\n* bgcore, extracted by the project\n* bgcore\n"
                            ".subckt bgcore a b\n.ends\n* comp\n.subckt comp a b\n.ends\n")
    assert plot_cycle.netlist_source(cells) == "bgcore extracted, other blocks from the schematic"


def test_no_extracted_cell_is_schematic(tmp_path):
    cells = write(tmp_path, "* The cells of bench cycle\n* comp\n.subckt comp a b\n.ends\n")
    assert plot_cycle.netlist_source(cells) == "schematic"


def test_missing_or_empty_cells_fail(tmp_path):
    with pytest.raises(OSError):
        plot_cycle.netlist_source(str(tmp_path / "nothing.spice"))
    with pytest.raises(ValueError):
        plot_cycle.netlist_source(write(tmp_path, "* bgcore, extracted by the project\n"))
