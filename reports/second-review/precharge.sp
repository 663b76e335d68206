* ==============================================================================
*  precharge.sp  ·  CLK falling to Y falling of dnand2_kp_4
* ==============================================================================
* Run from the repository root: ngspice -b reports/second-review/precharge.sp
* A failed measure prints 'failed', and the run then ends with exit status 1.

.control
set ngbehavior = hsa
set ng_nomodcheck
set num_threads = 1
set noinit

let expected = 0
let measured = 0

foreach corner tt ss

* ------------------------------------------------------------------------------
*  Bench
* ------------------------------------------------------------------------------
* Build the circuit line by line so one process can load both corners' models.
* CLK is low to 0.2 ns, rises over 100 ps, stays high 1.5 ns and falls over
* 100 ps, so Y evaluates to 1 and then precharges to 0 with A = B = 1 held.
  circbyline * precharge $corner
  circbyline .lib     reports/second-review/corners.lib $corner
  circbyline .include build/extracted/dnand2_kp_4.spice
  circbyline vpwr  vpwr 0  {supply}
  circbyline va    a    0  {supply}
  circbyline vb    b    0  {supply}
  circbyline vclk  clk  0  pulse(0 {supply} 200p 100p 100p 1.5n 10n)
  circbyline xcell a b clk 0 0 vpwr vpwr y dnand2_kp_4
  circbyline cload y    0  5f
  circbyline .csparam supply = supply
  circbyline .end

  foreach load 5f 10f 20f
    alter cload = $load
    tran 1p 4n
    let half    = supply / 2
    let tenth   = supply / 10
    let settled = 0.9 * supply

* ------------------------------------------------------------------------------
*  Measures
* ------------------------------------------------------------------------------
* The next CLK rise starts 450 ps and crosses 50% 500 ps after this fall's 50%.
    meas tran y_evaluated find v(y) at=1.8n
    meas tran clk_fall    when v(clk)=$&half fall=1
    meas tran clk_y50     trig v(clk) val=$&half fall=1 targ v(y) val=$&half  fall=1
    meas tran clk_y10     trig v(clk) val=$&half fall=1 targ v(y) val=$&tenth fall=1
    let expected = expected + 6
    if length(clk_fall) = 1
      let measured   = measured + 1
      let ramp_start = clk_fall + 450p
      let next_rise  = clk_fall + 500p
      meas tran y_at_ramp_start find v(y) at=$&ramp_start
      meas tran y_at_next_rise  find v(y) at=$&next_rise
    end

* Y must reach VDD before CLK falls, or the falling edge follows no evaluation.
    if length(y_evaluated) = 1
      if y_evaluated > settled
        let measured = measured + 1
      else
        echo precharge: $corner $load Y is only $&y_evaluated V when CLK falls
      end
    end
    if length(clk_y50) = 1
      let measured   = measured + 1
      let clk_y50_ps = clk_y50 * 1e12
      echo precharge $corner load = $load clk_y50_ps = $&clk_y50_ps
    end
    if length(clk_y10) = 1
      let measured   = measured + 1
      let clk_y10_ps = clk_y10 * 1e12
      echo precharge $corner load = $load clk_y10_ps = $&clk_y10_ps
    end
    if length(y_at_ramp_start) = 1
      let measured               = measured + 1
      let y_at_ramp_start_pct    = 100 * y_at_ramp_start / supply
      echo precharge $corner load = $load y_at_ramp_start_pct = $&y_at_ramp_start_pct
    end
    if length(y_at_next_rise) = 1
      let measured               = measured + 1
      let y_at_next_rise_pct     = 100 * y_at_next_rise / supply
      echo precharge $corner load = $load y_at_next_rise_pct = $&y_at_next_rise_pct
    end
    destroy all
  end
  remcirc
end

* ------------------------------------------------------------------------------
*  Verdict
* ------------------------------------------------------------------------------
echo precharge measures taken = $&measured of $&expected
if measured < expected
  echo precharge: FAILED because a measure failed
  quit 1
end
quit 0
.endc
.end
