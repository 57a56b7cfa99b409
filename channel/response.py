from pathlib import Path

import numpy as np

from channel import spice, tx

NETLIST = Path(__file__).resolve().with_name("channel.sp")
RX_PAD_C = 200e-15
RX_R = 50.0

RECEIVER = f"""xchannel txp txn rxp rxn {{channel}}
crxp rxp 0 {spice.format_value(RX_PAD_C)}
crxn rxn 0 {spice.format_value(RX_PAD_C)}
rrxp rxp 0 {spice.format_value(RX_R)}
rrxn rxn 0 {spice.format_value(RX_R)}
"""


def channel_text(netlist=NETLIST):
    path = Path(netlist)
    if not path.is_file():
        raise FileNotFoundError(f"channel netlist {path} is missing")
    text = path.read_text()
    if ".subckt channel txp txn rxp rxn" not in text.lower():
        raise ValueError(f"{path} holds no .subckt channel txp txn rxp rxn")
    return text


def s21(freqs, netlist=NETLIST):
    """SDD21 of the channel with 200 fF pads at both ends and 50 ohm references per leg."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("frequencies must be a non-empty list of positive numbers")
    text = channel_text(netlist)

    sweep = ["set wr_singlescale", "set appendwrite"]
    step = freqs[0]
    uniform = freqs.size > 1 and np.allclose(freqs, step * np.arange(1, freqs.size + 1), rtol=1e-12, atol=0)
    if uniform:
        sweep += [f"ac lin {freqs.size} {step:.12e} {freqs[-1]:.12e}",
                  "wrdata s21.txt v(rxp) v(rxn)"]
    else:
        for freq in freqs:
            sweep += [f"ac lin 1 {freq:.12e} {freq:.12e}", "wrdata s21.txt v(rxp) v(rxn)",
                      "destroy all"]

    # a differential source of 1 V through 50 ohm per leg, so SDD21 is twice
    # the differential voltage at the receive pads
    deck = "\n".join([
        "channel sdd21", text,
        "vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac 0.5 180",
        f"rtxp srcp txp {spice.format_value(tx.SOURCE_R)}",
        f"rtxn srcn txn {spice.format_value(tx.SOURCE_R)}",
        f"ctxp txp 0 {spice.format_value(tx.PAD_C)}", f"ctxn txn 0 {spice.format_value(tx.PAD_C)}",
        RECEIVER.format(channel="channel"), ".control", "set num_threads=1", *sweep, ".endc", ".end", ""])
    data = spice.table(spice.run(deck, ["s21.txt"])["s21.txt"], 5)
    if data.shape[0] != freqs.size or not np.allclose(data[:, 0], freqs, rtol=1e-6, atol=0):
        raise RuntimeError("ngspice returned other frequencies than asked for")
    rxp = data[:, 1] + 1j * data[:, 2]
    rxn = data[:, 3] + 1j * data[:, 4]
    return 2 * (rxp - rxn)


def pulse_response(lead=1e-9, stop=12e-9, step=1e-12, netlist=NETLIST, channel="channel"):
    """Differential receive-pad voltage for one bit from the mid level, in transient.

    channel names the subcircuit: channel, or channel_undelayed without the line's pure delay."""
    if not 0 < step < stop or lead < 0:
        raise ValueError("need 0 < step < stop and a lead-in of zero or more")
    deck = "\n".join([
        "channel pulse response", channel_text(netlist),
        tx.fragment([1, 0], lead, "single bit"), RECEIVER.format(channel=channel),
        ".control", "set num_threads=1", f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "linearize v(rxp) v(rxn)", "set wr_singlescale", "wrdata pulse.txt v(rxp) v(rxn)",
        ".endc", ".end", ""])
    data = spice.table(spice.run(deck, ["pulse.txt"])["pulse.txt"], 3)
    return data[:, 0], data[:, 1] - data[:, 2]


def source_spectrum(freqs, lead):
    """Spectrum of the differential open-circuit source for the single-bit pulse."""
    freqs = np.asarray(freqs, dtype=float)
    height = 2 * tx.LEG_STEP
    start = tx.edge_centre(0, lead)
    return (height * tx.UI * np.sinc(freqs * tx.UI) * np.sinc(freqs * tx.RAMP)
            * np.exp(-2j * np.pi * freqs * (start + tx.UI / 2)))


def pulse_from_s21(freqs, transfer, dc, lead):
    """Inverse FFT of SDD21 on the bins k / window (k = 1, 2, ...) with the DC gain apart."""
    freqs = np.asarray(freqs, dtype=float)
    window = 1 / freqs[0]
    if not np.allclose(freqs, freqs[0] * np.arange(1, freqs.size + 1), rtol=1e-9, atol=0):
        raise ValueError("frequencies must be the bins 1, 2, ... times 1 / window")
    spectrum = np.r_[dc, transfer] / 2 * source_spectrum(np.r_[0.0, freqs], lead)
    points = 2 * freqs.size
    voltage = np.fft.irfft(spectrum, n=points) * points / window
    return np.arange(points) * window / points, voltage


def pulse_by_ifft(lead=1e-9, window=25.6e-9, fmax=51.2e9, netlist=NETLIST):
    """The single-bit pulse at the receive pads from an ngspice ac run."""
    freqs = np.arange(1, int(round(fmax * window)) + 1) / window
    transfer = s21(freqs, netlist)

    # the coupling capacitors set a corner of about 16 kHz, far below the first
    # bin, so the DC bin takes the flat gain just above that corner
    dc = s21([1e6], netlist)[0].real
    return pulse_from_s21(freqs, transfer, dc, lead)
