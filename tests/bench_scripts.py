"""The bench scripts under benches/, loaded as modules for the tests."""
import importlib.util
import os
import sys

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")


def load(name):
    """benches/NAME.py as a module; benches/ goes on the path, as the scripts import each other."""
    if BENCHES not in sys.path:
        sys.path.insert(0, BENCHES)
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
