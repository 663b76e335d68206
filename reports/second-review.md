# Second review: precharge timing and charge-sharing levels of dnand2_kp_4

## 1 Scope

This report answers two review cases against the plan with simulations of dnand2_kp_4 as drawn
at commit 083dc69, where its keeper is a pfet_01v8 of W 0.42 um and L 0.225 um (s = 0.08). Case 1
concerns the time from CLK falling to Y falling, which the Liberty bounds only through CLK's
minimum low width (the plan, *usdyn architecture*, section 4). Case 2 concerns the level Y
reaches when charge sharing leaves the dynamic node just above the output inverter's switching
point, which the share bench passes at a margin of 0 mV or more (the plan, *usdyn
architecture*, section 5).

Both decks take the extracted netlist build/extracted/dnand2_kp_4.spice, written by
`signoff extract signoff/usdyn.toml` from the layout of commit 083dc69. Running
`signoff extract signoff/usdyn.toml dnand2_kp_4 --to build/review2/extract_check` again gave
the same file byte for byte. The netlist holds 15 transistors, 52 coupling capacitors and no
wire resistance, and its keeper X6 is W 0.42 um and L 0.225 um. It names the dynamic node x,
which the decks reach as xcell.x. The models are the kit's sky130.lib.spice sections, and the
simulator is ngspice-45.

## 2 Decks and runs

Each deck is one ngspice process with one thread, run from the repository root on cores 2 to
7. It loads each corner in turn from reports/second-review/corners.lib and prints every figure
as a name = value line. A failed measure prints 'failed', and the deck then ends with exit
status 1. The table below gives each run, whose output went to the file log in its run folder.

| Deck                                  | Command, from the repository root                                  | Run folder                 | Wall time |
|---------------------------------------|--------------------------------------------------------------------|----------------------------|-----------|
| reports/second-review/precharge.sp    | `taskset -c 2-7 ngspice -b reports/second-review/precharge.sp`     | build/review2/precharge    | 25 s      |
| reports/second-review/share_levels.sp | `taskset -c 2-7 ngspice -b reports/second-review/share_levels.sp`  | build/review2/share_levels | 73 s      |

The corners below are the sections of corners.lib.

| Corner | Model section | Temperature | VDD    |
|--------|---------------|-------------|--------|
| tt     | tt            | 25 C        | 1.80 V |
| ss     | ss            | 100 C       | 1.60 V |
| ff     | ff            | 125 C       | 1.95 V |

Both runs took every measure (36 of 36 and 15 of 15), wrote no error or warning line and
exited with status 0. precharge.sp ran unchanged. share_levels.sp needed no change to run, but
the second probe below showed that a failed x_y25 measure left an empty x_y25_above_vsw_mv
line. The deck now prints that line only when both x_y25 and Vsw were measured, and the
figures of section 4 come from the changed deck.

Each probe ran a copy of a deck at tt only, in a run folder of its own, with one Y level set to
twice VDD, which Y never reaches. The table below gives both.

| Copy of         | Level moved        | Run folder                         | Measures taken | Exit status |
|-----------------|--------------------|------------------------------------|----------------|-------------|
| precharge.sp    | Y level of clk_y10 | build/review2/failed_measure       | 15 of 18       | 1           |
| share_levels.sp | Y level of x_y25   | build/review2/failed_measure_share | 4 of 5         | 1           |

Each copy printed 'failed' for the moved measure in every run of it and ended with its
FAILED verdict.

## 3 Case 1, CLK falling to Y falling

### 3.1 Bench

precharge.sp holds A and B at VDD. CLK is low until 0.2 ns, rises over 100 ps, stays high for
1.5 ns and falls over 100 ps, so the cell evaluates and then precharges. Y carries an added
load of 5, 10 or 20 fF. Every run shows Y at VDD when CLK starts to fall, so each falling edge
follows an evaluation. With 0.5 ns of CLK low between 50% points and a 100 ps ramp, the next
CLK rise would start 450 ps after the falling edge's 50% point and cross 50% at 500 ps. The
bench keeps CLK low and reads Y at those two times.

### 3.2 Results

The table below gives the delay from CLK falling through 50% to Y falling through 50% and to
10% of VDD, from precharge.sp at each corner and load.

| Corner | Load  | CLK to Y 50% | CLK to Y 10% |
|--------|-------|--------------|--------------|
| tt     | 5 fF  | 196 ps       | 225 ps       |
| tt     | 10 fF | 211 ps       | 251 ps       |
| tt     | 20 fF | 238 ps       | 299 ps       |
| ss     | 5 fF  | 271 ps       | 317 ps       |
| ss     | 10 fF | 295 ps       | 357 ps       |
| ss     | 20 fF | 335 ps       | 432 ps       |

The next table gives Y as a share of VDD at the start of the next CLK rise and at its 50%
point, from the same runs.

| Corner | Load  | Y at 450 ps | Y at 500 ps |
|--------|-------|-------------|-------------|
| tt     | 5 fF  | 0.002%      | 0.001%      |
| tt     | 10 fF | 0.002%      | 0.001%      |
| tt     | 20 fF | 0.025%      | 0.004%      |
| ss     | 5 fF  | 0.033%      | 0.011%      |
| ss     | 10 fF | 0.28%       | 0.046%      |
| ss     | 20 fF | 6.7%        | 2.0%        |

### 3.3 Finding

The case does not hold at the loads and corners run. Every CLK to Y 50% delay in section 3.2
is well under the 0.6 ns the case assumes, and Y reaches 10% of VDD in every run before the
next CLK rise would start at 450 ps. So 0.5 ns of CLK low covers the precharge of Y at these
loads. The closest point is ss with 20 fF, where Y reaches 10% of VDD 18 ps before that rise
starts.

The plan bounds this edge through CLK's minimum low width in the Liberty (the plan, *usdyn
architecture*, section 4). The ss 100 C Liberty of commit 083dc69, library
usdyn__ss_100C_1v60, gives dnand2_kp_4 a minimum CLK low width of 1.206 ns, found at its
largest load of 0.12 pF with CLK slews of 0.12 ns. These runs stop at 20 fF and do not check
that figure.

## 4 Case 2, Y level near the switching point

### 4.1 Bench

share_levels.sp holds CLK at VDD and A = B = 0, and a voltage source forces the dynamic node.
The DC run sweeps X from 0 to VDD in 1 mV steps. Vsw is the X at which Y = X. The transient run
drives X from VDD down to Vsw + 10 mV over 100 ps, holds it for 300 ps and returns over 100 ps,
with 5 fF added on Y. The forced X ignores the keeper's restoring pull, so X stays at Vsw +
10 mV for the whole hold, longer than a keeper-restored node would.

### 4.2 Results

The table below gives the DC levels from share_levels.sp at each corner. Y = 25% of VDD is
read on the falling side of the transfer, above Vsw.

| Corner | Vsw     | X at Y = 25% of VDD | Same, above Vsw | Y at Vsw + 10 mV | Same, of VDD |
|--------|---------|---------------------|-----------------|------------------|--------------|
| tt     | 916 mV  | 961 mV              | 45 mV           | 810 mV           | 45.0%        |
| ff     | 1068 mV | 1159 mV             | 91 mV           | 1001 mV          | 51.3%        |
| ss     | 862 mV  | 897 mV              | 34 mV           | 723 mV           | 45.2%        |

The next table gives the peak of Y in the transient run at each corner. The lowest X in each
run is Vsw + 10 mV, as intended.

| Corner | Lowest X | Y peak  | Y peak, of VDD |
|--------|----------|---------|----------------|
| tt     | 926 mV   | 698 mV  | 38.8%          |
| ff     | 1078 mV  | 993 mV  | 50.9%          |
| ss     | 872 mV   | 413 mV  | 25.8%          |

### 4.3 Finding

The case holds at every corner run. With X held 10 mV above Vsw, the DC level of Y is close to
the half of VDD the case names, and in the transient run Y peaks above 25% of VDD at each
corner, narrowly so at ss. A share margin of 0 mV therefore admits Y levels above 25% of VDD.
In DC, Y stays at or below 25% of VDD only while X stays above Vsw by the margin in the fourth
column of the first table in section 4.2. The share bench of commit 083dc69 also exits
non-zero when Y peaks above 25% of VDD at light load, so the margin alone no longer passes it.

## 5 Not run

The following were not simulated.

- Loads above 20 fF, among them the 0.12 pF of the Liberty's pulse widths, CLK ramps other
  than 100 ps, and ss -40 C for case 1.
- A following CLK rise and a next-stage cell. dao22_kp_4 is drawn at commit 083dc69, but
  neither deck includes it, so no run shows a false discharge in a next stage.
- The share bench's own vector with the keeper active, so the transient of case 2 gives the Y
  peak for the stated X waveform, not the cell's own charge-sharing waveform.
- Any corner at -40 C for case 2, and the Y level that the next carry gate tolerates, which the
  case states and no run here measures.
- Either case on dnor2_kp_4 or dao22_kp_4.
