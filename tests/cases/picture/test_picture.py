import os
import struct
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.normpath(os.path.join(HERE, "..", "..", "..", "doc", "layout", "picture.py"))


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n":
        raise AssertionError(f"{path} is not a PNG")
    return struct.unpack(">II", head[16:24])


class Picture(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.gds = os.path.join(self.folder.name, "small.gds")
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("small")
        top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
        top.shapes(layout.layer(236, 0)).insert(db.Box(1000, 1000, 9000, 9000))
        top.shapes(layout.layer(236, 0)).insert(db.Text("block", db.Trans(1000, 8000)))
        top.shapes(layout.layer(50, 0)).insert(db.Box(12000, 2000, 15000, 4000))
        layout.write(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_draws_the_cell_to_a_png_of_the_width_asked(self):
        png = os.path.join(self.folder.name, "out", "small.png")
        result = self.run_script(self.gds, "small", png)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(png_size(png)[0], 800)
        # the cell is twice as wide as it is high, with a margin on every side
        self.assertAlmostEqual(png_size(png)[1], 400, delta=20)
        narrow = os.path.join(self.folder.name, "narrow.png")
        self.assertEqual(self.run_script(self.gds, "small", narrow, "--width", "200").returncode, 0)
        self.assertEqual(png_size(narrow)[0], 200)

    def test_a_missing_gds_fails_clearly(self):
        png = os.path.join(self.folder.name, "none.png")
        missing = os.path.join(self.folder.name, "absent.gds")
        result = self.run_script(missing, "small", png)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stderr.strip(), f"picture: {missing}: no such file")
        self.assertFalse(os.path.exists(png))

    def test_a_missing_cell_fails_clearly(self):
        png = os.path.join(self.folder.name, "none.png")
        result = self.run_script(self.gds, "rosc_floorplan", png)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stderr.strip(), f"picture: {self.gds} holds no cell named rosc_floorplan; its top cells are small")
        self.assertFalse(os.path.exists(png))

    def test_a_garbled_gds_fails_clearly(self):
        garbled = os.path.join(self.folder.name, "garbled.gds")
        with open(garbled, "wb") as f:
            f.write(b"not a stream file at all")
        result = self.run_script(garbled, "small", os.path.join(self.folder.name, "none.png"))
        self.assertEqual(result.returncode, 1)
        self.assertTrue(result.stderr.startswith(f"picture: {garbled} is not a readable GDS file"), result.stderr)

    def test_missing_arguments_fail(self):
        result = self.run_script(self.gds)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
