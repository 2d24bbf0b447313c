import contextlib
import io
import os
import tempfile
import unittest

from benches import measure, probes


def table():
    time = [n * 1e-10 for n in range(401)]
    edges = (5e-9, 15e-9, 25e-9, 35e-9)
    accessed = (5e-9, 15e-9, 35e-9)

    def inside(moment, start, end):
        return start <= moment < end

    return {
        "time": time,
        "v(clk)": [1.2 if any(inside(t, e, e + 5e-9) for e in edges) else 0.0 for t in time],
        "v(vwl)": [0.77 if any(inside(t, e + 1e-9, e + 3e-9) for e in accessed) else 0.8 + 0.001 * (t > 30e-9) for t in time],
        "v(xdut.xmacro.vdac)": [0.79] * len(time),
        "v(xdut.m_en)": [1.2] * len(time),
        "v(xdut.m_we)": [0.0 if inside(t, 10e-9, 20e-9) else 1.2 for t in time],
        "v(xdut.xmacro.wl15)": [0.8 if any(inside(t, e + 0.5e-9, e + 3e-9) for e in accessed) else 0.0 for t in time],
        "v(code0)": [1.2 if t < 30e-9 else 0.0 for t in time],
        "v(code1)": [0.0 if t < 30e-9 else 1.2 for t in time],
        "v(code2)": [1.2] * len(time),
        "v(code3)": [0.0] * len(time),
    }


class Accesses(unittest.TestCase):
    def test_known_accesses(self):
        found = probes.accesses(table(), 1.2)
        self.assertEqual([(a["code"], a["kind"]) for a in found], [(5, "write"), (5, "read"), (6, "write")])
        self.assertAlmostEqual(found[0]["time"], 4.95e-9, delta=1e-12)
        self.assertAlmostEqual(found[0]["before"], 0.8, delta=1e-9)
        self.assertAlmostEqual(found[0]["lowest"], 0.77, delta=1e-9)
        self.assertAlmostEqual(found[2]["before"], 0.801, delta=1e-9)
        self.assertAlmostEqual(found[2]["tap"], 0.79, delta=1e-9)

    def test_probes_split_at_a_new_code(self):
        groups = probes.probes(probes.accesses(table(), 1.2))
        self.assertEqual([(code, len(group)) for code, group in groups], [(5, 2), (6, 1)])
        text = probes.report(groups)
        self.assertIn("code  5", text.splitlines()[0])
        self.assertIn("W +10.0/-20.0  R +10.0/-20.0", text.splitlines()[0])
        self.assertIn("W +11.0/-20.0", text.splitlines()[1])

    def test_disabled_cycles_are_not_accesses(self):
        waves = table()
        waves["v(xdut.m_en)"] = [0.0] * len(waves["time"])
        self.assertEqual(probes.accesses(waves, 1.2), [])

    def test_missing_column_fails(self):
        waves = table()
        del waves["v(xdut.xmacro.wl15)"]
        with self.assertRaises(measure.MeasureError):
            probes.accesses(waves, 1.2)

    def test_supply_from_header(self):
        self.assertEqual(probes.supply_of("* tt\n.temp 27\n.param vdd=1.2\n.param vref=1.0\n"), 1.2)
        with self.assertRaises(measure.MeasureError):
            probes.supply_of(".param vref=1.0\n")

    def test_main_reads_a_run_folder(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        waves = table()
        names = list(waves)
        with open(os.path.join(folder.name, "search.txt"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in zip(*(waves[name] for name in names)):
                handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
        with open(os.path.join(folder.name, "header.spice"), "w") as handle:
            handle.write(".param vdd=1.2\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            probes.main(folder.name)
        self.assertEqual(len(printed.getvalue().splitlines()), 3)
        self.assertIn("probe  2 code  6", printed.getvalue())
