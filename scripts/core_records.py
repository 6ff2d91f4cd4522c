"""The core as transistors behind a lead, playing a full-scale tone in one mode."""

import numpy as np

import measure
import spice_run
import tone_sources
from measure import fail

ROOT = spice_run.ROOT
SAMPLE = 2.5e-9
RECORD_SAMPLES = 128
CYCLES = 15
# mode pins (mode0, mode1) of each mode
PINS = {"nrz": (0, 0), "rc": (1, 0), "rcr": (0, 1)}
# Eight samples of lead: after four, the first three samples still differ by up to 0.09 LSB from a run
# that has been playing for long, in the part of each sample where the gates switch.
LEAD_SAMPLES = 8
EDGE_TOLERANCE = 0.2 * SAMPLE


def tone_data(start, writer, samples=RECORD_SAMPLES, cycles=CYCLES):
    """Data sources of the tone from the given sample on, as a record that repeats.

    The deck launches the first of them on the first sample edge, so that a lead of LEAD_SAMPLES
    plays the samples that precede its record."""
    codes = np.roll(measure.tone_codes(samples, cycles), -start)
    text = [f"* mmdac6 tone data from sample {start % samples}, written by {writer}"]
    text += [tone_sources.source_line(name, levels) for name, levels in tone_sources.bit_streams(codes).items()]
    return "\n".join(text) + "\n"


def core_deck(title, mode, header, netlist, samples, record, extra="", step="50p"):
    """The core as transistors behind a lead of LEAD_SAMPLES, then samples of the tone in one mode.

    The enables are high from the start, so the reference and bias lines start settled. record is
    the wrdata line, into record.txt, extra any elements the bench adds and step the largest time step."""
    mode0, mode1 = PINS[mode]
    return f"""mmdac6 {title}, {mode} mode
.include {header}
.include {netlist}
.include {ROOT}/cells/mmdac6_core.spice
.include {ROOT}/benches/core_fixture.spice
.include tone_data.spice

.param tsample=2.5n clock_pulses=0
.param tfirst={{tedge0 + {LEAD_SAMPLES}*tsample}}
.param tlaunch={{tedge0 - 0.5*tsample}}
.csparam tfirst={{tfirst}}

vmode0 mode0_src 0 {{{mode0}*vdd}}
vmode1 mode1_src 0 {{{mode1}*vdd}}
vref_en ref_en_src 0 {{vdd}}
vbias_en bias_en_src 0 {{vdd}}
vprebias prebias_src 0 0
{extra}
.tran 10p {{tfirst + {samples}*tsample}} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
echo "$&tedge0 $&tfirst" > timing.txt
wrdata record.txt {record}
rusage everything
.endc
.end
"""


def timing(work):
    """Time of the first sample edge and of the record's first sample, as the deck wrote them."""
    path = work / "timing.txt"
    if not path.is_file():
        fail(f"{path}: missing")
    try:
        edge, first = (float(word) for word in path.read_text().split()[:2])
    except ValueError:
        fail(f"{path}: two numbers expected")
    return edge, first
