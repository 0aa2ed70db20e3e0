phase generator block bench
.include ../../spice/phase_generator.sp

* Supply
vsupply vdd 0 {vdd}

* Clock, high until 0.5 ns, four conversions from 2 ns, then stopped high from 18 ns and low from 48 ns
* Starting high keeps the speed latches transparent, so the operating point is unique.
vstart ckgen ckhold PWL(0 {vdd} 0.475n {vdd} 0.525n 0)
vhold ckhold ckrun PULSE(0 {vdd} 17.975n 50p 50p 29.95n 100n 1)
vrun ckrun 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n 4)
rclk ckgen clk 100

xdut clk sample sample_b sample_early amplify amplify_b boost reset_b bias zero vdd 0 phase_generator

* Switch-gate loads, each returned through its own sense source
xcsample sample rsample cap_cmim w=8.11u l=8.11u
vlsample rsample 0 0
xcsample_b sample_b rsample_b cap_cmim w=8.11u l=8.11u
vlsample_b rsample_b 0 0
xcsample_early sample_early rsample_early cap_cmim w=6.27u l=6.27u
vlsample_early rsample_early 0 0
xcamplify amplify ramplify cap_cmim w=6.27u l=6.27u
vlamplify ramplify 0 0
xcamplify_b amplify_b ramplify_b cap_cmim w=6.27u l=6.27u
vlamplify_b ramplify_b 0 0
xcboost boost rboost cap_cmim w=16.27u l=16.27u
vlboost rboost 0 0
xcreset_b reset_b rreset_b cap_cmim w=9.95u l=9.95u
vlreset_b rreset_b 0 0
xcbias bias rbias cap_cmim w=4.42u l=4.42u
vlbias rbias 0 0
xczero zero rzero cap_cmim w=4.42u l=4.42u
vlzero rzero 0 0

* The slow corner finds no operating point without a shunt; 1 Tohm a node adds about 0.1 nA of idle current.
.option method=gear reltol=1e-4 rshunt=1e12
.tran 2p 78n

* Third conversion: clock rises at 10 ns, falls at 12 ns, rises again at 14 ns
.meas tran t_clk_rise when v(clk)='vdd/2' rise=1 td=9.5n
.meas tran t_clk_fall when v(clk)='vdd/2' fall=1 td=11.5n
.meas tran t_clk_next when v(clk)='vdd/2' rise=1 td=13.5n
.meas tran t_early_fall when v(sample_early)='vdd/2' fall=1 td=9.5n
.meas tran t_early_rise when v(sample_early)='vdd/2' rise=1 td=11.5n
.meas tran t_sample_fall when v(sample)='vdd/2' fall=1 td=9.5n
.meas tran t_sample_rise when v(sample)='vdd/2' rise=1 td=11.5n
.meas tran t_sampleb_rise when v(sample_b)='vdd/2' rise=1 td=9.5n
.meas tran t_sampleb_fall when v(sample_b)='vdd/2' fall=1 td=11.5n
.meas tran t_amp_rise when v(amplify)='vdd/2' rise=1 td=9.5n
.meas tran t_amp_fall when v(amplify)='vdd/2' fall=1 td=11.5n
.meas tran t_ampb_fall when v(amplify_b)='vdd/2' fall=1 td=9.5n
.meas tran t_ampb_rise when v(amplify_b)='vdd/2' rise=1 td=11.5n
.meas tran t_boost_rise when v(boost)='vdd/2' rise=1 td=9.5n
.meas tran t_boost_fall when v(boost)='vdd/2' fall=1 td=11.5n
.meas tran t_reset_rise when v(reset_b)='vdd/2' rise=1 td=9.5n
.meas tran t_reset_fall when v(reset_b)='vdd/2' fall=1 td=11.5n
.meas tran t_reset_next when v(reset_b)='vdd/2' rise=1 td=13.5n
.meas tran t_bias_rise when v(bias)='vdd/2' rise=1 td=11.5n
.meas tran t_bias_fall when v(bias)='vdd/2' fall=1 td=11.5n
.meas tran t_zero_rise when v(zero)='vdd/2' rise=1 td=11.5n
.meas tran t_zero_fall when v(zero)='vdd/2' fall=1 td=11.5n

* Rising clock: early opens, then sample, then amplify closes
.meas tran clk_to_sample_ps param='(t_sample_fall-t_clk_rise)*1e12'
.meas tran clk_to_amplify_ps param='(t_amp_rise-t_clk_rise)*1e12'
.meas tran early_lead_ps param='(min(t_sample_fall,t_sampleb_rise)-t_early_fall)*1e12'
.meas tran nonoverlap_sample_amplify_ps param='(min(t_amp_rise,t_ampb_fall)-max(t_sample_fall,t_sampleb_rise))*1e12'
.meas tran reset_lead_ps param='(min(t_amp_rise,t_ampb_fall)-t_reset_rise)*1e12'
.meas tran boost_rise_skew_ps param='abs(t_boost_rise-t_amp_rise)*1e12'
.meas tran amplify_b_skew_ps param='max(abs(t_ampb_fall-t_amp_rise),abs(t_ampb_rise-t_amp_fall))*1e12'
.meas tran sample_b_skew_ps param='max(abs(t_sampleb_rise-t_sample_fall),abs(t_sampleb_fall-t_sample_rise))*1e12'

* Falling clock: amplify opens, then reset, sample and early close
.meas tran amplify_fall_delay_ps param='(min(t_amp_fall,t_ampb_rise)-t_clk_fall)*1e12'
.meas tran nonoverlap_amplify_sample_ps param='(min(t_sample_rise,t_sampleb_fall)-max(t_amp_fall,t_ampb_rise))*1e12'
.meas tran early_lag_ps param='(t_early_rise-max(t_sample_rise,t_sampleb_fall))*1e12'
.meas tran reset_lag_ps param='(t_reset_fall-max(t_amp_fall,t_ampb_rise))*1e12'
.meas tran boost_fall_skew_ps param='abs(t_boost_fall-t_amp_fall)*1e12'

* Pulses in the clock-low half
.meas tran bias_width_ps param='(t_bias_fall-t_bias_rise)*1e12'
.meas tran bias_start_ps param='(t_bias_rise-max(t_amp_fall,t_ampb_rise))*1e12'
.meas tran bias_end_to_clk_ps param='(t_clk_next-t_bias_fall)*1e12'
.meas tran zero_width_ps param='(t_zero_fall-t_zero_rise)*1e12'
.meas tran zero_start_ps param='(t_zero_rise-t_reset_fall)*1e12'
.meas tran zero_end_to_reset_ps param='(t_reset_next-t_zero_fall)*1e12'
.meas tran zero_end_to_clk_ps param='(t_clk_next-t_zero_fall)*1e12'

* Edges, 10 to 90 percent
.meas tran boost_rise_s trig v(boost) val='0.1*vdd' rise=1 td=9.5n targ v(boost) val='0.9*vdd' rise=1 td=9.5n
.meas tran boost_fall_s trig v(boost) val='0.9*vdd' fall=1 td=11.5n targ v(boost) val='0.1*vdd' fall=1 td=11.5n
.meas tran reset_b_rise_s trig v(reset_b) val='0.1*vdd' rise=1 td=9.5n targ v(reset_b) val='0.9*vdd' rise=1 td=9.5n
.meas tran reset_b_fall_s trig v(reset_b) val='0.9*vdd' fall=1 td=11.5n targ v(reset_b) val='0.1*vdd' fall=1 td=11.5n
.meas tran sample_edge_r_s trig v(sample) val='0.1*vdd' rise=1 td=11.5n targ v(sample) val='0.9*vdd' rise=1 td=11.5n
.meas tran sample_edge_f_s trig v(sample) val='0.9*vdd' fall=1 td=9.5n targ v(sample) val='0.1*vdd' fall=1 td=9.5n
.meas tran sampleb_edge_r_s trig v(sample_b) val='0.1*vdd' rise=1 td=9.5n targ v(sample_b) val='0.9*vdd' rise=1 td=9.5n
.meas tran sampleb_edge_f_s trig v(sample_b) val='0.9*vdd' fall=1 td=11.5n targ v(sample_b) val='0.1*vdd' fall=1 td=11.5n
.meas tran early_edge_r_s trig v(sample_early) val='0.1*vdd' rise=1 td=11.5n targ v(sample_early) val='0.9*vdd' rise=1 td=11.5n
.meas tran early_edge_f_s trig v(sample_early) val='0.9*vdd' fall=1 td=9.5n targ v(sample_early) val='0.1*vdd' fall=1 td=9.5n
.meas tran amp_edge_r_s trig v(amplify) val='0.1*vdd' rise=1 td=9.5n targ v(amplify) val='0.9*vdd' rise=1 td=9.5n
.meas tran amp_edge_f_s trig v(amplify) val='0.9*vdd' fall=1 td=11.5n targ v(amplify) val='0.1*vdd' fall=1 td=11.5n
.meas tran ampb_edge_r_s trig v(amplify_b) val='0.1*vdd' rise=1 td=11.5n targ v(amplify_b) val='0.9*vdd' rise=1 td=11.5n
.meas tran ampb_edge_f_s trig v(amplify_b) val='0.9*vdd' fall=1 td=9.5n targ v(amplify_b) val='0.1*vdd' fall=1 td=9.5n
.meas tran bias_edge_r_s trig v(bias) val='0.1*vdd' rise=1 td=11.5n targ v(bias) val='0.9*vdd' rise=1 td=11.5n
.meas tran bias_edge_f_s trig v(bias) val='0.9*vdd' fall=1 td=11.5n targ v(bias) val='0.1*vdd' fall=1 td=11.5n
.meas tran zero_edge_r_s trig v(zero) val='0.1*vdd' rise=1 td=11.5n targ v(zero) val='0.9*vdd' rise=1 td=11.5n
.meas tran zero_edge_f_s trig v(zero) val='0.9*vdd' fall=1 td=11.5n targ v(zero) val='0.1*vdd' fall=1 td=11.5n
.meas tran boost_rise_ps param='boost_rise_s*1e12'
.meas tran boost_fall_ps param='boost_fall_s*1e12'
.meas tran reset_b_rise_ps param='reset_b_rise_s*1e12'
.meas tran reset_b_fall_ps param='reset_b_fall_s*1e12'
.meas tran other_edge_ps param='max(max(max(max(sample_edge_r_s,sample_edge_f_s),max(sampleb_edge_r_s,sampleb_edge_f_s)),max(max(early_edge_r_s,early_edge_f_s),max(amp_edge_r_s,amp_edge_f_s))),max(max(ampb_edge_r_s,ampb_edge_f_s),max(max(bias_edge_r_s,bias_edge_f_s),max(zero_edge_r_s,zero_edge_f_s))))*1e12'

* Energy over one steady period, total and into the loads
.meas tran charge_supply integ i(vsupply) from=9.9n to=13.9n
.meas tran q_sample integ par('max(i(vlsample),0)') from=9.9n to=13.9n
.meas tran q_sample_b integ par('max(i(vlsample_b),0)') from=9.9n to=13.9n
.meas tran q_sample_early integ par('max(i(vlsample_early),0)') from=9.9n to=13.9n
.meas tran q_amplify integ par('max(i(vlamplify),0)') from=9.9n to=13.9n
.meas tran q_amplify_b integ par('max(i(vlamplify_b),0)') from=9.9n to=13.9n
.meas tran q_boost integ par('max(i(vlboost),0)') from=9.9n to=13.9n
.meas tran q_reset_b integ par('max(i(vlreset_b),0)') from=9.9n to=13.9n
.meas tran q_bias integ par('max(i(vlbias),0)') from=9.9n to=13.9n
.meas tran q_zero integ par('max(i(vlzero),0)') from=9.9n to=13.9n
.meas tran energy_fj param='-charge_supply*vdd*1e15'
.meas tran load_energy_fj param='(q_sample+q_sample_b+q_sample_early+q_amplify+q_amplify_b+q_boost+q_reset_b+q_bias+q_zero)*vdd*1e15'
.meas tran own_energy_fj param='energy_fj-load_energy_fj'

* Supply current with the clock stopped
.meas tran current_high avg i(vsupply) from=38n to=47.9n
.meas tran current_low avg i(vsupply) from=68n to=77.9n
.meas tran idle_high_na param='abs(current_high)*1e9'
.meas tran idle_low_na param='abs(current_low)*1e9'
.end
