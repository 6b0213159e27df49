from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "ref_string.spice"
NOTICE = "* Written by scripts/ref_string_netlist.py. Edit the script and run it again."
LOW, HIGH = 3, 91  # selectable taps: trim + 20 - 17 to trim + 20 + 8


def mos(name, d, g, s, b, kind, w, note=""):
    area = round(w * 0.34, 4)
    perim = round(2 * w + 0.68, 4)
    line = (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l=0.13u "
            f"as={area:g}p ad={area:g}p ps={perim:g}u pd={perim:g}u")
    return line + (f" ; {note}" if note else "")


HEAD = """.subckt ref_string vref vth trim_sel6 trim_sel5 trim_sel4 trim_sel3 trim_sel2 trim_sel1 trim_sel0 ref_en vdd vss

* ENABLE
Xinv_en_n en_b ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two gate loads, minimum
Xinv_en_p en_b ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Xbuf_en_n en en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bottom switch and one NAND gate, minimum for leakage
Xbuf_en_p en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Cw_en en vss 5f ; wire estimate
Cw_en_b en_b vss 2f

* SELECT COMPLEMENTS
Xinv_sel0_n sel0_b trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two decoder gates, minimum for leakage, the code is static
Xinv_sel0_p sel0_b trim_sel0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as wide as the NMOS, the code is static and the PMOS leaks most
Xinv_sel1_n sel1_b trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel1_p sel1_b trim_sel1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel2_n sel2_b trim_sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel2_p sel2_b trim_sel2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel3_n sel3_b trim_sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel3_p sel3_b trim_sel3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel4_n sel4_b trim_sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel4_p sel4_b trim_sel4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel5_n sel5_b trim_sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_sel5_p sel5_b trim_sel5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_sel0 trim_sel0 vss 2f ; wire estimate, to the leaf decoder
Cw_sel0_b sel0_b vss 2f
Cw_sel1 trim_sel1 vss 2f
Cw_sel1_b sel1_b vss 2f
Cw_sel2 trim_sel2 vss 8f ; wire estimate along the level
Cw_sel2_b sel2_b vss 8f
Cw_sel3 trim_sel3 vss 5f
Cw_sel3_b sel3_b vss 5f
Cw_sel4 trim_sel4 vss 3f
Cw_sel4_b sel4_b vss 3f
Cw_sel5 trim_sel5 vss 2f
Cw_sel5_b sel5_b vss 2f

* LEAF DECODER
* leaf i is asserted when trim_sel1..0 equals i. NOR gates leave three of the four
* outputs low behind two PMOS in series, which keeps their leakage down in power-down.
Xnor_leaf0_n1 leaf0 trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum for leakage, the code is static
Xnor_leaf0_n2 leaf0 trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf0_p1 nor_leaf0_x trim_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, 22 NMOS gates and one inverter
Xnor_leaf0_p2 leaf0 trim_sel0 nor_leaf0_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf0_n leaf0_b leaf0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 22 PMOS gates, minimum for leakage
Xinv_leaf0_p leaf0_b leaf0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as wide as the NMOS, the code is static and the PMOS leaks most
Xnor_leaf1_n1 leaf1 trim_sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf1_n2 leaf1 sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf1_p1 nor_leaf1_x trim_sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf1_p2 leaf1 sel0_b nor_leaf1_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf1_n leaf1_b leaf1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf1_p leaf1_b leaf1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_n1 leaf2 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_n2 leaf2 trim_sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf2_p1 nor_leaf2_x sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf2_p2 leaf2 trim_sel0 nor_leaf2_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf2_n leaf2_b leaf2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf2_p leaf2_b leaf2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_n1 leaf3 sel1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_n2 leaf3 sel0_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_leaf3_p1 nor_leaf3_x sel1_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnor_leaf3_p2 leaf3 sel0_b nor_leaf3_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_leaf3_n leaf3_b leaf3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_leaf3_p leaf3_b leaf3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_leaf0 leaf0 vss 20f ; wire estimate along the leaves
Cw_leaf0_b leaf0_b vss 20f
Cw_leaf1 leaf1 vss 20f
Cw_leaf1_b leaf1_b vss 20f
Cw_leaf2 leaf2 vss 20f
Cw_leaf2_b leaf2_b vss 20f
Cw_leaf3 leaf3 vss 20f
Cw_leaf3_b leaf3_b vss 20f

* LAST LEVEL GATED BY ENABLE
* Both last-level gates open in power-down, so vth keeps its charge on the hold capacitor.
* lo is the NOR of trim_sel6 and en_b, so trim_sel6 needs no inverter of its own.
Xnand_hi_n1 hi_b trim_sel6 nand_hi_x vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter load
Xnand_hi_n2 nand_hi_x en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnand_hi_p1 hi_b trim_sel6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter load
Xnand_hi_p2 hi_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_hi_n hi hi_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 28 um TG gate, minimum for leakage
Xinv_hi_p hi hi_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility
Xnor_lo_n1 lo trim_sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one inverter and one 28 um TG gate
Xnor_lo_n2 lo en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnor_lo_p1 nor_lo_x trim_sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series, no wider than the inverter it replaces, for leakage
Xnor_lo_p2 lo en_b nor_lo_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_lo_n lo_b lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 28 um TG gate, minimum for leakage
Xinv_lo_p lo_b lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for mobility

* STRING SWITCH
* Only the bottom is cut in power-down. The string then rests at vref, which keeps the tree
* charged and leaves little voltage across the open last-level gates.
Xsw_bot str_bot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 150 ohm at tt, under a string unit, narrow for leakage
Cw_bot str_bot vss 5f ; wire estimate"""


def tg(name, out, on_high, on_low, src, w, notes=("", "")):
    """NMOS gated by on_high, PMOS by on_low."""
    return [mos(f"{name}_n", out, on_high, src, "vss", "nmos", w, notes[0]),
            mos(f"{name}_p", out, on_low, src, "vdd", "pmos", w, notes[1])]


out = [NOTICE, HEAD, ""]

# string
out += ["* STRING",
        "* Tap k sits 148 + k units above the bottom. Only taps 3 to 91 are drawn, and the",
        "* untapped ends are merged into narrow resistors of about the unit's length. A resistor",
        "* of width 2 um / n then has the body and head resistance of n units in the same",
        "* proportion, so the ratio holds over the resistor corners and temperature. Their mismatch",
        "* moves every tap by nearly the same ratio, which the trim takes up."]
prev = "str_bot"
for i in range(1, 39):
    node = "tap3" if i == 38 else f"low{i}"
    note = " ; 151 units from the bottom to tap 3 in 38 parts of 3.97 units, length set for the tap ratio at tt" if i == 1 else ""
    out.append(f"Xr_low{i} {node} {prev} vss rppd w=0.5u l=1.515u{note}")
    prev = node
for k in range(LOW + 1, HIGH + 1):
    note = " ; 2 um wide for matching, 1.5 um long for 19 uA at res bcs" if k == LOW + 1 else ""
    out.append(f"Xr{148 + k} tap{k} tap{k - 1} vss rppd w=2u l=1.5u{note}")
prev = f"tap{HIGH}"
for i in range(1, 4):
    node = "vref" if i == 3 else f"high{i}"
    note = " ; 11 units from tap 91 to vref in 3 parts, length set for the tap ratio at tt" if i == 1 else ""
    out.append(f"Xr_high{i} {node} {prev} vss rppd w=0.55u l=1.54u{note}")
    prev = node
out.append("")

out.append("* TAP WIRES")
for k in range(LOW, HIGH + 1):
    out.append(f"Cw_tap{k} tap{k} vss 2f" + (" ; wire estimate, string to mux" if k == LOW else ""))
out.append("")

# leaf level: four taps on each m2 node
out += ["* MUX LEAVES",
        "* Tap 4j + i goes to m2_j when leaf i is asserted (i = trim_sel1..0). Tap 3 is wired to",
        "* m2_0 directly, because taps 0 to 2 are never selected."]
for k in range(4, HIGH + 1):
    notes = ("as wide as the PMOS, it carries the rise from 0 V",
             "4 um, widths kept from the full tree, where they grow as sqrt(100/N) up the levels") if k == 4 else ("", "")
    out += tg(f"Xtg0_{k}", f"m2_{k // 4}", f"leaf{k % 4}", f"leaf{k % 4}_b", f"tap{k}", 4, notes)
out.append("Cw_m2_0 tap3 vss 2f ; wire estimate")
for j in range(1, 23):
    out.append(f"Cw_m2_{j} m2_{j} vss 3f" + (" ; spans four leaf gates" if j == 1 else ""))
out.append("")


def level(n, w, sources, outputs, sel, notes, caps, text=()):
    """sources[i] feeds outputs[i // 2]; even inputs pass when sel is low."""
    lines = [f"* MUX LEVEL {n}"] + [f"* {t}" for t in text]
    for i, src in enumerate(sources):
        on_high, on_low = (f"sel{n}_b", f"trim_sel{n}") if i % 2 == 0 else (f"trim_sel{n}", f"sel{n}_b")
        lines += tg(f"Xtg{n}_{i}", outputs[i // 2], on_high, on_low, src, w, notes if i == 0 else ("", ""))
    lines += caps
    return lines + [""]


m2 = ["tap3"] + [f"m2_{j}" for j in range(1, 23)]
# m3_11 would carry m2_22 alone, so m2_22 goes straight to level 3.
out += level(2, 8, m2[:22], [f"m3_{k}" for k in range(11)], 2,
             ("as wide as the PMOS", "8 um, as in the full tree"),
             [f"Cw_m3_{k} m3_{k} vss 3f" + (" ; wire estimate" if k == 0 else "") for k in range(11)]
             + ["Cw_m3_11 m2_22 vss 3f"])
m3 = [f"m3_{k}" for k in range(11)] + ["m2_22"]
out += level(3, 11, m3, [f"m4_{k}" for k in range(6)], 3,
             ("as wide as the PMOS", "11 um, as in the full tree"),
             [f"Cw_m4_{k} m4_{k} vss 4f" + (" ; wire estimate" if k == 0 else "") for k in range(6)],
             ["m2_22 comes straight to this level, because taps 92 to 95 are never selected."])
out += level(4, 15, [f"m4_{k}" for k in range(6)], [f"m5_{k}" for k in range(3)], 4,
             ("as wide as the PMOS", "15 um, as in the full tree"),
             [f"Cw_m5_{k} m5_{k} vss 6f" + (" ; wire estimate" if k == 0 else "") for k in range(3)])
out += level(5, 20, ["m5_0", "m5_1", "m5_2"], ["m6_0", "m6_1"], 5,
             ("as wide as the PMOS", "20 um, as in the full tree"),
             ["Cw_m6_0 m6_0 vss 10f ; wire estimate", "Cw_m6_1 m6_1 vss 10f"],
             ["m5_2 keeps a gate of its own although no code above 95 is used, so m6_1 floats",
              "whenever trim_sel5 is high. Wired straight through, the open hi gate let the string",
              "leak onto a discharged vth in power-down and raised the off current by a third at fast_hot."])

out += ["* MUX LEVEL 6",
        mos("Xtg6_0_n", "vth", "lo", "m6_0", "vss", "nmos", 28, "as wide as the PMOS"),
        mos("Xtg6_0_p", "vth", "lo_b", "m6_0", "vdd", "pmos", 28, "28 um, as in the full tree"),
        mos("Xtg6_1_n", "vth", "hi", "m6_1", "vss", "nmos", 28),
        mos("Xtg6_1_p", "vth", "hi_b", "m6_1", "vdd", "pmos", 28),
        "",
        "* HOLD CAPACITOR",
        "Xhold vth vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, the largest that lets the lowest tap settle from either rail at slow_cold",
        "Cw_vth vth vss 10f ; wire estimate, to the comparator",
        "",
        ".ends ref_string"]
NETLIST.write_text("\n".join(out) + "\n")
