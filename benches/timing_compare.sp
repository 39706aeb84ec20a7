* timing compare bench: SAE of %instance%_timing against %instance%_timing_plain in the same read
* KLU alone failed the operating point of one mismatch sample of the
* extracted block, so every node gets a 1 Tohm shunt (note Budget).
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
Vwe we 0 0
* the sense amplifiers see a read with BLB 15% below VDD
Vblb blb_read 0 {0.85 * vdd}

* each block has its own copy of the clock buffer model and of the loads
%clock%
%plain_clock%
Xdut clkm clk we wlen sae done x rbl rwl vdd 0 %instance%_timing
Xplain clkmp clk we wlenp saep donep rblp rwlp vdd 0 %instance%_timing_plain

%loads%
%plain_loads%

.control
* step limit from the agreement table of the budget note
tran 1p 2.5n 0 5p
let half = @vdd[dc] / 2
meas tran clk_rise when v(clk)=$&half rise=1
meas tran sae_adaptive when v(sae)=$&half rise=1
meas tran sae_plain when v(saep)=$&half rise=1
meas tran done_adaptive when v(done)=$&half rise=1
meas tran done_plain when v(donep)=$&half rise=1
let sae_pushout_ps = (sae_adaptive - sae_plain) * 1e12
let sae_penalty_ps = sae_pushout_ps
let done_pushout_ps = (done_adaptive - done_plain) * 1e12
let sae_ps = (sae_adaptive - clk_rise) * 1e12
let sae_plain_ps = (sae_plain - clk_rise) * 1e12
print sae_pushout_ps sae_penalty_ps done_pushout_ps sae_ps sae_plain_ps
* waveforms for the plots of our note Timing block
wrdata timing_waves.txt v(clk) v(rbl) v(x) v(done) v(sae) v(rblp) v(donep) v(saep)
.endc
.end
