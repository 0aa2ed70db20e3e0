Phase generator block bench
.include ../../spice/phase_generator.sp
.include ../../spice/sampler.sp

* The tail stand-in turns on this long after amplify crosses VDD/2, less the 15 ps of its own edge.
.param tail_delay={vdd < 1.1 ? 85p : (vdd > 1.3 ? 35p : 55p)}
.param tail_width=0.8n
.option method=gear reltol=1e-4

* supplies: the phase generator alone on vdd, the integrator's reset devices on vdd_core
vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* Build the clock from segments in series, each high only while the others are low.
* The segments give four steady periods, a 1 us stop high, two periods, a 1 us stop low,
* two periods, three periods at 40% duty and four at 60% duty.
vsteady clock_1 0 PULSE(0 {vdd} 1.975n 50p 50p 1.95n 4n 4)
vstophigh clock_2 clock_1 PULSE(0 {vdd} 17.975n 50p 50p 999.95n 2000n 1)
vafterhigh clock_3 clock_2 PULSE(0 {vdd} 1019.975n 50p 50p 1.95n 4n 2)
vafterlow clock_4 clock_3 PULSE(0 {vdd} 2025.975n 50p 50p 1.95n 4n 2)
vduty40 clock_5 clock_4 PULSE(0 {vdd} 2033.975n 50p 50p 1.55n 4n 3)
vduty60 clock_source clock_5 PULSE(0 {vdd} 2045.975n 50p 50p 2.35n 4n 4)
rclock clock_source clk 100

xdut clk sample sample_b sample_early amplify amplify_b output_reset_b bias step_b tail vdd 0 phase_generator
* step driver gates and wire
xcstep step_b 0 cparasitic c=15f

* Tail stand-in: on a fixed delay after amplify, off tail_width later or with amplify, and never
* while enable is 0. A ramp of 1 V/ns, started by amplify and cleared 10 ps after amplify falls,
* times both edges.
venable enable 0 1
bramp 0 ramp I=1m*0.5*(1+tanh((v(amplify)-{vdd/2})/0.02))*0.5*(1-tanh((v(ramp)-5)/0.1))
+ -v(ramp)/10*0.5*(1-tanh((v(amplify)-{vdd/2})/0.02))
cramp ramp 0 1p
* DC path for the operating point
rramp ramp 0 1g
btailstep tail_step 0 V={vdd}*v(enable)*0.25*(1+tanh((v(ramp)-{tail_delay*1e9})/0.005))
+ *(1-tanh((v(ramp)-{(tail_delay+tail_width)*1e9})/0.005))
* 22 ps: 10-90% edge of about 50 ps
rtailedge tail_step tail_edge 1k
ctailedge tail_edge 0 22f
btail tail_drive 0 V=v(tail_edge)
vtailsense tail_drive tail 0

* Sampler as the load of sample, sample_early and amplify, with its references through their own
* source impedances and the pair's gates as a fixed capacitance
vcmsource vcm_source 0 {vdd/2}
rcm vcm_source vcm 20
vtopsource vtop_source 0 {vdd < 1.1 ? 0.5 : (vdd > 1.3 ? 0.39 : 0.44)}
rvtop vtop_source vtop 200
rinp vcm inp 100
rinn vcm inn 100
xsampler inp inn vcm vtop gate_p gate_n sampler_sample sample_b sampler_early sampler_amplify amplify_b
+ vdd_core 0 sampler
xpairp gate_p 0 cparasitic c=300f
xpairn gate_n 0 cparasitic c=300f
vsamplesense sample sampler_sample 0
vearlysense sample_early sampler_early 0
vamplifysense amplify sampler_amplify 0

* wire loads of the top level
xwiresample sample 0 cparasitic c=10f
xwiresampleb sample_b 0 cparasitic c=8f
xwireearly sample_early 0 cparasitic c=8f
xwireamplifyb amplify_b 0 cparasitic c=8f

* detect: tail drive on amplify, 30 fF with wiring
vdetectsense amplify detect_amplify 0
xdetectamplify detect_amplify 0 cparasitic c=30f

* Output reset load: the integrator's reset devices on outputs of 200 fF each, which the stand-in
* pulls towards 0.55 V while the tail is on, plus the detect's 5 fF and 40 fF of wiring
vresetsense output_reset_b reset_load 0
xrop outp reset_load vdd_core vdd_core sg13_lv_pmos w=12u l=0.13u ng=2
xron outn reset_load vdd_core vdd_core sg13_lv_pmos w=12u l=0.13u ng=2
xroshort outp reset_load outn vdd_core sg13_lv_pmos w=8u l=0.13u ng=2
xresetwire reset_load 0 cparasitic c=45f
coutp outp 0 200f
coutn outn 0 200f
boutp outp 0 I=v(tail)/{vdd}*max(v(outp)-0.55, 0)/2000
boutn outn 0 I=v(tail)/{vdd}*max(v(outn)-0.6, 0)/2000

* bias load: replica, step and line switches of the integrator, about 21 fF, the detect's 15 fF and wiring
vbiassense bias bias_load 0
xbiasload bias_load 0 cparasitic c=45f

.control
save clk sample sample_b sample_early amplify amplify_b output_reset_b bias tail vdd outp vtop vcm
+ xsampler.top_line xsampler.input_line xsampler.hold_line
+ @n.xsampler.xtopshort.nsg13_lv_nmos[vth] @n.xsampler.xinp.nsg13_lv_nmos[vth] @n.xsampler.xholdp.nsg13_lv_nmos[vth]
+ i(vsupply) i(vsteady) i(vsamplesense) i(vearlysense) i(vamplifysense) i(vdetectsense)
+ i(vresetsense) i(vbiassense) i(vtailsense)
tran 2p 2059n 0 10p

* measure at half the supply
let supply = v(vdd)[0]
let half = supply/2
set level = "$&half"
echo "running the phase generator bench at vdd = $&supply"

* Integrate the supply, each load and the clock over the steady period from 13.9 ns. A load's
* share is the charge it draws while its line rises, which the driver takes from vdd.
meas tran charge_supply integ i(vsupply) from=13.9n to=17.9n > /dev/null
let delivered = -i(vsteady) * (-i(vsteady) gt 0)
meas tran charge_clock integ delivered from=13.9n to=17.9n > /dev/null
let drawn_tail = i(vtailsense) * (i(vtailsense) lt 0)
meas tran charge_tail integ drawn_tail from=13.9n to=17.9n > /dev/null
let energy_fj = -charge_supply*supply*1e15
let charge_loads = 0
foreach load vsamplesense vearlysense vamplifysense vdetectsense vresetsense vbiassense
  let drawn = i($load) * (i($load) gt 0)
  meas tran charge_load integ drawn from=13.9n to=17.9n > /dev/null
  let load_fj = charge_load*supply*1e15
  echo "{$load}_fj = $&load_fj"
  let charge_loads = charge_loads + charge_load
end
let load_energy_fj = charge_loads*supply*1e15
let own_energy_fj = energy_fj - load_energy_fj
let clock_input_ff = charge_clock/supply*1e15
let tail_input_ff = -charge_tail/supply*1e15
echo "energy_fj = $&energy_fj"
echo "load_energy_fj = $&load_energy_fj"
echo "own_energy_fj = $&own_energy_fj"
echo "clock_input_ff = $&clock_input_ff"
echo "tail_input_ff = $&tail_input_ff"

* average the supply current over the last 100 ns of each stop
meas tran current_high avg i(vsupply) from=917.9n to=1017.9n > /dev/null
meas tran current_low avg i(vsupply) from=1925.9n to=2025.9n > /dev/null
let idle_high_na = abs(current_high)*1e9
let idle_low_na = abs(current_low)*1e9
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"

* Check that the output reset stays off and the bias pulse ends while the clock is stopped. The
* tail falls again during the stop high, so the reset stays off only if the disarm holds.
meas tran reset_min_high min v(output_reset_b) from=30n to=1017.9n > /dev/null
meas tran reset_min_low min v(output_reset_b) from=1030n to=2025.9n > /dev/null
meas tran bias_max_high max v(bias) from=30n to=1017.9n > /dev/null
meas tran bias_max_low max v(bias) from=1030n to=2025.9n > /dev/null
let stopped_reset_min_v = min(reset_min_high, reset_min_low)
let stopped_bias_max_v = max(bias_max_high, bias_max_low)
echo "stopped_reset_min_v = $&stopped_reset_min_v"
echo "stopped_bias_max_v = $&stopped_bias_max_v"
meas tran stop_bias_rise when v(bias)=$level rise=1 td=1025.5n > /dev/null
meas tran stop_bias_fall when v(bias)=$level fall=1 td=1025.5n > /dev/null
let stop_low_bias_width_ps = (stop_bias_fall - stop_bias_rise)*1e12
echo "stop_low_bias_width_ps = $&stop_low_bias_width_ps"

* Opening order at the sampler's lines in the steady conversion: each switch is off, or on, where
* its gate crosses its source plus its own threshold.
meas tran vtop_level find v(vtop) at=13.99n > /dev/null
meas tran vcm_level find v(vcm) at=13.99n > /dev/null
meas tran vth_short find @n.xsampler.xtopshort.nsg13_lv_nmos[vth] at=13.99n > /dev/null
meas tran vth_input find @n.xsampler.xinp.nsg13_lv_nmos[vth] at=13.99n > /dev/null
meas tran vth_hold find @n.xsampler.xholdp.nsg13_lv_nmos[vth] at=15n > /dev/null
let top_off_level = vtop_level + vth_short
let input_off_level = vcm_level + vth_input
let hold_on_level = vcm_level + vth_hold
meas tran top_off_at when v(xsampler.top_line)=$&top_off_level fall=1 from=13.9n to=14.6n > /dev/null
meas tran input_off_at when v(xsampler.input_line)=$&input_off_level fall=1 from=13.9n to=14.6n > /dev/null
meas tran hold_on_at when v(xsampler.hold_line)=$&hold_on_level rise=1 from=13.9n to=14.6n > /dev/null
let input_after_top_ps = (input_off_at - top_off_at)*1e12
let hold_after_input_ps = (hold_on_at - input_off_at)*1e12
echo "input_after_top_ps = $&input_after_top_ps"
echo "hold_after_input_ps = $&hold_after_input_ps"

* find the slowest 10-90% edge of any output in the steady conversion
let low_level = 0.1*supply
let high_level = 0.9*supply
set low = "$&low_level"
set high = "$&high_level"
let slowest_edge_ps = 0
foreach node sample sample_b sample_early amplify amplify_b output_reset_b bias
  meas tran edge_rise trig v($node) val=$low rise=1 td=13.5n targ v($node) val=$high rise=1 td=13.5n > /dev/null
  meas tran edge_fall trig v($node) val=$high fall=1 td=13.5n targ v($node) val=$low fall=1 td=13.5n > /dev/null
  let slowest_edge_ps = max(slowest_edge_ps, max(edge_rise, edge_fall)*1e12)
end
echo "slowest_edge_ps = $&slowest_edge_ps"

* Measure one conversion in each segment. The clock rises at rise_at, falls at fall_at
* and rises again at next_at.
foreach segment 0 1 2 3 4
  if $segment = 0
    set prefix = ""
    set rise_at = 14n
    set fall_at = 16n
    set next_at = 18n
  end
  if $segment = 1
    set prefix = "first_after_stop_high_"
    set rise_at = 1020n
    set fall_at = 1022n
    set next_at = 1024n
  end
  if $segment = 2
    set prefix = "first_after_stop_low_"
    set rise_at = 2026n
    set fall_at = 2028n
    set next_at = 2030n
  end
  if $segment = 3
    set prefix = "duty40_"
    set rise_at = 2042n
    set fall_at = 2043.6n
    set next_at = 2046n
  end
  if $segment = 4
    set prefix = "duty60_"
    set rise_at = 2054n
    set fall_at = 2056.4n
    set next_at = 2058n
  end
  let rise_from = $rise_at - 0.5n
  let fall_from = $fall_at - 0.5n
  let next_from = $next_at - 0.5n
  set rise_td = "$&rise_from"
  set fall_td = "$&fall_from"
  set next_td = "$&next_from"

  * Clear the previous segment's edges, since a failed measure keeps its old value.
  unlet t_clk_rise t_early_fall t_sample_fall t_sampleb_rise t_amp_rise t_ampb_fall t_reset_fall t_reset_rise t_tail_rise
  unlet t_clk_fall t_amp_fall t_ampb_rise t_early_rise t_sample_rise t_sampleb_fall t_bias_rise t_bias_fall t_clk_next

  * time the rising-clock edges
  meas tran t_clk_rise when v(clk)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_early_fall when v(sample_early)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_sample_fall when v(sample)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_sampleb_rise when v(sample_b)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_amp_rise when v(amplify)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_ampb_fall when v(amplify_b)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_tail_rise when v(tail)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_reset_fall when v(output_reset_b)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_reset_rise when v(output_reset_b)=$level rise=1 td=$rise_td > /dev/null

  * time the falling-clock edges
  meas tran t_clk_fall when v(clk)=$level fall=1 td=$fall_td > /dev/null
  meas tran t_amp_fall when v(amplify)=$level fall=1 td=$fall_td > /dev/null
  meas tran t_ampb_rise when v(amplify_b)=$level rise=1 td=$fall_td > /dev/null
  meas tran t_early_rise when v(sample_early)=$level rise=1 td=$fall_td > /dev/null
  meas tran t_sample_rise when v(sample)=$level rise=1 td=$fall_td > /dev/null
  meas tran t_sampleb_fall when v(sample_b)=$level fall=1 td=$fall_td > /dev/null
  meas tran t_bias_rise when v(bias)=$level rise=1 td=$fall_td > /dev/null
  meas tran t_bias_fall when v(bias)=$level fall=1 td=$fall_td > /dev/null
  meas tran t_clk_next when v(clk)=$level rise=1 td=$next_td > /dev/null

  let clk_to_sample_early_ps = (t_early_fall - t_clk_rise)*1e12
  let early_to_sample_ps = (t_sample_fall - t_early_fall)*1e12
  let sample_to_amplify_ps = (t_amp_rise - t_sample_fall)*1e12
  let clock_to_amplify_ps = (t_amp_rise - t_clk_rise)*1e12
  let clock_to_tail_ps = (t_tail_rise - t_clk_rise)*1e12
  let reset_start_ps = (t_reset_fall - t_clk_rise)*1e12
  let reset_end_after_tail_ps = (t_reset_rise - t_tail_rise)*1e12
  let amplify_to_sample_ps = (t_sample_rise - t_amp_fall)*1e12
  let amplify_to_early_ps = (t_early_rise - t_amp_fall)*1e12
  let bias_start_ps = (t_bias_rise - t_clk_fall)*1e12
  let bias_width_ps = (t_bias_fall - t_bias_rise)*1e12
  let bias_end_margin_ps = (t_clk_next - t_bias_fall)*1e12
  let clk_fall_to_amplify_ps = (t_amp_fall - t_clk_fall)*1e12
  let clk_fall_to_early_ps = (t_early_rise - t_clk_fall)*1e12
  let clk_fall_to_sample_ps = (t_sample_rise - t_clk_fall)*1e12
  let sample_b_skew_ps = max(abs(t_sampleb_rise - t_sample_fall), abs(t_sampleb_fall - t_sample_rise))*1e12
  let amplify_b_skew_ps = max(abs(t_ampb_fall - t_amp_rise), abs(t_ampb_rise - t_amp_fall))*1e12

  * count the windows that must hold at every condition
  let window_failures = (early_to_sample_ps lt 20) + (sample_to_amplify_ps lt 10) + (amplify_to_sample_ps lt 20)
  let window_failures = window_failures + (amplify_to_early_ps lt 0) + (reset_start_ps gt clock_to_amplify_ps)
  let window_failures = window_failures + (reset_end_after_tail_ps lt 0) + (reset_end_after_tail_ps gt 150)
  let window_failures = window_failures + (bias_start_ps lt clk_fall_to_early_ps) + (bias_width_ps lt 400)
  let window_failures = window_failures + (bias_width_ps gt 1400) + (bias_end_margin_ps lt 250)

  if $segment = 0
    let window_failures = window_failures + (input_after_top_ps lt 5) + (hold_after_input_ps lt 5)
  end
  if ($segment = 1) | ($segment = 2)
    echo "{$prefix}clock_to_amplify_ps = $&clock_to_amplify_ps"
    echo "{$prefix}reset_start_ps = $&reset_start_ps"
    echo "{$prefix}reset_end_after_tail_ps = $&reset_end_after_tail_ps"
  end
  if $segment = 2
    echo "{$prefix}bias_width_ps = $&bias_width_ps"
  end
  if ($segment = 0) | ($segment = 3) | ($segment = 4)
    echo "{$prefix}clk_to_sample_early_ps = $&clk_to_sample_early_ps"
    echo "{$prefix}early_to_sample_ps = $&early_to_sample_ps"
    echo "{$prefix}sample_to_amplify_ps = $&sample_to_amplify_ps"
    echo "{$prefix}clock_to_amplify_ps = $&clock_to_amplify_ps"
    echo "{$prefix}clock_to_tail_ps = $&clock_to_tail_ps"
    echo "{$prefix}reset_start_ps = $&reset_start_ps"
    echo "{$prefix}reset_end_after_tail_ps = $&reset_end_after_tail_ps"
    echo "{$prefix}amplify_to_sample_ps = $&amplify_to_sample_ps"
    echo "{$prefix}amplify_to_early_ps = $&amplify_to_early_ps"
    echo "{$prefix}bias_start_ps = $&bias_start_ps"
    echo "{$prefix}bias_width_ps = $&bias_width_ps"
    echo "{$prefix}bias_end_margin_ps = $&bias_end_margin_ps"
    echo "{$prefix}clk_fall_to_amplify_ps = $&clk_fall_to_amplify_ps"
    echo "{$prefix}clk_fall_to_early_ps = $&clk_fall_to_early_ps"
    echo "{$prefix}clk_fall_to_sample_ps = $&clk_fall_to_sample_ps"
    echo "{$prefix}sample_b_skew_ps = $&sample_b_skew_ps"
    echo "{$prefix}amplify_b_skew_ps = $&amplify_b_skew_ps"
    echo "{$prefix}window_failures = $&window_failures"
  end
end

* Rerun the steady periods with a tail that never turns on. The reset must end with the falling
* clock and be asserted again at the next rising edge.
alter venable dc=0
tran 2p 19n 0 10p
unlet t_clk_rise t_reset_fall t_reset_rise t_clk_fall t_clk_next t_reset_next
meas tran t_clk_rise when v(clk)=$level rise=1 td=13.5n > /dev/null
meas tran t_reset_fall when v(output_reset_b)=$level fall=1 td=13.5n > /dev/null
meas tran t_clk_fall when v(clk)=$level fall=1 td=15.5n > /dev/null
meas tran t_reset_rise when v(output_reset_b)=$level rise=1 td=15.5n > /dev/null
meas tran t_clk_next when v(clk)=$level rise=1 td=17.5n > /dev/null
meas tran t_reset_next when v(output_reset_b)=$level fall=1 td=17.5n > /dev/null
meas tran tail_max max v(tail) from=13.5n to=19n > /dev/null
let no_tail_reset_start_ps = (t_reset_fall - t_clk_rise)*1e12
let no_tail_reset_end_after_clock_fall_ps = (t_reset_rise - t_clk_fall)*1e12
let no_tail_next_reset_start_ps = (t_reset_next - t_clk_next)*1e12
let no_tail_max_v = tail_max
echo "no_tail_max_v = $&no_tail_max_v"
echo "no_tail_reset_start_ps = $&no_tail_reset_start_ps"
echo "no_tail_reset_end_after_clock_fall_ps = $&no_tail_reset_end_after_clock_fall_ps"
echo "no_tail_next_reset_start_ps = $&no_tail_next_reset_start_ps"
.endc
.end
