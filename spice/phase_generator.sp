* Phase generator

.subckt phase_inverter a y vdd vss wn=0.5u wp=1u ng=1
* PMOS twice the NMOS for equal edges; each instance sets its own size
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
.ends phase_inverter

.subckt phase_nor2 a b y vdd vss wn=0.5u wp=2u
* series PMOS four times the NMOS by default
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends phase_nor2

.subckt phase_nand2 a b y vdd vss wn=1u wp=1u
* stacked NMOS equal to the PMOS by default
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends phase_nand2

.subckt phase_generator clk sample sample_b sample_early amplify amplify_b boost reset_b bias zero vdd vss

* clock buffer
* 2u/4u: drives the amplify NOR from the 100 ohm clock pin
xck1 clk clock_b vdd vss phase_inverter wn=2u wp=4u

* non-overlapping sample and amplify from a cross-coupled NOR pair
* 1u/5u: series PMOS wide enough for a 40 ps rise into the next inverter
xsn clk amplify sample_set vdd vss phase_nor2 wn=1u wp=5u
xan clock_b sample amplify_set vdd vss phase_nor2 wn=1u wp=5u

* sample and its complement
* 1.5u/3u then 5u/10u: taper into about 60 fF of bootstrap and detect gates
xs1 sample_set sample_1 vdd vss phase_inverter wn=1.5u wp=3u
xs2 sample_1 sample vdd vss phase_inverter wn=5u wp=10u ng=2
xs3 sample sample_b vdd vss phase_inverter wn=3u wp=6u

* top-plate switches open with the clock, close with sample
* 4u/16u NOR drives the top-plate switches directly, one stage after the clock
xe1 clk sample_b sample_early vdd vss phase_nor2 wn=4u wp=16u

* amplify and its complement
* 1.5u/3u then 5u/10u: taper into the sampler bootstrap, detect and 20 fF of wire
xa1 amplify_set amplify_1 vdd vss phase_inverter wn=1.5u wp=3u
xa2 amplify_1 amplify vdd vss phase_inverter wn=5u wp=10u ng=2
xa3 amplify amplify_b vdd vss phase_inverter wn=3u wp=6u

* boost rises once the bottom plates are held at vcm, and falls with amplify
* The rise waits for the sampler's bootstrapped vcm switches, because a boost onto floating
* bottom plates lifts the gates by several hundred mV.
* 0.5u/1u pair: about 60 ps, the turn-on time of the vcm switches
xb1 amplify boost_d1 vdd vss phase_inverter wn=0.5u wp=1u
xb2 boost_d1 boost_d2 vdd vss phase_inverter wn=0.5u wp=1u
* 6u NAND: predriver for the boost inverter at a fan-out of three
xbn amplify boost_d2 boost_n vdd vss phase_nand2 wn=6u wp=6u ng=2
* 18u/36u: boost capacitors of about 0.7 pF in 50 ps
xbo boost_n boost vdd vss phase_inverter wn=18u wp=36u ng=6

* reset while sampling
* 6u/12u: output reset gates, detect and line reset inverters, 15 fF of wire
xr1 sample reset_b vdd vss phase_inverter wn=6u wp=12u ng=2

* bias and zero pulses timed by rppd-MIM delays, which hold within 35% over corners
* 31u rppd and 10 fF: about 0.4 ns after the sample edge
xrd1 sample delay_1 vss rppd w=0.5u l=31u
xcd1 delay_1 vss cap_cmim w=2.6u l=2.6u
* minimum inverters read the delay nodes, adding 2 fF to each
xid1 delay_1 after_1_b vdd vss phase_inverter
* 73u rppd and 10 fF: a further 0.6 ns
xrd2 after_1_b delay_2 vss rppd w=0.5u l=73u
xcd2 delay_2 vss cap_cmim w=2.6u l=2.6u
xid2 delay_2 after_2 vdd vss phase_inverter

* bias: from the sample edge to the first delay
xbiasn sample after_1_b bias_n vdd vss phase_nand2
* 1u/2u: the replica tail and its inverter are the only load
xbiaso bias_n bias vdd vss phase_inverter wn=1u wp=2u

* zero: from the first delay to the second
* 1u/4u: drives the two auto-zero switches and the header NOR
xzn after_1_b after_2 zero vdd vss phase_nor2 wn=1u wp=4u

.ends phase_generator
