"""Static linearity of the unit array from its 17 output currents."""

from pathlib import Path

import numpy as np

import measure
from bench_post import cpu_seconds, run_dir
from measure import fail, report

GROUPS = 15
OUTPUTS = [f"i_t{group}" for group in range(GROUPS)] + ["i_b0", "i_b1"]
WEIGHTS = [4] * GROUPS + [1, 2]
WEIGHT_TOLERANCE = 0.25


def read_currents(path):
    """The 17 output currents in port order, from the one line that the deck wrote."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != len(OUTPUTS):
        fail(f"{path}: {len(words)} values, {len(OUTPUTS)} needed")
    try:
        currents = np.array([float(word) for word in words])
    except ValueError:
        fail(f"{path}: not a number: {' '.join(words)}")
    if not np.all(np.isfinite(currents)):
        fail(f"{path}: NaN or infinite current")
    return dict(zip(OUTPUTS, currents))


def check_weights(currents):
    """Every output must carry its weight in LSB to within 25%, or the bench is not set up."""
    lsb = sum(currents.values()) / sum(WEIGHTS)
    if not lsb > 0:
        fail(f"total current {lsb * sum(WEIGHTS):.4g} A is not positive")
    for name, weight in zip(OUTPUTS, WEIGHTS):
        share = currents[name] / (weight * lsb)
        if abs(share - 1.0) > WEIGHT_TOLERANCE:
            fail(f"{name} carries {share:.2f} of its {weight} LSB")


def code_currents(currents):
    """Output current of each of the 64 codes: thermometer groups below code // 4, then the binary bits."""
    levels = []
    for code in range(64):
        level = sum(currents[f"i_t{group}"] for group in range(code // 4))
        if code & 2:
            level += currents["i_b1"]
        if code & 1:
            level += currents["i_b0"]
        levels.append(level)
    return np.array(levels)


def main():
    folder = run_dir()
    currents = read_currents(folder / "array_currents.txt")
    check_weights(currents)
    levels = code_currents(currents)
    inl, dnl, lsb, inl_code, dnl_code = measure.inl_dnl(levels)
    print(f"LSB {lsb * 1e6:.3f} uA, worst INL at code {inl_code}, worst DNL at step {dnl_code}", flush=True)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)
    report("ifs_ma", levels[-1] * 1e3)
    report("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    measure.main_guard(main)
