* fo4 bench: delay of one inverter of the GD chain driving four of its kind
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)

* two shaping stages give the input a fan-out-of-four edge
Xs0 in s0 vdd 0 inv_n500_p1000
Xs1 s0 a vdd 0 inv_n500_p1000
Xa0 a a0 vdd 0 inv_n500_p1000
Xa1 a a1 vdd 0 inv_n500_p1000
Xa2 a a2 vdd 0 inv_n500_p1000

* the stage under test and its four loads
Xdut a y vdd 0 inv_n500_p1000
Xl0 y l0 vdd 0 inv_n500_p1000
Xl1 y l1 vdd 0 inv_n500_p1000
Xl2 y l2 vdd 0 inv_n500_p1000
Xl3 y l3 vdd 0 inv_n500_p1000

.control
* step limit from the agreement table of the budget note
tran 1p 3.5n 0 10p
let half = @vdd[dc] / 2
meas tran a_rise when v(a)=$&half rise=1
meas tran y_fall when v(y)=$&half fall=1
meas tran a_fall when v(a)=$&half fall=1
meas tran y_rise when v(y)=$&half rise=1
let fo4_ps = ((y_fall - a_rise) + (y_rise - a_fall)) / 2 * 1e12
print fo4_ps
.endc
.end
