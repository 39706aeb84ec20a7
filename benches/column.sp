* column bench: write 1 into the top-row cell of %instance%_column, then read it
Vdd vdd 0 {vdd}

* Precharge off at 0.5 ns, write pulse from 0.6 to 1.0 ns with WE and
* DIN high, precharge from 1.2 to 2.0 ns, read pulse from 2.1 ns, SAE
* 150 ps after the wordline starts to rise. The wordline falls with SAE,
* as DONE does both in the instance. The precharge returns 300 ps after
* SAE, SAE falls at 3.0 ns, and DOUT must hold after both.
Vpre pre 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.2n {vdd} 1.23n 0 2.0n 0 2.03n {vdd} 2.55n {vdd} 2.58n 0)
Vwe we 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.1n {vdd} 1.13n 0)
Vdin din 0 {vdd}
Vwl wlt 0 pwl(0 0 0.6n 0 0.63n {vdd} 1.0n {vdd} 1.03n 0 2.1n 0 2.13n {vdd} 2.25n {vdd} 2.28n 0)
Vsae sae 0 pwl(0 0 2.25n 0 2.28n {vdd} 3.0n {vdd} 3.03n 0)
%idle%
Xdut %wordlines_but_top% wlt pre sae we din dout bl blb q qb vdd 0 %instance%_column
Cdout dout 0 5f

* The top cell starts at 0 like every other cell, and DOUT starts low.
.ic v(q) = 0 v(qb) = {vdd} v(dout) = 0
%others%

.control
tran 1p 3.5n
let half = @vdd[dc] / 2

meas tran q_written find v(q) at=1.6n
meas tran qb_written find v(qb) at=1.6n
let write_ok = (q_written gt half) * (qb_written lt half)

meas tran sae_rise when v(sae)=$&half rise=1
meas tran bl_at_sae find v(bl) when v(sae)=$&half rise=1
meas tran blb_at_sae find v(blb) when v(sae)=$&half rise=1
meas tran dout_rise when v(dout)=$&half rise=1
meas tran pre_fall when v(pre)=$&half fall=2
meas tran dout_end find v(dout) at=3.5n
meas tran q_end find v(q) at=3.5n
let bl_diff_mv = (bl_at_sae - blb_at_sae) * 1000
let sae_to_dout_ps = (dout_rise - sae_rise) * 1e12
let sae_to_pre_ps = (pre_fall - sae_rise) * 1e12
let dout_to_pre_ps = (pre_fall - dout_rise) * 1e12
let dout_ok = (dout_end gt half) * (q_end gt half)
print write_ok bl_diff_mv dout_ok sae_to_dout_ps sae_to_pre_ps dout_to_pre_ps
.endc
.end
