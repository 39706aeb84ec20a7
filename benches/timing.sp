* timing bench: CLK to DONE and SAE, RWL fall against DONE, of %instance%_timing in a read
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
Vwe we 0 0
Xdut clk we wlen sae done x rbl rwl vdd 0 %instance%_timing

* WLEN drives one row NAND2 for each row, none selected, and SAE the
* tail devices of the sense amplifiers
%loads%

.control
tran 1p 4n
let half = @vdd[dc] / 2
meas tran clk_rise when v(clk)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran rwl_fall when v(rwl)=$&half fall=1
meas tran x_fall when v(x)=$&half fall=1
let done_ps = (done_rise - clk_rise) * 1e12
let sae_ps = (sae_rise - clk_rise) * 1e12
let rwl_ps = (rwl_rise - clk_rise) * 1e12
let rwl_after_done_ps = (rwl_fall - done_rise) * 1e12
let x_ps = (x_fall - clk_rise) * 1e12
print done_ps sae_ps rwl_ps rwl_after_done_ps x_ps
.endc
.end
