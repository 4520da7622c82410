# Nislume

Nislume is the infrared receiver front end of a body-worn medical patch. It takes the current of a
5 pF PIN photodiode and gives a differential voltage for the next stage, with at least 17 kOhm of
transimpedance to 10 MHz. It is built on IHP SG13G2 thick-oxide (sg13_hv) devices and runs from
3.0 to 3.6 V over 0 to 70 C.

The amplifier is a balanced shunt-feedback transimpedance stage after K. Phang and D. A. Johns
(conference paper on a 3 V CMOS optical receiver for wireless infrared, Proc. IEEE ISCAS 1998,
section III). A DC servo
removes ambient light through a degenerated nMOS sink. In the plain servo of that paper
(section IV) the low cut-off grows with the ambient photocurrent. Nislume instead switches static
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

RESULTS_TABLE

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
| benches/ | ngspice testbenches, one a row group of the specification, and each block's own benches |
| scripts/ | Tcl measurements and stimulus used by the benches |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, test inputs (cases) and planted faults |
| doc/ | design review and design notes |

## Use

The machine needs ngspice, Icarus Verilog, Tcl, make, the IHP SG13G2 kit under `$PDK_ROOT` and
the `signoff` command.

    make            # builds the controller for d_cosim and the function stimulus
    make check      # the project's own tests, then signoff run on every configuration

`make test` runs only the tests of the measurement scripts. `signoff sim signoff/nislume.toml
BENCH --corner CORNER` runs one bench at one corner while designing.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the specification at its corners. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.
