Crossings and mismatch runs
===========================

The receiver was run outside CI at the crossings of the supply, temperature and process ranges
that the Nislume specification asks for before the corners count as closed, and with fixed-seed
mismatch at the typical corner and the two offset extremes. The last section holds the runs on
the seven drawn leaves, which stand for the receiver as it is now, and the window's margin
under mismatch. The sections before it come
from earlier runs on the schematic, made before the core's layout was signed off, except where a
table says otherwise, and are kept for comparison. None of them is a sign-off.

Commands
--------

Both targets build the controller, the stimulus and the leaves' layouts first (``make rtl
stimulus layout``).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Target
     - Command
   * - crossings
     - ``signoff sim benches/crossings.toml tia_op --schematic -j 4 --out build/crossings/probes``,
       then ``signoff sim benches/crossings.toml bias_startup_block cmfb_loop_block
       servo_loop_block window_step offload_noise -j 4 --out build/crossings/blocks`` and
       ``signoff sim benches/crossings.toml ac cutoff -j 4 --out build/crossings/receiver``
   * - mismatch
     - ``signoff sim benches/mismatch.toml function offset cutoff -j 4 --out build/mismatch``
   * - (none)
     - ``signoff sim benches/blocks.toml window_margin --corner tt --samples 60 --out F``, one
       corner a run, for the window's margin below

Both targets take CORES (4 by default). The schematic runs in the sections before "On four drawn
leaves" used the same configurations and benches, split by bench, each with its own output
folder. The ac bench at the crossings was run again after the change to its transient
start described below, with ``signoff sim benches/crossings.toml ac -j 3``. The cut-off mismatch
run was ``signoff sim benches/mismatch.toml cutoff --samples 5 --corner tt -j 3``.

Crossing corners
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - avdd (V)
     - Temperature (C)
     - res and cap
   * - ss_3v0_0c
     - ss
     - 3.0
     - 0
     - wcs
   * - ff_3v0_70c
     - ff
     - 3.0
     - 70
     - bcs
   * - ss_bcs_3v0_70c
     - ss
     - 3.0
     - 70
     - bcs
   * - ff_wcs_3v6_0c
     - ff
     - 3.6
     - 0
     - wcs

Slow and cold with wcs passives is the locked slow_cold corner, so the whole-receiver rows skip
ss_3v0_0c and the block benches run at all four.

Block benches
-------------

Each block's shortest bench ran once at every crossing. The first three lines are rows of the
configuration, the others are printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_0c
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
   * - gm5 (mS), tia_op
     - at least 0.4
     - 0.485
     - 0.433
     - 0.419
     - 0.503
   * - common-mode loop phase margin (deg), cmfb_loop_block
     - at least 45
     - 63.6
     - 64.4
     - 65.1
     - 63.0
   * - rejection loop phase margin (deg), servo_loop_block
     - at least 45
     - 87.2
     - 86.8
     - 86.8
     - 87.1
   * - ready after start (us), bias_startup_block
     -
     - 13.2
     - 11.1
     - 11.9
     - 13.3
   * - vocm error (mV), bias_startup_block
     -
     - -2.8
     - 3.7
     - 3.5
     - -2.4
   * - tail source margin (mV), bias_startup_block
     -
     - 366
     - 286
     - 258
     - 399
   * - up and dn steps (us), window_step
     -
     - 4.7, 6.9
     - 3.3, 3.0
     - 3.3, 3.0
     - 4.7, 7.0
   * - offload noise (pA/rtHz), offload_noise
     -
     - 0.58
     - 0.64
     - 0.62
     - 0.60

Every block works at every crossing and every row is met.

Whole receiver
--------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
   * - transimpedance at 3 MHz (kOhm)
     - at least 17
     - 19.41
     - 19.33
     - 23.51
   * - upper -3 dB frequency (MHz)
     - at least 10
     - 26.0
     - 25.2
     - 33.8
   * - low cut-off at 0.5, 2 and 5 uA (MHz)
     - 0.1 to 1
     - 0.434, 0.523, 0.523
     - 0.422, 0.509, 0.511
     - 0.375, 0.427, 0.424

The cut-off settled at codes 0, 2 and 8 at every crossing and held them through the decay record.

In the first run the ac bench at ff_wcs_3v6_0c gave no value. Gmin and source stepping failed, as
they do at every corner, and ngspice's default transient start (100 ns steps to 10 us) then
stopped with "timestep too small" and NaN on avdd. The bench now skips both steppings and runs
the transient start for 40 us at 20 ns steps, as the offset bench does, and the setting also
holds for the operating point of the .ac. The figures above come from the run after that change.
The same deck still passes at the four corners of the specification. Those four runs used the
receiver's configuration, so their figures come from the extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - transimpedance at 3 MHz (kOhm)
     - 21.43
     - 23.46
     - 23.64
     - 19.29
   * - upper -3 dB frequency (MHz)
     - 35.5
     - 40.5
     - 31.9
     - 37.4

The longer start settles the ready delay at slow_hot, so the differential output there reads
0.209 mV instead of 0.168 mV. The transimpedance and bandwidth do not move.

Mismatch
--------

Offset, with codes 8 and 9 held at 5 uA of ambient and 20 samples at each corner (tt from the
offset bench of the sign-off configuration):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - output offset, worst (mV)
     - at most 20
     - 6.70
     - 6.63
     - 6.59
   * - held codes with the residual inside the window, fewest
     - at least 1
     - 1
     - 1
     - 1

At fast_cold code 9 leaves the residual below vlo in 7 of 20 samples and code 8 leaves it above
vhi in 4, but never both in one sample.

Low cut-off at 2 uA of ambient, 5 samples at tt (row low_cutoff_mismatch, limit 0.1 to 1 MHz):

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
   * - settled code
     - 3
     - 2
     - 2
     - 2
     - 2
   * - low cut-off (MHz)
     - 0.440
     - 0.465
     - 0.466
     - 0.468
     - 0.458

Function, 124 symbols judged in the steady spans, 5 samples at tt (row function_mismatch, at
most 0 errors):

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
   * - wrong symbols
     - 0
     - 0
     - 0
     - 0
     - 0
   * - code changes in a steady span
     - 1
     - 0
     - 0
     - 0
     - 0
   * - eye (mV)
     - 28.65
     - 30.14
     - 30.15
     - 30.07
     - 30.07

Function after the controller change, 5 samples at tt with the core as its schematic, run with
``signoff sim benches/mismatch.toml function -j 5``. Clamp steps now wait for the flag, the record
lasts 200 us and the last steady span runs from 170 to 199 us. Every sample judged 123 symbols
with no wrong symbol, no code change in a steady span and no undershoot after the fall (rows
function_mismatch and function_fall_undershoot_mismatch, met). The eye was 30.07 to 30.53 mV.
With the span still at 150 us the same controller had counted one code change in samples 1 and 2
(design notes).

Power-down
----------

The start-up bench with its power-down and wake-up was run at the two crossings that stress the
power-down most, with every block as its schematic (the core too), by ``make crossings-power-down``
(``signoff sim benches/crossings.toml startup --corner ss_3v6_0c,ff_3v0_70c -j 2``) with the
circuits and benches of commit 6e1c0bd. ss_3v6_0c gives the en converter its weakest drive (ss, 0 C, en at dvdd = 1.08 V
against the pull-up at avdd = 3.6 V), and ff_3v0_70c is fast and hot at low supply, with
dvdd = 1.08 V. Every row is met at both.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_3v6_0c
     - ff_3v0_70c
   * - avdd current in power-down (uA)
     - 0.075
     - 0.0013
   * - dvdd current in power-down (uA)
     - 0.0015
     - 0.086
   * - ready after en rises (us)
     - 9.73
     - 7.45
   * - wake-up, output within 3 mV (us)
     - 4
     - 2
   * - code moves from en falling, 4-PPM errors after the wake
     - 0, 0
     - 0, 0
   * - eye after the wake (mV)
     - 35.1
     - 26.4

The en pulse-width deck (pd_pulse in benches/blocks.toml: every analog block with code 2 held,
woken at 1 us, then an en-low pulse at 18 us) was run at tt
and slow_cold with ``signoff sim benches/blocks.toml pd_pulse --corner tt`` while the power-down
was designed, not at the other corners. At tt, en-low pulses of 2 to 10 ns left ready high and
moved vctl by at most 1.1 mV. From 15 ns ready fell and t was discharged, and vctl moved 9 mV at
15 ns, 42 mV at 20 ns and 706 to 779 mV from 30 ns. At slow_cold, 2 to 10 ns moved vctl by
2.7 mV, at 15 ns ready fell with t still above 10% and vctl moved 6.7 mV, and from 20 ns t was
discharged. No width moved vctl by more than 20 mV while ready stayed high
(disturbed_without_ready = 0 at both corners).

Misses
------

- function_mismatch, tt sample 1. The code steps from 1 to 2 at 150.5 us, 0.5 us inside the last
  steady span (150 to 179 us). After the ambient falls from 4 to 1 uA at 120 us, the fast
  step-down overshoots to code 0 (130.5 us), as it does in every sample. Sample 1 must then climb
  two steps, not one, because with the data's mean of 0.5 uA its residual at code 1 is 1.0 uA and
  mismatch puts that over its upper window edge. The second step comes one 10 us dwell after the
  first (140.5 us) and lands inside the span. The same sample settles one code higher elsewhere
  too (code 8 against 7 at 4 uA in the same run, and code 3 against 2 in the cut-off run at the
  same seed). No symbol is wrong. The controller change that makes clamp steps wait for the
  flag stops the code at 2, and the run above meets the row, so this is no longer a miss.
- The ac bench at ff_wcs_3v6_0c gave no value in the first run, because the default transient
  start stopped with "timestep too small". It was mended in the bench's start, as described
  above, and is no longer a miss.

On four drawn leaves
--------------------

Both targets were run again with tia_core, tia_loads, cmfb and servo as their extracted netlists
(capacitance only) and bias, window and offload as schematics, on the circuits and benches of
commit 2277a42: ``make crossings CORES=3`` and ``make mismatch CORES=4``. The two configurations
carry the same layout keys as the receiver's, but simulate Magic's extraction with every finger
as a device of its own, where the receiver's configuration merges the fingers of each device. tia_op still runs on the schematic, because it
reads a device's gm. The common-mode block bench first stopped at ss_3v0_0c with "timestep too
small" in its default transient start. It now starts as the cmfb_loop bench does, and that one
run was repeated with ``signoff sim benches/crossings.toml cmfb_loop_block --corner ss_3v0_0c``.
The mismatch run started before the function, cut-off and offset benches moved to KLU, so every
sample in it used ngspice's default solver.

Block benches at the crossings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_0c
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
     - ss_3v6_0c
   * - gm5 (mS), tia_op, schematic
     - at least 0.4
     - 0.485
     - 0.433
     - 0.419
     - 0.503
     - 0.486
   * - common-mode loop phase margin (deg), cmfb_loop_block
     - at least 45
     - 63.4
     - 63.5
     - 64.0
     - 63.0
     - 63.4
   * - rejection loop phase margin (deg), servo_loop_block
     - at least 45
     - 87.2
     - 86.9
     - 86.9
     - 87.2
     - 87.2
   * - ready after start (us), bias_startup_block
     -
     - 11.0
     - 9.1
     - 9.9
     - 10.8
     - 11.5
   * - vocm error (mV), bias_startup_block
     -
     - -2.8
     - 3.7
     - 3.5
     - -2.4
     - -2.8
   * - tail source margin (mV), bias_startup_block
     -
     - 366
     - 286
     - 258
     - 399
     - 368
   * - up and dn steps (us), window_step
     -
     - 4.7, 6.9
     - 3.3, 3.0
     - 3.3, 3.0
     - 4.7, 7.0
     - 4.7, 6.9
   * - offload noise (pA/rtHz), offload_noise
     -
     - 0.58
     - 0.64
     - 0.62
     - 0.60
     - 0.58

bias_startup_block, window_step and offload_noise hold no drawn leaf, so their figures match the
earlier run except for the bias block's ready delay, which the power-down's converter changed
before the drawing.

Whole receiver at the crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
   * - transimpedance at 3 MHz (kOhm)
     - at least 17
     - 19.38
     - 19.31
     - 23.49
   * - upper -3 dB frequency (MHz)
     - at least 10
     - 31.5
     - 30.2
     - 48.5
   * - low cut-off at 0.5, 2 and 5 uA (MHz)
     - 0.1 to 1
     - 0.414, 0.498, 0.499
     - 0.401, 0.484, 0.419
     - 0.359, 0.409, 0.408

The cut-off settled at codes 0, 2 and 8 (9 at ss_bcs_3v0_70c and 5 uA) and held them through the
decay record. The bandwidth rose by 5 to 15 MHz against the schematic run, as it did on the
specification's corners once the loads and the cmfb were drawn.

Mismatch on the drawn leaves:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - output offset, worst of 20 samples (mV)
     - at most 20
     - 5.65
     - 7.50
     - 6.90
   * - held codes with the residual inside the window, fewest
     - at least 1
     - 1
     - 1
     - 1

The tt column comes from the offset row of the clean-clone CI run at commit 9611872, whose
receiver configuration merges the fingers of each drawn device. The slow_hot and fast_cold
columns come from the mismatch run, with every finger drawing its own mismatch.

Low cut-off at 2 uA, 5 samples at tt: codes 2, 2, 2, 3 and 2 at the step and 0.443, 0.451, 0.421,
0.436 and 0.447 MHz (row low_cutoff_mismatch, met). Function, 5 samples at tt: no wrong symbol
in any sample, eyes of 30.69 to 31.66 mV and no undershoot after the fall. Sample 4 counts one
code change in a steady span, so row function_mismatch is missed and stands in signoff/pending.
That sample takes its first step at 14.5 us, the controller's first decision, which lies inside
the first steady span (10 to 25 us). There 0.5 uA of ambient with the data's mean of 0.5 uA leaves
1.0 uA in the sink at code 0, 0.1 uA under ihi, and the sample's window reads it above ihi. At
4 uA samples 4 and 5 settle at code 8 and the others at 7, and all reach 1 or 2 after the fall.
The earlier
run on the schematic drew other values for the same seeds, since the extracted leaves hold more
devices, so the two runs do not compare sample by sample.


On seven drawn leaves
---------------------

Both targets were run again with all seven leaves as their extracted netlists (capacitance only,
every finger a device of its own), on the circuits and benches of commit 60cb7fb:
``make crossings CORES=4`` (18 minutes of wall time, 52 CPU minutes) and ``make mismatch
CORES=6`` (28.4 minutes, 143 CPU minutes). tia_op still runs on the schematic. Every row of both
configurations is met except function_mismatch (below). signoff labels the receiver's rows "met
on the schematic" because the kit's buffers are simulated from their SPICE netlists.

Block benches at the crossings:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_0c
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
     - ss_3v6_0c
   * - gm5 (mS), tia_op, schematic
     - at least 0.4
     - 0.485
     - 0.433
     - 0.419
     - 0.503
     - 0.486
   * - common-mode loop phase margin (deg), cmfb_loop_block
     - at least 45
     - 63.7
     - 63.8
     - 64.3
     - 63.3
     - 63.7
   * - rejection loop phase margin (deg), servo_loop_block
     - at least 45
     - 87.2
     - 86.9
     - 86.8
     - 87.2
     - 87.2
   * - ready after start (us), bias_startup_block
     -
     - 11.4
     - 9.5
     - 10.3
     - 11.1
     - 11.9
   * - vocm error (mV), bias_startup_block
     -
     - -2.7
     - 3.8
     - 3.6
     - -2.3
     - -2.6
   * - tail source margin (mV), bias_startup_block
     -
     - 364
     - 285
     - 258
     - 397
     - 366
   * - ihi (uA), bias_startup_block
     -
     - 1.29
     - 1.31
     - 1.29
     - 1.32
     - 1.30
   * - up and dn steps (us), window_step
     -
     - 2.5, 3.7
     - 1.9, 1.8
     - 1.9, 1.8
     - 2.6, 3.8
     - 2.5, 3.7
   * - offload noise (pA/rtHz), offload_noise
     -
     - 0.58
     - 0.64
     - 0.62
     - 0.60
     - 0.58

bias_startup_block, window_step and offload_noise now run on the drawn bias, window and offload.
The window's steps are shorter than on four drawn leaves (4.7 and 6.9 us at ss_3v0_0c), because
its residual filter is now 0.84 MOhm of rhigh instead of 2 MOhm. The ready delay after the supply
start is 0.3 to 0.4 us longer on the drawn bias; the cause was not looked into.

Whole receiver at the crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_3v0_70c
     - ss_bcs_3v0_70c
     - ff_wcs_3v6_0c
   * - transimpedance at 3 MHz (kOhm)
     - at least 17
     - 19.63
     - 19.55
     - 23.76
   * - upper -3 dB frequency (MHz)
     - at least 10
     - 30.0
     - 28.8
     - 46.0
   * - low cut-off at 0.5, 2 and 5 uA (MHz)
     - 0.1 to 1
     - 0.434, 0.534, 0.538
     - 0.418, 0.515, 0.523
     - 0.383, 0.442, 0.442

The cut-off settled at codes 0, 2 and 8 at every crossing and held them through the decay record.
Against four drawn leaves, with the three new leaves extracted, the route estimates balanced and
the sink half as wide, the transimpedance is 0.24 to 0.27 kOhm higher, the bandwidth 1.4 to
2.5 MHz lower, and the cut-off 0.02 to 0.04 MHz higher at the same codes (0.10 MHz at
ss_bcs_3v0_70c and 5 uA, which settled at code 9 before). The design notes give the narrower
sink's share of the cut-off at the specification's corners.

Mismatch on seven drawn leaves:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_hot
     - fast_cold
   * - output offset, worst of 20 samples (mV)
     - at most 20
     - 7.18
     - 7.23
   * - held codes with the residual inside the window, fewest
     - at least 1
     - 1
     - 1

Low cut-off at 2 uA, 5 samples at tt: codes 2, 2, 2, 1 and 2 at the step and 0.484, 0.466, 0.482,
0.511 and 0.476 MHz (row low_cutoff_mismatch, met). Function, 5 samples at tt: no wrong symbol in
any sample, eyes of 28.5 to 29.6 mV and no undershoot after the fall. Sample 4 counts one code
change in a steady span, so row function_mismatch is missed again and stays in signoff/pending,
this time in the second span: it holds code 6 from 79.5 us, where 4 uA of ambient and the data's
mean leave 1.5 uA at that code, and steps to 7 at 115.5 us. The other samples step to 7 at
89.5 us, as the run without mismatch does. The first span, which the last run missed, now holds
code 0 in every sample.

Window margin under mismatch
----------------------------

Block-level run. benches/window_margin.sp feeds a slow triangle of current into an rppd replica
of the servo's Rs and reads where up rises and falls; the mean of the two crossings is the upper
trip point referred to the sink's current, free of the filter's lag. bias and window are
schematics with mismatch, the reference an ideal 10 uA. Each corner is a run of its own with the
default seed: ``signoff sim benches/blocks.toml window_margin --corner C --samples 60 --out F``.
The first steady span of the function record leaves 1.0 uA in the sink at code 0 (0.5 uA of
ambient and the data's mean), and the residual filter's ripple over that span, the function
bench's first_span_ripple_na, rides on it. The margin is (trip mean - 1.0 uA - ripple) / sigma.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Trip mean (uA)
     - Sigma (nA)
     - Least of 60 (uA)
     - Ripple (nA)
     - Margin (sigma)
   * - before: XMhi 11 fingers, ihi 1.1 uA (bias of commit 6fd76f3, bench of commit 99dd7c4)
     - tt
     - 1.109
     - 39.8
     - 1.015
     - 44.4
     - 1.6
   * - 1: XMhi 12 fingers, ihi 1.2 uA, a trial not kept
     - tt
     - 1.210
     - 42.8
     - 1.110
     - 74.6
     - 3.2
   * -
     - fast_cold
     - 1.221
     - 46.5
     - 1.111
     - 108.5
     - 2.4
   * - 2: XMhi 13 fingers, ihi 1.3 uA (commit 99dd7c4, kept)
     - tt
     - 1.311
     - 45.7
     - 1.204
     - 74.6
     - 5.2
   * -
     - slow_cold
     - 1.310
     - 46.3
     - 1.203
     - 56.1
     - 5.5
   * -
     - slow_hot
     - 1.297
     - 41.0
     - 1.202
     - 60.0
     - 5.8
   * -
     - fast_cold
     - 1.323
     - 49.7
     - 1.206
     - 108.5
     - 4.3

Sigma is the standard deviation of the 60 samples. The ripple before comes from the function
bench at tt on four drawn leaves with the 2 MOhm filter (commit 13964c5); the others from the
function bench without mismatch on the seven drawn leaves, in the clean-clone CI runs at commits
079e2d5 and 9ad5526, which gave the same figures. With mismatch the ripple was 76 to 90 nA over
the five tt samples above, which leaves 4.8 sigma at tt for the largest.

The receiver's mismatch run shows what the block-level run leaves out. The window reads the
sink's current, and the sink carries the residual less whatever DC current the offsets of the
core and the servo push through the feedback network. The residual filter's mean over the first
span (v(filt), 0.2 V per uA of sink current through Rs) reads 0.958 uA of sink current without
mismatch, and 0.93, 0.77, 0.93, 0.77 and 0.86 uA in the five samples: a standard deviation of
80 nA, against 46 nA for the trip point itself. Sample 4 diverts 0.23 uA at code 0 and 0.18 uA at
code 6, so at code 6 its sink carries 1.32 uA against a trip point of 1.32 uA (vhi 264.6 mV), and
the code steps only when the ripple and the servo's settling carry it over. These figures come
from the same five samples rerun at tt with v(vres), v(vhi) and v(filt) saved (a copy of the
function deck that also saves those nodes, with the same configuration and seeds, kept outside
the project).

A held code must keep its 1.0 uA below the trip point less the ripple, and the code below it
must put its 1.5 uA above it, so the trip point has about 0.25 uA to either side. With the two
spreads together (about 92 nA) that is about 2.5 sigma at either edge, not the 3 sigma asked
for, and no setting of ihi alone gives more. The next attempt has to narrow the diverted current:
the offsets of the servo's error amplifier and of the core's input pair, or a window that reads
the residual with the feedback network's share included. Two attempts are recorded so far;
function_mismatch stays in signoff/pending until a third is made.
