# usdyn keeper study

## 1 Scope

This study measures delay against static noise margin for the keeper strength s from 0.06 to
0.30 in steps of 0.02, for dnand2 and dnor2 with a feedback keeper and with noise-tolerant
precharge (NTP). It is the study of *usdyn architecture*, section 6. It repeats, after extraction
in SKY130, the sweep of *Comparison of Noise Tolerant Precharge (NTP) to Conventional Feedback
Keepers for Dynamic Logic* by Harris, Breed, Erler and Diaz, section 3 and Figure 6. The study
gates nothing. `make sweep` is not part of CI, and the sign-off does not read its table.

## 2 Method

`make sweep` runs usdyn.benches.sweep, which draws each of the 52 points from its cell's stick
diagram in a run folder of its own under build/sweep. It extracts each point with
`signoff extract`, and a point that fails extraction fails the run and is named.

- **Keeper points.** The keeper of dnand2_kp_4 and dnor2_kp_4 takes the W and L of the keeper
  rule at s, in the flavour of cell.toml. Every other device keeps the cell's size.
- **NTP points.** The NTP pfets of dnand2_ntp_4 and dnor2_ntp_4 take the same rule. The data nfets
  are trimmed on the extracted layout until each data pin's evaluating-state capacitance matches
  the keeper twin's extraction. The trim is the layout trim of `make ntp`, which starts from the
  untrimmed width and takes a proportional guess and then one secant step. The precharge follows
  the trimmed width.

Each point runs the snm bench at ff, 1.95 V and 125 C, and the characteriser at tt, 25 C and
1.8 V. The delay is the slowest data pin's rise to Y at the standard slew of 0.12 ns and the
standard load of 0.012 pF. The capacitance is the largest data pin's in the evaluating state.
The table below sets these conditions against the paper's.

| Item           | This study                                           | The paper                                       |
|----------------|------------------------------------------------------|-------------------------------------------------|
| process        | SKY130, extracted layouts                            | a 180 nm process at 1.8 V, in HSPICE            |
| noise margin   | snm bench at ff 1.95 V 125 C, the row's worst corner | at 1.8 V and 70 C                               |
| delay          | slowest data pin to Y, tt 25 C                       | input nearest the rail to the gate's output     |
| NTP data nfets | trimmed on the layout to the twin's capacitance      | 48(1 - s) lambda wide, equal by construction    |
| keeper width   | s x W_in, with L raised below the least W            | 48s lambda                                      |

## 3 Results

The run of `make sweep` at commit 84e219d took 23.2 minutes on this session's 8-core machine,
with six workers while a `make ntp` run shared the cores. It wrote reports/sweep.csv, which
holds each point's widths, margin, delay and capacitance, and reports/sweep.png, which draws
delay against margin as the paper's Figure 6 does. A second run, in a clean clone at 52b9da8
after its CI run, took 14.4 minutes with eight workers and wrote the same table and the same
PNG. The figures below and in sections 4 and 5 come from that table, and
`python -m usdyn.benches.sweep --summary` prints the comparisons again from it.

![Delay against noise margin](../reports/sweep.png)

The table below gives each point's margin in per cent of VDD and its delay in ps.

| s    | dnand2 keeper | dnand2 NTP   | dnor2 keeper | dnor2 NTP    |
|------|---------------|--------------|--------------|--------------|
| 0.06 | 27.78, 96.5   | 27.25, 96.2  | 26.57, 84.9  | 25.02, 88.5  |
| 0.08 | 28.60, 97.0   | 27.89, 94.8  | 27.35, 85.4  | 25.54, 86.8  |
| 0.10 | 29.44, 97.9   | 28.61, 94.1  | 28.15, 86.2  | 26.13, 85.8  |
| 0.12 | 30.07, 98.5   | 29.21, 93.7  | 28.73, 86.9  | 26.58, 85.3  |
| 0.14 | 30.83, 99.5   | 29.90, 94.3  | 29.44, 87.8  | 27.26, 86.0  |
| 0.16 | 31.50, 100.5  | 30.51, 94.9  | 30.08, 88.7  | 27.86, 86.8  |
| 0.18 | 32.12, 101.6  | 31.08, 95.6  | 30.65, 89.7  | 28.40, 87.6  |
| 0.20 | 32.68, 102.7  | 31.57, 96.2  | 31.18, 90.7  | 28.90, 88.5  |
| 0.22 | 33.20, 103.8  | 32.06, 96.8  | 31.67, 91.6  | 29.40, 89.5  |
| 0.24 | 33.69, 104.9  | 32.51, 97.5  | 32.12, 92.6  | 29.85, 90.3  |
| 0.26 | 34.16, 105.9  | 32.96, 98.3  | 32.55, 93.5  | 30.28, 91.3  |
| 0.28 | 34.56, 107.0  | 33.33, 99.0  | 32.96, 94.5  | 30.69, 92.3  |
| 0.30 | 35.06, 108.2  | 33.80, 99.8  | 33.39, 95.5  | 31.14, 93.3  |

Margin grows with s in every curve. The keeper curves also slow steadily with s. Each NTP curve
is fastest at s = 0.12. Below that s its pfets keep the least width and gain length, so the trim
narrows the data nfets, from 2.88 to 2.66 um in dnand2_ntp_4 and from 2.66 to 2.41 um in
dnor2_ntp_4. The evaluating capacitance of every NTP point lies within 0.07 fF of its twin's.

## 4 Against the paper

Every point meets the 25% margin at which the paper compares the styles, down to s = 0.06. The
comparison below is therefore made at each whole per cent of margin that both curves of a
function reach. The curves do not cross in that range.

| Function | Margins (%) | NTP delay against the keeper's | The paper, at 25%                |
|----------|-------------|--------------------------------|----------------------------------|
| dnand2   | 28 to 33    | 2.0 to 4.8% faster             | 5 to 9% slower than the keeper   |
| dnor2    | 27 to 31    | 0.7 to 2.9% slower             | 21 to 49% slower than the keeper |

For NOR the trend agrees with the paper in sign and grows with the margin, but the gap is at
most 2.9%, against the paper's 21% and more. For NAND the study departs from the paper, since
NTP is the faster style at every margin that both curves reach. The study did not isolate the
cause. The differences of method in section 2 are where it may lie, with three in particular.

- The NTP data nfets here are trimmed to the twin's capacitance on the layout, not sized as
  (1 - s) of the input width.
- The keeper cells load X with the feedback inverter's gates as well as the keeper's drain.
- The paper traces NOR's large gap to series pfets that must grow to reach the margin. Here the
  margin is met at the least width, so the series pair never grows over the compared range.

## 5 Keeper choice against the sweep

Each cell.toml chose its s as the least s that met every row on schematics, plus one step. The
sweep judges the snm row alone, at ff 125 C, on extracted layouts. The table below sets the
least swept s whose margin meets 25%, plus one step, against each choice.

| Cell         | Chosen s | Least s at 25% in the sweep | Plus one step | Agrees |
|--------------|----------|-----------------------------|---------------|--------|
| dnand2_kp_4  | 0.08     | 0.06                        | 0.08          | yes    |
| dnor2_kp_4   | 0.08     | 0.06                        | 0.08          | yes    |
| dnand2_ntp_4 | 0.08     | 0.06                        | 0.08          | yes    |
| dnor2_ntp_4  | 0.12     | 0.06                        | 0.08          | no     |

dnor2_ntp_4's choice came from `make ntp`, where its margin on schematics read 24.0% at s =
0.06, 24.6% at 0.08 and 25.2% at 0.10 (*usdyn design*, section 3.1). On the extracted layout,
with the data nfets trimmed there, the margin at 0.06 reads 25.02%, 0.02 points above the limit.
The one-step rule would then give 0.08. The cell keeps 0.12, since the choice rule is defined on
schematics, where every row is judged at every corner.
