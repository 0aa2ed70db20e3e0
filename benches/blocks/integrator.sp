Integrator block bench
.include ../../spice/integrator.sp
.include ../../spice/gain_trim.sp
.include ../../spice/stage2_dac.sp

* Set wiring=1 to add the drawn block's wiring on the nets that set a ratio, and warm to
* the number of conversions at zero input before the measured ones
.param cs_side=22.36u small=4m large=33m wiring=0 warm=2
.param shift={(warm-2)*4n}
.option method=gear reltol=1e-4 rshunt=1e11

* supply and converter reference
vsupply vdd 0 {vdd}
vreference vcm 0 {vdd/2}
vstand standin_vdd 0 {vdd}
vhalf half 0 {vdd/2}
vthreshold threshold 0 {0.75*vdd}
vshift warm_shift 0 {shift}

* phases of a 4 ns period, clock rising at 2 ns + 4 ns k
vclock clock 0 pulse(0 {vdd} 2.0n 40p 40p 1.96n 4n)
vbias bias 0 pulse(0 {vdd} 0.15n 30p 30p 0.7n 4n)
vstep step_b 0 pulse(0 {vdd} 0.02n 30p 30p 0.83n 4n)
vearly early 0 pulse(0 {vdd} 0.10n 20p 20p 1.88n 4n)
vsample sample 0 pulse(0 {vdd} 0.10n 20p 20p 1.91n 4n)
vamplify amplify 0 pulse(0 {vdd} 2.0n 30p 30p 1.95n 4n)
vclear clear 0 pulse(0 {vdd} 0.3n 20p 20p 1.0n 4n)

* differential input, one value a conversion after the warm-up at zero:
* +small, -small, +large, +small, -large, +small
vinput input 0 pwl(0 0 {8.5n+shift} 0 {8.6n+shift} {small} {12.5n+shift} {small} {12.6n+shift} {-small}
+ {16.5n+shift} {-small} {16.6n+shift} {large} {20.5n+shift} {large} {20.6n+shift} {small} {24.5n+shift} {small}
+ {24.6n+shift} {-large} {28.5n+shift} {-large} {28.6n+shift} {small})
binp inp 0 v=v(vcm)+v(input)/2
binn inn 0 v=v(vcm)-v(input)/2

* sample capacitors with ideal bottom-plate and top-plate switches
xcsp gate_p bottom_p cap_cmim w={cs_side} l={cs_side}
xcsn gate_n bottom_n cap_cmim w={cs_side} l={cs_side}
sinp bottom_p inp sample 0 switch
sinn bottom_n inn sample 0 switch
sholdp bottom_p vcm amplify 0 switch
sholdn bottom_n vcm amplify 0 switch
stopp gate_p vtop early 0 switch
stopn gate_n vtop early 0 switch
.model switch sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
cwirep gate_p 0 20f
cwiren gate_n 0 20f

* Stand-in stop: tail and cascode drive rise 0.3 ns after the clock edge and fall 90 ps after
* the outputs' common mode has fallen by VDD/4. The trip is a set-reset flag cleared in the
* clock-low half, delayed by a matched line.
bcommon common 0 v=(v(outp)+v(outn))/2
vgo go 0 pulse(0 {vdd} 2.3n 40p 40p 1.5n 4n)
btrip trip_next 0 v=(v(clear) > {vdd/2}) ? 0 : (((v(go) > {vdd/2}) && (v(common) < {0.75*vdd})) || (v(trip) > {vdd/2})) ? {vdd} : 0
rtrip trip_next trip 1k
ctrip trip 0 10f
btripbuffer trip_buffered 0 v=v(trip)
tstop trip_buffered 0 trip_delayed 0 z0=100 td=68p
rstop trip_delayed 0 100
btail tail_ideal 0 v=v(go)*(1-v(trip_delayed)/{vdd})
rtail tail_ideal tail_slewed 1k
ctail tail_slewed 0 15f
btailbuffer tail 0 v=v(tail_slewed)
bcascodebuffer cascode 0 v=v(tail_slewed)

* Stand-in output reset: from the clock edge to 0.1 ns after the tail passes VDD/2
bseen seen_next 0 v=(v(clear) > {vdd/2}) ? 0 : ((v(tail) > {vdd/2}) || (v(seen) > {vdd/2})) ? {vdd} : 0
rseen seen_next seen 1k
cseen seen 0 10f
bseenbuffer seen_buffered 0 v=v(seen)
tseen seen_buffered 0 seen_delayed 0 z0=100 td=88p
rseendelayed seen_delayed 0 100
breset reset_ideal 0 v={vdd}-v(clock)*(1-v(seen_delayed)/{vdd})
rreset reset_ideal reset_slewed 1k
creset reset_slewed 0 15f
bresetbuffer output_reset_b 0 v=v(reset_slewed)

* core on its own supply, and its loads: trim at mid-code, stage-2 DAC, detect coupling
vcore core_vdd 0 {vdd}
xdut gate_p gate_n outp outn vtop cascode tail output_reset_b bias step_b core_vdd 0 integrator
xtrim outp outn 0 0 standin_vdd standin_vdd 0 gain_trim
xdac outp outn vcm 0 stage2_dac
xcouplep outp 0 cap_cmim w=3.6u l=3.6u
xcouplen outn 0 cap_cmim w=3.6u l=3.6u

* replica twin held in its bias pulse, whose reference is the replica's own level
xtwin 0 0 twin_outp twin_outn twin_vtop 0 0 standin_vdd standin_vdd standin_vdd standin_vdd 0 integrator
vtwinoutp twin_outp 0 {vdd}
vtwinoutn twin_outn 0 {vdd}

* drawn wiring on the nets that set a ratio
cwirec1p xdut.c1p 0 {wiring*81f}
cwirec1n xdut.c1n 0 {wiring*92f}
cwireoutp outp 0 {wiring*48f}
cwireoutn outn 0 {wiring*49f}
cwireline xdut.line 0 {wiring*48f}
cwirevtop vtop 0 {wiring*81f}
cwiresource xdut.source 0 {wiring*63f}
cwirestep xdut.step 0 {wiring*34f}
cwiregatep gate_p 0 {wiring*25f}
cwiregaten gate_n 0 {wiring*30f}
cwiretail tail 0 {wiring*11f}
cwirecascode cascode 0 {wiring*6f}

.tran 5p {34n+shift} 0 5p

.control
set wr_singlescale
set wr_vecnames
save v(warm_shift) v(cascode) v(half) v(threshold) v(standin_vdd) v(input) v(outp) v(outn) v(gate_p) v(gate_n) v(xdut.c1p) v(xdut.c1n) v(xdut.line) v(vtop) v(tail)
+ v(xdut.source) v(bias) v(common) v(output_reset_b) v(twin_vtop) v(xdut.step) v(trip)
+ i(vcore) i(vstand) @n.xdut.xmp1.nsg13_lv_nmos[ids] @n.xdut.xtail.nsg13_lv_nmos[ids]
+ @n.xdut.xstepp.nsg13_lv_pmos[ids] @n.xdut.xreplicasource.nsg13_lv_pmos[ids] @n.xdut.xlinesource.nsg13_lv_pmos[ids]
+ @n.xdut.xreplicadiode.nsg13_lv_pmos[ids]
+ i(btailbuffer) i(bcascodebuffer) i(bresetbuffer)
run

* outputs held before each next clock edge
meas tran shift_s find v(warm_shift) at=1n
let at_13_8 = 13.8e-9+shift_s
let at_17_8 = 17.8e-9+shift_s
let at_17_9 = 17.9e-9+shift_s
let at_21_8 = 21.8e-9+shift_s
let at_25_8 = 25.8e-9+shift_s
let at_28_86 = 28.86e-9+shift_s
let at_29_8 = 29.8e-9+shift_s
let at_29_9 = 29.9e-9+shift_s
let at_33_8 = 33.8e-9+shift_s
let at_10_0 = 10e-9+shift_s
let at_13_0 = 13e-9+shift_s
let at_14_0 = 14e-9+shift_s
let at_9_8 = 9.8e-9+shift_s
let at_9_9 = 9.9e-9+shift_s
let difference = v(outp)-v(outn)
let edge_small = 3+shift_s/4e-9
let edge_last = 8+shift_s/4e-9
meas tran zero find difference at=$&at_9_8
meas tran small_positive find difference at=$&at_13_8
meas tran small_negative find difference at=$&at_17_8
meas tran large_positive find difference at=$&at_21_8
meas tran small_after_positive find difference at=$&at_25_8
meas tran large_negative find difference at=$&at_29_8
meas tran small_after_negative find difference at=$&at_33_8
meas tran small find v(input) at=$&at_9_9
meas tran large find v(input) at=$&at_17_9
meas tran supply find v(standin_vdd) at=1n
let gain = (small_positive-small_negative)/(2*small)
let positive_pct = 100*large_positive/(large*gain)
let negative_pct = -100*large_negative/(large*gain)
let large_signal_pct = positive_pct
if abs(negative_pct-100) > abs(positive_pct-100)
  let large_signal_pct = negative_pct
end
let memory_mv = 1e3*abs(small_after_positive-small_after_negative)/gain
echo "gain = $&gain"
echo "large_signal_pct = $&large_signal_pct"
echo "large_positive_pct = $&positive_pct"
echo "large_negative_pct = $&negative_pct"
echo "memory_mv = $&memory_mv"

* integration of the +small conversion, tail on to stop
meas tran tail_on when v(tail)=v(half) rise=$&edge_small
meas tran tail_off when v(tail)=v(half) fall=$&edge_small
meas tran crossing when v(common)=v(threshold) fall=1 from=$&tail_on
let integration_ns = 1e9*(tail_off-tail_on)
let stop_delay_ps = 1e12*(tail_off-crossing)
echo "integration_ns = $&integration_ns"
echo "stop_delay_ps = $&stop_delay_ps"
let middle = (tail_on+tail_off)/2
let tail_settled = tail_on+50e-12
let pair_current = abs(@n.xdut.xtail.nsg13_lv_nmos[ids])
meas tran pair_current_mid find pair_current at=$&middle
meas tran gate_p_on find v(gate_p) at=$&tail_settled
meas tran gate_n_on find v(gate_n) at=$&tail_settled
meas tran gate_p_mid find v(gate_p) at=$&middle
meas tran gate_n_mid find v(gate_n) at=$&middle
meas tran gate_p_stop find v(gate_p) at=$&tail_off
meas tran gate_n_stop find v(gate_n) at=$&tail_off
meas tran source_mid find v(xdut.source) at=$&middle
meas tran c1p_stop find v(xdut.c1p) at=$&tail_off
meas tran c1n_stop find v(xdut.c1n) at=$&tail_off
meas tran line_on find v(xdut.line) at=$&tail_on
meas tran line_hold find v(xdut.line) at=$&at_9_9
meas tran line_stop find v(xdut.line) at=$&tail_off
meas tran common_stop min v(common) from=$&at_10_0 to=$&at_13_0
meas tran reset_end when v(output_reset_b)=v(half) rise=$&edge_small
meas tran reset_start when v(output_reset_b)=v(half) fall=$&edge_small
let pair_current_mid_ua = 1e6*pair_current_mid
let gate_cm_tail_on_v = (gate_p_on+gate_n_on)/2
let gate_cm_mid_v = (gate_p_mid+gate_n_mid)/2
let gate_cm_stop_v = (gate_p_stop+gate_n_stop)/2
let c1_at_stop_v = (c1p_stop+c1n_stop)/2
let line_at_stop_v = line_stop
let line_at_tail_on_v = line_on
let line_hold_v = line_hold
let final_cm_drop_v = supply-common_stop
let source_mid_v = source_mid
let reset_ns = 1e9*(reset_end-reset_start)
echo "pair_current_mid_ua = $&pair_current_mid_ua"
echo "gate_cm_tail_on_v = $&gate_cm_tail_on_v"
echo "gate_cm_mid_v = $&gate_cm_mid_v"
echo "gate_cm_stop_v = $&gate_cm_stop_v"
echo "source_mid_v = $&source_mid_v"
echo "c1_at_stop_v = $&c1_at_stop_v"
echo "line_hold_v = $&line_hold_v"
echo "line_at_tail_on_v = $&line_at_tail_on_v"
echo "line_at_stop_v = $&line_at_stop_v"
echo "final_cm_drop_v = $&final_cm_drop_v"
echo "output_reset_ns = $&reset_ns"

* outputs and their difference at the end of the output reset, +small after -large
meas tran reset_end_last when v(output_reset_b)=v(half) rise=$&edge_last
meas tran outp_reset find v(outp) at=$&reset_end_last
meas tran difference_reset find difference at=$&reset_end_last
let reset_low_mv = 1e3*(supply-outp_reset)
let reset_difference_mv = 1e3*abs(difference_reset)
echo "reset_low_mv = $&reset_low_mv"
echo "reset_difference_mv = $&reset_difference_mv"

* reference at the end of the first, second and last bias pulses, against the twin
meas tran vtop_first find v(vtop) at=0.86n
meas tran twin_first find v(twin_vtop) at=0.86n
meas tran vtop_second find v(vtop) at=4.86n
meas tran twin_second find v(twin_vtop) at=4.86n
meas tran vtop_last find v(vtop) at=$&at_28_86
meas tran twin_last find v(twin_vtop) at=$&at_28_86
meas tran vtop_open find v(vtop) at=$&at_29_9
let reference_error_first_mv = 1e3*(vtop_first-twin_first)
let reference_error_second_mv = 1e3*(vtop_second-twin_second)
let reference_error_mv = 1e3*(vtop_last-twin_last)
let beta1 = (vtop_open-vtop_last)/supply
echo "reference_error_first_mv = $&reference_error_first_mv"
echo "reference_error_second_mv = $&reference_error_second_mv"
echo "reference_error_mv = $&reference_error_mv"
echo "twin_vtop_v = $&twin_last"
echo "beta1 = $&beta1"

* energy of the +small conversion, clock edge to clock edge
let core_power = -supply*i(vcore)
let line_draw = -v(cascode)*i(bcascodebuffer)
let line_power = (line_draw+abs(line_draw))/2
let tail_draw = -v(tail)*i(btailbuffer)
let boost_power = (tail_draw+abs(tail_draw))/2
let step_power = supply*abs(@n.xdut.xstepp.nsg13_lv_pmos[ids])
let replica_power = supply*(abs(@n.xdut.xreplicasource.nsg13_lv_pmos[ids])+abs(@n.xdut.xlinesource.nsg13_lv_pmos[ids])+abs(@n.xdut.xreplicadiode.nsg13_lv_pmos[ids]))
meas tran core_energy integ core_power from=$&at_10_0 to=$&at_14_0
meas tran line_energy integ line_power from=$&at_10_0 to=$&at_14_0
meas tran tail_energy integ boost_power from=$&at_10_0 to=$&at_14_0
meas tran step_energy integ step_power from=$&at_10_0 to=$&at_14_0
meas tran replica_energy integ replica_power from=$&at_10_0 to=$&at_14_0
let line_replica_power = supply*abs(@n.xdut.xlinesource.nsg13_lv_pmos[ids])
meas tran line_replica_energy integ line_replica_power from=$&at_10_0 to=$&at_14_0
let energy_total_fj = 1e15*(core_energy+line_energy)
let energy_step_fj = 1e15*step_energy
let energy_replica_fj = 1e15*replica_energy
let energy_line_fj = 1e15*line_energy
let energy_core_fj = 1e15*(core_energy-step_energy-replica_energy)
echo "energy_total_fj = $&energy_total_fj"
echo "energy_core_fj = $&energy_core_fj"
echo "energy_step_fj = $&energy_step_fj"
echo "energy_line_fj = $&energy_line_fj"
echo "energy_replica_fj = $&energy_replica_fj"
let energy_line_replica_fj = 1e15*line_replica_energy
echo "energy_line_replica_fj = $&energy_line_replica_fj"
let energy_tail_drive_fj = 1e15*tail_energy
echo "energy_tail_drive_fj = $&energy_tail_drive_fj"

wrdata integrator.dat v(input) v(outp) v(outn) v(gate_p) v(gate_n) v(xdut.c1p) v(xdut.c1n) v(xdut.line) v(vtop) v(tail)
+ v(xdut.source) v(bias) v(common) v(output_reset_b) v(twin_vtop) v(xdut.step) pair_current
.endc
.end
