* Common-mode detect


.subckt cm_detect outp outn amplify output_reset_b cascode tail ready vdd vss

* sense node, the sum of both outputs
* 2.6u square, 10 fF each
xsensep sense outp cap_cmim w=2.6u l=2.6u
xsensen sense outn cap_cmim w=2.6u l=2.6u
* 1.8u square, 5 fF on the arming line: steps the sense node up by a quarter of VDD over 2 Ca just after
* the auto-zero switch opens, which sets the threshold
xreference sense arming cap_cmim w=1.8u l=1.8u

* first inverter, auto-zeroed in the output reset
* The short holds the sense node at the inverter's own trip point while the outputs rise, so the
* threshold is the reference step over the coupling ratio whatever the outputs started from.
* 4u/2u: enough current at its trip point to slew the second inverter's gate within 50 ps
xfirstp first sense vdd vdd sg13_lv_pmos w=4u l=0.13u
xfirstn first sense first_foot vss sg13_lv_nmos w=2u l=0.13u
* 4u footer: on only from the amplify edge until the stop, so a sense node left near the trip point
* through a clock stop draws no current
xfirstfoot first_foot run vss vss sg13_lv_nmos w=4u l=0.13u
* 4u transmission gate: at ss, 1.08 V, -40 C both halves sit just below threshold at the trip
* point, so it is wide enough to settle the sense node in subthreshold within the reset
xzeron sense reset first vss sg13_lv_nmos w=4u l=0.13u
xzerop sense output_reset_b first vdd sg13_lv_pmos w=4u l=0.13u

* second inverter, skewed to trip high, so the first node at its auto-zero level reads as low
xsecondp second first vdd vdd sg13_lv_pmos w=2u l=0.13u
xsecondn second first vss vss sg13_lv_nmos w=0.5u l=0.13u

* trip driver
* 4u/2u: drives the two stop pull-downs and the latch
xtripp trip second vdd vdd sg13_lv_pmos w=4u l=0.13u
xtripn trip second vss vss sg13_lv_nmos w=2u l=0.13u

* reset phase and arming line
* 2u/1u then 1u/0.5u: the reset line drives the auto-zero gate and the arming line the 5 fF step
xresetp reset output_reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xresetn reset output_reset_b vss vss sg13_lv_nmos w=1u l=0.13u
xarmingp arming reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xarmingn arming reset vss vss sg13_lv_nmos w=0.5u l=0.13u

* armed with the reference step of this conversion's reset, and disarmed while amplify is low and
* through the output reset
xarmedp1 armed_b output_reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xarmedp2 armed_b arming vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xarmedp3 armed_b seen vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xarmedn1 armed_b output_reset_b armed_mid1 vss sg13_lv_nmos w=1.5u l=0.13u
xarmedn2 armed_mid1 arming armed_mid2 vss sg13_lv_nmos w=1.5u l=0.13u
xarmedn3 armed_mid2 seen vss vss sg13_lv_nmos w=1.5u l=0.13u

* reset seen in this conversion, so the arming waits for this conversion's reset to end
* minimum NOR latch: a light load on the reset line
xseenp1 seen_mid amplify_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xseenp2 seen seen_b seen_mid vdd sg13_lv_pmos w=1u l=0.13u
xseenn1 seen amplify_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xseenn2 seen seen_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xseenp3 seen_b_mid reset vdd vdd sg13_lv_pmos w=1u l=0.13u
xseenp4 seen_b seen seen_b_mid vdd sg13_lv_pmos w=1u l=0.13u
xseenn3 seen_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xseenn4 seen_b seen vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2u/1u: drives the two 12u armed pull-down gates
xarmedp armed armed_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xarmedn armed armed_b vss vss sg13_lv_nmos w=1u l=0.13u
* minimum amplify complement: drives small holds and keepers only
xamplifyp amplify_b amplify vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xamplifyn amplify_b amplify vss vss sg13_lv_nmos w=0.3u l=0.13u

* reset-dominant latch: set by the trip, cleared until armed and while amplify is low
* 1u/0.5u NORs: the latch drives only small holds and gates
xlatchp1 stop_b_mid trip vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatchp2 stop_b stop stop_b_mid vdd sg13_lv_pmos w=1u l=0.13u
xlatchn1 stop_b trip vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatchn2 stop_b stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatchp3 stop_mid clear vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatchp4 stop stop_b stop_mid vdd sg13_lv_pmos w=1u l=0.13u
xlatchn3 stop clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xlatchn4 stop stop_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* clear until armed and while amplify is low, minimum NAND
xclearp1 clear armed vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclearp2 clear amplify vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xclearn1 clear armed clear_mid vss sg13_lv_nmos w=1u l=0.13u
xclearn2 clear_mid amplify vss vss sg13_lv_nmos w=1u l=0.13u

* tail and cascode drive: pulled up from the amplify edge until the latch holds the stop
* 3u stacked NAND: drives the two 6u pull-up gates within about 20 ps
* The latch output, not the trip, gates the pull-ups, because the trip may still be high from the last
* conversion when amplify rises.
xrisep1 rise_b amplify vdd vdd sg13_lv_pmos w=1u l=0.13u
xrisep2 rise_b halted_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xrisen1 rise_b amplify rise_mid vss sg13_lv_nmos w=3u l=0.13u
xrisen2 rise_mid halted_b vss vss sg13_lv_nmos w=3u l=0.13u
* minimum inverters for the latch complement and the footer enable
xhaltedp halted_b stop vdd vdd sg13_lv_pmos w=1u l=0.13u
xhaltedn halted_b stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xrunp run rise_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xrunn run rise_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail: pulled down by the trip directly
* 6u up: 60 fF to VDD/2 within 40 ps of the amplify edge; 12u stacked down: under 25 ps at the stop
xtailup tail rise_b vdd vdd sg13_lv_pmos w=6u l=0.13u
* 0.3u/0.5u keeper: weak against the trip pull-down, holds the tail through the integration
xtailkeep1 tail_keep stop vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xtailkeep2 tail amplify_b tail_keep vdd sg13_lv_pmos w=0.3u l=0.5u
* The trip pull-downs are armed after the reference step, so they never fight the pull-ups.
xtailtrip tail trip tail_armed vss sg13_lv_nmos w=12u l=0.13u ng=2
xtailarmed tail_armed armed vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xtailstop tail stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xtailidle tail amplify_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode drive, same timing as the tail
* 6u up: the step capacitor settles before the reset ends; 12u stacked down: the line steps down within 25 ps
xcascodeup cascode rise_b vdd vdd sg13_lv_pmos w=6u l=0.13u
* 1u/0.5u keeper: holds the plate against the line's droop as the cascodes turn on
xcascodekeep1 cascode_keep stop vdd vdd sg13_lv_pmos w=1u l=0.5u
xcascodekeep2 cascode amplify_b cascode_keep vdd sg13_lv_pmos w=1u l=0.5u
xcascodetrip cascode trip cascode_armed vss sg13_lv_nmos w=12u l=0.13u ng=2
xcascodearmed cascode_armed armed vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xcascodestop cascode stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xcascodeidle cascode amplify_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* ready once tail and cascode are both low and the latch holds the stop
* skewed NOR trips near 0.1 VDD; 2u/1u driver for about 20 fF of stage-2 input
xlowp1 low_mid tail vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlowp2 low cascode low_mid vdd sg13_lv_pmos w=0.5u l=0.13u
xlown1 low tail vss vss sg13_lv_nmos w=2u l=0.13u
xlown2 low cascode vss vss sg13_lv_nmos w=2u l=0.13u
xreadyp1 ready_b low vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xreadyp2 ready_b stop vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xreadyn1 ready_b low ready_mid vss sg13_lv_nmos w=0.5u l=0.13u
xreadyn2 ready_mid stop vss vss sg13_lv_nmos w=0.5u l=0.13u
xreadyp ready ready_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xreadyn ready ready_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends cm_detect
