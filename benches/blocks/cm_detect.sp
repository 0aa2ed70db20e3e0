cm_detect block bench
.include ../../spice/cm_detect.sp

* Supplies, the block's own and the core's
vdetect vdd 0 {vdd}
vcore core 0 {vdd}

* Clock edges at 2, 6, 10, 14, 18, 22 and 26 ns, the clock then stopped high until 326 ns,
* edges at 328 and 332 ns, the clock stopped low from 334 ns, edges at 634 and 638 ns.
* Amplify follows each rising edge by 0.18 ns and each falling edge by 0.05 ns, 40 ps edges.
vamplify amplify 0 PWL(0 0
+ 2.18n 0 2.22n {vdd} 4.05n {vdd} 4.09n 0
+ 6.18n 0 6.22n {vdd} 8.05n {vdd} 8.09n 0
+ 10.18n 0 10.22n {vdd} 12.05n {vdd} 12.09n 0
+ 14.18n 0 14.22n {vdd} 16.05n {vdd} 16.09n 0
+ 18.18n 0 18.22n {vdd} 20.05n {vdd} 20.09n 0
+ 22.18n 0 22.22n {vdd} 24.05n {vdd} 24.09n 0
+ 26.18n 0 26.22n {vdd} 326.05n {vdd} 326.09n 0
+ 328.18n 0 328.22n {vdd} 330.05n {vdd} 330.09n 0
+ 332.18n 0 332.22n {vdd} 334.05n {vdd} 334.09n 0
+ 634.18n 0 634.22n {vdd} 636.05n {vdd} 636.09n 0
+ 638.18n 0 638.22n {vdd} 640.05n {vdd} 640.09n 0)

* Bias pulse from 0.1 ns to 0.8 ns after each falling clock edge, 30 ps edges
vbias bias 0 PWL(0 0
+ 0.1n 0 0.13n {vdd} 0.8n {vdd} 0.83n 0
+ 4.1n 0 4.13n {vdd} 4.8n {vdd} 4.83n 0
+ 8.1n 0 8.13n {vdd} 8.8n {vdd} 8.83n 0
+ 12.1n 0 12.13n {vdd} 12.8n {vdd} 12.83n 0
+ 16.1n 0 16.13n {vdd} 16.8n {vdd} 16.83n 0
+ 20.1n 0 20.13n {vdd} 20.8n {vdd} 20.83n 0
+ 24.1n 0 24.13n {vdd} 24.8n {vdd} 24.83n 0
+ 326.1n 0 326.13n {vdd} 326.8n {vdd} 326.83n 0
+ 330.1n 0 330.13n {vdd} 330.8n {vdd} 330.83n 0
+ 334.1n 0 334.13n {vdd} 334.8n {vdd} 334.83n 0
+ 636.1n 0 636.13n {vdd} 636.8n {vdd} 636.83n 0)

* Differential share: +d in the conversion from 10 ns, -d in the one from 14 ns, where
* d = 0.26 V / (VDD/4) puts the outputs 0.26 V either side of their common mode at the design trip
.param share = {0.26/(0.25*vdd)}
vshare share 0 PWL(0 0 10.1n 0 10.15n {share} 13.9n {share} 13.95n {-share} 17.9n {-share} 17.95n 0)

* Core stand-in off in the conversion from 18 ns: the outputs stay at VDD there for the drift
vcoreon core_on 0 PWL(0 1 18.1n 1 18.15n 0 21.9n 0 21.95n 1)

xdut outp outn amplify output_reset_b bias cascode tail ready vdd 0 cm_detect

* Tail load: the integrator's tail NMOS, the two C1 reset PMOS gates and wiring
vtailload tail tail_load 0
xtailn 0 tail_load 0 0 sg13_lv_nmos w=30u l=0.13u ng=6
xc1resetp core tail_load core core sg13_lv_pmos w=3u l=0.13u
xc1resetn core tail_load core core sg13_lv_pmos w=3u l=0.13u
xtailwire tail_load 0 cparasitic c=40f

* Cascode line: 100 fF stepped onto 100 fF fixed, with a long leak so the line has a DC level
vcascodeload cascode cascode_load 0
xcascodewire cascode_load 0 cparasitic c=35f
xcstep line cascode_load cap_cmim w=8.15u l=8.15u
xcline line 0 cap_cmim w=8.15u l=8.15u
rline line 0 100meg

* Outputs: reset PMOS and 183 fF each, about 200 fF with the detect's input and the drains
xresetp outp output_reset_b core core sg13_lv_pmos w=12u l=0.13u ng=2
xresetn outn output_reset_b core core sg13_lv_pmos w=12u l=0.13u ng=2
xcop outp 0 cap_cmim w=11u l=11u
xcon outn 0 cap_cmim w=11u l=11u

* Integration current a side by corner: 0.44 mA at 1.08 V, 0.6 mA at 1.2 V, 0.75 mA at 1.32 V
* and 0.9 mA at 1.32 V, -40 C
.param current = {(vdd < 1.1) ? 0.44e-3 : ((vdd > 1.3) ? ((temper < 0) ? 0.9e-3 : 0.75e-3) : 0.6e-3)}
* C1 interval: 280 fF falling 0.75 VDD at that current, in ns
.param interval = {280e-15*0.75*vdd/current*1e9}

* Time since the tail passed VDD/2, 1 V per ns, held after the stop and cleared while amplify is
* low, so the output reset comes once in each conversion
celapsed elapsed 0 1p
belapsed 0 elapsed i=1e-3*0.5*(1+tanh((v(tail)/{vdd}-0.5)/0.03))*max(1-v(elapsed)/5, 0)
+ -1e-2*v(elapsed)*0.5*(1-tanh((v(amplify)/{vdd}-0.5)/0.03))

* Output reset: falls with amplify and ends 0.1 ns after the tail passes VDD/2
boutputreset output_reset_b 0 v={vdd}*(1-v(amplify)/{vdd}*0.5*(1-tanh((v(elapsed)-0.1)/0.008)))

* Integration from the end of the C1 interval while tail and cascode drive are up. The
* cascodes are taken as cut once their drive has fallen by a quarter of VDD, which steps the
* line down by about 0.15 V.
.func gate() {v(core_on)*0.5*(1+tanh((v(tail)/vdd-0.5)/0.04))*0.5*(1+tanh((v(cascode)/vdd-0.75)/0.03))
+ *0.5*(1+tanh((v(elapsed)-interval)/0.008))}
bintegratep outp 0 i={current}*(1+v(share))*gate()*min(max(v(outp)/0.1, 0), 1)
bintegraten outn 0 i={current}*(1-v(share))*gate()*min(max(v(outn)/0.1, 0), 1)

* Output common mode
bcommon common 0 v=(v(outp)+v(outn))/2

.option method=gear reltol=1e-4 rshunt=1e12

.control
save amplify output_reset_b bias outp outn common tail cascode ready xdut.sense xdut.first
+ xdut.second xdut.trip xdut.stop xdut.arm xdut.far_gate xdut.set_gate xdut.farp vdetect#branch
tran 1p 642n 0 20p

meas tran supply_v max v(output_reset_b) from=1n to=2n > /dev/null
let half = supply_v/2
let missing = -1e99
let failures = 0

* Conversions with the core stand-in running
compose edges values 2n 6n 10n 14n 22n 26n 328n 332n 634n 638n
compose bias_ends values 0.8n 4.8n 8.8n 12.8n 20.8n 24.8n 326.8n 330.8n 334.8n 636.8n
let count = length(edges)
let fired = 0
let k = 0
while k < count
  let edge = edges[k]
  let level_time = bias_ends[k] - 10p
  let window_end = edge + 1.95n
  foreach name t_amplify t_tail_rise t_arm level t_cross common_cross t_tail_fall t_cascode_fall t_ready common_ready early tail_high tail_low stop_high ready_high
    let $name = missing
  end

  * A conversion whose figures are printed must measure completely. Any other counts as not
  * fired when its trip cannot be measured.
  let printed = 0
  if k = 2
    let printed = 1
  end
  if k = 3
    let printed = 1
  end
  if k = 5
    let printed = 1
  end

  * Edges, the trip level and the stop
  meas tran t_amplify when v(amplify)=half rise=1 td=$&edge > /dev/null
  meas tran t_tail_rise when v(tail)=half rise=1 td=$&edge > /dev/null
  meas tran t_arm when v(xdut.arm)=half rise=1 td=$&edge > /dev/null
  meas tran level find v(xdut.first) at=$&level_time > /dev/null
  let armed = t_arm + 20p
  * A warm-up conversion whose sense node does not cross the level after the step is counted
  * as not fired.
  let sense_armed = missing
  let sense_low = missing
  meas tran sense_armed find v(xdut.sense) at=$&armed > /dev/null
  meas tran sense_low min v(xdut.sense) from=$&armed to=$&window_end > /dev/null
  let crossing = 0
  if sense_armed > level
    if sense_low < level
      let crossing = 1
    end
  end
  if crossing + printed > 0
    meas tran t_cross when v(xdut.sense)=$&level fall=1 td=$&armed > /dev/null
    meas tran common_cross find v(common) at=$&t_cross > /dev/null
  end
  meas tran t_tail_fall when v(tail)=half fall=1 td=$&t_cross > /dev/null
  meas tran t_cascode_fall when v(cascode)=half fall=1 td=$&t_cross > /dev/null
  meas tran t_ready when v(ready)=half rise=1 td=$&t_cross > /dev/null
  meas tran common_ready find v(common) at=$&t_ready > /dev/null

  * Fired: tail high after the edge, no stop before the step, tail low, latch and ready high
  meas tran early max v(xdut.stop) from=$&edge to=$&t_arm > /dev/null
  meas tran tail_high max v(tail) from=$&edge to=$&t_arm > /dev/null
  meas tran tail_low find v(tail) at=$&window_end > /dev/null
  meas tran stop_high find v(xdut.stop) at=$&window_end > /dev/null
  meas tran ready_high find v(ready) at=$&window_end > /dev/null
  let measured = 1
  foreach name t_amplify t_tail_rise t_arm level t_cross common_cross t_tail_fall t_cascode_fall t_ready common_ready early tail_high tail_low stop_high ready_high
    if $name = missing
      echo "measurement $name failed in the conversion from $&edge s"
      let measured = 0
      if printed = 1
        let failures = failures + 1
      end
    end
  end
  if measured = 0
    let early = supply_v
  end
  if early < half
    if tail_high > 0.9*supply_v
      if tail_low < 0.1*supply_v
        if stop_high > half
          if ready_high > half
            let fired = fired + 1
          end
        end
      end
    end
  end

  let dv2 = supply_v - common_cross
  let drop = supply_v - common_ready
  let stop_last = t_tail_fall
  if t_cascode_fall > t_tail_fall
    let stop_last = t_cascode_fall
  end
  let delay = (stop_last - t_cross)*1e12
  echo "conversion from $&edge s: level $&level V, dv2 $&dv2 V, final drop $&drop V, trip delay $&delay ps"
  if k = 5
    let dv2_zero = dv2
    let drop_zero = drop
    let delay_zero = delay
    let amplify_tail = (t_tail_rise - t_amplify)*1e12
  end
  if k = 2
    let drop_positive = drop
  end
  if k = 3
    let drop_negative = drop
  end
  let k = k + 1
end

* Sense node drift in the conversion without the core stand-in
foreach name t_arm sense_start sense_end
  let $name = missing
end
meas tran t_arm when v(xdut.arm)=half rise=1 td=18n > /dev/null
let drift_start = t_arm + 50p
let drift_end = t_arm + 1.05n
meas tran sense_start find v(xdut.sense) at=$&drift_start > /dev/null
meas tran sense_end find v(xdut.sense) at=$&drift_end > /dev/null
foreach name t_arm sense_start sense_end
  if $name = missing
    echo "measurement $name failed in the drift conversion"
    let failures = failures + 1
  end
end
let drift = abs(sense_end - sense_start)*1e3

* Energy over the conversion from 26 ns with the bias pulse before it, and the two clock stops
foreach name supply_charge current_high current_low
  let $name = missing
end
meas tran supply_charge integ vdetect#branch from=24.05n to=28.05n > /dev/null
meas tran current_high avg vdetect#branch from=126n to=326n > /dev/null
meas tran current_low avg vdetect#branch from=434n to=634n > /dev/null
foreach name supply_charge current_high current_low
  if $name = missing
    echo "measurement $name failed"
    let failures = failures + 1
  end
end
let energy = -supply_charge*supply_v*1e15
let idle_high = abs(current_high)*1e9
let idle_low = abs(current_low)*1e9

* The larger departure of the two differential conversions from the zero one
let drop_diff = drop_positive
if abs(drop_negative - drop_zero) > abs(drop_positive - drop_zero)
  let drop_diff = drop_negative
end

if failures > 0
  echo "error: $&failures measurements failed"
  quit 1
end

* Threshold from the cell's capacitor ratio: one step unit on two equal units from each far plate.
* The ratio is given here, because an extracted cell renames its capacitors.
let design = 0.25*supply_v

echo
echo "delta_v2_v = $&dv2_zero"
echo "delta_v2_design_v = $&design"
echo "final_drop_v = $&drop_zero"
echo "final_drop_diff_v = $&drop_diff"
echo "trip_delay_ps = $&delay_zero"
echo "sense_drift_mv = $&drift"
echo "amplify_to_tail_ps = $&amplify_tail"
echo "fired_count = $&fired"
echo "conversions_run = $&count"
echo "energy_fj = $&energy"
echo "idle_high_na = $&idle_high"
echo "idle_low_na = $&idle_low"
.endc
.end
