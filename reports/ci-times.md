# CI stage times

## 1 Runs

Each figure below comes from `bash .ci/run` on a fresh clone of main at commit 2376be5, with
an empty HOME, on this session's 8-core machine. .ci/run writes each stage's wall time to
build/stage-times.txt and prints it. One run used all 8 cores and one was held to two cores
with `taskset -c 0,1`. Both ended with 121 tests passed and the sign-off verdict SIGNOFF OPEN.

## 2 Stage times

The table below gives each stage's wall time in seconds against the plan's two-core budget
(architecture, section 8). Set-up builds both venvs from the registry. The budget of
netlists, layout, extraction and LEF is shared by those four stages.

| Stage                     | 8 cores (s) | 2 cores (s) | Budget, 2 cores (s) |
|---------------------------|-------------|-------------|---------------------|
| set-up                    | 47          | 45          | 300                 |
| netlists                  | 1           | 1           | 300, shared         |
| layout                    | 6           | 5           |                     |
| extraction                | 1           | 2           |                     |
| LEF                       | 0           | 0           |                     |
| pytest                    | 34          | 31          | 180                 |
| sign-off                  | 8           | 12          | 1320                |
| whole run                 | 97          | 96          | 3480                |

The whole run took 1.6 minutes on two cores, inside the 60 minutes that CI may take. The
sign-off covers three drawn cells and no characterisation or spec bench yet, so it says little
of the 22 minutes budgeted for the full library.
