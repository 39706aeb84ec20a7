* timing lag bench: X fall against the RBL at 10% of VDD, of %instance%_timing in a read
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

* the loads of the timing bench
%loads%

* CLK stays high for 3 ns and the run ends at 2.5 ns, well past the fall of X
* at ss_cold (about 1.4 ns). A run in which X has not fallen or the RBL has
* not reached 10% fails its measure.
.control
* step limit from the agreement table of the budget note
tran 1p 2.5n 0 5p
let half = @vdd[dc] / 2
let tenth = @vdd[dc] / 10
meas tran rbl_low when v(rbl)=$&tenth fall=1
meas tran x_fall when v(x)=$&half fall=1
let x_lag_ps = (x_fall - rbl_low) * 1e12
print x_lag_ps
.endc
.end
