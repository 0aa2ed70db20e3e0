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

* Bias delay: slow rise through the rppd after the input falls, fast recovery when it rises.
.subckt phase_delay_bias clk late_b vdd vss
* 1.25u: keeps the switch resistance small against the rppd at ss
xcharge top clk vdd vdd sg13_lv_pmos w=1.25u l=0.13u
* 100u: about 52 kohm and 9 fF, a bias pulse of about 0.45 ns at ff, 1.32 V, -40 C that still
* ends 0.4 ns before the rising clock at ss, 1.08 V
xr top slow vss rppd w=0.5u l=100u
* 0.35u: three times the feedback PMOS, so the rising clock always clears the node
xrestore slow clk vss vss sg13_lv_nmos w=0.35u l=0.13u

* Read the node near half supply.
* A 0.13u reader sits in subthreshold at its trip point at ss, 1.08 V, -40 C, and then lags the
* node by 0.5 ns. The longer devices have 0.07 V (PMOS) and 0.16 V (NMOS) lower thresholds.
* 0.15u/0.4u NMOS, 0.45u/0.23u PMOS: low crowbar current while the node ramps
xreadp late_b slow vdd vdd sg13_lv_pmos w=0.45u l=0.23u
xreadn late_b slow vss vss sg13_lv_nmos w=0.15u l=0.4u

* snap the node high once the reader flips
* 0.2u: well below the restore NMOS, which wins at the rising clock
xfeedback slow late_b vdd vdd sg13_lv_pmos w=0.2u l=0.13u
.ends phase_delay_bias

.subckt phase_generator clk sample sample_b sample_early amplify amplify_b output_reset_b bias step_b tail vdd vss

* open the top plates at the rising clock, close them after amplify has fallen
* 6u NMOS on clk: 35 ps at ss into the 65 fF of top kick, wire and the sample_b inverter
* 8u PMOS pair: closes the top plates within about 0.2 ns of amplify falling at ss, so the bias
* pulse that follows has time to settle the joined plates
xearly clk amplify sample_early vdd vss phase_nor2 wna=6u wnb=0.3u wp=8u

* open the input switches two stages after the top plates
* 9u PMOS: rises into 45 fF in 35 ps at typical
xsampleb sample_early sample_b vdd vss phase_inverter wn=2u wp=9u
* 6u NMOS: falls into the 85 fF of input kick and wire fast enough that the input switches are off
* before the hold switches turn on at fast
xsample sample_b sample vdd vss phase_inverter wn=6u wp=3u

* Take amplify from sample_b and the clock, in parallel with the sample inverter.
* The sample-to-amplify gap is one stage of delay that tracks across corners, not a causal wait.
* 3u PMOS on clk: ends amplify first at the falling clock
* 7u stack: falls into 45 fF in 30 ps at typical
xamplifyb sample_b clk amplify_b vdd vss phase_nand2 wna=7u wnb=7u wpa=0.3u wpb=3u
* 16u PMOS: rises into the detect's tail drive and the hold kick, 85 fF, so that the clock reaches
* amplify within 190 ps at ss, 1.08 V, -40 C
xamplify amplify_b amplify vdd vss phase_inverter wn=2u wp=16u

* output reset from the rising clock until the tail turns on
* Armed in the clock-low half, disarmed by the tail. The keeper holds either state while the clock
* stays high, since the tail falls again at the stop.
xarmcharge armed clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* 4u pair: disarms 30 fF within 45 ps of the tail crossing at ss. The clock device keeps a tail
* that is still on after the falling clock off the precharge.
xarmtail armed tail arm_stack vss sg13_lv_nmos w=4u l=0.13u
xarmclock arm_stack clk vss vss sg13_lv_nmos w=4u l=0.13u
xarminvert armed armed_b vdd vss phase_inverter wn=0.3u wp=0.5u
* 0.3u/0.5u keeper: weak against the tail pair and the precharge
xkeephigh armed armed_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xkeeplow armed armed_b vss vss sg13_lv_nmos w=0.3u l=0.5u

* 5u and 4u stack: pulls the 100 fF of reset gates, detect and wire below VDD/2 75 ps after the
* clock at typical
* 12u PMOS on armed: ends the reset 90 ps after the tail crossing at typical, 130 ps at ss
* 3u PMOS on clk: ends a reset that the tail never ended, 0.2 ns after the falling clock at ss
xreset clk armed output_reset_b vdd vss phase_nand2 wna=5u wnb=4u wpa=3u wpb=12u

* Bias from the top plates joining until the bias delay ends. The replica can only settle the
* joined plates.
* 1u/2u: its own complement of sample_early, so the sample_b chain keeps its timing, and fast enough
* that the pulse starts within 0.1 ns of the plates joining
xearlyinvert sample_early early_b vdd vss phase_inverter wn=1u wp=2u
xbiasdelay early_b bias_late_b vdd vss phase_delay_bias
xbiasdrive bias_late_b bias_late vdd vss phase_inverter wn=0.3u wp=0.6u
* 3u PMOS pair: rises into the 45 fF of replica, step and detect gates within 0.21 ns at ss
xbias bias_late early_b bias vdd vss phase_nor2 wna=1u wnb=0.3u wp=3u

* reference step, from the falling clock to the end of the bias pulse
* 1u PMOS pair: 15 fF of step driver and wire, well ahead of the top plates joining
xstep bias_late clk step_b vdd vss phase_nor2 wna=0.5u wnb=0.5u wp=1u

.ends phase_generator
