# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main, with an empty HOME, on
an eight-core machine. .ci/run writes each stage's wall time to build/stage-times.txt and
prints it. The runs at commits baeebfe, 083dc69, 6437584, 8aed690 and bdfedb7 were held to two
cores with `taskset -c 0,1`, the first four with other work on the remaining cores and the last
on an otherwise idle machine. The six-core column comes
from the run at commit 55b4d7d on cores 2 to 7, before the static cells were drawn and before
the characteriser kept only the slowest side state of each arc. Every run ended with the
sign-off verdict SIGNOFF OPEN. The run at baeebfe passed 393 tests with one listed miss, and
the run at 083dc69, the first with the carry4 block, passed 420 tests with one listed miss.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(*usdyn design*, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages, and the Verilog and
datasheet writers take about a second. The block budget also holds the block's timing, which
is not built yet. pytest runs on as many workers as there are cores.

| Stage            | 6 cores, 55b4d7d (s) | 2 cores, baeebfe (s) | 2 cores, 083dc69 (s) | 2 cores, 6437584 (s) | 2 cores, 8aed690 (s) | 8 cores, 767c1ce (s) | 8 cores, c9df75e (s) | 2 cores, bdfedb7 (s) | Budget, 2 cores (s) |
|------------------|----------------------|----------------------|----------------------|----------------------|----------------------|----------------------|----------------------|----------------------|---------------------|
| set-up           | 52                   | 53                   | 47                   | 50                   | 43                   | 42                   | 70                   | 72                   | 300                 |
| netlists         | 1                    | 1                    | 2                    | 2                    | 1                    | 1                    | 1                    | 3                    | 300, shared         |
| layout           | 10                   | 22                   | 22                   | 12                   | 12                   | 14                   | 17                   | 17                   |                     |
| extraction       | 3                    | 7                    | 7                    | 7                    | 6                    | 3                    | 4                    | 10                   |                     |
| LEF              | 0                    | 0                    | 0                    | 0                    | 1                    | 0                    | 1                    | 0                    |                     |
| characterisation | 351                  | 601                  | 582                  | 754                  | 975                  | 318                  | 571                  | 2135                 | 900                 |
| block flow       | none                 | none                 | 48                   | 45                   | 45                   | 44                   | 62                   | 71                   | 480                 |
| pytest           | 93                   | 140                  | 144                  | 142                  | 214                  | 160                  | 223                  | 441                  | 180                 |
| sign-off         | 56                   | 138                  | 117                  | 202                  | 229                  | 126                  | 203                  | 685                  | 1320                |
| whole run        | 566                  | 964                  | 971                  | 1215                 | 1527                 | 708                  | 1153                 | 3436                 | 3480                |

The whole run at 083dc69 took 16.2 minutes on two cores, inside the 60 minutes that CI may
take. Its sign-off holds the routed check of carry4, which took 19 s of the 117 s, the keeper
benches of the three domino cells and the three faults of the brief. The run at 6437584 took
20.3 minutes and passed 641 tests with two listed misses. Its Liberty adds the hold of rising
data and the load axis of the rising setup, which raised characterisation from 582 to 754 s,
and its share bench runs each vector at a fast and a slow edge, which raised the sign-off from
117 to 202 s.

The run at 8aed690, the first with the NTP twins, took 25.5 minutes and passed 794 tests with two
listed misses. The twins raised characterisation from 754 to 975 s, 75 s over its budget, and
pytest from 142 to 214 s, 34 s over its budget, where the kit comparison's tests and the NTP
capacitance cross-check each hold a worker for about two minutes and one minute. The whole run
stays inside the 58 minutes of the budget and the 60 minutes that CI may take.

The run at 767c1ce, the first with the domino cells of the denser layouts, ran on all eight cores
and took 11.8 minutes. It passed 807 tests with four listed misses, and its sign-off gave SIGNOFF
OPEN with the lock not applicable, since a clone has no ../shared. No two-core run was made of
this commit.

The run at c9df75e is the first with the skewed corners sf_125C_1v95 and fs_125C_1v60 in the
specification and with every side state in the Liberty. On eight cores it took 19.2 minutes
and passed 893 tests with four listed misses. The same tree with two tests renamed, at
bdfedb7, took 57.3 minutes on two cores, inside the 60 minutes that CI may take by 2.7
minutes and over the plan's 58-minute budget. Its characterisation took 2135 s against 900 s,
its pytest 441 s against 180 s and its sign-off 685 s, where the benches now also run at the
two skewed corners. Four of its tests failed, since they compared the keeper study's noise
margin at ff 125 C with the sign-off's figure, which the specification now takes at
sf_125C_1v95, and they now run the drawn cell at the study's own corner instead.

## 3 Characterisation

usdyn/liberty/characterise.py runs one ngspice process per cell and corner and writes each run's time
to build/characterise/times.txt. Up to 8aed690 an arc with more than one side state was first
probed at the two far corners of its table, and only its slowest side state was tabulated. The
table below gives the times of the two-core run at baeebfe, where 21 processes shared two
cores, so each time is several times that of a run alone, which took 57 s for dnand2_kp_4 at tt
in an earlier run.
tap_1 and the fill cells need no simulation.

| Cell        | Table transients | Searches | tt (s) | ss (s) | ff (s) |
|-------------|------------------|----------|--------|--------|--------|
| dnand2_kp_4 | 119              | 38       | 272    | 260    | 218    |
| dnor2_kp_4  | 119 to 155       | 38       | 300    | 360    | 244    |
| dao22_kp_4  | 253              | 74       | 554    | 463    | 396    |
| inv_4       | 39               | none     | 61     | 49     | 54     |
| inv_8       | 39               | none     | 74     | 55     | 67     |
| buf_16      | 39               | none     | 115    | 60     | 107    |
| conb_1      | 1                | none     | 37     | 13     | 35     |

The eleven cells drawn so far took 601 s of wall time on two cores at baeebfe, about 1200
core-seconds. The first release holds 13 cells, and the rest of it is the two NTP twins, which
share their keeper twins' functions and take about 170 and 200 core-seconds alone. The
projection for all 13 cells at three corners is about 1570 core-seconds, 13 minutes on two
cores, inside the 15 minutes budgeted. dao22_kp_4 takes the largest share, for its four data inputs with 18 constraint
searches each.

At 8aed690 the 13 cells took 975 s of wall time on two cores, 16.3 minutes, against the
projection of 13 minutes above, since the hold searches and the load axis of 6437584 came after
it. The table below gives that run's times from build/characterise/times.txt, each domino cell
with its table process and its constraint process, the 24 processes sharing two cores.

| Cell         | Table transients | Searches | tt (s)        | ss (s)        | ff (s)        |
|--------------|------------------|----------|---------------|---------------|---------------|
| dnand2_kp_4  | 122              | 92       | 134 and 212   | 129 and 214   | 110 and 222   |
| dnor2_kp_4   | 124 to 160       | 92       | 171 and 202   | 212 and 222   | 126 and 202   |
| dao22_kp_4   | 272              | 182      | 388 and 514   | 317 and 544   | 212 and 505   |
| dnand2_ntp_4 | 122              | 92       | 133 and 199   | 121 and 200   | 106 and 209   |
| dnor2_ntp_4  | 160              | 92       | 200 and 196   | 193 and 203   | 124 and 203   |
| inv_4        | 39               | none     | 46            | 38            | 35            |
| inv_8        | 39               | none     | 52            | 56            | 46            |
| buf_16       | 39               | none     | 74            | 78            | 79            |
| conb_1       | 1                | none     | 27            | 29            | 37            |

Every side state and the pulse widths at each CLK slew raised the work of c9df75e to 4261
core-seconds in the two-core run at bdfedb7, 1661 of them in tables and 2600 in searches. The
table below gives that run's times, each domino cell with its table process and its constraint
process, the 27 processes sharing two cores.

| Cell         | Table transients | Searches | tt (s)         | ss (s)         | ff (s)         |
|--------------|------------------|----------|----------------|----------------|----------------|
| dnand2_kp_4  | 122              | 96       | 41 and 102     | 39 and 90      | 48 and 100     |
| dnor2_kp_4   | 196              | 96       | 58 and 100     | 73 and 104     | 69 and 103     |
| dao22_kp_4   | 740              | 186      | 268 and 459    | 263 and 510    | 268 and 438    |
| dnand2_ntp_4 | 122              | 96       | 36 and 87      | 36 and 87      | 47 and 100     |
| dnor2_ntp_4  | 196              | 96       | 62 and 115     | 61 and 109     | 64 and 98      |
| inv_4        | 39               | none     | 16             | 15             | 19             |
| inv_8        | 39               | none     | 19             | 20             | 20             |
| buf_16       | 39               | none     | 26             | 30             | 34             |
| conb_1       | 1                | none     | 11             | 10             | 10             |

dao22_kp_4's searches take a third of the whole. Its rising setups, 108 of its 186 searches,
are set by the last of the three side states at 78 to 92 of them a corner, so each first
bisects the first state, then tries the other two and bisects the last again.

## 4 Block flow

`make block` runs OpenROAD-flow-scripts on block/carry4, from the netlist as written to the
merged GDS. It took 48 s against its 8-minute budget both alone on two cores
(`taskset -c 0,1 make block`, with the platform and layout already built) and within the
two-core run at 083dc69. The budget also holds the block's timing at three corners, which is
not built yet.

## 5 Constraint searches

The design review's R13 asks for every constraint to be found from one deck of staggered
copies of the cell, one copy per trial offset, in place of a serial bisection. A probe on
dnand2_kp_4 at tt timed both forms with reports/staggered-copies/decks.py, each deck run alone
on one core of this session's machine, three times, while other work ran on other cores. The
table below gives the lesser time of the last two runs of each deck.

| Deck                      | Copies | Transients | Time (s) |
|---------------------------|--------|------------|----------|
| one transient             | 1      | 1          | 6.54     |
| four transients           | 1      | 4          | 8.31     |
| one transient             | 16     | 1          | 9.83     |
| four transients           | 16     | 4          | 18.27    |

A transient of one copy thus takes 0.59 s and one of 16 copies 2.80 s. Eight bisection steps
resolve a bracket to 1/256 in 4.7 s, and two passes of 16 staggered copies reach the same
resolution in 5.6 s, before the copies' own set-up. The characteriser therefore keeps its
serial bisection and runs each domino cell's searches as an ngspice process of their own,
beside the process of its tables, so that the two share the cores.
