# Listed misses

## 1 Scope

This page lists the test cases that fail and stay in, and the weaknesses that runs and probes
found, each with the run that showed it. A failing case is marked in pytest as an expected
failure with strict = True, so CI stays green while it fails and turns red when it starts to
pass, which is when its mark and its row here go.

## 2 Failing test cases

The table below gives each case that fails today.

| Test                                                            | What fails                                                                                                           |
|-----------------------------------------------------------------|----------------------------------------------------------------------------------------------------------------------|
| tests/test_share.py::test_bench_drop_against_ideal_sharing      | Ideal charge sharing between X and the stack node predicts a 501 mV drop at tt, and the share bench with the keeper on gives 198 mV in its worst case, A with a 10 ps edge. The keeper refills X while in_a conducts, the stack node starts near -0.36 V and ends below X by in_a's threshold. The keeper-off run of the same test file meets a charge balance within 4.4% (327 against 313 mV). |
| tests/test_capacitance.py::test_pin_acts_as_its_liberty_capacitance[delay] | A kit inv_2 driving dnand2_kp_4's A in its evaluating state has the delay of a plain 3.7 fF load, not the Liberty's 5.79 fF, because X falls and draws its Miller charge mostly after the driver's 50% point. In ngspice the delay moves 2.7 ps between the held and the evaluating state (76.95 against 79.62 ps). The inverter-delay cross-check against OpenSTA passes only because ngspice runs 9.4 ps slower than the kit's Liberty into a plain 5.79 fF, so OpenSTA's hold timing of a driver into a domino pin is about 10 ps optimistic at a 0.12 ns slew. The transition agrees without that offset. |
| tests/test_cin.py::test_pin_acts_as_its_liberty_capacitance[delay], for dnand2_ntp_4 and dnor2_ntp_4 | The same holds for the NTP cells. In the tt run of tests/test_cin.py a kit inv_2 took 82.7 ps into dnand2_ntp_4's A and 82.3 ps into dnor2_ntp_4's, against 90.4 ps into a plain capacitor of each pin's Liberty figure, with 4.0 and 4.3 ps allowed. The comparison with OpenSTA on the Liberty figure passes (80.9 ps in both) by the same offset. The transition agrees within 1.7 ps. |

## 3 Weaknesses found by runs

The table below gives findings that no failing test holds, with the run behind each.

| Finding | Run |
|---------|-----|
| dnand2_kp_4's keeper penalty is larger at ss 100 C (8.2%) than at the penalty row's ss -40 C (4.7%). Both are within the 10% limit at s = 0.08. The specification now holds contention at -40 and 125 C in a row of its own, which the eval bench does not print yet. | usdyn/benches/eval.py on build/extracted/dnand2_kp_4.spice at ss 1.60 V, 100 C and -40 C |
| The fault keeper_twice_s is caught by a narrow margin: eval_penalty_dnand2_kp_4 reads 11.36% against the 10% limit. | signoff run signoff/usdyn.toml at 59deeb9, faults |
| The keeper sweep runs on schematic netlists without wiring, where the penalty at s = 0.12 reads 10.4% against 7.7% after extraction, so the sweep is pessimistic in penalty. | make keeper (usdyn.benches.keeper) on dnand2_kp_4 against the sign-off's spec run |
| Every row of dnand2_kp_4 holds at s = 0.06, the smallest s of the plan's sweep, so the least passing s may lie below the swept range. | reports/keeper-dnand2_kp_4.md |
| Every row of dnand2_ntp_4 holds at s = 0.06 on schematics, with a noise margin of 26.7%, so its least passing s may lie below the swept range, as for the keeper cells. | reports/ntp-dnand2_ntp_4.md, from make ntp |
| make ntp judges each s on schematics at the nfets trimmed there, and the cell then takes the nfets of the layout trim, 0.31 um narrower in dnand2_ntp_4 and 0.53 um in dnor2_ntp_4. The rows at the layout's widths are judged by the sign-off at the chosen s only, where dnor2_ntp_4's noise margin reads 26.6% at ff 125 C against the 25% limit. | make ntp, and signoff run signoff/usdyn.toml at 59deeb9 |
| The cin bench compares with the twin's netlist in build/extracted, which make extract writes, since the sign-off extracts only the cell under test. A twin redrawn without make extract would be compared in its old form. make test runs make extract before the sign-off, so CI always compares fresh netlists. | reading usdyn/benches/cin.py against the sign-off's bench folders, whose netlist holds one cell |
| In the held state, CLK low, each NTP data pin reads 11 to 27% above its keeper twin, since the trim matches the evaluating state and moves both states alike. A driver into an NTP pin with CLK low sees that much more load than into the twin's. | the cin rows of signoff run signoff/usdyn.toml at 59deeb9, held_mismatch_a_pct and held_mismatch_b_pct at each corner |
| Two CI stages run over the plan's two-core budgets, and the whole run comes within 2.7 minutes of CI's limit. In the clean-clone run at bdfedb7 on two cores characterisation took 2135 s against 900 s, pytest 441 s against 180 s, and the whole run 3436 s against 3480 s. | taskset -c 0,1 bash .ci/run on a clean clone at bdfedb7 (*CI stage times*, section 2) |
| carry4's SDC times CLK as a data input of a virtual clock. With CLK as a clock on its port, OpenROAD's clock-tree step follows it through the domino cells' combinational CLK to Y arcs and stops on a segmentation fault in TritonCTS::separateMacroRegSinks, so the block is routed with no clock timing yet. | make block with create_clock on the CLK port, 4_1_cts |
| The hold bench's droop on a cell whose stack barely leaks is an artefact of the time step. CLK's feedthrough lifts X to 2.076 V, and the droop reported is how far the solver undershoots as X settles back. The same deck gave 0.040% with the bench's 10 ns step ceiling, 0.0012% with 0.1 ns and 0.38% with gear integration, against a DC settled droop of 0.00005%. All are far inside the 10% limit. | usdyn/benches/hold.py on dnand2_kp_4 at ff 1.95 V 125 C, rerun with each step ceiling and integration method |

## 4 Targets not reached

The table below gives the layout targets of the denser stick compiler that the cells miss, with
the rule that blocks each. The widths are those that the sign-off's DRC and LVS pass on.

| Cell        | Target (sites) | Drawn (sites) | Blocking rule |
|-------------|----------------|---------------|---------------|
| dnand2_kp_4 | 11             | 12            | The n strip fills columns 2 to 20, so the keeper needs a p column over a cut n gate, and its gate contact shares the band between the strips with the CLK, A and B contacts. An 11-site diagram with the keeper over the first B finger was drawn. The sign-off's DRC put the second B contact 0.13 um from the second CLK contact on the next gate column (poly.2 asks 0.21 um), and neither can move, since the B contact carries the bar that passes under the A contact, and the CLK contact must stay 0.19 um below the output pfets' diffusion (licon.14). |
| dnor2_kp_4  | 11             | 12            | As for dnand2_kp_4. The order of dnor2_ntp_4, with A and B alternating, was worked out on paper and not drawn, since its keeper gate route and its second CLK contact both need the one met1 row between the footer node and the X route. |
| dao22_kp_4  | 15             | 16            | The n strip fills columns 4 to 30 and the keeper takes the free column at the left end, as in dnand2_kp_4's 12-site diagram. No 15-site diagram was drawn, since the same band between the strips would hold the keeper's gate contact beside four data contacts and two CLK contacts. |

## 5 Mended faults

The table below gives each fault that a test showed before the code was mended, with the runs
that showed it and that mended it. Its tests stay in the suite and pass.

| Fault | Runs |
|-------|------|
| The characteriser searched every setup, hold and pulse width in the first sensitising side state and tabulated each delay in the state slowest at two far points of the table. tests/test_liberty_states.py showed dao22_kp_4's A2 rising at the hold_falling of -237.5 ps at ss_100C_1v60 with 0.7 ns slews lifting Y to 36.9% of VDD with A1 and B2 high, and dnor2_kp_4's CLK to Y rise at 0.01 ns and 0.5 fF at tt taking 42.1 ps against the table's 38.1 ps. The characteriser now takes every side state. The rebuilt Liberty gives -215.0 ps and 42.1 ps, and tests/test_constraints.py, stepped in every state, passes where against the old Liberty it failed dao22_kp_4's A1 setup_falling with A2 and B1 high and its CLK low width with only B2 low. | pytest tests/test_liberty_states.py on the Liberty of make liberty at 84e219d, and again on that of make liberty at ada8caa with the mended characteriser |
| The characteriser searched setup_rising from an operating point with the data inputs high and CLK low, where the stack's inner nodes sit charged. tests/test_liberty_states.py showed dnand2_ntp_4's B falling at the setup_rising of -217.2 ps at ss_100C_1v60 with 0.7 ns slews, after an evaluation and a precharge of the 1159.4 ps min_pulse_width_low, lifting Y to 65.7% of VDD. Preceding each search by that evaluation and precharge then failed dao22_kp_4 at ff_n40C_1v95 with 0.7 ns CLK slews whatever the data's timing, where the 0.634 ns low phase is a V that stops at 0.45 V and Y rose to 66% of VDD in the state with A1 and B1 high, even with A2 falling 2 ns before CLK rose. The pulse widths are now searched at every CLK slew of the constraint index and the widest is written, which about doubles min_pulse_width_low, to 1.825 ns for dnand2_ntp_4 at ss. The rising setup of that case is now -197.7 ps and the test passes. | pytest tests/test_liberty_states.py on the Liberty of make liberty at ada8caa; usdyn.liberty.characterise.search on dnand2_ntp_4, dao22_kp_4 and the other domino cells at ff_n40C_1v95 before and after the pulse widths took every slew; make liberty at 78f11af with the mended characteriser |
