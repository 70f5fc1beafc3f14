"""Tests of tools/noise.py"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402

TOOL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise.py")
FREQ = np.logspace(0, 8, 161)  # the deck's noise dec 20 1 100meg
OHMS = 1e3  # the bench's TIA resistor, volts per ampere
FS = {"hi": 16e-6, "lo": 4e-6}
CONDITIONS = [(rng, vcm) for rng in ("hi", "lo") for vcm in ("075", "065", "090")]
DEVICES = {"n.xdut.xbias.xmns.nsg13_lv_nmos": 0.8, "n.xdut.xbias.xmi1.nsg13_lv_nmos": 0.4,
           "n.xdut.xbias.xrl1.nr1": 0.3, "n.xdut.xarr.x7.nsg13_lv_nmos": 0.1}


def white(level):
    return lambda f: np.full_like(np.asarray(f, dtype=float), level)


def flicker(k):
    """Density of a power spectral density k / f."""
    return lambda f: np.sqrt(k / np.asarray(f, dtype=float))


def listing_lines(at, total, shares):
    """A 'print all' of a noise plot: each device's total and noise sources, with the devices' powers in the
    given shares of the total power."""
    lines = [f"frequency = {at:.10e}", f"inoise_spectrum = {total * 3.0:.10e}"]
    weight = sum(shares.values())
    for device, share in shares.items():
        value = total * math.sqrt(share / weight)
        lines.append(f"onoise_{device} = {value:.10e}")
        if device.endswith(".nr1"):
            lines.append(f"onoise_{device}_body thermal noise = {value:.10e}")
            lines.append(f"onoise_{device}_end 1 parasitic shot noise = 0.0000000000e+00")
        else:
            lines.append(f"onoise_{device}_flicker = 0.0000000000e+00")
            lines.append(f"onoise_{device}_flicker = {value * 0.9:.10e}")
            lines.append(f"onoise_{device}_idid = {value * math.sqrt(0.19):.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return lines


def write_case(folder, spectra=None, devices=None, fs=None, log_extra="", freq=FREQ):
    """A run folder: spectra[(rng, vcm)] gives the output current density in A/sqrt(Hz) as a function of
    frequency, devices[(rng, vcm, label)] each device's share of the power at that listing."""
    spectra = spectra or {}
    devices = devices or {}
    fs = fs or FS
    log = []
    for rng, vcm in CONDITIONS:
        name = f"{rng}_v{vcm}"
        log.append(f"condition {name}: rng 1 and vcm 0.{vcm[1:]} V")
        log.append(f"op_iout_{name}_ua = {fs[rng] * 1e6:.6f}")
        shape = spectra.get((rng, vcm), white(50e-12 if rng == "hi" else 20e-12))
        with open(os.path.join(folder, f"noise_{name}.dat"), "w") as out:
            out.write(" frequency         noise1.onoise_spectrum\n")
            for f, d in zip(freq, shape(freq)):
                out.write(f" {f:.10e}  {d * OHMS:.10e} \n")
        for label, at in (("10hz", 10.0), ("1khz", 1e3)):
            shares = devices.get((rng, vcm, label), DEVICES)
            total = float(shape(np.array([at]))[0]) * OHMS
            with open(os.path.join(folder, f"noise_devices_{name}_{label}.txt"), "w") as out:
                out.write("\n".join(listing_lines(at, total, shares)))
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("\n".join(log) + "\n" + log_extra)


def figures(folder):
    return {name: (value, device) for name, value, device in noise.measure(folder)}


class KnownAnswers(unittest.TestCase):
    def test_white(self):
        print("noise test: white spectrum")
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("hi", "075"): white(40e-12)})
            got = figures(d)
            for spot in ("10hz", "1khz", "10khz", "100khz"):
                self.assertAlmostEqual(got[f"hi_v075_{spot}_pa"][0], 40.0, delta=1e-4)
            self.assertAlmostEqual(got["hi_v075_rms_1_20hz_na"][0], 0.040 * math.sqrt(19), delta=1e-6)
            self.assertAlmostEqual(got["hi_v075_rms_1hz_10khz_na"][0], 0.040 * math.sqrt(9999), delta=1e-5)
            self.assertAlmostEqual(got["hi_v075_max_from_1khz_pa"][0], 40.0, delta=1e-4)

    def test_flicker(self):
        print("noise test: 1/f spectrum, points off the decades")
        k = 5e-21
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("lo", "090"): flicker(k)}, freq=np.logspace(-0.03, 8.01, 94))
            got = figures(d)
            self.assertAlmostEqual(got["lo_v090_10hz_pa"][0], math.sqrt(k / 10) * 1e12, delta=1e-3)
            self.assertAlmostEqual(got["lo_v090_1khz_pa"][0], math.sqrt(k / 1e3) * 1e12, delta=1e-4)
            self.assertAlmostEqual(got["lo_v090_rms_1_20hz_na"][0], math.sqrt(k * math.log(20)) * 1e9, delta=1e-5)
            self.assertAlmostEqual(got["lo_v090_rms_1hz_10khz_na"][0], math.sqrt(k * math.log(1e4)) * 1e9,
                                   delta=1e-5)
            self.assertAlmostEqual(got["lo_v090_max_from_1khz_pa"][0], math.sqrt(k / 1e3) * 1e12, delta=0.05)

    def test_steep(self):
        print("noise test: density falling as 1/f, coarse points")
        c = 3e-10
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("hi", "090"): lambda f: c / np.asarray(f, dtype=float)},
                       freq=np.logspace(0, 8, 25))
            got = figures(d)
            self.assertAlmostEqual(got["hi_v090_rms_1_20hz_na"][0], c * math.sqrt(1 - 1 / 20) * 1e9, delta=1e-6)
            self.assertAlmostEqual(got["hi_v090_rms_1hz_10khz_na"][0], c * math.sqrt(1 - 1e-4) * 1e9, delta=1e-6)
            self.assertAlmostEqual(got["hi_v090_100khz_pa"][0], c / 1e5 * 1e12, delta=1e-6)

    def test_factor_of_two(self):
        print("noise test: a density twice as large")
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("hi", "065"): flicker(2e-21), ("hi", "090"): flicker(8e-21)})
            got = figures(d)
            self.assertAlmostEqual(got["hi_v090_10hz_pa"][0] / got["hi_v065_10hz_pa"][0], 2.0, delta=1e-6)
            self.assertAlmostEqual(got["hi_v090_rms_1_20hz_na"][0] / got["hi_v065_rms_1_20hz_na"][0], 2.0,
                                   delta=1e-6)
            self.assertAlmostEqual(got["hi_v090_1khz_device1_pa"][0] / got["hi_v065_1khz_device1_pa"][0], 2.0,
                                   delta=1e-6)

    def test_ranges_apart(self):
        print("noise test: each range from its own files")
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("hi", "075"): white(80e-12), ("lo", "075"): white(10e-12)})
            got = figures(d)
            self.assertAlmostEqual(got["hi_v075_1khz_pa"][0], 80.0, delta=1e-4)
            self.assertAlmostEqual(got["lo_v075_1khz_pa"][0], 10.0, delta=1e-4)
            self.assertAlmostEqual(got["hi_1khz_pa"][0], 80.0, delta=1e-4)
            self.assertAlmostEqual(got["lo_1khz_pa"][0], 20.0, delta=1e-4)

    def test_device_ranking(self):
        print("noise test: device ranking, both orders")
        names = list(DEVICES)
        rising = dict(zip(names, (0.1, 0.2, 0.3, 0.4)))
        falling = dict(zip(names, (0.4, 0.3, 0.2, 0.1)))
        with tempfile.TemporaryDirectory() as d:
            write_case(d, devices={("hi", "075", "1khz"): rising, ("hi", "075", "10hz"): falling})
            got = figures(d)
            self.assertEqual([got[f"hi_v075_1khz_device{n}_pa"][1] for n in (1, 2, 3)], names[::-1][:3])
            self.assertEqual([got[f"hi_v075_10hz_device{n}_pa"][1] for n in (1, 2, 3)], names[:3])
            self.assertAlmostEqual(got["hi_v075_1khz_device1_pa"][0], 50.0 * math.sqrt(0.4), delta=1e-4)
            self.assertAlmostEqual(got["hi_v075_10hz_device3_pa"][0], 50.0 * math.sqrt(0.2), delta=1e-4)

    def test_worst_over_vcm(self):
        print("noise test: worst over vcm, both orders")
        with tempfile.TemporaryDirectory() as d:
            write_case(d, spectra={("hi", "065"): white(70e-12), ("hi", "090"): white(60e-12),
                                   ("lo", "065"): white(25e-12), ("lo", "090"): white(35e-12)})
            got = figures(d)
            self.assertAlmostEqual(got["hi_10khz_pa"][0], 70.0, delta=1e-4)
            self.assertAlmostEqual(got["lo_10khz_pa"][0], 35.0, delta=1e-4)
            self.assertAlmostEqual(got["hi_rms_1_20hz_na"][0], 0.070 * math.sqrt(19), delta=1e-6)
            self.assertAlmostEqual(got["lo_rms_1_20hz_na"][0], 0.035 * math.sqrt(19), delta=1e-6)
            self.assertAlmostEqual(got["lo_1khz_device1_pa"][0], 35.0 * math.sqrt(0.8 / 1.6), delta=1e-4)

    def test_command_line(self):
        print("noise test: command line")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            run = subprocess.run([sys.executable, TOOL, d], capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("hi_rms_1hz_10khz_na = ", run.stdout)
            self.assertIn("lo_v090_1khz_device1: n.xdut.xbias.xmns.nsg13_lv_nmos", run.stdout)


class MustFail(unittest.TestCase):
    def assert_fails(self, folder):
        run = subprocess.run([sys.executable, TOOL, folder], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1, run.stdout)
        self.assertEqual(run.stdout, "")
        self.assertIn("noise: error:", run.stderr)

    def test_missing_spectrum(self):
        print("noise test: missing spectrum must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            os.remove(os.path.join(d, "noise_lo_v090.dat"))
            self.assert_fails(d)

    def test_missing_listing(self):
        print("noise test: missing device listing must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            os.remove(os.path.join(d, "noise_devices_hi_v065_1khz.txt"))
            self.assert_fails(d)

    def test_missing_log(self):
        print("noise test: missing log must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            os.remove(os.path.join(d, "run.log"))
            self.assert_fails(d)

    def test_garbled_spectrum(self):
        print("noise test: garbled spectrum line must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            with open(os.path.join(d, "noise_hi_v075.dat"), "a") as out:
                out.write(" 2e8 nan\n")
            self.assert_fails(d)

    def test_garbled_listing(self):
        print("noise test: garbled listing line must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            with open(os.path.join(d, "noise_devices_lo_v075_10hz.txt"), "a") as out:
                out.write("\nonoise_n.xdut.xbias.xmf.nsg13_lv_nmos = \n")
            self.assert_fails(d)

    def test_devices_short_of_total(self):
        print("noise test: devices that do not add up must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d)
            path = os.path.join(d, "noise_devices_hi_v090_10hz.txt")
            with open(path) as handle:
                lines = handle.read().splitlines()
            for number, line in enumerate(lines):
                if line.startswith("onoise_n.xdut.xbias.xmns.nsg13_lv_nmos ="):
                    lines[number] = f"onoise_n.xdut.xbias.xmns.nsg13_lv_nmos = {float(line.split()[-1]) / 2:.10e}"
            with open(path, "w") as out:
                out.write("\n".join(lines))
            self.assert_fails(d)

    def test_short_sweep(self):
        print("noise test: sweeps short at either end must fail")
        for freq in (np.logspace(0, 4.5, 91), np.logspace(0.3, 8, 155)):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, freq=freq)
                self.assert_fails(d)

    def test_transient_op(self):
        print("noise test: transient operating point must fail")
        with tempfile.TemporaryDirectory() as d:
            write_case(d, log_extra="Note: Transient op started\n")
            self.assert_fails(d)

    def test_full_scale_swapped(self):
        print("noise test: swapped or wrong full scale must fail")
        for fs in ({"hi": 4e-6, "lo": 16e-6}, {"hi": 16e-6, "lo": 4.5e-6}):
            with tempfile.TemporaryDirectory() as d:
                write_case(d, fs=fs)
                self.assert_fails(d)


if __name__ == "__main__":
    unittest.main()
