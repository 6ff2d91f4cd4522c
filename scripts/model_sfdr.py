"""NRZ SFDR and static linearity of the real-number model, its parameters from the block runs."""

import subprocess

import numpy as np

import measure
import model_compare
import model_runs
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


def run_stream(folder, codes, delay, wave=None):
    """Mean differential current of every sample of the code stream, in NRZ, from its four quarters.

    wave, if given, is the file that takes every change of the output."""
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    model_runs.compile_model(folder, "model/stream_tb.sv", folder / "model_sfdr.vvp", [("STEP_NS", STREAM_STEP_NS)])
    record = folder / "quarters.txt"
    command = ["vvp", "-n", str(folder / "model_sfdr.vvp"), f"+codes={folder / 'codes.txt'}", f"+record={record}",
               f"+window_delay={delay:.6f}", "+mode=nrz"]
    if wave:
        command.append(f"+wave={wave}")
    print(f"running the model on {len(codes)} samples", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=model_runs.TIME_LIMIT)
    (folder / "model_sfdr.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "samples recorded" not in result.stdout:
        fail(f"the model run failed, see {folder / 'model_sfdr.log'}")
    return model_runs.read_quarters(record, codes).mean(axis=1)


def held_distortion(changes, start, cycles):
    """NRZ SFDR, HD2, HD3 and the worst spur's bin of a record of the output held between its changes."""
    amplitudes = model_compare.held_amplitudes(changes, start, RECORD / SAMPLE_RATE, RECORD // 2)
    return measure.nrz_distortion(amplitudes, cycles, RECORD)


def evaluate(currents, codes, slices, changes, edges):
    """Static linearity from the ramp's sample means, and each tone's distortion from the continuous output.

    The SFDR and the second harmonic are read from the output as it steps, as the images bench reads the
    transistors'. The ideal 6-bit codes held for a sample each set the floor, and the sample means less their
    best straight line in the codes give the errors alone."""
    levels = ramp_levels(currents)
    inl, dnl, lsb, inl_code, dnl_code = measure.inl_dnl(levels)
    print(f"model ramp: full scale {(levels[-1] - levels[0]) / 2 * 1e3:.4f} mA, worst INL at code {inl_code}, "
          f"worst DNL at step {dnl_code}", flush=True)
    taken = model_compare.sample_edges(edges, codes)
    held_codes = np.column_stack((np.arange(len(codes)) / SAMPLE_RATE, codes))
    worst, ideal, errors, second = None, None, None, None
    for cycles, (start, stop) in slices.items():
        sfdr, hd2, hd3, spur = held_distortion(changes, taken[start], cycles)
        floor, _, _, _ = held_distortion(held_codes, start / SAMPLE_RATE, cycles)
        error = error_sfdr(currents[start:stop], codes[start:stop], cycles)
        tone = cycles * SAMPLE_RATE / RECORD
        print(f"tone {tone / 1e6:.2f} MHz: SFDR {sfdr:.2f} dBc, worst spur at {spur * SAMPLE_RATE / RECORD / 1e6:.2f} "
              f"MHz, HD2 {hd2:.2f} dBc, HD3 {hd3:.2f} dBc, ideal 6-bit codes {floor:.2f} dBc, errors alone "
              f"{error:.2f} dBc", flush=True)
        if worst is None or sfdr < worst[0]:
            worst = (sfdr, tone)
        ideal = floor if ideal is None else min(ideal, floor)
        errors = error if errors is None else min(errors, error)
        second = hd2 if second is None else max(second, hd2)
    return inl, dnl, worst, ideal, errors, second


def main():
    folder, header, netlist, vdd, vterm, corner = model_runs.environment()
    # Skip the bias run, because the stream starts long after the model has woken.
    model_runs.run_block_runs(folder, header, netlist, model_compare.BLOCK_RUNS)
    parameters = model_compare.parameters(folder, vdd, vterm)
    model_runs.write_parameters(folder / "mmdac6_model_parameters.svh", parameters, corner)
    codes, slices = stream()
    wave = folder / "model_sfdr_wave.txt"
    currents = run_stream(folder, codes, model_runs.window_delay(parameters), wave)
    changes, edges = model_compare.read_wave(wave)
    inl, dnl, (sfdr, tone), ideal, errors, hd2 = evaluate(currents, codes, slices, changes, edges)
    report("sfdr_dbc", sfdr)
    report("worst_tone_mhz", tone / 1e6)
    report("hd2_dbc", hd2)
    report("ideal_sfdr_dbc", ideal)
    report("error_sfdr_dbc", errors)
    report("inl_lsb", inl)
    report("dnl_lsb", dnl)
    model_runs.cpu_report()


if __name__ == "__main__":
    measure.main_guard(main)
