# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main at commit 55b4d7d, with
an empty HOME, on this session's 8-core machine. .ci/run writes each stage's wall time to
build/stage-times.txt and prints it. The two runs ran side by side, one held to two cores with
`taskset -c 0,1` and one to the other six with `taskset -c 2-7`. Both ended with 383 tests
passed, one listed miss and the sign-off verdict SIGNOFF OPEN.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(architecture, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages, and the Verilog and
datasheet writers take about a second. pytest runs on as many workers as there are cores.

| Stage                     | 6 cores (s) | 2 cores (s) | Budget, 2 cores (s) |
|---------------------------|-------------|-------------|---------------------|
| set-up                    | 52          | 51          | 300                 |
| netlists                  | 1           | 2           | 300, shared         |
| layout                    | 10          | 10          |                     |
| extraction                | 3           | 5           |                     |
| LEF                       | 0           | 1           |                     |
| characterisation          | 351         | 712         | 900                 |
| pytest                    | 93          | 154         | 180                 |
| sign-off                  | 56          | 118         | 1320                |
| whole run                 | 566         | 1054        | 3480                |

The whole run took 17.6 minutes on two cores, inside the 60 minutes that CI may take. The
sign-off holds the keeper benches of the three domino cells and the three faults of the brief,
which took 27 s of its 118 s on two cores.

## 3 Characterisation

usdyn/characterise.py runs one ngspice process per cell and corner and writes each run's time
to build/characterise/times.txt. The table below gives the times of the two-core run, where
nine processes shared two cores, so each time is several times that of a run alone, which
took 57 s for dnand2_kp_4 at tt in an earlier run. tap_1 and fill_1 need no simulation.

| Cell        | Table transients | Searches | tt (s) | ss (s) | ff (s) |
|-------------|------------------|----------|--------|--------|--------|
| dnand2_kp_4 | 119              | 38       | 323    | 330    | 210    |
| dnor2_kp_4  | 191              | 38       | 399    | 401    | 246    |
| dao22_kp_4  | 721              | 74       | 633    | 710    | 712    |

The three domino cells took 712 s of wall time on two cores, 1424 core-seconds. The rest of
the library adds the NTP twins, which share their keeper twins' functions and take about
170 and 240 core-seconds, and the three static cells with one arc each and no searches, about
80 core-seconds together. The projection for all 14 cells at three corners is about 1920
core-seconds, 16 minutes on two cores, over the 15 minutes budgeted. dao22_kp_4 takes about
60% of it: its CLK arc has seven side states and each data arc three, and every side state runs
all 36 points of its tables before the slowest is kept.
