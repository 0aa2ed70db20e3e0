* Phase generator

.subckt phase_inverter a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends phase_inverter

* Input b drives the PMOS next to the output, so it should carry the later edge.
.subckt phase_nor2 a b y vdd vss wna=0.5u wnb=0.5u wp=2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wna} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wnb} l=0.13u
.ends phase_nor2

* Input a drives the NMOS next to the output, so it should carry the later edge.
.subckt phase_nand2 a b y vdd vss wna=1u wnb=1u wpa=1u wpb=1u
xpa y a vdd vdd sg13_lv_pmos w={wpa} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u
xna y a mid vss sg13_lv_nmos w={wna} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wnb} l=0.13u
.ends phase_nand2

* Reset delay: slow fall through the rppd after the clock rises, fast recovery when it falls.
* The rppd's own substrate capacitance is the timing capacitor, so no MIM is needed.
.subckt phase_delay_reset clk late vdd vss
* 1.9u: restores the node in the clock-low half against the feedback device
xrestore slow clk vdd vdd sg13_lv_pmos w=1.9u l=0.13u
* 60u: about 31 kohm and 5.7 fF, ends the reset 0.4 ns after the rising clock at typical
xr slow bottom vss rppd w=0.5u l=60u
* 1.3u: keeps the switch resistance small against the rppd at ss
xdischarge bottom clk vss vss sg13_lv_nmos w=1.3u l=0.13u

* read the node near half supply
* 0.55u/0.25u: trips near VDD/2 with 2 fF on the node
xreadp late slow vdd vdd sg13_lv_pmos w=0.55u l=0.13u
xreadn late slow vss vss sg13_lv_nmos w=0.25u l=0.15u

* Snap the node low once the reader flips, to shorten the slow-input transition.
* The feedback device must stay several times weaker than the restore PMOS, or the cell latches mid-rail.
* 0.2u: a fifth of the restore PMOS strength
xfeedback slow late vss vss sg13_lv_nmos w=0.2u l=0.13u
.ends phase_delay_reset

* Bias delay: slow rise through the rppd after the clock falls, fast recovery when it rises.
.subckt phase_delay_bias clk late_b vdd vss
* 1.25u: keeps the switch resistance small against the rppd at ss
xcharge top clk vdd vdd sg13_lv_pmos w=1.25u l=0.13u
* 168u: about 87 kohm and 16 fF, 0.7 ns of the 1 ns bias pulse at typical
xr top slow vss rppd w=0.5u l=168u
* 0.35u: three times the feedback PMOS, so the rising clock always clears the node
xrestore slow clk vss vss sg13_lv_nmos w=0.35u l=0.13u

* Read the node near half supply.
* A 0.13u reader sits in subthreshold at its trip point at ss, 1.08 V, -40 C, and then lags the
* node by 0.5 ns. The longer devices have 0.07 V (PMOS) and 0.16 V (NMOS) lower thresholds.
* 0.15u/0.4u NMOS, 0.45u/0.23u PMOS: low crowbar current while the node ramps for 1 ns
xreadp late_b slow vdd vdd sg13_lv_pmos w=0.45u l=0.23u
xreadn late_b slow vss vss sg13_lv_nmos w=0.15u l=0.4u

* snap the node high once the reader flips
* 0.2u: well below the restore NMOS, which wins at the rising clock
xfeedback slow late_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u
.ends phase_delay_bias

.subckt phase_generator clk sample sample_b sample_early amplify amplify_b output_reset_b bias vdd vss

* open the top plates at the rising clock, close them after amplify has fallen
* 4u NMOS on clk: 30 ps into 15 fF and the sample_b inverter; 4u PMOS pair: rises 150 ps after the falling clock
xearly clk amplify_copy sample_early vdd vss phase_nor2 wna=4u wnb=0.3u wp=4u

* open the input switches two stages after the top plates
* 7u PMOS: rises into 12 fF, the sample inverter and the amplify NAND in 35 ps
xsampleb sample_early sample_b vdd vss phase_inverter wn=1.6u wp=7u
* 2.5u NMOS: falls into 15 fF fast enough to stay 20 ps ahead of amplify at fast_cold
xsample sample_b sample vdd vss phase_inverter wn=2.5u wp=3.5u

* Take amplify from sample_b and the clock, in parallel with the sample inverter.
* The sample-to-amplify gap is one stage of delay that tracks across corners, not a causal wait.
* 6u on sample_b, 8.5u on clk in the stack: falls into 12 fF and the amplify inverters in 35 ps
* 8u clock PMOS: ends amplify first at the falling clock
xamplifyb sample_b clk amplify_b vdd vss phase_nand2 wna=6u wnb=8.5u wpa=0.3u wpb=8u
* 6u PMOS: rises into 30 fF in 40 ps
xamplify amplify_b amplify vdd vss phase_inverter wn=1.5u wp=6u

* copy amplify for the local gates, so the output driver sees only its own load
* 2u/2.5u: drives the reset NAND and the sample_early NOR
xamplifycopy amplify_b amplify_copy vdd vss phase_inverter wn=2u wp=2.5u

* output reset from amplify rising until the clock-timed delay ends
xresetdelay clk reset_late vdd vss phase_delay_reset
* 0.7u NMOS: pulls the NAND's 12 fF input down in 60 ps
xresetdrive reset_late reset_open vdd vss phase_inverter wn=0.7u wp=0.35u
* 8u stack: falls into the 75 fF of reset gates and wire within 60 ps of amplify; 6u PMOS: returns them to VDD
xreset amplify_copy reset_open output_reset_b vdd vss phase_nand2 wna=8u wnb=8u wpa=0.6u wpb=6u

* bias from the falling clock until the bias delay ends
xbiasdelay clk bias_late_b vdd vss phase_delay_bias
* 0.4u/0.7u: sharpens the reader output for the NOR
xbiasdrive bias_late_b bias_late vdd vss phase_inverter wn=0.4u wp=0.7u
* 2.5u PMOS pair: rises into 10 fF within 90 ps of the falling clock at ss
xbias bias_late clk bias vdd vss phase_nor2 wna=0.7u wnb=0.3u wp=2.5u

.ends phase_generator
