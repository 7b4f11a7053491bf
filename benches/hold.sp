Ternary RS latch trsd_1 holding each state for 1 us with R and S at 0
* Gear integration, because trapezoidal integration rings on the long steps of a hold.
.option method=gear
vsupply vdd 0 {vdd}

* OP1 write at 0, OP5 at 1.02003 us, OP3 at 2.04006 us, each 20 ns
vr r 0 pwl(0 0 30p {vdd} 20n {vdd} 20.03n 0
+ 2.04006u 0 2.04009u {vdd} 2.06006u {vdd} 2.06009u 0)
vs s 0 pwl(0 0 1.02003u 0 1.02006u {vdd} 1.04003u {vdd} 1.04006u 0
+ 2.04006u 0 2.04009u {vdd} 2.06006u {vdd} 2.06009u 0)
xdut r s q1 q0 vdd 0 trsd_1

.control
tran 100p 3.0701u 0 1n

* Each state is read 1 us after the falling input crosses half supply.
* Measures go to /dev/null so that only the figures below print as name = number. Each level has a name
* of its own, because a measure that fails leaves the last value of its name in place.
let supply = v(vdd)[0]
let half = supply / 2
meas tran release_op1 when v(r)=$&half fall=1 > /dev/null
meas tran release_op5 when v(s)=$&half fall=1 > /dev/null
meas tran release_op3 when v(s)=$&half fall=2 > /dev/null
let read_op1 = release_op1 + 1u
let read_op5 = release_op5 + 1u
let read_op3 = release_op3 + 1u

meas tran level_q1_op1 find v(q1) at=$&read_op1 > /dev/null
meas tran level_q0_op1 find v(q0) at=$&read_op1 > /dev/null
meas tran level_q1_op5 find v(q1) at=$&read_op5 > /dev/null
meas tran level_q0_op5 find v(q0) at=$&read_op5 > /dev/null
meas tran level_q1_op3 find v(q1) at=$&read_op3 > /dev/null
meas tran level_q0_op3 find v(q0) at=$&read_op3 > /dev/null
meas tran level_g1_op3 find v(xdut.g1) at=$&read_op3 > /dev/null
meas tran level_g0_op3 find v(xdut.g0) at=$&read_op3 > /dev/null

* A figure stays at -1 where its level cannot be read, and then none is printed.
let q1_op1 = -1
let q0_op1 = -1
let q1_op5 = -1
let q0_op5 = -1
let q1_op3 = -1
let q0_op3 = -1
let node_low_op3 = -1
let node_high_op3 = -1
let q1_op1 = level_q1_op1 / supply
let q0_op1 = level_q0_op1 / supply
let q1_op5 = level_q1_op5 / supply
let q0_op5 = level_q0_op5 / supply
let q1_op3 = level_q1_op3 / supply
let q0_op3 = level_q0_op3 / supply
let node_low_op3 = level_g1_op3 / supply
let node_high_op3 = level_g0_op3 / supply
if level_g0_op3 lt level_g1_op3
  let node_low_op3 = level_g0_op3 / supply
  let node_high_op3 = level_g1_op3 / supply
end
if q1_op1 eq -1 or q0_op1 eq -1 or q1_op5 eq -1 or q0_op5 eq -1 or q1_op3 eq -1 or q0_op3 eq -1 or node_low_op3 eq -1 or node_high_op3 eq -1
  echo "no figure: a level could not be read"
  quit 1
end

echo "q1_op1 = $&q1_op1"
echo "q0_op1 = $&q0_op1"
echo "q1_op5 = $&q1_op5"
echo "q0_op5 = $&q0_op5"
echo "q1_op3 = $&q1_op3"
echo "q0_op3 = $&q0_op3"
echo "node_low_op3 = $&node_low_op3"
echo "node_high_op3 = $&node_high_op3"
.endc
.end
