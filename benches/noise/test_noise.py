"""Known-answer tests of the noise bench's readers and spectra: python3 -m unittest discover benches/noise"""

import os
import tempfile
import unittest

import numpy as np

import noise
import psd
from netlist import Library, NetlistError, parse_subckts
from spicefiles import (FileFormatError, ParamsError, device_noise, need, noise_entry, read_columns, read_params,
                        read_raw_ascii)

F_REF = 250e6
T = 1 / F_REF


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Spectra(unittest.TestCase):
    white = psd.Spectrum([1e3, 1e12], [2e-23, 2e-23])

    def triangle(self, peak, half):
        return psd.Kernel.raw([0.0, half, 2 * half], [0.0, peak, 0.0])

    def test_triangle_energy_and_area(self):
        kernel = self.triangle(3e4, 200e-12)
        self.assertAlmostEqual(kernel.energy() / (2 * 3e4 ** 2 * 200e-12 / 3), 1.0, places=9)
        self.assertAlmostEqual(kernel.area() / (3e4 * 200e-12), 1.0, places=9)

    def test_transform_matches_direct_integral(self):
        rng = np.random.default_rng(7)
        u = np.sort(rng.uniform(0, 3e-9, 9))
        h = rng.normal(0, 1e4, 9)
        kernel = psd.Kernel(u, h)
        fine = np.linspace(kernel.u[0], kernel.u[-1], 200001)
        values = np.interp(fine, kernel.u, kernel.h)
        for f in (0.0, 1e6, 3.1e8, 2.2e9):
            phase = np.exp(-2j * np.pi * f * fine)
            direct = psd.trapezoid(values * phase.real, fine) + 1j * psd.trapezoid(values * phase.imag, fine)
            self.assertAlmostEqual(abs(kernel.transform(f)[0] - direct) / abs(direct), 0.0, places=4)

    def test_white_noise_through_triangle(self):
        # S_x = S T integral h^2, so the edge variance is (S/2) integral h^2
        kernel = self.triangle(3e4, 200e-12)
        freq = psd.output_grid()
        result = psd.sampled_psd(kernel, self.white, F_REF, freq)
        expected = 2e-23 * T * kernel.energy()
        self.assertTrue(np.allclose(result, expected, rtol=2e-3))
        variance = psd.rms(np.linspace(1, F_REF / 2, 1001), np.full(1001, expected), 1, F_REF / 2) ** 2
        self.assertAlmostEqual(variance / (1e-23 * kernel.energy()), 1.0, places=4)

    def test_doubled_kernel_quadruples_psd(self):
        kernel = self.triangle(3e4, 200e-12)
        one = psd.sampled_psd(kernel, self.white, F_REF, [1e6])
        two = psd.sampled_psd(kernel.scaled(2), self.white, F_REF, [1e6])
        self.assertAlmostEqual(two[0] / one[0], 4.0, places=6)

    def test_flicker_follows_kernel_area(self):
        flicker = psd.Spectrum([1e3, 1e12], [1e-20, 1e-20 * 1e3 / 1e12])
        kernel = self.triangle(2e4, 100e-12)
        low = psd.sampled_psd(kernel, flicker, F_REF, [1e5])
        self.assertAlmostEqual(low[0] / (kernel.area() ** 2 * flicker(1e5)[0]), 1.0, delta=0.01)

    def test_lag_sign(self):
        # Equal responses on this edge and the next add at low offsets and cancel at f_ref/2.
        same = psd.Kernel.raw([-10e-12, 0, 10e-12, T - 10e-12, T, T + 10e-12], [0, 1e4, 0, 0, 1e4, 0])
        opposite = same.scaled(1.0)
        opposite.h = np.array([0, 1e4, 0, 0, -1e4, 0])
        freq = [1e5, 0.49 * F_REF]
        a = psd.sampled_psd(same, self.white, F_REF, freq)
        b = psd.sampled_psd(opposite, self.white, F_REF, freq)
        self.assertGreater(a[0], 50 * a[1])
        self.assertGreater(b[1], 50 * b[0])
        # 4 cos^2(0.01 pi) against 4 at the low offset
        self.assertAlmostEqual(a[0] / b[1], 1 / np.cos(0.01 * np.pi) ** 2, places=4)

    def test_window(self):
        self.assertAlmostEqual(abs(psd.uniform_window([3e7], 1, T / 8)[0]), 1.0)
        self.assertAlmostEqual(abs(psd.uniform_window([1.0], 10, T / 8)[0]), 1.0, places=6)
        self.assertAlmostEqual(abs(psd.uniform_window([1 / (10 * T / 8)], 10, T / 8)[0]), 0.0, places=9)

    def test_switched_current(self):
        white = psd.Spectrum([1, 1e9], [4e-24, 4e-24])
        flicker = psd.Spectrum([1, 1e9], [1e-20, 1e-29])
        result = psd.switched_current_psd(white, flicker, 0.05, np.array([1.0]))
        self.assertAlmostEqual(result[0] / (0.05 * 4e-24 + 0.0025 * 1e-20), 1.0, places=9)
        with self.assertRaises(psd.SpectrumError):
            psd.switched_current_psd(white, flicker, 0.0, np.array([1.0]))

    def test_spectrum_reading(self):
        spectrum = psd.Spectrum([1e3, 1e5, 1e7], [1e-18, 1e-20, 1e-22])
        self.assertAlmostEqual(spectrum(1e4)[0] / 1e-19, 1.0, places=9)
        self.assertAlmostEqual(spectrum(1e2)[0] / 1e-17, 1.0, places=9)
        self.assertAlmostEqual(spectrum(1e9)[0] / 1e-22, 1.0, places=9)

    def test_rejects_bad_inputs(self):
        with self.assertRaises(psd.SpectrumError):
            psd.Spectrum([1e5, 1e3], [1, 1])
        with self.assertRaises(psd.SpectrumError):
            psd.Spectrum([1e3, 1e5], [1, -1])
        with self.assertRaises(psd.SpectrumError):
            psd.Kernel([0, 0], [1, 2])
        with self.assertRaises(psd.SpectrumError):
            psd.Kernel([0, np.nan], [1, 2])
        with self.assertRaises(psd.SpectrumError):
            psd.sampled_psd(self.triangle(1, 1e-10), self.white, F_REF, [F_REF])

    def test_grid(self):
        grid = psd.output_grid()
        self.assertEqual(grid[0], 1e4)
        self.assertEqual(grid[-1], 1.25e8)
        self.assertTrue(np.all(np.diff(grid) > 0))


class Files(unittest.TestCase):
    def test_params(self):
        path = write("# made by a test\ncorner = tt\nvctrl_grid_v = 0.4 0.8 1.2\n\nline_delay_ns_b0 = 5 4.5 4\n")
        params = read_params(path)
        self.assertEqual(params["corner"], ["tt"])
        self.assertEqual(need(params, "vctrl_grid_v", 3), [0.4, 0.8, 1.2])
        with self.assertRaisesRegex(ParamsError, "line_delay_ns_b1 is missing"):
            need(params, "line_delay_ns_b1")
        with self.assertRaisesRegex(ParamsError, "has 3 values, 2 expected"):
            need(params, "vctrl_grid_v", 2)

    def test_params_garbled(self):
        for text, message in (("corner = tt\nvdd_v 1.8\n", ":2: no '='"),
                              ("vdd_v = 1.8\nvdd_v = 1.7\n", "given twice"),
                              ("vdd_v = 1.8x\n", "not a number"),
                              ("Vdd = 1\n", "unreadable")):
            with self.assertRaisesRegex(ParamsError, message):
                read_params(write(text))
        with self.assertRaises(ParamsError):
            read_params("/nonexistent/file.params")

    def test_noise_entries(self):
        self.assertEqual(noise_entry("onoise.m.xline.xcell4.xmip.msky130_fd_pr__nfet_01v8.1overf"),
                         ("xline.xcell4.xmip", "msky130_fd_pr__nfet_01v8", "1overf"))
        self.assertEqual(noise_entry("onoise.m.xc0.x1.x0.msky130_fd_pr__nfet_01v8"),
                         ("xc0.x1.x0", "msky130_fd_pr__nfet_01v8", None))
        self.assertEqual(noise_entry("onoise_r.xbias.xr1.rbody_thermal"), ("xbias.xr1", "rbody", "thermal"))
        self.assertEqual(noise_entry("onoise_q.xbias.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic"),
                         ("xbias.xqa", "qsky130_fd_pr__pnp_05v5_w3p40l3p40", "ic"))
        plot = {"onoise.m.xa.msky130_fd_pr__nfet_01v8": np.array([5.0]),
                "onoise.m.xa.msky130_fd_pr__nfet_01v8.1overf": np.array([3.0]),
                "onoise.m.xa.msky130_fd_pr__nfet_01v8.id": np.array([4.0]),
                "onoise_r.xr.rbody": np.array([1.0]), "onoise_r.xr.rhead": np.array([2.0])}
        parts = device_noise(plot)
        self.assertEqual(parts["xa"][0][0], 25.0)
        self.assertEqual(parts["xa"][1][0], 9.0)
        self.assertEqual(parts["xr"][0][0], 5.0)
        with self.assertRaises(FileFormatError):
            device_noise({"onoise.m.broken": np.array([1.0])})

    def test_raw(self):
        text = ("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
                "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\n"
                "Values:\n 0\t1e3\n\t2e-9\n\n 1\t1e4\n\t1e-9\n")
        plot = read_raw_ascii(write(text))[0]
        self.assertEqual(list(plot["frequency"]), [1e3, 1e4])
        self.assertEqual(list(plot["onoise_spectrum"]), [2e-9, 1e-9])
        with self.assertRaisesRegex(FileFormatError, "ends early"):
            read_raw_ascii(write(text[:-8]))
        with self.assertRaisesRegex(FileFormatError, "not a number"):
            read_raw_ascii(write(text.replace("2e-9", "2x-9")))
        with self.assertRaises(FileFormatError):
            read_raw_ascii(write("nothing here\n"))

    def test_columns(self):
        data = read_columns(write(" time v(a)\n 0 1\n 1 2\n"))
        self.assertEqual(list(data["v(a)"]), [1.0, 2.0])
        with self.assertRaises(FileFormatError):
            read_columns(write(" time v(a)\n 0 1\n 1\n"))
        with self.assertRaises(FileFormatError):
            read_columns(write(""))


class Netlists(unittest.TestCase):
    text = """* two levels
.subckt inner a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a comment
XR1 a mid vss sky130_fd_pr__res_high_po w=1 l=10
Cw_mid mid vss 1f
.ends inner
.subckt outer in out vss
x1 in
+ node vss inner
x2 node out vss inner
.ends outer
"""

    def test_flatten(self):
        lib = Library()
        lib.add_text(self.text, "test")
        devices = lib.flatten("outer", "xo", ["i", "o", "0"])
        paths = [d.path for d in devices]
        self.assertEqual(paths, ["xo.x1.xm1", "xo.x1.xr1", "xo.x2.xm1", "xo.x2.xr1"])
        self.assertEqual(devices[0].noise_port(), ("i", "0"))
        self.assertEqual(devices[1].noise_port(), ("i", "xo.x1.mid"))
        self.assertEqual(devices[2].terminals["g"], "o")
        self.assertEqual(lib.get("inner").internal_nets(), ["mid"])

    def test_bad_netlists(self):
        with self.assertRaises(NetlistError):
            parse_subckts(".subckt a x\nXM1 x x x x sky130_fd_pr__nfet_01v8\n")
        with self.assertRaises(NetlistError):
            parse_subckts(".subckt a x\nE1 x 0 x 0 1\n.ends\n")
        lib = Library()
        lib.add_text(self.text, "test")
        with self.assertRaises(NetlistError):
            lib.flatten("outer", "xo", ["i", "o"])
        with self.assertRaises(NetlistError):
            lib.get("missing")


class SharedBufferBias(unittest.TestCase):
    text = """
.subckt outbuf in_p in_n out bias vdd_quiet vdd vss
XM1 out in_p bias vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends outbuf
.subckt outbuf_bias vcasc bias vdd vss
XB1 bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XB2 bias vcasc mid vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends outbuf_bias
.subckt vcdl ref_p ref_n vbp vbn_c vbn_f vcasc p0 p1 vdd_quiet vdd vss
xob vcasc obias vdd vss outbuf_bias
xbuf0 n0p n0n p0 obias vdd_quiet vdd vss outbuf
xbuf1 n1p n1n p1 obias vdd_quiet vdd vss outbuf
Cw_obias obias vss 3f
.ends vcdl
"""

    def test_support(self):
        lib = Library()
        lib.add_text(self.text, "test")
        support = noise.BufferSupport(lib)
        self.assertEqual(support.ports, {"bias": "obias"})
        self.assertEqual(support.net("bias"), "sup_obias")
        self.assertEqual(support.lines("sup2"), ["xsup2_xob vcasc sup2_obias vdd 0 outbuf_bias",
                                                 "csup2_cw_obias sup2_obias 0 3f"])
        self.assertEqual(support.device_paths(lib), ["xsup_xob.xb1", "xsup_xob.xb2"])

    def test_split_bias_fails(self):
        lib = Library()
        lib.add_text(self.text.replace("xbuf1 n1p n1n p1 obias", "xbuf1 n1p n1n p1 other"), "test")
        with self.assertRaisesRegex(noise.BenchError, "not one shared internal net"):
            noise.BufferSupport(lib)


class ProjectLine(unittest.TestCase):
    def test_line_map(self):
        root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
        lib = Library()
        for name in ("vcdl", "delay_cell", "outbuf"):
            lib.add_file(os.path.join(root, "analog", name + ".spice"))
        line = noise.LineMap(lib)
        self.assertEqual(sorted(line.node), list(range(9)))
        self.assertEqual(sorted(line.pair), ["out_n", "out_p"])
        self.assertNotIn(line.tail, lib.get("delay_cell").ports)
        self.assertIn("out_p", lib.get("delay_cell").ports)


class Bench(unittest.TestCase):
    def test_needs_signoff_environment(self):
        saved = dict(os.environ)
        try:
            for name in list(os.environ):
                if name.startswith("SIGNOFF_"):
                    del os.environ[name]
            with self.assertRaisesRegex(noise.BenchError, "SIGNOFF_HEADER is not set"):
                noise.Run(write("corner = tt\n"))
        finally:
            os.environ.clear()
            os.environ.update(saved)

    def test_lock_vctrl(self):
        params = {"vctrl_grid_v": [0.4, 1.0, 1.3], "line_delay_ns_b2": [5.0, 4.2, 3.6]}
        self.assertAlmostEqual(noise.lock_vctrl(params, 2, "p"), 1.1, places=9)
        with self.assertRaises(ParamsError):
            noise.lock_vctrl(params, 3, "p")
        params["line_delay_ns_b2"] = [5.0, 4.6, 4.2]
        with self.assertRaisesRegex(noise.BenchError, "never reaches"):
            noise.lock_vctrl(params, 2, "p")

    def test_detector_overlap(self):
        params = {"pfd_error_ps": [-100, 0, 100], "pfd_up_ps": [100, 210, 300], "pfd_dn_ps": [300, 190, 100]}
        self.assertAlmostEqual(noise.detector_overlap(params, "p"), 200e-12, places=20)
        params["pfd_error_ps"] = [0, -100, 100]
        with self.assertRaises(noise.BenchError):
            noise.detector_overlap(params, "p")

    def test_start_band(self):
        root = tempfile.mkdtemp()
        os.makedirs(os.path.join(root, "benches"))
        with open(os.path.join(root, "benches", "start_bands.txt"), "w") as handle:
            handle.write("# comment\ntt 0\nss 3\nff 17\n")
        self.assertEqual(noise.start_band(root, "ss"), 3)
        with self.assertRaises(noise.BenchError):
            noise.start_band(root, "sf")
        with self.assertRaises(noise.BenchError):
            noise.start_band(root, "ff")

    def test_crossings(self):
        time = np.linspace(0, 2e-9, 20001)
        value = np.sin(2 * np.pi * 1e9 * time)
        rising = noise.crossings(time, value, 0.5)
        falling = noise.crossings(time, value, 0.5, rising=False)
        self.assertAlmostEqual(rising[0] * 1e12, 1e12 / 12e9, places=2)
        self.assertAlmostEqual(falling[0] * 1e12, 5e12 / 12e9, places=2)

    def test_simplify(self):
        time = np.linspace(0, 1, 101)
        value = np.interp(time, [0, 0.3, 0.5, 1], [0, 1, -1, 0])
        keep = noise.simplify(time, [value], 1e-6)
        self.assertEqual(list(time[keep]), [0.0, 0.3, 0.5, 1.0])

    def test_append_tables(self):
        path = write("corner = tt\n")
        freq = np.array([1e4, 1.25e8])
        tables = {name: np.array([1e-30, 2e-30]) for name, _ in noise.SOURCES}
        noise.append_tables(path, freq, tables)
        params = read_params(path)
        self.assertEqual(params["noise_sources"], [name for name, _ in noise.SOURCES])
        self.assertEqual(params["noise_pump_class"], ["vctrl"])
        self.assertEqual(params["noise_cell_psd"], [1e-30, 2e-30])
        with self.assertRaisesRegex(noise.BenchError, "already holds"):
            noise.append_tables(path, freq, tables)
        tables["cell"] = np.array([1e-30, np.nan])
        with self.assertRaises(noise.BenchError):
            noise.append_tables(write("corner = tt\n"), freq, tables)


class DrawnLine(unittest.TestCase):
    @staticmethod
    def flat_line(values):
        lines = [".subckt vcdl ref_p ref_n vss", "XM0 n0p ncp a_1# vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 m=8"]
        for index, (node, value) in enumerate(values.items()):
            lines.append("C%d %s vss %s" % (index, node, value))
        return "\n".join(lines + [".ends vcdl", ""])

    def test_loads_of_each_node(self):
        values = {name + side: "1f" for name in noise.LINE_NODES for side in "pn"}
        values["n4p"] = "40.5f"
        text = self.flat_line(values).replace(".ends vcdl", "C99 n4p n4n 2.5e-15\n.ends vcdl")
        loads = noise.drawn_node_loads(write(text)).splitlines()
        self.assertIn("cwire_n4p xline.n4p 0 43f", loads)
        self.assertIn("cwire_n4n xline.n4n 0 3.5f", loads)
        self.assertIn("cwire_ncp xline.ncp 0 1f", loads)
        self.assertEqual(len(loads), 24)

    def test_schematic_line_gets_none(self):
        text = ".subckt vcdl a b vss\nxcell0 a b n0p n0n vbp vbn_c vbn_f vcasc vdd vss delay_cell\n.ends vcdl\n"
        self.assertEqual(noise.drawn_node_loads(write(text)), "")

    def test_node_without_capacitance_fails(self):
        values = {name + side: "1f" for name in noise.LINE_NODES for side in "pn"}
        del values["n7n"]
        with self.assertRaisesRegex(noise.BenchError, "n7n"):
            noise.drawn_node_loads(write(self.flat_line(values)))


if __name__ == "__main__":
    unittest.main()
