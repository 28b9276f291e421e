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
         "sampled": ["xdut.xsin"]}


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


@pytest.mark.parametrize("name", ["noise_setup_garbled.txt", "noise_setup_no_ktc.txt", "absent.txt"])
def test_read_setup_bad(name):
    with pytest.raises(NoiseError):
        noise_estimate.read_setup(CASES / name)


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

def run_folder(tmp_path, amplifier_gain=2.0):
    frequency = log_grid(1e3, 1e4)
    phase1, phase2 = stage_spectra(frequency, amplifier_gain)
    names = {"xdut.xamp.xm1": "onoise.m.xdut.xamp.xm1", "xdut.xsin.xmn": "onoise.m.xdut.xsin.xmn",
             "rrefp": "onoise_rrefp"}
    for number, phase in ((1, phase1), (2, phase2)):
        devices = {names[path]: {generator: np.sqrt(value) for generator, value in generators.items()}
                   for path, generators in phase.items()}
        write_spectra(tmp_path / f"noise_phase{number}.raw", spectra(frequency, devices))
    (tmp_path / "noise_setup.txt").write_text((CASES / "noise_setup.txt").read_text()
                                              .replace("xdut.xsfb ", "").replace(" rin", ""))
    return frequency, phase1


def test_main_prints_figures(tmp_path, capsys):
    frequency, phase1 = run_folder(tmp_path)
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    thermal = noise_estimate.integral(phase1["xdut.xamp.xm1"]["id"], frequency)
    flicker = noise_estimate.integral(phase1["xdut.xamp.xm1"]["1overf"], frequency)
    other = 5 * thermal + 18 * thermal / 4
    expected = math.sqrt(0.25 * (thermal + flicker) + other + 6.87237e-9) * 1e6
    assert figures["in_uv"] == pytest.approx(expected, rel=1e-3)
    assert set(figures) == {"in_phase1_uv", "in_phase2_uv", "in_amp_uv", "in_amp_white_uv", "in_other_uv",
                            "in_ktc_uv", "in_uv"}


@pytest.mark.parametrize("remove", ["noise_phase1.raw", "noise_phase2.raw", "noise_setup.txt"])
def test_main_fails_on_a_missing_file(tmp_path, capsys, remove):
    run_folder(tmp_path)
    (tmp_path / remove).unlink()
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_without_a_folder(tmp_path):
    assert noise_estimate.main(["noise_estimate.py", str(tmp_path / "absent")]) == 1
