# usdyn

usdyn is a SKY130 library of footed domino gates with sized keepers for high-drive rows, with
the row cells that a domino block needs. Block designers instantiate its cells one by one in
datapaths. Every cell is drawn from a text stick diagram, signed off after extraction and
delivered with its schematic, CDL, Magic layout, LEF, Liberty, Verilog and datasheet views.

## 1 Commands

Two commands build and judge the library from a clean clone.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | builds every view under build/, routes the carry4 block and runs the sign-off |
| `make test` | rebuilds every view and the block, runs pytest and then the sign-off          |

`make update` copies the views rebuilt under build/views over the committed ones, after a change
to a cell.toml, a stick diagram or a generator. Each view has a target of its own, and *usdyn
design*, section 4, lists them with the module each runs. The sign-off compares each committed view with
its rebuild, so a stale view fails it. Five reports are written on request.

| Command        | What it writes                                                                 |
|----------------|--------------------------------------------------------------------------------|
| `make results` | doc/results.md, from the report of the last sign-off run, naming that run      |
| `make compare` | doc/kit-comparison.md, each domino cell against the kit's nearest static cells |
| `make keeper`  | reports/keeper-CELL.md, the keeper choice of each keeper cell on schematics    |
| `make ntp`     | reports/ntp-CELL.md, the NTP strength and nfet trim of each NTP cell           |
| `make sweep`   | reports/sweep.csv and reports/sweep.png, delay against noise margin over s     |

The carry4 block of block/carry4 places and routes every cell of the library through
OpenROAD-flow-scripts. Its two steps can also be run alone.

| Command         | What it does                                                              |
|-----------------|---------------------------------------------------------------------------|
| `make platform` | writes the usdyn platform under build/platform from tech/template.toml    |
| `make block`    | runs the flow on block/carry4 into build/block, with its log in flow.log  |

## 2 Sign-off

The project needs the `signoff` command of this machine, which `make signoff` runs as
`signoff run signoff/usdyn.toml`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and
no release is cut while that list holds a row. CI prints the list at the end of every run.

## 3 Cells

The cells drawn so far are listed below with their function and size. Each has a datasheet in
doc/cells. NTP marks a cell with noise-tolerant precharge in place of the keeper.

| Cell         | Function                   | Width (um) | Area (um2) |
|--------------|----------------------------|------------|------------|
| dnand2_kp_4  | Y = CLK&A&B                | 5.52       | 30.03      |
| dnor2_kp_4   | Y = CLK&(A\|B)             | 5.52       | 30.03      |
| dao22_kp_4   | Y = CLK&(A1&A2\|B1&B2)     | 7.36       | 40.04      |
| dnand2_ntp_4 | Y = CLK&A&B, NTP           | 4.60       | 25.02      |
| dnor2_ntp_4  | Y = CLK&(A\|B), NTP        | 4.60       | 25.02      |
| inv_4        | Y = !A                     | 1.84       | 10.01      |
| inv_8        | Y = !A                     | 2.76       | 15.01      |
| buf_16       | X = A, two stages          | 5.52       | 30.03      |
| conb_1       | HI = 1, LO = 0             | 1.38       | 7.51       |
| tap_1        | ntap to VPWR, ptap to VGND | 0.46       | 2.50       |
| fill_1       | rails and wells            | 0.46       | 2.50       |
| fill_2       | rails and wells            | 0.92       | 5.00       |
| fill_4       | rails and wells            | 1.84       | 10.01      |

All cells stand in the 5.44 um row of usdyn_site. Domino data inputs only rise while CLK is
high and fall only while it is low.

## 4 Tools and packages

The flow uses Magic, netgen, KLayout, ngspice, Yosys, OpenROAD and OpenROAD-flow-scripts
(FLOW_HOME, /opt/orfs/flow by default) as this machine installs them, with the sky130A process
under PDK_ROOT. `make venv` builds two Python environments from the registry.

| Environment      | Packages                     | Used by                                  |
|------------------|------------------------------|------------------------------------------|
| build/venv       | gdstk, numpy, pytest         | stick compiler, LEF writer, tests        |
| build/venv-hdl21 | hdl21, sky130-hdl21          | schematic and CDL writer                 |

Every package that the plan names is served. Hdl21's netlister writes no CDL, so
usdyn/netlists.py writes the CDL itself from the netlist that Hdl21 produces.

## 5 Layout

The repository holds the sources, the committed views and the code, as the table below gives.

| Path                   | Contents                                               |
|------------------------|--------------------------------------------------------|
| tech/template.toml     | every number of the row template                       |
| cells/CELL/            | cell.toml, stick diagram and the committed cell views  |
| lef/                   | LEF abstracts and the site                             |
| lib/                   | Liberty at the three corners                           |
| block/carry4/          | the block's netlist, SDC and flow settings             |
| usdyn/                 | shared readers of the sources, indices and runners     |
| usdyn/netlists.py      | schematics and CDL                                     |
| usdyn/layout/          | stick compiler, Magic drawing, row checks, LEF writer  |
| usdyn/liberty/         | characterisation, Liberty writer and reader            |
| usdyn/views/           | Verilog models and datasheets                          |
| usdyn/benches/         | keeper benches, keeper and s sweeps, drive measurement |
| usdyn/reports/         | results page and kit comparison                        |
| usdyn/block/           | OpenROAD platform writer and block netlist reader      |
| signoff/               | sign-off configuration, locked limits, pending list    |
| doc/                   | design, datasheets, stick format, review, reports      |
| reports/               | measured CI stage times                                |
| tests/                 | pytest, with project inputs in tests/cases             |
