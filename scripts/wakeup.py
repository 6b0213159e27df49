import measure
import simulate

CODE = 131        # the typical 30 V code: ref_en then rises during the charge
TRIM = 32
LEVEL = 4
REQUESTS = (300e-9, 10.3e-6)
BAND_V = 0.3e-3
EXTRA = ["xip.ref_en", "xip.valid", "xip.xref.tap60", "xip.xref.tap41"]


def wake(setting, logic, hold):
    name = f"wake_from_{hold:g}v".replace(".", "p")
    control = simulate.traces_control(REQUESTS[-1] + 3e-6, f"{name}.txt", extra=EXTRA)
    deck = simulate.ip_deck(setting, name, simulate.operating_stimulus(REQUESTS, TRIM, LEVEL), control, logic,
                            [f".ic v(xip.vth)={hold}"])
    simulate.run(setting, name, deck)
    table = simulate.read_traces(setting.folder / f"{name}.txt", ["ref_en", "valid_raw", "tap_upper", "tap_lower"])
    time, half = table["time"], setting.vdd / 2
    wakes, strobes = measure.crossings(time, table["ref_en"], half), measure.crossings(time, table["strobe"], half)
    valids = measure.crossings(time, table["valid_raw"], half)
    if len(wakes) != len(REQUESTS) or len(strobes) != len(REQUESTS):
        raise simulate.SimulationError(f"{name}: {len(wakes)} wakes and {len(strobes)} strobes for {len(REQUESTS)} requests")
    figures = []
    # The first pulse of a level uses the upper window (tap trim+28), the second the lower one (tap trim+9).
    for wake_s, strobe_s, tap in zip(wakes, strobes, ("tap_upper", "tap_lower")):
        later = valids[valids > strobe_s]
        if not len(later):
            raise simulate.SimulationError(f"{name}: no valid decision after the strobe at {strobe_s:.4g} s")
        decide_s = later[0] - strobe_s
        settled_s = measure.settle_time(time, table["vth"] - table[tap], BAND_V, wake_s, strobe_s - 1e-9)
        figures.append((max(strobe_s, settled_s) + decide_s - wake_s) * 1e9)
        print(f"{name}_{tap}_settle_ns = {(settled_s - wake_s) * 1e9:.1f}")
        print(f"{name}_{tap}_strobe_ns = {(strobe_s - wake_s) * 1e9:.1f}")
    return figures


def main():
    setting = simulate.Setting("wakeup")
    logic = simulate.compile_logic(setting, "preset", "preset", [("CODE", CODE)])
    figures = wake(setting, logic, 0.0) + wake(setting, logic, 1.0)
    print(f"wakeup_ns = {max(figures):.1f}")


if __name__ == "__main__":
    simulate.bench_main("wakeup", main)
