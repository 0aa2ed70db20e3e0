* Residue amplifier block connections

xphase clk sample sample_b sample_early amplify amplify_b output_reset_b bias step_b tail vdd vss phase_generator
xsampler inp inn vcm vtop gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss sampler
xintegrator gate_p gate_n outp outn vtop cascode tail output_reset_b bias step_b vdd vss integrator
xdetect outp outn amplify output_reset_b bias cascode tail ready vdd vss cm_detect
xtrim outp outn trim0 trim1 trim2 vdd vss gain_trim

* estimated wire loads between the undrawn blocks; the nets of the drawn integrator and cm_detect
* carry their extracted wiring instead
xwsample sample vss cparasitic c=10f
xwearly sample_early vss cparasitic c=8f
xwstep step_b vss cparasitic c=8f
