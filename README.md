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
only carries a residual of 0.3 to 1.1 uA and the low cut-off stays in its window at any ambient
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

Four leaves are drawn: the transimpedance core (input pair, second stages and feedback networks),
its loads, the cmfb and the servo (section Layout). Every figure below comes from the sign-off run
`signoff run signoff/nislume.toml` of the clean-clone CI run at commit 9611872, with the four
drawn leaves as their extracted netlists (capacitance only, the fingers of each device merged into
one instance) and bias, window and offload as schematics. The corners are those of the
specification: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 70 C) and
fast_cold (ff, 3.6 V, 0 C), with the resistor and capacitor corners that go with each. signoff
labels the transistor and model rows "met on the schematic" because bias, window, offload and the
kit buffers are simulated from their SPICE netlists. The datasheet (doc/datasheet.rst) gives the
same figures with their curves.

| Row | Limit | tt | Worst | At | Source |
|---|---|---|---|---|---|
| transimpedance at 3 MHz (kOhm) | at least 17 | 21.4 | 19.3 | fast_cold | drawn |
| upper -3 dB frequency (MHz) | at least 10 | 39.5 | 35.5 | slow_hot | drawn |
| transimpedance loop phase margin (deg) | at least 45 | 76.4 | 75.0 | slow_cold | drawn |
| common-mode loop phase margin (deg) | at least 45 | 63.1 | 62.4 | fast_cold | drawn |
| rejection loop phase margin (deg) | at least 45 | 88.8 | 88.3 | fast_cold | drawn |
| input noise at 5 MHz, .noise estimate (pA/rtHz) | at most 4 (stretch 3) | | 1.98 | slow_hot | drawn |
| low cut-off at 0.5, 2 and 5 uA, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.39 | 0.314 | slow_hot | drawn |
| low cut-off at 0.5, 2 and 5 uA, highest (MHz) | at most 1 (stretch 0.8) | 0.45 | 0.548 | fast_cold | drawn |
| low cut-off over the 0.5 to 5 uA sweep, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.385 | 0.279 | slow_hot | model |
| low cut-off over the 0.5 to 5 uA sweep, highest (MHz) | at most 1 (stretch 0.8) | 0.424 | 0.513 | fast_cold | model |
| model against transistors at 2 uA (%) | at most 20 | 5.9 | 6.5 | fast_cold | model, drawn |
| output offset, 20 mismatch samples, codes 8 and 9 held (mV) | at most 20 | 5.6 | | tt | drawn |
| avdd current (uA) | at most 320 | 275 | | tt | drawn |
| start-up after avdd at 90% (us) | at most 50 | 5.9 | 6.9 | slow_hot | drawn |
| 4-PPM errors at 4 Mb/s | 0 | 0 | 0 | every corner | drawn |
| 4-PPM eye (mV) | | 30.5 | 24.7 | fast_cold | drawn |
| code undershoot after a fall from 4 to 1 uA | 0 | 0 | 0 | every corner | drawn |
| controller testbench failures | 0 | 0 | | | RTL, model |
| unknown outputs after reset | 0 | 0 | | | RTL |
| slack at the slow and fast library corners, 5% derate (ns) | at least 0 | 0.44, 0.15 | | | routed |
| routing violations and DRC errors | 0 | 0 | | | routed |

Drawn is the whole receiver with the four drawn leaves extracted and bias, window and offload as
schematics, model the behavioural model with parameters from this corner's block simulations, RTL
the controller in Icarus or through d_cosim, and routed the controller after the kit's OpenROAD
flow. The model's low cut-off at 2 uA is 4.6 to 6.5% below the transistors' at the four corners.
Against the run with the core alone drawn (commit 6e1c0bd), every point of the model sweep settles
at the same code and residual and lies 4 to 5% lower, so the sweep's lowest cut-off fell from
0.290 to 0.279 MHz at slow_hot. Its lowest points (3.25 to 4.25 uA, on the way down) settle at
residuals of 0.30 to 0.32 uA, the window's lower edge, where the degenerated sink is weakest.

Each drawn block's own configuration (signoff/tia_core.toml, tia_loads.toml, cmfb.toml and
servo.toml) signs off its DRC, LVS and extraction and its row at the four corners (section
Layout). The core's catches the planted Rf2 layout slip in LVS, and the servo's catches Cint drawn
with a tenth of its area in its integrator row. signoff/nislume.toml catches the same Cint slip
in the highest cut-off of the model sweep, and three other planted slips: Cf2 in picofarads
(bandwidth), a dwell counter that is never reloaded and a count cleared while ready is low,
which loses the code at every power-down (both controller testbench). The crossing and mismatch runs outside CI are recorded in doc/crossings.rst.

Every configuration ends SIGNOFF PASS. signoff/pending lists the items still open: an operating
point that converges without ngspice's transient start, and one sample of the mismatch run
outside CI whose code steps inside the function record's first steady span (doc/crossings.rst).

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | controller and its buffers |
| vss | ground | | one ground for both supplies |
| inp | input | avdd | photodiode anode, photocurrent flows into the pin |
| inn | input | avdd | matched 5 pF dummy |
| outp, outn | output | avdd | differential output at one second-stage vgs (0.68 to 0.81 V at the four corners), 0.25 pF load each |
| ibias | input | avdd | 10 uA reference sunk by the bench |
| en | input | dvdd | high runs the receiver, low powers it down; reads low when dvdd is absent |
| clk | input | dvdd | 1 MHz controller clock, may stop while en is low |
| rst_n | input | dvdd | asynchronous reset, released synchronously |
| code[3:0] | output | dvdd | offload steps in use, also an ambient light reading |

Photocurrent into inp makes v(outp) - v(outn) positive.

## Power-down

A patch listens in bursts, so the receiver spends most of its time powered down. With en low the
bias block opens its reference path (the ibias pin then draws nothing), pulls vbp and vbpc to
avdd and nref to vss, and discharges the ready-delay capacitor, so ready falls at once. The other
blocks follow only once that capacitor has fallen: d1p and d1n go to vss, so both outputs sit at
vss through Rf1, vctl and the offload gate line go to vss, and every gate that a dvdd inverter
sees is held at a rail. A short en pulse therefore either runs the whole wake sequence or
disturbs nothing. The controller holds its code while ready is low, with or without the clock,
so the receiver wakes without a new acquisition.

| Time after en rises | Event |
|---|---|
| 0 | the level converter releases the references, the blocks start to recover |
| 2.3 to 4 us | vbp, vbpc and the output common mode back within 2 mV, 2 mV and 10 mV |
| 4 us | differential output within 3 mV of its final value (mean over four symbols) |
| 7.8 to 9.3 us | ready rises (the ready delay restarts from zero at every wake) |
| 9.6 to 12.6 us | offload gate line within 0.5% (about 5 pF of line) |
| 18 to 22 us | first decision of the controller, clamp steps included (ready, two synchroniser clocks, a full dwell, one clock to register) |

The reference, common-mode and gate-line times come from short scratch decks on the schematic at
tt and slow_cold, run while the power-down was designed and not kept in the project. The output and ready times are those of the sign-off run below, at the four corners.

The kept code is right for the same mean photocurrent, data included, as before the power-down.
If the light changed meanwhile, the ordinary loop moves from the kept code after the first dwell.

The power-down figures come from the same run. The start-up bench goes on after its acquisition
with 1.75 uA of ambient and 4-PPM data (code 3), holds en low from 80 to 110 us, and judges the
data from 130 us. The en-low start-up deck ramps avdd with en held low and raises en at 25 us.
Currents are means over 10 us of the transient. The controller's flip-flops are an XSPICE model
and draw nothing, so the dvdd figures hold only the kit buffers and our level converters.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| avdd current, en low after running (uA) | at most 1 | 0.018 | 0.086 | 0.0043 | 0.028 |
| dvdd current, en low after running (uA) | at most 1 | 0.0042 | 0.0015 | 0.0022 | 0.015 |
| wake-up, output within 3 mV (us) | at most 20 | 4 | 4 | 4 | 4 |
| ready after en rises (us) | | 8.5 | 8.5 | 9.3 | 7.8 |
| code moves from en falling | 0 | 0 | 0 | 0 | 0 |
| 4-PPM errors from 20 us after en rises | 0 | 0 | 0 | 0 | 0 |
| 4-PPM eye after the wake (mV) | | 31.1 | 35.6 | 37.3 | 25.2 |
| avdd current, avdd ramped with en low (uA) | at most 1 | 0.00028 | 0.00016 | 0.00040 | 0.00044 |
| dvdd current, avdd ramped with en low (uA) | at most 1 | 0.028 | 0.0078 | 0.011 | 0.078 |
| ready while en is low | 0 | 0 | 0 | 0 | 0 |
| ready after en rises, from the en-low ramp (us) | at most 50 | 8.5 | 8.5 | 9.3 | 7.8 |

The wake-up time is read on the output's mean over each four symbols, so it comes in steps of
2 us.

## Layout

Four leaves are drawn: the transimpedance core, its loads, the cmfb and the servo. Each is a
Magic Tcl script under layout/ that places the kit's device generators and wires them with
explicit boxes, using the helpers in layout/draw.tcl. `make layout` writes the GDS files under
build/layout, and a KLayout step adds the EXTBlock layer that Magic leaves out over rppd.
`make layout-png` draws the pictures in doc/ with layout/render_png.py. Each drawn block has a
configuration of its own in signoff/ (kind analog) that runs the kit's KLayout DRC, Magic
extraction with a netgen match against the schematic, and one row on the block alone. The
receiver's configuration simulates all four as their extracted netlists, capacitance only, with
the fingers of each device merged back into one instance and the shorted dummies dropped
(scripts/reduce_netlist.tcl), which keeps the whole-receiver runs within CI's time.
Bias, window and offload are still schematics with estimated wire loads.

| Block | Size (um) | Matching | DRC errors | LVS | Own row, limit | Figure at the four corners | Picture |
|---|---|---|---|---|---|---|---|
| tia_core | 107.8 x 69.6 | pair in ABBA and BAAB rows with dummies, Rf segments interleaved, Cf in one common-centroid array | 0 | match | Cf2 with its wiring, at most 50 fF | 36.1 to 43.9 fF | doc/tia_core.png |
| tia_loads | 50.8 x 51.6 | XM3P and XM3N interdigitated about XM3R, XM4 and XM6 pairs interdigitated, tail and cascode common centroid, dummies at every row end | 0 | match | tail current, at least 142.5 uA | 149.5 to 149.6 uA | doc/tia_loads.png |
| cmfb | 73.5 x 65.7 | XMA, XMB and their tails common centroid, XRSP and XRSN interleaved, XCSP and XCSN side by side | 0 | match | avdd current, 14.25 to 15.75 uA | 15.22 to 15.36 uA | doc/cmfb.png |
| servo | 62.2 x 70.9 | XM1 and XM2 common centroid, XRD1 and XRD2 interleaved, XM3 and XM4 common centroid, Rs a serpentine of 14 equal segments | 0 | match | integrator unity gain, 2.35 to 9.4 MHz | 3.98 to 5.47 MHz | doc/servo.png |

The sizes, DRC and LVS results and row figures come from the blocks' configurations in the
clean-clone CI run at commit 9611872, on Magic's extraction of each block alone. The block rows
come from the limits the plan sets for each block: the 50 fF that the bandwidth
budget allows Cf2, the 150 uA tail (less 5%) behind the pair's gm, the 15 uA of the cmfb
(within 5%), and the integrator's gm_err/(2 pi Cint), which the stretch window of the low
cut-off bounds to 2.35 to 9.4 MHz through Rt/(n Rs) near 0.085.

The routes between blocks are not drawn, so their estimated loads stay in the routes subcircuit
of nislume_analog, and a drawn leaf drops only the estimates of its own wiring. inp carries 50 fF
of estimated route load in all, 30 fF there and 20 fF in the tia level, besides what the
extraction of the core and the servo puts on it.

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
doc/crossings.rst).

`make check` runs both, and is what CI runs. `signoff sim signoff/nislume.toml BENCH --corner
CORNER` runs one bench at one corner while designing, and `signoff sim benches/blocks.toml BENCH`
runs a block's own bench.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

The receiver's configuration starts first, and the four drawn blocks' own configurations follow
one after another beside it at a lower priority. A clean-clone run of .ci/run at commit 9611872
on this machine (8 cores) took 24.7 minutes of wall time and 147 CPU minutes (user and system),
against our bounds of 30 minutes on 8 cores and 200 CPU minutes, with only a minute of test runs
beside it at its start. The receiver's rows took 1,175 s and its faults 282 s after them, most of
that the Cint fault's four model runs. With the core alone drawn, the run at commit 6e1c0bd took
22.7 minutes and 134 CPU minutes (rows 1,076 s, faults 279 s), with other jobs on the machine for
its last 15 minutes. The drawn leaves made each whole-receiver run costlier: with every
finger extracted as a device of its own, CI took 30.9 minutes and 210 CPU minutes. The
receiver's configuration therefore simulates the extractions with each device's fingers merged
(design notes), and the long transient benches run on KLU. The locked limits list the function
and start-up rows first, so those eight runs start together. The same machine has run the same
work up to 1.7 times slower.
