"""Helpers of the layout tests: a layout script loaded as a module, and a cell's boxes on one layer."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(script):
    """layout/SCRIPT.py as a module."""
    spec = importlib.util.spec_from_file_location(f"{script}_layout", ROOT / "layout" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
