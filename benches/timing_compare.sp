* timing compare bench: DONE of %instance%_timing against %instance%_timing_plain in the same read
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
Vwe we 0 0
Xdut clk we wlen sae done x rbl rwl vdd 0 %instance%_timing
Xplain clk we wlenp saep donep rblp rwlp vdd 0 %instance%_timing_plain

* each block drives its own copy of the loads
%loads%
%plain_loads%

.control
tran 1p 4n
let half = @vdd[dc] / 2
meas tran done_adaptive when v(done)=$&half rise=1
meas tran done_plain when v(donep)=$&half rise=1
let pushout_ps = (done_adaptive - done_plain) * 1e12
let penalty_ps = pushout_ps
print pushout_ps penalty_ps
* waveforms for the plots of our note Timing block
wrdata timing_waves.txt v(clk) v(rbl) v(x) v(done) v(rblp) v(donep)
.endc
.end
