* Bottom-plate sampler

.subckt sampler_bootstrap phase phase_b line top bottom vcm vdd vss wpass=8u wlevel=8u wground=4u wpull=4u

* The line sits near vcm + 0.8 VDD while the phase is high, so a switch on it gets about
* 0.8 VDD of gate drive at mid-rail and no oxide sees more than VDD.

* recharge of the bootstrap capacitor to VDD while the phase is low
* 4u: recharges 0.56 pF to within 10 mV of VDD in the 2 ns low phase at ss cold
xcharge top line vdd top sg13_lv_pmos w=4u l=0.13u
* wground: holds the bottom plate while the line takes its first charge
xground bottom release vss vss sg13_lv_nmos w={wground} l=0.13u

* Hold the bottom plate at ground for two gate delays after turn-on, so the first charge
* of the line comes from the top plate instead of pulling the bottom plate below ground.
* near-minimum inverters: about 100 ps at ss cold
xdelay1p delayed phase_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xdelay1n delayed phase_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdelay2p release delayed vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdelay2n release delayed vss vss sg13_lv_nmos w=0.75u l=0.13u

* pass from the top plate to the line
* wpass: about 0.45 of the switch width it drives
xpass line gate top top sg13_lv_pmos w={wpass} l=0.13u ng=2
* 0.3u/0.3u: weak, so the enable device overrides it at turn-on
xgateoff gate line top top sg13_lv_pmos w=0.3u l=0.3u
* 0.5u: keeps the pass device off through the low phase with little crowbar at turn-on
xgatehigh gate phase vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* 2u: pulls the pass gate to the bottom plate within 20 ps
xgateon gate phase bottom vss sg13_lv_nmos w=2u l=0.13u

* bottom plate to vcm while on
* wlevel: lifts the bottom plate to vcm within 150 ps at ss cold
xlevel bottom line vcm vss sg13_lv_nmos w={wlevel} l=0.13u ng=2

* line pull-down, cascoded because the line sits above VDD
* wpull: line below the switch threshold within 50 ps
xcascode line vdd clamp vss sg13_lv_nmos w={wpull} l=0.13u
xoff clamp phase_b vss vss sg13_lv_nmos w={wpull} l=0.13u

.ends sampler_bootstrap

.subckt sampler inp inn vcm vcmi gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss

* sample capacitors, top plate on the gate
* 28.3u square, 1.2 pF: alpha about 0.55 against the pair and the gate boost
xcsp gate_p bottom_p cap_cmim w=28.3u l=28.3u
xcsn gate_n bottom_n cap_cmim w=28.3u l=28.3u

* estimated wiring and bottom-plate parasitics
* 20 fF bottom plate and route, 10 fF route to the pair
xwirebp bottom_p vss cparasitic c=20f
xwirebn bottom_n vss cparasitic c=20f
xwiregp gate_p vss cparasitic c=10f
xwiregn gate_n vss cparasitic c=10f

* top-plate switches to vcmi, opened by sample_early
* vcmi is at most 0.45 V, so a plain NMOS keeps 0.15 V of overdrive at ss cold once L is 0.25 um.
* 31.5u/0.25u, odd fingers: 70 ohm a side for the differential charge at ss cold, equal junctions on both gates
xtopshort gate_p sample_early gate_n vss sg13_lv_nmos w=31.5u l=0.25u ng=7
* 5u/0.25u: sets the common mode, which needs far less settling
xtopp gate_p sample_early vcmi vss sg13_lv_nmos w=5u l=0.25u ng=2
xtopn gate_n sample_early vcmi vss sg13_lv_nmos w=5u l=0.25u ng=2

* input switches on a bootstrapped line
* 33u/0.13u: 75 ohm at ss cold, 0.2 V overdrive with the input at vcm + 50 mV
xinp bottom_p sample_line inp vss sg13_lv_nmos w=33u l=0.13u ng=6
xinn bottom_n sample_line inn vss sg13_lv_nmos w=33u l=0.13u ng=6
* 19.3u square, 0.56 pF: six times the 93 fF line
xsamplecap sample_top sample_bottom cap_cmim w=19.3u l=19.3u
* pass and level 14u, ground 4u, pull-down 5u
xsampleboot sample sample_b sample_line sample_top sample_bottom vcm vdd vss sampler_bootstrap
+ wpass=14u wlevel=14u wground=4u wpull=5u

* bottom plates to vcm on a bootstrapped line
* 8u/0.13u each and a 10.5u short with odd fingers: 95 ohm a side differential at ss cold
xholdp bottom_p amplify_line vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xholdn bottom_n amplify_line vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
xholdshort bottom_p amplify_line bottom_n vss sg13_lv_nmos w=10.5u l=0.13u ng=3
* 13.9u square, 0.29 pF: six times the 48 fF line
xamplifycap amplify_top amplify_bottom cap_cmim w=13.9u l=13.9u
* pass and level 10u, ground 3u, pull-down 4u
xamplifyboot amplify amplify_b amplify_line amplify_top amplify_bottom vcm vdd vss sampler_bootstrap
+ wpass=10u wlevel=10u wground=3u wpull=4u

* bootstrap plate and well wiring
* 5 fF each
xwirest sample_top vss cparasitic c=5f
xwiresb sample_bottom vss cparasitic c=5f
xwireat amplify_top vss cparasitic c=5f
xwireab amplify_bottom vss cparasitic c=5f

.ends sampler
