Release of R=S=1 into the middle state of the ternary RS latch trsd_1, with R/S skew in either order
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
.param edge=30p delay_r=0 delay_s=0
vsupply vdd 0 {vdd}
vr r 0 pwl(0 {vdd} {2n+delay_r} {vdd} {2n+delay_r+edge} 0)
vs s 0 pwl(0 {vdd} {2n+delay_s} {vdd} {2n+delay_s+edge} 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
* Skew steps, and the read about 200 ns after the release at 2 ns
let step = 5p
let count = 200
let read = 202n
let stop = read + 1n

* A window stays one step below zero when even a simultaneous release misses the middle.
let window = vector(2)
let order = 0
while order lt 2
  let window[order] = -step
  let k = 0
  while k le count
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
    let fraction_g1 = {$run}.level_g1 / {$run}.supply
    let fraction_g0 = {$run}.level_g0 / {$run}.supply
    destroy $run
    echo "order $&order skew $&skew g1 $&fraction_g1 g0 $&fraction_g0"
    if fraction_g1 lt 0.2 or fraction_g1 gt 0.8 or fraction_g0 lt 0.2 or fraction_g0 gt 0.8
      break
    end
    let window[order] = skew
    let k = k + 1
  end
  let order = order + 1
end

* Order 0 releases S last, order 1 R last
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
