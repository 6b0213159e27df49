import numpy as np

import measure
import simulate

CODE = 131  # the typical 30 V code
PERIOD_S = 100e-6
REQUEST_S = 300e-9
FRAME = (250e-9, 3.0e-6)    # holds the whole frame: ref_en, charge, strobe, dump
IDLE = (5.0e-6, 8.0e-6)
NAMES = ["q_analog", "q_reference", "i_idle_analog", "i_idle_reference"]


def main():
    setting = simulate.Setting("current")
    logic = simulate.compile_logic(setting, "preset", "preset", [("CODE", CODE)])
    control = "\n".join([
        *simulate.SOLVER, f"tran 1n {IDLE[1]:g} 0 20n",
        f"meas tran q_analog integ i(vanalog) from={FRAME[0]:g} to={FRAME[1]:g}",
        f"meas tran q_reference integ i(vreference) from={FRAME[0]:g} to={FRAME[1]:g}",
        f"meas tran i_idle_analog avg i(vanalog) from={IDLE[0]:g} to={IDLE[1]:g}",
        f"meas tran i_idle_reference avg i(vreference) from={IDLE[0]:g} to={IDLE[1]:g}",
        "meas tran strobes when v(xip.strobe)=0.6 rise=1",
        "linearize i(vanalog) i(vreference) v(xip.strobe)", "set wr_singlescale", "set wr_vecnames",
        "wrdata current.txt i(vanalog) i(vreference) v(xip.strobe)"])
    deck = simulate.ip_deck(setting, "current", simulate.operating_stimulus([REQUEST_S], 32, 4), control, logic)
    values = simulate.measures(simulate.run(setting, "current", deck), NAMES + ["strobes"])

    idle = values["i_idle_analog"] + values["i_idle_reference"]
    frame = values["q_analog"] + values["q_reference"]
    average = (frame + idle * (PERIOD_S - (FRAME[1] - FRAME[0]))) / PERIOD_S
    print(f"frame_charge_pc = {frame * 1e12:.3f}")
    print(f"reference_charge_pc = {values['q_reference'] * 1e12:.3f}")
    print(f"idle_current_na = {idle * 1e9:.3f}")
    print(f"iavg_ua = {average * 1e6:.4f}")

    table = measure.read_table(setting.folder / "current.txt")
    if len(table) != 4:
        raise simulate.SimulationError(f"current.txt holds {len(table)} columns, 4 expected")
    time, analog, reference, strobe = table.values()
    window = time <= FRAME[1]
    np.savez_compressed(setting.folder / "current_frame.npz", time=time[window], analog=analog[window],
                        reference=reference[window], strobe=strobe[window])


if __name__ == "__main__":
    simulate.bench_main("current", main)
