# ampcal

ampcal is the power-up amplitude self-calibration of a resonant ultrasound pulser, in IHP SG13G2 on a
1.2 V supply. The pulser charges an off-chip 10 uH inductor from the battery and hands its energy to the
transducer, so the transmit amplitude grows with the charge time. At power-up ampcal searches the
charge time for five levels (10, 15, 20, 25 and 30 V) with eight pulses each, and holds the 30 V level
within +-0.6 V. In operation it wakes for each transmit pulse, makes one comparison against the selected
level, and flags drift without changing the stored codes.

```
 vbat - pulser core -+- transducer (C0)               bench models
        (chg, dump)  +- 2 pF top cap -+
 -------------------------------------+------------------------ IP
                       atten_bank -- att --> comparator --> dec, valid
   vref 1.0 V > ref_string ---------- vth -->    ^ strobe      |
                ^ trim_sel[6:0], ref_en                        v
   delay_line <-- stop, run, fine_sel <----- ampcal_ctrl (SystemVerilog)
      +--> chg (to pulser core)               trim[5:0], level[2:0], tx_req
```

| block | file | first cut |
|---|---|---|
| atten_bank | `cells/atten_bank.spice` | cap_cmim units of 0.5 pF, base group of 45 and four groups of 25 switched per level, bottom-plate NMOS switches grounded in every reset, reset NMOS on att |
| ref_string | `cells/ref_string.spice` | 250 rppd units on vref, 100 taps from 0.592 to 0.988 V, 7-level transmission-gate tree, 1.5 pF cmim hold capacitor, bottom switch for power-down |
| comparator | `cells/comparator.spice` | single-clock-phase dual-tail dynamic comparator, long NMOS input pair, kickback compensation from the strobe edge, SR latch, `valid` when the latch outputs differ |
| delay_line | `cells/delay_line.spice` | six long-channel inverter stages into 47 fF MIM loads, taps every 5 ns at tt, 4:1 transmission-gate mux, `chg = run & !tap` |
| ampcal_ctrl | `rtl/ampcal_ctrl.sv` | frame counter, 8-bit successive approximation with the coarse bound, five code registers, operating frames with the threshold alternation |
| top | `cells/ampcal.spice` | the blocks, kit buffers on every logic output, and the logic in ngspice through d_cosim (Icarus) |

## Results

All figures come from one CI run of commit 1dafa74 in a fresh clone (`make test`, which runs
`signoff run signoff/ampcal.toml -j 8`), from the schematic netlists of every block on transistors.
None is extracted yet, and the model does not exist yet.

| row | limit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| 30 V level after eight pulses (`cal30_error`) | +-0.6 V | +0.076 V | +0.068 V | -0.155 V | schematic, transistors |
| final code fired alone minus the ninth pulse | | +1.5 mV | +1.2 mV | -2.5 mV | schematic, transistors |
| all five levels after the power-up search (`startup_levels`) | 1.0 V | 0.079 V (worst of -0.046, -0.079, -0.049, +0.019, +0.075 V) | | | schematic, transistors |
| drift flags against the held amplitude (`drift_flag`) | 0 pulses | 0 of 4 | | | schematic, transistors |
| wake-up to first valid comparison (`wakeup`) | 1000 ns | 908 ns | 911 ns | 907 ns | schematic, transistors |
| comparator offset sigma, 30 samples (`offset_sigma`) | 3 mV | 2.03 mV | | | schematic, transistors |
| comparator noise, estimate from .noise (`noise`) | 300 uV | 128 uV | 116 uV | 142 uV | schematic, estimate |
| average analog current at 10 kHz (`average_current`) | 1 uA | 0.211 uA | | | schematic, transistors |
| strobe to valid at 1 mV (`decision_time`, own row) | 30 ns | 9.3 ns | 11.9 ns | 8.9 ns | schematic, transistors |
| largest step between charge times, worst of 0 and 70 C (`fine_step`, own stretch row) | 7 ns | 5.9 ns | 8.9 ns | 9.6 ns | schematic, transistors |
| all levels over battery, L, C0 and offset (`levels_error`) | 1.0 V | not built | | | model |
| model code minus transistor code (`model_agreement`) | +-1 fine step | not built | | | model |
| logic bench, reset test, flow slack and routing | | not built | | | |

The trim found at 27 C was 33 for tt, 15 for the slow process and 54 for the fast one (pins 0 to 63,
32 nominal). The idle current in the `current` figure includes about 11 nA of the solver's node shunts.
The stretch row `fine_step` gates nothing; its misses at slow_cold and fast_hot are the plain inverter
line's spread, which the corners work will replace. Rows not met and parts not built are listed in
`signoff/pending`.

![Power-up search and operating pulses at tt](doc/startup_tt.png)

The plot is drawn by `scripts/plot_startup.py` from the traces of `startup` in the same CI run: the
held transducer voltage at every strobe of the 40 search frames and the four operating pulses (10 V
twice at 3.6 V, 30 V at 4.2 V and at 3.0 V), and the eighth 30 V frame with att scaled to the
transducer.

## Running it

On a fresh machine with the tools of this workplace (ngspice 45, Icarus 13, the IHP kit under
`$PDK_ROOT`, and `signoff`):

    make          # installs numpy, scipy, matplotlib and pytest, runs the typical power-up calibration, plots it
    make test     # all of CI: unit tests, Icarus tests of the logic, then signoff run on every configuration

`make` writes the calibration's figures to `build/run/startup.txt` and its plot to `doc/startup_tt.png`.
`make reset-run` resets the circuit during the first 30 V charge, outside CI, and keeps its figures in
`build/run/reset_run.txt`. The last result is in `doc/design_notes.rst`.

The project needs `signoff`, the sign-off command installed on the machine. `make test` runs it whole
on `signoff/ampcal.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is in `signoff/pending`, which CI prints.

## What sets this design apart

- The attenuator bank switches whole capacitor groups per level, so every level lands on one 0.8 V
  threshold, and the comparator always works at the same common mode.
- One ratio trim from pins, found at 27 C against a tester's 30 V, absorbs the attenuator's absolute
  ratio, the comparator's systematic offset and its kickback together.
- The comparator fires its latch by itself as the first stage discharges, so a small overdrive gets a
  longer integration rather than a metastable read. Capacitors from the strobe edge return the charge
  that the input pair kicks onto the high-impedance threshold.
- Operating pulses alternate an upper window of +8 trim steps and a lower one widened by one worst fine
  step, so drift is flagged in both directions with the codes untouched.
- The reference wakes 45 clocks before each operating strobe, during the charge for long codes, and
  draws its 17 uA only for about 1 us of each 100 us period.

## Simulation rate and CI time

The whole circuit (every block on transistors, the logic in Icarus) simulates at about 3.7 us of
circuit time per minute of one core: the 18.1 us of the 30 V search and ninth pulse took 292 s at tt in
the CI run above, with eight runs sharing the machine's eight cores. The 434 transistors of the
reference's mux take most of each time step. `startup` (the 80 us search, four operating pulses 10 us
apart and the trim search) is the longest bench, at 29 minutes. CI took 44 (2634 s) minutes on
eight cores, against an aim of 30, because `startup` alone exceeds it.

## Notes on the benches

- The 50 MHz clock and the reset of the whole-circuit benches are made inside Icarus, next to the logic
  (`bench/cosim_top.sv`). The clock reaches nothing but the logic, and an analog clock cost about 30
  time steps an edge. Every logic output reaches the analog blocks through a kit buffer with real edges.
  This departs from a bench clock with 200 ps edges and is listed in `signoff/pending`.
- `wakeup` and `current` load the stored codes with a bench wrapper (`bench/ctrl_preset.sv`) and then
  run the logic's own operating frames. `calibrate` and `startup` run the power-up search itself.
- The whole-circuit runs put a 100 Gohm shunt on every node so that the operating point converges at
  slow_cold. It adds about 11 nA to the idle current that `current` reads.
- Every figure comes from the schematic netlists. The comparator and the bank are not drawn yet.

Design review findings and the tests that cover them are in `doc/design_review.rst`, and the failures
met on the way in `doc/design_notes.rst`.
