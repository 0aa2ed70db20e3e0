* Residue amplifier top level

.include sampler.sp
.include integrator.sp
.include cm_detect.sp
.include phase_generator.sp
.include gain_trim.sp

.subckt residue_amp inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd vss

xphase clk sample sample_b sample_early amplify amplify_b boost reset_b bias zero vdd vss phase_generator
xsampler inp inn vcm vcmi gate_p gate_n sample sample_b sample_early amplify amplify_b vdd vss sampler
xintegrator gate_p gate_n outp outn vcmi cascode tail boost reset_b bias vdd vss integrator
xdetect outp outn amplify zero reset_b cascode tail ready vcmi vdd vss cm_detect
xtrim outp outn trim0 trim1 trim2 vdd vss gain_trim

* estimated wire loads between the blocks
xwgatep gate_p vss cparasitic c=8f
xwgaten gate_n vss cparasitic c=8f
xwoutp outp vss cparasitic c=10f
xwoutn outn vss cparasitic c=10f
xwvcmi vcmi vss cparasitic c=15f
xwcascode cascode vss cparasitic c=6f
xwtail tail vss cparasitic c=6f
xwsample sample vss cparasitic c=15f
xwsampleb sample_b vss cparasitic c=15f
xwearly sample_early vss cparasitic c=10f
xwamplify amplify vss cparasitic c=20f
xwamplifyb amplify_b vss cparasitic c=10f
xwboost boost vss cparasitic c=20f
xwreset reset_b vss cparasitic c=15f
xwbias bias vss cparasitic c=5f
xwzero zero vss cparasitic c=5f

.ends residue_amp
