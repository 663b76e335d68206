# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main, with an empty HOME, on
this session's 8-core machine. .ci/run writes each stage's wall time to
build/stage-times.txt and prints it. The run at commit f7b7ca2 was held to two cores with
`taskset -c 0,1` and ran alone. The six-core column comes from the run at commit 55b4d7d on
cores 2 to 7, before the characteriser kept only the slowest side state of each arc. Both
ended with the sign-off verdict SIGNOFF OPEN, and the two-core run with 387 tests passed and
one listed miss.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(architecture, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages, and the Verilog and
datasheet writers take about a second. pytest runs on as many workers as there are cores.

| Stage                     | 6 cores, 55b4d7d (s) | 2 cores, f7b7ca2 (s) | Budget, 2 cores (s) |
|---------------------------|----------------------|----------------------|---------------------|
| set-up                    | 52                   | 44                   | 300                 |
| netlists                  | 1                    | 2                    | 300, shared         |
| layout                    | 10                   | 12                   |                     |
| extraction                | 3                    | 6                    |                     |
| LEF                       | 0                    | 0                    |                     |
| characterisation          | 351                  | 474                  | 900                 |
| pytest                    | 93                   | 145                  | 180                 |
| sign-off                  | 56                   | 120                  | 1320                |
| whole run                 | 566                  | 804                  | 3480                |

The whole run took 13.4 minutes on two cores, inside the 60 minutes that CI may take. The
sign-off holds the keeper benches of the three domino cells and the three faults of the brief,
which took 28 s of its 120 s on two cores.

## 3 Characterisation

usdyn/characterise.py runs one ngspice process per cell and corner and writes each run's time
to build/characterise/times.txt. An arc with more than one side state is first probed at the
two far corners of its table, and only its slowest side state is tabulated. The table below
gives the times of the two-core run, where nine processes shared two cores, so each time is
several times that of a run alone, which took 57 s for dnand2_kp_4 at tt in an earlier run.
tap_1 and the fill cells need no simulation.

| Cell        | Table transients | Searches | tt (s) | ss (s) | ff (s) |
|-------------|------------------|----------|--------|--------|--------|
| dnand2_kp_4 | 119              | 38       | 225    | 228    | 287    |
| dnor2_kp_4  | 119 to 155       | 38       | 336    | 368    | 173    |
| dao22_kp_4  | 253              | 74       | 455    | 474    | 387    |

The three domino cells took 474 s of wall time on two cores, about 950 core-seconds. The rest
of the library adds the NTP twins, which share their keeper twins' functions and take about
170 and 200 core-seconds, and the three static cells with one arc each and no searches, about
80 core-seconds together. The projection for all 14 cells at three corners is about 1400
core-seconds, 11.7 minutes on two cores, inside the 15 minutes budgeted. dao22_kp_4 takes
the largest share, for its four data inputs with 18 constraint searches each.
