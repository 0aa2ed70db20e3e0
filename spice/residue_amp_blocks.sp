* Residue amplifier block connections

xphase clk sample sample_b sample_early amplify amplify_b output_reset_b bias vdd vss phase_generator
xsampler inp inn vcm vtop gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss sampler
xintegrator gate_p gate_n outp outn vtop cascode tail output_reset_b bias vdd vss integrator
xdetect outp outn amplify output_reset_b cascode tail ready vdd vss cm_detect
xtrim outp outn trim0 trim1 trim2 vdd vss gain_trim

* estimated wire loads between the blocks
xwgatep gate_p vss cparasitic c=8f
xwgaten gate_n vss cparasitic c=8f
xwvtop vtop vss cparasitic c=10f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
xwcascode cascode vss cparasitic c=6f
xwtail tail vss cparasitic c=6f
xwsample sample vss cparasitic c=10f
xwsampleb sample_b vss cparasitic c=8f
xwearly sample_early vss cparasitic c=8f
xwamplify amplify vss cparasitic c=12f
xwamplifyb amplify_b vss cparasitic c=8f
xwreset output_reset_b vss cparasitic c=10f
xwbias bias vss cparasitic c=5f
