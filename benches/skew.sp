Release of R=S=1 into the middle state of the ternary RS latch trsd_1, with R/S skew in either order
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
.param edge=30p delay_r=0 delay_s=0
vsupply vdd 0 {vdd}
vr r 0 pwl(0 {vdd} {2n+delay_r} {vdd} {2n+delay_r+edge} 0)
vs s 0 pwl(0 {vdd} {2n+delay_s} {vdd} {2n+delay_s+edge} 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
* Skew in steps of one delay unit, read 200 ns after the release at 2 ns. Near the window's edge the
* latch lingers where both g nodes sit at their unstable crossings, with Q0 or Q1 near its inverter's
* switching point, for up to 200 ns. A release lands only where both g nodes have met at the middle by
* the read; one still lingering there counts as a miss.
let step = 5p
let count = 400
let read = 202n
let stop = read + 1n
let near = 0.1

* The search visits every stride-th step up to the first miss, then halves the stride it missed in, so it
* takes the window's edge as the one step where landing stops (see doc/trsd_1-sizing.md, Skew bench).
let stride = 10

* A window stays one step below zero when even a simultaneous release misses the middle. A run whose
* levels cannot be read stops the search and prints no figure.
let window = vector(2)
let broken = 0
let order = 0
while order lt 2 and broken eq 0
  let landed_at = -1
  let missed_at = count + 1
  let k = 0
  let going = 1
  while going
    let skew = k * step
    if order eq 0
      alterparam delay_r = 0
      alterparam delay_s = $&skew
    else
      alterparam delay_r = $&skew
      alterparam delay_s = 0
    end
    reset
    tran 10p $&stop 0 100p

    * Measures go to /dev/null so that only the figures below print as name = number.
    meas tran level_g1 find v(xdut.g1) at=$&read > /dev/null
    meas tran level_g0 find v(xdut.g0) at=$&read > /dev/null
    let supply = v(vdd)[0]
    set run = $curplot
    setplot const

    * ngspice keeps a name's last value when its measure fails, so each level starts below zero.
    let fraction_g1 = -1
    let fraction_g0 = -1
    let fraction_g1 = {$run}.level_g1 / {$run}.supply
    let fraction_g0 = {$run}.level_g0 / {$run}.supply
    destroy $run
    if fraction_g1 lt 0 or fraction_g0 lt 0
      let broken = 1
      break
    end
    let apart = abs(fraction_g1 - fraction_g0)
    let landed = fraction_g1 ge 0.2 and fraction_g1 le 0.8 and fraction_g0 ge 0.2 and fraction_g0 le 0.8 and apart lt near
    echo "order $&order skew $&skew g1 $&fraction_g1 g0 $&fraction_g0 landed $&landed"
    if landed
      let landed_at = k
    else
      let missed_at = k
    end

    * The next step: a stride on while nothing has missed, else halfway between the last landing and the
    * first miss, until they are one step apart.
    if missed_at gt count
      if landed_at ge count
        let going = 0
      else
        let k = landed_at + stride
        if k gt count
          let k = count
        end
      end
    else
      if missed_at - landed_at le 1
        let going = 0
      else
        let k = floor((landed_at + missed_at) / 2)
      end
    end
  end
  let window[order] = landed_at * step
  let order = order + 1
end

* Order 0 releases S last, order 1 R last
if broken
  echo "no figure: the g node levels of a run could not be read"
  quit 1
end
let window_s_last_ps = window[0] * 1e12
let window_r_last_ps = window[1] * 1e12
let window_ps = window_s_last_ps
if window_r_last_ps lt window_s_last_ps
  let window_ps = window_r_last_ps
end
echo "window_s_last_ps = $&window_s_last_ps"
echo "window_r_last_ps = $&window_r_last_ps"
echo "window_ps = $&window_ps"
.endc
.end
