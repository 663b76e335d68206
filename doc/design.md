# usdyn design

usdyn is a SKY130 library of footed domino gates with sized keepers for high-drive rows, with the
row cells that a domino block needs. Every cell is drawn from a text stick diagram, extracted and
signed off, characterised into Liberty at the kit's three Liberty corners and placed and routed in
the carry4 block. The circuits re-size the comparison of noise-tolerant precharge and feedback
keepers by Harris, Breed, Erler and Diaz (GLSVLSI 2003) for SKY130 at 1.8 V. This document
describes the library as built, and code and documents cite it as (usdyn design, section N). The
plan that came before it is *usdyn architecture*, and the plan's review is *usdyn design review*.

## 1 Library

usdyn holds thirteen cells. The table below gives each with the function and style of its
cell.toml, its width in sites from its stick diagram and its area in the tt Liberty of
`make liberty`.

| Cell         | Function               | Style                          | Sites | Area (um2) |
|--------------|------------------------|--------------------------------|-------|------------|
| dnand2_kp_4  | Y = CLK&A&B            | footed domino, feedback keeper | 12    | 30.03      |
| dnor2_kp_4   | Y = CLK&(A\|B)         | footed domino, feedback keeper | 12    | 30.03      |
| dao22_kp_4   | Y = CLK&(A1&A2\|B1&B2) | footed domino, feedback keeper | 16    | 40.04      |
| dnand2_ntp_4 | Y = CLK&A&B            | footed domino, NTP             | 10    | 25.02      |
| dnor2_ntp_4  | Y = CLK&(A\|B)         | footed domino, NTP             | 10    | 25.02      |
| inv_4        | Y = !A                 | static                         | 4     | 10.01      |
| inv_8        | Y = !A                 | static                         | 6     | 15.01      |
| buf_16       | X = A                  | static, two stages             | 12    | 30.03      |
| conb_1       | HI = 1, LO = 0         | tie, no gate on a rail         | 3     | 7.51       |
| tap_1        | none                   | ntap to VPWR, ptap to VGND     | 1     | 2.50       |
| fill_1       | none                   | rails and wells                | 1     | 2.50       |
| fill_2       | none                   | rails and wells                | 2     | 5.00       |
| fill_4       | none                   | rails and wells                | 4     | 10.01      |

dnand2_ntp_4 and dnor2_ntp_4 are the NTP twins of dnand2_kp_4 and dnor2_kp_4, with
noise-tolerant precharge in place of the keeper and their data pins' capacitance matched to the
twin's (section 3.1). dnand2_kp_4 takes 2.67 times the 11.26 um2 of the kit's and3_4, by *Domino
cells against the kit's static cells*, section 4.1, which also compares delay, energy and
capacitance.

Ports follow the kit's names and order. Inputs come first, then VGND, VNB, VPB and VPWR, then the
outputs, so dnand2_kp_4 has the ports A B CLK VGND VNB VPB VPWR Y. Row cells hold no taps, so VPB
and VNB are pins that tap_1 ties to VPWR and VGND through its ntap and ptap, and tap_1 has VGND and
VPWR only. Cell names carry no prefix, and the Liberty files are named usdyn__CORNER.lib, as the
kit names its own. Each domino cell labels its dynamic node X in li1 text, and each keeper cell
its keeper gate KG, so that a bench can probe them by name even in a layout that fails LVS.

Each cell has the views below, all committed. The GDS of build/gds and the extracted netlists of
build/extracted stay under build/ with every other generated file.

| View          | Path                             | Made by                                                 |
|---------------|----------------------------------|---------------------------------------------------------|
| sizing        | cells/CELL/cell.toml             | source                                                  |
| stick diagram | cells/CELL/CELL.stick            | source                                                  |
| schematic     | cells/CELL/CELL.spice            | usdyn.netlists through Hdl21, from cell.toml            |
| CDL           | cells/CELL/CELL.cdl              | usdyn.netlists, from cell.toml                          |
| Magic layout  | cells/CELL/CELL.mag              | usdyn.layout through Magic, with the GDS                |
| LEF           | lef/CELL.lef, lef/usdyn_site.lef | usdyn.layout.lef, from the GDS and the template         |
| Liberty       | lib/usdyn__CORNER.lib            | usdyn.liberty, on the extracted netlist                 |
| Verilog       | cells/CELL/CELL.v                | usdyn.views.verilog, from cell.toml and tt Liberty      |
| datasheet     | doc/cells/CELL.md                | usdyn.views.datasheets, from cell.toml, Liberty, limits |

The schematic holds one transistor a finger, each net of split_nets in cell.toml copied for each
finger as the stick diagram draws it. Hdl21 writes no CDL, so usdyn.netlists writes it from
Hdl21's netlist. The datasheet reads only what exists before the sign-off runs, so CI rebuilds it
like any other view. Every generated view opens with a line naming its generator by its path under
usdyn/, except the .mag, which must begin with "magic" and names it in its GENERATOR property.

## 2 Row template

Every number of the row template lives in tech/template.toml. usdyn.sources reads it once into a
frozen Template, from which every module takes its numbers, so no module repeats one. The table
below gives what each section of the file fixes and which parts of the flow read it.

| Section        | What it fixes                                                   | Read by                                        |
|----------------|-----------------------------------------------------------------|------------------------------------------------|
| [site]         | usdyn_site's name, width, height, class and symmetry            | stick compiler, LEF writer, platform           |
| [tracks]       | the routing tracks, their count, offsets and pitches            | stick compiler, LEF writer, platform           |
| [rails]        | the met1 and li1 rails on the row's edges, and their net names  | stick compiler, LEF writer, platform           |
| [wells]        | the nwell edge, the base of n strips and the top of p strips    | stick compiler                                 |
| [tap_implants] | the clearances of tap_1's own implants                          | stick compiler                                 |
| [taps]         | the latch-up distance and the tap pitch it allows               | platform                                       |
| [devices]      | the device kinds, the least W and L, and the manufacturing grid | schematic writer, stick compiler, keeper sweep |
| [grid]         | the block's power stripes                                       | platform                                       |
| [routing]      | the block's routing, clock, pin and RC layers                   | platform                                       |

The comment of [wells] records why the nwell edge sits where it does. dnand2_kp_4's tallest
fingers leave a window between the ndiff to nwell spacing and the nwell's enclosure of pdiff, and
the edge lies in it where it halves the row. Logic cells draw nsdm below the edge and psdm above
it as bands of the full cell width that run past each rail, so any two cells abut in any flip.
tap_1 is the one exception, and [tap_implants] keeps its implants clear of its neighbours'. The
tap pitch is the largest whole number of sites that keeps every diffusion within the latch-up
distance of the kit's rules LU.2 and LU.3, counting half a pitch to the nearer tap.

Every cell is a whole number of sites, with pins on li1 over track crossings. The stick grid is
half a track pitch each way (*Stick diagram format*, section 1), and a diagram holds no width, so
it serves every sizing of its cell. A strip's fingers may differ in height, and the diffusion
steps between them on a shared contact or an inner node. The compiler then moves gate columns
off the grid by the least total that the steps (poly.7 and poly.4), the contacts (licon.11) and
long gates need, and keeps every pinned column on its track. A `dense` span sets columns at the
kit's contacted pitch where no pin lies in it. Each domino cell draws every nfet in one n strip
that steps down from the stack to the output fingers, which saves the 0.92 um break that each
height change used to cost.

The NTP cells meet their targets and the keeper cells miss theirs by one site. The n strip of
dnand2_kp_4 and dnor2_kp_4 needs every column from 2 to 20 at 11 sites, so the keeper, whose gate
is on no n gate, needs a p column over an n gate that is cut in the band between the strips.
That band also holds the contacts of CLK and both data inputs, and each contact pad needs 0.21 um
from a neighbour's poly (poly.2) and 0.17 um from a neighbour's li1 (li.3). The one 11-site
diagram drawn, with the keeper over the first B finger, failed DRC on poly.2 between a B and a
CLK contact (*Listed misses*, section 4). Each keeper cell draws its keeper on the free column at
the left end instead.

The table below gives the domino cells' widths before the steps and now, with the targets of the
denser layouts, and the drawn gate width of cell.toml over the cell's area.

| Cell         | Before (sites) | Now (sites) | Target (sites)  | Gate um per um2, before | Now   |
|--------------|----------------|-------------|-----------------|-------------------------|-------|
| dnand2_kp_4  | 15             | 12          | 11              | 0.486                   | 0.608 |
| dnor2_kp_4   | 15             | 12          | 11              | 0.508                   | 0.635 |
| dao22_kp_4   | 21             | 16          | 15              | 0.481                   | 0.631 |
| dnand2_ntp_4 | 14             | 10          | 12, as its twin | 0.464                   | 0.647 |
| dnor2_ntp_4  | 14             | 10          | 12, as its twin | 0.498                   | 0.666 |

## 3 Circuits and sizing

Every domino cell is a footed domino gate. While CLK is low, the precharge pfet pulls the dynamic
node X up to VPWR and the footer nfet, gated by CLK, cuts the nfet stack from VGND, so the output
inverter holds Y low. When CLK rises the footer conducts, and X falls if the data inputs complete
a path through the stack, which raises Y. The keeper pfet from VPWR to X holds X high against
leakage and noise when no path conducts. A feedback inverter from X drives the keeper's gate KG,
so the load and the noise on Y do not reach the keeper loop. Data inputs only rise while CLK is
high and fall only while it is low. dnand2_kp_4 stacks B and A in series over the footer,
dnor2_kp_4 sets A and B side by side on the footer node, and dao22_kp_4 puts two series branches
there with A2 and B2 nearest the footer.

The table below gives the sizes of the three keeper cells as their cell.toml files hold them. W is
the whole width over all fingers, and every device has the template's least L except the keeper.

| Device            | Kind                 | W (um)                     | Fingers | Rule                                          |
|-------------------|----------------------|----------------------------|---------|-----------------------------------------------|
| data nfets        | nfet_01v8            | 3.5                        | 2       | W_in, one width for every domino data input   |
| footer            | nfet_01v8            | W_in                       | 2       | W_in                                          |
| precharge         | pfet_01v8            | 1.5, and 2.3 in dnor2_kp_4 | 2       | half the pull-down strength of one stack path |
| keeper            | pfet_01v8            | least W, with L 0.225 um   | 1       | s times W_in, at least the least W            |
| feedback inverter | nfet_01v8, pfet_01v8 | least W                    | 1       | minimum inverter                              |
| output nfet       | nfet_01v8            | 1.0                        | 2       | HI-skew, P to N of 4 to 1                     |
| output pfet       | pfet_01v8            | 4.0                        | 2       | the pull-up of the kit's inv_4                |

Each cell.toml records the reason for every size in its [reasons] table, which the datasheet
repeats. `python3 -m usdyn.benches.drive cells/dnand2_kp_4/cell.toml` measured saturation currents
of 476.9 uA per um for nfet_01v8 and 183.0 uA per um for pfet_01v8 at tt and 25 C. A path of three
nfets of W_in carries 556 uA, and half of that needs 1.52 um of pfet, drawn as 1.5 um. dnor2_kp_4's
paths are two high and carry 835 uA, so its precharge needs 2.28 um, drawn as 2.3 um.

A keeper of strength s is s times W_in wide, or the least width with L raised to keep W over L.
`make keeper` chose each keeper with usdyn.benches.keeper. For pfet_01v8 and pfet_01v8_hvt and each
s from 0.06 to 0.20 in steps of 0.02, it writes a variant schematic and runs the snm, hold, eval and
share benches at their specification rows' corners. A flavour's s is the smallest that meets every
row, plus one step, and the flavour with the larger worst slack over the snm and eval rows wins,
a slack being the distance inside a limit as a share of it.

Every row held at the smallest s in both flavours for all three cells, so each takes s = 0.08 with
a pfet_01v8 keeper, recorded in its cell.toml [keeper] table. The worst slack of pfet_01v8 against
pfet_01v8_hvt was 14.4% against 13.6% in dnand2_kp_4 and dao22_kp_4 and 9.4% against 8.6% in
dnor2_kp_4 (*Keeper choice of CELL*, section 4, one report a cell). The sweep runs on schematics
without wiring, since a layout holds one s. It reads dnand2_kp_4's penalty at s = 0.12 as 10.4%
against 7.7% after extraction, and the least passing s may lie below the range (*Listed misses*,
section 3). `make sweep` draws and extracts every s from 0.06 to 0.30 in both styles, and *usdyn
keeper study* sets its delay against noise margin beside the paper's and each choice beside it.

### 3.1 NTP cells

dnand2_ntp_4 and dnor2_ntp_4 keep their twins' footer, stack, precharge and output inverter, and
replace the keeper and its feedback inverter with noise-tolerant precharge, as Harris and others
compare it. A pMOS network that is the dual of the pull-down joins X to VPWR with its gates on the
data inputs, so it conducts whenever the stack does not and holds X without feedback. Two pfets in
parallel do so in dnand2_ntp_4, and a series pair with A on VPWR in dnor2_ntp_4. An input glitch
that flips X is undone once the input falls, where a feedback keeper turns off and leaves X low.

The table below gives the sizes that differ from the twins. s is the NTP strength, and each NTP
pfet is s times W_in wide under the keeper's W/L rule.

| Device     | dnand2_ntp_4    | dnor2_ntp_4    | Rule                                                                   |
|------------|-----------------|----------------|------------------------------------------------------------------------|
| s          | 0.08            | 0.12           | the least s of 0.06 to 0.30 that meets every row, plus 0.02            |
| NTP pfets  | 0.42 / 0.225, 1 | 0.42 / 0.15, 1 | W / L and fingers, pfet_01v8 as in the twin's keeper                   |
| data nfets | 2.77, 2         | 2.66, 2        | (1 - s) times W_in, trimmed to the twin's evaluating-state capacitance |
| footer     | 3.5, 2          | 3.5, 2         | W_in, as in the twin                                                   |
| precharge  | 1.3, 2          | 2.0, 2         | half the strength of the weakest stack path                            |

The precharge keeps the twins' rule. The weakest path from X to VGND, the largest series sum of
1/W over the footer and the data nfets, is taken at the trimmed widths, and usdyn.benches.ntp
sizes the pfet from the drive per um above and rounds it to 0.1 um. The same rule gives the
twins' drawn 1.5 and 2.3 um. Both cells draw the footer and the data nfets in one strip, which
steps between the footer's 1.75 um fingers and the narrower data fingers. Each cell stands its
NTP pfets over the first B and A fingers, on the same gates, so no wire carries A or B to them.
In dnand2_ntp_4 the two 0.225 um NTP gates share an X contact, and the compiler moves their
columns apart to make room for it. dnor2_ntp_4 alternates A and B along its n strip, so that
its NTP pair in series stands on neighbouring columns.

`make ntp` chose s and the trim with usdyn.benches.ntp, one report a cell (*NTP strength of
CELL*). For each s from 0.06 to 0.30 in steps of 0.02 it writes a variant schematic, runs the cin
bench against the twin's schematic at every corner, and trims the data nfets to centre the
mismatch over the pins and corners, first by a proportional guess and then by one secant step. It
then runs the snm, hold, eval and share rows at the trimmed width. dnand2_ntp_4 met every row at
s = 0.06, with a margin of 26.7%, and so takes 0.08. dnor2_ntp_4's series pair held 24.0% at 0.06,
24.6% at 0.08 and 25.2% at 0.10, so it takes 0.12. dnor2_ntp_4 is the harder cell, as *usdyn
architecture*, section 3, expected, but dnand2_ntp_4 lies below the 0.12 to 0.2 that its
schematic probe expected.

Untrimmed, the mismatch changes sign between s = 0.10 and 0.12. Below, a 0.42 um pfet with L
raised carries more gate than s times W_in, and the nfets narrow. From s = 0.12 up, where the
pfet's L is the least, the nfets widen. The layout then adds wiring and coupling on each data
pin. In dnor2_ntp_4 the A and B gates run side by side from the n strip to the NTP pair, and the
schematic's trim reads over 11% high on the layout. The tool therefore trims again at the chosen s
on the drawn, extracted cell against the twin's extraction, and the precharge follows the trimmed
width. The table below gives the widths in um and the signed mismatch range over pins and corners
in per cent, from the `make ntp` runs on the layouts of section 2.

| Cell         | (1 - s) W_in | Schematic trim | Layout at it   | Layout trim | Layout at it |
|--------------|--------------|----------------|----------------|-------------|--------------|
| dnand2_ntp_4 | 3.22         | 3.08           | +5.9 to +8.5   | 2.77        | -0.8 to +0.7 |
| dnor2_ntp_4  | 3.08         | 3.19           | +11.5 to +14.1 | 2.66        | -1.3 to +1.5 |

The held state is not matched, since a trim moves both states alike, and the cin bench prints the
held figures beside the evaluating ones.

## 4 Flow

Each step of the flow is a make target. The view targets write under build/views and other
folders of build/, never over a committed view. The table below gives each target with what it
runs, reads and writes.

| Target     | Runs                                | Reads                                       | Writes                                 |
|------------|-------------------------------------|---------------------------------------------|----------------------------------------|
| venv       | python3 -m venv, pip                | requirements.txt, requirements-hdl21.txt    | build/venv, build/venv-hdl21           |
| netlists   | usdyn.netlists, in build/venv-hdl21 | cell.toml, template                         | CELL.spice, CELL.cdl under build/views |
| layout     | usdyn.layout                        | CELL.stick, cell.toml, template             | build/gds, CELL.mag under build/views  |
| extract    | signoff extract                     | build/gds, committed schematics, kit cells  | build/extracted                        |
| lef        | usdyn.layout.lef                    | build/gds, template                         | lef/ under build/views                 |
| liberty    | usdyn.liberty                       | build/extracted, cell.toml, committed LEF   | lib/ under build/views                 |
| verilog    | usdyn.views.verilog                 | committed tt Liberty, cell.toml             | CELL.v under build/views               |
| datasheets | usdyn.views.datasheets              | committed Liberty, cell.toml, limits        | doc/cells/ under build/views           |
| views      | the six view targets above          | as they do                                  | build/views                            |
| update     | the view targets, then cp           | build/views                                 | the committed views                    |
| platform   | usdyn.block.platform                | template, committed LEF and tt Liberty, kit | build/platform/usdyn                   |
| block      | OpenROAD-flow-scripts               | block/carry4, build/platform, build/gds     | build/block                            |
| signoff    | signoff run signoff/usdyn.toml      | every view, build/block                     | build/signoff/usdyn/report.json        |
| test       | views, block, pytest, signoff       | as those do                                 | as those do                            |
| results    | usdyn.reports.results               | build/signoff/usdyn/report.json             | doc/results.md                         |
| compare    | usdyn.reports.compare               | build/extracted, domino and kit cells       | doc/kit-comparison.md                  |
| keeper     | usdyn.benches.keeper                | cell.toml, limits                           | reports/keeper-CELL.md                 |
| ntp        | usdyn.benches.ntp                   | cell.toml, limits, twin's build/extracted   | reports/ntp-CELL.md                    |
| sweep      | usdyn.benches.sweep                 | cell.toml, twins' build/extracted           | reports/sweep.csv, reports/sweep.png   |

The liberty target was formerly make lib, and datasheets make doc. `make update` copies in the
order in which views read each other. Extraction takes the committed schematic, the Liberty its
areas from the committed LEF, and the Verilog and datasheets the committed Liberty, which the
sign-off holds to its rebuild within 1% (`signoff help rebuilt`), so those two compare to the byte.

usdyn.layout.magic compiles a stick diagram into Magic Tcl, Magic in batch mode saves the .mag,
the compiler fixes its timestamp, and Magic writes the GDS from the fixed file. The compiler runs no
DRC, and `signoff run signoff/usdyn.toml --only drc` checks the rules while drawing.

The modules are arranged by the stage they serve, as the table below gives.

| Stage    | Modules                                                   | Role                                                                                    |
|----------|-----------------------------------------------------------|-----------------------------------------------------------------------------------------|
| shared   | usdyn.sources                                             | the one reader of the template, cell.toml, corners, sign-off configuration and PDK_ROOT |
| shared   | usdyn.indices, .markdown, .files, .spice, .provenance     | Liberty indices, Markdown tables, file writes, ngspice runs, a run's commit             |
| netlists | usdyn.netlists                                            | schematics and CDL                                                                      |
| layout   | usdyn.layout.stick, .magic, .template, .lef               | stick parser, compiler, row checks of a drawn cell, LEF                                 |
| liberty  | usdyn.liberty.logic, .characterise, .writer, .reader      | functions and sensitising states, ngspice runs, Liberty out and in                      |
| views    | usdyn.views.verilog, .datasheets                          | Verilog models, datasheets                                                              |
| benches  | usdyn.benches.common, .snm, .margin, .hold, .eval, .share | the sign-off's benches, and the numpy check of the snm sweep                            |
| benches  | usdyn.benches.cin                                         | the NTP cells' capacitance against the keeper twin                                      |
| benches  | usdyn.benches.keeper, .ntp, .sweep, .drive                | keeper choice, NTP strength and trim, the s sweep, drive per um                         |
| reports  | usdyn.reports.results, .compare                           | sign-off results, kit comparison                                                        |
| block    | usdyn.block.platform, .netlist                            | the OpenROAD-flow-scripts platform, carry4's cells                                      |

No module of usdyn imports another that imports it back, and the shared modules import no stage.

## 5 Characterisation and Liberty

`make liberty` characterises every cell at the three corners to which the sign-off configuration
gives a Liberty file, tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, as usdyn.sources reads them.
The specification's skewed corners sf_125C_1v95 and fs_125C_1v60 hold bench rows only. One
ngspice process for each cell and corner simulates every arc, capacitance, energy and leakage
state of build/extracted/CELL.spice, so the models load once, and a domino cell's constraint
searches run beside it in a process of their own. As many processes run as there are cores that
make may use, the longest first, each with one thread, its own folder and the sign-off's [spice]
options.

A Liberty timing group carries no `when`, so every figure must hold in each state of the other
inputs that sensitises its pin. Every arc is therefore simulated at every point of its table in
each such side state, and each point of a delay, transition or energy table is the largest over
them. dao22_kp_4's CLK arc has seven side states and each of its data arcs three, so its tables
take 740 transients at each corner. The table below gives the indices and thresholds of
usdyn.indices.

| Item                | Value                                                    |
|---------------------|----------------------------------------------------------|
| input slew, 20%-80% | 0.01, 0.04, 0.12, 0.3, 0.7, 1.5 ns                       |
| output load         | 0.0005, 0.004, 0.012, 0.03, 0.06, 0.12 pF                |
| constraint slews    | the first, third and fifth slews, for CLK and data alike |
| constraint loads    | the first, third and last loads                          |
| delay threshold     | 50% of VDD on input and output                           |
| driver              | a straight ramp, from rail to rail in the slew over 0.6  |

An energy is the supply's energy over an arc's window in pJ, less leakage and, on a rising output,
the load's C V squared. A domino input pin's scalar internal power is its hidden energy with the
output low. Each input state is held for the hold bench's evaluate phase (section 6) before its
leakage is read, because inner nodes charged through a source follower creep for microseconds.
cell_leakage_power is the leakiest state, and rshunt adds its shunt current to each. The largest
load is each output's max_capacitance, and the largest slew the default_max_transition.

A domino cell's Liberty function is Y as a combinational function of CLK and the data inputs, with
precharge = "!CLK" in cell.toml and the sign-off configuration. CLK to Y is positive_unate and
combinational on both edges, and each data input to Y is combinational_rise with rise tables only.
Timing analysis therefore sees domino behaviour only through pin capacitances and constraints.

A data pin's rise_capacitance is taken in the evaluating state, which a driver sees. With CLK high
and the pin sensitised, the charge drawn from its source while it rises and X falls is divided by
VDD, in the side state that draws the most. fall_capacitance is taken with CLK low, capacitance is
the larger, and CLK's figures come from a cycle that evaluates. X's Miller charge makes
dnand2_kp_4's A read 5.79 fF rising and 3.12 fF falling in the tt Liberty.

Each data pin has three constraints against CLK, as the table below gives. A setup is the least
time from the data edge to the CLK edge, 50% to 50%, and a hold the least from CLK to the data.

| timing_type   | Data edge              | Condition                                  | Table                                     |
|---------------|------------------------|--------------------------------------------|-------------------------------------------|
| setup_rising  | falls before CLK rises | Y stays below 10% of VDD at the least load | fall_constraint, CLK slew by data slew    |
| setup_falling | rises before CLK falls | Y reaches 90% of VDD at each load of Y     | rise_constraint, with Y's load as index 3 |
| hold_falling  | rises after CLK falls  | Y stays below 10% of VDD at the least load | rise_constraint, CLK slew by data slew    |

Only the rising setup has a load axis, because Y's rise slows with its load, and its group names
Y in related_output_pin. CLK carries `clock : true` with min_pulse_width_high and
min_pulse_width_low, the least phases in which Y comes within 10% of its rail at the largest load.
Each is searched at every CLK slew of the constraint index, and the Liberty gives the widest. A
phase shorter than the CLK ramp is a V that stops short of the rail, which is all that the width
then promises. At 0.7 ns the low phase needs about twice what it needs at 0.12 ns, so a block
with sharp clocks meets a pessimistic width check, since the scalar attribute holds no slew.

A falling input was high in the evaluation before, which discharged the stack's inner nodes, and
the precharge recharges them only slowly through the data nfets. The search of setup_rising
therefore first evaluates with the input high and the side state set, then holds CLK low for
min_pulse_width_low at the search's CLK slew, and the input falls t before CLK rises again. Y's
window opens where CLK starts to rise. The pulse widths are searched first, in an ngspice process
of their own, and the setups and holds follow with the width as the Liberty writes it.

Each constraint is found by a serial bisection of eight steps within a bracket for its kind, each
step one transient, and holds in every side state of its pin, or of CLK for a pulse width. The
first state is bisected over the whole bracket. Each further state is run once at the working end
found so far and, only where it fails there, bisected from that end to the top of the bracket to
the same resolution. The Liberty figure is thus the most restrictive state's at one extra
transient for each state that the earlier ones cover, and the characteriser records in its
results which state set each figure. The rising setup's bracket runs from -0.4 to 1.2 ns, since an NTP cell with a
slow data edge at ff evaluates before CLK falls though the data's 50% point comes after it.
*usdyn design review*, R13, asked instead for one deck of staggered copies of the cell, a copy for
each trial offset. A probe on dnand2_kp_4 at tt ran each deck alone on one core (*CI stage
times*, section 5), where a transient of one copy took 0.59 s and one of 16 copies 2.80 s. The
bisection thus resolves a bracket to 1/256 in 4.7 s, and two passes of 16 copies take 5.6 s
before their own set-up, so the serial bisection was kept in its own process.

Each Liberty file's header names its generator and command, then the commit, whether tracked files
had changed, the date, the ngspice version and the model library under PDK_ROOT with its section.
VPWR and VGND name their well pins in related_bias_pin, and VPWR carries std_cell_main_rail, as in
the kit's Liberty. Areas come from the committed LEF's SIZE, and tap_1 and the fill cells carry
only area and supply pins and are marked dont_use.

## 6 Benches and their limits

Each bench is a module of usdyn.benches that the sign-off runs as a [[bench]] command,
`python3 -m usdyn.benches.NAME CELL`, at each corner and temperature of its rows, passing the run
folder, model header, extracted netlist, VDD, temperature and corner in SIGNOFF_ variables. The
bench runs one ngspice process on a deck around the netlist and prints name = value lines, and a
measure that ngspice cannot take or an unread line makes it exit non-zero. The standard load is
the third point of the load index and the light load its first. The table below gives the rows of
the locked specification, signoff/usdyn.limits.toml. The NTP cells have no penalty row.

| Bench | Figure         | Corners                     | Condition                                                | Limit               |
|-------|----------------|-----------------------------|----------------------------------------------------------|---------------------|
| snm   | margin_pct     | tt, ss, ff, sf_125C_1v95    | DC sweep at 125 C                                        | at least 25% of VDD |
| snm   | check_mv       | tt, ss, ff, sf_125C_1v95    | numpy points against the .meas points of the same sweep  | at most 5 mV        |
| hold  | droop_pct      | ff_n40C_1v95, sf_125C_1v95  | 125 C, CLK high and inputs low for 10 us                 | at most 10% of VDD  |
| eval  | finish_ps      | ss_100C_1v60, fs_125C_1v60  | -40 C, last input at 50% to Y at 90%, standard load      | at most 1000 ps     |
| eval  | penalty_pct    | ss_100C_1v60                | -40 C, keeper on against keeper held off, 1 ns ramp      | at most 10%         |
| eval  | contention_pct | ss_100C_1v60, fs_125C_1v60  | -40 and 125 C, the same with a 20 ps input edge          | at most 10%         |
| share | margin_mv      | tt, ss, ff, fs_125C_1v60    | worst vector                                             | at least 0 mV       |
| cin   | mismatch_pct   | the three Liberty corners   | NTP input capacitance against the keeper twin            | at most 5%          |

The eval bench does not print contention_pct yet, and the row stands on the pending list. At
sf_125C_1v95 dnor2_ntp_4's series NTP pair holds 24.4% of VDD, under the snm limit, and that row
stands there too.

The snm bench sweeps the data input that cell.toml names in nearest_rail in 1 mV steps, with CLK
high and X starting high, the inputs in series with it high and those in parallel low. The margin
is the smaller of the leftmost inputs where X's slope reaches -1 and Y's reaches +1, as a share of
VDD. The sweep starts a fifth of VDD below ground. A cut feedback input leaves X already falling
at 0 V at sf_125C_1v95, and the margin then reads below zero, where a sweep from 0 V would find
no crossing and stop the bench. usdyn.benches.margin finds both points again on the written sweep, and check_mv is the larger
distance. The sign-off reads check_mv and droop_pct as printed, so that a figure in hundredths is
not taken for a missing unit prefix.

The hold bench precharges for 1 ns, then raises CLK and lets X float with the data low for the
evaluate phase, at the light load with time steps of at most 10 ns. The droop is VDD less the
lowest X, and X must stand at 95% of VDD or more when CLK rises. The phase sets the datasheet's
lowest clock frequency of 50 kHz at 50% duty.

The eval bench runs every data pin in each of its sensitising side states. The pin ramps from 0 to
VDD after CLK has risen, and Y must have stayed below 10% of VDD until then. Each case runs twice in
one transient, on the cell as drawn and on a copy whose KG a source holds at VDD, so that its keeper
stays off. finish_ps and penalty_pct are the worst over the cases. A cell whose cell.toml names no
keeper_gate, as the NTP cells do, runs the cell as drawn alone and prints finish_ps and each
case's finish, with no penalty, and says so on its error stream.

The share bench takes the share_vector of cell.toml and every other largest set of data inputs
that leaves Y low, and refuses a set under which the Verilog model's Y rises. A first evaluation
discharges the inner nodes, CLK rises again with the data low, and the set rises at the first and
then at the last slew of the index. dnor2_kp_4 has no such set, so its event is CLK's second
rise. The figure is the lowest X less the output inverter's switching point, where Vin = Vout. A
Y peak above 25% of VDD fails the bench whatever the margin, since the next domino gate tolerates
no more (*Second review: precharge timing and charge-sharing levels of dnand2_kp_4*, section 4).

The cin bench reads each data pin of an NTP cell and of its keeper twin, named by twin in
cell.toml, with the characteriser's own capacitance runs at the run's corner, one ngspice process
for each cell. The sign-off extracts only the cell under test, so the twin's netlist is
build/extracted's from `make extract`, and a missing or foreign one fails the bench. mismatch_pct
is the largest magnitude over the data pins of the evaluating figure against the twin's, and the
bench prints each pin's signed mismatch, both cells' figures in both states, and the held-state
mismatch beside them.

Each kind of figure is compared once with a second computation in the tests. The sign-off's arcs
check leaves every domino constraint unsimulated, since no allowed input sequence shows one under
a combinational function, so the constraint deck is the only check of those figures. The table
below gives the pairs.

| Figure      | Second computation                                                                                    | Test file                    |
|-------------|-------------------------------------------------------------------------------------------------------|------------------------------|
| margin_pct  | the numpy check, and a slow transient ramp on dnand2_kp_4 at ff 125 C                                 | tests/test_snm.py            |
| droop_pct   | the DC balance of X by an operating point, plain and with a planted leak                              | tests/test_hold.py           |
| finish_ps   | the bench at ss_100C_1v60 timed at 50%, against the Liberty's cell_rise                               | tests/test_eval.py           |
| margin_mv   | charge conservation with the extracted netlist's node capacitances                                    | tests/test_share.py          |
| constraints | each edge and CLK phase just inside and just outside the tt figure, in every side state and CLK slew  | tests/test_constraints.py    |
| side states | two Liberty figures in each side state and a rising setup after an evaluation, each found faulty once | tests/test_liberty_states.py |
| capacitance | a kit inv_2 into the pin against OpenSTA, and the evaluating to held ratio against a hand estimate    | tests/test_capacitance.py    |
| mismatch    | a kit inv_2 into each NTP cell's A against OpenSTA, with a held-state copy of the bench failing       | tests/test_cin.py            |
| Liberty     | OpenSTA reads every corner and checks a domino pin fed by a domino cell                               | tests/test_sta.py            |

Two kinds of case stand as listed misses (*Listed misses*, section 2). With the keeper on, the
share drop lies well below ideal charge sharing, since the keeper refills X. A kit inv_2 driving
dnand2_kp_4's A sees a plain 3.7 fF load, since X draws most of its Miller charge after the
driver's 50% point, and the NTP cells' A pins act alike in delay.

## 7 Block

carry4 is a 4-bit domino carry chain whose placed and routed block holds every cell of the
library (*carry4, the domino carry block*, sections 1 and 2). Each bit has a generate term from a
dnand2 and a propagate term from a dnor2, the keeper cells on bits 0 and 2 and the NTP twins on
bits 1 and 3, and each carry is a dao22_kp_4 with conb_1's HI on A2, so
c(i+1) = CLK&(g(i) | p(i)&c(i)). buf_16 drives CLK, pairs of inv_4 buffer the data
inputs and pairs of inv_8 drive the carries out, and the flow places tap_1 and the fill cells.

`make platform` writes build/platform/usdyn for OpenROAD-flow-scripts and copies nothing into
FLOW_HOME. Its technology LEF is the kit's with usdyn_site added, and its power grid joins the met1
rails with the stripes of [grid]. tapcell gets half the template's pitch, because it staggers
alternate rows. DONT_USE_CELLS names every cell but the static inverters and the buffer, so that
no domino gate is inserted where its input could fall (*carry4, the domino carry block*, section 3).

block/carry4/config.mk hands the netlist to the flow through SYNTH_NETLIST_FILES, so Yosys keeps it
as written, and keep.tcl marks every instance and signal net dont_touch. Port buffering,
timing-driven placement, the tie fanout repair and every repair_timing step are off, and OR_SEED
fixes the router's seed. The SDC times CLK as a data input
of a virtual clock, because a clock on the CLK port leads OpenROAD's clock-tree step through the
combinational CLK to Y arcs into a segmentation fault (*carry4, the domino carry block*, section 4).

The run of `make block` in *carry4, the domino carry block*, section 5, placed 151 instances, the
netlist's 40 among them, on a die of 46.38 by 46.38 um. The sign-off's routed check of it passed
DRC in Magic and KLayout and matched 350 devices in LVS. The block's own timing with usdyn's
Liberty is not built, nor a pulse-width check at each domino CLK pin, which OpenSTA does not make
on a pin that ends no register.

## 8 Sign-off and CI

`signoff run signoff/usdyn.toml`, which `make signoff` runs, is the library's sign-off, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list. The configuration names the cells and their views, the routed carry4, each committed view
with its rebuild, the benches and the faults, and it includes the locked specification, which the
lock check compares with its locked copy. *Sign-off results of usdyn*, section 2, gives each check
of the last run that `make results` reported.

signoff/pending lists every unmet figure and unbuilt part with its reason, and no release is cut
while a row stands. A row names its cell, such as usdyn:spec:height_dnand2_ntp_4, so it never covers
another cell's failure. Project rows list what the sign-off does not judge, among them make mc's
mismatch Monte Carlo, which is not built. The height
rows stand because the sign-off measures height over every drawn shape, so the rails read 6.4 um
in the run of *Sign-off results of usdyn*. tests/test_template.py holds each cell to the row
meanwhile.

Each fault of the brief is a patch in tests/faults that the sign-off applies to a copy and
rebuilds through usdyn.netlists and usdyn.layout. The table below gives the check each must fail.

| Fault                     | The patch                                                | Must fail                     |
|---------------------------|----------------------------------------------------------|-------------------------------|
| keeper_feedback_input_cut | cuts the feedback inverter's input from X in dnand2_kp_4 | spec:snm_dnand2_kp_4          |
| keeper_twice_s            | doubles dnand2_kp_4's keeper                             | spec:eval_penalty_dnand2_kp_4 |
| dao22_a2_b1_swapped       | swaps A2 and B1 of dao22_kp_4                            | logic                         |

A cut gate has no DC path, which would make the snm sweep singular and crash it instead of failing
it. The [spice] options therefore hold rshunt = 1e12, so the open gate settles low, the keeper
turns off and the margin falls. keeper_twice_s is caught narrowly, at 11.36% against the 10%
limit in the full sign-off run of section 2's layouts (*Listed misses*, section 3).

The README gives two commands. `make` builds every view, routes carry4 and runs the sign-off, and
`make test` also runs pytest on as many workers as there are cores, then the sign-off even when
pytest fails. .ci/run sets an empty HOME, installs missing Debian packages, stops if a tool, the
kit or OpenROAD-flow-scripts is missing, runs `make venv` and `make test`, and prints the stage
times and the pending list. Every ngspice run has one thread and its own folder.

CI must end within 60 minutes on two cores. The table below sets the stage budgets of *usdyn
architecture*, section 8, against the clean-clone run at commit bdfedb7 on two cores, the first
with every side state in the Liberty and the skewed corners in the specification (*CI stage
times*, section 2). Four tests of that run failed and were mended after it, and no stage's time
depends on them.

| Stage                             | Budget (min) | Run at bdfedb7 (s) |
|-----------------------------------|--------------|--------------------|
| set-up, two venvs                 | 5            | 72                 |
| netlists, layout, extraction, LEF | 5            | 30                 |
| characterisation, three corners   | 15           | 2135               |
| block flow and block timing       | 8            | 71                 |
| sign-off                          | 22           | 685                |
| pytest                            | 3            | 441                |
| whole run                         | 58           | 3436               |

The whole run took 57.3 minutes, 2.7 minutes inside CI's limit. Characterisation ran 20.6
minutes over its budget and pytest 4.4 minutes over its own. dao22_kp_4's searches take a third
of the characterisation, most of it in rising setups that its last side state sets, so trying
the state that set the previous figure first is the next saving to make. Characterisation runs
as many ngspice processes as the machine has cores, so a CI machine with more cores shortens it,
and the same commit took 19.2 minutes on eight.
