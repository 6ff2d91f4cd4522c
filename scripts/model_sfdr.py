"""NRZ SFDR and static linearity of the real-number model, its parameters from the block runs."""

import subprocess

import numpy as np

import measure
import model_runs
import wake_bench
from measure import fail, report

RECORD = 4096
# Tone cycles in the record, odd and spread across the first Nyquist zone
TONES = [127, 601, 1153, 1847]
LEAD = 16
RAMP_HOLD = 4
SAMPLE_RATE = 400e6
FULL_CODE = 63
# The bias lines have settled long before the first code, so a coarser analog step serves.
STREAM_STEP_NS = 0.05


def tone_codes(cycles, samples=RECORD):
    """A full-scale coherent tone as 6-bit codes."""
    index = np.arange(samples)
    return np.round(FULL_CODE / 2 * (1 + np.sin(2 * np.pi * cycles * index / samples))).astype(int)


def stream():
    """The ramp, then each tone behind a lead of its own last samples, with the slices to read."""
    codes = list(np.repeat(np.arange(FULL_CODE + 1), RAMP_HOLD))
    slices = {}
    for cycles in TONES:
        tone = tone_codes(cycles)
        codes += list(tone[-LEAD:])
        slices[cycles] = (len(codes), len(codes) + RECORD)
        codes += list(tone)
    return np.array(codes), slices


def spectrum_sfdr(values, cycles):
    """SFDR in dBc of a coherent record, each bin weighted by the NRZ hold's sinc."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * cycles + 2:
        fail(f"a record of {len(values)} samples cannot hold {cycles} cycles")
    bins = np.abs(np.fft.rfft(values - np.mean(values)))
    bins *= np.abs(np.sinc(np.arange(len(bins)) / len(values)))
    fundamental = bins[cycles]
    if not fundamental > 0:
        fail("no fundamental")
    spurs = np.delete(bins, [0, cycles])
    worst = int(np.argmax(spurs))
    worst_bin = worst + (1 if worst < cycles - 1 else 2)
    return 20 * np.log10(fundamental / spurs[worst]), worst_bin


def error_sfdr(values, codes, cycles):
    """SFDR of the output against its errors alone: the record less its best straight line in the codes.

    The code's own quantisation is then left out, so that errors below the 6-bit floor still show.
    """
    values = np.asarray(values, dtype=float)
    codes = np.asarray(codes, dtype=float)
    gain, offset = np.polyfit(codes, values, 1)
    error = values - (gain * codes + offset)
    weights = np.abs(np.sinc(np.arange(len(values) // 2 + 1) / len(values)))
    fundamental = np.abs(np.fft.rfft(values - np.mean(values)))[cycles] * weights[cycles]
    spurs = np.abs(np.fft.rfft(error - np.mean(error))) * weights
    spurs[[0, cycles]] = 0
    if not fundamental > 0:
        fail("no fundamental")
    return 20 * np.log10(fundamental / max(spurs.max(), 1e-15 * fundamental))


def ramp_levels(currents):
    """Mean of each held ramp code without its first and last sample.

    A gate edge that lands just before a window opens moves a little charge into the neighbouring sample, so
    the samples beside a code change are left out.
    """
    held = currents[:(FULL_CODE + 1) * RAMP_HOLD].reshape(FULL_CODE + 1, RAMP_HOLD)
    return held[:, 1:RAMP_HOLD - 1].mean(axis=1)


def window_delay(parameters):
    """Mean gate delay of the cells, where each sample's window opens."""
    delays = [value for name, (value, _) in parameters.items() if name.startswith(("cell_rise_ns", "cell_fall_ns"))]
    if len(delays) != 2 * len(model_runs.CELLS):
        fail(f"{len(delays)} cell delays in the parameters")
    delay = float(np.mean(delays))
    if not 0 < delay < 0.9 * model_runs.SAMPLE * 1e9:
        fail(f"a mean gate delay of {delay:.3f} ns does not fit in a sample")
    return delay


def run_stream(folder, codes, delay):
    """Mean differential current of every sample of the code stream, in NRZ, from its four quarters."""
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    model_runs.compile_model(folder, "model/stream_tb.sv", folder / "model_sfdr.vvp", [("STEP_NS", STREAM_STEP_NS)])
    record = folder / "quarters.txt"
    command = ["vvp", "-n", str(folder / "model_sfdr.vvp"), f"+codes={folder / 'codes.txt'}", f"+record={record}",
               f"+window_delay={delay:.6f}", "+mode=nrz"]
    print(f"running the model on {len(codes)} samples", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=model_runs.TIME_LIMIT)
    (folder / "model_sfdr.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "samples recorded" not in result.stdout:
        fail(f"the model run failed, see {folder / 'model_sfdr.log'}")
    return model_runs.read_quarters(record, codes).mean(axis=1)


def evaluate(currents, codes, slices):
    levels = ramp_levels(currents)
    inl, dnl, lsb, inl_code, dnl_code = measure.inl_dnl(levels)
    print(f"model ramp: full scale {(levels[-1] - levels[0]) / 2 * 1e3:.4f} mA, worst INL at code {inl_code}, "
          f"worst DNL at step {dnl_code}", flush=True)
    worst, ideal, errors = None, None, None
    for cycles, (start, stop) in slices.items():
        sfdr, spur = spectrum_sfdr(currents[start:stop], cycles)
        floor, _ = spectrum_sfdr(codes[start:stop], cycles)
        error = error_sfdr(currents[start:stop], codes[start:stop], cycles)
        tone = cycles * SAMPLE_RATE / RECORD
        print(f"tone {tone / 1e6:.2f} MHz: SFDR {sfdr:.2f} dBc, worst spur at {spur * SAMPLE_RATE / RECORD / 1e6:.2f} "
              f"MHz, ideal 6-bit codes {floor:.2f} dBc, errors alone {error:.2f} dBc", flush=True)
        if worst is None or sfdr < worst[0]:
            worst = (sfdr, tone)
        ideal = floor if ideal is None else min(ideal, floor)
        errors = error if errors is None else min(errors, error)
    return inl, dnl, worst, ideal, errors


def main():
    folder, header, netlist, vdd, vterm, corner = model_runs.environment()
    model_runs.run_block_runs(folder, header, netlist)
    parameters = model_runs.block_parameters(folder, vdd, vterm)
    model_runs.write_parameters(folder / "mmdac6_model_parameters.svh", parameters, corner)
    codes, slices = stream()
    currents = run_stream(folder, codes, window_delay(parameters))
    inl, dnl, (sfdr, tone), ideal, errors = evaluate(currents, codes, slices)
    report("sfdr_dbc", sfdr)
    report("worst_tone_mhz", tone / 1e6)
    report("ideal_sfdr_dbc", ideal)
    report("error_sfdr_dbc", errors)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)
    wake_bench.cpu_report()


if __name__ == "__main__":
    measure.main_guard(main)
