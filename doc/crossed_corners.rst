Crossed corners
===============

The locked corners pair slow transistors with a low supply, cold and slow passives, and fast ones with
a high supply, heat and fast passives. The specification's ranges allow other pairings, so we run each
block's shortest bench once at nine crossed corners, outside CI. ``make crossed`` runs them through
``signoff sim bench/crossed.toml`` (one ngspice thread a run), with the comparator and the bank
extracted from their layouts and the other blocks from their schematics.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_hot
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - sf_low, sf_high
     - sf
     - 1.08 V, 1.32 V
     - 27 C
     - typical
   * - fs_low, fs_high
     - fs
     - 1.08 V, 1.32 V
     - 27 C
     - typical
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.32 V
     - 70 C
     - wcs

Results
-------

The delay line, comparator and bank columns come from one run of ``make crossed`` on the commit that
added this note. The string's columns come from a later run of its bench alone on commit f0593b9, with
the string written by hand::

    signoff sim bench/crossed.toml ref_taps --corner ff_hot_low,ss_hot,ff_cold,sf_low,sf_high,fs_low,fs_high,ss_fast_passives,ff_slow_passives -j 2 --out build/crossed

They equal those of the first run at the precision shown, except tap 52 at ss_hot (0.799349 V), which
the first table had rounded up to 0.7994 V from the five digits of the summary line. Every block worked
at every corner, and no figure missed the row it stands for, so nothing was mended and no case was
added to ``signoff/pending``.

.. list-table:: Shortest bench of each block at the crossed corners
   :header-rows: 1

   * - Corner
     - Delay trim
     - Largest fine step (ns)
     - Tap 3 to next coarse code (ns)
     - Decision at 1 mV (ns)
     - Taps 3, 52, 91 (V)
     - String on (uA)
     - String off (nA)
     - vth settling from 0 V and 1 V (ns)
     - Bank trim needed (%)
   * - ff_hot_low
     - 5
     - 5.25
     - 4.47
     - 10.5
     - 0.6043, 0.7992, 0.9543
     - 19.0
     - 118
     - 234, 239
     - +9.80
   * - ss_hot
     - 12
     - 5.09
     - 4.89
     - 14.6
     - 0.6043, 0.7993, 0.9546
     - 16.0
     - 3.7
     - 333, 321
     - -9.33
   * - ff_cold
     - 5
     - 5.14
     - 4.77
     - 7.2
     - 0.6039, 0.7990, 0.9543
     - 19.0
     - 17.2
     - 218, 240
     - +9.84
   * - sf_low
     - 8
     - 5.25
     - 4.43
     - 10.9
     - 0.6042, 0.7992, 0.9544
     - 17.4
     - 7.5
     - 270, 273
     - -0.65
   * - sf_high
     - 7
     - 5.30
     - 4.31
     - 9.4
     - 0.6039, 0.7991, 0.9544
     - 17.4
     - 7.9
     - 260, 275
     - -0.66
   * - fs_low
     - 8
     - 5.25
     - 4.45
     - 10.5
     - 0.6042, 0.7992, 0.9544
     - 17.4
     - 10.5
     - 282, 280
     - -0.65
   * - fs_high
     - 7
     - 5.30
     - 4.31
     - 8.6
     - 0.6039, 0.7991, 0.9544
     - 17.4
     - 10.9
     - 262, 279
     - -0.66
   * - ss_fast_passives
     - 7
     - 5.25
     - 4.41
     - 11.2
     - 0.6043, 0.7992, 0.9543
     - 19.0
     - 0.9
     - 265, 255
     - +9.84
   * - ff_slow_passives
     - 10
     - 5.28
     - 4.37
     - 9.4
     - 0.6040, 0.7991, 0.9545
     - 16.0
     - 125
     - 299, 303
     - -9.34

- The delay line's step stays between 5.0 and 5.3 ns after its trim, against the 7 ns of the own row
  ``fine_step``, and tap 3 always comes before the next coarse code. The trims found span 5 to 12 of
  the 16 codes.
- ``decide`` judged every comparison at 1 mV of either sign correctly, and ``valid`` came within
  14.6 ns (30 ns own row ``decision_time``).
- The bank's trim spans -9.3% to +9.8%, inside the pins' -16% to +15.5%. It depends on the capacitor
  corner alone, as expected of a capacitive divider.
- The string's off current reaches 125 nA hot, the largest part of the power-down leakage. The average
  current row is held at tt only.

Reference wake-up
-----------------

``ref_wake`` joined ``make crossed`` later. It wakes the string at taps 3, 52 and 91 from a hold at
0 V and at 1.0 V and gives the last entry into the 0.3 mV band. The figures below come from
``signoff sim bench/crossed.toml ref_wake`` at the nine corners on commit 5e0f455, with the generated
string, which the hand-written one equals device for device.

.. list-table:: Slowest settling of the reference (ns)
   :header-rows: 1

   * - Corner
     - Tap 3 from 0 V
     - Tap 3 from 1.0 V
     - Tap 52, slower rail
     - Tap 91, slower rail
   * - ff_hot_low
     - 238.0
     - 300.9
     - 238.9
     - 127.9
   * - ss_hot
     - 383.8
     - 443.5
     - 333.4
     - 158.7
   * - ff_cold
     - 229.8
     - 294.4
     - 239.7
     - 129.1
   * - sf_low
     - 307.2
     - 361.5
     - 273.3
     - 141.4
   * - sf_high
     - 277.7
     - 338.7
     - 275.5
     - 142.5
   * - fs_low
     - 302.1
     - 363.8
     - 281.7
     - 142.7
   * - fs_high
     - 275.5
     - 337.9
     - 278.6
     - 144.4
   * - ss_fast_passives
     - 355.0
     - 416.9
     - 265.2
     - 131.9
   * - ff_slow_passives
     - 319.8
     - 381.7
     - 302.9
     - 155.3

Tap 3 from 1.0 V is the slowest case at every corner, and ss_hot the slowest corner at 443.5 ns. The
locked slow_cold corner is slower still (529.8 ns), and it sets the reference's lead of 700 ns, so the
crossed corners keep at least 58% to spare.
