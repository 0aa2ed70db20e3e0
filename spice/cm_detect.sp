* Common-mode detect


.subckt cm_detect outp outn amplify output_reset_b cascode tail ready vdd vss

* sense node, the sum of both outputs
* 3.6u square, 20 fF each: large against the first inverter's Miller charge, which slows the
* sense node near the trip point. The drawn node adds about 27 fF of wiring; 40 fF units made the
* drawn detect's trip jump with the step (design notes, Drawn core).
xsensep sense outp cap_cmim w=3.6u l=3.6u
xsensen sense outn cap_cmim w=3.6u l=3.6u

* sense node held at VDD except from the end of the output reset until the stop
* The hold is at a rail, so its switches have full drive at every corner, and the first inverter
* draws no current through a clock stop.
* 4u in the output reset: the widest that the reset line drives; the rising outputs still lift the
* node about 0.15 V above VDD in the reset and about 50 mV at its end (gain bench, typical)
xholdreset sense output_reset_b vdd vdd sg13_lv_pmos w=4u l=0.13u
* 1u after the stop and while amplify is low
xholdstop sense run vdd vdd sg13_lv_pmos w=1u l=0.13u

* threshold step
* 7.2u square, about 79 fF from the reset line: steps the sense node down as the hold opens. The
* drawn sense node carries about 27 fF of wiring, and the 5.6u step of the schematic design left it
* above the first inverter's trip point in the block bench; in the whole circuit the drawn detect
* still trips late at typical (design notes, Drawn core).
xstep sense reset cap_cmim w=7.2u l=7.2u
* 6u/3u: the reset line steps the capacitor and about 23 fF of wiring within the block bench's
* 0.2 ns reset; 2u/1u reached only 0.77 V in it
xresetp reset output_reset_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xresetn reset output_reset_b vss vss sg13_lv_nmos w=3u l=0.13u

* first inverter
* 4u/1.5u: skewed high, so it trips early on the falling sense node, with a gate small against the
* coupling
xfirstp first sense vdd vdd sg13_lv_pmos w=4u l=0.13u
xfirstn first sense vss vss sg13_lv_nmos w=1.5u l=0.13u

* second inverter, skewed low, so the first node's rise trips it early
* 1.5u/2u: NMOS-heavy, so it falls early as the first node rises
xsecondp second first vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsecondn second first vss vss sg13_lv_nmos w=2u l=0.13u

* regeneration from the second inverter back onto the sense node
* 1.8u square, 5 fF: once the first inverter moves, the second's fall pulls the sense node on
* through the trip point, because at ss, 1.08 V, -40 C both halves of the first inverter sit
* near threshold there and the sense node alone crosses it too slowly. It shortens the trip there
* only in part: the first inverter still takes about 0.5 ns at slow.
xregenerate sense second cap_cmim w=1.8u l=1.8u

* trip driver
* 4u/2u: drives the two stop pull-downs and the latch
xtripp trip second vdd vdd sg13_lv_pmos w=4u l=0.13u
xtripn trip second vss vss sg13_lv_nmos w=2u l=0.13u

* amplify complement
* 1.5u/1u: drives the latch clear, the keepers and the idle pull-downs, none of them timed, over
* about 30 fF of drawn wiring
xamplifyp amplify_b amplify vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xamplifyn amplify_b amplify vss vss sg13_lv_nmos w=1u l=0.13u

* reset-dominant latch: set by the trip, cleared while amplify is low
* The trip is low at every amplify edge, since the sense node is back at VDD from the stop on.
* 6u/3u NORs: the drawn stop and stop_b nets carry about 40 and 30 fF of wiring, on which the
* 2u/1u NORs took 0.5 ns to set the stop (extracted block bench, typical)
xlatchp1 stop_b_mid trip vdd vdd sg13_lv_pmos w=6u l=0.13u
xlatchp2 stop_b stop stop_b_mid vdd sg13_lv_pmos w=6u l=0.13u
xlatchn1 stop_b trip vss vss sg13_lv_nmos w=3u l=0.13u
xlatchn2 stop_b stop vss vss sg13_lv_nmos w=3u l=0.13u
xlatchp3 stop_mid amplify_b vdd vdd sg13_lv_pmos w=6u l=0.13u
xlatchp4 stop stop_b stop_mid vdd sg13_lv_pmos w=6u l=0.13u
xlatchn3 stop amplify_b vss vss sg13_lv_nmos w=3u l=0.13u
xlatchn4 stop stop_b vss vss sg13_lv_nmos w=3u l=0.13u

* tail and cascode drive: pulled up from the amplify edge until the latch holds the stop
* 3u stacked NAND: drives the two 6u pull-up gates within about 20 ps; 4u PMOS: takes them up
* over the drawn wiring within about 0.1 ns of the stop (1u took 0.3 ns, extracted block bench)
xrisep1 rise_b amplify vdd vdd sg13_lv_pmos w=4u l=0.13u
xrisep2 rise_b halted_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xrisen1 rise_b amplify rise_mid vss sg13_lv_nmos w=3u l=0.13u
xrisen2 rise_mid halted_b vss vss sg13_lv_nmos w=3u l=0.13u
* 3u/1.5u inverters for the latch complement and the sense hold: each drives about 25 fF of
* drawn wiring
xhaltedp halted_b stop vdd vdd sg13_lv_pmos w=3u l=0.13u
xhaltedn halted_b stop vss vss sg13_lv_nmos w=1.5u l=0.13u
xrunp run rise_b vdd vdd sg13_lv_pmos w=3u l=0.13u
xrunn run rise_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* tail: pulled down by the trip directly
* 6u up: 60 fF to VDD/2 within 40 ps of the amplify edge; 8u down: tail half off 50 ps after the
* trip at typical, 79 ps at slow (gain bench, stop_latency_ps)
xtailup tail rise_b vdd vdd sg13_lv_pmos w=6u l=0.13u
* 0.3u/0.5u keeper: weak against the trip pull-down, holds the tail through the integration
xtailkeep1 tail_keep stop vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xtailkeep2 tail amplify_b tail_keep vdd sg13_lv_pmos w=0.3u l=0.5u
* The pull-ups fight the trip pull-down until the latch turns them off.
xtailtrip tail trip vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xtailstop tail stop vss vss sg13_lv_nmos w=0.5u l=0.13u
* 4u idle: a 0.5u device took 0.8 ns to take the tail down when amplify ended before a stop, which
* left the C1 nodes low into the bias pulse
xtailidle tail amplify_b vss vss sg13_lv_nmos w=4u l=0.13u

* cascode drive, same timing as the tail
* 6u up: the step capacitor settles before the reset ends; 8u down: the same timing as the tail
xcascodeup cascode rise_b vdd vdd sg13_lv_pmos w=6u l=0.13u
* 1u/0.5u keeper: holds the plate against the line's droop as the cascodes turn on
xcascodekeep1 cascode_keep stop vdd vdd sg13_lv_pmos w=1u l=0.5u
xcascodekeep2 cascode amplify_b cascode_keep vdd sg13_lv_pmos w=1u l=0.5u
xcascodetrip cascode trip vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xcascodestop cascode stop vss vss sg13_lv_nmos w=0.5u l=0.13u
* 2u idle: the line is down before the next reset
xcascodeidle cascode amplify_b vss vss sg13_lv_nmos w=2u l=0.13u

* ready once tail and cascode are both low and the latch holds the stop
* skewed NOR trips near 0.1 VDD; 4u/2u driver for about 20 fF of stage-2 input and the drawn
* wiring. The NOR's and NAND's 0.5u devices took 0.5 ns on the drawn nets (extracted block bench).
xlowp1 low_mid tail vdd vdd sg13_lv_pmos w=2u l=0.13u
xlowp2 low cascode low_mid vdd sg13_lv_pmos w=2u l=0.13u
xlown1 low tail vss vss sg13_lv_nmos w=2u l=0.13u
xlown2 low cascode vss vss sg13_lv_nmos w=2u l=0.13u
xreadyp1 ready_b low vdd vdd sg13_lv_pmos w=2u l=0.13u
xreadyp2 ready_b stop vdd vdd sg13_lv_pmos w=2u l=0.13u
xreadyn1 ready_b low ready_mid vss sg13_lv_nmos w=2u l=0.13u
xreadyn2 ready_mid stop vss vss sg13_lv_nmos w=2u l=0.13u
xreadyp ready ready_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xreadyn ready ready_b vss vss sg13_lv_nmos w=2u l=0.13u

.ends cm_detect
