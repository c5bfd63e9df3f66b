import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402
from spice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Parse(unittest.TestCase):
    def test_values(self):
        text = "gain_db = 2.95e+01\n  ty                  =  1.500000e-09\nnoise\n"
        self.assertEqual(spice.parse_values(text), {"gain_db": 29.5, "ty": 1.5e-9})

    def test_failures_in_log(self):
        for line in (" meas tran tx when v(a)=2 rise=1 failed!",
                     "Error: measure  tx  when(WHEN) : out of interval",
                     "Warning from checkvalid: vector tx is not available or has zero length.",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                     "Note: Transient op started"):
            with self.assertRaises(SimulationError, msg=line):
                spice.check_log("fine\n" + line + "\n")
        spice.check_log("Note: Simulation executed from .control section\n")


class DeckLog(unittest.TestCase):
    def test_missing_and_failed_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                spice.check_deck_log(Path(folder) / "run.log")
            log = Path(folder) / "run.log"
            log.write_text("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
            with self.assertRaises(SimulationError):
                spice.check_deck_log(log)
            log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
            spice.check_deck_log(log)


class Environment(unittest.TestCase):
    def test_missing_variables(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(SimulationError):
                spice.environment()

    def test_missing_header_file(self):
        with tempfile.TemporaryDirectory() as folder:
            settings = {"SIGNOFF_HEADER": f"{folder}/none.spice",
                        "SIGNOFF_NETLIST": f"{folder}/none.spice", "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, settings, clear=True):
                with self.assertRaises(SimulationError):
                    spice.environment()


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is needed")
class CellCopy(unittest.TestCase):
    NETLIST = """* cells
.subckt core rf out vss
X0 out gate rf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58
C0 gate vss 1.5f
.ends
.subckt other a b
R1 a b 1k
.ends
"""

    def copy(self, *args, **kwargs):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(self.NETLIST)
            header = Path(folder) / "header.spice"
            header.write_text("* corner\n")
            environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, environment):
                return spice.cell_copy(*args, **kwargs).read_text()

    def test_inner_net_brought_out(self):
        text = self.copy("core", "core_probe", ports=("gate",))
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt core_probe rf out vss gate")
        self.assertEqual(lines[1], "X0 out gate rf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58")
        self.assertEqual(lines[-1], ".ends core_probe")
        self.assertNotIn("R1", text)

    def test_edit_sees_the_body(self):
        text = self.copy("core", "core_edit", edit=lambda body: [line.replace(" rf ", " rf_main ") for line in body])
        self.assertIn("X0 out gate rf_main vss", text)

    def test_missing_cell_or_net_fails(self):
        with self.assertRaises(SimulationError):
            self.copy("nocell", "copy")
        with self.assertRaises(SimulationError):
            self.copy("core", "copy", ports=("nonet",))


class Run(unittest.TestCase):
    def test_divider(self):
        with tempfile.TemporaryDirectory() as folder:
            values = spice.run("divider", (CASES / "spice_divider.sp").read_text(),
                               expect=["vout"], workdir=folder)
            self.assertAlmostEqual(values["vout"], 0.6, places=6)

    def test_failed_measure(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                spice.run("failed", (CASES / "spice_failed_measure.sp").read_text(), workdir=folder)

    def test_missing_value(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SimulationError):
                spice.run("divider", (CASES / "spice_divider.sp").read_text(),
                          expect=["vout", "gain_db"], workdir=folder)


class Columns(unittest.TestCase):
    def test_read(self):
        columns = spice.read_columns(CASES / "wrdata_two.txt", ["v(a)", "v(b)"])
        self.assertEqual(list(columns["time"]), [0.0, 1e-9, 2e-9])
        self.assertEqual(list(columns["v(b)"]), [0.5, 0.25, 0.125])

    def test_garbled(self):
        with self.assertRaises(SimulationError):
            spice.read_columns(CASES / "wrdata_two.txt", ["v(c)"])
        with self.assertRaises(SimulationError):
            spice.read_columns(CASES / "no_such_file.txt", ["v(a)"])
        with self.assertRaises(SimulationError):
            spice.read_columns(CASES / "wrdata_no_heading.txt", ["v(a)"])


if __name__ == "__main__":
    unittest.main()
