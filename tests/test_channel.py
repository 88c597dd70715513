"""Channel model"""
import os
import subprocess
from pathlib import Path

# Keep BLAS on one thread when this file loads numpy first
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from ourea import channel  # noqa: E402
from ourea.channel import ChannelFileError, read_spice_channel  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LOSSES = channel.CHANNELS
PULSE_START = 100e-12
RUN_LENGTH = 4e-9


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    files = {}
    for loss_db in LOSSES:
        path = folder / f"{channel.channel_name(loss_db)}.sp"
        print(f"writing {path.name}", flush=True)
        channel.write_spice(loss_db, path, verbose=True)
        files[loss_db] = path
    return files


def run_ngspice(folder, name, circuit, analysis, vector):
    """Run one deck in batch mode and return the wrdata columns of vector."""
    folder = Path(folder)
    output = folder / f"{name}.txt"
    deck = folder / f"{name}.cir"
    deck.write_text(f"""{name}
{circuit}
.control
set num_threads=1
{analysis}
wrdata {output} {vector}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert output.is_file(), f"ngspice wrote no {output.name}:\n{log[-2000:]}"
    return np.loadtxt(output, ndmin=2)


def bench(path, source_p, source_n):
    """Matched 50 ohm source and load on each side of the channel."""
    name = read_spice_channel(path).name
    return f""".include {path}
Vp sp 0 {source_p}
Vn sn 0 {source_n}
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn {name}
Rlp outp 0 50
Rln outn 0 50"""


def pulse_agreement(reference_time, reference, time, response):
    """Peak ratio, RMS difference over the response relative to the peak, and the aligning shift."""
    peak = int(np.argmax(abs(reference)))
    window = (reference_time > reference_time[peak] - 300e-12) & (reference_time < reference_time[peak] + 1e-9)
    target = reference[window]

    # Align the delay on a 0.25 ps grid within 20 ps
    shifts = np.arange(-80, 81) * 0.25e-12
    errors = [np.sqrt(np.mean((np.interp(reference_time[window] + shift, time, response) - target) ** 2))
              for shift in shifts]
    best = int(np.argmin(errors))
    shifted = np.interp(reference_time + shifts[best], time, response)
    ratio = shifted[peak] / reference[peak]
    return ratio, errors[best] / abs(reference[peak]), shifts[best]


@pytest.mark.parametrize("loss_db", LOSSES)
def test_network_loss(loss_db):
    network = channel.network(loss_db)
    frequencies = network.frequency.f
    assert frequencies[0] == pytest.approx(10e6) and frequencies[-1] == pytest.approx(40e9)
    index = int(np.argmin(abs(frequencies - channel.NYQUIST)))
    assert frequencies[index] == pytest.approx(channel.NYQUIST)
    loss = -network.s_db[index, 1, 0]
    print(f"{network.name}: network loss at 8 GHz {loss:.4f} dB", flush=True)
    assert loss == pytest.approx(loss_db, abs=0.01)

    # Reciprocal, symmetric, and the loss rises with frequency
    assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0])
    assert np.allclose(network.s[:, 0, 0], network.s[:, 1, 1])
    assert np.all(np.diff(-network.s_db[:, 1, 0]) > 0)


@pytest.mark.parametrize("loss_db", LOSSES)
def test_spice_ac_loss(written, loss_db, tmp_path):
    circuit = bench(written[loss_db], "dc 0 ac 0.5", "dc 0 ac -0.5")
    data = run_ngspice(tmp_path, "ac", circuit,
                       "ac lin 3 0 8e9\nlet loss = -db(2*(v(outp)-v(outn)))", "loss")
    frequencies, loss = data[:, 0], data[:, 1]
    assert len(frequencies) == 3 and frequencies[-1] == pytest.approx(channel.NYQUIST)
    length = channel.solve_length(loss_db)
    print(f"{loss_db:g} dB channel: SPICE loss at 8 GHz {loss[-1]:.4f} dB, at DC {loss[0]:.4f} dB "
          f"(network {channel.loss_at(length, 0.0):.4f} dB)", flush=True)
    assert loss[-1] == pytest.approx(loss_db, abs=0.1)
    assert loss[0] == pytest.approx(channel.loss_at(length, 0.0), abs=0.05)


@pytest.mark.parametrize("loss_db", LOSSES)
def test_spice_pulse(written, loss_db, tmp_path):
    rise = "15p 15p 47.5p 1"
    circuit = bench(written[loss_db], f"PULSE(0 0.5 {PULSE_START * 1e12:g}p {rise})",
                    f"PULSE(0 -0.5 {PULSE_START * 1e12:g}p {rise})")
    data = run_ngspice(tmp_path, "pulse", circuit,
                       f"tran 0.25p {RUN_LENGTH * 1e9:g}n 0 0.25p\nlet out = v(outp)-v(outn)", "out")
    time, response = data[:, 0], data[:, 1]
    assert time[-1] == pytest.approx(RUN_LENGTH)

    # Reference from the network's S21
    reference_time, reference = channel.pulse_response(loss_db, start=PULSE_START)
    ratio, rms, shift = pulse_agreement(reference_time, reference, time, response)
    print(f"{loss_db:g} dB channel: peak {reference.max() * 1e3:.2f} mV at "
          f"{reference_time[np.argmax(reference)] * 1e12:.1f} ps, SPICE/FFT peak {ratio:.4f}, "
          f"RMS difference {rms * 100:.3f} % of peak, shift {shift * 1e12:.2f} ps", flush=True)
    assert ratio == pytest.approx(1.0, abs=0.02)
    assert rms < 0.02
    assert abs(shift) < 2e-12

    # Check that a factor of 2 or a sign flip would fail
    for label, factor in (("doubled", 2.0), ("inverted", -1.0)):
        ratio, rms, _ = pulse_agreement(reference_time, reference, time, factor * response)
        print(f"  {label}: peak {ratio:.3f}, RMS {rms * 100:.1f} %", flush=True)
        assert abs(ratio - 1) > 0.02 and rms > 0.02


# Shortened flight time

def test_shortened_channel_gives_the_same_pulse_earlier(written, tmp_path):
    cut = 1e-9
    short = channel.shortened(written[10.0], tmp_path / "channel_10db.sp", cut)
    assert read_spice_channel(short).delay == pytest.approx(read_spice_channel(written[10.0]).delay - cut, abs=1e-18)
    rise = "15p 15p 47.5p 1"
    responses = []
    for path in (written[10.0], short):
        circuit = bench(path, f"PULSE(0 0.5 {PULSE_START * 1e12:g}p {rise})", f"PULSE(0 -0.5 {PULSE_START * 1e12:g}p {rise})")
        data = run_ngspice(tmp_path, path.parent.name, circuit, "tran 0.25p 3n 0 0.25p\nlet out = v(outp)-v(outn)", "out")
        responses.append(data)
    (time, full), (short_time, early) = ((data[:, 0], data[:, 1]) for data in responses)

    # Compare on the full channel's time axis, the shortened run moved late by the cut
    window = (time > 1.4e-9) & (time < 2.9e-9)
    moved = np.interp(time[window] - cut, short_time, early)
    peak = abs(full[window]).max()
    error = abs(moved - full[window]).max() / peak
    print(f"shortened by {cut * 1e12:.0f} ps: largest difference {error * 100:.3f} % of the {peak * 1e3:.1f} mV peak", flush=True)
    assert error < 0.005

    # Check that a cut taken one clock period wrong would fail
    wrong = np.interp(time[window] - cut - 125e-12, short_time, early)
    assert abs(wrong - full[window]).max() / peak > 0.1


@pytest.mark.parametrize("cut", [0.0, -1e-10, 1.6e-9])
def test_shortened_channel_refuses_a_cut_that_does_not_fit(written, tmp_path, cut):
    with pytest.raises(ChannelFileError) as caught:
        channel.shortened(written[10.0], tmp_path / "short.sp", cut)
    print(f"  {caught.value}", flush=True)
    assert "does not fit" in str(caught.value)


def test_shortened_channel_refuses_disagreeing_delays(written, tmp_path):
    text = written[10.0].read_text()
    delay = read_spice_channel(written[10.0]).delay
    edited = tmp_path / "channel_10db.sp"
    edited.write_text(text.replace(f"TD={delay:.9g} ", f"TD={delay * 1.01:.9g} ", 1))
    with pytest.raises(ChannelFileError) as caught:
        channel.shortened(edited, tmp_path / "short.sp", 1e-9)
    assert "do not all give" in str(caught.value)

def test_reads_written_file(written):
    read = read_spice_channel(written[10.0])
    assert read.name == "channel_10db"
    assert read.ports == ["inp", "inn", "outp", "outn"]
    assert read.loss_db == 10.0
    assert read.delay == pytest.approx(channel.lossless_delay(read.length))
    print(f"{read.name}: length {read.length * 1e3:.2f} mm, delay {read.delay * 1e12:.1f} ps", flush=True)


@pytest.mark.parametrize("name, message", [
    ("channel_absent.sp", "is missing"),
    ("channel_empty.sp", "is empty"),
    ("channel_blank.sp", "is empty"),
    ("channel_binary.sp", "is garbled: not text"),
    ("channel_no_header.sp", "is garbled: no '* channel loss_db="),
    ("channel_truncated.sp", "is garbled: subcircuit channel_10db_line has no .ends"),
    ("channel_bad_value.sp", "is garbled: bad value '1,5e-13' at line 6"),
    ("channel_three_ports.sp", "is garbled: channel_10db has 3 ports, not 4"),
])
def test_bad_file_fails(name, message):
    print(f"reading {name}", flush=True)
    with pytest.raises(ChannelFileError) as caught:
        read_spice_channel(CASES / name)
    print(f"  {caught.value}", flush=True)
    assert name in str(caught.value)
    assert message in str(caught.value)
