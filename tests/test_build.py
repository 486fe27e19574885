import math
import os
import re

import numpy as np
import pytest

from kabis import build, channels, files, sizing, spice


# CHANNEL FILES
def test_channel_loads():
    channel = channels.load("f2k")
    assert (channel.f0_hz, channel.q, channel.cap_f) == (2000.0, 5.0, 4e-12)


@pytest.mark.parametrize("name", ["", "f2k/../f6k", "f 2k", "../channels/f2k"])
def test_bad_channel_name(name):
    with pytest.raises(channels.ChannelError, match="bad channel name"):
        channels.load(name)


def test_missing_channel_file():
    with pytest.raises(channels.ChannelError, match="no channel file"):
        channels.load("nokit")


def test_garbled_channel_file(tmp_path):
    (tmp_path / "bad.toml").write_text("f0_hz = = 2k\n")
    with pytest.raises(channels.ChannelError):
        channels.load("bad", tmp_path)


def test_channel_missing_key(tmp_path):
    (tmp_path / "short.toml").write_text("f0_hz = 2000.0\nq = 5.0\n")
    with pytest.raises(channels.ChannelError, match="missing cap_f"):
        channels.load("short", tmp_path)


def test_channel_negative_value(tmp_path):
    (tmp_path / "neg.toml").write_text("f0_hz = 2000.0\nq = 5.0\ncap_f = -4e-12\n")
    with pytest.raises(channels.ChannelError, match="positive"):
        channels.load("neg", tmp_path)


# COMMAND ERRORS
@pytest.mark.parametrize("name", ["nokit", "f2k;rm"])
def test_layout_bad_channel_fails_in_one_line(run_kabis, own_build_folder, name):
    result = run_kabis(["layout", "--channel", name])
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("kabis: ")
    assert list(own_build_folder.iterdir()) == []


def test_layout_without_pdk_root_fails(run_kabis, own_build_folder):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_kabis(["layout", "--channel", "f2k"], environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert list(own_build_folder.iterdir()) == []


def test_pdk_root_wrong_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="no sky130 model library"):
        spice.pdk_root()


def test_atomic_write_leaves_no_half_file(tmp_path):
    target = tmp_path / "deck.sp"
    with pytest.raises(TypeError):
        files.write_atomic(target, object())
    assert list(tmp_path.iterdir()) == []


# WEAK-INVERSION LIMIT
def synthetic_sweep(n_deep=1.3, knee=1e-10, w_um=10.0, l_um=0.5):
    current = np.logspace(-14, -7, 400) * (w_um / l_um)
    density = current / (w_um / l_um)
    slope = n_deep * (1 + density / knee)
    return sizing.Sweep(w_um, l_um, np.zeros_like(current), current, slope, n_deep, 0.025865)


def test_weak_inversion_density_matches_hand_value():
    # gm*n0*UT/ID = 1/(1 + J/knee) = 0.9 at J = knee/9
    sweep = synthetic_sweep()
    assert sweep.weak_inversion_density() == pytest.approx(1e-10 / 9, rel=0.03)


def test_weak_inversion_density_just_past_limit():
    sweep = synthetic_sweep()
    limit = sweep.weak_inversion_density()
    quality = sweep.n0 / sweep.slope
    density = sweep.current / (sweep.w_um / sweep.l_um)
    assert quality[density <= limit].min() >= 0.9
    assert quality[density > limit * 1.05].max() < 0.9


def test_weak_inversion_never_reached_fails():
    sweep = synthetic_sweep(knee=1.0)
    with pytest.raises(ValueError, match="stays above"):
        sweep.weak_inversion_density()


# SIZING AGAINST HAND VALUES
def test_io_and_bias_hand_values(tmp_path, monkeypatch):
    channel = channels.load("f2k")
    monkeypatch.setattr(sizing, "sweep_pfet", lambda w, l, folder, corner="tt", temp_c=27.0, vsd=0.9: synthetic_sweep(n_deep=1.4, knee=1e-10, w_um=w, l_um=l))
    result = sizing.size_splitter(channel, tmp_path)

    # Io = 2*pi*f0*n*C*UT with n read at Io on the synthetic slope
    ut = 0.025865
    n_at = lambda current: 1.4 * (1 + current / (100.0) / 1e-10)
    io = 2 * math.pi * 2000 * 1.4 * 4.2e-12 * ut
    for _ in range(30):
        io = 2 * math.pi * 2000 * n_at(io) * 4.2e-12 * ut
    assert result.io == pytest.approx(io, rel=2e-3)
    assert result.io_top == pytest.approx(1.4 * result.io)
    assert result.ibias == pytest.approx(0.25 * 1.4 * result.io)
    top = 1.4 * result.io
    assert result.iu_top == pytest.approx((top + math.sqrt(top ** 2 + 4 * result.ibias ** 2)) / 2)
    assert result.loop_density <= result.loop_density_limit


def test_pelgrom_hand_value():
    # 5.86 mV*um over n*UT = 1.3*25.865 mV and sqrt(20*0.5) um
    assert sizing.pelgrom_pct(5.86, 1.3, 0.025865, 20, 0.5) == pytest.approx(100 * 5.86 / (1.3 * 25.865 * math.sqrt(10)), rel=1e-9)


def test_nonlinearity_per_error_hand_values():
    # b -> 0: the even part |x|/2 against its mean 1/4 deviates by 1/4 at x = 0 and x = 1
    assert sizing.nonlinearity_per_error(1e-6) == pytest.approx(0.25, abs=2e-3)
    # large b: sqrt(x^2 + 4b^2)/2 ~ b + x^2/(8b), a parabola of height 1/(8b) against its mean
    assert sizing.nonlinearity_per_error(5.0) == pytest.approx((1 / 40) * (2 / 3), rel=0.02)
    assert sizing.nonlinearity_per_error(0.25) > sizing.nonlinearity_per_error(0.35)


# SPLITTER NETLIST
SPLITTER_DEVICES = 21
DEVICE_LINE = re.compile(r"^(X\w+) (\S+ ){4}sky130_fd_pr__[np]fet_01v8 w=(\S+) l=(\S+) m=(\d+) mult=(\d+)$")


def sized_splitter(tmp_path, monkeypatch):
    channel = channels.load("f2k")
    monkeypatch.setattr(sizing, "sweep_pfet", lambda w, l, folder, corner="tt", temp_c=27.0, vsd=0.9: synthetic_sweep(n_deep=1.4, knee=1e-10, w_um=w, l_um=l))
    return sizing.size_splitter(channel, tmp_path)


def splitter_devices(text):
    lines = [line for line in text.splitlines() if line.startswith("X")]
    devices = {}
    for line in lines:
        match = DEVICE_LINE.match(line)
        assert match, f"unparsed device line: {line}"
        devices[match[1]] = (float(match[3]), float(match[4]), int(match[5]), int(match[6]))
    assert len(devices) == SPLITTER_DEVICES
    return devices


def test_splitter_mult_repeats_m(tmp_path, monkeypatch):
    result = sized_splitter(tmp_path, monkeypatch)
    text = sizing.render_splitter(result)
    assert text.startswith(f"* {result.cell}: ")
    devices = splitter_devices(text)
    assert all(m == mult for _, _, m, mult in devices.values())
    assert devices["XA"][2:] == (result.low.fingers, result.low.fingers)
    assert devices["XNB"][2:] == (result.sink.fingers, result.sink.fingers)
    assert devices["XA"][0] * devices["XA"][2] == pytest.approx(result.low.w)


@pytest.mark.parametrize("order", [(3, 7), (7, 3)])
def test_splitter_mult_follows_each_device(tmp_path, monkeypatch, order):
    result = sized_splitter(tmp_path, monkeypatch)
    result.loop = sizing.Device(4.2 * order[0], 0.5, order[0])
    result.copy = sizing.Device(4.2 * order[1], 0.5, order[1])
    devices = splitter_devices(sizing.render_splitter(result))
    assert devices["XU"][2:] == (order[0], order[0])
    assert devices["XUC"][2:] == (order[1], order[1])
    assert devices["XUC"][0] == pytest.approx(4.2)


def test_splitter_device_without_mult_is_refused(tmp_path, monkeypatch):
    text = sizing.render_splitter(sized_splitter(tmp_path, monkeypatch))
    stripped = re.sub(r"(XLC .*) mult=\d+", r"\1", text)
    with pytest.raises(AssertionError, match="unparsed device line: XLC"):
        splitter_devices(stripped)


def test_splitter_missing_device_is_refused(tmp_path, monkeypatch):
    text = sizing.render_splitter(sized_splitter(tmp_path, monkeypatch))
    with pytest.raises(AssertionError):
        splitter_devices("\n".join(line for line in text.splitlines() if not line.startswith("XR ")))
