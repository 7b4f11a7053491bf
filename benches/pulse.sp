Shortest R pulse that writes OP1 into the ternary RS latch trsd_1 holding OP5
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
.param edge=30p width=10n

* S writes OP5 from 1 ns to 21 ns; R rises at 100 ns and stays high for width, 50 % to 50 %
vsupply vdd 0 {vdd}
vs s 0 pwl(0 0 1n 0 {1n+edge} {vdd} 21n {vdd} {21n+edge} 0)
vr r 0 pwl(0 0 100n 0 {100n+edge} {vdd} {100n+width} {vdd} {100n+width+edge} 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
* Bisection over the width, by count. Where even the longest width does not write, no figure is printed,
* nor where the levels of a run cannot be read.
let shortest = 30p
let longest = 20n
let steps = 12
let read_after = 200n

* A write lands when, read_after past the fall of R, Q1 and Q0 read as OP1 does in the truth rows (at most
* 0.1 and at least 0.9 of supply). A latch still lingering at its unstable crossings holds Q1 near a quarter
* of supply, which half supply would read as a write.
let lower = shortest
let upper = longest
let step = -1
let broken = 0
while step lt steps
  let width = upper
  if step ge 0
    let width = (lower + upper) / 2
  end
  let read = 100n + width + read_after
  let stop = read + 1n
  alterparam width = $&width
  reset
  tran 10p $&stop 0 200p

  * Measures go to /dev/null so that only the figure below prints as name = number.
  let supply = v(vdd)[0]
  meas tran level_q1 find v(q1) at=$&read > /dev/null
  meas tran level_q0 find v(q0) at=$&read > /dev/null
  set run = $curplot
  setplot const
  let landed = -1
  let landed = {$run}.level_q1 le 0.1 * {$run}.supply and {$run}.level_q0 ge 0.9 * {$run}.supply
  destroy $run
  if landed lt 0
    let broken = 1
    break
  end
  echo "width $&width landed $&landed"
  if step lt 0
    if not landed
      let lower = longest
      break
    end
  else
    if landed
      let upper = width
    else
      let lower = width
    end
  end
  let step = step + 1
end

* The figure is the shortest width that was seen to land, so it rounds up by at most one step.
if broken
  echo "no figure: the output levels of a run could not be read"
  quit 1
end
if lower lt longest
  let write_r_ps = upper * 1e12
  echo "write_r_ps = $&write_r_ps"
else
  echo "the longest R pulse did not write OP1"
end
.endc
.end
