Highest R/S write rate of the ternary RS latch trsd_1 through all six state changes
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
.param edge=30p period=20n
.param half={period/2}

* Writes R, RS, S, R, S, RS, R, one a period: OP1, OP3, OP5, OP1, OP5, OP3, OP1
vsupply vdd 0 {vdd}
vr r 0 pwl(0 {vdd} {half} {vdd} {half+edge} 0
+ {period} 0 {period+edge} {vdd} {period+half} {vdd} {period+half+edge} 0
+ {3*period} 0 {3*period+edge} {vdd} {3*period+half} {vdd} {3*period+half+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {5*period+half} {vdd} {5*period+half+edge} 0
+ {6*period} 0 {6*period+edge} {vdd} {6*period+half} {vdd} {6*period+half+edge} 0)
vs s 0 pwl(0 0
+ {period} 0 {period+edge} {vdd} {period+half} {vdd} {period+half+edge} 0
+ {2*period} 0 {2*period+edge} {vdd} {2*period+half} {vdd} {2*period+half+edge} 0
+ {4*period} 0 {4*period+edge} {vdd} {4*period+half} {vdd} {4*period+half+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {5*period+half} {vdd} {5*period+half+edge} 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
* Periods, longest first
compose periods values 20n 16n 12.5n 10n 8n 6.4n 5n 4n 3.2n 2.5n 2n 1.6n 1.25n 1n 0.8n 0.64n 0.5n 0.4n
compose targets values 1 3 5 1 5 3 1 1
let count = length(periods)
let passed = 0
let index = 0
let unread = 0
let near = 0.1

* The last state is read again 200 ns later, so that a write too weak to latch shows as a miss.
* A write lands when, at the end of its period, OP1 and OP5 show on Q1 and Q0 against half supply,
* and OP3 has both outputs high and both nodes between 0.2 and 0.8 of supply, within 0.1 of supply of
* each other. A latch that lingers with its g nodes at the two unstable crossings lies inside the band
* while Q0 or Q1 sits near its inverter's switching point, so the band alone does not show the middle.
while index lt count
  let period = periods[index]
  let stop = 7 * period + 201n
  let step = period / 100
  let longest = period / 20
  alterparam period = $&period
  reset
  tran $&step $&stop 0 $&longest

  * Measures go to /dev/null so that only the figure below prints as name = number. The levels of a
  * write are dropped once used, because a measure that fails leaves the last value of its name in
  * place. A write whose levels cannot be read stops the search and prints no figure.
  let supply = v(vdd)[0]
  let missed = 0
  let unread = 0
  let write = 0
  while write lt 8
    let read = (write + 1) * period
    if write eq 7
      let read = 7 * period + 200n
    end
    meas tran level_q1 find v(q1) at=$&read > /dev/null
    meas tran level_q0 find v(q0) at=$&read > /dev/null
    meas tran level_g1 find v(xdut.g1) at=$&read > /dev/null
    meas tran level_g0 find v(xdut.g0) at=$&read > /dev/null
    let landed = -1
    let q1_high = level_q1 gt 0.5 * supply
    let q0_high = level_q0 gt 0.5 * supply
    let middle = level_g1 gt 0.2 * supply and level_g1 lt 0.8 * supply and level_g0 gt 0.2 * supply and level_g0 lt 0.8 * supply and abs(level_g1 - level_g0) lt near * supply
    let target = targets[write]
    let landed = (target eq 1 and not q1_high and q0_high) or (target eq 5 and q1_high and not q0_high) or (target eq 3 and q1_high and q0_high and middle)
    unlet level_q1 level_q0 level_g1 level_g0 q1_high q0_high middle
    if landed lt 0
      let unread = 1
      break
    end
    if not landed
      let missed = missed + 1
    end
    let write = write + 1
  end
  echo "period $&period missed $&missed"

  set run = $curplot
  setplot const
  let missed = {$run}.missed
  let unread = {$run}.unread
  destroy $run
  if unread gt 0 or missed gt 0
    break
  end
  let passed = period
  let index = index + 1
end

if unread
  echo "no figure: the levels of a write could not be read"
  quit 1
end

let rate_mhz = 0
if passed gt 0
  let rate_mhz = 1e-6 / passed
end
echo "rate_mhz = $&rate_mhz"
.endc
.end
