# Stick diagram format

A stick diagram, cells/CELL/CELL.stick, gives the topology and placement of a cell on a grid.
usdyn/layout/magic.py compiles it with the cell's cell.toml and tech/template.toml into Magic Tcl,
and Magic writes the .mag and the GDS. The diagram holds no width or row height, so one
diagram serves every sizing of its cell.

## 1 Grid

Points are written COLUMN,ROW in whole numbers. A column is half a track pitch wide (0.23 um)
and a row half a track pitch tall (0.17 um), both taken from the template. Odd columns and odd
rows are the routing tracks, so a pin sits on an odd column and an odd row. Gates lie on odd
columns and diffusion contacts on even columns, which puts a contact 0.23 um from each gate
beside it and uncontacted gates 0.46 um apart. Column 0 is the cell's left edge and row 0 its
bottom rail.

Two things move a column off this grid. Inside a `dense` span the columns stand at half the
kit's contacted poly pitch, 0.215 um apart, so that a gate sits 0.055 um (licon.11) from the
contact beside it. The placement of section 3 moves a gate column wherever a step, a contact or
a long gate needs more room than the grid gives. Every shape drawn on a moved column moves with
it. A pin must still lie on its track, so the placement keeps each pinned column where it is, and
the compiler refuses a pin that a dense span takes off its track.

## 2 Statements

Each line holds one statement, and `#` starts a comment. The statements are listed below.

| Statement                          | Meaning                                                          |
|------------------------------------|------------------------------------------------------------------|
| `cell NAME`                        | the cell, which must match cell.toml                             |
| `sites N`                          | the width in sites                                               |
| `dense FIRST LAST`                 | columns FIRST to LAST at the kit's contacted pitch               |
| `strip n\|p COLUMN : TOKENS`       | a diffusion strip whose first token sits on COLUMN               |
| `tap n\|p COLUMN ROW ROW`          | a tap diffusion between two rows, ntap to VPWR or ptap to VGND   |
| `poly P P ...`                     | a poly path through straight segments                            |
| `li1 P P ...`                      | an li1 path                                                      |
| `met1 P P ...`                     | a met1 path                                                      |
| `pcon P`                           | a poly contact with its li1 pad, which must sit on poly          |
| `mcon P`                           | an li1 to met1 contact with its pads                             |
| `pin NAME P`                       | a port labelled on li1 at a track crossing                       |
| `label NAME P`                     | a net name on li1 that is no port, such as X and KG              |

## 3 Strips

The tokens of a strip alternate between nodes and gates, one column each, and the strip starts
and ends on a node. A node is a net name, which gets a column of contacts and an li1 stripe, or
`-`, an inner node with no contact. A gate is a device name of cell.toml, and each appearance
is one finger of width w_um divided by fingers. An n strip stands on the template's
n_diff_bottom_um and a p strip hangs from p_diff_top_um. The stripes of VGND and VPWR run on to
their rails.

The fingers of one strip may differ in width. Where two neighbouring fingers do, the diffusion
steps between them, on the node that separates them. The taller finger's diffusion runs on
0.25 um past its gate (poly.7), and the shorter finger's gate must stand 0.075 um clear of it
(poly.4). Two gates of L 0.15 um therefore need 0.475 um between centres, 0.015 um more than
the grid gives. A contacted node on a step is shared by both fingers and spans the shorter one.

The compiler then places the gate columns. Two neighbouring gates of a strip need a least
distance between centres. Across an uncontacted node it is their half lengths and 0.21 um
(poly.2), across a contact it is room for the contact with 0.055 um (licon.11) on each side,
and across a step it is at least the step distance above. Neighbouring gates of a strip always
stand two columns apart, so these needs form one chain over the odd columns. The compiler finds
the column moves of least total size that meet every need, each within 0.2 um of the grid, with
every pinned column on its track. Among equal totals it moves the columns whose narrowest finger
is the shortest, which beside a step is the shorter finger's gate. A contact beside a gate of L
over 0.15 um then moves off its column as far as licon.11 asks.

The compiler refuses a node beside a gate that is neither its drain nor its source, a split net
with a contact, a device whose finger count differs from cell.toml, and a chain of columns that
no moves within 0.2 um can space, for which it names the strip that sets the last need. After
the moves it checks each contact against licon.11 and each pair of gates across an uncontacted
node against poly.2 and the step rule, and names the strip of any that fails. Gates extend past
the diffusion by the poly end cap only, so a `poly` path on the gate's column carries a gate to
its contact.

The example below is the diffusion of dnand2_ntp_4. The footer fingers are 1.75 um tall and
the data fingers 1.385 um, so the n strip steps on the inner nodes at columns 4 and 12, and again
on the VGND contact at column 14, down to the 0.5 um output fingers. The first p strip steps
from the 0.65 um precharge finger to the NTP pfets, whose gates of L 0.225 um share the X
contact on column 6. With the pins of A and B on column 9, the compiler moves columns 3, 5 and 7
by -0.075, -0.02 and +0.03 um, and columns 11 and 13 by -0.03 and -0.015 um, with the pin of
Y holding column 15.

    strip n 2  : VGND footer - in_b - in_a X in_a - in_b - footer VGND output_n Y output_n VGND
    strip p 2  : X precharge VPWR ntp_b X ntp_a VPWR
    strip p 12 : X precharge VPWR output_p Y output_p VPWR

A `dense` span suits a run of contacted gates whose pins lie outside it or on its first
column. Each column in a span stands 0.015 um nearer its neighbour than on the grid, so a
contact seven columns into a span has gained 0.105 um. That is enough for a strip outside the
span to start two columns after it rather than three, with the 0.27 um of diff/tap.3 between
the strips. The test case below, tests/cases/stick/dense.stick, puts columns 5 to 12 at the
contacted pitch.

    dense 5 12
    strip n 4  : VGND wide Y upper - lower VGND

## 4 Rails, wells and implants

Every cell gets the met1 and li1 rails of the template with one mcon per site, the nwell above
nwell_y_um, and nsdm and psdm bands of the full cell width that meet on the well edge and run
on past each rail by the template's rail_strip_um. tap_1 draws the implants described in the
template's [tap_implants] section and widens its nwell to the minimum well width. Magic keeps
the bands as mask hints, which the compiler writes into the .mag.

## 5 Output

The compiler writes build/gds/CELL.gds and cells/CELL/CELL.mag under the folder it is given,
build/views by default in make. The .mag begins with the line "magic", carries a fixed
timestamp of 1 and names its generator in the property GENERATOR, so a rebuild gives the same
bytes. The compiler runs no DRC. The sign-off judges the rules with the cell placed between
taps, and `signoff run signoff/usdyn.toml --only drc` runs that check alone while drawing.
Loading a .mag with mask hints makes Magic 8.3.629 print "Mask-hint property number of values
is not divisible by four" once per hint, although every value is read, as the tests show.
