Nislume datasheet
=================

Nislume is the infrared receiver front end of a body-worn patch. A balanced shunt-feedback
transimpedance amplifier on IHP SG13G2 thick-oxide (sg13_hv) devices turns the current of a 5 pF
PIN photodiode into a differential voltage. A DC servo takes the ambient photocurrent away
through an rppd-degenerated nMOS sink, and fifteen static offload steps of 0.5 uA, chosen by a
4-bit controller, keep the sink's residual between 0.3 and 1.1 uA. The low cut-off therefore stays
near 0.4 MHz from 0.5 to 5 uA of ambient light, where a plain servo loop moves it about ninefold.

Every figure here comes from one sign-off run, `signoff run signoff/nislume.toml`, made by .ci/run
on a clean clone of commit 67344e7 on 8 cores (the run we call the release run below). In that run
the transimpedance core (input pair, second stages, Rf1, Rf2, Cf1 and Cf2) is its netlist
extracted from the layout, capacitance only, and every other block is its schematic with junction
areas and estimated wire loads. Rows marked model come from the Verilog-A model with parameters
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
     - 10 uA reference, sunk by the bench through a diode-connected pMOS
   * - clk
     - input
     - dvdd
     - 1 MHz controller clock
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

Source says where a figure comes from: core is the whole receiver with the extracted core and the
other blocks as schematics, model is the behavioural model, RTL is the controller's RTL and
routed is the controller after the kit's flow.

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
     - 21.43
     - 19.29
     - fast_cold
     - core
   * - upper -3 dB frequency (MHz)
     - at least 10
     - 35.5
     - 31.9
     - slow_hot
     - core
   * - transimpedance loop phase margin (deg)
     - at least 45
     - 78.0
     - 76.9
     - slow_cold
     - core
   * - common-mode loop phase margin (deg)
     - at least 45
     - 62.7
     - 61.9
     - fast_cold
     - core
   * - rejection loop phase margin (deg)
     - at least 45
     - 88.7
     - 88.1
     - fast_cold
     - core
   * - input noise at 5 MHz, 5 uA offloaded (pA/rtHz, .noise estimate)
     - at most 4 (stretch 3)
     -
     - 1.95
     - slow_hot
     - core
   * - low cut-off at 0.5, 2 and 5 uA, lowest (MHz)
     - at least 0.1 (stretch 0.2)
     - 0.404
     - 0.327
     - slow_hot, 0.5 uA
     - core
   * - low cut-off at 0.5, 2 and 5 uA, highest (MHz)
     - at most 1 (stretch 0.8)
     - 0.471
     - 0.576
     - fast_cold, 2 uA
     - core
   * - low cut-off over the sweep 0.5 to 5 uA, lowest (MHz)
     - at least 0.1 (stretch 0.2)
     - 0.401
     - 0.327
     - slow_hot
     - model
   * - low cut-off over the sweep 0.5 to 5 uA, highest (MHz)
     - at most 1 (stretch 0.8)
     - 0.444
     - 0.541
     - fast_cold
     - model
   * - model against transistors, low cut-off at 2 uA (%)
     - at most 20
     - 5.8
     - 6.4
     - fast_cold
     - model and core
   * - output offset at 5 uA, 20 mismatch samples (mV)
     - at most 20
     -
     - 5.24
     - tt
     - core
   * - avdd current, photocurrent excluded (uA)
     - at most 320
     - 276.8
     -
     - tt
     - core
   * - start-up from avdd at 90% (us)
     - at most 50
     - 8.2
     - 9.4
     - slow_hot
     - core
   * - 4-PPM errors at 4 Mb/s over a rising and a falling ambient
     - 0
     - 0
     - 0
     - every corner
     - core
   * - code undershoot after a fall from 4 to 1 uA
     - 0
     - 0
     - 0
     - every corner
     - core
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
     - 0.40
     -
     -
     - routed
   * - setup and hold slack at the fast library corner, 5% derate (ns)
     - at least 0
     - 0.13
     -
     -
     - routed
   * - routing violations and DRC errors
     - 0
     - 0
     -
     -
     - routed

The 4-PPM eye at the decision points is 29.9 mV at tt and 23.9 mV at fast_cold, the smallest of the
four corners. Both flow slacks are hold slacks. In the flow runs made while its script was
written, the setup slack was 7.6 to 7.8 ns against the 1 us period.

The offset row takes the worse of the two codes that the controller settles to at 5 uA (8 and 9),
held, for each of 20 fixed-seed mismatch samples at tt. Mismatch runs of the function and the
cut-off outside CI, and the crossings of the operating ranges, are recorded in the crossing and
mismatch notes (doc/crossings.rst).

Curves
------

Each plot is drawn by scripts/datasheet_plots.tcl (`make plots`) from the folder of the release
run.

.. figure:: plots/transimpedance.png

   Differential transimpedance at 2 uA with the code held at 2, the value the controller settles
   to, at the four corners (ac bench, core). The low roll-off is the servo's.

.. figure:: plots/cutoff.png

   Low cut-off against DC photocurrent over the model's sweep from 0.5 to 5 uA in 0.25 uA steps
   (model bench, up and back down at each corner), beside the model's variant of the reference
   design's plain loop at tt. The plain loop has a bare sink sized for 5 uA, no degeneration and
   no offload, and its integrator is scaled to the same cut-off at 0.5 uA. It reaches 3.8 MHz at
   5 uA (2.8 to 5.0 MHz over the corners).

.. figure:: plots/noise.png

   Input-referred noise current at slow_hot with ten offload steps (5 uA) on and 0.5 uA in the
   sink, estimated from .noise with photodiode shot noise left out (noise bench, core). Below
   1 MHz the servo takes signal away as well, so the input-referred figure rises.

.. figure:: plots/acquisition.png

   Acquisition of a 5 uA ambient step at 1 us at tt (cutoff bench, core). The controller steps
   once every 10 us until the residual is inside its window at code 8, and the 0.1 uA test step
   at 115 us gives the cut-off.

Behavioural model
-----------------

model/nislume.va describes the receiver's analog path as its equations: the transimpedance
stage as Rt with a complex pole pair, the error amplifier as a transconductor with a current limit
into Cint, the degenerated sink by an EKV law with its slope factor, fifteen offload units, the
clamp follower, the 2 us residual filter that also loads vres, and the two window comparators as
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
     - 163 fF
   * - f_pole, q_pole
     - 40.1 MHz, 0.69
     - r_s
     - 199 kOhm
   * - gm_err
     - 6.12 uS
     - n_sink
     - 1.25
   * - i_unit
     - 0.502 uA
     - v_low, v_high
     - 60.4, 221.3 mV

.. list-table:: Low cut-off at 2 uA, model against transistors (release run)
   :header-rows: 1

   * - Corner
     - Transistors (MHz)
     - Model (MHz)
     - Error
   * - tt
     - 0.471
     - 0.444
     - 5.8%
   * - slow_cold
     - 0.418
     - 0.400
     - 4.2%
   * - slow_hot
     - 0.384
     - 0.361
     - 5.9%
   * - fast_cold
     - 0.576
     - 0.540
     - 6.4%

Controller
----------

rtl/offload_ctrl.sv synchronises ready, up, dn and clamp with two flip-flops and its reset with
a two-stage synchroniser. After each change of the thermometer lines it waits 8 clocks before the
next decision, so the synchroniser depth lies inside the wait. The count saturates at 0 and 15
and is held at 0 while ready is low. While the servo's clamp flag holds, it steps down every 5
clocks, which lets the flag answer each step before the next. The routed block has 36 flip-flops
on a 131 by 131 um die of the kit's standard cells.

Limits of use
-------------

- The specified ambient range is 0.5 to 5 uA. The offload covers 7.5 uA, and in the model the
  code reaches 15 and holds at 9.5 uA, but nothing above 5 uA is signed off on transistors.
- After a fall of the ambient the code steps down every 5 us while the sink is off, and the last
  step into the window takes one dwell. After a fall from 4 to 1 uA the code settled within 40 us
  in every function run made, the mismatch samples included.
- Only the core is drawn. Every other block is a schematic with estimated wire loads.
- The operating points are reached through ngspice's transient start, not by Newton iteration
  alone (design notes).
- A power-down is not designed yet.
