"""A Manchester chain node's whole capacitance against the charge of a 0 to VDD ramp."""

import os
import re
from pathlib import Path

from tarc.corners import Corner
from tarc.leak import adder_inputs, topology_netlist
from tarc.netlist import subckt_ports
from tarc.nodecap import capacitances
from tarc.spice import _lib_lines, ngspice

ROOT = Path(__file__).resolve().parents[2]
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
TOPOLOGY = "manchester_add4"
NODE = "xdut.xslice.n1"
RAMPS = (1e-9, 2e-9, 4e-9)     # s
HOLD = 1e-9                    # s

# Bit 0 propagates a high carry-in, so n1's pass gate pulls it towards VDD and its current
# dies away at the top of the ramp. Bit 1 kills, so the pass gate to n2 is off.
STATE = {**{name: 0 for name in adder_inputs(4)}, "A0": 1, "CI": 1}


def built(*parts):
    path = ROOT.joinpath("build", *parts)
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make lib first"
    return path


def ramp_charges(netlist, ports, folder):
    """Charge into the node over each ramp and the hold after it, less the hold's own conduction."""
    vdd = TT.vdd
    lines = ["* manchester_add4 n1 ramps"] + _lib_lines(KIT, TT)
    lines += [f".temp {TT.temp:g}", ".option noopiter", f".include {netlist}"]
    lines += [f"xdut {' '.join(port.lower() for port in ports)} {TOPOLOGY}", f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in STATE.items()]
    lines += [f"vramp {NODE} 0 pwl(0 0 1 0)", ".control"]
    for index, length in enumerate(RAMPS):
        top, end = HOLD + length, 2 * HOLD + length
        step = length / 50
        lines += [f"alter @vramp[pwl] = [ 0 0 {HOLD:g} 0 {top:.6g} {vdd:g} {end:.6g} {vdd:g} ]",
                  f"tran {step:.6g} {end + step:.6g} 0 {step:.6g}",
                  f"meas tran total{index} integ i(vramp) from={HOLD:g} to={end:.6g}",
                  f"meas tran final{index} find i(vramp) at={end:.6g}",
                  f'echo "RAMP {index} $&total{index} $&final{index}"']
    lines += ["quit", ".endc", ".end"]
    text, _ = ngspice(folder, "\n".join(lines) + "\n", KIT, "n1 ramps")
    found = {int(index): (float(total), float(final))
             for index, total, final in re.findall(r"^RAMP (\d+) (\S+) (\S+)$", text, re.M)}
    assert sorted(found) == list(range(len(RAMPS))), text[-2000:]
    return [-(found[index][0] - found[index][1] * HOLD) for index in range(len(RAMPS))]


def test_manchester_node_against_ramp_charge(tmp_path):
    """The pass gate conducts all through the ramp, so no state leaves n1 undriven. Its charge
    is C V + I T for a ramp of length T, and the two shortest ramps give C V at T = 0; the
    longest must lie on the same line."""
    built("extracted", "tarc_cc_manch4.spice")
    built("extracted", "sg13g2_xor2_1.spice")
    netlist = topology_netlist(ROOT, KIT, TOPOLOGY)
    ports = subckt_ports(netlist, TOPOLOGY)

    charges = ramp_charges(netlist, ports, tmp_path / "ramps")
    (short, middle, long), (first, second, third) = RAMPS, charges
    slope = (second - first) / (middle - short)
    ramp = first - slope * short
    assert abs(third - (ramp + slope * long)) < 0.02 * ramp, (charges, ramp)

    forced = capacitances(netlist, TOPOLOGY, ports, [NODE], TT, STATE, KIT, tmp_path / "nodecap")[NODE] * TT.vdd
    assert 0.9 < forced / ramp < 1.1, (forced, ramp, charges)
