cm_detect block bench
.include ../../spice/cm_detect.sp

* Supplies, the block's own and the core's
vdetect vdd 0 {vdd}
vcore core 0 {vdd}

* Amplify and output reset, 40 ps edges
* Eight conversions every 4 ns from 2 ns, a ninth at 34 ns with the clock then stopped high
* for 1 us and low for 1 us, and two more conversions from 2034 ns.
vamplify amplify 0 PWL(0 0
+ 2n 0 2.04n {vdd} 4n {vdd} 4.04n 0
+ 6n 0 6.04n {vdd} 8n {vdd} 8.04n 0
+ 10n 0 10.04n {vdd} 12n {vdd} 12.04n 0
+ 14n 0 14.04n {vdd} 16n {vdd} 16.04n 0
+ 18n 0 18.04n {vdd} 20n {vdd} 20.04n 0
+ 22n 0 22.04n {vdd} 24n {vdd} 24.04n 0
+ 26n 0 26.04n {vdd} 28n {vdd} 28.04n 0
+ 30n 0 30.04n {vdd} 32n {vdd} 32.04n 0
+ 34n 0 34.04n {vdd} 1034n {vdd} 1034.04n 0
+ 2034n 0 2034.04n {vdd} 2036n {vdd} 2036.04n 0
+ 2038n 0 2038.04n {vdd} 2040n {vdd} 2040.04n 0)
voutput_reset output_reset_b 0 PWL(0 {vdd}
+ 2.03n {vdd} 2.07n 0 2.23n 0 2.27n {vdd}
+ 6.03n {vdd} 6.07n 0 6.23n 0 6.27n {vdd}
+ 10.03n {vdd} 10.07n 0 10.23n 0 10.27n {vdd}
+ 14.03n {vdd} 14.07n 0 14.23n 0 14.27n {vdd}
+ 18.03n {vdd} 18.07n 0 18.23n 0 18.27n {vdd}
+ 22.03n {vdd} 22.07n 0 22.23n 0 22.27n {vdd}
+ 26.03n {vdd} 26.07n 0 26.23n 0 26.27n {vdd}
+ 30.03n {vdd} 30.07n 0 30.23n 0 30.27n {vdd}
+ 34.03n {vdd} 34.07n 0 34.23n 0 34.27n {vdd}
+ 2034.03n {vdd} 2034.07n 0 2034.23n 0 2034.27n {vdd}
+ 2038.03n {vdd} 2038.07n 0 2038.23n 0 2038.27n {vdd})

* Differential share d: 0 in conversions 1 to 4, +0.35 in 5 and 6, -0.35 in 7 and 8, then 0
vshare share 0 PWL(0 0 16.5n 0 16.6n 0.35 24.5n 0.35 24.6n -0.35 32.5n -0.35 32.6n 0)

xdut outp outn amplify output_reset_b cascode tail ready vdd 0 cm_detect

* Tail load: the integrator's tail NMOS, two C1 reset PMOS gates and wiring
vtailload tail tail_load 0
xtailn 0 tail_load 0 0 sg13_lv_nmos w=20u l=0.13u
xc1resetp core tail_load core core sg13_lv_pmos w=3u l=0.13u
xc1resetn core tail_load core core sg13_lv_pmos w=3u l=0.13u
xtailwire tail_load 0 cparasitic c=8f

* Cascode line: 100 fF step capacitor on 250 fF, with a long leak so the line has a DC level
vcascodeload cascode cascode_load 0
xcstep line cascode_load cap_cmim w=8.15u l=8.15u
xcline line 0 cap_cmim w=12.9u l=12.9u
rline line 0 100meg

* Outputs: reset PMOS and 183 fF each, about 200 fF with the detect's input and the drains
xresetp outp output_reset_b core core sg13_lv_pmos w=8u l=0.13u
xresetn outn output_reset_b core core sg13_lv_pmos w=8u l=0.13u
xcop outp 0 cap_cmim w=11u l=11u
xcon outn 0 cap_cmim w=11u l=11u

* Integrating current, from 0.3 ns after the tail rises until it falls
* I0 by corner from the supply and temperature: 0.75 mA typical, 0.81 mA slow, 0.66 mA fast,
* 0.49 mA slow_hot, 1.14 mA fast_cold.
* The elapsed node counts 1 V per 0.3 ns while the tail is high and clears once it falls.
celapsed elapsed 0 1p
belapsed 0 elapsed i=3.333e-3*0.5*(1+tanh((v(tail)/{vdd}-0.5)/0.05))*max(1-v(elapsed)/1.5, 0)
+ -1e-2*v(elapsed)*0.5*(1-tanh((v(tail)/{vdd}-0.5)/0.05))
bintegratep outp 0 i=(({vdd}<1.1) ? ((temper<0) ? 0.81e-3 : 0.49e-3) : (({vdd}>1.3) ? ((temper<0) ? 1.14e-3 : 0.66e-3) : 0.75e-3))
+ *(1+v(share))*0.25*(1+tanh((v(tail)/{vdd}-0.45)/0.05))*(1+tanh((v(elapsed)-1)/0.03))
+ *min(max(v(outp)/0.1, 0), 1)
bintegraten outn 0 i=(({vdd}<1.1) ? ((temper<0) ? 0.81e-3 : 0.49e-3) : (({vdd}>1.3) ? ((temper<0) ? 1.14e-3 : 0.66e-3) : 0.75e-3))
+ *(1-v(share))*0.25*(1+tanh((v(tail)/{vdd}-0.45)/0.05))*(1+tanh((v(elapsed)-1)/0.03))
+ *min(max(v(outn)/0.1, 0), 1)


* Output common mode and the charge into the tail and cascode loads
bcommon common 0 v=(v(outp)+v(outn))/2
btailcharge tail_charge 0 v=max(i(vtailload), 0)
bcascodecharge cascode_charge 0 v=max(i(vcascodeload), 0)

.option method=gear reltol=1e-4 rshunt=1e12

.control
save amplify output_reset_b outp outn common tail cascode ready xdut.sense xdut.trip xdut.stop
+ tail_charge cascode_charge vdetect#branch
tran 1p 2042n 0 50p

meas tran supply_v max v(output_reset_b) from=1n to=2n > /dev/null
let half = supply_v/2

* Check each conversion: no fire before the output reset ends, and a full stop after it
compose starts values 2n 6n 10n 14n 18n 22n 26n 30n 34n 2034n 2038n
let count = length(starts)
let fired = 0
let early = 0
let k = 0
while k < count
  let start = starts[k]
  let armed = start + 0.25n
  let window_end = start + 1.95n
  let late_rise = start + 0.3n
  meas tran fire_early max v(xdut.stop) from=$&start to=$&armed > /dev/null
  meas tran tail_high max v(tail) from=$&start to=$&late_rise > /dev/null
  meas tran tail_low min v(tail) from=$&armed to=$&window_end > /dev/null
  meas tran latch_high max v(xdut.stop) from=$&armed to=$&window_end > /dev/null
  if fire_early > half
    let early = 1
  end
  if tail_high > 0.9*supply_v
    if tail_low < 0.2*supply_v
      if latch_high > half
        let fired = fired + 1
      end
    end
  end

  * Edges, threshold and stop in this conversion
  meas tran t_amplify when v(amplify)=$&half rise=1 td=$&start > /dev/null
  meas tran t_tail_rise when v(tail)=$&half rise=1 td=$&start > /dev/null
  meas tran t_cascode_rise when v(cascode)=$&half rise=1 td=$&start > /dev/null
  meas tran t_trip when v(xdut.trip)=$&half rise=1 td=$&armed > /dev/null
  meas tran common_trip find v(common) at=$&t_trip > /dev/null
  meas tran t_tail_fall when v(tail)=$&half fall=1 td=$&armed > /dev/null
  let level = 0.2*supply_v
  meas tran t_tail_20 when v(tail)=$&level fall=1 td=$&armed > /dev/null
  meas tran common_stop find v(common) at=$&t_tail_20 > /dev/null
  meas tran t_cascode_fall when v(cascode)=$&half fall=1 td=$&armed > /dev/null
  let level = 0.1*supply_v
  meas tran t_tail_10 when v(tail)=$&level fall=1 td=$&armed > /dev/null
  meas tran t_cascode_10 when v(cascode)=$&level fall=1 td=$&armed > /dev/null
  meas tran t_ready when v(ready)=$&half rise=1 td=$&armed > /dev/null
  let dv2 = supply_v - common_trip
  let latency = (t_tail_fall - t_trip)*1e12
  let drop = supply_v - common_stop
  let both_low = t_tail_10
  if t_cascode_10 > t_tail_10
    let both_low = t_cascode_10
  end
  let number = k + 1
  echo "conversion $&number dv2 $&dv2 V latency $&latency ps final drop $&drop V"
  if k = 0
    let dv2_first = dv2
  end
  if k = 3
    let dv2_zero = dv2
    let drop_zero = drop
    let amplify_tail = (t_tail_rise - t_amplify)*1e12
    let amplify_cascode = (t_cascode_rise - t_amplify)*1e12
    let latency_zero = latency
    let tail_cascode = (t_cascode_fall - t_tail_fall)*1e12
    let stop_term = common_trip - common_stop
    let ready_after = (t_ready - both_low)*1e12
  end
  if k = 5
    let dv2_positive = dv2
    let drop_positive = drop
  end
  if k = 7
    let dv2_negative = dv2
    let drop_negative = drop
  end
  if k = 9
    let dv2_after_stop = dv2
  end
  let k = k + 1
end

* Energy over the fourth conversion, and supply current in the two clock stops
meas tran supply_charge integ vdetect#branch from=13.9n to=17.9n > /dev/null
meas tran tail_charge_in integ v(tail_charge) from=13.9n to=17.9n > /dev/null
meas tran cascode_charge_in integ v(cascode_charge) from=13.9n to=17.9n > /dev/null
meas tran current_high avg vdetect#branch from=534n to=1034n > /dev/null
meas tran current_low avg vdetect#branch from=1534n to=2034n > /dev/null
let energy = -supply_charge*supply_v*1e15
let load_energy = (tail_charge_in + cascode_charge_in)*supply_v*1e15
let own_energy = energy - load_energy
let idle_high = abs(current_high)*1e9
let idle_low = abs(current_low)*1e9
let shift_positive = abs(dv2_positive - dv2_zero)*1e3
let shift_negative = abs(dv2_negative - dv2_zero)*1e3
let diff_shift = shift_positive
if shift_negative > shift_positive
  let diff_shift = shift_negative
end
let drop_shift = abs(drop_positive - drop_zero)*1e3
if abs(drop_negative - drop_zero)*1e3 > drop_shift
  let drop_shift = abs(drop_negative - drop_zero)*1e3
end

echo
echo "amplify_to_tail_ps = $&amplify_tail"
echo "amplify_to_cascode_ps = $&amplify_cascode"
echo "dv2_cm_v = $&dv2_zero"
let dv2_ratio = dv2_zero/supply_v
echo "dv2_ratio = $&dv2_ratio"
echo "dv2_first_v = $&dv2_first"
echo "dv2_after_stop_v = $&dv2_after_stop"
echo "dv2_diff_shift_mv = $&diff_shift"
echo "final_drop_diff_shift_mv = $&drop_shift"
echo "stop_latency_ps = $&latency_zero"
echo "tail_to_cascode_ps = $&tail_cascode"
echo "stop_term_v = $&stop_term"
echo "final_cm_drop_v = $&drop_zero"
echo "ready_after_tail_ps = $&ready_after"
echo "early_fire = $&early"
echo "fired_count = $&fired"
echo "conversions_run = $&count"
echo "energy_fj = $&energy"
echo "load_energy_fj = $&load_energy"
echo "own_energy_fj = $&own_energy"
echo "idle_high_na = $&idle_high"
echo "idle_low_na = $&idle_low"
.endc
.end
