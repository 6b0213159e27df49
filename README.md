# ampcal

ampcal is the power-up amplitude self-calibration of a resonant ultrasound pulser, in IHP SG13G2 on a
1.2 V supply. The pulser charges an off-chip 10 uH inductor from the battery and hands its energy to the
transducer, so the transmit amplitude grows with the charge time. At power-up ampcal trims its fine
delay line against the clock in one settle frame, then searches the charge time for five levels (10, 15,
20, 25 and 30 V) with eight pulses each, and holds the 30 V level within +-0.6 V. A level is the
transducer voltage at the comparator's strobe. The transducer peaks above it at the end of the
transfer, because its motional branch then takes part of C0's charge, and the calibration does not
hold that peak. In operation ampcal wakes for each transmit pulse, makes one comparison against the
selected level, and flags drift without changing the stored codes.

```
 vbat - pulser core -+- transducer (C0)               bench models
        (chg, dump)  +- 2 pF top cap -+
 -------------------------------------+------------------------ IP
                       atten_bank -- att --> comparator --> dec, valid
   vref 1.0 V > ref_string ---------- vth -->    ^ strobe      |
                ^ trim_sel[6:0], ref_en                        v
   delay_line <-- stop, run, fine_sel, <------ ampcal_ctrl (SystemVerilog)
      |           delay_en, delay_trim[3:0],   clk 50 MHz, rst_n, trim[5:0],
      |           clk (= strobe)               level[2:0], tx_req
      +--> late (trim sample) ------------->
      +--> chg (to pulser core)
```

| block | file | ports | design |
|---|---|---|---|
| atten_bank | `cells/atten_bank.spice`, drawn by `layout/atten_bank.tcl` | att, sel15, sel20, sel25, sel30, att_rst, vdd, vss | 145 cap_cmim units of 0.5 pF as separate instances (base group of 41, groups of 25, 26, 26 and 27) about a common centroid, ringed by dummies, bottom-plate NMOS switches grounded in every reset, reset NMOS on att |
| ref_string | `cells/ref_string.spice` | vref, vth, trim_sel[6:0], ref_en, vdd, vss | rppd string on vref with taps 3 to 91 (0.604 to 0.956 V) in unit segments, decoded 4:1 leaves and a transmission-gate tree level by level, 1.5 pF cmim hold capacitor, bottom switch for power-down |
| comparator | `cells/comparator.spice`, drawn by `layout/comparator.tcl` | inp, inn, strobe, dec, valid, vdd, vss | single-clock-phase dual-tail dynamic comparator, NMOS input pair as a common-centroid quad, kickback compensation from the strobe edge, SR latch, `valid` when the latch outputs differ |
| delay_line | `cells/delay_line.spice` | stop, run, fine_sel[1:0], delay_en, delay_trim[3:0], clk, late, chg, vdd, vss | current-starved stages on 20 fF cmim whose currents come from rppd branches, 4-bit trim of those resistors, a kit flop that samples tap 4 one clock after `stop` (`late`), 4:1 transmission-gate mux, `chg = run & !tap` |
| ampcal_ctrl | `rtl/ampcal_ctrl.sv`, `rtl/ampcal_pkg.sv` | clk, rst_n, trim[5:0], level[2:0], tx_req, dec, valid, late; run, stop, fine_sel, sel15..sel30, att_rst, strobe, trim_sel, ref_en, dump, busy, cal_done, range_err, drift_hi, drift_lo, delay_en, delay_trim | settle frame with the delay trim search, 8-bit search with the coarse bound on charge times, 30 V charge window 12 clocks later, five code registers, synchronised requests, operating frames with the threshold alternation |
| top | `cells/ampcal.spice` | att, vref, chg, dump, trim[5:0], level[2:0], tx_req, busy, cal_done, range_err, drift_hi, drift_lo, vdda, vddd, vss | the blocks, kit buffers on every logic output, and the logic in ngspice through d_cosim (Icarus) |

## Results

Every binding row and every row of the project's own is met, and both configurations ended SIGNOFF
PASS in the CI run of commit 0b0ca37 in a fresh clone (`.ci/run` with an empty HOME, 2844 s on eight
cores). The table gives every figure at tt / slow_cold / fast_hot from that one run. The commits after
it leave the circuits and the benches' decks as they were, apart from `startup` also writing its time
points, and the CI run of commit daba0f9 ended SIGNOFF PASS on both configurations with the same figure
in every row of its value table.
In every transistor run the comparator and the bank are
simulated from their capacitance-only extraction, and the reference string, the delay line and the kit
buffers from their schematics. The model takes its block parameters from simulations of the same
netlist, which its bench runs at the corner. The datasheet (`doc/datasheet.rst`) has the same table for
an integrator, with the main curves.

| row | limit | tt / slow_cold / fast_hot | from |
|---|---|---|---|
| 30 V level after eight pulses (`cal30_error`) | +-0.6 V | -0.098 / +0.009 / +0.009 V | extracted |
| the final 30 V code fired alone minus the ninth frame (`alone_minus_ninth`, own row) | +-50 mV | -1.6 / -1.9 / -2.6 mV | extracted |
| the same at 3.0 V with L and C0 at +20% (`weak30_alone_minus_ninth`, own row) | +-50 mV | -2.2 mV | extracted |
| `range_err` after that weak-end search (`weak30_range`, own row) | 0 | 0 | extracted |
| five levels over battery, L, C0, top capacitor and +-3 sigma offset (`levels_error`) | 1.0 V | 0.342 / 0.378 / 0.361 V | model |
| the same, stretch row (`levels_error_stretch`) | 0.6 V | met, as above | model |
| model's final 30 V code minus the transistors' (`model_agreement`) | +-1 fine step | 0 / 0 / 0 | model, extracted |
| model's held voltage minus the transistors' over the nine 30 V frames (`model_frames`, own row) | 20 mV | 4.2 / 5.2 / 3.7 mV | model, extracted |
| the same at the weak end (`weak30_model_frames`, own row) | 20 mV | 6.7 mV | model, extracted |
| all five levels after the power-up search (`startup_levels`) | 1.0 V | 0.094 V | extracted |
| drift flags against the held amplitude (`drift_flag`) | 0 pulses | 0 of 4 | extracted |
| wake-up to first valid comparison, from `delay_en` less the charge, taps 3 and 91 from the farther rail and trim 32 (`wakeup`) | 1000 ns | 708 / 711 / 707 ns | extracted |
| vth against its tap at the first strobe after a power-down (`wake_threshold`, own row) | 0.3 mV | 0.0010 / 0.0257 / 0.0034 mV | extracted |
| slowest wake of the reference from a rail (`ref_wake_lead`, own row) | 538 ns | 344.8 / 529.7 / 294.8 ns | schematic |
| comparator offset sigma, 30 samples (`offset_sigma`) | 3 mV | 1.35 mV | extracted |
| comparator noise, estimate from .noise (`noise`, `comparator_noise`) | 300 uV | 129 / 117 / 143 uV | extracted |
| average analog current at 10 kHz (`average_current`) | 1 uA | 0.358 uA | extracted |
| trim the bank needs at 30 V (`bank_ratio_trim`) | -16 to +15.5% | -0.65 / -9.30 / +9.80% | extracted |
| strobe to valid at 1 mV about the trip point (`decision_time`, own row) | 30 ns | 9.4 / 11.8 / 8.9 ns | extracted |
| wrong or invalid decisions at 1 mV about the trip point (`decide_wrong`, own row) | 0 | 0 / 0 / 0 | extracted |
| largest step between charge times, 0 and 70 C (`fine_step`, own row) | 7 ns | 5.34 and 5.39 / 5.26 and 5.09 / 5.14 and 5.23 ns | schematic |
| tap error with `run` 420 ns after the delay line wakes (`delay_wake`, own row) | 0.5 ns | 0.0007 / 0.0026 / 0.0067 ns | schematic |
| logic testbench against the model, 25 cases (`logic_bench`) | 0 checks | 0 | RTL |
| outputs unknown after reset (`logic_reset`) | 0 | 0 | RTL |
| setup / hold slack at the slow Liberty corner (`flow_setup_slow`, `flow_hold_slow`) | 0 ns | 4.95 / 0.33 ns | routed |
| setup / hold slack at the fast Liberty corner (`flow_setup_fast`, `flow_hold_fast`) | 0 ns | 5.57 / 0.097 ns | routed |
| routing violations (`flow_route`) | 0 | 0 | routed |

The bench pulser core now rests between frames (design notes, The pulser at rest between frames). Its
return switch grounds la only from the end of the charge until `dump` rises, the inductor's leftover
current drains into the battery through the charge switch's body diode, and the transducer is shorted
through the charge. Before, the weak end's search frames each held about 0.7 V less than the same code
fired alone, and `levels_error` read 0.943 / 0.867 / 0.945 V in the CI run of 00f48cf. Every corner's
worst level is now at 4.2 V with the offset at -3 sigma (30 V at tt and fast_hot, 10 V at slow_cold),
no longer at the weak end. At the weak end (3.0 V, L and C0 at +20%) the transistors' 30 V search ended
on code 224, 0.118 V low, where it ended on 235 with the old core, and the model ended on 225.

The trim found at 27 C was 31 for tt, 14 for the slow process and 53 for the fast one (pins 0 to 63,
32 nominal), and the delay line's trim 7, 12 and 5. The model found the same trims, with no range error
in any of the 162 conditions of a corner. It took its offset sigma from 60 samples at the tap that the
corner's trim selects: 1.34, 1.25 and 1.50 mV. The drawn core's configuration passed whole (DRC with
zero errors, LVS, both rows, and the planted layout fault caught), with areas of 660 um2 for the
comparator and 0.103 mm2 for the bank.

The four planted faults are two circuit slips, one layout slip and one logic slip, and the CI run of
0b0ca37 caught every one. The string fault gives the string's switch the enable of the wrong phase, so
the string draws current in power-down (`average_current` read 17.49 uA). The model's fault marks seven
units of the 30 V group as base units (`levels_error` read 1.52 to 1.71 V over the three corners). The
layout fault of the core configuration moves one unit of the bank to the wrong group (LVS). The logic
fault keeps a trial bit on an invalid decision, and the logic testbench found 35 failures with it.

No row of the specification stands unmet, so none is carried as out of reach after three recorded
attempts. `signoff/pending` holds five items of the project's own: `ci_time` (CI runs longer than its
30-minute aim, below), `rate_goal` (chgtol at 0.1 pC gives at best 1.88 times less analysis time,
short of the goal of twice, fails the accuracy check at fast_hot and stops `startup`, so after four
recorded attempts the option is not taken), `recycle` (the
energy-recycling calibration that the specification announces is not built yet) and
`offset_corners_source` (`make offset-corners` still drives its tap 91 run through the reference's
output at tap 52, and has not been rerun since the comparator benches took that output) and
`drawn_blocks` (the reference string, the delay line and the recycle sense are not drawn yet).

`make pulser-rest` fires the weak end's code pairs on the bench core alone at 0, 27 and 70 C. On commit
7d28ae4 every second frame held within 8.9 mV of the same code fired from rest (255 twice at 70 C), the
next charge started within 0.15 mA, and the inductor was within 0.28 mA of zero 160 ns after `dump`.

These runs outside CI were made on earlier trees, before the bench core was rebuilt, and have not been
rerun since. Each is recorded in the design notes: a reset inside the first 30 V charge left 0.0000 V
on the transducer when the restarted search released `dump` (`make reset-run`), and the offset sigma
was 1.24 mV at slow_cold and 1.44 mV at fast_hot, but 3.06 mV at slow_cold with the common mode at tap
91 (`make offset-corners`). Every block worked at the nine crossed corners (`make crossed`), where the
reference's slowest wake was 443 ns (tap 3 from 1.0 V at ss_hot). With 60 seeds at tt on the
schematic, the offset sigma was 1.42 mV (95% interval 1.21 to 1.73 mV) for the split input pair and
1.89 mV (1.60 to 2.30 mV) for a whole-device pair in a scratch copy (`make offset-pairs`). The 30 V
search at tt with the kit's mismatch on six seeds, at the trim found without mismatch, ended on codes
130 and 131 with errors from -0.100 to +0.024 V (`make mismatch-30v`).

| layout | |
|---|---|
| ![Comparator layout](doc/comparator_layout.png) | ![Attenuator bank layout](doc/atten_bank_layout.png) |

![Power-up search and operating pulses at tt](doc/startup_tt.png)

The plot is drawn by `scripts/plot_startup.py` from the traces of `startup` in the CI run of 0b0ca37: the
held transducer voltage at every strobe of the 40 search frames and the four operating pulses (10 V
twice at 3.6 V, 30 V at 4.2 V and at 3.0 V), and the eighth 30 V frame with att scaled to the
transducer. The layouts are drawn by `scripts/plot_layout.py` from the GDS that `make layout` builds.

## Running it

On a fresh machine with the tools of this workplace (ngspice 45, Icarus 13, Magic, KLayout, Yosys,
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP kit under `$PDK_ROOT`, and `signoff`):

    make          # installs numpy, scipy, matplotlib, pytest and cocotb, draws the core, runs the typical power-up calibration, plots it
    make test     # all of CI: unit tests, Icarus tests of the logic, the layouts, then signoff run on both configurations

`make` builds the drawn comparator and bank and runs the whole circuit's power-up calibration at tt on
their extracted netlists, with `signoff sim signoff/ampcal.toml startup`, which is CI's `startup` bench
at that corner, so its figures are CI's. It prints the level errors, the operating pulses and the solver's
time points in each phase of the frame, writes them to `build/run/startup.txt` and the plot to
`build/startup_tt.png`, and leaves the committed files alone. `make doc-plots RUN=FOLDER` redraws the
documents' plots from the folder of a whole sign-off run (`build/signoff/ampcal` after `make test`).
`make layout` builds the drawn comparator and bank from their Magic scripts into `build/layout`, and
`python3 scripts/plot_layout.py GDS PNG` draws a layout. `make flow` takes the logic through the kit's
OpenROAD flow (`flow/run_flow.py`, about 5 minutes) and draws the routed block, and `make logic` runs the
logic's cocotb testbench and its reset test. These targets run outside CI, and their last results are in
the documents:

| target | what it runs | result kept in |
|---|---|---|
| `make reset-run` | a reset inside the first 30 V charge at 4.2 V with L and C0 at -20% | `doc/design_notes.rst` |
| `make weak-30v` | the bench `weak30` of CI (the 30 V search at 3.0 V with L and C0 at +20%, then the code alone and the model) with the hand header | `doc/design_notes.rst` |
| `make pulser-rest` | the bench pulser core alone firing the weak end's code pairs at 0, 27 and 70 C, against the same codes from rest | `doc/design_notes.rst` |
| `make crossed` | each block's shortest bench at nine crossed corners | `doc/crossed_corners.rst` |
| `make offset-corners` | the offset sigma at slow_cold and fast_hot, and at tap 91 (0.956 V) at slow_cold | `doc/design_notes.rst` |
| `make model-sweep` | the model with battery in 0.1 V steps and L and C0 in 5% steps at every corner | `doc/datasheet.rst` |
| `make rate` | 1.2 us of the whole circuit from reset at tt with the default solver options and with chgtol at 0.1 pC side by side, with the time points and seconds of `rusage all` and the points of each phase | `doc/design_notes.rst` |
| `make accuracy-check` | the 30 V search and the weak end's two-frame decks at tt, slow_cold and fast_hot, with the default solver options and with chgtol at 0.1 pC | `doc/design_notes.rst` |
| `make offset-pairs` | `offset` at tt with 60 seeds on the split input pair and on a whole-device pair in a scratch copy | `doc/design_notes.rst` |
| `make mismatch-30v` | the 30 V search at tt with the kit's mismatch on six fixed seeds, at the trim found without mismatch | `doc/design_notes.rst` |

The project needs `signoff`, the sign-off command installed on the machine. `make test` runs it whole
on `signoff/ampcal.toml` (the whole circuit, kind models) and, beside it, on `signoff/ampcal_core.toml`
(the drawn comparator and bank, kind analog). The last line of each is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which CI prints.

## What sets this design apart

- The attenuator bank switches whole capacitor groups per level, so every level lands on one 0.8 V
  threshold, and the comparator always works at the same common mode.
- One ratio trim from pins, found at 27 C against a tester's 30 V, absorbs the attenuator's absolute
  ratio, the comparator's systematic offset and its kickback together.
- The fine delay line is trimmed against the clock at every power-up: its flop compares four steps
  with one clock period, so the fine step stays between 5.0 and 5.4 ns at every corner and temperature.
- The comparator fires its latch by itself as the first stage discharges, so a small overdrive gets a
  longer integration rather than a metastable read. Capacitors from the strobe edge return the charge
  that the input pair kicks onto the high-impedance threshold.
- Operating pulses alternate an upper window of +8 trim steps and a lower one widened by one worst fine
  step, so drift is flagged in both directions with the codes untouched.
- The reference wakes 35 clocks before each operating strobe, during the charge for long codes, and
  draws its 17 uA only for about 0.8 us of each 100 us period. The lead is 32% longer than its slowest
  settling from a rail. The delay line's bias starts 21 clocks before the charge, so the wake-up from
  power-down, less the charge, is the reference's lead and the decision.

## Conditions of use

| condition | value |
|---|---|
| transmit request | `tx_req` high for at least two clocks, with `level` held while it is high |
| transducer | motional Q of about 3 or less, so a frame 2 us after another starts from rest |
| pulser at rest | the inductor within 0.5 mA of zero 160 ns after `dump` rises, and the transducer held at ground until the transfer |
| top capacitor | 2 pF +-2.5% (C0G) |
| reference | 1.0 V on `vref` |

## Simulation rate and CI time

Inside each use of the delay line the time step is set by ngspice's charge floor on the small
switching nodes (delay stages, pickoffs, the kit flop, the buffers), not by one node (design notes).
chgtol at 0.1 pC lifts that floor while every node that holds a decided voltage (att, vth and the
pulser) stays on its relative tolerance. Through the rebuilt bench core it was tried for the fourth
time, on commit 99ff2c0, and the points of each phase of the frame were counted with
`scripts/step_phases.py` (40 ns after `stop`, 30 ns after the strobe, the first 400 ns of `dump`, the
rest of `dump`, and the remainder). The `make rate` pair and the two `startup` runs to 23.29 us ran
side by side on the same machine, and the two whole runs of `startup` overlapped for 5 minutes.

| run | after `stop` | after the strobe | drain | rest of `dump` | other | accepted points | analysis time |
|---|---|---|---|---|---|---|---|
| `make rate`, default chgtol | 1035 | 12 | 335 | 789 | 38 | 2209 | 37.97 s |
| `make rate`, chgtol 0.1 pC | 446 | 8 | 201 | 367 | 24 | 1046 | 20.18 s |
| `startup` at tt, default, to 23.29 us | 6722 | 2002 | 5660 | 2950 | 6647 | 23981 | |
| `startup` at tt, chgtol 0.1 pC, to 23.29 us | 3506 | 928 | 3778 | 1820 | 5149 | 15181 | |
| `startup` at tt, default, whole run | 21788 | 9187 | 24354 | 13349 | 25310 | 93988 | 28.3 min |
| `startup` at tt, chgtol 0.1 pC with `dlow` at 1 ohm, whole run | 12113 | 4210 | 15874 | 10360 | 18828 | 61385 | 20.2 min |

The option gives 2.11 times fewer points on the deck of `make rate` but only 1.88 times less analysis
time, and 1.53 and 1.40 times on `startup`, whose drain, idle state and remainder gain little. The weak
end's two-frame decks of `make accuracy-check` held within 1.71 mV and 0.57 uA at tt, slow_cold and
fast_hot, but its 30 V search at fast_hot moved one frame by 2.57 mV, over the check's 2 mV, and
`startup` stopped with the option at tt ("Timestep too small" at 23.297 us in the bench pulser's
`dlow`, a solver point that each of three unrelated changes moved away). The whole circuit therefore
keeps ngspice's default, and `rate_goal` stays in `signoff/pending` as out of reach after four recorded
attempts. In the idle state the lx tank is overdamped once `la` is grounded again after the drain, and
the step is held near 6 ns by the transducer's motional branch, which rings down into the short on tx
at a Q of 2 (design notes, Whole-circuit rate through the rebuilt core).

The CI run of daba0f9 took 3330 s on eight cores in a fresh clone, and both configurations ended
SIGNOFF PASS. The sign-off report gives 2433 s for the rows of the whole circuit's configuration and
881 s for its three planted faults, which run after them. The command benches' own minutes add up to
154.4: `startup` (trim search, settle frame, 40 search frames, four operating pulses 5 us apart) 36.3,
`weak30` 16.6, `calibrate` 18.0 to 18.6 a corner, the model bench 8.2 to 8.7 a corner, `wakeup` 6.6 to
6.9 a corner (four wakes, two of them at the string's slowest taps) and `current` 1.3. For the first
eight minutes a hand run of `make` shared the machine. The same benches took 132.4 minutes in the CI
run of 0b0ca37 (2844 s). CI stays over its aim of 30 minutes, which stands in `signoff/pending` as
`ci_time`.

`make` in a fresh clone of commit 99ff2c0 took about 35 minutes, printed the same figures as CI's
`startup` at tt (93988 time points, level errors within 0.0944 V) and left the work tree clean.
`make doc-plots` redrew the five plots from the CI run of daba0f9 byte for byte the same as the
committed ones, which were drawn from the CI run of 0b0ca37.

The model bench's 60 offset samples stay 60 separate runs of one comparator. One deck of 60 instances,
bisected together, took 437 s against 210 s for the separate runs at tt, because every instance is
solved at every other instance's time points (design notes, The model's offset samples in one deck).

## Notes on the benches

- The 50 MHz clock and the reset of the whole-circuit benches are made inside Icarus, next to the logic
  (`bench/cosim_top.sv`). No transistor sees that clock. Only the logic is clocked by it, and every
  logic output, the strobe that also clocks the delay line's flop among them, reaches the analog blocks
  through a kit buffer with real edges. A clock from ngspice with 200 ps edges cost about 30 time steps
  an edge and was handed to Icarus twice whenever a step was rejected (design notes).
- In hand runs (`make`, and the make targets below) each search frame prints its level, code and
  decision as it ends, with the minutes the run has taken. Runs under `signoff` keep these lines in
  their logs.
- One bench top (`bench/cosim_top.sv`) lists the logic's ports once and holds every bench variant,
  chosen by its `VARIANT` parameter. `wakeup` and `current` load the stored codes at reset release and
  then run the logic's own operating frames. `wakeup` also loads which window each level takes first,
  so that its first pulse after the long power-down can wake the lowest tap. `calibrate` and `startup` run the power-up search itself,
  with its settle frame. Their production trim run skips the settle frame, because the tester holds the
  transducer. `calibrate` adds one frame of the final 30 V code after the search, or fires it alone.
- The whole-circuit runs put a 100 Gohm shunt on every node so that the operating point converges at
  slow_cold. It adds about 11 nA to the idle current that `current` reads.
- The comparator benches (`offset`, `decide`, `noise`) and the model's offset runs drive the threshold
  input through two sections of kit rppd and cmim fitted to the reference string's output impedance at
  tap 52 (12.6 kohm at tt, 1.5 pF hold capacitor and the junctions behind the mux). `decide` finds the
  trip point first and overdrives 1 mV either way about it.
- In every configuration the comparator and the bank are simulated from their capacitance-only
  extraction. The reference string and the delay line are simulated from their schematics, with
  estimated wire loads. Each bench prints which.

Design review findings and the tests that cover them are in `doc/design_review.rst`, the failures met
on the way in `doc/design_notes.rst`, and the crossed corners in `doc/crossed_corners.rst`.
