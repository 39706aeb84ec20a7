* timing bench: CLK to DONE and SAE stage by stage, RWL fall against DONE, RBL peak of %instance%_timing in a read
* KLU alone failed the operating point of one mismatch sample of the
* extracted block, so every node gets a 1 Tohm shunt (note Budget).
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
Vwe we 0 0
* the sense amplifiers see a read with BLB 15% below VDD
Vblb blb_read 0 {0.85 * vdd}
%clock%
Xdut clkm clk we wlen sae done x rbl rwl vdd 0 %instance%_timing

%loads%

.control
* step limit from the agreement table of the budget note
tran 1p 2.5n 0 5p
let half = @vdd[dc] / 2
meas tran clk_rise when v(clk)=$&half rise=1
meas tran clkm_rise when v(clkm)=$&half rise=1
meas tran wlen_rise when v(wlen)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran rwl_rise when v(rwl)=$&half rise=1
meas tran rwl_fall when v(rwl)=$&half fall=1
meas tran x_fall when v(x)=$&half fall=1
meas tran rbl_peak max v(rbl) from=$&clk_rise to=$&done_rise
let clock_skew_ps = (clkm_rise - clk_rise) * 1e12
let done_ps = (done_rise - clk_rise) * 1e12
let sae_ps = (sae_rise - clk_rise) * 1e12
let wlen_stage_ps = (wlen_rise - clkm_rise) * 1e12
let rwl_stage_ps = (rwl_rise - wlen_rise) * 1e12
let rbl_stage_ps = (done_rise - rwl_rise) * 1e12
let sae_stage_ps = (sae_rise - done_rise) * 1e12
let rwl_ps = (rwl_rise - clk_rise) * 1e12
let rwl_after_done_ps = (rwl_fall - done_rise) * 1e12
let x_ps = (x_fall - clk_rise) * 1e12
let rbl_peak_mv = (rbl_peak - @vdd[dc]) * 1e3
print clock_skew_ps wlen_stage_ps rwl_stage_ps rbl_stage_ps sae_stage_ps
print done_ps sae_ps rwl_ps rwl_after_done_ps x_ps rbl_peak_mv
.endc
.end
