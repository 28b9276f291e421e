# =============================================================================
# test_noise_estimate.py  known-answer tests of the noise estimate
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_estimate  # noqa: E402
from noise_estimate import NoiseError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
INTERVAL = 51e-9
SETUP = {"interval_s": INTERVAL, "gain": 2.0, "ktc_v2": 1e-8, "amplifier": "xdut.xamp",
         "sampled": ["xdut.xsin"], "core": "xdut.xamp.xcore", "bias": ["xdut.xamp.xbias"],
         "switches": ["xdut.xsin", "xnext"], "logic": ["xdut.xctrl"], "sources": ["rin", "rrefp"]}


def log_grid(start, stop, per_decade=20):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# -----------------------------------------------------------------------------
# Raw files written as ngspice writes them
# -----------------------------------------------------------------------------

def raw_bytes(names, columns, plot=noise_estimate.SPECTRA, flags="real", listed=None):
    listed = len(names) if listed is None else listed
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {listed}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    header = ("\n".join(lines) + "\nBinary:\n").encode("ascii")
    return header + np.column_stack(columns).astype("<f8").tobytes()


def spectra(frequency, devices):
    """ngspice vectors for {device name: {generator: density in V/rtHz}}."""
    vectors = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for device, generators in devices.items():
        power = np.zeros_like(frequency)
        sep = "." if device.startswith("onoise.") else "_"
        for generator, value in generators.items():
            vectors[f"{device}{sep}{generator}"] = value
            power = power + value ** 2
        vectors[device] = np.sqrt(power)
        total = total + power
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / 2
    return vectors


def write_spectra(path, vectors):
    names = list(vectors)
    path.write_bytes(raw_bytes(names, [vectors[name] for name in names]))


def two_devices(frequency):
    flat = np.full_like(frequency, 1e-8)
    return spectra(frequency, {
        "onoise.m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8": {"id": 3 * flat, "1overf": flat * 1e4 / frequency},
        "onoise_rin": {"thermal": 2 * flat, "1overf": 0 * flat},
    })


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_read_raw(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    path = tmp_path / "phase.raw"
    path.write_bytes(raw_bytes(["frequency", "onoise_r1"], [frequency, np.array([1.0, 2.0, 3.0])]))
    plot, vectors = noise_estimate.read_raw(path)
    assert plot == noise_estimate.SPECTRA
    assert vectors["frequency"].tolist() == [1e3, 1e4, 1e5]
    assert vectors["onoise_r1"].tolist() == [1.0, 2.0, 3.0]


def good_raw():
    return raw_bytes(["frequency", "onoise_r1"], [np.array([1e3, 1e4]), np.array([1.0, 2.0])])


@pytest.mark.parametrize("content", [
    good_raw()[:-8],
    good_raw().replace(b"Binary:\n", b"Values:\n"),
    good_raw().replace(b"Flags: real", b"Flags: complex"),
    good_raw().replace(b"No. Variables: 2", b"No. Variables: 3"),
    good_raw().replace(b"No. Points: 2", b"No. Points: two"),
    good_raw().replace(b"\t1\tonoise_r1", b"\t7\tonoise_r1"),
    good_raw().replace(b"Flags: real\n", b""),
    raw_bytes(["frequency", "onoise_r1"], [np.array([1e3, 1e4]), np.array([1.0, np.nan])]),
    b"",
])
def test_read_raw_garbled(tmp_path, content):
    path = tmp_path / "phase.raw"
    path.write_bytes(content)
    with pytest.raises(NoiseError):
        noise_estimate.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.read_raw(tmp_path / "absent.raw")


def test_read_setup():
    setup = noise_estimate.read_setup(CASES / "noise_setup.txt")
    assert setup["interval_s"] == 51e-9
    assert setup["gain"] == 2
    assert setup["ktc_v2"] == pytest.approx(6.87237e-9)
    assert setup["amplifier"] == "xdut.xamp"
    assert setup["sampled"] == ["xdut.xsin", "xdut.xsfb", "rin"]
    assert setup["core"] == "xdut.xamp.xcore"
    assert setup["bias"] == ["xdut.xamp.xbias"]
    assert setup["switches"][-2:] == ["xnext", "xnref"]
    assert setup["logic"] == ["xdut.xctrl"]
    assert setup["sources"][:2] == ["rin", "rcmx"]


@pytest.mark.parametrize("name", ["noise_setup_garbled.txt", "noise_setup_no_ktc.txt", "absent.txt"])
def test_read_setup_bad(name):
    with pytest.raises(NoiseError):
        noise_estimate.read_setup(CASES / name)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("core xdut.xamp.xcore\n", ""),
    lambda text: text.replace("core xdut.xamp.xcore", "core xdut.xamp.xcore xdut.xamp.xbias"),
    lambda text: text.replace("logic xdut.xctrl", "logic"),
])
def test_read_setup_bad_groups(tmp_path, change):
    path = tmp_path / "noise_setup.txt"
    path.write_text(change((CASES / "noise_setup.txt").read_text()))
    with pytest.raises(NoiseError):
        noise_estimate.read_setup(path)


# -----------------------------------------------------------------------------
# Device listing
# -----------------------------------------------------------------------------

def test_read_listing():
    nets = noise_estimate.read_listing(CASES / "noise_devices.txt")
    assert nets["xdut.xamp.xcore.x23.msky130_fd_pr__nfet_01v8"] == ("o1d", "x", "o1t", "0")
    assert nets["xdut.xamp.xcore.x36.msky130_fd_pr__pfet_01v8"] == ("v2", "o2d", "vdd", "vdd")
    assert nets["xdut.xamp.xbias.xrvb.rhead"] == ("vbs", "rb")
    assert nets["rin"] == ("vin_s", "vin")
    assert nets["xdut.xamp.xcore.cw0"] == ()
    assert nets["vin_s"] == ()
    assert not any(path.startswith((".", "xdut.xamp.xcore.x23:")) for path in nets)
    assert len(nets) == 12


@pytest.mark.parametrize("name", ["noise_devices_garbled.txt", "noise_devices_short.txt",
                                  "noise_devices_twice.txt", "absent.txt"])
def test_read_listing_bad(name):
    with pytest.raises(NoiseError):
        noise_estimate.read_listing(CASES / name)


def test_read_listing_empty(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("\t* run at tt\n\n    11 : .end\n")
    with pytest.raises(NoiseError):
        noise_estimate.read_listing(path)


# -----------------------------------------------------------------------------
# Blocks and shares
# -----------------------------------------------------------------------------

def test_classify_extracted_and_schematic_names():
    nets = noise_estimate.read_listing(CASES / "noise_devices.txt")
    nets["xdut.xamp.xcore.xm1a.msky130_fd_pr__nfet_01v8"] = ("o1d", "x", "o1t", "0")
    nets["xdut.xsin.xmn.msky130_fd_pr__nfet_01v8"] = ("vin", "s_in", "cb", "0")
    nets["xnext.xmp.msky130_fd_pr__pfet_01v8"] = ("vout", "nxb", "nload", "vdd")
    nets["xdut.xctrl.x03.x0.msky130_fd_pr__nfet_01v8"] = ("0", "a", "b", "0")
    paths = [path for path in nets if path not in ("xdut.xamp.xcore.cw0", "vin_s")]
    blocks, reasons = noise_estimate.classify(paths, nets, SETUP)
    assert reasons == {}
    assert blocks == {
        "xdut.xamp.xcore.x23.msky130_fd_pr__nfet_01v8": "ota1",
        "xdut.xamp.xcore.xm1a.msky130_fd_pr__nfet_01v8": "ota1",
        "xdut.xamp.xcore.xm1b.msky130_fd_pr__nfet_01v8": "ota1",
        "xdut.xamp.xcore.x36.msky130_fd_pr__pfet_01v8": "ota2",
        "xdut.xamp.xcore.x13.msky130_fd_pr__nfet_01v8": "ota3",
        "xdut.xamp.xcore.x27.msky130_fd_pr__nfet_01v8": "ota3",
        "xdut.xamp.xcore.x25.msky130_fd_pr__pfet_01v8": "gmf",
        "xdut.xamp.xcore.xmopb.msky130_fd_pr__pfet_01v8": "gmo",
        "xdut.xamp.xbias.xmr.msky130_fd_pr__nfet_01v8": "bias",
        "xdut.xamp.xbias.xrvb.rhead": "bias",
        "xdut.xsin.xmn.msky130_fd_pr__nfet_01v8": "switches",
        "xnext.xmp.msky130_fd_pr__pfet_01v8": "switches",
        "xdut.xctrl.x03.x0.msky130_fd_pr__nfet_01v8": "logic",
        "rin": "sources",
    }


def test_classify_reports_unknown_devices():
    nets = {
        "xdut.xamp.xcore.x40.m": ("ft", "x", "o1t", "0"),
        "xdut.xamp.xcore.x41.m": ("x", "vcmx", "vout", "0"),
        "xdut.xamp.xcore.r1": (),
        "xdut.xamp.xc1.r1": ("v1", "0"),
        "xnextra.xmn.m": ("a", "b", "c", "0"),
        "rstray": ("vout", "0"),
    }
    blocks, reasons = noise_estimate.classify(list(nets) + ["xdut.xamp.xcore.x42.m"], nets, SETUP)
    assert set(blocks.values()) == {"unknown"}
    assert sorted(reasons) == sorted(list(nets) + ["xdut.xamp.xcore.x42.m"])
    assert "gmf and ota1" in reasons["xdut.xamp.xcore.x40.m"]
    assert "x vcmx vout 0" in reasons["xdut.xamp.xcore.x41.m"]
    assert "no terminal nets" in reasons["xdut.xamp.xcore.x42.m"]
    assert "no instance" in reasons["rstray"]

    overlapping = dict(SETUP, logic=["xnext"])
    blocks, reasons = noise_estimate.classify(["xnext.xmn.m"], {}, overlapping)
    assert blocks == {"xnext.xmn.m": "unknown"}
    assert reasons["xnext.xmn.m"].endswith("of logic and switches")


@pytest.mark.parametrize("powers, order", [
    ({"a": 3e-9, "b": 1e-9}, ["a", "b"]),
    ({"a": 1e-9, "b": 3e-9}, ["b", "a"]),
])
def test_shares_known_answer_in_both_orders(powers, order):
    blocks = {"a": "ota1", "b": "gmo"}
    by_block, by_device = noise_estimate.shares(powers, 1e-9, blocks)
    assert set(by_block) == set(noise_estimate.BLOCKS)
    assert by_block[blocks[order[0]]] == pytest.approx(60.0)
    assert by_block[blocks[order[1]]] == pytest.approx(20.0)
    assert by_block["ktc"] == pytest.approx(20.0)
    assert by_block["unknown"] == 0
    assert sum(by_block.values()) == pytest.approx(100.0)
    assert [path for path, block, share in by_device] == order
    assert [share for path, block, share in by_device] == pytest.approx([60.0, 20.0])


def test_shares_refuse_no_noise_and_negative_power():
    with pytest.raises(NoiseError):
        noise_estimate.shares({"a": 0.0}, 0.0, {"a": "ota1"})
    with pytest.raises(NoiseError):
        noise_estimate.shares({"a": 2e-9, "b": -1e-9}, 1e-9, {"a": "ota1", "b": "gmo"})


# -----------------------------------------------------------------------------
# Device spectra
# -----------------------------------------------------------------------------

def test_device_spectra_split():
    frequency = log_grid(1e3, 1e6)
    vectors = two_devices(frequency)
    found, devices = noise_estimate.device_spectra(noise_estimate.SPECTRA, vectors)
    assert found is vectors["frequency"]
    assert sorted(devices) == ["rin", "xdut.xamp.xm1.msky130_fd_pr__nfet_01v8"]
    mos = devices["xdut.xamp.xm1.msky130_fd_pr__nfet_01v8"]
    assert sorted(mos) == ["1overf", "id"]
    assert mos["id"][0] == pytest.approx(9e-16)
    assert mos["1overf"][0] == pytest.approx(1e-14)
    assert devices["rin"]["thermal"][-1] == pytest.approx(4e-16)


def broken(change):
    vectors = two_devices(log_grid(1e3, 1e6))
    change(vectors)
    return vectors


@pytest.mark.parametrize("vectors", [
    broken(lambda v: v.update({"onoise_rin": v["onoise_rin"] * 1.01})),
    broken(lambda v: v.update({"onoise_spectrum": v["onoise_spectrum"] * 0.99})),
    broken(lambda v: v.pop("onoise_rin_thermal")),
    broken(lambda v: v.update({"onoise_rout": v["onoise_rin"]})),
    broken(lambda v: [v.pop(name) for name in list(v) if name.startswith("onoise.") or name.startswith("onoise_r")]),
    broken(lambda v: v.pop("onoise_spectrum")),
    broken(lambda v: v.update({"frequency": v["frequency"][::-1].copy()})),
])
def test_device_spectra_inconsistent(vectors):
    with pytest.raises(NoiseError):
        noise_estimate.device_spectra(noise_estimate.SPECTRA, vectors)


def test_device_spectra_wrong_plot():
    with pytest.raises(NoiseError):
        noise_estimate.device_spectra("Integrated Noise", two_devices(log_grid(1e3, 1e6)))


# -----------------------------------------------------------------------------
# Integrals and the two samples
# -----------------------------------------------------------------------------

def test_cosine_integral_exact_on_a_coarse_grid():
    frequency = log_grid(1e3, 1e11)
    u = 2 * math.pi * INTERVAL
    flat = noise_estimate.cosine_integral(np.ones_like(frequency), frequency, INTERVAL)
    assert flat == pytest.approx((math.sin(u * 1e11) - math.sin(u * 1e3)) / u, rel=1e-9, abs=1e-3)

    frequency = log_grid(1e3, 1e9)
    ramp = noise_estimate.cosine_integral(frequency.copy(), frequency, INTERVAL)

    def antiderivative(f):
        return f * math.sin(u * f) / u + math.cos(u * f) / u ** 2

    scale = noise_estimate.integral(frequency, frequency)
    assert abs(ramp - (antiderivative(1e9) - antiderivative(1e3))) < 1e-9 * scale


def test_flat_noise_keeps_twice_its_power():
    frequency = log_grid(1e3, 1e11)
    flat = np.full_like(frequency, 1e-16)
    power = noise_estimate.sampled_twice(frequency, flat, flat, 1.0, INTERVAL)
    assert power == pytest.approx(2 * noise_estimate.integral(flat, frequency), rel=1e-3)


def band(centre, frequency_step=1e3, half_width=0.02):
    frequency = np.arange(centre * (1 - half_width), centre * (1 + half_width), frequency_step)
    return frequency, np.full_like(frequency, 1e-16)


def test_noise_at_half_the_sample_rate_adds_and_at_the_rate_cancels():
    frequency, flat = band(1 / (2 * INTERVAL))
    alone = noise_estimate.integral(flat, frequency)
    assert noise_estimate.sampled_twice(frequency, flat, flat, 1.0, INTERVAL) == pytest.approx(4 * alone, rel=0.01)
    frequency, flat = band(1 / INTERVAL)
    alone = noise_estimate.integral(flat, frequency)
    assert noise_estimate.sampled_twice(frequency, flat, flat, 1.0, INTERVAL) < 0.01 * alone


def test_slow_noise_reaches_with_the_difference_of_weights():
    frequency = log_grid(1e3, 1e4)
    slow = 1e-12 * 1e3 / frequency
    power = noise_estimate.sampled_twice(frequency, slow, 4 * slow, 1.5, INTERVAL)
    assert power == pytest.approx(0.25 * noise_estimate.integral(slow, frequency), rel=1e-3)
    swapped = noise_estimate.sampled_twice(frequency, 4 * slow, slow, 1.5, INTERVAL)
    assert swapped == pytest.approx(4 * noise_estimate.integral(slow, frequency), rel=1e-3)


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------

def stage_spectra(frequency, amplifier_gain=2.0):
    """Phase densities in V2/Hz: amplifier device, sampled switch, reference."""
    thermal = np.full_like(frequency, 1e-14)
    flicker = 1e-11 * 1e3 / frequency
    output = (2 * amplifier_gain) ** 2
    phase1 = {
        "xdut.xamp.xm1": {"id": thermal, "1overf": flicker},
        "xdut.xsin.xmn": {"id": 3 * thermal},
        "rrefp": {"thermal": 5 * thermal},
    }
    phase2 = {
        "xdut.xamp.xm1": {"id": output * thermal, "1overf": output * flicker},
        "xdut.xsin.xmn": {"id": 7 * thermal},
        "rrefp": {"thermal": 11 * thermal},
    }
    return phase1, phase2


def test_estimate_parts():
    frequency = log_grid(1e3, 1e4)
    phase1, phase2 = stage_spectra(frequency)
    parts = noise_estimate.estimate(frequency, phase1, phase2, SETUP)
    integral = noise_estimate.integral
    thermal = integral(phase1["xdut.xamp.xm1"]["id"], frequency)
    flicker = integral(phase1["xdut.xamp.xm1"]["1overf"], frequency)
    assert parts["a"] == pytest.approx(2.0)
    assert parts["b"] == pytest.approx(1.5)
    assert parts["amp"] == pytest.approx(0.25 * (thermal + flicker), rel=1e-3)
    assert parts["amp_white"] == pytest.approx(0.25 * thermal, rel=1e-3)
    assert parts["other"] == pytest.approx(5 * thermal + (7 + 11) * thermal / 4, rel=1e-9)
    assert parts["phase1"] == pytest.approx(thermal + flicker + 5 * thermal, rel=1e-9)
    assert parts["phase2"] == pytest.approx(16 * (thermal + flicker) / 4 + 18 * thermal / 4, rel=1e-9)
    assert parts["total"] == pytest.approx(parts["amp"] + parts["other"] + 1e-8, rel=1e-12)
    devices = parts["devices"]
    assert devices["xdut.xamp.xm1"] == pytest.approx(parts["amp"], rel=1e-12)
    assert devices["xdut.xsin.xmn"] == pytest.approx(7 * thermal / 4, rel=1e-9)
    assert devices["rrefp"] == pytest.approx(5 * thermal + 11 * thermal / 4, rel=1e-9)


def test_estimate_flat_amplifier_noise_is_not_lowered():
    frequency = log_grid(1e3, 1e11)
    phase1, phase2 = stage_spectra(frequency)
    parts = noise_estimate.estimate(frequency, phase1, phase2, SETUP)
    uncorrelated = noise_estimate.integral(phase1["xdut.xamp.xm1"]["id"], frequency) * (1.5 ** 2 + 2.0 ** 2)
    assert parts["amp_white"] == pytest.approx(uncorrelated, rel=1e-3)
    assert parts["amp"] > parts["amp_white"]


@pytest.mark.parametrize("change", [
    lambda phase1, phase2: phase2.pop("rrefp"),
    lambda phase1, phase2: [phase.pop("xdut.xamp.xm1") for phase in (phase1, phase2)],
    lambda phase1, phase2: [phase.pop("xdut.xsin.xmn") for phase in (phase1, phase2)],
    lambda phase1, phase2: phase2["xdut.xamp.xm1"].pop("1overf"),
    lambda phase1, phase2: phase2.update({"xdut.xamp.xm1": {
        name: value / 100 for name, value in phase2["xdut.xamp.xm1"].items()}}),
])
def test_estimate_refuses(change):
    frequency = log_grid(1e3, 1e4)
    phase1, phase2 = stage_spectra(frequency)
    change(phase1, phase2)
    with pytest.raises(NoiseError):
        noise_estimate.estimate(frequency, phase1, phase2, SETUP)


# -----------------------------------------------------------------------------
# Whole run folder
# -----------------------------------------------------------------------------

LISTING = """\t* run at tt, 1.8 v, 125 c

  2495 : m.xdut.xamp.xm1 xdut.xamp.o1d xdut.x xdut.xamp.o1t 0 xdut.xamp.xm1:nshort_model l=3
  2495 : m.xdut.xsin.xmn vin xdut.s_in xdut.cb 0 xdut.xsin.xmn:nshort_model l=0.15
  8334 : rrefp vrefp_s vrefp 10
"""

RUN_SETUP = """interval_s 51e-9
gain 2
ktc_v2 6.87237E-09
amplifier xdut.xamp
sampled xdut.xsin
core xdut.xamp
bias xdut.xamp.xbias
switches xdut.xsin
logic xdut.xctrl
sources rrefp
"""


def run_folder(tmp_path, amplifier_gain=2.0, listing=LISTING):
    frequency = log_grid(1e3, 1e4)
    phase1, phase2 = stage_spectra(frequency, amplifier_gain)
    names = {"xdut.xamp.xm1": "onoise.m.xdut.xamp.xm1", "xdut.xsin.xmn": "onoise.m.xdut.xsin.xmn",
             "rrefp": "onoise_rrefp"}
    for number, phase in ((1, phase1), (2, phase2)):
        devices = {names[path]: {generator: np.sqrt(value) for generator, value in generators.items()}
                   for path, generators in phase.items()}
        write_spectra(tmp_path / f"noise_phase{number}.raw", spectra(frequency, devices))
    (tmp_path / "noise_setup.txt").write_text(RUN_SETUP)
    (tmp_path / "noise_devices.txt").write_text(listing)
    return frequency, phase1


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_main_prints_figures(tmp_path, capsys):
    frequency, phase1 = run_folder(tmp_path)
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    thermal = noise_estimate.integral(phase1["xdut.xamp.xm1"]["id"], frequency)
    flicker = noise_estimate.integral(phase1["xdut.xamp.xm1"]["1overf"], frequency)
    amplifier = 0.25 * (thermal + flicker)
    switch = 7 * thermal / 4
    source = 5 * thermal + 11 * thermal / 4
    total = amplifier + switch + source + 6.87237e-9
    assert figures["in_uv"] == pytest.approx(math.sqrt(total) * 1e6, rel=1e-3)
    shares = {f"noise_share_{block}_pct": 0.0 for block in noise_estimate.BLOCKS}
    assert set(figures) == {"in_phase1_uv", "in_phase2_uv", "in_amp_uv", "in_amp_white_uv", "in_other_uv",
                            "in_ktc_uv", "in_uv"} | set(shares)
    shares.update({"noise_share_ota1_pct": 100 * amplifier / total,
                   "noise_share_switches_pct": 100 * switch / total,
                   "noise_share_sources_pct": 100 * source / total,
                   "noise_share_ktc_pct": 100 * 6.87237e-9 / total})
    for name, value in shares.items():
        assert figures[name] == pytest.approx(value, rel=2e-3, abs=1e-9), name
    assert "xdut.xamp.xm1 " in output
    assert "unknown device" not in output


def test_main_reports_an_unknown_device(tmp_path, capsys):
    for name, listing in (("clean", LISTING), ("mixed", LISTING.replace("xdut.xamp.o1t", "xdut.xamp.ft"))):
        (tmp_path / name).mkdir()
        run_folder(tmp_path / name, listing=listing)
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path / "clean")]) == 0
    clean = figures_of(capsys.readouterr().out)
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path / "mixed")]) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    assert figures["noise_share_ota1_pct"] == 0
    assert figures["noise_share_unknown_pct"] == clean["noise_share_ota1_pct"] > 0
    assert "unknown device xdut.xamp.xm1 has nets o1d x ft 0, of gmf and ota1" in output


@pytest.mark.parametrize("remove", ["noise_phase1.raw", "noise_phase2.raw", "noise_setup.txt", "noise_devices.txt"])
def test_main_fails_on_a_missing_file(tmp_path, capsys, remove):
    run_folder(tmp_path)
    (tmp_path / remove).unlink()
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_on_a_garbled_listing(tmp_path, capsys):
    run_folder(tmp_path, listing=(CASES / "noise_devices_garbled.txt").read_text())
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_without_a_folder(tmp_path):
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path / "absent")]) == 1
