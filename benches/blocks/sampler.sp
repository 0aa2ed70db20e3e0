Sampler block bench
.include ../../spice/sampler.sp

* boost_delay and boost_lead move the boost edges inside amplify; at zero, boost rises and falls with amplify
.param half=16.5m small=2m cm_high=33.5m boost_level={vdd} boost_delay=0 boost_lead=0
.options method=gear reltol=1e-5 vntol=1u abstol=1p

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmsource vcm_source 0 {vdd/2}
Rcm vcm_source vcm 20
Ccm vcm 0 10p

* vcmi from a replica of one pair device with its source 0.15 V up, 0.23 V to 0.45 V over the corners
Ireplica 0 replica 2u
Xreplica replica replica replica_source vss sg13_lv_nmos w=20u l=0.5u
Vreplicasource replica_source 0 0.15
Evcmi vcmi_drive 0 replica 0 1
Rvcmi vcmi_drive vcmi 50
Cvcmi vcmi 0 1p

* inputs: two settling conversions at 0, then +4, -4, 0, +33, -33 mV, then +33 mV at 33.5 mV common mode
Vinp inp_source 0 PWL(0 {vdd/2} 8.08n {vdd/2} 8.12n {vdd/2+small} 12.08n {vdd/2+small} 12.12n {vdd/2-small}
+ 16.08n {vdd/2-small} 16.12n {vdd/2} 20.08n {vdd/2} 20.12n {vdd/2+half} 24.08n {vdd/2+half}
+ 24.12n {vdd/2-half} 28.08n {vdd/2-half} 28.12n {vdd/2+cm_high+half})
Vinn inn_source 0 PWL(0 {vdd/2} 8.08n {vdd/2} 8.12n {vdd/2-small} 12.08n {vdd/2-small} 12.12n {vdd/2+small}
+ 16.08n {vdd/2+small} 16.12n {vdd/2} 20.08n {vdd/2} 20.12n {vdd/2-half} 24.08n {vdd/2-half}
+ 24.12n {vdd/2+half} 28.08n {vdd/2+half} 28.12n {vdd/2+cm_high-half})
Rinp inp_source inp 100
Rinn inn_source inn 100

* phases, 40 ps edges: sample_early falls 80 ps before sample, 80 ps gaps around amplify
Vsample sample 0 PULSE({vdd} 0 1.98n 40p 40p 2.06n 4n)
Vsampleb sample_b 0 PULSE(0 {vdd} 1.98n 40p 40p 2.06n 4n)
Vearly sample_early 0 PULSE({vdd} 0 1.90n 40p 40p 2.14n 4n)
Vamplify amplify 0 PULSE(0 {vdd} 2.10n 40p 40p 1.82n 4n)
Vamplifyb amplify_b 0 PULSE({vdd} 0 2.10n 40p 40p 1.82n 4n)
Vboost boost 0 PULSE(0 {boost_level} {2.10n+boost_delay} 40p 40p {1.82n-boost_delay-boost_lead} 4n)

xdut inp inn vcm vcmi gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss sampler

* integrator input pair as the load, with its gate boost capacitors
Vdrain load_drain 0 {vdd}
Epairsource pair_source pair_offset vcmi 0 1
Vpairoffset pair_offset 0 -0.15
xloadp1 load_drain gate_p pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadp2 load_drain gate_p pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadp3 load_drain gate_p pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadp4 load_drain gate_p pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadn1 load_drain gate_n pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadn2 load_drain gate_n pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadn3 load_drain gate_n pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xloadn4 load_drain gate_n pair_source vss sg13_lv_nmos w=20u l=0.5u ng=4
xboostp gate_p boost cap_cmim w=11u l=11u
xboostn gate_n boost cap_cmim w=11u l=11u

* threshold replicas with body effect, 100 nA per square at 25 mV drain-source
* The integrated current error sets the gate, so the loop settles at Id = Iref. The gate never goes
* below the source, which keeps Newton away from the leakage-only solution at a negative gate.
Vtracksource track_source 0 {vdd/2+0.05}
Vtrackdrain track_drain track_source 25m
Xtrackvth track_drain track_gate track_source vss sg13_lv_nmos w=4u l=0.13u
Btrackgate track_gate 0 V=v(track_source)+max(v(track_error),0)
Itrack 0 track_error 3.08u
Ftrack track_error 0 Vtrackdrain -1
Ctrack track_error 0 10f
Rtrack track_error 0 1g
Vholdsource hold_source vcm 0
Vholddrain hold_drain hold_source 25m
Xholdvth hold_drain hold_gate hold_source vss sg13_lv_nmos w=4u l=0.13u
Bholdgate hold_gate 0 V=v(hold_source)+max(v(hold_error),0)
Ihold 0 hold_error 3.08u
Fhold hold_error 0 Vholddrain -1
Chold hold_error 0 10f
Rhold hold_error 0 1g
Etopsource top_source 0 vcmi 0 1
Vtopdrain top_drain top_source 25m
Xtopvth top_drain top_gate top_source vss sg13_lv_nmos w=4u l=0.25u
Btopgate top_gate 0 V=v(top_source)+max(v(top_error),0)
Itop 0 top_error 1.6u
Ftop top_error 0 Vtopdrain -1
Ctop top_error 0 10f
Rtop top_error 0 1g

* differential and common-mode probes
Bgatediff gate_diff 0 V=v(gate_p)-v(gate_n)
Bgatecm gate_cm 0 V=(v(gate_p)+v(gate_n))/2-v(vcmi)
Bbottomdiff bottom_diff 0 V=v(xdut.bottom_p)-v(xdut.bottom_n)
Binput input_diff 0 V=v(inp_source)-v(inn_source)

.save v(gate_diff) v(gate_cm) v(bottom_diff) v(input_diff) v(vcmi) v(vcm)
+ v(track_error) v(hold_error) v(top_error) v(xdut.sample_line) v(xdut.amplify_line)
+ i(Vdd) i(Vsample) i(Vsampleb) i(Vearly) i(Vamplify) i(Vamplifyb) i(Vcmsource)

.tran 1p 32n 0 4p

* sampled inputs and gate differentials, one conversion each
.meas tran vin_p4 FIND v(input_diff) AT=9.9n
.meas tran vin_n4 FIND v(input_diff) AT=13.9n
.meas tran vin_p33 FIND v(input_diff) AT=21.9n
.meas tran vin_n33 FIND v(input_diff) AT=25.9n
.meas tran vin_cm FIND v(input_diff) AT=29.9n
.meas tran gate_p4 AVG v(gate_diff) FROM=11.2n TO=11.9n
.meas tran gate_n4 AVG v(gate_diff) FROM=15.2n TO=15.9n
.meas tran gate_zero AVG v(gate_diff) FROM=19.2n TO=19.9n
.meas tran gate_p33 AVG v(gate_diff) FROM=23.2n TO=23.9n
.meas tran gate_n33 AVG v(gate_diff) FROM=27.2n TO=27.9n
.meas tran gate_cm AVG v(gate_diff) FROM=31.2n TO=31.9n

* attenuation from the +-4 mV pair, large-signal ratios and input-referred errors
* The -33 mV conversion follows the +33 mV one, and the last follows -33 mV, so both carry any memory.
.meas tran alpha PARAM='-(gate_p4-gate_n4)/(vin_p4-vin_n4)'
.meas tran gain_p33 PARAM='gate_p33/(-alpha*vin_p33)'
.meas tran gain_n33 PARAM='gate_n33/(-alpha*vin_n33)'
.meas tran error_p33_mv PARAM='1000*(gate_p33/(-alpha)-vin_p33)'
.meas tran error_n33_mv PARAM='1000*(gate_n33/(-alpha)-vin_n33)'
.meas tran error_zero_mv PARAM='1000*gate_zero/(-alpha)'
.meas tran error_high_cm_mv PARAM='1000*(gate_cm/(-alpha)-vin_cm)'
.meas tran sampled_error_mv PARAM='max(max(abs(error_p33_mv),abs(error_n33_mv)),abs(error_zero_mv))'
* The high common-mode error is kept apart: it comes from the pair's gate capacitance, which moves alpha with the gate level.

* tracked bottom plate 1.5 ns after the sample edge and just before the top-plate opening
.meas tran bottom_p33 FIND v(bottom_diff) AT=21.6n
.meas tran bottom_n33 FIND v(bottom_diff) AT=25.6n
.meas tran settle_error_pct PARAM='100*max(abs(bottom_p33/vin_p33-1),abs(bottom_n33/vin_n33-1))'
.meas tran open_p33 FIND v(bottom_diff) AT=21.88n
.meas tran open_n33 FIND v(bottom_diff) AT=25.88n
.meas tran open_error_pct PARAM='100*max(abs(open_p33/vin_p33-1),abs(open_n33/vin_n33-1))'

* gate differential 100 ps and 200 ps after the amplify edge, against its settled value
.meas tran gate_100ps FIND v(gate_diff) AT=22.22n
.meas tran gate_200ps FIND v(gate_diff) AT=22.32n
.meas tran amplify_100ps_pct PARAM='100*abs(gate_100ps/gate_p33-1)'
.meas tran amplify_200ps_pct PARAM='100*abs(gate_200ps/gate_p33-1)'

* gate common mode against vcmi, zero-input conversion
.meas tran cm_freeze FIND v(gate_cm) AT=17.97n
.meas tran cm_release FIND v(gate_cm) AT=18.08n
.meas tran cm_peak MAX v(gate_cm) FROM=18.08n TO=18.6n
.meas tran cm_amplify AVG v(gate_cm) FROM=19.2n TO=19.9n
.meas tran cm_freeze_mv PARAM='1000*cm_freeze'
.meas tran cm_release_mv PARAM='1000*cm_release'
.meas tran cm_amplify_mv PARAM='1000*cm_amplify'
.meas tran cm_step_mv PARAM='1000*(cm_amplify-cm_release)'
.meas tran cm_overshoot_mv PARAM='1000*(cm_peak-cm_amplify)'

* switch overdrive with body effect, input switch at vcm + 50 mV
.meas tran sample_line FIND v(xdut.sample_line) AT=29.6n
.meas tran track_vth FIND v(track_error) AT=29.6n
.meas tran overdrive_track_mv PARAM='1000*(sample_line-vdd/2-0.05-track_vth)'
.meas tran amplify_line FIND v(xdut.amplify_line) AT=19.5n
.meas tran hold_vth FIND v(hold_error) AT=19.5n
.meas tran overdrive_hold_mv PARAM='1000*(amplify_line-vdd/2-hold_vth)'
.meas tran vcmi_level FIND v(vcmi) AT=17.5n
.meas tran top_vth FIND v(top_error) AT=17.5n
.meas tran overdrive_top_mv PARAM='1000*(vdd-vcmi_level-top_vth)'

* largest gate-source drive of a switch over inputs within 50 mV of vcm, against the oxide rating of VDD
.meas tran drive_top_mv PARAM='1000*(vdd-vcmi_level)'
.meas tran drive_track_mv PARAM='1000*(sample_line-vdd/2+0.05)'
.meas tran drive_hold_mv PARAM='1000*(amplify_line-vdd/2)'

* switched capacitance of each phase net, charge on its rising edge over VDD
.meas tran charge_sample INTEG i(Vsample) FROM=16.05n TO=16.6n
.meas tran charge_sample_b INTEG i(Vsampleb) FROM=17.95n TO=18.5n
.meas tran charge_early INTEG i(Vearly) FROM=16.05n TO=16.6n
.meas tran charge_amplify INTEG i(Vamplify) FROM=18.05n TO=18.6n
.meas tran charge_amplify_b INTEG i(Vamplifyb) FROM=19.93n TO=20.5n
.meas tran cap_sample_ff PARAM='-1e15*charge_sample/vdd'
.meas tran cap_sample_b_ff PARAM='-1e15*charge_sample_b/vdd'
.meas tran cap_sample_early_ff PARAM='-1e15*charge_early/vdd'
.meas tran cap_amplify_ff PARAM='-1e15*charge_amplify/vdd'
.meas tran cap_amplify_b_ff PARAM='-1e15*charge_amplify_b/vdd'

* energy per conversion: VDD pin plus C*VDD^2 of each phase driver
.meas tran charge_vdd INTEG i(Vdd) FROM=16n TO=20n
.meas tran charge_vcm INTEG i(Vcmsource) FROM=16n TO=20n
.meas tran energy_fj PARAM='1e15*vdd*(-charge_vdd-(charge_sample+charge_sample_b+charge_early+charge_amplify+charge_amplify_b))'
.meas tran vcm_charge_fc PARAM='-1e15*charge_vcm'

.end
