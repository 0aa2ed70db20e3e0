* Common-mode detect

.subckt detect_inverter a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends detect_inverter

.subckt detect_nand2 a b y vdd vss wn=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends detect_nand2

.subckt detect_nand3 a b c y vdd vss wn=1u wp=1u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends detect_nand3

.subckt detect_nor2 a b y vdd vss wn=0.5u wp=2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends detect_nor2

* The gates below are sized for the 30 to 60 fF of wiring that each logic net of the drawn cell
* carries, so the kick and bias delays stay well inside the bias pulse.

* Kicked switch line: 0 V while in is low, VDD + kick from about six gate delays after in rises.
* The line is charged to VDD while kick is still low, then kick lifts it through the MIM. On
* the way down kick falls two gates after in and the pull-down follows, so the line never goes
* below ground. The pull-up PMOS conducts back into VDD once the line is more than |Vtp| above
* it, which limits the kick at fast.
.subckt detect_kick in out kick vdd vss plate=3.6u

* delay to the kick
xdelay1 in d1 vdd vss detect_inverter wn=2u wp=4u
xdelay2 d1 d2 vdd vss detect_inverter wn=2u wp=4u
xdelay3 d2 d3 vdd vss detect_inverter wn=2u wp=4u
xdelay4 d3 d4 vdd vss detect_inverter wn=2u wp=4u
xkickgate in d4 kick_b vdd vss detect_nand2 wn=2u wp=2u
* 6u/3u: the 40 to 55 fF kick plate and its wiring within about 50 ps
xkickdrive kick_b kick vdd vss detect_inverter wn=3u wp=6u

* charge to VDD between in rising and the kick
xchargegate in d3 charge_b vdd vss detect_nand2 wn=2u wp=2u
* 4u: the line, its kick plate and its wiring to VDD within the three gates before the kick
xcharge out charge_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* release after the kick has fallen
xreleasegate in kick release vdd vss detect_nor2 wn=2u wp=4u
* The upper device keeps the lower one's drain under VDD while the line is kicked.
xreleasecascode out vdd release_mid vss sg13_lv_nmos w=1u l=0.13u
xrelease release_mid release vss vss sg13_lv_nmos w=1u l=0.13u

* kick plate, square, set by the instance
xkick out kick cap_cmim w={plate} l={plate}
.ends detect_kick

.subckt cm_detect outp outn amplify output_reset_b bias cascode tail ready vdd vss

* Phases
* 4u/2u: the latch clear and the gates below, over 40 to 60 fF of drawn wiring, within one FO4
xamplifyb amplify amplify_b vdd vss detect_inverter wn=2u wp=4u
xamplifyd amplify_b amplify_d vdd vss detect_inverter wn=2u wp=4u
* Armed from the end of the output reset until the stop. Amplify is taken two gates late, so
* the reset's own fall after amplify cannot arm the detect for a moment.
xarmedgate amplify_d output_reset_b stop_b armed_b vdd vss detect_nand3 wn=4u wp=4u
* 6u/3u and 4u/2u: the stages' bias within one FO4 of the output reset's end over the drawn
* wiring, before the outputs start to fall
xarmed armed_b armed vdd vss detect_inverter wn=3u wp=6u
xarmedd armed armed_d_b vdd vss detect_inverter wn=2u wp=4u
xarmeddd armed_d_b armed_d vdd vss detect_inverter wn=2u wp=4u
xarmb armed_d arm_b vdd vss detect_inverter wn=2u wp=4u

* Threshold step from the end of the output reset until amplify falls. It stays up after the
* stop, so the far plates are back at VDD before the step leaves the sense node.
xstepgate amplify_d output_reset_b arm_step_b vdd vss detect_nand2 wn=2u wp=2u
* 4u/2u: the 10 fF step and its drawn wiring within one FO4
xarmstep arm_step_b arm vdd vss detect_inverter wn=2u wp=4u

* Running from amplify to the stop
xrungate amplify_d stop_b run_b vdd vss detect_nand2 wn=2u wp=2u
xrun run_b run vdd vss detect_inverter wn=1u wp=2u

* Sense node
* Two 10 fF units from each far plate and one onto the step line, so Cstep/2Cc is 1/4 exactly.
* The node totals about 58 fF without wiring, so the outputs keep about half of it with 28 fF.
xcouplep1 sense farp cap_cmim w=2.6u l=2.6u
xcouplep2 sense farp cap_cmim w=2.6u l=2.6u
xcouplen1 sense farn cap_cmim w=2.6u l=2.6u
xcouplen2 sense farn cap_cmim w=2.6u l=2.6u
xstep sense arm cap_cmim w=2.6u l=2.6u

* Far plates on the outputs from the amplify edge to the stop, at VDD otherwise. They join the
* outputs inside the output reset, which takes both to VDD before the threshold step.
* 2u NMOS on the kicked line for the low part of the range, 2u PMOS for the top: the plates
* follow the outputs within a few ps down to 0.4 V at ss, 1.08 V, -40 C
* 5.2u plate, about 40 fF: the kick survives the 30 to 40 fF of wiring that the drawn line
* carries; the charge PMOS clamps the line near VDD + |Vtp|
xfarkick run far_gate far_kick vdd vss detect_kick plate=5.2u
xpassnp farp far_gate outp vss sg13_lv_nmos w=2u l=0.13u
xpassnn farn far_gate outn vss sg13_lv_nmos w=2u l=0.13u
xpasspp farp run_b outp vdd sg13_lv_pmos w=2u l=0.13u
xpasspn farn run_b outn vdd sg13_lv_pmos w=2u l=0.13u
* The plates return to VDD only after the kicked line is released, so the outputs are never
* tied to VDD at the stop.
xparkgate run far_kick park vdd vss detect_nor2 wn=2u wp=4u
xparkdelay1 park park1 vdd vss detect_inverter wn=2u wp=4u
xparkdelay2 park1 park2 vdd vss detect_inverter wn=2u wp=4u
xparkdelay3 park2 park_b vdd vss detect_inverter wn=1u wp=2u
* 1u: the plates settle at VDD within the first 0.2 ns of the hold at slow
xparkp farp park_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xparkn farn park_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* Level setting in the bias pulse
* T-switch from the sense node to the first stage's output on a kicked line. While it is off
* its middle node sits at VDD, so the sense-side device has its gate 0.4 V or more below its
* source and leaks nothing measurable at fast.
* 6u plate, about 55 fF: the set switch needs 0.35 V of drive at 0.66 V with its body effect
* at ss, 1.08 V, -40 C, also with the 35 fF of wiring on the drawn line
xsetkick bias set_gate set_kick vdd vss detect_kick plate=6u
xset1 sense set_gate set_mid vss sg13_lv_nmos w=0.6u l=0.13u
xset2 set_mid set_gate first vss sg13_lv_nmos w=0.6u l=0.13u
* 0.6u: the least on-resistance at the set level 0.66 V with its body effect at ss, -40 C;
* 0.3u holds the middle node at VDD
xsetmid set_mid setting vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* The stage stays biased and the middle node released until four gates after the switch has
* opened.
xsetlate1 set_kick set_late1 vdd vss detect_inverter wn=2u wp=4u
xsetlate2 set_late1 set_late2 vdd vss detect_inverter wn=2u wp=4u
xsetlate3 set_late2 set_late3 vdd vss detect_inverter wn=2u wp=4u
xsetlate4 set_late3 set_late vdd vss detect_inverter wn=2u wp=4u
xsettinggate bias set_late setting_b vdd vss detect_nor2 wn=2u wp=4u
xsetting setting_b setting vdd vss detect_inverter wn=2u wp=4u

* Stages biased while setting and from the threshold step to the stop
xenablegate setting armed enable_b vdd vss detect_nor2 wn=2u wp=4u
xenable enable_b enable vdd vss detect_inverter wn=4u wp=4u

* First stage: NMOS common source with a footer, PMOS load
* 4u: a trip level low enough for the set switch at ss, 1.08 V, -40 C, with 6 fF of gate on
* the sense node
xfirstn first sense first_foot vss sg13_lv_nmos w=4u l=0.13u
* 4u: about 10 mV across it at typical
xfirstfoot first_foot enable vss vss sg13_lv_nmos w=4u l=0.13u
* 1.2u/0.3u load: about 90 uA at typical, so the output slews from ground to the trip level
* within about 60 ps of the crossing
xfirstload first enable_b vdd vdd sg13_lv_pmos w=1.2u l=0.3u
* holds the first stage low while unbiased, so the second stage draws nothing then
xfirsthold first enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* Second stage, a copy of the first at the same width and density, so its balance is the first
* stage's own output level. It runs from the step only, and its output sits at VDD while the
* level is set. Full width: it moves within about 30 ps at typical.
xsecondn second first second_foot vss sg13_lv_nmos w=4u l=0.13u
xsecondfoot second_foot armed_d vss vss sg13_lv_nmos w=4u l=0.13u
xsecondload second arm_b vdd vdd sg13_lv_pmos w=1.2u l=0.3u
* 0.3u: holds the output high against leakage only
xsecondhold second armed_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Trip driver
* 12u PMOS: drives the 14 um of stop pull-downs and the latch, trip up about 60 ps after the
* second stage crosses at typical
xtrip second trip vdd vss detect_inverter wn=2u wp=12u

* Reset-dominant latch, set by the trip, cleared while amplify is low
* 4u/2u NORs: the latch holds within two gate delays of the trip, before the trip falls
xlatchset stop trip stop_b vdd vss detect_nor2 wn=2u wp=4u
xlatchclear stop_b amplify_b stop vdd vss detect_nor2 wn=2u wp=4u

* One-shot charge of tail and cascode drive at the amplify edge
xpulsedelay1 amplify_d pulse1 vdd vss detect_inverter wn=2u wp=4u
xpulsedelay2 pulse1 pulse2 vdd vss detect_inverter wn=2u wp=4u
xpulsedelay3 pulse2 pulse3 vdd vss detect_inverter wn=2u wp=4u
xpulsedelay4 pulse3 pulse4 vdd vss detect_inverter wn=2u wp=4u
xpulsedelay5 pulse4 pulse_late_b vdd vss detect_inverter wn=2u wp=4u
* 3u NMOS: the 14 um of pull-up gates down within 30 ps of amplify; five gate delays of
* charge take the tail to VDD at slow
xpulsegate amplify pulse_late_b pulse_b vdd vss detect_nand2 wn=3u wp=2u

* Tail drive
* 8u: the tail load to VDD/2 160 ps after amplify at slow
xtailup tail pulse_b vdd vdd sg13_lv_pmos w=8u l=0.13u
* 0.8u keeper, a tenth of the trip pull-down: holds the tail at VDD after the one-shot against the
* gate boost's and the C1 reset's charge
xtailkeep tail run_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* 8u: tail half down within about 25 ps of the trip at typical
xtailtrip tail trip vss vss sg13_lv_nmos w=8u l=0.13u
* 4u: holds the tail low from the stop, and takes it down within 0.1 ns when amplify ends without
* one, before the next bias pulse, which its boost capacitors would otherwise pull down
xtailhold tail run_b vss vss sg13_lv_nmos w=4u l=0.13u

* Cascode drive, as the tail
* 6u up and down: the line's step capacitance is under the tail's load
xcascodeup cascode pulse_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xcascodekeep cascode run_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcascodetrip cascode trip vss vss sg13_lv_nmos w=6u l=0.13u
xcascodehold cascode run_b vss vss sg13_lv_nmos w=2u l=0.13u

* Ready once tail and cascode drive are low and the latch holds the stop
* 2u NOR and NAND: ready within one FO4 of both drives low; 4u/2u driver for stage 2's input
* and its wiring
xlow tail cascode low vdd vss detect_nor2 wn=2u wp=2u
xreadygate low stop ready_b vdd vss detect_nand2 wn=2u wp=2u
xready ready_b ready vdd vss detect_inverter wn=2u wp=4u

.ends cm_detect
