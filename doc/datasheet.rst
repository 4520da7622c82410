Nislume datasheet
=================

Nislume is the infrared receiver front end of a body-worn patch. A balanced shunt-feedback
transimpedance amplifier on IHP SG13G2 thick-oxide (sg13_hv) devices turns the current of a 5 pF
PIN photodiode into a differential voltage. A DC servo takes the ambient photocurrent away
through an rppd-degenerated nMOS sink, and fifteen static offload steps of 0.5 uA, chosen by a
4-bit controller, keep the sink's residual between 0.3 and 1.3 uA. The low cut-off therefore stays
near 0.4 MHz from 0.5 to 5 uA of ambient light, where a plain servo loop moves it about ninefold.

Every figure here comes from the clean-clone CI run at commit 9ad5526 on 8 cores (the run we call
the release run below), and all but the drawn blocks' own rows come from its sign-off run of the
receiver, `signoff run signoff/nislume.toml`, unless a table names another run. In that run all
seven analog leaves are netlists extracted from their layouts: the transimpedance core (input
pair, second stages, Rf1, Rf2, Cf1 and Cf2), its loads (tia_loads), the cmfb, the servo, the
offload, the window and the bias. The extraction is capacitance only, and the fingers of each
device are merged into one instance. The routes between the leaves are not drawn yet and stay
estimated wire loads. Rows marked model come from the Verilog-A model with parameters
from block simulations of the same run at the same corner. Noise is an estimate from .noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - controller and its interface buffers
   * - vss
     - ground
     -
     - one ground for both supplies
   * - inp
     - input
     - avdd
     - photodiode anode, photocurrent flows into the pin
   * - inn
     - input
     - avdd
     - matched 5 pF dummy
   * - outp, outn
     - output
     - avdd
     - differential output at one second-stage vgs (0.68 to 0.81 V over the corners, tia block bench of the model bench)
   * - ibias
     - input
     - avdd
     - 10 uA reference into a diode-connected pMOS, sunk by the host through an nMOS current
       mirror to vss or any other sink that cannot pull the pin below vss. Only with such a sink
       does the pin draw nothing while en is low. An ideal current source pulls it below vss,
       which turns the power-down switch on, and the reference current keeps flowing.
   * - en
     - input
     - dvdd
     - high runs the receiver, low powers it down; reads low when dvdd is absent
   * - clk
     - input
     - dvdd
     - 1 MHz controller clock, may stop while en is low
   * - rst_n
     - input
     - dvdd
     - asynchronous reset, released synchronously
   * - code[3:0]
     - output
     - dvdd
     - offload steps in use, also an ambient light reading (0.5 uA a step)

Photocurrent into inp makes v(outp) - v(outn) positive.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - avdd
     - 3.0 to 3.6 V
   * - dvdd
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - photodiode and dummy
     - 5 pF each, returned to one photodiode supply (vpd)
   * - DC photocurrent
     - 0.5 to 5 uA specified
   * - load
     - 0.25 pF on each output
   * - clock
     - 1 MHz

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 70 C) and
fast_cold (ff, 3.6 V, 0 C), each with the kit's resistor and capacitor corner that goes with it
(wcs at the slow corners, bcs at fast_cold).

Performance
-----------

The Source column says where a figure comes from. Drawn is the whole receiver with its seven drawn
leaves extracted and the routes between them estimated, model is the behavioural model, RTL
is the controller's RTL and routed is the controller after the kit's flow.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 14 10

   * - Row
     - Limit
     - tt
     - Worst
     - At
     - Source
   * - transimpedance at 3 MHz (kOhm)
     - at least 17
     - 21.66
     - 19.51
     - fast_cold
     - drawn
   * - upper -3 dB frequency (MHz)
     - at least 10
     - 37.4
     - 33.8
     - slow_hot
     - drawn
   * - transimpedance loop phase margin (deg)
     - at least 45
     - 76.6
     - 75.2
     - slow_cold
     - drawn
   * - common-mode loop phase margin (deg)
     - at least 45
     - 63.2
     - 62.5
     - fast_cold
     - drawn
   * - rejection loop phase margin (deg)
     - at least 45
     - 89.5
     - 89.2
     - fast_cold
     - drawn
   * - input noise at 5 MHz, 5 uA offloaded (pA/rtHz, .noise estimate)
     - at most 4 (stretch 3)
     -
     - 1.99
     - slow_hot
     - drawn
   * - low cut-off at 0.5, 2 and 5 uA, lowest (MHz)
     - at least 0.1 (stretch 0.2)
     - 0.411
     - 0.332
     - slow_hot, 0.5 uA
     - drawn
   * - low cut-off at 0.5, 2 and 5 uA, highest (MHz)
     - at most 1 (stretch 0.8)
     - 0.490
     - 0.599
     - fast_cold, 5 uA
     - drawn
   * - low cut-off over the sweep 0.5 to 5 uA, lowest (MHz)
     - at least 0.1 (stretch 0.2)
     - 0.358
     - 0.289
     - slow_hot
     - model
   * - low cut-off over the sweep 0.5 to 5 uA, highest (MHz)
     - at most 1 (stretch 0.8)
     - 0.464
     - 0.564
     - fast_cold
     - model
   * - model against transistors, low cut-off at 2 uA (%)
     - at most 20
     - 8.1
     - 8.9
     - fast_cold
     - model and drawn
   * - output offset at 5 uA, 20 mismatch samples (mV)
     - at most 20
     -
     - 9.24
     - tt
     - drawn
   * - avdd current, photocurrent excluded (uA)
     - at most 320
     - 272.7
     -
     - tt
     - drawn
   * - start-up from avdd at 90% to currents, outputs and ready settled, avdd ramped from 0 in 5 us (us)
     - at most 50
     - 6.2
     - 7.3
     - slow_hot
     - drawn
   * - 4-PPM errors at 4 Mb/s over a rising and a falling ambient
     - 0
     - 0
     - 0
     - every corner
     - drawn
   * - code undershoot after a fall from 4 to 1 uA
     - 0
     - 0
     - 0
     - every corner
     - drawn
   * - differential output per volt on vpd at 5 MHz, code 2 and 2 uA (mV/V, our own row)
     - at most 3
     - 2.64
     - 2.78
     - fast_cold
     - drawn
   * - controller testbench failures
     - 0
     - 0
     -
     -
     - RTL and model
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - RTL
   * - setup and hold slack at the slow library corner, 5% derate (ns)
     - at least 0
     - 0.44
     -
     -
     - routed
   * - setup and hold slack at the fast library corner, 5% derate (ns)
     - at least 0
     - 0.15
     -
     -
     - routed
   * - routing violations and DRC errors
     - 0
     - 0
     -
     -
     - routed

The start-up row is read on the start-up bench, whose avdd ramps from 0 to full in 5 us with dvdd
already up. It ends when the last of the avdd current, the output common mode, the differential
output and ready has settled, which at every corner is 45 to 65 ns after ready rises (clean-clone CI
run at commit bdd3bd8). The ready delay starts once avdd passes the supply detector's 2.1 to 2.5 V,
so a faster ramp gives a longer time from 90% and a slower one a shorter time.

The 4-PPM eye at the decision points is 29.1 mV at tt and 22.9 mV at fast_cold, the smallest of the
four corners. The vpd row puts 1 V of AC on the photodiode return in an .ac of the receiver with
code 2 held and 2 uA (benches/ripple.sp); the same deck prints 3.3 to 5.8 mV/V for ripple on
avdd, which has no row. On the four first drawn leaves, before the inputs were balanced, the same
deck gave 8.9 to 10.8 mV/V (circuits of commit 13964c5). Both flow slacks are hold slacks. In the flow runs made while its script was
written, the setup slack was 7.6 to 7.8 ns against the 1 us period.

The offset row takes the worse of the two codes that the controller settles to at 5 uA (8 and 9),
held, for each of 20 fixed-seed mismatch samples at tt. Mismatch runs of the function and the
cut-off outside CI, and the crossings of the operating ranges, are recorded in the crossing and
mismatch notes (doc/crossings.rst).

Power-down
----------

en low powers the receiver down. The bias block opens its reference path to ibias, lifts vbp and
vbpc to avdd and discharges the ready delay, so ready falls within about 20 ns. Once ready has
fallen the other blocks go down: d1p and d1n, vctl and the offload gate line are pulled to vss, and
the dvdd inverters' gates are held at a rail. The ambient photocurrent then flows through Rf2 and
Rf1 to vss, and both outputs sit near vss. The controller holds its code while ready is low, and the
clock may stop. When en rises, the references recover in 2.0 to 4.9 us and the offload gate line in
7.5 to 12.5 us (`make wake` at the four corners at commit ba4af5b, every block as its schematic),
ready rises 8.4 to 9.8 us after en, and the controller takes no decision for a full dwell after that
(18 to 22 us after en), by which time the offload gate line has settled. An en pulse that is too
short to discharge the ready delay leaves every block running (pd_pulse block bench, 2 to 10 ns at
tt and slow_cold).

The start-up bench continues after its acquisition: 1.75 uA of ambient with 4-PPM data at 4 Mb/s
settles at code 3, en is low from 80 to 110 us, and the decisions are judged from 130 us. The
currents are the mean over the last 10 us of the power-down, from the transient, with the clock
running and ibias sunk by a cascoded nMOS mirror to vss. The controller's flip-flops are an XSPICE
model and draw nothing in simulation, so the dvdd figure holds the kit buffers and our level
converters only. The wake-up time is read on the output's mean over each four symbols, because data
run throughout, so it comes in steps of 2 us. The last four rows come from the en-low start-up deck,
which ramps avdd with en held low and raises en at 25 us.

.. list-table:: Power-down and wake-up (release run, drawn leaves)
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - avdd current, en low after running (uA)
     - at most 1
     - 0.018
     - 0.087
     - 0.0045
     - 0.028
   * - dvdd current, en low after running (uA)
     - at most 1
     - 0.0042
     - 0.0015
     - 0.0022
     - 0.015
   * - wake-up, differential output within 3 mV (us)
     - at most 20
     - 2
     - 4
     - 4
     - 4
   * - ready after en rises (us)
     -
     - 9.1
     - 9.0
     - 9.8
     - 8.4
   * - code moves from en falling
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 4-PPM errors from 20 us after en rises
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 4-PPM eye after the wake (mV)
     -
     - 28.7
     - 33.7
     - 35.3
     - 22.5
   * - avdd current, avdd ramped with en low (uA)
     - at most 1
     - 0.00054
     - 0.00046
     - 0.00074
     - 0.00065
   * - dvdd current, avdd ramped with en low (uA)
     - at most 1
     - 0.028
     - 0.0078
     - 0.011
     - 0.078
   * - ready while en is low
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ready after en rises, from the en-low ramp (us)
     - at most 50
     - 9.1
     - 9.0
     - 9.8
     - 8.3

Layout
------

All seven analog leaves are drawn: the transimpedance core (tia_core), its loads (tia_loads), the
cmfb, the servo, the offload, the window and the bias. Each has a sign-off configuration of its
own that runs the kit's DRC, an LVS match against its schematic and one row on the extracted
block alone at the four corners. The figures below come from those configurations in the
release run. The pictures are drawn by layout/render_png.py through `make layout-png`. The
routes between the leaves are not drawn yet.

.. list-table:: Drawn blocks (release run)
   :header-rows: 1
   :widths: 12 14 8 8 26 12 8 8 8 8

   * - Block
     - Size (um)
     - DRC errors
     - LVS
     - Own row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - tia_core
     - 107.8 x 69.6
     - 0
     - match
     - Cf2 with its wiring, worse side, at 10 MHz (fF)
     - at most 50
     - 40.0
     - 43.9
     - 43.9
     - 36.1
   * - tia_loads
     - 50.8 x 51.6
     - 0
     - match
     - tail current into the input pair (uA)
     - at least 142.5
     - 149.5
     - 149.5
     - 149.6
     - 149.5
   * - cmfb
     - 73.5 x 65.7
     - 0
     - match
     - avdd current with the outputs held at vocm (uA)
     - 14.25 to 15.75
     - 15.29
     - 15.26
     - 15.22
     - 15.36
   * - servo
     - 62.2 x 70.9
     - 0
     - match
     - integrator unity-gain frequency, gm_err/(2 pi Cint) (MHz)
     - 2.35 to 9.4
     - 4.86
     - 4.45
     - 4.11
     - 5.68
   * - offload
     - 155.0 x 53.2
     - 0
     - match
     - capacitance of inp less that of inn at code 0, at 1 MHz (fF)
     - at most 1
     - 0.096
     - 0.096
     - 0.096
     - 0.096
   * - window
     - 44.7 x 75.0
     - 0
     - match
     - residual filter time constant, from the 63.2% point of filt (us)
     - 0.8 to 2.04
     - 1.39
     - 1.93
     - 1.69
     - 1.05
   * - bias
     - 134.4 x 91.3
     - 0
     - match
     - en rising to ready rising (us)
     - 6.5 to 11
     - 9.11
     - 9.05
     - 9.84
     - 8.37

The servo's row rose by 0.13 to 0.21 MHz against the first drawing (3.98 to 5.47 MHz), because
its sink is now 5 um wide and vctl carries less of the sink's gate. The offload's limit is 1 fF because that
much imbalance passes 0.66 mV/V of vpd ripple at 5 MHz into the 21 kOhm input, under the
receiver's 3 mV/V. The window's limits come from the ripple budget (at least 0.8 us) and from
settling within 2% in the eight clocks before a decision (at most 2.04 us). The bias's limits
are the wake table's 7 to 10 us widened by the corners' spread.

.. figure:: tia_core.png

   tia_core. The input pair sits in ABBA and BAAB rows with dummies, the Rf segments are
   interleaved and Cf is one common-centroid array.

.. figure:: tia_loads.png

   tia_loads. XM3P and XM3N are interdigitated about XM3R, the tail and its cascode are common
   centroid, and every row ends in dummies.

.. figure:: cmfb.png

   cmfb. XMA, XMB and their tails are common centroid, and XRSP and XRSN are interleaved.

.. figure:: servo.png

   servo. XM1 and XM2 are common centroid, XRD1 and XRD2 are interleaved, Rs is a serpentine of
   14 equal segments, and the sink's held-off copy on inn sits beside the sink.

.. figure:: offload.png

   offload. The fifteen units, their inn dummies and the reference copies form one array with
   the reference at its centre, and the inp and inn drain lines are mirror images.

.. figure:: window.png

   window. The comparator pairs and mirrors are common-centroid quads, and the residual filter's
   rhigh is a serpentine of 9 segments beside its MIM.

.. figure:: bias.png

   bias. The 10:3:13 window-limit mirror is one interdigitated row, and XRlo and XRhi are drawn
   in the same 28 um segments as Rs.

Curves
------

Each plot is drawn by scripts/datasheet_plots.tcl (`make plots`) from the folder of the release
run.

.. figure:: plots/transimpedance.png

   Differential transimpedance at 2 uA with the code held at 2 at the four corners (ac bench,
   drawn leaves). At 2 uA the controller settles to code 2 at every corner. The low roll-off is the servo's.

.. figure:: plots/cutoff.png

   Low cut-off against DC photocurrent over the model's sweep from 0.5 to 5 uA in 0.25 uA steps
   (model bench, up and back down at each corner), beside the model's variant of the reference
   design's plain loop at tt. The plain loop has a bare sink sized for 5 uA, no degeneration and
   no offload, and its integrator is scaled to the same cut-off at 0.5 uA. It reaches 3.8 MHz at
   5 uA (3.0 to 5.0 MHz over the corners).

.. figure:: plots/noise.png

   Input-referred noise current at slow_hot with ten offload steps (5 uA) on and 0.5 uA in the
   sink, estimated from .noise with photodiode shot noise left out (noise bench, drawn leaves).
   Below 1 MHz the servo takes signal away as well, so the input-referred figure rises.

.. figure:: plots/acquisition.png

   Acquisition of a 5 uA ambient step at 1 us at tt (cutoff bench, drawn leaves). The controller
   steps once every 10 us until the residual is inside its window at code 8, and the 0.1 uA test
   step at 115 us, marked on the plot, gives the cut-off.

.. figure:: plots/wake.png

   Power-down and wake-up at tt with 1.75 uA of ambient and 4-PPM data (start-up bench, drawn
   leaves). en is low from 80 to 110 us. The code stays at 3 throughout, and ready rises 9.1 us
   after en.

Behavioural model
-----------------

model/nislume.va describes the receiver's analog path as its equations: the transimpedance
stage as Rt with a complex pole pair, the error amplifier as a transconductor with a current limit
into Cint, the degenerated sink by an EKV law with its slope factor, fifteen offload units, the
clamp follower, the residual filter that also loads vres (1.13 us at tt), and the two window comparators as
smooth functions. model/nislume.spice runs it with the controller's RTL through d_cosim and Icarus.
The model bench takes every parameter from block simulations at the corner. At tt these give:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Parameter
     - tt
   * - rt
     - 20.8 kOhm
     - c_int
     - 162 fF
   * - f_pole, q_pole
     - 39.0 MHz, 0.71
     - r_s
     - 201 kOhm
   * - gm_err
     - 6.07 uS
     - n_sink
     - 1.27
   * - i_unit
     - 0.493 uA
     - v_low, v_high
     - 59.5, 258.1 mV

The transistor figure comes from the model command's own deck: the receiver with code 2 held,
the code that the controller settles to at 2 uA at every corner, and the cut-off bench's 0.1 uA
test step. It agrees with the cut-off bench's own figure at 2 uA within 0.2%.

.. list-table:: Low cut-off at 2 uA, model against transistors (release run)
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error
   * - tt
     - 0.487
     - 0.448
     - 8.1%
   * - slow_cold
     - 0.431
     - 0.405
     - 6.1%
   * - slow_hot
     - 0.396
     - 0.364
     - 8.1%
   * - fast_cold
     - 0.597
     - 0.544
     - 8.9%

The error grew from 4.6 to 6.5% on four drawn leaves. The transistors' cut-off rose by 0.04 to
0.08 MHz (the slow corners then settled at code 3, and since then the sink is narrower, three
more leaves are extracted and the record's time step is 20 ns),
and the model's less; the cause of the difference was not isolated.

Controller
----------

rtl/offload_ctrl.sv synchronises ready, up, dn and clamp with two flip-flops and its reset with
a two-stage synchroniser. Ready also clears its first stage directly, so a power-down is seen
even when the clock stops with it. After each change of the thermometer lines the controller waits
8 clocks before the next decision, so the synchroniser depth lies inside the wait. The count
saturates at 0 and 15, is cleared by rst_n alone and is held while ready is low, so it survives a
power-down. After ready rises no step is taken, clamp steps included, for a full dwell. While
the servo's clamp flag holds, it steps down every 5 clocks, which lets the flag answer each step
before the next. The routed block has 36 flip-flops on a 131 by 131 um die of the kit's standard
cells.

Limits of use
-------------

- The specified ambient range is 0.5 to 5 uA. The offload covers 7.5 uA, and in the model the
  code reaches 15 and holds at 9.5 uA, but nothing above 5 uA is signed off on transistors.
- After a fall of the ambient the code steps down every 5 us while the sink is off, and the last
  step into the window takes one dwell. After a fall from 4 to 1 uA the code settled within 40 us
  in every function run on the drawn leaves, the mismatch samples included.
- The routes between the seven drawn leaves are estimated wire loads; the top is not drawn.
- In one of five mismatch samples at tt the code stepped late in a steady span of the function
  record (crossing and mismatch runs, section "Window margin under mismatch"): the window's
  upper trip point has about 2.5 sigma to either side once the DC current that the offsets push
  through the feedback network is counted. No symbol was wrong.
- The operating points are reached through ngspice's transient start, not by Newton iteration
  alone (design notes).
- The kept code assumes the same mean photocurrent, data included, before and after a
  power-down. If the light changed, the ordinary loop moves from the kept code after the first
  dwell.
