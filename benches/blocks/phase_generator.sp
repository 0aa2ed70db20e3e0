Phase generator block bench
.include ../../spice/phase_generator.sp

* drive the supply
vsupply vdd 0 {vdd}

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

xdut clk sample sample_b sample_early amplify amplify_b output_reset_b bias vdd 0 phase_generator

* Load each output with a MIM of the estimated input (15, 12, 15, 30, 12, 40 and 10 fF at typical).
* Each load returns through its own sense source, so the charge it draws can be integrated.
xcsample sample lsample cap_cmim w=3.11u l=3.11u
vlsample lsample 0 0
xcsampleb sample_b lsampleb cap_cmim w=2.78u l=2.78u
vlsampleb lsampleb 0 0
xcearly sample_early learly cap_cmim w=3.11u l=3.11u
vlearly learly 0 0
xcamplify amplify lamplify cap_cmim w=4.42u l=4.42u
vlamplify lamplify 0 0
xcamplifyb amplify_b lamplifyb cap_cmim w=2.78u l=2.78u
vlamplifyb lamplifyb 0 0
xcreset output_reset_b lreset cap_cmim w=5.11u l=5.11u
vlreset lreset 0 0
xcbias bias lbias cap_cmim w=2.53u l=2.53u
vlbias lbias 0 0

.option method=gear reltol=1e-4

.control
* save the outputs and the sense currents
save clk sample sample_b sample_early amplify amplify_b output_reset_b bias vdd
+ i(vsupply) i(vsteady) i(vlsample) i(vlsampleb) i(vlearly) i(vlamplify) i(vlamplifyb) i(vlreset) i(vlbias)
tran 2p 2059n 0 10p

* measure at half the supply
let supply = v(vdd)[0]
let half = supply/2
set level = "$&half"

* integrate supply, load and clock charge over the steady period from 13.9 ns
meas tran charge_supply integ i(vsupply) from=13.9n to=17.9n > /dev/null
let delivered = -i(vsteady) * (-i(vsteady) gt 0)
meas tran charge_clock integ delivered from=13.9n to=17.9n > /dev/null
let charge_loads = 0
foreach load vlsample vlsampleb vlearly vlamplify vlamplifyb vlreset vlbias
  let drawn = i($load) * (i($load) gt 0)
  meas tran charge_load integ drawn from=13.9n to=17.9n > /dev/null
  let charge_loads = charge_loads + charge_load
end
let energy_fj = -charge_supply*supply*1e15
let load_energy_fj = charge_loads*supply*1e15
let own_energy_fj = energy_fj - load_energy_fj
let clock_input_ff = charge_clock/supply*1e15
echo "energy_fj = $&energy_fj"
echo "load_energy_fj = $&load_energy_fj"
echo "own_energy_fj = $&own_energy_fj"
echo "clock_input_ff = $&clock_input_ff"

* average the supply current over the last 100 ns of each stop
meas tran current_high avg i(vsupply) from=917.9n to=1017.9n > /dev/null
meas tran current_low avg i(vsupply) from=1925.9n to=2025.9n > /dev/null
let idle_high_na = abs(current_high)*1e9
let idle_low_na = abs(current_low)*1e9
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"

* check that the output reset stays high and the bias pulse ends while the clock is stopped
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
meas tran first_bias_rise when v(bias)=$level rise=1 td=1017.5n > /dev/null
meas tran first_bias_fall when v(bias)=$level fall=1 td=1017.5n > /dev/null
let first_after_stop_high_bias_width_ps = (first_bias_fall - first_bias_rise)*1e12
echo "first_after_stop_high_bias_width_ps = $&first_after_stop_high_bias_width_ps"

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
  unlet t_clk_rise t_early_fall t_sample_fall t_sampleb_rise t_amp_rise t_ampb_fall t_reset_fall t_reset_rise
  unlet t_clk_fall t_amp_fall t_ampb_rise t_early_rise t_sample_rise t_sampleb_fall t_bias_rise t_bias_fall t_clk_next

  * time the rising-clock edges
  meas tran t_clk_rise when v(clk)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_early_fall when v(sample_early)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_sample_fall when v(sample)=$level fall=1 td=$rise_td > /dev/null
  meas tran t_sampleb_rise when v(sample_b)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_amp_rise when v(amplify)=$level rise=1 td=$rise_td > /dev/null
  meas tran t_ampb_fall when v(amplify_b)=$level fall=1 td=$rise_td > /dev/null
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
  let clk_to_amplify_ps = (t_amp_rise - t_clk_rise)*1e12
  let amplify_to_reset_ps = (t_reset_fall - t_amp_rise)*1e12
  let reset_width_ps = (t_reset_rise - t_reset_fall)*1e12
  let amplify_to_sample_ps = (t_sample_rise - t_amp_fall)*1e12
  let amplify_to_early_ps = (t_early_rise - t_amp_fall)*1e12
  let clk_to_bias_ps = (t_bias_rise - t_clk_fall)*1e12
  let bias_width_ps = (t_bias_fall - t_bias_rise)*1e12
  let bias_end_margin_ps = (t_clk_next - t_bias_fall)*1e12
  let clk_fall_to_amplify_ps = (t_amp_fall - t_clk_fall)*1e12
  let clk_fall_to_early_ps = (t_early_rise - t_clk_fall)*1e12
  let clk_fall_to_sample_ps = (t_sample_rise - t_clk_fall)*1e12
  let sample_b_skew_ps = max(abs(t_sampleb_rise - t_sample_fall), abs(t_sampleb_fall - t_sample_rise))*1e12
  let amplify_b_skew_ps = max(abs(t_ampb_fall - t_amp_rise), abs(t_ampb_rise - t_amp_fall))*1e12

  * count the windows that must hold at every condition
  let window_failures = (early_to_sample_ps lt 20) + (sample_to_amplify_ps lt 20) + (amplify_to_sample_ps lt 20)
  let window_failures = window_failures + (amplify_to_early_ps lt 0) + (amplify_to_reset_ps lt 0)
  let window_failures = window_failures + (reset_width_ps lt 150) + (reset_width_ps gt 320)
  let window_failures = window_failures + (clk_to_bias_ps gt 100) + (bias_width_ps lt 600) + (bias_width_ps gt 1400)
  let window_failures = window_failures + (bias_end_margin_ps lt 500)

  if ($segment = 1) | ($segment = 2)
    echo "{$prefix}clk_to_amplify_ps = $&clk_to_amplify_ps"
    echo "{$prefix}reset_width_ps = $&reset_width_ps"
  end
  if $segment = 2
    echo "{$prefix}bias_width_ps = $&bias_width_ps"
  end
  if ($segment = 0) | ($segment = 3) | ($segment = 4)
    echo "{$prefix}clk_to_sample_early_ps = $&clk_to_sample_early_ps"
    echo "{$prefix}early_to_sample_ps = $&early_to_sample_ps"
    echo "{$prefix}sample_to_amplify_ps = $&sample_to_amplify_ps"
    echo "{$prefix}clk_to_amplify_ps = $&clk_to_amplify_ps"
    echo "{$prefix}amplify_to_reset_ps = $&amplify_to_reset_ps"
    echo "{$prefix}reset_width_ps = $&reset_width_ps"
    echo "{$prefix}amplify_to_sample_ps = $&amplify_to_sample_ps"
    echo "{$prefix}amplify_to_early_ps = $&amplify_to_early_ps"
    echo "{$prefix}clk_to_bias_ps = $&clk_to_bias_ps"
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
.endc
.end
