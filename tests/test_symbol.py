import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "gersc_symbol.sch")

# The case wires each pin of the symbol to a label of its own
WIRING = {"BATTERY": "VIN", "GND": "VSS", "RAIL": "VOUT", "CLOCK": "CLK", "REFERENCE": "VREF",
          "CODE0": "TRIM0", "CODE1": "TRIM1", "CODE2": "TRIM2", "CODE3": "TRIM3"}


def subckt_ports():
    with open(os.path.join(ROOT, "spice", "gersc.spice")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "gersc"]:
                return words[2:]
    raise AssertionError("spice/gersc.spice has no .subckt gersc line")


def test_symbol_pins_follow_the_top_level(tmp_path):
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    os.makedirs(os.path.join(os.path.expanduser("~"), ".xschem"), exist_ok=True)
    library = "append XSCHEM_LIBRARY_PATH :" + os.path.join(ROOT, "xschem") + "; set undo_type memory"
    # xschem's exit status is not zero after a good netlist, so the netlist itself is the check
    result = subprocess.run(["xschem", "-q", "-x", "-n", "-s", "--rcfile", rcfile, "--tcl", library, "-o", str(tmp_path),
                             CASE], capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "gersc_symbol.spice"
    assert netlist.exists(), f"xschem wrote no netlist: {result.stderr}"
    lines = netlist.read_text().splitlines()
    calls = [line.split() for line in lines if line.startswith("xmacro ")]
    assert len(calls) == 1, "the symbol gave no instance line"
    nets, model = calls[0][1:-1], calls[0][-1]
    assert model == "gersc"
    assert [WIRING[net] for net in nets] == subckt_ports()
