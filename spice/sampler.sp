* Bottom-plate sampler

.subckt sampler inp inn vcm vtop gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss

* sample capacitors, top plate on the gate
* 22.3u square, 0.75 pF: alpha about 0.8 against the pair
xcsp gate_p bottom_p cap_cmim w=22.3u l=22.3u
xcsn gate_n bottom_n cap_cmim w=22.3u l=22.3u

* plate and route parasitics
xwirebp bottom_p vss cparasitic c=15f
xwirebn bottom_n vss cparasitic c=15f
xwiregp gate_p vss cparasitic c=3f
xwiregn gate_n vss cparasitic c=3f

* Every switch gate is a kicked line. While its switch is off, a small restore device holds the
* line at the level that switch passes (vtop or vcm), and a MIM capacitor from the phase pin
* lifts it by about 0.9 VDD. Each switch so gets about 0.9 VDD of gate drive at any vtop and
* corner, the drive charge comes from the phase pin, and vdd carries no current. sample_b
* and amplify_b are not used.

* top plates joined and to vtop
* 20u, five fingers: 20 ohm of the 60 ohm tracking loop, equal junctions on both gates
xtopshort gate_p top_line gate_n vss sg13_lv_nmos w=20u l=0.13u ng=5
* 16u: the joined plates follow the replica and the beta1 step through these within about 0.3 ns
* at ss, 1.08 V, -40 C
xtopp gate_p top_line vtop vss sg13_lv_nmos w=16u l=0.13u ng=4
xtopn gate_n top_line vtop vss sg13_lv_nmos w=16u l=0.13u ng=4
* 17u square, 0.43 pF: nine times the line
xtopkick top_line top_kick cap_cmim w=17u l=17u
* The top line rests at vcm, not at vtop, so its kick plate never draws charge from the reference.
* 3u: returns the line and its 0.43 pF kick plate to vcm within about 0.3 ns of the amplify edge
* at ss, 1.08 V, -40 C, from power-up as well
xtoprestore top_line restore_line vcm vss sg13_lv_nmos w=3u l=0.13u

* The top restore gets its own small line, kicked from vtop with the hold line. Gated by the hold
* line, it would leak 0.2 uA at fast (vcm 0.33 V above vtop) through a clock stop low, and its
* oxide would see more than VDD + 10 % there.
* 6u square, 50 fF: about seven times the restore gate and route
xrestorekick restore_line hold_kick cap_cmim w=6u l=6u
* 1u: returns the restore line within the sample phase from power-up
xrestorerestore restore_line top_line vtop vss sg13_lv_nmos w=1u l=0.13u

* The kick resistors delay the top line by about 30 ps at typical and so move the opening later
* by about the tracking lag of the loop (60 ohm into 0.75 pF).
* 2u by 7.8u rppd, about 1 kohm
xtopdelay sample_early top_kick vss rppd w=2u l=7.8u

* input switches
* 24u: 40 ohm each at typical
xinp bottom_p input_line inp vss sg13_lv_nmos w=24u l=0.13u ng=4
xinn bottom_n input_line inn vss sg13_lv_nmos w=24u l=0.13u ng=4
* 24u square, 0.86 pF: eleven times the line
xinputkick input_line input_kick cap_cmim w=24u l=24u
* The phase generator lowers sample at least 40 ps after sample_early, so the input line needs only
* a short delay to open after the top plates. A longer one keeps the input switches on into the
* hold switches' turn-on at fast.
* 2u by 0.7u rppd, about 100 ohm
xinputdelay sample input_kick vss rppd w=2u l=0.7u
* 4u: returns the line and its 0.86 pF kick plate to vcm within about 0.3 ns of the amplify edge
* at ss, 1.08 V, -40 C, also in the first conversion after power-up
xinputrestore input_line hold_line vcm vss sg13_lv_nmos w=4u l=0.13u

* bottom plates to vcm
* 12u, three fingers: input switch injection settled to 1 mV within 150 ps at slow
xholdp bottom_p hold_line vcm vss sg13_lv_nmos w=12u l=0.13u ng=3
xholdn bottom_n hold_line vcm vss sg13_lv_nmos w=12u l=0.13u ng=3
* 17.5u square, 0.46 pF: twelve times the line
xholdkick hold_line hold_kick cap_cmim w=17.5u l=17.5u
* 3u: the same for the hold line in the sample phase
xholdrestore hold_line input_line vcm vss sg13_lv_nmos w=3u l=0.13u
* The hold line lags amplify by about 15 ps, so that at fast transistors with slow passives the
* bottom plates leave the input only after the top plates have opened.
* 2u by 2.6u rppd, about 370 ohm
xholddelay amplify hold_kick vss rppd w=2u l=2.6u

* line route and kick plate parasitics
* The kick plates are Metal5 over substrate, 7.1 aF/um2 and 27.5 aF/um, plus 2 fF of route.
xwiretop top_line vss cparasitic c=3f
xwireinput input_line vss cparasitic c=3f
xwirehold hold_line vss cparasitic c=3f
xwirerestore restore_line vss cparasitic c=1f
xplatetop top_kick vss cparasitic c=6f
xplateinput input_kick vss cparasitic c=9f
xplatehold hold_kick vss cparasitic c=7f

.ends sampler
