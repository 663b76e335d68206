# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main at commit 4995162, with
an empty HOME, on this session's 8-core machine. .ci/run writes each stage's wall time to
build/stage-times.txt and prints it. One run used all 8 cores and one was held to two cores
with `taskset -c 0,1`. Both ended with 342 tests passed, one listed miss and the sign-off
verdict SIGNOFF OPEN.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(architecture, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages, and the Verilog and
datasheet writers take about a second. pytest runs on as many workers as there are cores.
The sign-off now holds the keeper benches of dnand2_kp_4 and its two faults, which took 48 s
and 18 s of its 68 s on two cores.

| Stage                     | 8 cores (s) | 2 cores (s) | Budget, 2 cores (s) |
|---------------------------|-------------|-------------|---------------------|
| set-up                    | 51          | 52          | 300                 |
| netlists                  | 2           | 2           | 300, shared         |
| layout                    | 6           | 6           |                     |
| extraction                | 2           | 3           |                     |
| LEF                       | 0           | 1           |                     |
| characterisation          | 62          | 100         | 900                 |
| pytest                    | 44          | 112         | 180                 |
| sign-off                  | 43          | 68          | 1320                |
| whole run                 | 210         | 345         | 3480                |

The whole run took 5.8 minutes on two cores, inside the 60 minutes that CI may take.

## 3 Characterisation

usdyn/characterise.py runs one ngspice process per cell and corner and writes each run's time
to build/characterise/times.txt. In the 8-core run above, dnand2_kp_4 took the times below.
Each run holds 119 table transients and 38 constraint searches of 8 transients each. tap_1 and
fill_1 need no simulation.

| Corner       | Time (s) |
|--------------|----------|
| tt_025C_1v80 | 61.3     |
| ss_100C_1v60 | 61.4     |
| ff_n40C_1v95 | 57.0     |

A table transient costs about 0.24 s and a search step about 0.1 s, from runs of the tables
alone (28 s) and of tables and searches together. The count per corner follows from each
cell's function: 36 points for every side state of every arc, 3 pin runs, one leakage run per
input state, and 18 searches per data input with 2 for CLK. The projection below scales those
costs for the cells not drawn yet. The NTP twins share their keeper twins' functions, the
static cells have one arc with both edges and no searches, and conb_1 has no arc.

| Cells                       | Table transients | Searches | Time a corner (s) |
|-----------------------------|------------------|----------|-------------------|
| dnand2_kp_4, dnand2_ntp_4   | 119 each         | 38 each  | 57 each           |
| dnor2_kp_4, dnor2_ntp_4     | 191 each         | 38 each  | 76 each           |
| dao22_kp_4                  | 721              | 74       | 232               |
| inv_4, inv_8, buf_16        | 39 each          | none     | 9 each            |
| total                       | 1458             | 226      | 525               |

All 14 cells at three corners come to about 1580 core-seconds, 13 minutes on two cores,
against the 15 minutes budgeted. dao22_kp_4 takes 44% of it, for its seven CLK side states
and three side states of each data input. The constraint searches take 34% of the whole.
