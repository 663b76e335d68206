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

## 2 Statements

Each line holds one statement, and `#` starts a comment. The statements are listed below.

| Statement                          | Meaning                                                          |
|------------------------------------|------------------------------------------------------------------|
| `cell NAME`                        | the cell, which must match cell.toml                             |
| `sites N`                          | the width in sites                                               |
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

The compiler refuses a strip whose fingers differ in width, a node beside a gate that is
neither its drain nor its source, a split net with a contact, and a device whose finger count
differs from cell.toml. Gates extend past the diffusion by the poly end cap only, so a
`poly` path on the gate's column carries a gate to its contact.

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
