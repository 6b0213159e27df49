import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


def main(traces, picture):
    data = np.load(traces)
    time, tx, strobe = data["time"], data["tx"], data["strobe"]
    strobes = measure.crossings(time, strobe, strobe.max() / 2)
    held = np.interp(strobes, time, tx)

    figure, (search, frame) = plt.subplots(1, 2, figsize=(10, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    search.plot(strobes * 1e6, held, "o", markersize=3)
    for volts in measure.LEVEL_VOLTS:
        search.axhline(volts, color="grey", linewidth=0.5)
    search.set_xlabel("time (us)")
    search.set_ylabel("held transducer voltage at strobe (V)")
    search.set_title("power-up search and operating pulses, tt, transistors")

    first = (time > 14.0e-6) & (time < 16.2e-6)
    frame.plot((time[first] - 14.0e-6) * 1e9, tx[first], label="transducer")
    frame.plot((time[first] - 14.0e-6) * 1e9, data["att"][first] * 30 / 0.8, label="att x 37.5")
    frame.set_xlabel("time in the eighth 30 V frame (ns)")
    frame.set_ylabel("V")
    frame.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
