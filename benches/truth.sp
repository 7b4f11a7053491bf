Truth table of the ternary RS latch trsd_1 with the inputs held
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
vsupply vdd 0 {vdd}

* R=1 S=0, then R=0 S=1, then R=S=1, 100 ns each
vr r 0 pwl(0 {vdd} 100n {vdd} 100.03n 0 200n 0 200.03n {vdd})
vs s 0 pwl(0 0 100n 0 100.03n {vdd})
xdut r s q1 q0 vdd 0 trsd_1

.control
tran 10p 300n 0 1n

* Measures go to /dev/null so that only the figures below print as name = number. Each level has a name
* of its own, because a measure that fails leaves the last value of its name in place.
let supply = v(vdd)[0]
meas tran level_q1_r1s0 find v(q1) at=99.9n > /dev/null
meas tran level_q0_r1s0 find v(q0) at=99.9n > /dev/null
meas tran level_q1_r0s1 find v(q1) at=199.9n > /dev/null
meas tran level_q0_r0s1 find v(q0) at=199.9n > /dev/null
meas tran level_q1_r1s1 find v(q1) at=299.9n > /dev/null
meas tran level_q0_r1s1 find v(q0) at=299.9n > /dev/null

* A figure stays at -1 where its level cannot be read, and then none is printed.
let q1_r1s0 = -1
let q0_r1s0 = -1
let q1_r0s1 = -1
let q0_r0s1 = -1
let q1_r1s1 = -1
let q0_r1s1 = -1
let q1_r1s0 = level_q1_r1s0 / supply
let q0_r1s0 = level_q0_r1s0 / supply
let q1_r0s1 = level_q1_r0s1 / supply
let q0_r0s1 = level_q0_r0s1 / supply
let q1_r1s1 = level_q1_r1s1 / supply
let q0_r1s1 = level_q0_r1s1 / supply
if q1_r1s0 eq -1 or q0_r1s0 eq -1 or q1_r0s1 eq -1 or q0_r0s1 eq -1 or q1_r1s1 eq -1 or q0_r1s1 eq -1
  echo "no figure: an output level could not be read"
  quit 1
end

echo "q1_r1s0 = $&q1_r1s0"
echo "q0_r1s0 = $&q0_r1s0"
echo "q1_r0s1 = $&q1_r0s1"
echo "q0_r0s1 = $&q0_r0s1"
echo "q1_r1s1 = $&q1_r1s1"
echo "q0_r1s1 = $&q0_r1s1"
.endc
.end
