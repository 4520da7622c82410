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
 bias <-- ibias (10 uA): references for every block
```

## Results

The input pair, the second stages and the feedback networks are drawn as one core cell
(doc/tia_core.png, 107.8 by 69.6 um), which passes the kit's DRC and matches its schematic in
LVS. Every figure below comes from the sign-off run `signoff run signoff/nislume.toml` of the
clean-clone CI run at commit 67344e7, with the core's extracted netlist (capacitance only) and
every other block as its schematic. The corners are those of the specification: tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 70 C) and fast_cold (ff, 3.6 V, 0 C), with the
resistor and capacitor corners that go with each. signoff labels the transistor and model rows
"met on the schematic" because blocks other than the core are not drawn. The datasheet
(doc/datasheet.rst) gives the same figures with their curves.

| Row | Limit | tt | Worst | At | Source |
|---|---|---|---|---|---|
| transimpedance at 3 MHz (kOhm) | at least 17 | 21.4 | 19.3 | fast_cold | core |
| upper -3 dB frequency (MHz) | at least 10 | 35.5 | 31.9 | slow_hot | core |
| transimpedance loop phase margin (deg) | at least 45 | 78.0 | 76.9 | slow_cold | core |
| common-mode loop phase margin (deg) | at least 45 | 62.7 | 61.9 | fast_cold | core |
| rejection loop phase margin (deg) | at least 45 | 88.7 | 88.1 | fast_cold | core |
| input noise at 5 MHz, .noise estimate (pA/rtHz) | at most 4 (stretch 3) | | 1.95 | slow_hot | core |
| low cut-off at 0.5, 2 and 5 uA, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.40 | 0.327 | slow_hot | core |
| low cut-off at 0.5, 2 and 5 uA, highest (MHz) | at most 1 (stretch 0.8) | 0.47 | 0.576 | fast_cold | core |
| low cut-off over the 0.5 to 5 uA sweep, lowest (MHz) | at least 0.1 (stretch 0.2) | 0.401 | 0.327 | slow_hot | model |
| low cut-off over the 0.5 to 5 uA sweep, highest (MHz) | at most 1 (stretch 0.8) | 0.444 | 0.541 | fast_cold | model |
| model against transistors at 2 uA (%) | at most 20 | 5.8 | 6.4 | fast_cold | model, core |
| output offset, 20 mismatch samples, codes 8 and 9 held (mV) | at most 20 | 5.2 | | tt | core |
| avdd current (uA) | at most 320 | 277 | | tt | core |
| start-up after avdd at 90% (us) | at most 50 | 8.2 | 9.4 | slow_hot | core |
| 4-PPM errors at 4 Mb/s | 0 | 0 | 0 | every corner | core |
| 4-PPM eye (mV) | | 29.9 | 23.9 | fast_cold | core |
| code undershoot after a fall from 4 to 1 uA | 0 | 0 | 0 | every corner | core |
| controller testbench failures | 0 | 0 | | | RTL, model |
| unknown outputs after reset | 0 | 0 | | | RTL |
| slack at the slow and fast library corners, 5% derate (ns) | at least 0 | 0.40, 0.13 | | | routed |
| routing violations and DRC errors | 0 | 0 | | | routed |

Core is the whole receiver with the extracted core, model the behavioural model with parameters
from this corner's block simulations, RTL the controller in Icarus or through d_cosim, and routed
the controller after the kit's OpenROAD flow. The model's low cut-off at 2 uA is 4.2 to 6.4% below
the transistors' at the four corners.

The core's own configuration, signoff/tia_core.toml, signs off its DRC, LVS and extraction and
its feedback-capacitance row at the four corners, and catches the planted Rf2 layout slip in LVS.
signoff/nislume.toml catches the three other planted slips: Cf2 in picofarads (bandwidth),
Cint a tenth of its area (highest cut-off of the model sweep) and a dwell counter that is never
reloaded (controller testbench). The crossing and mismatch runs outside CI are recorded in
doc/crossings.rst.

Both configurations end SIGNOFF PASS. signoff/pending lists the two items still open: the
power-down, which is later work, and an operating point that converges without ngspice's
transient start.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | controller and its buffers |
| vss | ground | | one ground for both supplies |
| inp | input | avdd | photodiode anode, photocurrent flows into the pin |
| inn | input | avdd | matched 5 pF dummy |
| outp, outn | output | avdd | differential output at one second-stage vgs (0.65 to 0.81 V), 0.25 pF load each |
| ibias | input | avdd | 10 uA reference sunk by the bench |
| clk | input | dvdd | 1 MHz controller clock |
| rst_n | input | dvdd | asynchronous reset, released synchronously |
| code[3:0] | output | dvdd | offload steps in use, also an ambient light reading |

Photocurrent into inp makes v(outp) - v(outn) positive.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and nislume.spice, which connects them |
| rtl/ | the offload controller |
| model/ | the Verilog-A behavioural model and its wrapper with the controller |
| flow/ | the controller's script, constraints and hooks for the kit's OpenROAD flow |
| benches/ | ngspice testbenches, one a row group of the specification, and each block's own benches |
| scripts/ | Tcl measurements, stimulus and the command benches (model, logic, reset), and the datasheet's plots |
| layout/ | the Magic Tcl script of the drawn core, its GDS fix-up and its picture |
| signoff/ | sign-off configurations, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, test inputs (cases) and planted faults |
| doc/ | datasheet with its plots, design review, design notes, crossing and mismatch runs, the core's picture |

## Use

The machine needs ngspice, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout with its Python
module (`$PYTHON_EXE`), Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl, make,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. The datasheet's plots also need
gnuplot (Debian's gnuplot-nox), which CI does not use.

    make signoff    # builds the controller, the stimulus, the core's layout and the model, then
                    # signs off every configuration in signoff/, side by side
    make test       # the tests of the project's own measurement scripts

`make layout` builds build/layout/tia_core.gds alone and `make layout-png` draws doc/tia_core.png
from it. `make model` compiles the behavioural model, `make flow` takes the controller through the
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

The configurations in signoff/ run side by side. A clean-clone run of .ci/run at commit 67344e7
on this machine (8 cores) took 28.5 minutes of wall time and 152 CPU minutes (user and system),
against our bounds of 30 minutes on 8 cores and 200 CPU minutes. The margin on wall time is small,
and the same machine has run the same work up to 1.7 times slower.
