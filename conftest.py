# Lets the tests import the project's packages (meas, benches, tools) from the repository root.
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
