import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


RESET_RELEASE_S = 100e-9


def main(traces, picture):
    constants = measure.package_constants()
    frame_s = constants["FRAME_CLOCKS"] * measure.CLOCK_PERIOD
    search_start = RESET_RELEASE_S + constants["SETTLE_FRAMES"] * frame_s
    data = np.load(traces)
    time, tx, strobe = data["time"], data["tx"], data["strobe"]

    # The strobes of the settle frame are the delay line's trim trials.
    strobes = measure.crossings(time, strobe, strobe.max() / 2)
    strobes = strobes[strobes > search_start]
    held = np.interp(strobes, time, tx)

    figure, (search, frame) = plt.subplots(1, 2, figsize=(10, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    search.plot(strobes * 1e6, held, "o", markersize=3)
    for volts in measure.LEVEL_VOLTS:
        search.axhline(volts, color="grey", linewidth=0.5)
    search.set_xlabel("time (us)")
    search.set_ylabel("held transducer voltage at strobe (V)")
    search.set_title("power-up search and operating pulses, tt, transistors")

    eighth = search_start + 7 * frame_s
    shown = (time > eighth) & (time < eighth + frame_s)
    frame.plot((time[shown] - eighth) * 1e9, tx[shown], label="transducer")
    frame.plot((time[shown] - eighth) * 1e9, data["att"][shown] * 30 / 0.8, label="att x 37.5")
    frame.set_xlabel("time in the eighth 30 V frame (ns)")
    frame.set_ylabel("V")
    frame.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
