# carry4, the domino carry block

## 1 Function

carry4 is a 4-bit domino carry chain built from usdyn cells alone, so that a placed and routed
block holds every cell of the library. Each bit has a generate term g = CLK&a&b from a dnand2
and a propagate term p = CLK&(a|b) from a dnor2, the keeper cells on bits 0 and 2 and their
NTP twins on bits 1 and 3. Each carry is a dao22_kp_4
with conb_1's HI on A2, so c(i+1) = CLK&(g(i) | p(i)&c(i)). The carry-in c0 enters at the
first bit, and the block's output c[i] is the carry out of bit i.

While CLK is low every carry precharges low. The inputs a, b and c0 must settle while CLK is
low and may only rise while CLK is high, as every domino input must. The carries then ripple
from bit 0 to bit 3 while CLK is high.

## 2 Netlist

block/carry4/carry4.v is a structural netlist of usdyn cells, kept as written by the
flow. The table below gives its cells. tap_1 and the fill cells are placed by the flow.

| Cell         | Count | Use                                                   |
|--------------|-------|-------------------------------------------------------|
| buf_16       | 1     | drives CLK to the twelve domino gates                 |
| conb_1       | 1     | HI on A2 of each carry gate, LO unused                |
| inv_4        | 18    | a pair on each of the nine data inputs                |
| dnand2_kp_4  | 2     | generate of bits 0 and 2                              |
| dnor2_kp_4   | 2     | propagate of bits 0 and 2                             |
| dnand2_ntp_4 | 2     | generate of bits 1 and 3                              |
| dnor2_ntp_4  | 2     | propagate of bits 1 and 3                             |
| dao22_kp_4   | 4     | carry                                                 |
| inv_8        | 8     | a pair on each of the four carry outputs              |

## 3 Platform

`make platform` writes build/platform/usdyn for OpenROAD-flow-scripts from tech/template.toml,
the committed LEF and Liberty, and the kit's files under PDK_ROOT. Nothing is copied into
FLOW_HOME. The table below gives the files it writes.

| File              | Contents                                                                    |
|-------------------|-----------------------------------------------------------------------------|
| usdyn.tlef        | the kit's sky130_fd_sc_hd__nom.tlef with SITE usdyn_site before its layers  |
| usdyn_merged.lef  | the MACRO of every cell of signoff/usdyn.toml's list, from lef/             |
| make_tracks.tcl   | li1 tracks of the template, and the kit's tracks.info above li1             |
| pdn.tcl           | met1 rails that follow the rows at the rails' width, and met4 stripes       |
| tapcell.tcl       | tap_1 on the template's tap pitch                                           |
| fastroute.tcl     | routing layers met1 to met5, clock from met3                                |
| setRC.tcl         | wire RC of met2 and met5 from the technology LEF                            |
| config.mk         | cells, Liberty at tt, GDS of make layout, tie and fill cells, kit KLayout   |

tapcell staggers alternate rows by its -distance, so the platform gives it half the
template's tap pitch. In the run of section 5 the core is 41.86 um wide, so each inner row holds
one tap, at 17.02 or 32.2 um from the die's edge in turn, and each shares its wells with the
neighbouring rows, whose taps stand 14.72 um along. The rows at the core's top and bottom edges
hold two taps 14.72 um apart. DONT_USE_CELLS names every cell but the static inverters and
buffer, since a domino gate must not be inserted where its input would fall during evaluation.

## 4 Flow settings

block/carry4/config.mk gives the netlist to the flow through SYNTH_NETLIST_FILES, so Yosys
does not resynthesise it. The core is sized for 40% utilisation with a 2 um margin, and
OR_SEED = 1 fixes the detailed router's seed. keep.tcl marks every instance and signal net
dont_touch before the floorplan's repair, and supply.tcl lifts the instances' mark only while
the power grid joins their supply pins. Port buffering, timing-driven placement, the tie
fanout repair and every repair_timing step are off.

The SDC times CLK as a data input of a virtual clock of 5 ns. With CLK as a clock on its
port, OpenROAD's clock-tree step follows the clock through the combinational domino arcs to
the block's outputs and stops on a segmentation fault, and the block has no register for a
clock tree to balance. The block's own timing, with the pulse widths at every domino CLK pin,
belongs to a later step and is not run here.

## 5 Results

The figures below come from `make block` with the cells of the denser layouts (*usdyn design*,
section 2) and the NTP twins on bits 1 and 3, on this session's machine, and from
`signoff run signoff/usdyn.toml`, whose routed check passed DRC in Magic and KLayout and matched
350 devices in LVS.

| Figure                         | Value                      |
|--------------------------------|----------------------------|
| die                            | 46.38 x 46.38 um, 2151 um2 |
| core                           | 1594 um2 in 7 rows         |
| logic and tap cells            | 741 um2, 46% of the core   |
| instances                      | 151                        |
| logic instances                | 40, the netlist's own      |
| tap_1                          | 9                          |
| fill_1, fill_2, fill_4         | 13, 14, 75                 |
| signal wire                    | 468 um                     |
| flow time, 2 cores             | 45 s                       |

The die, core and instance figures are those of the flow's 2_1_floorplan and 6_report logs, the
signal wire the detailed router's, and the cell counts were read from 6_final.odb in OpenROAD
after the run. The flow time is that of the two-core CI run at 8aed690 (*CI stage times*,
section 2).
