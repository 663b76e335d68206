usdyn design review table
=========================

1 Scope
-------

This table follows each finding of the plan's design review (*usdyn design review*, R1 to R14,
R16 and R17) and each case of the second review of the plan into the project. R15 joins it with
the block's timing. A finding is covered when the
test or run named beside it exists and passes. Until then the step of the order of work
(*usdyn architecture*, section 9) that will cover it is named.

2 Findings of the design review
-------------------------------

The table below gives each finding's failing case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dnor2 with A rising alone after an evaluation raises Y, so its share margin reads about
       -1000 mV at every corner.
     - high
     - The share vector is the largest set of inputs that leaves Y at 0, and the CLK edge with
       inputs low for dnor2. The bench checks its vector against the Verilog model.
     - usdyn/benches/share.py checks its vector against cells/CELL/CELL.v, and
       tests/test_share.py refuses a vector that evaluates. The share rows of dnand2_kp_4 (A),
       dnor2_kp_4 (the CLK edge with the data low) and dao22_kp_4 (A1 with B1) pass in the
       sign-off run.
   * - R2
     - Magic refuses a .mag whose first line is not "magic", and its own timestamp makes every
       rebuild differ.
     - high
     - usdyn/layout/magic.py names the generator in the property GENERATOR and fixes the timestamp
       at 1 after Magic saves.
     - The sign-off's rebuilt check on cells/\*/\*.mag, and tests/test_stick.py (the committed
       .mag's header, and Magic loads it).
   * - R3
     - At ff 125 C the off precharge pfet out-leaks the stack, so droop reads about 0 with or
       without a keeper.
     - medium
     - The hold cross-check is a DC balance of the node, and the keeper-cut fault is caught by
       snm, not hold.
     - tests/test_hold.py compares the hold bench with a DC operating point, and with a
       20 uA leak where the droop is 7.8%. The cut fault is caught by snm at 6.6% of VDD.
   * - R4
     - Datasheets read sign-off output that a landing has not yet rewritten.
     - high
     - Datasheets use only inputs that exist before the sign-off, and measured figures go to
       doc/results.md.
     - usdyn/views/datasheets.py reads cell.toml, the committed Liberty and the limits only, and the
       sign-off's rebuilt check compares doc/cells/\*.md with its rebuild.
   * - R5
     - A reset loop re-applies the seed and repeats one mismatch sample.
     - high
     - One deck per corner with 200 instances of each bench circuit.
     - Step 8 (make mc, sigma cross-check).
   * - R6
     - Cutting the feedback inverter's input leaves a gate with no DC path, so the snm sweep
       aborts, and a layout-only cut loses the dynamic node's name.
     - high
     - X and KG are labelled as li1 text in the stick diagram, and rshunt = 1e12 lets the open
       gate settle.
     - Labels: cells/dnand2_kp_4/dnand2_kp_4.stick and tests/test_lef.py (inner labels kept out
       of the LEF). Fault: [[fault]] keeper_feedback_input_cut, caught by
       spec:snm_dnand2_kp_4 at 6.6% of VDD in the sign-off run.
   * - R7
     - A blanket pending row hides a landed cell's failure.
     - high
     - Pending rows name their cell.
     - signoff/pending keeps per-cell rows, and the sign-off fails a row under which nothing
       fails.
   * - R8
     - A correct check_mv of 0.02 mV reads as a value missing its unit prefix.
     - medium
     - The snm bench lists check_mv under as_printed.
     - The [[bench]] snm_dnand2_kp_4 in signoff/usdyn.toml lists check_mv under as_printed.
   * - R9
     - The sign-off stage had a time budget with no run count.
     - high
     - The run count is in the plan, and the measured stage times go to the report *CI stage
       times*.
     - *CI stage times*, section 2, from clean-clone CI runs on 6 cores and, twice, on 2 cores.
   * - R10
     - make mc by reset would need 3,000 circuit builds.
     - high
     - 200 instances per deck, three decks in one session.
     - Step 8 (timing run of 20 instances first).
   * - R11
     - At low s the NTP input capacitance runs up to 18% above its keeper twin.
     - high
     - The NTP nfets are trimmed to hold the input within 5%.
     - The cin rows of dnand2_ntp_4 and dnor2_ntp_4 at every corner in the sign-off run, and
       *NTP strength of CELL*, section 2, which gives every s of the schematic sweep its
       untrimmed and trimmed mismatch. The study's sweep report is step 9.
   * - R12
     - The finish_ps cross-check compared ss -40 C at 90% with ss 100 C Liberty at 50%.
     - medium
     - The cross-check runs at ss_100C_1v60 timed at 50%.
     - tests/test_eval.py times the eval bench at ss_100C_1v60 at 50% against the ss Liberty
       at a 0.6 ns slew and 0.012 pF, within 5% (1.1% measured).
   * - R13
     - Eleven cells took 19 minutes of characterisation on two loaded cores, and a hold and a
       load axis multiply the constraint searches.
     - high
     - Only the setup of rising data to CLK falling has a load axis, of three points, and each
       domino cell's searches run as an ngspice process of their own beside its tables. The
       staggered-copies deck was timed against the serial bisection and not adopted, since it
       costs more per search.
     - *CI stage times*, sections 2 and 5, with the characterisation time before and after.
   * - R14
     - The sign-off's arcs check files every domino setup, hold and pulse width as not
       simulated, so a hold against the wrong edge or a setup at the wrong load would pass.
     - high
     - Each constraint is placed a bisection step inside and two steps outside its Liberty
       figure in a second ngspice deck, at two loads for the load-dependent setup.
     - tests/test_constraints.py, for dnand2_kp_4, dnor2_kp_4 and dao22_kp_4 at tt.
   * - R16
     - Untrimmed, the evaluating-state mismatch is about -5% at s = 0.2 and -7% at 0.3, so a
       trim that only narrows the nfets fails the cin row above about s = 0.2.
     - medium
     - The trim narrows or widens the nfets as the sign of the mismatch asks, and is checked
       at all three corners before s is fixed.
     - usdyn/benches/ntp.py, whose reports *NTP strength of CELL*, sections 2 and 5, narrow the
       nfets below s = 0.12 and widen them from 0.12 up, each point measured at three
       corners. tests/test_ntp.py takes the secant step both ways.
   * - R17
     - A capacitance cross-check that reuses the measurement would agree with a figure taken
       in the held state.
     - medium
     - The delay and transition of a kit inv_2 into the pin in ngspice are compared with
       OpenSTA's on the Liberty figure, a copy with the held figure must fail, and the ratio of
       evaluating to held capacitance is compared with a hand estimate of the Miller charge.
     - tests/test_capacitance.py for dnand2_kp_4, and tests/test_cin.py for the NTP cells, where
       a copy of the cin bench patched to read the held state must fail. The delay comparison
       of dnand2_kp_4 agrees only by a cancellation, which *Listed misses*, section 2, records.

3 Cases of the second review
----------------------------

The second review found the two cases below by reading the plan and the specification. The
shortest simulation of each on the extracted dnand2_kp_4 is reported in *Second review:
precharge timing and charge-sharing levels of dnand2_kp_4*, from its decks precharge.sp and
share_levels.sp, rerun at commit 083dc69. S1 concerns the Liberty and S2 the share bench, and
the project now builds both.

S1 held for the plan, whose Liberty had no constraint arc for the precharge edge. The
failure it describes did not appear at the loads run: CLK falling to Y falling took at most
335 ps at ss 100 C with 20 fF, under the 0.6 ns the case assumes. S2 holds at every corner
run: with the dynamic node held 10 mV above the output inverter's switching point, Y peaked
at 38.8% of VDD at tt, 50.9% at ff 125 C and 25.8% at ss.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Rule for the part
     - Status
   * - S1
     - Data-to-Y arcs exist for rising data only, so a precharge that ends after CLK rises
       again reaches the next gate's input with no check. dnand2 driving A1 of dao22 with a
       short CLK low phase would give a false carry for a whole cycle, and no row measures
       the precharge.
     - The characteriser writes the setup of falling data to CLK rising, the setup of rising
       data to CLK falling, and the minimum CLK high and low pulse widths into the Liberty of
       every domino cell.
     - Fixed. usdyn/liberty/characterise.py searches both setups of each data input on a
       3 x 3 grid of CLK and data slews, and CLK's least high and low widths, and
       usdyn/liberty/writer.py writes them as setup_rising, setup_falling and
       min_pulse_width. The sign-off reads them but
       does not simulate them, so tests/test_constraints.py places each edge just inside and
       just outside the tt figure in a second ngspice run and requires the cell to work on
       the inside only.
   * - S2
     - A share margin of +10 mV puts the output inverter's input just above its switching
       point, so Y heads for about half of VDD, far above the 25% of VDD that the next domino
       gate tolerates at its input.
     - The share bench also exits non-zero when the peak of Y at light load exceeds 25% of
       VDD, the input noise margin that every domino cell is held to.
     - Fixed. usdyn/benches/share.py prints y_peak_pct at the light load and exits non-zero
       above 25% of VDD, and tests/test_share.py holds that bound just past and just under
       it. In the sign-off run the peak stays at or under 0.15% of VDD in the share runs of
       all three domino cells.

4 Findings after the reviews
----------------------------

The table below gives each fault of the Liberty that the project found after both reviews.
*Listed misses*, section 5, gives the runs that showed and mended each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Constraints were searched in the first side state and delays tabulated in one, so
       dao22_kp_4's A2 hold let Y reach 36.9% of VDD.
     - Every side state, the most restrictive.
     - tests/test_liberty_states.py, tests/test_constraints.py
   * - L2
     - setup_rising was searched from an operating point, so dnand2_ntp_4's B let Y reach
       65.7% of VDD after an evaluation.
     - An evaluation and the least precharge first, with widths over every CLK slew.
     - tests/test_liberty_states.py, tests/test_constraints.py
