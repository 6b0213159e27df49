import measure
import simulate
from model import search

BAND_V = 0.3e-3
REQUEST_S = 300e-9
NEXT_REQUEST_S = 10.3e-6
TAIL_S = 3e-6

# WAKES
# Trim 32 at 30 V wakes the nominal taps, the upper window and then the lower, from either rail. The
# range's ends wake from the rail farther away: tap 3 (trim 0, 10 V lower window) from 1.0 V and tap 91
# (trim 63, upper window) from 0 V. Codes 131 and 50 are typical at 30 and 10 V.
CASES = [
    # name, trim, level, code, lower window first, vth at rest, requests
    ("nominal_from_0v", 32, 4, 131, False, 0.0, (REQUEST_S, NEXT_REQUEST_S)),
    ("nominal_from_1v", 32, 4, 131, False, 1.0, (REQUEST_S, NEXT_REQUEST_S)),
    ("tap3_from_1v", 0, 0, 50, True, 1.0, (REQUEST_S,)),
    ("tap91_from_0v", 63, 0, 50, False, 0.0, (REQUEST_S,)),
]


def taps_in_order(trim, level, lower_first, count):
    lower = [lower_first if index % 2 == 0 else not lower_first for index in range(count)]
    return [search.operating_tap(trim, level, window) for window in lower]


def wake(setting, case):
    name, trim, level, code, lower_first, rest_v, requests = case
    logic = simulate.compile_logic(setting, f"preset_{name}", "preset",
                                   [("CODE", code), ("LOWER_NEXT", (1 << level) if lower_first else 0)])
    taps = taps_in_order(trim, level, lower_first, len(requests))
    extra = ["xip.delay_en", "xip.ref_en", "xip.valid", *(f"xip.xref.tap{tap}" for tap in taps)]
    control = simulate.traces_control(requests[-1] + TAIL_S, f"{name}.txt", extra=extra)
    deck = simulate.ip_deck(setting, name, simulate.operating_stimulus(requests, trim, level), control, logic,
                            [f".ic v(xip.vth)={rest_v}"])
    simulate.run(setting, name, deck)
    table = simulate.read_traces(setting.folder / f"{name}.txt", ["delay_en", "ref_en", "valid_raw", *(f"tap{tap}" for tap in taps)])

    figures = []
    for request_s, tap in zip(requests, taps):
        signals = {key: table[key] for key in ("delay_en", "ref_en", "run", "stop", "strobe", "vth")}
        signals.update(valid=table["valid_raw"], tap=table[f"tap{tap}"])
        found = measure.operating_wake(table["time"], signals, setting.vdd, request_s)
        label = f"{name}_tap{tap}"
        print(f"{label}_wake_ns = {found['wake_s'] * 1e9:.1f}")
        print(f"{label}_lead_ns = {found['lead_s'] * 1e9:.1f}")
        print(f"{label}_threshold_error_mv = {found['threshold_error_v'] * 1e3:.4f}")
        settled_s = measure.settle_time(table["time"], table["vth"] - table[f"tap{tap}"], BAND_V,
                                        found["reference_on_s"], found["strobe_s"] - 1e-9)
        if settled_s is None:
            print(f"{label}: vth is not within {BAND_V * 1e3:g} mV of tap {tap} at the strobe")
        else:
            print(f"{label}_settle_ns = {(settled_s - found['reference_on_s']) * 1e9:.1f}")
        figures.append(found)
    return figures


def main():
    setting = simulate.Setting("wakeup")
    found = [figure for case in CASES for figure in wake(setting, case)]
    print(f"wakeup_ns = {max(figure['wake_s'] for figure in found) * 1e9:.1f}")
    print(f"threshold_error_mv = {max(abs(figure['threshold_error_v']) for figure in found) * 1e3:.4f}")


if __name__ == "__main__":
    simulate.bench_main("wakeup", main)
