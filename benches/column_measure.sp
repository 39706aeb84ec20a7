* column bench measurements: Xone reads a 1 and Xzero a 0 on the same SAE edge
let half = @vdd[dc] / 2
meas tran sae_rise when v(sae)=$&half rise=1

* written values as the read starts
meas tran q_one_written find v(q_one) when v(sae)=$&half rise=1
meas tran qb_one_written find v(qb_one) when v(sae)=$&half rise=1
meas tran q_zero_written find v(q_zero) when v(sae)=$&half rise=1
meas tran qb_zero_written find v(qb_zero) when v(sae)=$&half rise=1
let write_ok = (q_one_written gt half) * (qb_one_written lt half) * (q_zero_written lt half) * (qb_zero_written gt half)

* differential toward the stored value, so that a wrong-way read is negative
meas tran bl_one_at_sae find v(bl_one) when v(sae)=$&half rise=1
meas tran blb_one_at_sae find v(blb_one) when v(sae)=$&half rise=1
meas tran bl_zero_at_sae find v(bl_zero) when v(sae)=$&half rise=1
meas tran blb_zero_at_sae find v(blb_zero) when v(sae)=$&half rise=1
let bl_diff_one_mv = (bl_one_at_sae - blb_one_at_sae) * 1000
let bl_diff_zero_mv = (blb_zero_at_sae - bl_zero_at_sae) * 1000

* DOUT and the precharge return after the SAE edge
meas tran dout_one_moved when v(dout_one)=$&half rise=1 from=$&sae_rise
meas tran dout_zero_moved when v(dout_zero)=$&half fall=1 from=$&sae_rise
meas tran pre_one_back when v(xone.%precharge%)=$&half fall=1 from=$&sae_rise
meas tran pre_zero_back when v(xzero.%precharge%)=$&half fall=1 from=$&sae_rise
let sae_to_dout_one_ps = (dout_one_moved - sae_rise) * 1e12
let sae_to_dout_zero_ps = (dout_zero_moved - sae_rise) * 1e12
let sae_to_pre_one_ps = (pre_one_back - sae_rise) * 1e12
let sae_to_pre_zero_ps = (pre_zero_back - sae_rise) * 1e12
let dout_to_pre_one_ps = (pre_one_back - dout_one_moved) * 1e12
let dout_to_pre_zero_ps = (pre_zero_back - dout_zero_moved) * 1e12

* DOUT and the cell hold after SAE and the precharge have returned
let dout_one_end = v(dout_one)[length(v(dout_one)) - 1]
let dout_zero_end = v(dout_zero)[length(v(dout_zero)) - 1]
let q_one_end = v(q_one)[length(v(q_one)) - 1]
let q_zero_end = v(q_zero)[length(v(q_zero)) - 1]
let dout_ok = (dout_one_end gt half) * (q_one_end gt half) * (dout_zero_end lt half) * (q_zero_end lt half)

* the worse of the two reads
let bl_diff_mv = (bl_diff_one_mv + bl_diff_zero_mv - abs(bl_diff_one_mv - bl_diff_zero_mv)) / 2
let sae_to_dout_ps = (sae_to_dout_one_ps + sae_to_dout_zero_ps + abs(sae_to_dout_one_ps - sae_to_dout_zero_ps)) / 2
let sae_to_pre_ps = (sae_to_pre_one_ps + sae_to_pre_zero_ps + abs(sae_to_pre_one_ps - sae_to_pre_zero_ps)) / 2
let dout_to_pre_ps = (dout_to_pre_one_ps + dout_to_pre_zero_ps - abs(dout_to_pre_one_ps - dout_to_pre_zero_ps)) / 2
print bl_diff_one_mv bl_diff_zero_mv sae_to_dout_one_ps sae_to_dout_zero_ps dout_to_pre_one_ps dout_to_pre_zero_ps
print write_ok bl_diff_mv dout_ok sae_to_dout_ps sae_to_pre_ps dout_to_pre_ps
