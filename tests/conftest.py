import pathlib
import sys

# the package is imported from the checkout, not from an installed copy
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
