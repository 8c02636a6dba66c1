import importlib.util
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def pytest_sessionstart(session):
    # The raw inputs are waveforms, so they are written afresh by their generator for every run.
    spec = importlib.util.spec_from_file_location("make_cases", CASES.parent / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.write_synthetic(CASES)
    make_cases.run_ngspice(CASES)
