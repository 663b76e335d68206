* ==============================================================================
*  share_levels.sp  ·  Output inverter levels of dnand2_kp_4 near Vsw
* ==============================================================================
* Run from the repository root: ngspice -b reports/second-review/share_levels.sp
* A failed measure prints 'failed', and the run then ends with exit status 1.

.control
set ngbehavior = hsa
set ng_nomodcheck
set num_threads = 1
set noinit

let expected = 0
let measured = 0

foreach corner tt ff ss

* ------------------------------------------------------------------------------
*  Bench
* ------------------------------------------------------------------------------
* Build the circuit line by line so one process can load each corner's models.
* vx forces the cell's dynamic node (xcell.x), so the keeper's pull is ignored.
* CLK is high and A = B = 0, so the stack is off and only the inverters act.
  circbyline * share levels $corner
  circbyline .lib     reports/second-review/corners.lib $corner
  circbyline .include build/extracted/dnand2_kp_4.spice
  circbyline vpwr  vpwr    0  {supply}
  circbyline vclk  clk     0  {supply}
  circbyline va    a       0  0
  circbyline vb    b       0  0
  circbyline vx    xcell.x 0  dc 0 pulse({supply} {supply} 100p 100p 100p 300p 10n)
  circbyline xcell a b clk 0 0 vpwr vpwr y dnand2_kp_4
  circbyline cload y       0  5f
  circbyline .csparam supply = supply
  circbyline .end

* ------------------------------------------------------------------------------
*  DC transfer, X from 0 to VDD in 1 mV steps
* ------------------------------------------------------------------------------
  dc vx 0 $&supply 1m
  let quarter = supply / 4
  meas dc vsw   when v(y)=v(xcell.x)
  meas dc x_y25 when v(y)=$&quarter fall=1
  let expected = expected + 5
  if length(vsw) = 1
    let measured = measured + 1
    let vsw_mv   = vsw * 1e3
    let x_share  = vsw + 10m
    echo share $corner vsw_mv = $&vsw_mv
    meas dc y_share find v(y) at=$&x_share
  end
  if length(x_y25) = 1
    let measured       = measured + 1
    let x_y25_mv       = x_y25 * 1e3
    echo share $corner x_y25_mv = $&x_y25_mv
    if length(vsw) = 1
      let x_y25_above_mv = (x_y25 - vsw) * 1e3
      echo share $corner x_y25_above_vsw_mv = $&x_y25_above_mv
    end
  end
  if length(y_share) = 1
    let measured       = measured + 1
    let y_share_mv     = y_share * 1e3
    let y_share_pct    = 100 * y_share / supply
    echo share $corner y_share_mv = $&y_share_mv
    echo share $corner y_share_pct = $&y_share_pct
  end

* ------------------------------------------------------------------------------
*  Transient dip of X to Vsw + 10 mV
* ------------------------------------------------------------------------------
* X falls from VDD over 100 ps, holds 300 ps and returns over 100 ps.
  if length(vsw) = 1
    let dip = vsw + 10m
    alter @vx[pulse] = [ $&supply $&dip 100p 100p 100p 300p 10n ]
    tran 1p 1n
    meas tran x_low  min v(xcell.x)
    meas tran y_peak max v(y)
    if length(x_low) = 1
      let measured = measured + 1
      let x_low_mv = x_low * 1e3
      echo share $corner x_low_mv = $&x_low_mv
    end
    if length(y_peak) = 1
      let measured    = measured + 1
      let y_peak_mv   = y_peak * 1e3
      let y_peak_pct  = 100 * y_peak / supply
      echo share $corner y_peak_mv = $&y_peak_mv
      echo share $corner y_peak_pct = $&y_peak_pct
    end
  end
  destroy all
  remcirc
end

* ------------------------------------------------------------------------------
*  Verdict
* ------------------------------------------------------------------------------
echo share measures taken = $&measured of $&expected
if measured < expected
  echo share: FAILED because a measure failed
  quit 1
end
quit 0
.endc
.end
