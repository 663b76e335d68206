# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main at commit ffe55b0, with
an empty HOME, on this session's 8-core machine. .ci/run writes each stage's wall time to
build/stage-times.txt and prints it. One run used all 8 cores and one was held to two cores
with `taskset -c 0,1`. Both ended with 240 tests passed and the sign-off verdict SIGNOFF OPEN.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(architecture, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages, and the Verilog and
datasheet writers take under a second.

| Stage                     | 8 cores (s) | 2 cores (s) | Budget, 2 cores (s) |
|---------------------------|-------------|-------------|---------------------|
| set-up                    | 39          | 42          | 300                 |
| netlists                  | 1           | 1           | 300, shared         |
| layout                    | 4           | 5           |                     |
| extraction                | 1           | 3           |                     |
| LEF                       | 1           | 0           |                     |
| characterisation          | 29          | 47          | 900                 |
| pytest                    | 73          | 81          | 180                 |
| sign-off                  | 9           | 16          | 1320                |
| whole run                 | 158         | 195         | 3480                |

The whole run took 3.3 minutes on two cores, inside the 60 minutes that CI may take.

## 3 Characterisation

usdyn/characterise.py runs one ngspice process per cell and corner and writes each run's time
to build/characterise/times.txt. In the 8-core run above, dnand2_kp_4 took the times below,
119 transients each. tap_1 and fill_1 need no simulation.

| Corner       | Transients | Time (s) |
|--------------|------------|----------|
| tt_025C_1v80 | 119        | 27.5     |
| ss_100C_1v60 | 119        | 28.9     |
| ff_n40C_1v95 | 119        | 29.1     |

A transient costs about 0.24 s. The count per corner follows from each cell's function: 36
points for every side state of every arc, 3 pin runs and one leakage run per input state. The
projection below scales dnand2_kp_4's time by that count for the cells not drawn yet. The
NTP twins share their keeper twins' functions, the static cells have one arc with both edges,
and conb_1 has no arc.

| Cells                       | Transients a corner | Time a corner (s) |
|-----------------------------|---------------------|-------------------|
| dnand2_kp_4, dnand2_ntp_4   | 119 each            | 28 each           |
| dnor2_kp_4, dnor2_ntp_4     | 191 each            | 45 each           |
| dao22_kp_4                  | 721                 | 173               |
| inv_4, inv_8, buf_16        | 39 each             | 9 each            |
| total                       | 1458                | 350               |

All 14 cells at three corners come to about 1050 core-seconds, 8.8 minutes on two cores,
against the 15 minutes budgeted. dao22_kp_4 takes half of it, for its seven CLK side states
and three side states of each data input.
