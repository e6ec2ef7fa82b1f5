#!/usr/bin/env python3
"""Channel insertion loss plot and the pulse cursors at the pad, typical corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from teal import channel  # noqa: E402

UNIT_INTERVAL = 100e-12


def trace_alone(folder):
    """Run benches/channel.sp as it stands, with one line added to keep its curve."""
    deck = (ROOT / "benches/channel.sp").read_text()
    deck = deck.replace(".include benches/", f".include {ROOT}/benches/")
    if ".endc" not in deck:
        raise channel.ChannelError("benches/channel.sp has no .control block")
    deck = deck.replace(".endc", "wrdata trace_ac.txt insertion_loss\n.endc", 1)
    (path,) = channel.simulate(deck, folder, "trace_ac", ["trace_ac.txt"])
    table = channel.read_columns(path, 2)
    return table[:, 0], table[:, 1]


def trace_with_pads(folder):
    _, sweep, _ = channel.check_decks()
    (path,) = channel.simulate(sweep, folder, "pulse_ac", ["pulse_ac.txt"])
    freq, response = channel.read_ac(path)
    return freq, -20 * np.log10(abs(2 * response))


def pad_and_termination(folder):
    """Pad capacitance at VCM and rx_term differential resistance, both at 5 GHz."""
    deck = (f"pad and termination at the bias point\n{channel.HEADER_TYP}"
            f".include {ROOT}/benches/lib/pad.spice\n.include {ROOT}/cells/rx_term.spice\n"
            "vcc vcc 0 {vcc}\nvcm vcm 0 {vcc - 0.4}\n"
            "vpad pad 0 dc {vcc - 0.4} ac 1\nxpad pad vcc 0 rx_pad\n"
            "vtp inp vcm dc 0 ac 0.5\nvtn inn vcm dc 0 ac -0.5\nxterm inp inn vcm 0 rx_term\n"
            ".control\nac lin 3 4e9 5e9\n"
            "let pad_ff = real(-imag(i(vpad))/(2*pi*frequency)*1e15)\n"
            "let term_ohm = real(1/(-i(vtp)))\n"
            "wrdata pad_term.txt pad_ff term_ohm\n.endc\n.end\n")
    (path,) = channel.simulate(deck, folder, "pad_term", ["pad_term.txt"])
    table = channel.read_columns(path, 4)
    return table[-1, 1], table[-1, 3]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc/plots/channel_loss.png"))
    parser.add_argument("--work", default=str(ROOT / "build/channel_plot"))
    arguments = parser.parse_args()
    work = Path(arguments.work)

    alone_freq, alone_loss = trace_alone(work)
    pads_freq, pads_loss = trace_with_pads(work)
    for label, freq, loss in (("trace alone", alone_freq, alone_loss),
                              ("trace, pads and rx_term", pads_freq, pads_loss)):
        at = {f: np.interp(f * 1e9, freq, loss) for f in (2.5, 5, 10)}
        print(f"{label}: " + ", ".join(f"{value:.2f} dB at {f:g} GHz" for f, value in at.items()))

    pad_ff, term_ohm = pad_and_termination(work)
    print(f"pad_ff = {pad_ff:.2f}")
    print(f"rx_term_ohm = {term_ohm:.2f}")

    time, signal = channel.transmitter_pulse(work)
    peak_time, peak_value = channel.peak(time, signal)
    print(f"pulse_peak_mv = {peak_value * 1e3:.2f}")
    print(f"pulse_peak_ps = {peak_time * 1e12:.1f}")
    for offset, value in channel.cursors(time, signal, peak_time, UNIT_INTERVAL,
                                         (-2, -1, 1, 2, 3, 4, 5, 6)).items():
        print(f"cursor_{offset:+d}_mv = {value * 1e3:.2f}")
    residual = channel.cursors(time, signal, peak_time, UNIT_INTERVAL,
                               [offset for offset in range(-3, 20) if offset])
    print(f"residual_sum_mv = {sum(abs(value) for value in residual.values()) * 1e3:.2f}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    keep = alone_freq <= 10e9
    axes.plot(alone_freq[keep] / 1e9, -alone_loss[keep], label="trace alone, 50 ohm each end")
    keep = pads_freq <= 10e9
    axes.plot(pads_freq[keep] / 1e9, -pads_loss[keep], label="trace, 150 fF pads, rx_term")
    axes.axvline(5.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("Channel S21 from benches/channel.sp and the teal.channel pulse_ac deck\nschematic, typ", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
