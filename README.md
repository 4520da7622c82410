# Nislume

Nislume is the infrared receiver front end of a body-worn medical patch. It takes the current of a
5 pF PIN photodiode and gives a differential voltage for the next stage, with at least 17 kOhm of
transimpedance to 10 MHz. It is built on IHP SG13G2 thick-oxide (sg13_hv) devices and runs from
3.0 to 3.6 V over 0 to 70 C.

The amplifier is a balanced shunt-feedback transimpedance stage after K. Phang and D. A. Johns
(conference paper on a 3 V CMOS optical receiver for wireless infrared, Proc. IEEE ISCAS 1998,
section III). A DC servo removes ambient light through a degenerated nMOS sink. In the plain
servo of that paper (section IV) the low cut-off grows with the ambient photocurrent. Nislume instead switches static
offload steps of 0.5 uA into the input, chosen by a small SystemVerilog controller, so the sink
only carries a residual of 0.3 to 1.3 uA and the low cut-off stays in its window at any ambient
level.

```
           vpd (photodiode return)
            |                    |
        photodiode 5p        dummy 5p
            |                    |
 offload -- inp --------+   +--- inn
 15 x 0.5u  |           |   |
    ^      sink -- vres |   |
    |       ^ vctl  |   v   v
    |       |       |  +---------+ outp, outn
    |     servo <---|--|   tia   |----------+--> next stage
    |               |  +---------+          |
    |            window    ^ vcmfb          |
    |           up, dn |   +---- cmfb <-----+
    |                  v
    +---- offload_ctrl (SystemVerilog) <-- clk, rst_n;  code[3:0] -->
                       ^ ready, clamp
 bias <-- ibias (10 uA), en: references for every block, power-down pd
```

## Results

All seven analog leaves are drawn: the transimpedance core (input pair, second stages and
feedback networks), its loads, the cmfb, the servo, the offload, the window and the bias
(section Layout). Every figure below comes from the sign-off run `signoff run
signoff/nislume.toml` of the clean-clone CI run at commit 9ad5526, with the seven drawn leaves
as their extracted netlists (capacitance only, the fingers of each device merged into one
instance) and the routes between them as estimated wire loads. The corners are those of the
specification: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 70 C) and
fast_cold (ff, 3.6 V, 0 C), with the resistor and capacitor corners that go with each. signoff
labels the transistor rows "met on the schematic" because the kit's buffers are simulated from
their SPICE netlists. The last column gives the worst figure of the clean-clone CI run at commit
9611872, where only the core, its loads, the cmfb and the servo were drawn. The datasheet
(doc/datasheet.rst) gives the same figures with their curves.

| Row | Limit | tt | Worst | At | Source | Worst, four leaves drawn |
|---|---|---|---|---|---|---|
| transimpedance at 3 MHz (kOhm) | at least 17 | 21.7 | 19.5 | fast_cold | drawn | 19.3 |
| upper -3 dB frequency (MHz) | at least 10 | 37.4 | 33.8 | slow_hot | drawn | 35.5 |
| transimpedance loop phase margin (deg) | at least 45 | 76.6 | 75.2 | slow_cold | drawn | 75.0 |
| common-mode loop phase margin (deg) | at least 45 | 63.2 | 62.5 | fast_cold | drawn | 62.4 |
| rejection loop phase margin (deg) | at least 45 | 89.5 | 89.2 | fast_cold | drawn | 88.3 |
| input noise at 5 MHz, .noise estimate (pA/rtHz) | at most 4 (stretch 3) | | 1.99 | slow_hot | drawn | 1.98 |
| low cut-off at 0.5, 2 and 5 uA, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.411 | 0.332 | slow_hot | drawn | 0.314 |
| low cut-off at 0.5, 2 and 5 uA, highest (MHz) | at most 1 (stretch 0.8) | 0.490 | 0.599 | fast_cold | drawn | 0.548 |
| low cut-off over the 0.5 to 5 uA sweep, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.358 | 0.289 | slow_hot | model | 0.279 |
| low cut-off over the 0.5 to 5 uA sweep, highest (MHz) | at most 1 (stretch 0.8) | 0.464 | 0.564 | fast_cold | model | 0.513 |
| model against transistors at 2 uA (%) | at most 20 | 8.1 | 8.9 | fast_cold | model, drawn | 6.5 |
| output offset, 20 mismatch samples, codes 8 and 9 held (mV) | at most 20 | 9.2 | | tt | drawn | 5.6 |
| avdd current (uA) | at most 320 | 272.7 | | tt | drawn | 275 |
| start-up from avdd at 90% to currents, outputs and ready settled, avdd ramped from 0 in 5 us (us) | at most 50 | 6.2 | 7.3 | slow_hot | drawn | 6.9 |
| 4-PPM errors at 4 Mb/s | 0 | 0 | 0 | every corner | drawn | 0 |
| 4-PPM eye (mV) | | 29.1 | 22.9 | fast_cold | drawn | 24.7 |
| code undershoot after a fall from 4 to 1 uA | 0 | 0 | 0 | every corner | drawn | 0 |
| differential output per volt on vpd at 5 MHz, code 2, 2 uA (mV/V) | at most 3 (ours) | 2.64 | 2.78 | fast_cold | drawn | 10.76 |
| controller testbench failures | 0 | 0 | | | RTL, model | 0 |
| unknown outputs after reset | 0 | 0 | | | RTL | 0 |
| slack at the slow and fast library corners, 5% derate (ns) | at least 0 | 0.44, 0.15 | | | routed | 0.44, 0.15 |
| routing violations and DRC errors | 0 | 0 | | | routed | 0 |

Drawn is the whole receiver with the seven drawn leaves extracted and the routes between them
estimated, model the behavioural model with parameters from this corner's block simulations, RTL
the controller in Icarus or through d_cosim, and routed the controller after the kit's OpenROAD
flow. The vpd row is our own (benches/ripple.sp, an .ac with 1 V on the photodiode return); it
had no bench at commit 9611872, and its four-leaf figure comes from the same deck run on the
circuits of commit 13964c5 (8.9 to 10.8 mV/V). The same deck prints 3.3 to 5.8 mV/V for ripple
on avdd, which has no row. The model's low cut-off at 2 uA is 6.1 to 8.9% below the
transistors' at the four corners, read with code 2 held, the code that the controller settles
to there. Against four drawn leaves the cut-off rose by 0.02 to 0.05 MHz; at fast_cold the
narrower sink alone raised the highest from 0.548 to 0.595 MHz (design notes), and 0.35 to 0.6%
comes from the cut-off record's 20 ns time steps, which brought CI back within its bounds.

The window's upper limit is now 1.3 uA instead of 1.1 uA (13 fingers in XMhi). A block-level
mismatch run of its trip point (60 samples at each corner, outside CI) gives 4.3 to 5.8 sigma
between the trip point and the 1 uA that the function record's first steady span leaves at
code 0 plus its ripple, where 1.1 uA gave 1.6 sigma. The receiver's mismatch run still shows one
late code step in five samples, from the DC current that the offsets push through the feedback
network, and stays open (doc/crossings.rst, section "Window margin under mismatch").

Each drawn block's own configuration (signoff/tia_core.toml, tia_loads.toml, cmfb.toml,
servo.toml, offload.toml, window.toml and bias.toml) signs off its DRC, LVS and extraction and
its row at the four corners (section Layout). The core's catches the planted Rf2 layout slip in
LVS, and the servo's catches Cint drawn with a tenth of its area in its integrator row.
signoff/nislume.toml catches the same Cint slip in the highest cut-off of the model sweep, and
three other planted slips: Cf2 in picofarads (bandwidth), a dwell counter that is never
reloaded and a count cleared while ready is low, which loses the code at every power-down (both
controller testbench). The crossing and mismatch runs outside CI are recorded in
doc/crossings.rst.

Every configuration ends SIGNOFF PASS. signoff/pending lists the items still open: an operating
point that converges without ngspice's transient start, and one sample of the function mismatch
run outside CI whose code steps late inside a steady span (doc/crossings.rst).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | controller and its buffers |
| vss | ground | | one ground for both supplies |
| inp | input | avdd | photodiode anode, photocurrent flows into the pin |
| inn | input | avdd | matched 5 pF dummy |
| outp, outn | output | avdd | differential output at one second-stage vgs (0.68 to 0.81 V at the four corners), 0.25 pF load each |
| ibias | input | avdd | 10 uA reference, sunk by the host through an nMOS current mirror to vss or any other sink that cannot pull the pin below vss, and only then draws nothing while en is low |
| en | input | dvdd | high runs the receiver, low powers it down; reads low when dvdd is absent |
| clk | input | dvdd | 1 MHz controller clock, may stop while en is low |
| rst_n | input | dvdd | asynchronous reset, released synchronously |
| code[3:0] | output | dvdd | offload steps in use, also an ambient light reading |

Photocurrent into inp makes v(outp) - v(outn) positive.

## Power-down

A patch listens in bursts, so the receiver spends most of its time powered down. With en low the
bias block opens its reference path, pulls vbp and vbpc to avdd and nref to vss, and discharges the
ready-delay capacitor, so ready falls at once. The other blocks follow only once that capacitor has
fallen: d1p and d1n go to vss, so both outputs sit at vss through Rf1, vctl and the offload gate
line go to vss, and every gate that a dvdd inverter sees is held at a rail. A short en pulse
therefore either runs the whole wake sequence or disturbs nothing. The controller holds its code
while ready is low, with or without the clock, so the receiver wakes without a new acquisition.

| Time after en rises | Event |
|---|---|
| 0 | the level converter releases the references, the blocks start to recover |
| 2.0 to 4.9 us | vbp, vbpc and the output common mode back within 2 mV, 2 mV and 10 mV (2.0 to 3.3, 2.8 to 4.9 and 2.1 to 2.7 us) |
| 4 us | differential output within 3 mV of its final value (mean over four symbols) |
| 8.4 to 9.8 us | ready rises (the ready delay restarts from zero at every wake) |
| 7.5 to 12.5 us | offload gate line within 0.5% (about 5 pF of line) |
| 18 to 22 us | first decision of the controller, clamp steps included (ready, two synchroniser clocks, a full dwell, one clock to register) |

The reference, common-mode and gate-line times come from `make wake` at the four corners, run
at commit ba4af5b: benches/wake_blocks.sp wakes the analog blocks, every one as its schematic,
with code 3 held and 2.2 uA of ambient (ready there rose 7.8 to 9.2 us after en). The output and
ready times are those of the sign-off run below, at the four corners.

The kept code is right for the same mean photocurrent, data included, as before the power-down.
If the light changed meanwhile, the ordinary loop moves from the kept code after the first dwell.

The power-down figures come from the same run. The start-up bench goes on after its acquisition with
1.75 uA of ambient and 4-PPM data (code 3), holds en low from 80 to 110 us, and judges the data from
130 us. The en-low start-up deck ramps avdd with en held low and raises en at 25 us. Currents are
means over 10 us of the transient, with ibias sunk by a cascoded nMOS mirror to vss. The
controller's flip-flops are an XSPICE model and draw nothing, so the dvdd figures hold only the kit
buffers and our level converters.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| avdd current, en low after running (uA) | at most 1 | 0.018 | 0.087 | 0.0045 | 0.028 |
| dvdd current, en low after running (uA) | at most 1 | 0.0042 | 0.0015 | 0.0022 | 0.015 |
| wake-up, output within 3 mV (us) | at most 20 | 2 | 4 | 4 | 4 |
| ready after en rises (us) |  | 9.1 | 9.0 | 9.8 | 8.4 |
| code moves from en falling | 0 | 0 | 0 | 0 | 0 |
| 4-PPM errors from 20 us after en rises | 0 | 0 | 0 | 0 | 0 |
| 4-PPM eye after the wake (mV) |  | 28.7 | 33.7 | 35.3 | 22.5 |
| avdd current, avdd ramped with en low (uA) | at most 1 | 0.00054 | 0.00046 | 0.00074 | 0.00065 |
| dvdd current, avdd ramped with en low (uA) | at most 1 | 0.028 | 0.0078 | 0.011 | 0.078 |
| ready while en is low | 0 | 0 | 0 | 0 | 0 |
| ready after en rises, from the en-low ramp (us) | at most 50 | 9.1 | 9.0 | 9.8 | 8.3 |

The wake-up time is read on the output's mean over each four symbols, so it comes in steps of
2 us.

## Layout

All seven leaves are drawn: the transimpedance core, its loads, the cmfb, the servo, the offload,
the window and the bias. Each is a Magic Tcl script under layout/ that places the kit's device
generators and wires them with explicit boxes, using the helpers in layout/draw.tcl. `make
layout` writes the GDS files under build/layout, and a KLayout step (layout/add_extblock.py)
adds the EXTBlock layer that Magic leaves out over rppd and rhigh, and the nSD layer over rhigh.
`make layout-png` draws the pictures in doc/ with layout/render_png.py. Each drawn block has a
configuration of its own in signoff/ (kind analog) that runs the kit's KLayout DRC, Magic
extraction with a netgen match against the schematic, and one row on the block alone. The
receiver's configuration simulates all seven as their extracted netlists, capacitance only, with
the fingers of each device merged back into one instance and the shorted dummies dropped
(scripts/reduce_netlist.tcl), which keeps the whole-receiver runs within CI's time.

| Block | Size (um) | Matching | DRC errors | LVS | Own row, limit | Figure at the four corners | Picture |
|---|---|---|---|---|---|---|---|
| tia_core | 107.8 x 69.6 | pair in ABBA and BAAB rows with dummies, Rf segments interleaved, Cf in one common-centroid array | 0 | match | Cf2 with its wiring, at most 50 fF | 36.1 to 43.9 fF | doc/tia_core.png |
| tia_loads | 50.8 x 51.6 | XM3P and XM3N interdigitated about XM3R, XM4 and XM6 pairs interdigitated, tail and cascode common centroid, dummies at every row end | 0 | match | tail current, at least 142.5 uA | 149.5 to 149.6 uA | doc/tia_loads.png |
| cmfb | 73.5 x 65.7 | XMA, XMB and their tails common centroid, XRSP and XRSN interleaved, XCSP and XCSN side by side | 0 | match | avdd current, 14.25 to 15.75 uA | 15.22 to 15.36 uA | doc/cmfb.png |
| servo | 62.2 x 70.9 | XM1 and XM2 common centroid, XRD1 and XRD2 interleaved, XM3 and XM4 common centroid, Rs a serpentine of 14 equal segments, the sink's held-off copy beside the sink | 0 | match | integrator unity gain, 2.35 to 9.4 MHz | 4.11 to 5.68 MHz | doc/servo.png |
| offload | 155.0 x 53.2 | units, inn dummies and reference copies as one array with the reference at its centre, mirror-image inp and inn drain lines | 0 | match | inp less inn capacitance at code 0, at most 1 fF | 0.096 fF | doc/offload.png |
| window | 44.7 x 75.0 | comparator pairs and mirrors in common-centroid quads, the residual filter's rhigh a serpentine of 9 segments beside its MIM | 0 | match | residual filter time constant, 0.8 to 2.04 us | 1.05 to 1.93 us | doc/window.png |
| bias | 134.4 x 91.3 | the 10:3:13 window-limit mirror as one interdigitated row, XRlo and XRhi in the same 28 um segments as Rs | 0 | match | ready delay after en rises, 6.5 to 11 us | 8.37 to 9.84 us | doc/bias.png |

The sizes, DRC and LVS results and row figures come from the blocks' configurations in the
clean-clone CI run at commit 9ad5526, on Magic's extraction of each block alone. The block rows
come from the limits the plan sets for each block: the 50 fF that the bandwidth budget allows
Cf2, the 150 uA tail (less 5%) behind the pair's gm, the 15 uA of the cmfb (within 5%), the
integrator's gm_err/(2 pi Cint), which the stretch window of the low cut-off bounds to 2.35 to
9.4 MHz through Rt/(n Rs) near 0.085, 1 fF of input imbalance (0.66 mV/V of vpd ripple into the
21 kOhm input impedance at 5 MHz, against our 3 mV/V), the residual filter's time constant
between the ripple budget (at least 0.8 us) and settling within 2% in the eight clocks before a
decision (at most 2.04 us), and the wake table's 7 to 10 us of ready delay widened by the
corners' spread (6.5 to 11 us).

The routes between blocks are not drawn, so their estimated loads stay in the routes subcircuit
of nislume_analog, and each drawn leaf has dropped the estimates of its own wiring. inp and inn
each carry 50 fF of estimated route load, besides what the extractions of the core, the offload
and the servo put on them. The servo's held-off copy of its sink sits on inn, so both inputs see
the same drain.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and nislume.spice, which connects them |
| rtl/ | the offload controller |
| model/ | the Verilog-A behavioural model and its wrapper with the controller |
| flow/ | the controller's script, constraints and hooks for the kit's OpenROAD flow |
| benches/ | ngspice testbenches, one a row group of the specification, and each block's own benches |
| scripts/ | Tcl measurements, stimulus and the command benches (model, logic, reset), and the datasheet's plots |
| layout/ | the Magic Tcl scripts of the drawn blocks with their shared helpers, the GDS fix-up and the picture script |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, test inputs (cases) and planted faults |
| doc/ | datasheet with its plots, design review, design notes, crossing and mismatch runs, the drawn blocks' pictures |

## Use

The machine needs ngspice, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout with its Python
module (`$PYTHON_EXE`), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, make,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. The datasheet's plots also need
gnuplot (Debian's gnuplot-nox), which CI does not use.

    make signoff    # builds the controller, the stimulus, the layouts and the model, then
                    # signs off every configuration in signoff/
    make test       # the tests of the project's own measurement scripts

`make layout` builds the drawn blocks' GDS files under build/layout, `make reduced` writes their
extractions with merged fingers under build/reduced (through `signoff extract`), and
`make layout-png` draws their pictures in doc/. `make model` compiles the behavioural model, `make flow` takes the controller through the
flow into build/flow, and `make plots RUN=FOLDER` draws the datasheet's plots from the folder of a
finished sign-off run (build/signoff/nislume by default). `make crossings` and `make mismatch` run the longer records outside CI (see
doc/crossings.rst), and `make wake` the analog blocks' wake-up deck at the four corners.

`make check` runs both, and is what CI runs. `signoff sim signoff/nislume.toml BENCH --corner
CORNER` runs one bench at one corner while designing, and `signoff sim benches/blocks.toml BENCH`
runs a block's own bench.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The receiver's configuration starts first, and the seven drawn blocks' own configurations follow
one after another beside it at a lower priority. A clean-clone run of .ci/run at commit 9ad5526
on this machine (8 cores) took 27.8 minutes of wall time and 187 CPU minutes (user and system),
against our bounds of 30 minutes on 8 cores and 200 CPU minutes, with nothing else running. The
receiver's rows took 1,450 s and its faults 176 s after them. With the four first leaves drawn,
the run at commit 9611872 took 24.7 minutes and 147 CPU minutes. The three new extractions made
every whole-receiver run costlier, and the first two clean runs with all seven leaves drawn took
34.6 and 32.6 minutes and 209 and 204 CPU minutes. The supply, cut-off and model decks then took
longer time steps where their records hold no data, the model's transistor deck holds its code
instead of acquiring it, and the controller's flow, the last run to start, routes on 4 threads
(design notes). With every finger extracted as a device of its own, CI would take far longer, so
the receiver's configuration simulates the extractions with each device's fingers merged, and
the long transient benches run on KLU. The locked limits list the function and start-up rows
first, so those eight runs start together. The same machine has run the same work up to 1.7
times slower.
