import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SOURCE)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH = """full_key PASS
  wrong_bit_03: test_mode 1, expected 0, after the edge, at 5120 ns
wrong_bit_03 FAIL
random_stream FAIL known miss
known misses:
  random_stream
failures = 2
"""

RESET = """  during_reset: test_mode x at 21000 ns
during_reset FAIL
after_reset PASS
samples = 302
unknown_outputs = 5
failures = 1
"""


def test_known_answer():
    assert logic.read_results(BENCH) == {"failures": 2}
    assert logic.read_results(RESET, ["unknown_outputs"]) == {"failures": 1, "unknown_outputs": 5}


def test_two_digit_count():
    text = "".join(f"case_{index} FAIL\n" for index in range(12)) + "failures = 12\n"
    assert logic.read_results(text)["failures"] == 12


@pytest.mark.parametrize("text", [
    "",
    "full_key PASS\n",
    "full_key PASS\nfailures = 0\n$finish called at 100 (1ps)\n",
    "full_key PASS\nfailures = 0x\n",
    "full_key PASS\nfailures = -1\n",
    "full_key PASS\nfailures: 0\n",
    "full_key PASS\nunknown_outputs = 0\n",
    "failures = 0\n",
    "full_key FAIL\nfailures = 0\n",
    "full_key PASS\nfailures = 1\n",
], ids=["empty", "no count", "count not last", "hex", "negative", "colon", "other figure last",
        "no case", "count short", "count long"])
def test_refused(text):
    with pytest.raises(logic.LogicError):
        logic.read_results(text)


@pytest.mark.parametrize("text", [
    "during_reset PASS\nfailures = 0\n",
    "during_reset PASS\nunknown_outputs = 0\nunknown_outputs = 3\nfailures = 0\n",
], ids=["missing", "twice"])
def test_unknown_outputs_refused(text):
    with pytest.raises(logic.LogicError):
        logic.read_results(text, ["unknown_outputs"])
