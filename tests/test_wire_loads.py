# ---------------------------------------------------------------------------
# test_wire_loads.py   one file holds the loads of the wires between blocks
# ---------------------------------------------------------------------------
# The window, overlap and coefficient rows must all judge the same wire loads,
# so netlist/modulator.spice holds the blocks alone, no bench puts a fixed
# capacitor on a net between blocks, and every bench that joins two blocks
# instantiates wire_loads from netlist/wire_loads.spice.

import glob
import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# Benches that still break the rule, with the reason
KNOWN_MISSES = {
    # With the wire loads the first operating point of one model_offset
    # mismatch sample (typical, sample 15) did not converge (gmin and source
    # stepping failed), so the bench runs without them until its servo
    # operating point is made robust (doc/failures.rst 4.5).
    "loop_integrators.sp": "operating point of a mismatch sample does not converge with the loads",
}


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[;$]\s|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subckt_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {name}")


def netlist_lines(lines):
    """The lines outside .control blocks."""
    kept, control = [], False
    for line in lines:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            kept.append(line)
    return kept


def instances(lines):
    """Subcircuit names of the X lines, outside .control blocks."""
    return [[word for word in line.split() if "=" not in word][-1]
            for line in netlist_lines(lines) if line.startswith("x")]


def findings(text, blocks, nets):
    """What breaks the rule in one bench: fixed loads on block nets, or no wire_loads."""
    lines = logical_lines(text)
    problems = []
    for line in netlist_lines(lines):
        words = line.split()
        if not line.startswith("c") or len(words) < 4:
            continue
        for node in words[1:3]:
            if node.split(".")[-1] in nets:
                problems.append(f"fixed load {words[0]} on the block net {node}")
    used = instances(lines)
    joined = {name for name in used if name in blocks}
    if ("modulator" in used or len(joined) >= 2) and "wire_loads" not in used:
        problems.append(f"joins {', '.join(sorted(joined | ({'modulator'} & set(used))))}"
                        " without the wire_loads subcircuit")
    return problems


def bench_text(path):
    """A bench with its own benches/*.inc includes inlined, as tools/loop_bench.py reads it."""
    with open(path) as handle:
        text = handle.read()
    out = []
    for line in text.split("\n"):
        match = re.match(r"\s*\.include\s+\$ROOT/(benches/\S+\.inc)\s*$", line, re.IGNORECASE)
        out.append(bench_text(os.path.join(ROOT, match.group(1))) if match else line)
    return "\n".join(out)


def project():
    with open(os.path.join(ROOT, "netlist", "wire_loads.spice")) as handle:
        nets = set(subckt_ports(handle.read(), "wire_loads")) - {"vss"}
    with open(os.path.join(ROOT, "netlist", "modulator.spice")) as handle:
        top = handle.read()
    blocks = set(instances([line for line in logical_lines(top)]))
    return top, blocks, nets


class WireLoads(unittest.TestCase):

    def test_top_holds_blocks_alone(self):
        top, blocks, nets = project()
        inside = False
        for line in logical_lines(top):
            if line.startswith(".subckt modulator"):
                inside = True
            elif line.startswith(".ends"):
                inside = False
            elif inside:
                self.assertTrue(line.startswith("x"), f"netlist/modulator.spice holds {line}")
        self.assertGreaterEqual(len(blocks), 8)

    def test_every_block_net_has_a_load(self):
        top, blocks, nets = project()
        for net in ("u", "ub", "v", "vb", "vcg", "strobe", "comp", "s2p", "o2n"):
            self.assertIn(net, nets)

    def test_benches(self):
        top, blocks, nets = project()
        paths = sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp")))
        self.assertGreater(len(paths), 10)
        for path in paths:
            if os.path.basename(path) in KNOWN_MISSES:
                continue
            with self.subTest(bench=os.path.basename(path)):
                self.assertEqual(findings(bench_text(path), blocks, nets), [])

    @unittest.expectedFailure
    def test_known_misses(self):
        """Listed misses: they fail this rule until mended, and are reported, not gating."""
        top, blocks, nets = project()
        for name in KNOWN_MISSES:
            self.assertEqual(findings(bench_text(os.path.join(ROOT, "benches", name)), blocks, nets), [])

    def test_fixed_load_is_found(self):
        top, blocks, nets = project()
        with open(os.path.join(CASES, "bench_fixed_wire_load.sp")) as handle:
            problems = findings(handle.read(), blocks, nets)
        self.assertEqual(problems, ["fixed load cu on the block net u",
                                    "fixed load cstrobe on the block net xdut.strobe"])

    def test_missing_wire_loads_is_found(self):
        top, blocks, nets = project()
        with open(os.path.join(CASES, "bench_no_wire_loads.sp")) as handle:
            problems = findings(handle.read(), blocks, nets)
        self.assertEqual(problems, ["joins clock_phases, level_up without the wire_loads subcircuit"])

    def test_control_block_is_not_read(self):
        top, blocks, nets = project()
        text = ".control\ncompose u values 1 2\n.endc\n"
        self.assertEqual(findings(text, blocks, nets), [])


if __name__ == "__main__":
    unittest.main()
