Read energy of the two modes
.include benches/lib/macro_split.sp
.include benches/lib/harness.sp
.include benches/stim/energy.sp
.include benches/stim/energy_preset.sp
.param vdd=1.2

* The array preset replaces the operating point, so every other node starts discharged.
.options klu method=gear acct
.tran 1n {stim_stop} 0 10n uic

* supply energy of eight reads in each mode, whole macro
.meas tran q_fast integ i(v_vdd) from={window_fast_start} to={window_fast_stop}
.meas tran q_le integ i(v_vdd) from={window_le_start} to={window_le_stop}

* periphery groups, fast mode
.meas tran q_reg_fast integ i(v.xdut.v_reg) from={window_fast_start} to={window_fast_stop}
.meas tran q_dec_fast integ i(v.xdut.v_dec) from={window_fast_start} to={window_fast_stop}
.meas tran q_col_fast integ i(v.xdut.v_col) from={window_fast_start} to={window_fast_stop}
.meas tran q_out_fast integ i(v.xdut.v_out) from={window_fast_start} to={window_fast_stop}
.meas tran q_col_le integ i(v.xdut.v_col) from={window_le_start} to={window_le_stop}

* per read, in pJ, and by supply group in fast mode
.meas tran e_fast_pj param='-1e12*vdd*q_fast/8'
.meas tran e_le_pj param='-1e12*vdd*q_le/8'
.meas tran e_reg_pj param='1e12*vdd*q_reg_fast/8'
.meas tran e_dec_pj param='1e12*vdd*q_dec_fast/8'
.meas tran e_col_pj param='1e12*vdd*q_col_fast/8'
.meas tran e_out_pj param='1e12*vdd*q_out_fast/8'
.meas tran e_col_le_pj param='1e12*vdd*q_col_le/8'

* F and H from the two reads, because a low-energy read senses half the columns:
* E_fast = F + H and E_le = F + H/2. H is more than the column supply's share, since the
* per-half SAE, PCHB and read-gate drivers on the other groups halve too.
.meas tran h_pj param='2*(e_fast_pj-e_le_pj)'
.meas tran f_pj param='e_fast_pj-h_pj'
.meas tran le_to_fast_ratio param='e_le_pj/e_fast_pj'

.save i(v_vdd) i(v.xdut.v_reg) i(v.xdut.v_dec) i(v.xdut.v_col) i(v.xdut.v_out)

.control
set num_threads=1
set xtrtol=7
.endc
.end
