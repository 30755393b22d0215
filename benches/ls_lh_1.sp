* ls_lh_1: the lowest VDDL it follows at eight times the st_inv_1 ring's rate, and its figures at VDDL = VDD
xdut a a_n vgnd vgnd vpwr vpwr x ls_lh_1
vpwr vpwr 0 {vddh}
vgnd vgnd 0 0
cx x vgnd 5f
vcorner corner 0 {vdd}

* A and its complement are ideal square waves, 0 to VDDL, with edges of 5% of the period. The control block
* sets their level and period for each trial, and holds them still while the ring runs: every edge of a source
* is a breakpoint of the transient.
va a 0 pulse(0 0 1e3 1 1 1 2e3)
va_n a_n 0 pulse(0 0 1e3 1 1 1 2e3)

* RING THAT SETS THE RATE
* Three st_inv_1 on VDDL, read as in the block: two st_inv_1 in series on r3, and a second ls_lh_1 taking A_N
* from the first and A from the second, with 5 fF on its output
xr1 r3 vgnd vgnd vring vring r1 st_inv_1
xr2 r1 vgnd vgnd vring vring r2 st_inv_1
xr3 r2 vgnd vgnd vring vring r3 st_inv_1
xtap1 r3 vgnd vgnd vring vring tap1 st_inv_1
xtap2 tap1 vgnd vgnd vring vring tap2 st_inv_1
xls tap2 tap1 vgnd vgnd vtap vtap ring_x ls_lh_1
cring_x ring_x vgnd 5f
vring vring 0 0
vtap vtap 0 {vddh}
.ic v(r1)=0

.control
setplot const
let vddh = @vpwr[dc]
let vtop = @vcorner[dc]
* Every variable of the loop is made here, in the const plot, so that each transient's plot sees it and
* destroy all leaves it
let good = 0
let bad = 0
let ls_v = 0
let trials = 0
let guess = 0
let ring_p = 0
let fits = 0
let tries = 0
let window = 0
let tstep = 0
let mid = 0
let before = 0
let swings = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let follows = 0
let period = 0
let edge = 0
let half = 0
let width = 0
let stop = 0
let cycle = 0
let shown = 0
let low_from = 0
let low_to = 0
let high_to = 0
let ring_khz = 0
let a_mid = 0
let x_mid = 0
let cycle_from = 0
let cycle_to = 0
let rise_ns = 0
let fall_ns = 0
let duty_error_pct = 0
let energy_fj = 0
let period_ns = 0
let lowest_vddl_mv = 0
let ring_limited = 0
let last_v = 0
let last_p = 0

* SEARCH
* A trial at VDDL first runs the ring and takes its period from the last four rising crossings at r3, in a
* window of 30 guessed periods, refitted at most twice. The guess is 10 us at 0.5 V at first, then the last
* running ring's period, growing by e for each 60 mV that VDDL falls. A ring that makes fewer than four
* crossings, or does not swing through 10% and 90% of VDDL, fails the trial. The shifter then runs six and a
* quarter periods of the square wave at eight times the ring's frequency. At the end of each half of periods 3
* to 6, as A's next edge begins, X must lie within 10% of VGND after a low half and within 10% of VPWR after a
* high half. The check stops at the first half that misses. The search starts at the corner's VDD and bisects
* towards 50 mV, which is taken as failing without a trial, so the figure is always a level at which X was seen
* to follow.
let good = 0
let bad = 0.05
let ls_v = vtop
let trials = 0
while trials < 12
  let trials = trials + 1
  alter vring dc = $&ls_v
  alter @va[pulse] = [ 0 0 1e3 1 1 1 2e3 ]
  alter @va_n[pulse] = [ 0 0 1e3 1 1 1 2e3 ]
  let guess = 10e-6 * exp((0.5 - ls_v) / 0.05)
  if last_p > 0
    let guess = last_p * exp((last_v - ls_v) / 0.06)
  end
  if guess < 1e-9
    let guess = 1e-9
  end
  let ring_p = 0
  let fits = 0
  let tries = 0
  while tries < 3
    let tries = tries + 1
    destroy all
    let window = 30 * guess
    let tstep = guess / 100
    tran $&tstep $&window 0 $&tstep
    let mid = ls_v / 2
    let t4 = -1
    let t3 = -1
    let t2 = -1
    let t1 = -1
    meas tran t4 when v(r3)=$&mid rise=LAST
    if t4 > 0
      let before = t4 - tstep / 10
      meas tran t3 when v(r3)=$&mid rise=LAST to=$&before
    end
    if t3 > 0
      let before = t3 - tstep / 10
      meas tran t2 when v(r3)=$&mid rise=LAST to=$&before
    end
    if t2 > 0
      let before = t2 - tstep / 10
      meas tran t1 when v(r3)=$&mid rise=LAST to=$&before
    end
    if t1 > 0
      meas tran r_lo min v(r3) from=$&t1 to=$&t4
      meas tran r_hi max v(r3) from=$&t1 to=$&t4
      let ring_p = (t4 - t1) / 3
      let swings = (r_lo <= 0.1 * ls_v) & (r_hi >= 0.9 * ls_v)
      if (window >= 15 * ring_p) & (ring_p >= guess / 4) & swings
        let fits = 1
        let last_v = ls_v
        let last_p = ring_p
        break
      end
      let guess = ring_p
      if swings = 0
        break
      end
    else
      let guess = window / 3
    end
  end
  let follows = 0
  if fits
    let period = ring_p / 8
    let edge = 0.05 * period
    let half = period / 2
    let width = half - edge
    alter @va[pulse] = [ 0 $&ls_v $&half $&edge $&edge $&width $&period ]
    alter @va_n[pulse] = [ $&ls_v 0 $&half $&edge $&edge $&width $&period ]
    alter vring dc = 0
    destroy all
    let stop = 6.25 * period
    let tstep = period / 400
    tran $&tstep $&stop 0 $&tstep
    let follows = 1
    let cycle = 2
    while cycle < 6
      let shown = cycle + 1
      let low_from = cycle * period
      let low_to = low_from + half
      let high_to = low_from + period
      meas tran x_lo find v(x) at=$&low_to
      if x_lo > 0.1 * vddh
        let follows = 0
        echo "at VDDL $&ls_v V: X is at $&x_lo V at the end of the low half of period $&shown"
        break
      end
      meas tran x_hi find v(x) at=$&high_to
      if x_hi < 0.9 * vddh
        let follows = 0
        echo "at VDDL $&ls_v V: X is at $&x_hi V at the end of the high half of period $&shown"
        break
      end
      let cycle = cycle + 1
    end
  else
    echo "at VDDL $&ls_v V: the ring does not run, so the trial fails"
  end
  if follows
    echo "at VDDL $&ls_v V: X follows at a period of $&period s"
    let good = ls_v
  else
    if ls_v = vtop
      echo "at VDDL $&ls_v V: X does not follow at the corner's VDD, so there is no lowest VDDL"
      break
    end
    let bad = ls_v
    let ring_limited = 1 - fits
  end

  * FIGURES AT THE CORNER'S VDD, FROM THE FIRST TRIAL'S RUN
  if (trials = 1) & follows
    let ring_khz = 1e-3 / ring_p
    print ring_khz
    let a_mid = vtop / 2
    let x_mid = vddh / 2
    let cycle_from = 3 * period
    let cycle_to = 4 * period
    meas tran a_rise when v(a)=$&a_mid rise=1 from=$&cycle_from
    meas tran x_rise when v(x)=$&x_mid rise=1 from=$&cycle_from
    meas tran a_fall when v(a)=$&a_mid fall=1 from=$&cycle_from
    meas tran x_fall when v(x)=$&x_mid fall=1 from=$&cycle_from
    meas tran charge integ i(vpwr) from=$&cycle_from to=$&cycle_to
    let rise_ns = 1e9 * (x_rise - a_rise)
    let fall_ns = 1e9 * (x_fall - a_fall)
    let duty_error_pct = 100 * (fall_ns - rise_ns) * 1e-9 / period
    let energy_fj = -1e15 * charge * vddh
    let period_ns = 1e9 * period
    print period_ns rise_ns fall_ns duty_error_pct energy_fj
  end

  * NEXT VDDL
  if good - bad <= 0.01
    let lowest_vddl_mv = 1e3 * good
    print lowest_vddl_mv
    print ring_limited
    break
  end
  let ls_v = (good + bad) / 2
end
.endc
.end
