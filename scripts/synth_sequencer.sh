#!/usr/bin/env bash
# Sequencer synthesis to kit cells
set -euo pipefail

cd "$(dirname "$0")/.."

pdk_root=${PDK_ROOT:-/opt/pdk}
cell_dir=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cell_spice=$cell_dir/spice/sg13g2_stdcell.spice
out_dir=build/sequencer
top=mmdac6_sequencer

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
mkdir -p "$out_dir"

# Synthesise and map to the typical corner
echo "synth_sequencer: yosys on rtl/$top.sv"
yosys -q -l "$out_dir/synth.log" -p "
    read_liberty -lib $liberty
    read_slang rtl/$top.sv --top $top
    synth -top $top -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    splitnets -ports
    opt_clean -purge
    check -assert
    tee -o $out_dir/stat.txt stat -liberty $liberty
    write_verilog -noattr $out_dir/$top.v
    write_json $out_dir/$top.json
"
awk '/ cells$/ { printf "synth_sequencer: %d cells, %.1f um2\n", $1, $2 }' "$out_dir/stat.txt"

# Write the SPICE view with the kit's own pin order.
# Liberty lists the pins in another order than the kit's SPICE subcircuits,
# so every instance is written from the subcircuit header, with VDD and VSS
# on the macro rails.
echo "synth_sequencer: writing $out_dir/$top.spice"
python3 - "$out_dir/$top.json" "$cell_spice" "$out_dir/$top.spice" "$top" <<'PYTHON'
import json
import re
import sys

netlist_path, cell_spice_path, spice_path, top = sys.argv[1:5]
port_order = ["vdd", "vss", "dclk", "rst_n", "pd", "ref_en", "prebias", "bias_en", "ready"]
rails = {"VDD": "vdd", "VSS": "vss"}

# Read the kit's pin orders
kit_pins = {}
with open(cell_spice_path) as handle:
    for line in handle:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            kit_pins[words[1]] = words[2:]

module = json.load(open(netlist_path))["modules"][top]

# Name every net bit, public names first
def clean(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", "")).strip("_").lower()

bit_names = {}
for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
    bits = net["bits"]
    for index, bit in enumerate(bits):
        if isinstance(bit, int) and bit not in bit_names and not net.get("hide_name", 0):
            bit_names[bit] = clean(name) if len(bits) == 1 else "%s_%d" % (clean(name), index)

def net_name(bit):
    if not isinstance(bit, int):
        raise SystemExit("synth_sequencer: constant %r left on a cell pin, tie cells expected" % bit)
    return bit_names.get(bit, "net%d" % bit)

ports = {name: port for name, port in module["ports"].items()}
missing = set(port_order[2:]) - set(ports)
if missing:
    raise SystemExit("synth_sequencer: ports missing from the netlist: %s" % sorted(missing))
for name in port_order[2:]:
    bit = ports[name]["bits"][0]
    if bit_names.get(bit) != name:
        raise SystemExit("synth_sequencer: port %s shares its net with %s" % (name, bit_names.get(bit)))

# Write one instance a cell
lines = [
    "* %s, synthesised to sg13g2 standard cells" % top,
    "",
    ".subckt %s %s" % (top, " ".join(port_order)),
]
counts = {}
for index, (name, cell) in enumerate(module["cells"].items()):
    kind = cell["type"]
    if not kind.startswith("sg13g2_") or kind not in kit_pins:
        raise SystemExit("synth_sequencer: %s is not a kit cell" % kind)
    pins = []
    for pin in kit_pins[kind]:
        if pin in rails:
            pins.append(rails[pin])
        elif pin in cell["connections"]:
            pins.append(net_name(cell["connections"][pin][0]))
        else:
            raise SystemExit("synth_sequencer: pin %s of %s is not connected" % (pin, kind))
    lines.append("x%d %s %s" % (index, " ".join(pins), kind))
    counts[kind] = counts.get(kind, 0) + 1
lines += [".ends %s" % top, ""]

with open(spice_path, "w") as handle:
    handle.write("\n".join(lines))
print("synth_sequencer: %d instances, %d flops" % (sum(counts.values()),
      sum(number for kind, number in counts.items() if kind.startswith("sg13g2_df"))))
PYTHON

echo "synth_sequencer: done"
