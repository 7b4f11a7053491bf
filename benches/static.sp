Supply current of the ternary RS latch trsd_1 in each state with R and S at 0
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
vsupply vdd 0 {vdd}

* OP1 write at 0, OP3 at 10.02003 us, OP5 at 20.04006 us, each 20 ns
vr r 0 pwl(0 0 30p {vdd} 20n {vdd} 20.03n 0
+ 10.02003u 0 10.02006u {vdd} 10.04003u {vdd} 10.04006u 0)
vs s 0 pwl(0 0 10.02003u 0 10.02006u {vdd} 10.04003u {vdd} 10.04006u 0
+ 20.04006u 0 20.04009u {vdd} 20.06006u {vdd} 20.06009u 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
tran 1n 30.0601u 0 5n

* Each current is the mean over the last 1 us of a 10 us hold. The hold is long because
* the rail states settle by subthreshold leakage over microseconds.
* Measures go to /dev/null so that only the figures below print as name = number. Each measure has a
* name of its own, because a measure that fails leaves the last value of its name in place.
let half = v(vdd)[0] / 2
meas tran release_op1 when v(r)=$&half fall=1 > /dev/null
meas tran release_op3 when v(r)=$&half fall=2 > /dev/null
meas tran release_op5 when v(s)=$&half fall=2 > /dev/null

let from_op1 = release_op1 + 9u
let to_op1 = release_op1 + 10u
let from_op3 = release_op3 + 9u
let to_op3 = release_op3 + 10u
let from_op5 = release_op5 + 9u
let to_op5 = release_op5 + 10u
meas tran current_op1 avg i(vsupply) from=$&from_op1 to=$&to_op1 > /dev/null
meas tran current_op3 avg i(vsupply) from=$&from_op3 to=$&to_op3 > /dev/null
meas tran current_op5 avg i(vsupply) from=$&from_op5 to=$&to_op5 > /dev/null

* A figure stays at -1 where its current cannot be read or its window does not lie inside the run, and
* then none is printed. A mean over a window past the end of the run comes out as 0 without an error.
let ended = time[length(time) - 1]
let idd_op1_ua = -1
let idd_op3_ua = -1
let idd_op5_ua = -1
if to_op1 le ended
  let idd_op1_ua = -current_op1 * 1e6
end
if to_op3 le ended
  let idd_op3_ua = -current_op3 * 1e6
end
if to_op5 le ended
  let idd_op5_ua = -current_op5 * 1e6
end
if idd_op1_ua eq -1 or idd_op3_ua eq -1 or idd_op5_ua eq -1
  echo "no figure: a supply current could not be read"
  quit 1
end

echo "idd_op1_ua = $&idd_op1_ua"
echo "idd_op3_ua = $&idd_op3_ua"
echo "idd_op5_ua = $&idd_op5_ua"
.endc
.end
