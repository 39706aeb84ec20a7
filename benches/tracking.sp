* tracking bench: CLK to TWL_RC and X, TWL_GD at the TWL_RC crossing, X recovery of %instance%_tracking
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
Xdut clk x twl_gd twl_rc vdd 0 %instance%_tracking

* X drives the gate of the prototype's 4 um footer
Xfooter 0 x 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.control
* step limit from the agreement table of the budget note
tran 1p 6n 0 1p
let half = @vdd[dc] / 2
meas tran clk_rise when v(clk)=$&half rise=1
meas tran clk_fall when v(clk)=$&half fall=1
meas tran rc_rise when v(twl_rc)=$&half rise=1
meas tran x_fall when v(x)=$&half fall=1
meas tran x_rise when v(x)=$&half rise=1
meas tran gd_at_rc find v(twl_gd) at=$&rc_rise
meas tran gd_peak max v(twl_gd) from=$&clk_rise to=$&clk_fall
let rc_ps = (rc_rise - clk_rise) * 1e12
let x_ps = (x_fall - clk_rise) * 1e12
let gd_at_rc_mv = gd_at_rc * 1e3
let gd_peak_mv = gd_peak * 1e3
let x_recover_ps = (x_rise - clk_fall) * 1e12
print rc_ps x_ps gd_at_rc_mv gd_peak_mv x_recover_ps
.endc
.end
